import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_leakage.py"
CASES = ROOT / "tests" / "cases"
TINY_LIB = CASES / "leakage_tiny.lib"
TINY_NETLIST = CASES / "leakage_tiny.v"
KIT_LIB = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
)


def run(netlist, liberty, top="tiny_top"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--liberty", str(liberty), "--top", top],
        capture_output=True,
        text=True,
    )


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    match = re.fullmatch(r"logic_leakage_ua = (\S+)", lines[0])
    assert match, lines[0]
    return float(match.group(1))


def refused(result, *words):
    assert result.returncode != 0
    assert "logic_leakage_ua" not in result.stdout
    for word in words:
        assert word in result.stderr


# known answer

def test_tiny_netlist_reads_known_current():
    # 4 x 5 + 20 units of 100 pW is 4 nW, which at 1.6 V is 2.5 nA
    assert figure(run(TINY_NETLIST, TINY_LIB)) == pytest.approx(0.0025, rel=1e-6)


def test_power_unit_is_honoured(tmp_path):
    liberty = tmp_path / "unit.lib"
    liberty.write_text(TINY_LIB.read_text().replace('"100pW"', '"1nW"'))
    assert figure(run(TINY_NETLIST, liberty)) == pytest.approx(0.025, rel=1e-6)


def test_nominal_voltage_divides(tmp_path):
    liberty = tmp_path / "volts.lib"
    liberty.write_text(TINY_LIB.read_text().replace("nom_voltage : 1.6000", "nom_voltage : 0.8"))
    assert figure(run(TINY_NETLIST, liberty)) == pytest.approx(0.005, rel=1e-6)


@pytest.mark.skipif(not KIT_LIB.exists(), reason="sky130A is not installed")
def test_kit_liberty_gives_inverter_leakage(tmp_path):
    netlist = tmp_path / "inv.v"
    netlist.write_text(
        "module one (a, y);\n  input a;\n  output y;\n\n"
        "  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(y));\nendmodule\n"
    )
    text = KIT_LIB.read_text()
    cell = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    power = float(re.search(r"cell_leakage_power : ([0-9.eE+-]+)", text[cell:]).group(1))
    assert re.search(r'leakage_power_unit : "1nW"', text)
    assert figure(run(netlist, KIT_LIB, top="one")) == pytest.approx(power * 1e-3 / 1.95, rel=1e-5)


# refusals

def test_cell_missing_from_liberty_fails():
    refused(run(CASES / "leakage_unknown_cell.v", TINY_LIB), "tiny_latch")


def test_missing_files_fail(tmp_path):
    refused(run(tmp_path / "absent.v", TINY_LIB), "absent.v")
    refused(run(TINY_NETLIST, tmp_path / "absent.lib"), "absent.lib")


def test_missing_top_fails():
    refused(run(TINY_NETLIST, TINY_LIB, top="vq_cal"), "vq_cal")


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: text[: len(text) * 2 // 3],
        lambda text: text.replace("cell_leakage_power : 20.0;", "cell_leakage_power : twenty;"),
        lambda text: text.replace('    leakage_power_unit : "100pW";\n', ""),
        lambda text: text.replace('"100pW"', '"100 furlongs"'),
        lambda text: text.replace("    nom_voltage : 1.6000;\n", ""),
        lambda text: text.replace("        cell_leakage_power : 20.0;\n", ""),
        lambda text: text.replace("wrong total */", "wrong total"),
        lambda text: text + "}\n",
        lambda text: "",
    ],
    ids=["truncated", "word", "no_unit", "bad_unit", "no_voltage", "no_leakage", "open_comment", "extra_brace", "empty"],
)
def test_garbled_liberty_fails(tmp_path, edit):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(edit(TINY_LIB.read_text()))
    refused(run(TINY_NETLIST, liberty))


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: text[: text.rindex("endmodule")],
        lambda text: text.replace("tiny_dff flop (", "tiny_dff flop "),
        lambda text: text.replace("/* ", "").replace("// four", "/* four"),
        lambda text: "",
    ],
    ids=["truncated", "broken_instance", "open_comment", "empty"],
)
def test_garbled_netlist_fails(tmp_path, edit):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(edit(TINY_NETLIST.read_text()))
    refused(run(netlist, TINY_LIB))

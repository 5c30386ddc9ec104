import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sta_leakage.py"
CASES = ROOT / "tests" / "cases"
REPORT = CASES / "sta_power_report.txt"
TINY_LIB = CASES / "sta_tiny.lib"
TINY_NETLIST = CASES / "sta_tiny.v"
KIT_LIB = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
)
HAVE_STA = shutil.which("sta") is not None

sys.path.insert(0, str(ROOT / "scripts"))

from sta_leakage import ReportError, read_report  # noqa: E402


def run(*arguments, netlist=TINY_NETLIST, liberty=TINY_LIB, top="tiny_top"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--netlist", str(netlist), "--liberty", str(liberty),
         "--top", top, *arguments],
        capture_output=True,
        text=True,
        cwd=ROOT,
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


def fake_sta(folder, text, status=0):
    """An executable that prints a stored report in place of OpenSTA."""
    report = folder / "report.txt"
    report.write_text(text)
    script = folder / "sta"
    script.write_text(f"#!/bin/sh\ncat '{report}'\nexit {status}\n")
    script.chmod(0o755)
    return script


# the report

def test_report_reads_total_leakage_and_voltage():
    # Sequential 7.615467e-07 plus Combinational 3.589250e-07 W, not the switching column
    watts, volts = read_report(REPORT.read_text())
    assert watts == pytest.approx(1.120472e-06, rel=1e-9)
    assert volts == pytest.approx(1.95, rel=1e-9)


def test_report_becomes_microamps(tmp_path):
    sta = fake_sta(tmp_path, REPORT.read_text())
    assert figure(run("--sta", str(sta))) == pytest.approx(1.120472e-06 / 1.95 * 1e6, rel=1e-5)


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: text.replace("(Watts)", "(mW)"),
        lambda text: re.sub(r"Leakage(\s+)Total", r"Total\1Leakage", text, count=1),
        lambda text: text.replace("1.120472e-06", "2.240944e-06"),
        lambda text: text.replace("1.120472e-06", "leaky"),
        lambda text: text.replace("1.120472e-06", "nan"),
        lambda text: re.sub(r"^Total .*\n", "", text, flags=re.M),
        lambda text: re.sub(r"^operating conditions.*\n", "", text, flags=re.M),
        lambda text: text.replace("1.95 V", "0 V"),
        lambda text: text + text,
        lambda text: text[: len(text) // 2],
        lambda text: "",
    ],
    ids=["milliwatts", "swapped_columns", "unequal_sum", "word", "nan", "no_total", "no_voltage",
         "zero_voltage", "two_reports", "truncated", "empty"],
)
def test_garbled_report_fails(tmp_path, edit):
    text = edit(REPORT.read_text())
    assert text != REPORT.read_text()
    with pytest.raises(ReportError):
        read_report(text)
    refused(run("--sta", str(fake_sta(tmp_path, text))))


def test_zero_leakage_fails():
    text = REPORT.read_text()
    text = text.replace("1.120472e-06", "0.000000e+00").replace("1.185193e-04", "1.173989e-04")
    with pytest.raises(ReportError, match="not positive"):
        read_report(text)


def test_failed_sta_fails(tmp_path):
    refused(run("--sta", str(fake_sta(tmp_path, REPORT.read_text(), status=1))), "exited with 1")


def test_missing_sta_fails(tmp_path):
    refused(run("--sta", str(tmp_path / "sta")), "not found")


def test_missing_files_fail(tmp_path):
    sta = fake_sta(tmp_path, REPORT.read_text())
    refused(run("--sta", str(sta), netlist=tmp_path / "absent.v"), "absent.v")
    refused(run("--sta", str(sta), liberty=tmp_path / "absent.lib"), "absent.lib")


# through OpenSTA

@pytest.mark.skipif(not HAVE_STA, reason="OpenSTA is not installed")
def test_tiny_netlist_reads_known_current(tmp_path):
    # 4 x 5 + 20 units of 100 pW is 4 nW, which at 1.6 V is 2.5 nA
    report = tmp_path / "sta.log"
    assert figure(run("--report", str(report))) == pytest.approx(0.0025, rel=1e-5)
    assert "Leakage" in report.read_text()


@pytest.mark.skipif(not HAVE_STA, reason="OpenSTA is not installed")
def test_power_unit_is_honoured(tmp_path):
    liberty = tmp_path / "unit.lib"
    liberty.write_text(TINY_LIB.read_text().replace('"100pW"', '"1nW"'))
    assert figure(run(liberty=liberty)) == pytest.approx(0.025, rel=1e-5)


@pytest.mark.skipif(not HAVE_STA, reason="OpenSTA is not installed")
def test_operating_voltage_divides(tmp_path):
    liberty = tmp_path / "volts.lib"
    liberty.write_text(TINY_LIB.read_text().replace("voltage : 1.6;", "voltage : 0.8;"))
    assert figure(run(liberty=liberty)) == pytest.approx(0.005, rel=1e-5)


@pytest.mark.skipif(not HAVE_STA, reason="OpenSTA is not installed")
def test_cell_missing_from_liberty_fails(tmp_path):
    netlist = tmp_path / "latch.v"
    netlist.write_text(TINY_NETLIST.read_text().replace("tiny_inv i2", "tiny_latch i2"))
    refused(run(netlist=netlist), "tiny_latch")


@pytest.mark.skipif(not HAVE_STA, reason="OpenSTA is not installed")
def test_missing_top_fails():
    refused(run(top="vq_cal"))


@pytest.mark.skipif(not HAVE_STA, reason="OpenSTA is not installed")
def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(TINY_NETLIST.read_text().replace("tiny_dff flop (", "tiny_dff flop "))
    refused(run(netlist=netlist))


@pytest.mark.skipif(not (HAVE_STA and KIT_LIB.exists()), reason="OpenSTA or sky130A is not installed")
def test_kit_inverter_leaks_its_state_average(tmp_path):
    netlist = tmp_path / "inv.v"
    netlist.write_text(
        "module one (a, y);\n  input a;\n  output y;\n\n"
        "  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(y));\nendmodule\n"
    )
    text = KIT_LIB.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    cell = cell[: cell.index("pin (")]
    states = [float(value) for value in re.findall(r"value : ([0-9.eE+-]+);", cell)]
    assert len(states) == 2
    assert re.search(r'leakage_power_unit : "1nW"', text)
    # OpenSTA weighs A high and A low equally; the kit's unit is 1 nW and its voltage 1.95 V
    expected = sum(states) / 2 * 1e-9 / 1.95 * 1e6
    assert figure(run(netlist=netlist, liberty=KIT_LIB, top="one")) == pytest.approx(expected, rel=1e-5)

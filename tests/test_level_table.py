import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from level_table import NODES, level_rows, main  # noqa: E402
from loop_terms import TermError  # noqa: E402


def figures(scale=1.0):
    values = {}
    for _, names, _ in NODES:
        for number, name in enumerate(names):
            values[name] = scale * (100.0 + 10 * number)
    return values


def write_run(folder, values):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_ranges_over_samples_both_orders(tmp_path):
    write_run(tmp_path / "ss_hot_sample_1", figures(1.0))
    write_run(tmp_path / "ss_hot_sample_2", figures(2.0))
    write_run(tmp_path / "tt_sample_1", figures(2.0))
    write_run(tmp_path / "tt_sample_2", figures(1.0))
    rows = {label: cells for label, _, cells in level_rows(tmp_path, ["tt", "ss_hot"])}
    assert rows["bp, mV"] == ["100 to 200", "100 to 200"]
    assert rows["pair gates, mV"] == ["100 to 220", "100 to 220"]
    assert rows["output power, dBm"] == ["100.00 to 200.00", "100.00 to 200.00"]


def test_crossing_folder(tmp_path):
    write_run(tmp_path / "ff_hot_low_supply_rc_low", figures(0.5))
    rows = {label: cells for label, _, cells in level_rows(tmp_path, ["ff_hot_low_supply_rc_low"])}
    assert rows["idle taps, mV"] == ["50 to 55"]


def test_missing_figure_fails(tmp_path):
    values = figures()
    del values["lvl_step_gate_db"]
    write_run(tmp_path / "tt", values)
    with pytest.raises(TermError, match="lvl_step_gate_db"):
        level_rows(tmp_path, ["tt"])


def test_missing_corner_exits_nonzero(tmp_path, capsys):
    write_run(tmp_path / "tt", figures())
    assert main([str(tmp_path), "--corners", "tt", "ss_hot"]) == 1
    assert "ss_hot" in capsys.readouterr().err

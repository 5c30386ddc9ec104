import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def records(corners=("tt", "ss_hot")):
    data = {"seeds": 4, "corners": {}}
    for offset, name in enumerate(corners):
        data["corners"][name] = {
            "trim": {"codes": list(range(32)), "model_skew_deg": [5 - 0.3 * k + offset for k in range(32)],
                     "transistor_skew_deg": [5.1 - 0.3 * k + offset for k in range(32)]},
            "band": [{"fc_hz": 2.40e9, "phase_error_deg": 0.4}, {"fc_hz": 2.48e9, "phase_error_deg": 0.6}],
            "seeds": {"calibrated_phase_error_histogram": {"edges_deg": [0, 1, 2], "counts": [3, 1]}},
        }
    return data


def test_band_points_read_the_carrier_from_where_and_sort(tmp_path):
    write_values(tmp_path / "values.csv", [
        "phase_error_band,tt fc=2.48e9,1.25,deg,schematic",
        "phase_error_typical,tt sample 1,0.5,deg,schematic",
        "phase_error_band,tt fc=2.4e9,0.75,deg,schematic",
        "s22,tt,-18,dB,schematic",
    ])
    points = plots.band_points(plots.read_values(tmp_path / "values.csv"))
    assert points == [(2.40, 0.75), (2.44, 0.5), (2.48, 1.25)]


def test_band_row_without_a_carrier_fails(tmp_path):
    write_values(tmp_path / "values.csv", ["phase_error_band,tt,1.0,deg,schematic"])
    with pytest.raises(plots.PlotError, match="carrier"):
        plots.band_points(plots.read_values(tmp_path / "values.csv"))


def test_values_without_band_rows_fail(tmp_path):
    write_values(tmp_path / "values.csv", ["s22,tt,-18,dB,schematic"])
    with pytest.raises(plots.PlotError, match="neither"):
        plots.band_points(plots.read_values(tmp_path / "values.csv"))


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", ["s22,tt,minus eighteen,dB,schematic"])
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values(tmp_path / "values.csv")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(tmp_path / "values.csv")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_records(tmp_path / "records.json")
    (tmp_path / "records.json").write_text("{not json")
    with pytest.raises(plots.PlotError, match="not JSON"):
        plots.read_records(tmp_path / "records.json")


def test_main_writes_the_three_plots(tmp_path):
    write_values(tmp_path / "values.csv", ["phase_error_band,tt fc=2.4e9,0.75,deg,schematic"])
    (tmp_path / "records.json").write_text(json.dumps(records()))
    out = tmp_path / "plots"
    assert plots.main(["--values", str(tmp_path / "values.csv"), "--records", str(tmp_path / "records.json"),
                       "--out", str(out)]) == 0
    for name in ("trim.png", "band.png", "calibrated.png"):
        assert (out / name).stat().st_size > 1000


def test_main_fails_on_mismatched_histogram(tmp_path):
    write_values(tmp_path / "values.csv", ["phase_error_band,tt fc=2.4e9,0.75,deg,schematic"])
    data = records()
    data["corners"]["tt"]["seeds"]["calibrated_phase_error_histogram"]["counts"] = [1, 2, 3]
    (tmp_path / "records.json").write_text(json.dumps(data))
    assert plots.main(["--values", str(tmp_path / "values.csv"), "--records", str(tmp_path / "records.json"),
                       "--out", str(tmp_path / "plots")]) == 1

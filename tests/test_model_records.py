import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402
import vq_model as vqm  # noqa: E402

CODES = np.arange(32)


def fit_file(folder, corner="tt", **changes):
    dac = vqm.Dac(v0=1.18, step_v=0.0123)
    truth = vqm.Model(shunt=vqm.Shunt(np.full(4, 2e-3), np.full(4, 1.05), 0.072), dac=dac, skew_offset_deg=2.0)
    skew = truth.skew_deg(CODES)
    vtrim_i, vtrim_q = dac.taps(CODES)
    model = vqm.fit_model(CODES, skew, vtrim_i, vtrim_q, 2.44e9, [-4.0, 5.0], [-9e-3, 9e-3])
    fit = {"corner": corner, "fc_hz": 2.44e9, "vdd": 1.8, "temp": 27,
           "trim": {"codes": CODES.tolist(), "skew_deg": skew.tolist(), "vtrim_i": vtrim_i.tolist(),
                    "vtrim_q": vtrim_q.tolist()},
           "detector": {"skew_deg": [-4.0, 5.0], "output_v": [-9e-3, 9e-3]},
           "noise": {"comparator_input_v_rms": 0.3e-3},
           "model": model.to_dict()}
    fit.update(changes)
    path = os.path.join(folder, "model_fit.json")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        json.dump(fit, handle)
    return path


# evm

def test_evm_of_an_ideal_constellation_is_zero_whatever_its_gain():
    taps = 0.3 * np.exp(1j * 0.7) * 1j ** np.arange(4)
    symbols = np.array([0, 1, 2, 3, 1, 2])
    rms, worst = records.evm(taps, symbols)
    assert rms == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_evm_of_one_skewed_tap():
    # t90 turned by 2 degrees, each symbol sent once: the fitted gain takes a quarter of the error
    skew = math.radians(2.0)
    taps = 1j ** np.arange(4)
    taps[1] *= np.exp(1j * skew)
    symbols = np.arange(4)
    error = abs(np.exp(1j * skew) - 1)
    rms, worst = records.evm(taps, symbols)
    gain = (3 + np.exp(1j * skew)) / 4
    expected = np.abs(taps - gain * 1j ** np.arange(4))
    assert rms == pytest.approx(100 * math.sqrt(np.mean(expected ** 2)) / abs(gain), rel=1e-9)
    assert worst == pytest.approx(100 * np.max(expected) / abs(gain), rel=1e-9)
    assert 0.7 * 100 * error < worst < 100 * error


def test_evm_worst_is_the_largest_error_in_either_order():
    taps = 1j ** np.arange(4) * np.array([1.0, 1.0, 1.1, 1.0])
    first = records.evm(taps, np.array([0, 1, 2, 3]))
    second = records.evm(taps, np.array([3, 2, 1, 0]))
    assert first[1] == pytest.approx(second[1])
    assert first[1] > first[0]


def test_stream_is_gray_coded_and_balanced():
    stream = records.symbol_stream(np.random.default_rng(3), 10000)
    counts = np.bincount(stream, minlength=4)
    assert set(stream.tolist()) == {0, 1, 2, 3}
    assert np.all(np.abs(counts - 2500) < 200)
    assert records.GRAY_TAP[(1, 1)] == 2 and records.GRAY_TAP[(1, 0)] == 3


def test_percentiles_take_the_worst_in_either_order():
    assert records.percentiles([1.0, 3.0, 2.0])["worst"] == 3.0
    assert records.percentiles([3.0, 2.0, 1.0])["worst"] == 3.0


# fit files

@pytest.mark.parametrize("change", [
    {"model": {"fc_hz": 2.44e9}},
    {"trim": {"codes": list(range(31)), "skew_deg": [0.0] * 31, "vtrim_i": [1.0] * 31, "vtrim_q": [1.0] * 31}},
    {"noise": {"comparator_input_v_rms": -1.0}},
    {"noise": {}},
])
def test_garbled_fit_file_fails(tmp_path, change):
    path = fit_file(str(tmp_path / "bad"), **change)
    with pytest.raises(records.RecordError):
        records.read_fit(path)


def test_fit_file_with_nan_fails(tmp_path):
    path = fit_file(str(tmp_path / "nan"))
    with open(path) as handle:
        fit = json.load(handle)
    fit["trim"]["skew_deg"][5] = float("nan")
    with open(path, "w") as handle:
        json.dump(fit, handle)
    with pytest.raises(records.RecordError):
        records.read_fit(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.fit_path(str(tmp_path))
    with pytest.raises(records.RecordError):
        records.fit_path(str(tmp_path / "model_fit.json"))


def test_fit_file_is_found_in_a_run_folder_once(tmp_path):
    path = fit_file(str(tmp_path / "tt" / "spec" / "model" / "tt"))
    assert records.fit_path(str(tmp_path / "tt")) == path
    fit_file(str(tmp_path / "tt" / "spec" / "model" / "again"))
    with pytest.raises(records.RecordError):
        records.fit_path(str(tmp_path / "tt"))


def test_records_are_written_with_their_command(tmp_path, capsys):
    folder = str(tmp_path / "tt")
    fit_file(folder)
    out = str(tmp_path / "records.json")
    status = records.main([folder, "--seeds", "20", "--symbols", "1000", "--out", out])
    assert status == 0
    with open(out) as handle:
        written = json.load(handle)
    assert next(iter(written)) == "generated_by"
    assert "model/records.py" in written["generated_by"]
    corner = written["corners"]["tt"]
    assert corner["seeds"]["count"] == 20
    assert len(corner["trim"]["model_skew_deg"]) == 32
    assert corner["band"][0]["fc_hz"] == pytest.approx(2.40e9)
    assert corner["band"][-1]["fc_hz"] == pytest.approx(2.48e9)
    assert 0 <= corner["seeds"]["within_one_step_share"] <= 1
    assert "failures: 0 fit files" in capsys.readouterr().out


def test_a_failed_fit_file_is_counted_and_fails_the_run(tmp_path, capsys):
    good = str(tmp_path / "tt")
    fit_file(good)
    bad = str(tmp_path / "ss_hot")
    fit_file(bad, corner="ss_hot", model={"fc_hz": 2.44e9})
    out = str(tmp_path / "records.json")
    status = records.main([good, bad, str(tmp_path / "missing"), "--seeds", "5", "--symbols", "100", "--out", out])
    assert status == 1
    with open(out) as handle:
        written = json.load(handle)
    assert len(written["failures"]) == 2
    assert "tt" in written["corners"]
    assert "failures: 2 fit files" in capsys.readouterr().out


def test_runaway_seeds_are_counted(tmp_path):
    folder = str(tmp_path / "tt")
    path = fit_file(folder)
    with open(path) as handle:
        fit = json.load(handle)
    fit["model"]["detector_gain_v_per_deg"] *= -1
    with open(path, "w") as handle:
        json.dump(fit, handle)
    out = str(tmp_path / "records.json")
    assert records.main([folder, "--seeds", "10", "--symbols", "100", "--out", out]) == 0
    with open(out) as handle:
        seeds = json.load(handle)["corners"]["tt"]["seeds"]
    assert seeds["out_of_range_share"] == 1.0
    assert len(seeds["out_of_range_seeds"]) == 10

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_bench as bench  # noqa: E402

FC = 2.44e9
VDD = 1.8
STEP = 1.0 / (32 * FC)


def write_table(path, columns):
    """An ngspice wrdata file: a time and a value column for every vector."""
    time = columns["time"]
    data = []
    for name, values in columns.items():
        if name == "time":
            continue
        data += [time, values]
    np.savetxt(path, np.column_stack(data))


def taps(time, skew_deg, amplitudes=(0.2, 0.2, 0.2, 0.2)):
    """Four taps with t90 and t270 leading their partners by 90 degrees plus the skew."""
    phases = np.radians([0.0, 90.0 + skew_deg, 180.0, 270.0 + skew_deg])
    return [amplitude * np.cos(2 * math.pi * FC * time + phase) for amplitude, phase in zip(amplitudes, phases)]


def bits(code, count):
    return [np.full(count, VDD * ((code >> bit) & 1)) for bit in range(4, -1, -1)]


# decks

def test_compose_drops_listed_cells_and_inlines_the_rest(tmp_path):
    (tmp_path / "cir").mkdir()
    (tmp_path / "cir" / "vq_listed.sp").write_text(".subckt vq_listed a b\n.ends\n")
    (tmp_path / "lib.sp").write_text("* library\nr1 a 0 1k\n.include inner.sp\n")
    (tmp_path / "inner.sp").write_text("r2 b 0 $ROOT\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include cir/vq_listed.sp\n.include lib.sp\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vq_listed a b\n.ends\n")

    text = bench.compose(deck, "/run/header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /run/header.spice", f".include {netlist}"]
    assert "vq_listed.sp" not in text
    assert "r1 a 0 1k" in lines and f"r2 b 0 {bench.ROOT}" in lines
    assert lines[-1] == ".end"


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.sp\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(bench.BenchError, match="missing"):
        bench.compose(deck, "header", netlist)


def test_compose_fails_on_an_include_loop(tmp_path):
    (tmp_path / "a.sp").write_text(".include b.sp\n")
    (tmp_path / "b.sp").write_text(".include a.sp\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include a.sp\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(bench.BenchError, match="includes itself"):
        bench.compose(deck, "header", netlist)


# search

def search_table(trials, decisions, final_skew_deg):
    """A search record: each trial code held from its decision to the next, cmp as decided."""
    time = np.arange(0.0, 720e-9, STEP)
    code = np.zeros(len(time), dtype=int)
    cmp = np.zeros(len(time))
    edges = [0.0] + [bench.FIRST_DECISION_S + index * bench.BIT_PERIOD_S for index in range(5)]
    for index, trial in enumerate(trials):
        held = (time >= edges[index]) & (time < edges[index + 1])
        code[held] = trial
        cmp[(time >= edges[index + 1] - 30e-9) & (time < edges[index + 1] + 10e-9)] = VDD * decisions[index]
    final = trials[-1] if decisions[-1] else trials[-1] - 1
    code[time >= edges[-1]] = final
    columns = {"time": time}
    for name, values in zip(("t0", "t90", "t180", "t270"), taps(time, final_skew_deg)):
        columns[name] = values
    columns["fc_ghz"] = np.full(len(time), FC / 1e9)
    difference = np.where(np.array(decisions)[np.clip(np.searchsorted(edges[1:], time), 0, 4)], 2e-3, -3e-3)
    columns["detector_p"] = 0.5 + difference / 2
    columns["detector_n"] = 0.5 - difference / 2
    columns["clk"] = np.zeros(len(time))
    columns["cmp"] = cmp
    columns["vdd"] = np.full(len(time), VDD)
    for bit, values in zip(range(4, -1, -1), [VDD * ((code >> bit) & 1) for bit in range(4, -1, -1)]):
        columns[f"code{bit}"] = values
    return columns


def test_search_result_reads_trials_decisions_and_final_skew(tmp_path):
    columns = search_table([16, 24, 20, 22, 21], [1, 0, 1, 0, 1], 0.7)
    write_table(tmp_path / "search.dat", columns)
    table = bench.measure.read_table(tmp_path / "search.dat", bench.SEARCH_COLUMNS)
    trials, final, skew, error = bench.search_result(table)
    assert [trial["code"] for trial in trials] == [16, 24, 20, 22, 21]
    assert [trial["cmp_high"] for trial in trials] == [True, False, True, False, True]
    assert trials[0]["input_v"] == pytest.approx(2e-3)
    assert trials[1]["input_v"] == pytest.approx(-3e-3)
    assert final == 21
    assert skew == pytest.approx(0.7, abs=0.01)
    assert error == pytest.approx(0.7, abs=0.01)


def test_search_result_reads_a_negative_skew_and_a_cleared_last_bit(tmp_path):
    columns = search_table([16, 8, 4, 2, 1], [0, 0, 0, 0, 0], -2.5)
    write_table(tmp_path / "search.dat", columns)
    table = bench.measure.read_table(tmp_path / "search.dat", bench.SEARCH_COLUMNS)
    trials, final, skew, error = bench.search_result(table)
    assert final == 0
    assert skew == pytest.approx(-2.5, abs=0.01)
    assert error == pytest.approx(2.5, abs=0.01)


def test_search_result_phase_error_takes_the_worst_spacing(tmp_path):
    columns = search_table([16, 24, 20, 22, 21], [1, 0, 1, 0, 1], 0.2)
    # t180 one degree late: spacings 90.2, 90.8, 89.2 and 89.8, so the error is 0.8 and the skew -0.3
    columns["t180"] = 0.2 * np.cos(2 * math.pi * FC * columns["time"] + math.radians(181.0))
    write_table(tmp_path / "search.dat", columns)
    table = bench.measure.read_table(tmp_path / "search.dat", bench.SEARCH_COLUMNS)
    _, _, skew, error = bench.search_result(table)
    assert error == pytest.approx(0.8, abs=0.01)
    assert skew == pytest.approx(-0.3, abs=0.01)


def test_search_result_fails_when_the_final_code_ignores_the_last_decision(tmp_path):
    columns = search_table([16, 24, 20, 22, 21], [1, 0, 1, 0, 1], 0.7)
    late = columns["time"] >= bench.FIRST_DECISION_S + 4 * bench.BIT_PERIOD_S
    columns["code0"][late] = 0.0
    write_table(tmp_path / "search.dat", columns)
    table = bench.measure.read_table(tmp_path / "search.dat", bench.SEARCH_COLUMNS)
    with pytest.raises(bench.BenchError, match="does not follow"):
        bench.search_result(table)


def test_search_result_fails_when_a_trial_lacks_its_bit(tmp_path):
    columns = search_table([16, 16, 20, 22, 21], [1, 0, 1, 0, 1], 0.7)
    write_table(tmp_path / "search.dat", columns)
    table = bench.measure.read_table(tmp_path / "search.dat", bench.SEARCH_COLUMNS)
    with pytest.raises(bench.BenchError, match="lacks its trial bit"):
        bench.search_result(table)


def test_search_record_with_a_missing_column_fails(tmp_path):
    columns = search_table([16, 24, 20, 22, 21], [1, 0, 1, 0, 1], 0.7)
    del columns["code0"]
    write_table(tmp_path / "search.dat", columns)
    with pytest.raises(bench.measure.MeasureError):
        bench.measure.read_table(tmp_path / "search.dat", bench.SEARCH_COLUMNS)


# trim sweep

def test_trim_sweep_reads_skew_trim_voltages_and_amplitude_ratio(tmp_path):
    lead, dwell = 40e-9, 8e-9
    time = np.arange(0.0, lead + 32 * dwell, STEP)
    code = np.clip(np.floor((time - lead) / dwell).astype(int) + 1, 0, 31)
    code[time < lead] = 0
    skew = 5.0 - 0.3 * code
    phases = [np.zeros(len(time)), np.radians(90.0 + skew), np.full(len(time), math.pi), np.radians(270.0 + skew)]
    amplitudes = [0.1, 0.2, 0.1, 0.2]
    columns = {"time": time}
    for name, amplitude, phase in zip(("t0", "t90", "t180", "t270"), amplitudes, phases):
        columns[name] = amplitude * np.cos(2 * math.pi * FC * time + phase)
    columns["fc_ghz"] = np.full(len(time), FC / 1e9)
    columns["vdd"] = np.full(len(time), VDD)
    for bit in range(4, -1, -1):
        columns[f"code{bit}"] = VDD * ((code >> bit) & 1)
    columns["vtrim_i"] = 1.0 + 0.012 * code
    columns["vtrim_q"] = 1.0 + 0.012 * (32 - code)
    write_table(tmp_path / "model_trim.dat", columns)

    sweep = bench.trim_sweep(tmp_path)
    assert sweep["fc"] == pytest.approx(FC)
    assert sweep["skew_deg"][0] == pytest.approx(5.0, abs=0.02)
    assert sweep["skew_deg"][31] == pytest.approx(5.0 - 9.3, abs=0.02)
    assert sweep["vtrim_i"][10] == pytest.approx(1.12, abs=1e-6)
    assert sweep["vtrim_q"][10] == pytest.approx(1.264, abs=1e-6)
    assert sweep["qi_ratio_db"][5] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_trim_sweep_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.measure.MeasureError, match="missing"):
        bench.trim_sweep(tmp_path)


# agreement

def test_agreement_in_both_orders():
    assert bench.agreement(0.3, 0.5) == pytest.approx(0.2)
    assert bench.agreement(0.5, 0.3) == pytest.approx(0.2)
    assert bench.agreement(2.0, 0.5) == pytest.approx(1.5)


def test_agreement_fails_on_nan_or_a_negative_error():
    with pytest.raises(bench.BenchError):
        bench.agreement(float("nan"), 0.3)
    with pytest.raises(bench.BenchError):
        bench.agreement(0.3, -0.5)


def test_kit_corner_maps_signoff_settings():
    assert bench.kit_corner("typ") == "typical"
    assert bench.kit_corner("high") == "high"
    with pytest.raises(bench.BenchError):
        bench.kit_corner("nokit")


# simulation

def simulate_deck(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    bench.simulate(deck, tmp_path / "run", header, netlist, ["out.dat"])


def test_simulate_fails_when_the_deck_writes_no_data(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no out.dat"):
        simulate_deck(tmp_path, "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.control\nrun\n.endc\n.end\n")


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(bench.BenchError):
        simulate_deck(tmp_path, "broken\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\nrun\n"
                                "wrdata out.dat v(nowhere)\n.endc\n.end\n")


def test_simulate_runs_a_good_deck(tmp_path):
    simulate_deck(tmp_path, "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.control\nrun\n"
                            "wrdata out.dat v(b)\n.endc\n.end\n")
    data = np.loadtxt(tmp_path / "run" / "out.dat")
    assert data[-1, 1] == pytest.approx(0.5)


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2

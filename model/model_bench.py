#!/usr/bin/env python3
"""Calibration model against the transistors at one corner (the model bench).

Runs the block simulations that the model takes its parameters from (trim sweep, detector
transfer, comparator noise), fits the model, predicts the calibrated phase error, runs one
search on transistors from the settled operating point, and prints both with their difference.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "model"))

import vq_measure as measure  # noqa: E402
import vq_model  # noqa: E402
import noise as comparator_noise  # noqa: E402

TRIM_DECK = ROOT / "bench/model_trim.sp"
DETECTOR_DECK = ROOT / "bench/detector.sp"
NOISE_DECK = ROOT / "model/noise.sp"
SEARCH_DECK = ROOT / "bench/model_search.sp"

TRIM_COLUMNS = measure.TRIM_COLUMNS + ["vtrim_i", "vtrim_q"]
SEARCH_COLUMNS = measure.TAP_COLUMNS + ["detector_p", "detector_n", "clk", "cmp", "vdd",
                                        "code4", "code3", "code2", "code1", "code0"]

# decision times of bench/model_search.sp: cmp read just before every third clock edge from 220 ns
FIRST_DECISION_S = 219.8e-9
BIT_PERIOD_S = 120e-9
EVALUATION_LEAD_S = 40e-9
FINAL_FIT_S = 4e-9

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)


class BenchError(Exception):
    pass


# decks

def listed_cells(netlist):
    """Names of the subcircuits that signoff put in the netlist."""
    text = Path(netlist).read_text()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))


def inline(path, cells, trail=()):
    """Deck lines with every include read in place, except the listed cells' own files."""
    path = Path(path)
    if path in trail:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1))
        if not target.is_absolute():
            target = path.parent / target
        if target.stem in cells:
            continue
        if not target.is_file():
            raise BenchError(f"{path}: included file {target} is missing")
        lines.extend(inline(target, cells, trail + (path,)))
    return lines


def compose(deck, header, netlist):
    """A deck of the project with the corner's header and netlist in place of the cells' files."""
    cells = listed_cells(netlist)
    body = inline(deck, cells)
    if not body:
        raise BenchError(f"{deck} is empty")
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def simulate(deck, folder, header, netlist, outputs):
    """Run one deck in its own folder; fail on an error or a missing output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}, {folder / 'run.log'})")
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise BenchError(f"ngspice reported on {deck.name}: {errors[0].strip()}")
    for name in outputs:
        output = folder / name
        if not output.is_file() or output.stat().st_size == 0:
            raise BenchError(f"{deck.name} wrote no {name}")
    return log


# readings

def trim_sweep(folder):
    """Codes 0 to 31 with the I/Q skew at the taps and the two trim voltages over each code's fit window."""
    table = measure.read_table(os.path.join(folder, "model_trim.dat"), TRIM_COLUMNS)
    fc = measure.table_constant(table, "fc_ghz") * 1e9
    vdd = measure.table_constant(table, "vdd")
    skews = measure.code_skews(table, fc, vdd)
    bits = [table[f"code{bit}"] for bit in range(4, -1, -1)]
    windows = measure.code_windows(table["time"], bits, vdd / 2)
    vtrim_i, vtrim_q, qi_ratio_db = [], [], []
    for code in range(32):
        end = windows[code][1]
        window = (table["time"] >= end - measure.TRIM_FIT_S) & (table["time"] < end)
        vtrim_i.append(float(np.mean(table["vtrim_i"][window])))
        vtrim_q.append(float(np.mean(table["vtrim_q"][window])))
        amplitude = {name: measure.fit_carrier(table["time"], table[name], fc, end - measure.TRIM_FIT_S, end)[0]
                     for name in ("t0", "t90", "t180", "t270")}
        qi_ratio_db.append(20 * math.log10((amplitude["t90"] + amplitude["t270"])
                                           / (amplitude["t0"] + amplitude["t180"])))
    return {"fc": fc, "vdd": vdd, "skew_deg": skews, "vtrim_i": vtrim_i, "vtrim_q": vtrim_q,
            "qi_ratio_db": qi_ratio_db}


def code_at(table, moment, vdd):
    index = int(np.searchsorted(table["time"], moment)) - 1
    if index < 0 or moment > table["time"][-1]:
        raise BenchError(f"no data at {moment * 1e9:.1f} ns")
    return sum(int(table[f"code{bit}"][index] > vdd / 2) << bit for bit in range(5))


def search_result(table):
    """Trial codes, decisions, low-pass input at each evaluation, final code and its I/Q skew."""
    fc = measure.table_constant(table, "fc_ghz") * 1e9
    vdd = measure.table_constant(table, "vdd")
    time = table["time"]
    difference = table["detector_p"] - table["detector_n"]
    trials = []
    for bit in range(5):
        decision = FIRST_DECISION_S + bit * BIT_PERIOD_S
        trial = code_at(table, decision, vdd)
        if not trial & (1 << (4 - bit)):
            raise BenchError(f"trial code {trial} at {decision * 1e9:.1f} ns lacks its trial bit {4 - bit}")
        high = bool(np.interp(decision, time, table["cmp"]) > vdd / 2)
        margin = float(np.interp(decision - EVALUATION_LEAD_S, time, difference))
        trials.append({"code": trial, "cmp_high": high, "input_v": margin})
    stop = float(time[-1])
    final = code_at(table, stop, vdd)
    expected = trials[-1]["code"] if trials[-1]["cmp_high"] else trials[-1]["code"] - 1
    if final != expected:
        raise BenchError(f"final code {final} does not follow the last decision (expected {expected})")
    phases = [measure.fit_carrier(time, table[name], fc, stop - FINAL_FIT_S, stop)[1]
              for name in ("t0", "t90", "t180", "t270")]
    return trials, final, measure.iq_skew(phases), measure.phase_error(phases)


def agreement(model_error_deg, transistor_error_deg):
    """Difference of the calibrated phase errors at the taps, each the largest spacing error."""
    for value in (model_error_deg, transistor_error_deg):
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"a calibrated phase error reads {value}")
    return abs(model_error_deg - transistor_error_deg)


# bench

def kit_corner(name):
    """signoff's res and cap setting as the model's kit corner."""
    corners = {"typ": "typical", "": "typical", "high": "high", "low": "low"}
    if name not in corners:
        raise BenchError(f"unknown res or cap corner {name!r}")
    return corners[name]


def run(folder, header, netlist, corner, temp, res, cap):
    folder = Path(folder)

    simulate(TRIM_DECK, folder / "trim", header, netlist, ["model_trim.dat"])
    sweep = trim_sweep(folder / "trim")
    skews = sweep["skew_deg"]

    simulate(DETECTOR_DECK, folder / "detector", header, netlist, ["detector12.dat", "detector20.dat"])
    points = measure.detector_points(folder / "detector")

    simulate(NOISE_DECK, folder / "noise", header, netlist,
             [comparator_noise.COMPARATOR_FILE, comparator_noise.LOWPASS_FILE, comparator_noise.INTEGRATION_FILE])
    noise_v = comparator_noise.comparator_input_noise(folder / "noise")["comparator_input_v_rms"]

    resistance_scale, capacitance_scale = vq_model.kit_scales(kit_corner(res), kit_corner(cap), temp)
    model = vq_model.fit_model(list(range(32)), skews, sweep["vtrim_i"], sweep["vtrim_q"], sweep["fc"],
                               [skew for skew, _ in points], [output for _, output in points],
                               comparator_noise_v=noise_v, comparator_threshold_v=0.0,
                               resistance_scale=resistance_scale, capacitance_scale=capacitance_scale,
                               temp_c=temp, qi_ratio_db=sweep["qi_ratio_db"])
    model_code, _ = model.search()
    model_skew = model.skew_deg(model_code)
    model_error = model.phase_error_deg(model_code)

    simulate(SEARCH_DECK, folder / "search", header, netlist, ["model_search.dat"])
    table = measure.read_table(os.path.join(folder / "search", "model_search.dat"), SEARCH_COLUMNS)
    trials, final, transistor_skew, transistor_error = search_result(table)

    record = {
        "corner": corner,
        "fc_hz": sweep["fc"],
        "vdd": sweep["vdd"],
        "temp": temp,
        "trim": {"codes": list(range(32)), "skew_deg": skews, "vtrim_i": sweep["vtrim_i"],
                 "vtrim_q": sweep["vtrim_q"], "qi_ratio_db": sweep["qi_ratio_db"]},
        "detector": {"skew_deg": [skew for skew, _ in points], "output_v": [output for _, output in points]},
        "noise": {"comparator_input_v_rms": noise_v, "source": ".noise estimate of the comparator and low-pass"},
        "model": model.to_dict(),
        "search": {"transistor_trials": trials, "transistor_code": final, "transistor_skew_deg": transistor_skew,
                   "transistor_phase_error_deg": transistor_error, "model_code": model_code,
                   "model_skew_deg": model_skew, "model_phase_error_deg": model_error},
    }
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")

    return {
        "agreement_deg": agreement(model_error, transistor_error),
        "calibrated_model_deg": model_error,
        "calibrated_transistor_deg": transistor_error,
        "skew_model_deg": model_skew,
        "skew_transistor_deg": transistor_skew,
        "code_model": model_code,
        "code_transistor": final,
        "fit_residual_deg": model.fit_residual_deg,
        "detector_gain_mv_per_deg": model.detector_gain_v_per_deg * 1e3,
        "detector_null_deg": model.detector_null_deg,
        "comparator_noise_uv": noise_v * 1e6,
        "authority_model_deg": min(abs(model.skew_deg(0) - model.skew_deg(16)),
                                   abs(model.skew_deg(31) - model.skew_deg(16))),
        "authority_transistor_deg": min(abs(skews[0] - skews[16]), abs(skews[31] - skews[16])),
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    except ValueError:
        print("model_bench: SIGNOFF_TEMP is not a number", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", ""),
                      float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_RES", "typ"),
                      os.environ.get("SIGNOFF_CAP", "typ"))
    except (BenchError, measure.MeasureError, vq_model.ModelError, comparator_noise.NoiseError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

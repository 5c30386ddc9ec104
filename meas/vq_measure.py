"""Symbol phase, amplitude and ready time of the modulator output.

Every figure comes from a least-squares fit at the carrier over whole carrier
cycles, on the transient resampled to a uniform grid.
"""

import argparse
import math
import os
import sys

import numpy as np

SAMPLES_PER_CYCLE = 32
SETTLE_SKIP_S = 15e-9
FIRST_SYMBOL_HOLD_S = 100e-9
FIRST_SYMBOL_WINDOW_S = 40e-9
READY_TOLERANCE_DB = 1.0
ORDER_TOLERANCE_DEG = 45.0
TRIM_GLITCH_S = 1e-9
TRIM_SETTLE_S = 3e-9
TRIM_FIT_S = 4e-9

# Gray coding of (i_data, q_data) to the nominal symbol phase
GRAY_PHASE = {(0, 0): 0, (0, 1): 90, (1, 1): 180, (1, 0): 270}


class MeasureError(Exception):
    pass


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle, 360.0)
    if folded <= -180.0:
        folded += 360.0
    elif folded > 180.0:
        folded -= 360.0
    return folded


def resample_cycles(time, value, fc, start, stop):
    """Value on a uniform grid, one row per whole carrier cycle from start."""
    period = 1.0 / fc
    cycles = int(math.floor((stop - start) / period + 1e-9))
    if cycles < 1:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s holds no whole carrier cycle")
    if start < time[0] or start + cycles * period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the data")
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) * (period / SAMPLES_PER_CYCLE)
    return np.interp(grid, time, value).reshape(cycles, SAMPLES_PER_CYCLE)


def cycle_phasors(rows, fc, start):
    """Complex phasor a - jb of each row, for A cos(2 pi fc t + phi) = Re(phasor e^(j 2 pi fc t))."""
    angle = 2 * math.pi * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    rotation = np.exp(-1j * 2 * math.pi * fc * start)
    # over a whole cycle of uniform samples the projection is the least-squares fit
    return 2.0 / SAMPLES_PER_CYCLE * (rows @ np.exp(-1j * angle)) * rotation


def carrier_phasor(time, value, fc, start, stop):
    """Phasor of value at the carrier, cut to whole carrier cycles from start."""
    rows = resample_cycles(time, value, fc, start, stop)
    return complex(cycle_phasors(rows, fc, start).mean())


def fit_carrier(time, value, fc, start, stop):
    """Amplitude and phase (deg) of value = A cos(2 pi fc t + phi) + offset."""
    phasor = carrier_phasor(time, value, fc, start, stop)
    return abs(phasor), math.degrees(np.angle(phasor))


def harmonic_amplitude(time, value, fc, start, stop, harmonic):
    """Amplitude of value at harmonic times the carrier, over whole carrier cycles from start."""
    if not 1 <= harmonic < SAMPLES_PER_CYCLE // 2:
        raise MeasureError(f"harmonic {harmonic} is not resolved at {SAMPLES_PER_CYCLE} samples a cycle")
    rows = resample_cycles(time, value, fc, start, stop)
    angle = 2 * math.pi * harmonic * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    return abs(complex(np.mean(rows @ np.exp(-1j * angle)))) * 2.0 / SAMPLES_PER_CYCLE


def spacing_errors(phases):
    """Deviation from 90 degrees of each adjacent spacing, last to first included."""
    count = len(phases)
    return [wrap_deg(phases[(k + 1) % count] - phases[k]) - 90.0 for k in range(count)]


def phase_error(phases):
    """Largest deviation of adjacent-symbol spacing from 90 degrees."""
    if len(phases) != 4:
        raise MeasureError(f"expected four symbol phases, got {len(phases)}")
    return max(abs(error) for error in spacing_errors(phases))


def iq_skew(phases):
    """I/Q skew: mean of the 0-to-90 and 180-to-270 spacings, less 90 degrees."""
    return 0.5 * (wrap_deg(phases[1] - phases[0]) + wrap_deg(phases[3] - phases[2])) - 90.0


def opposite_separations(phasors):
    """0/180 and 90/270 separations less 180 degrees, from four phasors in symbol order."""
    if len(phasors) != 4:
        raise MeasureError(f"expected four phasors, got {len(phasors)}")
    if min(abs(phasor) for phasor in phasors) <= 0:
        raise MeasureError("a phasor has no amplitude")
    return [wrap_deg(math.degrees(np.angle(phasors[k + 2] / phasors[k])) - 180.0)
            for k in (0, 1)]


def common_mode_share(phasors):
    """Magnitude of the mean of four phasors over their mean amplitude.

    A balanced set sums to zero whatever its I/Q skew, so what is left is the
    component that every phasor shares.
    """
    if len(phasors) != 4:
        raise MeasureError(f"expected four phasors, got {len(phasors)}")
    mean_amplitude = float(np.mean(np.abs(phasors)))
    if mean_amplitude <= 0:
        raise MeasureError("the phasors have no amplitude")
    return abs(complex(np.mean(phasors))) / mean_amplitude


def balance(positive, negative):
    """Ratio in dB and phase off 180 degrees of the negative output against the positive."""
    if abs(positive) <= 0 or abs(negative) <= 0:
        raise MeasureError("a balun output has no amplitude")
    ratio = negative / positive
    return 20 * math.log10(abs(ratio)), wrap_deg(math.degrees(np.angle(ratio)) - 180.0)


def amplitude_imbalance_db(amplitudes):
    if min(amplitudes) <= 0:
        raise MeasureError("a symbol has no amplitude")
    return 20 * math.log10(max(amplitudes) / min(amplitudes))


def power_dbm(amplitude, load_ohm=50.0):
    if amplitude <= 0:
        raise MeasureError("no output amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def symbols_in_order(phases):
    return all(abs(error) <= ORDER_TOLERANCE_DEG for error in spacing_errors(phases))


def all_crossings(time, value, level, rising):
    """Every time value crosses level in the given direction, linearly interpolated."""
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    return [float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))
            for i in edges]


def crossing_time(time, value, level, rising=True, after=None):
    """First time value crosses level in the given direction, linearly interpolated."""
    for crossing in all_crossings(time, value, level, rising):
        if after is None or crossing >= after:
            return crossing
    return None


def envelope(time, value, fc, start, stop):
    """One fitted amplitude per carrier cycle: (cycle end times, amplitudes)."""
    rows = resample_cycles(time, value, fc, start, stop)
    period = 1.0 / fc
    ends = start + period * np.arange(1, rows.shape[0] + 1)
    return ends, np.abs(cycle_phasors(rows, fc, start))


def ready_time(time, value, fc, t_en, t_done, first_symbol_end):
    """From en to the later of done and the first symbol staying within 1 dB.

    The reference is the first symbol's own settled amplitude, fitted over the
    last 40 ns before it changes.
    """
    settled, _ = fit_carrier(time, value, fc, first_symbol_end - FIRST_SYMBOL_WINDOW_S,
                             first_symbol_end)
    ends, amplitudes = envelope(time, value, fc, t_en, first_symbol_end)
    if len(amplitudes) == 0:
        raise MeasureError("no carrier cycle between en and the first symbol change")
    with np.errstate(divide="ignore"):
        deviation_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-12) / settled))
    outside = np.flatnonzero(deviation_db > READY_TOLERANCE_DB)
    settle_end = t_en if len(outside) == 0 else ends[outside[-1]]
    return max(t_done, settle_end) - t_en


def read_table(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs), by the given names."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns, got {data.shape[1]}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def symbol_windows(time, i_data, q_data, threshold, start):
    """Runs of constant (i_data, q_data) after start: list of (symbol phase, begin, end)."""
    keep = time >= start
    time = time[keep]
    levels = 2 * (i_data[keep] > threshold).astype(int) + (q_data[keep] > threshold).astype(int)
    changes = np.flatnonzero(np.diff(levels)) + 1
    begins = np.concatenate([[0], changes])
    ends = np.concatenate([changes - 1, [len(time) - 1]])
    return [(GRAY_PHASE[(levels[b] >> 1, levels[b] & 1)], time[b], time[e])
            for b, e in zip(begins, ends)]


def symbol_phasors(table, name, fc, windows):
    """Phasor of one column over each symbol's settled window."""
    return [carrier_phasor(table["time"], table[name], fc, begin + SETTLE_SKIP_S, end)
            for _, begin, end in windows]


def measure_symbols(table, fc, windows):
    """Fitted amplitude and phase of each symbol over its settled window."""
    phasors = symbol_phasors(table, "rf_out", fc, windows)
    return [abs(p) for p in phasors], [math.degrees(np.angle(p)) for p in phasors]


def wake_figures(table, fc, vdd):
    """Figures of the wake bench from its written transient."""
    time = table["time"]
    half = vdd / 2
    t_en = crossing_time(time, table["en"], half)
    if t_en is None:
        raise MeasureError("en never rises")
    t_done = crossing_time(time, table["done"], half, after=t_en)
    error_high = bool(np.any(table["cal_error"][time > t_en] > half))

    windows = symbol_windows(time, table["i_data"], table["q_data"], half, 0.0)
    if len(windows) != 4:
        raise MeasureError(f"expected four symbols, found {len(windows)}")
    first_end = windows[0][2]
    figures = {"done_seen": 0 if t_done is None else 1}
    if t_done is None:
        figures["function_ok"] = 0
        return figures
    if first_end - t_done < FIRST_SYMBOL_HOLD_S - 1e-9:
        raise MeasureError("the first symbol is held less than 100 ns after done")

    # the first symbol's settled part only, after done
    windows[0] = (windows[0][0], first_end - FIRST_SYMBOL_WINDOW_S - SETTLE_SKIP_S, first_end)
    order = [phase for phase, _, _ in windows]
    if order != [0, 90, 180, 270]:
        raise MeasureError(f"symbol sequence {order} is not 0, 90, 180, 270")

    amplitudes, phases = measure_symbols(table, fc, windows)
    figures["phase_error_deg"] = phase_error(phases)
    figures["iq_skew_deg"] = iq_skew(phases)
    figures["amp_imbalance_db"] = amplitude_imbalance_db(amplitudes)
    figures["pout_dbm"] = power_dbm(min(amplitudes))
    figures["t_ready_us"] = ready_time(time, table["rf_out"], fc, t_en, t_done, first_end) * 1e6
    figures["cal_error_seen"] = int(error_high)
    figures["function_ok"] = int((not error_high) and symbols_in_order(phases))
    for phase, amplitude, measured in zip(order, amplitudes, phases):
        figures[f"symbol{phase}_phase_deg"] = measured
        figures[f"symbol{phase}_amp_mv"] = amplitude * 1e3
    return figures


def openloop_figures(table, fc, vdd):
    windows = symbol_windows(table["time"], table["i_data"], table["q_data"], vdd / 2, 0.0)
    if [phase for phase, _, _ in windows] != [0, 90, 180, 270]:
        raise MeasureError("symbol sequence is not 0, 90, 180, 270")
    outputs = symbol_phasors(table, "rf_out", fc, windows)
    amplitudes = [abs(p) for p in outputs]
    phases = [math.degrees(np.angle(p)) for p in outputs]
    figures = {
        "phase_error_deg": phase_error(phases),
        "iq_skew_deg": iq_skew(phases),
        "amp_imbalance_db": amplitude_imbalance_db(amplitudes),
        "pout_dbm": power_dbm(min(amplitudes)),
    }
    separation_0_180, separation_90_270 = opposite_separations(outputs)
    figures["sep_0_180_deg"] = separation_0_180
    figures["sep_90_270_deg"] = separation_90_270
    figures["cm_share_pct"] = 100 * common_mode_share(outputs)

    # taps and balun outputs do not change with the symbol, so every settled window counts
    def settled(name):
        return complex(np.mean(symbol_phasors(table, name, fc, windows)))

    taps = [settled(name) for name in ("t0", "t90", "t180", "t270")]
    tap_0_180, tap_90_270 = opposite_separations(taps)
    figures["tap_sep_0_180_deg"] = tap_0_180
    figures["tap_sep_90_270_deg"] = tap_90_270
    figures["tap_cm_share_pct"] = 100 * common_mode_share(taps)
    figures["tap_amp_min_mv"] = 1e3 * min(abs(p) for p in taps)
    ratio_db, phase_deg = balance(settled("bp"), settled("bn"))
    figures["balun_ratio_db"] = ratio_db
    figures["balun_phase_deg"] = phase_deg
    return figures


def level_windows(windows):
    """The last LEVEL_WINDOW_S of each symbol, in symbol order: list of (symbol phase, start, stop)."""
    spans = []
    for phase, begin, end in windows:
        if end - begin < LEVEL_WINDOW_S:
            raise MeasureError(f"symbol {phase} lasts {(end - begin) * 1e9:.3g} ns, shorter than the level window")
        spans.append((phase, end - LEVEL_WINDOW_S, end))
    return spans


def worst_step_db(pairs):
    """Largest loss in dB over (input, output) amplitude pairs, the most negative step."""
    steps = []
    for source, load in pairs:
        if source <= 0 or load <= 0:
            raise MeasureError("a node of the level table has no amplitude")
        steps.append(20 * math.log10(load / source))
    return min(steps)


def level_table(table, levels, fc, windows):
    """Carrier amplitude at every node of the signal-level table, over the end of each symbol.

    A tap is selected while its own symbol is sent and idle otherwise. Where a node reads once a
    symbol, the smallest and largest of the four are given. bp and bn give their smallest
    fundamental and largest second harmonic. Each step is the worst symbol's (or tap's) loss:
    the smallest pair gate against the mean of bp and bn, a tap selected against the same tap
    idle, the follower gate against the selected tap, and rf_out against the follower gate.
    """
    spans = level_windows(windows)
    if sorted(phase for phase, _, _ in spans) != [0, 90, 180, 270]:
        raise MeasureError("the level table needs each of the four symbols once")

    def amplitude(source, name, start, stop, harmonic=1):
        value = harmonic_amplitude(source["time"], source[name], fc, start, stop, harmonic)
        if harmonic == 1 and value < LEVEL_FLOOR_V:
            raise MeasureError(f"{name} carries no carrier between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        return value

    balun = {name: [] for name in ("bp", "bn")}
    second = {name: [] for name in ("bp", "bn")}
    outputs, gates, idle, selected, follower, rf_out = [], [], [], [], [], []
    idle_by_tap = {name: [] for name in TAP_NAMES}
    selected_by_tap = {}
    gate_steps, follower_steps, rf_out_steps = [], [], []
    for phase, start, stop in spans:
        for name in ("bp", "bn"):
            fundamental = amplitude(table, name, start, stop)
            balun[name].append(fundamental)
            second[name].append(amplitude(table, name, start, stop, 2) / fundamental)
        symbol_outputs = [amplitude(levels, f"out_{branch}", start, stop) for branch in BRANCHES]
        symbol_gates = [amplitude(levels, f"gate_{branch}", start, stop) for branch in BRANCHES]
        outputs += symbol_outputs
        gates += symbol_gates
        drive = 0.5 * (balun["bp"][-1] + balun["bn"][-1])
        gate_steps.append((drive, min(symbol_gates)))

        chosen = f"t{phase}"
        for name in TAP_NAMES:
            level = amplitude(table, name, start, stop)
            if name == chosen:
                selected.append(level)
                selected_by_tap[name] = level
            else:
                idle.append(level)
                idle_by_tap[name].append(level)
        follower.append(amplitude(levels, "follower_gate", start, stop))
        rf_out.append(amplitude(table, "rf_out", start, stop))
        follower_steps.append((selected[-1], follower[-1]))
        rf_out_steps.append((follower[-1], rf_out[-1]))

    figures = {}
    for name in ("bp", "bn"):
        figures[f"lvl_{name}_mv"] = 1e3 * min(balun[name])
        figures[f"lvl_{name}_h2_pct"] = 100 * max(second[name])
    for label, values in (("out", outputs), ("gate", gates), ("idle", idle), ("selected", selected),
                          ("follower", follower), ("rf_out", rf_out)):
        figures[f"lvl_{label}_min_mv"] = 1e3 * min(values)
        figures[f"lvl_{label}_max_mv"] = 1e3 * max(values)
    figures["lvl_step_gate_db"] = worst_step_db(gate_steps)
    figures["lvl_step_selected_db"] = worst_step_db(
        [(float(np.mean(idle_by_tap[name])), selected_by_tap[name]) for name in TAP_NAMES])
    figures["lvl_step_follower_db"] = worst_step_db(follower_steps)
    figures["lvl_step_rf_out_db"] = worst_step_db(rf_out_steps)
    return figures


def tap_skew(table, fc, start, stop):
    """I/Q skew at the four taps over one window."""
    phases = []
    for name in ("t0", "t90", "t180", "t270"):
        _, phase = fit_carrier(table["time"], table[name], fc, start, stop)
        phases.append(phase)
    return iq_skew(phases)


def idle_tap_skew(taps, table, fc, vdd):
    """Calibrated I/Q skew at the taps, each tap read while neither it nor its pair partner is sent.

    The selected tap carries the follower's load, which moves its phase, and its pair partner
    shares the tail, so t0 and t180 are read while 90 and 270 are sent, and t90 and t270 while 0
    and 180 are sent. The carrier is coherent, so phases from different windows compare. The first
    symbol is read over its last FIRST_SYMBOL_WINDOW_S, the others over their settled part.
    """
    windows = symbol_windows(table["time"], table["i_data"], table["q_data"], vdd / 2, 0.0)
    spans = {}
    for index, (phase, begin, end) in enumerate(windows):
        if phase in spans:
            continue
        start = end - FIRST_SYMBOL_WINDOW_S if index == 0 else begin + SETTLE_SKIP_S
        spans[phase] = (start, end)
    missing = sorted({0, 90, 180, 270} - set(spans))
    if missing:
        raise MeasureError(f"the record lacks symbols {missing}, so some taps are never idle with their partner")

    quiet = {"t0": (90, 270), "t180": (90, 270), "t90": (0, 180), "t270": (0, 180)}
    phases = []
    for name in ("t0", "t90", "t180", "t270"):
        phasor = sum(carrier_phasor(taps["time"], taps[name], fc, *spans[symbol]) for symbol in quiet[name])
        phases.append(math.degrees(np.angle(phasor)))
    return iq_skew(phases)


def code_windows(time, bits, threshold):
    """Runs of one code, glitches between codes dropped: {code: (begin, end)}.

    bits: code4 to code0, most significant first. A run ends where the next
    kept run begins, so its end is the edge that leaves it.
    """
    code = np.zeros(len(time), dtype=int)
    for bit in bits:
        code = 2 * code + (bit > threshold).astype(int)
    changes = np.flatnonzero(np.diff(code)) + 1
    begins = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [len(time) - 1]])
    runs = []
    for begin, end in zip(begins, ends):
        if time[end] - time[begin] < TRIM_GLITCH_S:
            continue
        if runs and runs[-1][0] == code[begin]:
            runs[-1][2] = time[end]
        else:
            runs.append([code[begin], time[begin], time[end]])
    windows = {}
    for index, (value, begin, end) in enumerate(runs):
        if value in windows:
            raise MeasureError(f"code {value} appears twice")
        stop = runs[index + 1][1] if index + 1 < len(runs) else end
        windows[int(value)] = (begin, stop)
    return windows


def code_skews(table, fc, vdd):
    """I/Q skew at the taps for each of the 32 codes, over the end of its dwell."""
    bits = [table[f"code{bit}"] for bit in range(4, -1, -1)]
    windows = code_windows(table["time"], bits, vdd / 2)
    missing = sorted(set(range(32)) - set(windows))
    if missing:
        raise MeasureError(f"codes {missing} never held")
    skews = []
    for code in range(32):
        begin, end = windows[code]
        if end - begin < TRIM_SETTLE_S + TRIM_FIT_S:
            raise MeasureError(f"code {code} held {(end - begin) * 1e9:.3g} ns, too short to settle")
        skews.append(tap_skew(table, fc, end - TRIM_FIT_S, end))
    return skews


def trim_figures(skews):
    """Authority each way from mid-scale (the smaller) and the largest step."""
    if len(skews) != 32:
        raise MeasureError(f"expected 32 codes, got {len(skews)}")
    mid = skews[16]
    steps = [abs(skews[k + 1] - skews[k]) for k in range(31)]
    return {
        "authority_deg": min(abs(skews[0] - mid), abs(skews[31] - mid)),
        "authority_low_deg": skews[0] - mid,
        "authority_high_deg": skews[31] - mid,
        "step_max_deg": max(steps),
        "skew_mid_deg": mid,
    }


def detector_figures(points):
    """Gain at the comparator input and the null position at the taps.

    points: (I/Q skew at the taps in degrees, low-pass output in volts) at two codes.
    """
    if len(points) != 2:
        raise MeasureError(f"expected two codes, got {len(points)}")
    (skew_a, out_a), (skew_b, out_b) = points
    if abs(skew_b - skew_a) < 0.1:
        raise MeasureError("the two codes give the same skew, so no gain can be read")
    gain = (out_b - out_a) / (skew_b - skew_a)
    if gain == 0:
        raise MeasureError("the detector output does not move with the skew")
    null = skew_a - out_a / gain
    return {
        "gain_mv_per_deg": gain * 1e3,
        "null_deg": abs(null),
        "null_signed_deg": null,
    }


def comparator_threshold(time, difference, clock, decision, start):
    """Input at which the clocked comparator turns from low to high decisions (V).

    Each rising clock edge after start samples the input just before the edge, and
    its decision is the latched output just before the next edge. The input may
    ramp either way.
    """
    if np.ptp(clock) < 0.1:
        raise MeasureError("the comparator clock does not toggle")
    level = 0.5 * (np.max(clock) + np.min(clock))
    edges = []
    after = start
    while True:
        edge = crossing_time(time, clock, level, rising=True, after=after)
        if edge is None:
            break
        edges.append(edge)
        after = edge + 1e-12
    if len(edges) < 3:
        raise MeasureError("fewer than two comparator decisions after the start")
    inputs = np.interp(np.array(edges[:-1]) - THRESHOLD_SAMPLE_S, time, difference)
    highs = np.interp(np.array(edges[1:]) - THRESHOLD_SAMPLE_S, time, decision) > level
    if highs.all() or not highs.any():
        raise MeasureError("every decision is the same, so the threshold lies outside the ramp")
    if np.mean(inputs[highs]) <= np.mean(inputs[~highs]):
        raise MeasureError("the decisions fall as the input rises, so the comparator is crossed")
    return 0.5 * (np.max(inputs[~highs]) + np.min(inputs[highs]))


def settle_skew(null_deg, gain_mv_per_deg, threshold_mv):
    """I/Q skew at which the search settles (deg).

    A high decision raises the code, which lowers the skew, so the search stops
    where the detector output meets the comparator threshold.
    """
    if gain_mv_per_deg <= 0:
        raise MeasureError("the detector output falls with the skew, so the search runs away")
    return null_deg + threshold_mv / gain_mv_per_deg


def rising_edges(time, value, level, start, stop):
    """Rising crossings of level strictly after start and up to stop, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return edges[(edges > start) & (edges <= stop)]


def code_at(search, when, threshold):
    """Trim code read from the five code bits at one time."""
    code = 0
    for bit in range(4, -1, -1):
        code = 2 * code + int(np.interp(when, search["time"], search[f"code{bit}"]) > threshold)
    return code


def search_decisions(search, taps, fc):
    """The five decisions of the search, each with its trial code, margin and the taps' skew.

    The search runs while cmp_en is high: SEARCH_CYCLES_PER_BIT rising clock edges a bit, the last
    of them the decision edge, where the logic takes cmp. The comparator evaluated at the edge
    before it, so the margin is the low-pass differential THRESHOLD_SAMPLE_S ahead of that edge,
    and the skew is fitted over the TRIM_FIT_S before it, with the trial code settled.
    """
    time = search["time"]
    vdd = table_constant(search, "vdd")
    half = vdd / 2
    start = crossing_time(time, search["cmp_en"], half)
    if start is None:
        raise MeasureError("cmp_en never rises, so the search never starts")
    stop = crossing_time(time, search["cmp_en"], half, rising=False, after=start)
    if stop is None:
        raise MeasureError("cmp_en never falls, so the search never ends")
    edges = rising_edges(time, search["clk"], half, start, stop)
    expected = SEARCH_BITS * SEARCH_CYCLES_PER_BIT
    if len(edges) != expected:
        raise MeasureError(f"the search spans {len(edges)} clock edges, not {expected}")

    difference = search["lp_p"] - search["lp_n"]
    decisions = []
    for index in range(SEARCH_BITS):
        decide = edges[(index + 1) * SEARCH_CYCLES_PER_BIT - 1]
        sample = edges[(index + 1) * SEARCH_CYCLES_PER_BIT - 2]
        bit = SEARCH_BITS - 1 - index
        trial = code_at(search, sample, half)
        if (trial >> bit) & 1 != 1 or trial & ((1 << bit) - 1) != 0:
            raise MeasureError(f"decision {index + 1} finds code {trial}, not a trial of bit {bit}")
        high = float(np.interp(decide - THRESHOLD_SAMPLE_S, time, search["cmp"])) > half
        after = code_at(search, decide + SEARCH_CODE_SETTLE_S, half)
        if (after >> bit) & 1 != int(high) or after >> (bit + 1) != trial >> (bit + 1):
            raise MeasureError(f"decision {index + 1} on code {trial} reads cmp {int(high)}, "
                               f"but the code becomes {after}")
        decisions.append({
            "code": trial,
            "margin_mv": 1e3 * float(np.interp(sample - THRESHOLD_SAMPLE_S, time, difference)),
            "high": int(high),
            "skew_deg": tap_skew(taps, fc, sample - TRIM_FIT_S, sample),
            "final_code": after,
        })
    return decisions


def search_figures(decisions, tap_skew_deg):
    """Decisions as figures, the final code, and the calibrated skew in steps of the trim.

    The detector's null is read as a code between the two nearest trials whose differentials
    have opposite signs, so the final code's distance from it shows a decision that went the wrong
    way. A search whose trials all decide one way has no null and no threshold bracket on that side.

    The last two trials are one code apart, and the final code is one of them or the code below
    both, so their skew difference is the trim step there.
    """
    if len(decisions) != SEARCH_BITS:
        raise MeasureError(f"expected {SEARCH_BITS} decisions, got {len(decisions)}")
    figures = {}
    for number, decision in enumerate(decisions, start=1):
        figures[f"decision{number}_code"] = decision["code"]
        figures[f"decision{number}_margin_mv"] = decision["margin_mv"]
        figures[f"decision{number}_high"] = decision["high"]
        figures[f"decision{number}_skew_deg"] = decision["skew_deg"]
    figures["decision_margin_min_mv"] = min(abs(decision["margin_mv"]) for decision in decisions)

    # the comparator's threshold lies between these two, unless they cross
    lows = [decision["margin_mv"] for decision in decisions if not decision["high"]]
    highs = [decision["margin_mv"] for decision in decisions if decision["high"]]
    if lows:
        figures["decision_low_max_mv"] = max(lows)
    if highs:
        figures["decision_high_min_mv"] = min(highs)
    last, before = decisions[-1], decisions[-2]
    if abs(last["code"] - before["code"]) != 1:
        raise MeasureError(f"the last two trials, codes {before['code']} and {last['code']}, are not one step apart")
    step = abs(last["skew_deg"] - before["skew_deg"])
    if step == 0:
        raise MeasureError("the last trial step does not move the skew, so no step can be read")
    figures["search_final_code"] = last["final_code"]

    # zero of the differential between the nearest trials of opposite sign
    pairs = [(above, below) for above in decisions for below in decisions
             if above["margin_mv"] > 0 >= below["margin_mv"]]
    if pairs:
        above, below = min(pairs, key=lambda pair: abs(pair[0]["code"] - pair[1]["code"]))
        null = above["code"] + (below["code"] - above["code"]) * above["margin_mv"] / \
            (above["margin_mv"] - below["margin_mv"])
        figures["detector_null_code"] = null
        figures["final_from_null_codes"] = last["final_code"] - null
    figures["trim_step_deg"] = step
    figures["tap_skew_steps"] = tap_skew_deg / step
    return figures


def table_constant(table, name):
    """A supply or frequency written by the deck as a constant column."""
    values = table[name]
    if np.ptp(values) > 1e-6 * max(abs(values[0]), 1e-12):
        raise MeasureError(f"column {name} is not constant")
    return float(values[0])


TAP_NAMES = ("t0", "t90", "t180", "t270")
BRANCHES = ("a", "b", "c", "d")
LEVEL_COLUMNS = [f"out_{branch}" for branch in BRANCHES] + [f"gate_{branch}" for branch in BRANCHES] + \
    ["follower_gate"]
LEVEL_WINDOW_S = 19e-9
LEVEL_FLOOR_V = 1e-6
WAKE_COLUMNS = ["rf_out", "en", "done", "cal_error", "i_data", "q_data", "vdd", "fc_ghz"]
OPENLOOP_COLUMNS = WAKE_COLUMNS + ["t0", "t90", "t180", "t270", "bp", "bn"]
TAP_COLUMNS = ["t0", "t90", "t180", "t270", "fc_ghz"]
TRIM_COLUMNS = TAP_COLUMNS + ["vdd", "code4", "code3", "code2", "code1", "code0"]
DETECTOR_COLUMNS = TAP_COLUMNS + ["detector_p", "detector_n"]
DETECTOR_CODES = (12, 20)
DETECTOR_AVERAGE_S = 10e-9
THRESHOLD_COLUMNS = ["clk", "cmp", "detector_p", "detector_n"]
DAC_STEP_COLUMNS = ["vtrim_i", "vtrim_q", "code4", "vdd"]
STARTUP_COLUMNS = ["en", "pd", "degeneration", "vdd"]
STARTUP_TOLERANCE = 0.01
STARTUP_FINAL_S = 50e-9
STARTUP_GUARD_S = 2e-9
# the settled degeneration node sits at 0.11 to 0.21 v over the corners, and code 24 puts 16 steps
# of about 7 to 10 mv between the trim outputs, so a level under 50 mv is a reference or string
# that never started
STARTUP_LEVEL_MIN_V = 0.05
RESTART_COLUMNS = STARTUP_COLUMNS + ["vtrim_i", "vtrim_q"]
# the tree's pole is read between 2 and 4 ns after the code edge; the string's slow recovery
# from the switches' charge is a few percent of a step and is left in the final value
DAC_STEP_EARLY_S = 2e-9
DAC_STEP_LATE_S = 4e-9
DAC_STEP_FINAL_S = 10e-9
SEARCH_COLUMNS = ["clk", "cmp", "cmp_en", "lp_p", "lp_n", "code4", "code3", "code2", "code1", "code0", "vdd"]
SEARCH_BITS = 5
SEARCH_CYCLES_PER_BIT = 3
SEARCH_CODE_SETTLE_S = 5e-9
THRESHOLD_START_S = 100e-9
THRESHOLD_SAMPLE_S = 0.2e-9


def steady_code_skews(folder):
    """I/Q skew at the taps for each of the 32 codes, one record per code held from the start."""
    skews = []
    for code in range(32):
        table = read_table(os.path.join(folder, f"trim_steady{code}.dat"), TAP_COLUMNS)
        fc = table_constant(table, "fc_ghz") * 1e9
        stop = table["time"][-1]
        skews.append(tap_skew(table, fc, stop - TRIM_FIT_S, stop))
    return skews


def step_time_constant(time, value, edge, early=DAC_STEP_EARLY_S, late=DAC_STEP_LATE_S,
                       final=DAC_STEP_FINAL_S):
    """Time constant of a settling step (s), from the error left at two times after the edge.

    The final value is the mean over the last `final` of the record, which must hold within a
    tenth of the step. The error to it must keep its sign and shrink from early to late, as an
    exponential tail does.
    """
    if time[-1] - edge < late + final:
        raise MeasureError("the record ends before the step has settled")
    tail = value[time >= time[-1] - final]
    settled = float(np.mean(tail))
    size = abs(settled - float(np.interp(edge, time, value)))
    if size == 0 or np.ptp(tail) > 0.1 * size:
        raise MeasureError("the record still moves at its end, so the step has not settled")
    first = float(np.interp(edge + early, time, value)) - settled
    second = float(np.interp(edge + late, time, value)) - settled
    if first * second <= 0 or abs(second) >= abs(first):
        raise MeasureError("the error after the step does not decay, so no time constant can be read")
    return (late - early) / math.log(first / second)


def settle_time(time, value, edge, stop, tolerance=STARTUP_TOLERANCE, final=STARTUP_FINAL_S,
                least=STARTUP_LEVEL_MIN_V):
    """(time from edge to the last exit from the band of +-tolerance around the level at stop, level).

    The level is the mean over the last `final` before stop, over which the record may move by
    half the band at most, and its magnitude must reach `least`.
    """
    keep = (time >= edge) & (time <= stop)
    time, value = time[keep], value[keep]
    if len(time) < 2 or stop - edge <= final:
        raise MeasureError("no record between the edge and the end of its window")
    tail = value[time >= stop - final]
    level = float(np.mean(tail))
    band = tolerance * abs(level)
    if abs(level) < least:
        raise MeasureError(f"the level at the end of its window, {level:.4g} V, is below {least:.4g} V")
    if np.ptp(tail) > band / 2:
        raise MeasureError("the level still moves at the end of its window")
    outside = np.flatnonzero(np.abs(value - level) > band)
    if len(outside) == 0:
        return 0.0, level
    index = outside[-1]
    if index + 1 >= len(time):
        raise MeasureError("the level leaves its band at the end of its window")
    bound = level + band if value[index] > level else level - band
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (bound - v0) * (t1 - t0) / (v1 - v0) - edge, level


def same_level(level, first, name, tolerance=STARTUP_TOLERANCE):
    """A later start must settle where the first did, not at another operating point."""
    if abs(level - first) > tolerance * abs(first):
        raise MeasureError(f"{name} settled at {level:.4g} V, the first start at {first:.4g} V")


def wake_starts(table):
    """Each time the core turns on, as (sleep before it in s, how it slept, edge, end of its window).

    The core is on while en is high and pd low. The first start has no sleep before it; a start that
    follows en low is of kind "en_low", one that follows pd high with en held is of kind "pd_high".
    """
    time = table["time"]
    level = table_constant(table, "vdd") / 2
    events = sorted([(t, "en", True) for t in all_crossings(time, table["en"], level, True)] +
                    [(t, "en", False) for t in all_crossings(time, table["en"], level, False)] +
                    [(t, "pd", True) for t in all_crossings(time, table["pd"], level, True)] +
                    [(t, "pd", False) for t in all_crossings(time, table["pd"], level, False)])
    en = bool(table["en"][0] > level)
    pd = bool(table["pd"][0] > level)
    awake = en and not pd
    if awake:
        raise MeasureError("the record begins with the core on")
    starts, asleep_since, kind = [], time[0], "first"
    for when, pin, high in events:
        was_awake = awake
        if pin == "en":
            en = high
        else:
            pd = high
        awake = en and not pd
        if awake and not was_awake:
            sleep = None if kind == "first" else when - asleep_since
            starts.append([sleep, kind, when, time[-1]])
        elif was_awake and not awake:
            starts[-1][3] = when
            asleep_since = when
            kind = "en_low" if pin == "en" else "pd_high"
    if not starts:
        raise MeasureError("the core never turns on")
    return [tuple(start) for start in starts]


def startup_figures(table):
    """Start-up of the reference on the first enable, then after en low, then after pd high.

    Each start is read from its edge to the next sleep, must begin with the reference off and must
    settle where the first start did.
    """
    starts = wake_starts(table)
    if [kind for _, kind, _, _ in starts] != ["first", "en_low", "pd_high"]:
        raise MeasureError("the record is not a first enable, then en low, then pd high with en held")
    time = table["time"]
    figures = {}
    names = (("settle_ns", "level_v"), ("restart_en_ns", "restart_en_level_v"), ("restart_pd_ns", "restart_pd_level_v"))
    for (name, level_name), (_, _, edge, end) in zip(names, starts):
        settle, level = settle_time(time, table["degeneration"], edge, end - STARTUP_GUARD_S)
        if float(np.interp(edge, time, table["degeneration"])) > level / 2:
            raise MeasureError(f"the reference was not off before the start read as {name}")
        same_level(level, figures.get("level_v", level), name)
        figures[name] = settle * 1e9
        figures[level_name] = level
    return figures


def restart_figures(table):
    """Settling of the reference and of the string's differential after each start, and the worst.

    Every start must settle where the first one did.
    """
    time = table["time"]
    difference = table["vtrim_q"] - table["vtrim_i"]
    figures, first = {}, None
    for sleep, kind, edge, end in wake_starts(table):
        name = kind if sleep is None else f"{kind}_{round(sleep * 1e9)}ns"
        if f"{name}_ref_ns" in figures:
            raise MeasureError(f"two starts after the same sleep ({name})")
        stop = end - STARTUP_GUARD_S
        reference, reference_level = settle_time(time, table["degeneration"], edge, stop)
        trim, trim_level = settle_time(time, difference, edge, stop)
        first = first or (reference_level, trim_level)
        same_level(reference_level, first[0], f"the reference after {name}")
        same_level(trim_level, first[1], f"the string's differential after {name}")
        figures[f"{name}_ref_ns"] = reference * 1e9
        figures[f"{name}_trim_ns"] = trim * 1e9
    figures["ref_max_ns"] = max(value for key, value in figures.items() if key.endswith("_ref_ns"))
    figures["trim_max_ns"] = max(value for key, value in figures.items() if key.endswith("_trim_ns"))
    return figures


def detector_points(folder):
    """(I/Q skew at the taps in degrees, low-pass output in volts) at the end of each code's run."""
    points = []
    for code in DETECTOR_CODES:
        table = read_table(os.path.join(folder, f"detector{code}.dat"), DETECTOR_COLUMNS)
        fc = table_constant(table, "fc_ghz") * 1e9
        time = table["time"]
        stop = time[-1]
        skew = tap_skew(table, fc, stop - 4e-9, stop)
        tail = time >= stop - DETECTOR_AVERAGE_S
        output = float(np.mean(table["detector_p"][tail] - table["detector_n"][tail]))
        points.append((skew, output))
    return points


def bench_figures(bench, folder):
    if bench == "dac_step":
        table = read_table(os.path.join(folder, "dac_step.dat"), DAC_STEP_COLUMNS)
        vdd = table_constant(table, "vdd")
        edge = crossing_time(table["time"], table["code4"], vdd / 2, rising=True)
        if edge is None:
            raise MeasureError("the code never steps")
        figures = {}
        for name in ("vtrim_i", "vtrim_q"):
            before = float(np.interp(edge - 1e-9, table["time"], table[name]))
            after = float(np.mean(table[name][table["time"] >= table["time"][-1] - DAC_STEP_FINAL_S]))
            figures[f"{name}_step_mv"] = (after - before) * 1e3
            figures[f"{name}_tau_ns"] = step_time_constant(table["time"], table[name], edge) * 1e9
        figures["tau_ns"] = max(figures["vtrim_i_tau_ns"], figures["vtrim_q_tau_ns"])
        return figures

    if bench == "startup":
        return startup_figures(read_table(os.path.join(folder, "startup.dat"), STARTUP_COLUMNS))

    if bench == "restart":
        return restart_figures(read_table(os.path.join(folder, "restart.dat"), RESTART_COLUMNS))

    if bench == "trim_steady":
        return trim_figures(steady_code_skews(folder))

    if bench == "trim":
        table = read_table(os.path.join(folder, "trim.dat"), TRIM_COLUMNS)
        fc = table_constant(table, "fc_ghz") * 1e9
        vdd = table_constant(table, "vdd")
        return trim_figures(code_skews(table, fc, vdd))

    if bench in ("detector", "threshold"):
        figures = detector_figures(detector_points(folder))
        if bench == "detector":
            return figures
        table = read_table(os.path.join(folder, "threshold.dat"), THRESHOLD_COLUMNS)
        threshold = comparator_threshold(table["time"], table["detector_p"] - table["detector_n"],
                                         table["clk"], table["cmp"], THRESHOLD_START_S)
        figures["threshold_mv"] = threshold * 1e3
        figures["threshold_deg"] = settle_skew(figures["null_signed_deg"], figures["gain_mv_per_deg"],
                                               figures["threshold_mv"])
        return figures

    columns = WAKE_COLUMNS if bench == "wake" else OPENLOOP_COLUMNS
    table = read_table(os.path.join(folder, f"{bench}.dat"), columns)
    fc = table_constant(table, "fc_ghz") * 1e9
    vdd = table_constant(table, "vdd")
    if bench != "wake":
        figures = openloop_figures(table, fc, vdd)
        levels = read_table(os.path.join(folder, "openloop_levels.dat"), LEVEL_COLUMNS)
        if len(levels["time"]) != len(table["time"]) or np.any(levels["time"] != table["time"]):
            raise MeasureError("openloop_levels.dat and openloop.dat have different time points")
        windows = symbol_windows(table["time"], table["i_data"], table["q_data"], vdd / 2, 0.0)
        figures.update(level_table(table, levels, fc, windows))
        return figures

    figures = wake_figures(table, fc, vdd)
    if figures["done_seen"]:
        taps = read_table(os.path.join(folder, "wake_taps.dat"), TAP_COLUMNS)
        figures["tap_skew_deg"] = idle_tap_skew(taps, table, fc, vdd)
        search = read_table(os.path.join(folder, "wake_search.dat"), SEARCH_COLUMNS)
        if len(search["time"]) != len(taps["time"]) or np.any(search["time"] != taps["time"]):
            raise MeasureError("wake_search.dat and wake_taps.dat have different time points")
        figures.update(search_figures(search_decisions(search, taps, fc), figures["tap_skew_deg"]))
    return figures


def print_figures(figures):
    """One 'name = number' line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wake", "openloop", "trim", "trim_steady", "detector", "threshold", "dac_step",
                                          "startup", "restart"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        figures = bench_figures(args.bench, args.dir)
    except MeasureError as error:
        print(f"vq_measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

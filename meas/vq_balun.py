"""Balun outputs under the carrier: level, second harmonic, balance and headroom.

Every phasor is a least-squares fit at a harmonic of the carrier over whole
carrier cycles of the settled window, on the transient resampled to a uniform grid.
"""

import argparse
import math
import os
import sys

import numpy as np

from vq_measure import MeasureError, print_figures, read_table

SAMPLES_PER_CYCLE = 64
WINDOW_S = 40e-9

COLUMNS = [
    "fc_ghz", "vdd", "bp", "bn", "vcm", "string_top",
    "cs_gate", "cs_drain", "follower_p", "follower_n",
    "cs_vth", "tail_p_vdsat", "tail_n_vdsat",
    "follower_p_id", "follower_n_id", "cg_id", "cs_id",
    "mirror_diode_id", "mirror_replica_id", "mirror_vcm_id",
    "coupling_p_i", "coupling_n_i",
]


def table_constant(table, name):
    value = float(np.median(table[name]))
    if value <= 0:
        raise MeasureError(f"{name} is not positive")
    return value


def resample(table, fc, window=WINDOW_S):
    """Every column on a uniform grid over the whole carrier cycles that end the run."""
    period = 1.0 / fc
    stop = table["time"][-1]
    cycles = int(math.floor(window / period + 1e-9))
    if cycles < 1 or stop - cycles * period < table["time"][0]:
        raise MeasureError("the run is shorter than its settled window")
    start = stop - cycles * period
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) * (period / SAMPLES_PER_CYCLE)
    columns = {name: np.interp(grid, table["time"], values)
               for name, values in table.items() if name != "time"}
    return grid, columns


def harmonic(grid, value, fc, order):
    """Phasor of value at order times fc, for A cos(2 pi order fc t + phi) = Re(phasor e^(j 2 pi order fc t))."""
    return complex(2.0 * np.mean(value * np.exp(-1j * 2 * math.pi * order * fc * grid)))


def balance(positive, negative):
    """Ratio in dB and phase off 180 degrees of the negative output against the positive."""
    if abs(positive) <= 0 or abs(negative) <= 0:
        raise MeasureError("a balun output has no amplitude")
    ratio = negative / positive
    phase = math.degrees(np.angle(-ratio))
    return 20 * math.log10(abs(ratio)), phase


def balun_figures(table):
    fc = table_constant(table, "fc_ghz") * 1e9
    grid, column = resample(table, fc)
    figures = {}

    outputs = {}
    for name in ("bp", "bn"):
        fundamental = harmonic(grid, column[name], fc, 1)
        second = harmonic(grid, column[name], fc, 2)
        if abs(fundamental) <= 0:
            raise MeasureError(f"{name} has no amplitude")
        outputs[name] = fundamental
        figures[f"{name}_mv"] = 1e3 * abs(fundamental)
        figures[f"{name}_h2_pct"] = 100 * abs(second) / abs(fundamental)
    figures["balun_ratio_db"], figures["balun_phase_deg"] = balance(outputs["bp"], outputs["bn"])

    # common source in saturation while its gate less its drain stays under its threshold
    gate_over_drain = column["cs_gate"] - column["cs_drain"]
    worst = int(np.argmax(gate_over_drain))
    figures["cs_gate_over_drain_mv"] = 1e3 * gate_over_drain[worst]
    figures["cs_vth_mv"] = 1e3 * column["cs_vth"][worst]
    figures["cs_margin_mv"] = figures["cs_vth_mv"] - figures["cs_gate_over_drain_mv"]

    # follower trough over its tail's saturation voltage, and the current that it swings
    margins = []
    swings = []
    lows = []
    for side in ("p", "n"):
        trough = float(np.min(column[f"follower_{side}"]))
        margins.append(trough - float(np.mean(column[f"tail_{side}_vdsat"])))
        current = column[f"follower_{side}_id"]
        bias = float(np.mean(current))
        if bias <= 0:
            raise MeasureError(f"follower {side} carries no current")
        swings.append(abs(harmonic(grid, column[f"coupling_{side}_i"], fc, 1)) / bias)
        lows.append(float(np.min(current)) / bias)
    figures["follower_margin_mv"] = 1e3 * min(margins)
    figures["follower_swing_ratio"] = max(swings)
    figures["follower_id_low_ratio"] = min(lows)

    vdd = float(np.mean(column["vdd"]))
    figures["vcm_v"] = float(np.mean(column["vcm"]))
    figures["string_headroom_v"] = vdd - float(np.mean(column["string_top"]))
    supply = sum(float(np.mean(np.abs(column[name]))) for name in (
        "follower_p_id", "follower_n_id", "cg_id", "cs_id",
        "mirror_diode_id", "mirror_replica_id", "mirror_vcm_id"))
    figures["balun_ma"] = 1e3 * supply
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        figures = balun_figures(read_table(os.path.join(args.dir, "balun.dat"), COLUMNS))
    except MeasureError as error:
        print(f"vq_balun: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Balun outputs under the carrier: level, second harmonic, balance and headroom.

Every phasor is a least-squares fit at a harmonic of the carrier over whole
carrier cycles of the settled window (vq_measure's carrier fits); levels and currents are read on a
uniform grid over the same window.
"""

import argparse
import math
import os
import sys

import numpy as np

from vq_measure import MeasureError, balance, carrier_phasor, harmonic_amplitude, print_figures, read_table

WINDOW_S = 40e-9
GRID_POINTS = 8192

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


def settled_window(table, fc, window=WINDOW_S):
    """Start and stop of the whole carrier cycles that end the run."""
    period = 1.0 / fc
    stop = float(table["time"][-1])
    cycles = int(math.floor(window / period + 1e-9))
    if cycles < 1 or stop - cycles * period < table["time"][0]:
        raise MeasureError("the run is shorter than its settled window")
    return stop - cycles * period, stop


def balun_figures(table):
    fc = table_constant(table, "fc_ghz") * 1e9
    start, stop = settled_window(table, fc)
    # levels and currents on a uniform grid, so means are time averages of the uneven steps
    grid = np.linspace(start, stop, GRID_POINTS, endpoint=False)
    column = {name: np.interp(grid, table["time"], values) for name, values in table.items() if name != "time"}
    figures = {}

    outputs = {}
    for name in ("bp", "bn"):
        fundamental = carrier_phasor(table["time"], table[name], fc, start, stop)
        if abs(fundamental) <= 0:
            raise MeasureError(f"{name} has no amplitude")
        second = harmonic_amplitude(table["time"], table[name], fc, start, stop, 2)
        outputs[name] = fundamental
        figures[f"{name}_mv"] = 1e3 * abs(fundamental)
        figures[f"{name}_h2_pct"] = 100 * second / abs(fundamental)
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
        swings.append(abs(carrier_phasor(table["time"], table[f"coupling_{side}_i"], fc, start, stop)) / bias)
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

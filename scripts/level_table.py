#!/usr/bin/env python3
"""The openloop bench's signal levels per corner, beside the budget at ss_hot, as a table."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_terms import CORNERS, TermError, read_figures, runs  # noqa: E402

# node, figures read (a pair gives the range's two ends), budget at ss_hot
NODES = [
    ("bp, mV", ["lvl_bp_mv"], "220"),
    ("bn, mV", ["lvl_bn_mv"], "220"),
    ("bp and bn second harmonic, %", ["lvl_bp_h2_pct", "lvl_bn_h2_pct"], "5"),
    ("network outputs, mV", ["lvl_out_min_mv", "lvl_out_max_mv"], ""),
    ("pair gates, mV", ["lvl_gate_min_mv", "lvl_gate_max_mv"], ""),
    ("bp and bn to the pair gates, dB", ["lvl_step_gate_db"], "-7.5"),
    ("idle taps, mV", ["lvl_idle_min_mv", "lvl_idle_max_mv"], "280"),
    ("selected tap, mV", ["lvl_selected_min_mv", "lvl_selected_max_mv"], ""),
    ("idle to selected tap, dB", ["lvl_step_selected_db"], "-2"),
    ("follower gate, mV", ["lvl_follower_min_mv", "lvl_follower_max_mv"], ""),
    ("selected tap to follower gate, dB", ["lvl_step_follower_db"], "-2.5"),
    ("rf_out, mV", ["lvl_rf_out_min_mv", "lvl_rf_out_max_mv"], "72"),
    ("follower gate to rf_out, dB", ["lvl_step_rf_out_db"], "-7.3"),
    ("output power, dBm", ["pout_dbm"], "-13"),
]


def level_rows(bench_folder, corners):
    found = runs(bench_folder, corners)
    rows = []
    for label, names, budget in NODES:
        cells = []
        for corner in corners:
            values = []
            for key, folder in found.items():
                if key[0] != corner:
                    continue
                figures = read_figures(folder / "post.log")
                for name in names:
                    if name not in figures:
                        raise TermError(f"figure {name} missing at {corner} sample {key[1]}")
                    values.append(figures[name])
            if not values:
                raise TermError(f"no openloop run at {corner}")
            low, high = min(values), max(values)
            digits = 0 if label.endswith("mV") else 1 if "%" in label else 2
            cells.append(f"{low:.{digits}f}" if round(low, digits) == round(high, digits)
                         else f"{low:.{digits}f} to {high:.{digits}f}")
        rows.append((label, budget, cells))
    return rows


def markdown(rows, corners):
    lines = ["| Node | Budget, ss_hot | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for label, budget, cells in rows:
        lines.append(f"| {label} | {budget} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("openloop", type=Path, help="the openloop bench's folder of a run (.../spec/openloop)")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args(argv)
    try:
        print(markdown(level_rows(arguments.openloop, arguments.corners), arguments.corners))
    except TermError as error:
        print(f"level_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

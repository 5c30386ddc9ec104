#!/usr/bin/env python3
"""Datasheet plots, generated from a sign-off run's values.csv and the model's records.

Writes trim.png (I/Q skew against code at each corner, transistors and model), band.png
(calibrated phase error over the band, model and transistors) and calibrated.png (the model's
distribution of the calibrated phase error over its mismatch seeds). Every picture is generated;
rerun this script rather than editing one.
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE_SIZE = (5.0, 3.2)
DPI = 110


class PlotError(Exception):
    pass


def read_values(path):
    """Rows of signoff's values.csv as dicts, the value as a float."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise PlotError(f"{path}: expected the columns {', '.join(sorted(needed))}")
        rows = []
        for line, row in enumerate(reader, start=2):
            try:
                row["value"] = float(row["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{line}: value {row['value']!r} is not a number") from None
            rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def band_points(rows):
    """(frequency in GHz, phase error in degrees) of the transistor rows at the band edges and centre."""
    points = []
    for row in rows:
        if row["row"] == "phase_error_band":
            match = re.search(r"fc\s*=\s*([0-9.eE+-]+)", row["where"])
            if not match:
                raise PlotError(f"phase_error_band row without a carrier frequency: {row['where']!r}")
            points.append((float(match.group(1)) / 1e9, row["value"]))
        elif row["row"] == "phase_error_typical":
            points.append((2.44, row["value"]))
    if not points:
        raise PlotError("values.csv holds neither phase_error_band nor phase_error_typical")
    return sorted(points)


def read_records(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        records = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    corners = records.get("corners")
    if not corners:
        raise PlotError(f"{path}: no corners")
    return records


def ordered(corners):
    return [name for name in CORNER_ORDER if name in corners] + sorted(set(corners) - set(CORNER_ORDER))


def plot_trim(records, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for name in ordered(records["corners"]):
        trim = records["corners"][name]["trim"]
        line, = axes.plot(trim["codes"], trim["model_skew_deg"], linewidth=1.2, label=f"{name}, model")
        axes.plot(trim["codes"], trim["transistor_skew_deg"], "o", markersize=2.5, color=line.get_color(),
                  label=f"{name}, transistors")
    axes.axhline(0.0, color="0.6", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("I/Q skew at the taps (deg)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, out / "trim.png")


def plot_band(records, points, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for name in ordered(records["corners"]):
        band = records["corners"][name]["band"]
        axes.plot([entry["fc_hz"] / 1e9 for entry in band], [entry["phase_error_deg"] for entry in band],
                  linewidth=1.2, label=f"{name}, model at the taps")
    axes.plot([ghz for ghz, _ in points], [value for _, value in points], "ks", markersize=4,
              label="tt, transistors at rf_out")
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("calibrated phase error (deg)")
    top = max([value for _, value in points] + [entry["phase_error_deg"] for name in records["corners"]
                                                for entry in records["corners"][name]["band"]])
    axes.set_ylim(0, 1.5 * top)
    axes.legend(fontsize=6, ncol=2, loc="upper center")
    axes.grid(alpha=0.3)
    save(figure, out / "band.png")


def plot_distribution(records, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for name in ordered(records["corners"]):
        histogram = records["corners"][name]["seeds"]["calibrated_phase_error_histogram"]
        edges, counts = histogram["edges_deg"], histogram["counts"]
        if len(edges) != len(counts) + 1:
            raise PlotError(f"{name}: histogram edges and counts do not match")
        axes.stairs(counts, edges, label=name)
    axes.set_xlabel("calibrated phase error at the taps (deg)")
    axes.set_ylabel(f"seeds of {records.get('seeds', '?')}")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "calibrated.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} (generated)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default=str(ROOT / "doc/datasheet/values.csv"))
    parser.add_argument("--records", default=str(ROOT / "doc/model/records.json"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet"))
    args = parser.parse_args(argv)

    try:
        rows = read_values(args.values)
        records = read_records(args.records)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_trim(records, out)
        plot_band(records, band_points(rows), out)
        plot_distribution(records, out)
    except (PlotError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Terms of the calibrated phase error per corner, from the run folders of a sign-off run."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>\S+)$")

# the comparator's offset bench prints its reading in the simulator's log, not through a post
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)


class TermError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TermError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TermError(f"{where}: {text} is not finite")
    return value


def read_figures(path):
    """Every 'name = value' line of a post log; any other non-empty line is refused."""
    if not path.is_file():
        raise TermError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise TermError(f"{path}: unread line {line!r}")
        figures[match["name"]] = number(match["value"], f"{path} {match['name']}")
    if not figures:
        raise TermError(f"{path} holds no figure")
    return figures


def runs(bench_folder, corners=CORNERS):
    """{(corner, sample or 0): folder} of one bench; sample 0 is the run without mismatch."""
    if not bench_folder.is_dir():
        raise TermError(f"{bench_folder} is missing")
    found = {}
    for folder in sorted(bench_folder.iterdir()):
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match and match["corner"] in corners:
            found[(match["corner"], int(match["sample"] or 0))] = folder
    if not found:
        raise TermError(f"{bench_folder} holds no run at {', '.join(corners)}")
    return found


def bench_figures(spec, bench):
    return {key: read_figures(folder / "post.log") for key, folder in runs(spec / bench).items()}


def figure(figures, key, name):
    if name not in figures[key]:
        raise TermError(f"figure {name} missing at {key[0]} sample {key[1]}")
    return figures[key][name]


def span(values, signed=False, digits=2):
    if not values:
        raise TermError("no value to tabulate")
    low, high = min(values), max(values)
    sign = "+" if signed else ""
    if round(low, digits) == round(high, digits):
        return f"{low:{sign}.{digits}f}"
    return f"{low:{sign}.{digits}f} to {high:{sign}.{digits}f}"


def per_corner(figures, name, samples_only=False):
    table = {}
    for corner in CORNERS:
        keys = [key for key in figures if key[0] == corner and (key[1] > 0 or not samples_only)]
        if not keys:
            raise TermError(f"no run of {name} at {corner}")
        table[corner] = [figure(figures, key, name) for key in keys]
    return table


def offset_sigma_mv(spec):
    values = []
    for key, folder in runs(spec / "offset").items():
        log = folder / "run.log"
        if not log.is_file():
            raise TermError(f"{log} is missing")
        matches = OFFSET.findall(log.read_text())
        if len(matches) != 1:
            raise TermError(f"{log}: expected one offset_mv line, found {len(matches)}")
        values.append(number(matches[0], f"{log} offset_mv"))
    if len(values) < 2:
        raise TermError("the offset bench needs at least two samples for a sigma")
    return statistics.stdev(values)


def terms(spec, threshold=None):
    detector = bench_figures(spec, "detector")
    openloop = bench_figures(spec, "openloop")
    trim = bench_figures(spec, "trim")
    wake = bench_figures(spec, "wake")
    sigma = offset_sigma_mv(spec)

    rows = []
    gains = per_corner(detector, "gain_mv_per_deg")
    nominal_gain = {corner: figure(detector, (corner, 0), "gain_mv_per_deg") for corner in CORNERS}
    rows.append(("detector null, signed", "0.8", per_corner(detector, "null_signed_deg"), True))
    rows.append(("comparator offset, 3 sigma over the gain without mismatch", "1.06",
                 {corner: [3 * sigma / nominal_gain[corner]] for corner in CORNERS}, False))
    if threshold is not None:
        threshold_figures = {}
        for folder in threshold:
            for key, run in runs(folder).items():
                threshold_figures[key] = read_figures(run / "post.log")
        ratio = {}
        for corner in CORNERS:
            keys = [key for key in threshold_figures if key[0] == corner]
            if not keys:
                raise TermError(f"no threshold run at {corner}")
            ratio[corner] = [figure(threshold_figures, key, "threshold_mv")
                             / figure(threshold_figures, key, "gain_mv_per_deg") for key in keys]
        rows.append(("comparator threshold in the loop, over the gain", "", ratio, True))
    rows.append(("tap skew after the search, trim steps", "",
                 per_corner(wake, "tap_skew_steps"), True))
    rows.append(("code quantisation, largest step", "0.9", per_corner(trim, "step_max_deg"), False))
    rows.append(("0/180 separation at rf_out, off 180", "0.5",
                 per_corner(openloop, "sep_0_180_deg", samples_only=True), True))
    rows.append(("90/270 separation at rf_out, off 180", "0.5",
                 per_corner(openloop, "sep_90_270_deg", samples_only=True), True))
    rows.append(("common mode at rf_out, % of the symbol", "0.4",
                 per_corner(openloop, "cm_share_pct", samples_only=True), False))
    rows.append(("detector gain, mV/deg", "3.4 at ss_hot", gains, False))
    rows.append(("calibrated phase error (wake)", "3.91", per_corner(wake, "phase_error_deg"), False))
    return rows


def markdown(rows):
    lines = ["| Term | Budget | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name, budget, values, signed in rows:
        cells = [span(values[corner], signed) for corner in CORNERS]
        lines.append(f"| {name} | {budget} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run (build/signoff/NAME/spec)")
    parser.add_argument("--threshold", type=Path, nargs="+",
                        help="the threshold bench's folders of make threshold (build/threshold/*/spec/threshold)")
    arguments = parser.parse_args(argv)
    try:
        print(markdown(terms(arguments.spec, arguments.threshold)))
    except TermError as error:
        print(f"loop_terms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

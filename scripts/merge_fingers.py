#!/usr/bin/env python3
"""Joins the parallel fingers of Magic's capacitance-only extraction into one instance each.

Magic writes every finger of a drawn transistor as its own device. With capacitance-only
parasitics the fingers of one transistor share their four nets exactly, so one instance
with m = N carries the same currents and charges. mult = N scales the kit's threshold
mismatch draw by 1/sqrt(l w N), so the joined instance draws as the mean of N fingers.
A dummy with all four terminals on one net is left out. Capacitors, resistors and every other
line pass unchanged.

    merge_fingers.py build/extracted/vq_polyphase.spice build/merged/vq_polyphase.spice
"""

import argparse
import sys
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
REQUIRED = ("w", "l")


class MergeError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE '+' continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw))
    return lines


def parse_mos(number, line):
    """(name, drain, gate, source, body, model, params) of an X line that calls a kit MOS, else None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX":
        return None
    model = fields[5]
    if not model.startswith(MOS_MODELS):
        return None
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep or not value:
            raise MergeError(f"line {number}: unreadable parameter '{field}'")
        key = key.lower()
        if key in params:
            raise MergeError(f"line {number}: parameter {key} given twice")
        params[key] = value
    if "m" in params or "mult" in params:
        raise MergeError(f"line {number}: a multiplier is already set, which Magic does not write")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise MergeError(f"line {number}: no {', '.join(missing)}")
    name, drain, gate, source, body = fields[:5]
    return name, drain, gate, source, body, model, params


def finger_key(drain, gate, source, body, model, params):
    """Fingers in parallel share this key; drain and source may be exchanged with their areas."""
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return (model, drain, gate, source, body, tuple(sorted(params.items())))


def merge(text):
    """The netlist with parallel fingers joined, and (fingers read, instances written)."""
    out = []
    groups = {}
    order = []
    fingers = 0
    instances = 0
    inside = False

    def flush():
        nonlocal instances
        instances += len(order)
        for key in order:
            name, drain, gate, source, body, model, params, count = groups[key]
            fields = [name, drain, gate, source, body, model]
            fields += [f"{key_}={value}" for key_, value in params.items()]
            if count > 1:
                fields += [f"m={count}", f"mult={count}"]
            out.append(" ".join(fields))
        groups.clear()
        order.clear()

    for number, line in logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError(f"line {number}: .subckt inside a .subckt")
            inside = True
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise MergeError(f"line {number}: .ends with no .subckt")
            flush()
            inside = False
            out.append(line)
            continue
        device = parse_mos(number, line)
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise MergeError(f"line {number}: a transistor outside any .subckt")
        fingers += 1
        name, drain, gate, source, body, model, params = device
        if drain == gate == source == body:
            continue  # a dummy with every terminal on one net carries no current and no charge
        key = finger_key(drain, gate, source, body, model, params)
        if key in groups:
            groups[key][-1] += 1
        else:
            groups[key] = [name, drain, gate, source, body, model, params, 1]
            order.append(key)
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    if fingers == 0:
        raise MergeError("no kit transistor in the netlist")
    return "\n".join(out) + "\n", fingers, instances


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="flat netlist written by signoff extract")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)
    source = Path(args.source)
    if not source.is_file():
        print(f"merge_fingers: {source}: missing", file=sys.stderr)
        return 1
    try:
        text, fingers, instances = merge(source.read_text())
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* written by scripts/merge_fingers.py from {source}: {fingers} fingers as {instances} instances\n"
    target.write_text(header + text)
    print(f"{target}: {fingers} fingers as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

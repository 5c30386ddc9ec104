#!/usr/bin/env python3
"""Writes cir/vq_dac.sp: the trim reference, the 32-unit string and its two switch trees."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BITS = 5
TAPS = 2 ** BITS

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po"

DIFFUSION = 0.29


def mos(name, drain, gate, source, body, model, width, length, note=""):
    area = f"{width * DIFFUSION:.4g}"
    perimeter = f"{2 * (width + DIFFUSION):.4g}"
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return f"{line} ; {note}" if note else line


def resistor(name, plus, minus, width, length, note=""):
    line = f"{name} {plus} {minus} vss {RES} w={width:g} l={length:g}"
    return f"{line} ; {note}" if note else line


def group(prefix, count, make, note):
    """Matched units of one side of a ratio as one instance, drawn for their whole area."""
    line = make(prefix, "")
    if count > 1:
        line += f" m={count} mult={count}"
    return [f"{line} ; {note}" if note else line]


def reference(args):
    lines = ["* constant-gm reference"]
    lines += group("xref_load", args.mirror_units, lambda name, note: mos(
        name, "ref_drain", "pgate", "vdd", "vdd", PFET, args.mirror_width, args.mirror_length, note),
        "long and wide for mirror matching, weak inversion keeps headroom at 1.62 V")
    lines += group("xref_diode", args.mirror_units, lambda name, note: mos(
        name, "pgate", "pgate", "vdd", "vdd", PFET, args.mirror_width, args.mirror_length, note), "")
    lines += group("xpair_diode", args.pair_units, lambda name, note: mos(
        name, "ref_drain", "ref_drain", "vss", "vss", NFET, args.pair_width, 0.5, note),
        "trim device length, so the current follows the shunt")
    lines += group("xpair_wide", args.pair_ratio * args.pair_units, lambda name, note: mos(
        name, "pgate", "ref_drain", "degeneration", "vss", NFET, args.pair_width, 0.5, note),
        "four times the diode, mult draws the mismatch of sixteen units' area")
    nodes = ["degeneration"] + [f"deg{index}" for index in range(1, args.degeneration_units)] + ["vss"]
    lines += [resistor(f"xdeg{index}", nodes[index], nodes[index + 1], 1, 4,
                       "string units, so dv tracks the string resistance" if index == 0 else "")
              for index in range(args.degeneration_units)]
    return lines


def startup(args):
    return [
        "",
        "* enable and start-up",
        mos("xoff", "pgate", "on", "vdd", "vdd", PFET, 1, 0.15, "holds the mirrors off in power-down"),
        mos("xpullup", "sense", "onb", "vdd", "vdd", PFET, 0.42, 15, "sub-microamp, only when enabled"),
        mos("xsense", "sense", "ref_drain", "vss", "vss", NFET, 8, 0.5, "clears sense once the pair conducts"),
        mos("xclear", "sense", "onb", "vss", "vss", NFET, 0.42, 0.15, "no start-up current in power-down"),
        mos("xstart", "pgate", "sense", "vss", "vss", NFET, args.start_width, 0.5,
            "to ground and not to the pair, so it can never hold pgate and ref_drain together"),
    ]


def string(args):
    lines = ["", "* string feed"]
    lines += group("xfeed", args.feed_units, lambda name, note: mos(
        name, f"tap{TAPS}", "pgate", "vdd", "vdd", PFET, args.mirror_width, args.mirror_length, note),
        "reference mirror units, the string carries a multiple of the reference current")
    lines += ["", "* string"]
    lines += [resistor(f"xstring{index}", f"tap{index + 1}", f"tap{index}", args.string_width, 4,
                       "degeneration unit widened by the feed ratio, same dv at lower impedance"
                       if index == 0 else "")
              for index in range(TAPS)]
    for tap in args.hold_taps:
        lines.append(f"xhold{tap} tap{tap} vss sky130_fd_pr__cap_mim_m3_1 w={args.hold_side:g} l={args.hold_side:g}"
                     + (" ; switch charge then moves the string by a near constant, not by odd against even codes"
                        if tap == args.hold_taps[0] else ""))
    lines += group("xreplica", args.feed_units // args.mirror_units, replica,
                   "one shunt per reference current, code 0 sits at the shunt threshold")
    return lines


def replica(name, note):
    line = (f"{name} tap0 tap0 vcm vss {NFET} w={{replica_width}} l=0.5 "
            f"ad={{replica_width*{DIFFUSION}}} as={{replica_width*{DIFFUSION}}} "
            f"pd={{2*(replica_width+{DIFFUSION})}} ps={{2*(replica_width+{DIFFUSION})}}")
    return f"{line} ; {note}" if note else line


def complement(args):
    lines = ["", "* code complement"]
    for bit in range(BITS - 1, -1, -1):
        note = "drives as many switch gates as the code pin, so the two halves of a tree switch together" \
            if bit == BITS - 1 else ""
        lines.append(mos(f"xinvert{bit}_n", f"code{bit}_n", f"code{bit}", "vss", "vss", NFET,
                         0.84 * args.inverter_scale, 0.15, note))
        lines.append(mos(f"xinvert{bit}_p", f"code{bit}_n", f"code{bit}", "vdd", "vdd", PFET,
                         1.68 * args.inverter_scale, 0.15))
    return lines


def tree(side, offset, args):
    """Binary PMOS tree from the taps to one output; the q side counts down from tap 32."""
    output = "vtrim_i" if side == "i" else "vtrim_q"
    lines = []
    for level in range(BITS):
        nodes = TAPS >> level
        for index in range(nodes):
            if level == 0:
                source = f"tap{index + offset}"
            else:
                source = f"{side}{level}_{index}"
            drain = output if level == BITS - 1 else f"{side}{level + 1}_{index // 2}"
            selects_odd = index % 2 == 1
            if side == "q":
                selects_odd = not selects_odd
            gate = f"code{level}_n" if selects_odd else f"code{level}"
            note = ""
            if level == 0 and index == 0:
                note = args.switch_note
            lines.append(mos(f"x{side}{level}_{index}", source, gate, drain, "vdd", args.switch_model,
                             args.switch_width, args.switch_length, note))
    return lines


def netlist(args):
    lines = [
        "* generated by scripts/gen_dac_trees.py",
        ".subckt vq_dac vdd vss on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q replica_width=3.8",
        "",
    ]
    lines += reference(args)
    lines += startup(args)
    lines += string(args)
    if not args.no_trees:
        lines += complement(args)
        lines += ["", "* tap k to the i shunts"] + tree("i", 0, args)
        lines += ["", "* tap 32-k to the q shunts"] + tree("q", 1, args)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "cir/vq_dac.sp"))
    parser.add_argument("--mirror-units", type=int, default=4)
    parser.add_argument("--mirror-width", type=float, default=14)
    parser.add_argument("--mirror-length", type=float, default=1.8)
    parser.add_argument("--feed-units", type=int, default=12)
    parser.add_argument("--pair-units", type=int, default=4)
    parser.add_argument("--pair-ratio", type=int, default=4)
    parser.add_argument("--pair-width", type=float, default=8)
    parser.add_argument("--degeneration-units", type=int, default=4)
    parser.add_argument("--string-width", type=float, default=3)
    parser.add_argument("--start-width", type=float, default=1)
    parser.add_argument("--inverter-scale", type=float, default=4)
    parser.add_argument("--switch-width", type=float, default=2)
    parser.add_argument("--switch-length", type=float, default=0.35)
    parser.add_argument("--switch-model", default=PFET + "_lvt")
    parser.add_argument("--switch-note", default="gate load only, on-resistance sets settling and not the step")
    parser.add_argument("--hold-taps", type=int, nargs="*", default=[16, 32])
    parser.add_argument("--hold-side", type=float, default=22.4)
    parser.add_argument("--no-trees", action="store_true", help="reference and string alone")
    args = parser.parse_args(argv)
    if args.feed_units % args.mirror_units:
        parser.error("the feed must be a whole multiple of the mirror")
    Path(args.out).write_text(netlist(args))
    return 0


if __name__ == "__main__":
    sys.exit(main())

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


def stack(prefix, drain, gate, source, args, count):
    """Series units of the trim device's length, with parallel stacks joined by m and mult."""
    nodes = [drain] + [f"{prefix}{index}" for index in range(1, args.pair_stack)] + [source]
    lines = []
    for index in range(args.pair_stack):
        line = mos(f"x{prefix}{index}", nodes[index], gate, nodes[index + 1], "vss", NFET, args.pair_width, 0.5)
        if count > 1:
            line += f" m={count} mult={count}"
        lines.append(line)
    return lines


def reference(args):
    lines = ["* constant-gm reference"]
    lines += group("xref_load", args.mirror_units, lambda name, note: mos(
        name, "ref_drain", "pgate", "vdd", "vdd", PFET, args.mirror_width, args.mirror_length, note),
        "wide for headroom under the string top, long so the supply moves the ratio little")
    lines += group("xref_diode", args.mirror_units, lambda name, note: mos(
        name, "pgate", "pgate", "vdd", "vdd", PFET, args.mirror_width, args.mirror_length, note), "")
    diode = stack("pair_diode", "ref_drain", "ref_drain", "vss", args, 1)
    diode[0] += (f" ; {args.pair_stack} units in series, strong inversion at about 50 ua,"
                 " so dv goes as 1/(k' r) like the shunt's step")
    wide = stack("pair_wide", "pgate", "ref_drain", "degeneration", args, args.pair_ratio)
    wide[0] += f" ; {args.pair_ratio} times the diode, mult draws the mismatch of the whole area"
    lines += diode + wide
    nodes = ["degeneration"] + [f"deg{index}" for index in range(1, args.degeneration_units)] + ["vss"]
    lines += [resistor(f"xdeg{index}", nodes[index], nodes[index + 1], args.degeneration_width,
                       args.degeneration_length,
                       "the polyphase resistor's width and head share, so r tracks r2" if index == 0 else "")
              for index in range(args.degeneration_units)]
    return lines


def startup(args):
    return [
        "",
        "* enable and start-up",
        mos("xoff", "pgate", "on", "vdd", "vdd", PFET, 1, 0.15, "holds the mirrors off in power-down"),
        mos("xpullup", "sense", "onb", "vdd", "vdd", PFET, 0.42, args.pullup_length,
            "3 to 10 ua, so sense rises before a pair left half on after a short sleep can hold it"),
        mos("xsense", "sense", "ref_drain", "vss", "vss", NFET, 8, 0.5, "clears sense once the pair conducts"),
        mos("xclear", "sense", "onb", "vss", "vss", NFET, 0.42, 0.15, "no start-up current in power-down"),
        mos("xdrain_clear", "ref_drain", "onb", "vss", "vss", NFET, 1, 0.15,
            "empties the pair's gates while off, or their charge holds sense low at the next enable"),
        mos("xstart", "pgate", "sense", "vss", "vss", NFET, args.start_width, 0.5,
            "to ground and not to the pair, so it can never hold pgate and ref_drain together"),
    ]


def string(args):
    lines = ["", "* string feed"]
    lines += group("xfeed", args.feed_units, lambda name, note: mos(
        name, f"tap{TAPS}", "pgate", "vdd", "vdd", PFET, args.mirror_width, args.mirror_length, note),
        "reference mirror units, half the reference current keeps 0.15 v of headroom in weak inversion")
    lines += ["", "* string"]
    lines += [resistor(f"xstring{index}", f"tap{index + 1}", f"tap{index}", args.string_width,
                       args.string_length, "dv of about 11.4 mv at tt" if index == 0 else "")
              for index in range(TAPS)]
    for tap in args.hold_taps:
        lines.append(f"xhold{tap} tap{tap} vss sky130_fd_pr__cap_mim_m3_1 w={args.hold_side:g} l={args.hold_side:g}"
                     + (" ; switch charge then moves the string by a near constant, not by odd against even codes"
                        if tap == args.hold_taps[0] else ""))
    lines += group("xreplica", args.replica_units, replica,
                   "code 0 a little above the shunt threshold, wider lowers the string top but slows the shunt at ss_cold")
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
        ".subckt vq_dac vdd vss on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q replica_width=3.45",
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
    parser.add_argument("--mirror-units", type=int, default=8)
    parser.add_argument("--mirror-width", type=float, default=40)
    parser.add_argument("--mirror-length", type=float, default=2)
    parser.add_argument("--feed-units", type=int, default=4)
    parser.add_argument("--pair-stack", type=int, default=6)
    parser.add_argument("--pair-ratio", type=int, default=4)
    parser.add_argument("--pair-width", type=float, default=8)
    parser.add_argument("--degeneration-units", type=int, default=3)
    parser.add_argument("--degeneration-width", type=float, default=2.85)
    parser.add_argument("--degeneration-length", type=float, default=8.87)
    parser.add_argument("--string-width", type=float, default=3)
    parser.add_argument("--string-length", type=float, default=2.95)
    parser.add_argument("--replica-units", type=int, default=10)
    parser.add_argument("--start-width", type=float, default=4)
    parser.add_argument("--pullup-length", type=float, default=2)
    parser.add_argument("--inverter-scale", type=float, default=4)
    parser.add_argument("--switch-width", type=float, default=2)
    parser.add_argument("--switch-length", type=float, default=0.35)
    parser.add_argument("--switch-model", default=PFET + "_lvt")
    parser.add_argument("--switch-note", default="gate load only, on-resistance sets settling and not the step")
    parser.add_argument("--hold-taps", type=int, nargs="*", default=[16, 32])
    parser.add_argument("--hold-side", type=float, default=22.4)
    parser.add_argument("--no-trees", action="store_true", help="reference and string alone")
    args = parser.parse_args(argv)
    Path(args.out).write_text(netlist(args))
    return 0


if __name__ == "__main__":
    sys.exit(main())

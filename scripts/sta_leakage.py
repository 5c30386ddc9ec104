#!/usr/bin/env python3
"""Leakage of a gate-level netlist from OpenSTA's report_power, as a supply current."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# the kit's corner nearest to the power-down row's 105 C and 1.98 V
DEFAULT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
STA_MINUTES = 5

TCL = """\
read_liberty {{{liberty}}}
set conditions [[lindex [get_libs *] 0] default_operating_conditions]
read_verilog {{{netlist}}}
link_design {{{top}}}

set instances [get_cells -hierarchical *]
if {{[llength $instances] == 0}} {{
  puts "no instance in {top}"
  exit 1
}}
# a cell missing from the Liberty is linked as a black box, which report_power counts as zero
set missing {{}}
foreach instance $instances {{
  if {{[get_property $instance liberty_cell] eq "NULL"}} {{
    lappend missing [get_property $instance ref_name]
  }}
}}
if {{[llength $missing] > 0}} {{
  puts "cells not in the Liberty: [lsort -unique $missing]"
  exit 1
}}

# leakage is the average over each cell's states at OpenSTA's default input activity, not the
# power-down state, which the pd bench simulates
puts [format "operating conditions: %.6g V, %.6g C" [$conditions voltage] [$conditions temperature]]
report_power -digits 6
"""

CONDITIONS = re.compile(r"^operating conditions: (\S+) V, (\S+) C$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} {text} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} {text} is not finite")
    return value


def read_report(text):
    """(leakage in W, Liberty voltage in V) from the Tcl script's output."""
    conditions = CONDITIONS.findall(text)
    if len(conditions) != 1:
        raise ReportError("no single operating-conditions line in the report")
    volts = finite(conditions[0][0], "voltage")
    if volts <= 0:
        raise ReportError(f"voltage {volts} is not positive")

    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:1] == ["Group"]]
    if len(headers) != 1 or headers[0] + 1 >= len(lines):
        raise ReportError("no single report_power table in the report")
    columns = lines[headers[0]].split()[1:]
    if columns != ["Internal", "Switching", "Leakage", "Total"]:
        raise ReportError(f"unexpected report_power columns: {' '.join(columns)}")
    unit = re.search(r"\(([^)]*)\)\s*$", lines[headers[0] + 1])
    if not unit or unit.group(1) != "Watts":
        raise ReportError("report_power does not state its power in Watts")

    totals = [line for line in lines[headers[0]:] if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise ReportError("no single Total row in report_power")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%", totals[0].strip())
    if not match:
        raise ReportError(f"unreadable Total row: {totals[0].strip()}")
    internal, switching, leakage, total = (finite(value, "power") for value in match.groups())
    if leakage <= 0:
        raise ReportError(f"leakage {leakage} W is not positive")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
        raise ReportError("the Total row's columns do not add up")
    return leakage, volts


def run_sta(sta, netlist, liberty, top):
    for path, what in ((netlist, "netlist"), (liberty, "Liberty")):
        if not Path(path).is_file():
            raise ReportError(f"no {what} {path}")
    executable = shutil.which(sta)
    if executable is None:
        raise ReportError(f"OpenSTA '{sta}' is not found")

    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "leakage.tcl"
        script.write_text(TCL.format(
            liberty=Path(liberty).resolve(), netlist=Path(netlist).resolve(), top=top,
        ))
        try:
            result = subprocess.run(
                [executable, "-no_init", "-no_splash", "-exit", str(script)],
                capture_output=True, text=True, timeout=STA_MINUTES * 60, cwd=folder,
            )
        except subprocess.TimeoutExpired:
            raise ReportError(f"OpenSTA took over {STA_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ReportError(f"OpenSTA exited with {result.returncode}: {output.strip()[-500:]}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/vq_cal_synth.v")
    parser.add_argument(
        "--liberty",
        default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DEFAULT_LIBERTY),
    )
    parser.add_argument("--top", default="vq_cal")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--report", help="also keep OpenSTA's output in this file")
    arguments = parser.parse_args(argv)

    try:
        output = run_sta(arguments.sta, arguments.netlist, arguments.liberty, arguments.top)
        if arguments.report:
            Path(arguments.report).write_text(output)
        watts, volts = read_report(output)
    except ReportError as error:
        print(f"sta_leakage: {error}", file=sys.stderr)
        return 1

    print(f"logic_leakage_ua = {watts / volts * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

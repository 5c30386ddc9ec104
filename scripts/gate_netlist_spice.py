#!/usr/bin/env python3
"""SPICE subcircuit of a Yosys gate-level netlist (JSON), as instances of the kit's standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

DEFAULT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# well and supply pins of every standard cell
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = ("vdd", "vss")


class NetlistError(Exception):
    pass


# kit cells

def read_cell_pins(path):
    """Pin order of each .subckt in a SPICE library."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 3:
            raise NetlistError(f"{path}: .subckt without pins: {line.strip()}")
        pins = [field for field in fields[2:] if "=" not in field]
        if fields[1] in cells:
            raise NetlistError(f"{path}: {fields[1]} is defined twice")
        cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt")
    return cells


# yosys netlist

def read_design(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    except ValueError as error:
        raise NetlistError(f"{path}: not JSON ({error})") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: no modules")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path}: no module {top}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    if not module["cells"]:
        raise NetlistError(f"{path}: module {top} holds no cell")
    return modules, module


def pin_directions(modules, cell):
    """Direction of each pin, from the instance and from the cell's blackbox module."""
    directions = {}
    blackbox = modules.get(cell["type"])
    if isinstance(blackbox, dict) and isinstance(blackbox.get("ports"), dict):
        for pin, port in blackbox["ports"].items():
            if isinstance(port, dict):
                directions[pin] = port.get("direction")
    own = cell.get("port_directions")
    if isinstance(own, dict):
        directions.update(own)
    return directions


def plain(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def node_name(text):
    name = plain(text)
    return name if name[:1].isalpha() else "n" + name


class Nodes:
    """Unique, case-blind SPICE node names for the netlist's bits."""

    def __init__(self):
        self.by_bit = {}
        self.taken = set(RAILS)

    def claim(self, name):
        base = name
        suffix = 1
        while name.lower() in self.taken:
            name = f"{base}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        return name

    def port(self, name, bit):
        if name.lower() in self.taken:
            raise NetlistError(f"port {name} clashes with a supply or another port")
        if bit in self.by_bit:
            raise NetlistError(f"port {name} is the same net as port {self.by_bit[bit]}")
        self.taken.add(name.lower())
        self.by_bit[bit] = name

    def net(self, bit, name):
        if bit not in self.by_bit:
            self.by_bit[bit] = self.claim(name)
        return self.by_bit[bit]


def bit_names(module):
    """A readable name for each bit that a visible net name covers."""
    names = {}
    for name, net in sorted((module.get("netnames") or {}).items()):
        if not isinstance(net, dict) or net.get("hide_name"):
            continue
        bits = net.get("bits") or []
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(name if len(bits) == 1 else f"{name}_{index}")
    return names


def convert(netlist, cell_library, top, subckt):
    modules, module = read_design(netlist, top)
    kit = read_cell_pins(cell_library)
    nodes = Nodes()

    # ports
    port_nodes = []
    inputs = set()
    for name, port in module["ports"].items():
        bits = port.get("bits") if isinstance(port, dict) else None
        direction = port.get("direction") if isinstance(port, dict) else None
        if not bits or direction not in ("input", "output"):
            raise NetlistError(f"{netlist}: port {name} is not a plain input or output")
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}_{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"{netlist}: port {label} is tied to the constant {bit}")
            nodes.port(node_name(label), bit)
            port_nodes.append(nodes.by_bit[bit])
            if direction == "input":
                inputs.add(bit)

    # instances
    names = bit_names(module)
    drivers = {bit: f"input {nodes.by_bit[bit]}" for bit in inputs}
    loads = set(bit for port in module["ports"].values()
                if port["direction"] == "output" for bit in port["bits"])
    lines = []
    for name, cell in module["cells"].items():
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"{netlist}: cell {name} has no connections")
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {name}: {kind} is not in {cell_library}")
        pins = kit[kind]
        connections = cell["connections"]
        directions = pin_directions(modules, cell)

        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"cell {name}: {kind} has no pin {' '.join(unknown)}")
        supplies = sorted(set(connections) & set(SUPPLY_PINS))
        if supplies:
            raise NetlistError(f"cell {name}: supply pin {' '.join(supplies)} is wired in the netlist")

        instance = nodes.claim("x" + plain(name).lower())
        terminals = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
                continue
            direction = directions.get(pin)
            if pin not in connections:
                # an output left open, for example the unused side of a tie cell
                if direction != "output":
                    raise NetlistError(f"cell {name}: pin {pin} of {kind} is not connected")
                terminals.append(nodes.claim(f"{instance}_{pin.lower()}"))
                continue
            bits = connections[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {name}: pin {pin} is not one bit wide")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(
                    f"cell {name}: pin {pin} is tied to the constant {bit}, not to a tie cell"
                )
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net of cell {name} pin {pin} is also driven by {drivers[bit]}")
                drivers[bit] = f"cell {name}"
            elif direction == "input":
                loads.add(bit)
            else:
                raise NetlistError(f"cell {name}: direction of pin {pin} is unknown")
            terminals.append(nodes.net(bit, names.get(bit, f"n{bit}")))
        lines.append(f"{instance} {' '.join(terminals)} {kind}")

    undriven = sorted(nodes.by_bit.get(bit, f"n{bit}") for bit in loads - set(drivers))
    if undriven:
        raise NetlistError(f"{netlist}: nets without a driver: {' '.join(undriven)}")

    header = [
        f"* generated by scripts/gate_netlist_spice.py from {netlist}",
        f"* module {top} as instances of {Path(cell_library).name}",
        f".subckt {subckt} vdd vss {' '.join(port_nodes)}",
    ]
    return "\n".join(header + lines + [f".ends {subckt}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument(
        "--cells",
        default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DEFAULT_CELLS),
        help="the kit's standard-cell SPICE",
    )
    parser.add_argument("--top", default="vq_cal")
    parser.add_argument("--subckt", default="vq_cal_cells")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        text = convert(arguments.netlist, arguments.cells, arguments.top, arguments.subckt)
    except NetlistError as error:
        print(f"gate_netlist_spice: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Liberty leakage of a gate-level netlist, as a supply current at nom_voltage."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "build/cal_flow/results/sky130hd/vq_cal/base/6_final.v"
DEFAULT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"

POWER_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

VERILOG_KEYWORDS = {
    "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
    "tri", "wand", "wor", "parameter", "localparam", "defparam", "genvar",
}


class InputError(Exception):
    pass


# liberty

LIBERTY_TOKEN = re.compile(
    r'\s+|\\\r?\n|/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+',
    re.S,
)


def liberty_tokens(path, text):
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise InputError(f"{path}: unreadable text at offset {position}")
        token = match.group()
        position = match.end()
        if token[0].isspace() or token.startswith(("//", "\\")):
            continue
        if token.startswith("/*"):
            if len(token) < 4 or not token.endswith("*/"):
                raise InputError(f"{path}: unclosed comment at offset {match.start()}")
            continue
        yield token


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def read_liberty(path):
    """Library-level attributes and the cell_leakage_power of each cell."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"cannot read Liberty {path}: {error.strerror}") from None

    tokens = list(liberty_tokens(path, text))
    library = {}
    cells = {}
    stack = []
    seen_library = False
    index = 0

    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            if not stack:
                raise InputError(f"{path}: unbalanced '}}'")
            stack.pop()
            index += 1
            continue
        if token in "{}();:,":
            raise InputError(f"{path}: unexpected '{token}'")
        if not stack and (token != "library" or seen_library):
            raise InputError(f"{path}: '{token}' outside the library group")

        following = tokens[index + 1] if index + 1 < len(tokens) else None

        # simple attribute: name : value ;
        if following == ":":
            if index + 2 >= len(tokens):
                raise InputError(f"{path}: attribute {token} has no value")
            value_end = index + 2
            while value_end < len(tokens) and tokens[value_end] not in (";", "}"):
                value_end += 1
            value = " ".join(unquote(t) for t in tokens[index + 2:value_end])
            depth = len(stack)
            if depth == 1:
                library[token] = value
            elif depth == 2 and stack[-1][0] == "cell" and token == "cell_leakage_power":
                cells[stack[-1][1]] = value
            index = value_end + 1 if value_end < len(tokens) and tokens[value_end] == ";" else value_end
            continue

        # group or complex attribute: name ( args ) { ... } or ;
        if following == "(":
            close = index + 2
            while close < len(tokens) and tokens[close] != ")":
                close += 1
            if close >= len(tokens):
                raise InputError(f"{path}: unclosed '(' after {token}")
            arguments = [unquote(t) for t in tokens[index + 2:close] if t != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else None
            if after == "{":
                name = arguments[0] if arguments else ""
                if token == "cell" and len(stack) == 1 and name in cells:
                    raise InputError(f"{path}: cell {name} is defined twice")
                if token == "cell" and len(stack) == 1:
                    cells[name] = None
                stack.append((token, name))
                seen_library = seen_library or token == "library"
                index = close + 2
            else:
                index = close + 2 if after == ";" else close + 1
            continue

        raise InputError(f"{path}: unexpected '{token}'")

    if stack:
        raise InputError(f"{path}: {len(stack)} group(s) not closed")
    if not seen_library:
        raise InputError(f"{path}: no library group")
    return library, cells


def power_unit_watts(path, library):
    unit = library.get("leakage_power_unit")
    if unit is None:
        raise InputError(f"{path}: no leakage_power_unit")
    match = re.fullmatch(r"(1|10|100)\s*([munpf]?)W", unit.strip())
    if not match:
        raise InputError(f"{path}: leakage_power_unit '{unit}' is not understood")
    return float(match.group(1)) * POWER_PREFIX[match.group(2)]


def number(path, what, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{path}: {what} '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise InputError(f"{path}: {what} '{text}' is not finite")
    return value


# netlist

VERILOG_TOKEN = re.compile(
    r"\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\)|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+"
    r"|[0-9][0-9_]*|\"(?:[^\"\\]|\\.)*\"|`[A-Za-z_]+[^\n]*|.",
    re.S,
)


def verilog_statements(path, text):
    """Module name -> list of statements, each a list of tokens."""
    modules = {}
    current = None
    statement = []
    position = 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        token = match.group()
        position = match.end()
        if token == "/" and text.startswith("/*", match.start()):
            raise InputError(f"{path}: unclosed comment")
        if token[0].isspace() or token.startswith(("//", "/*", "(*", "`")):
            continue
        if current is None:
            if token == "module":
                statement = [token]
                current = ""
            elif token not in (";",):
                raise InputError(f"{path}: '{token}' outside a module")
            continue
        if token == "endmodule":
            if statement:
                raise InputError(f"{path}: statement not ended in module {current}")
            current = None
            continue
        if token == ";":
            if current == "":
                if len(statement) < 2:
                    raise InputError(f"{path}: module without a name")
                current = statement[1].lstrip("\\")
                if current in modules:
                    raise InputError(f"{path}: module {current} is defined twice")
                modules[current] = []
            else:
                modules[current].append(statement)
            statement = []
            continue
        statement.append(token)
    if current is not None:
        raise InputError(f"{path}: module {current or '?'} has no endmodule")
    return modules


def instance_type(path, module, statement):
    head = statement[0]
    if head in VERILOG_KEYWORDS:
        return None
    if head == "(" or not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", head):
        raise InputError(f"{path}: cannot read a statement in module {module} at '{head}'")
    rest = statement[1:]
    if rest and rest[0] == "#":
        depth = 0
        for index, token in enumerate(rest[1:], start=1):
            depth += token == "("
            depth -= token == ")"
            if depth == 0:
                rest = rest[index + 1:]
                break
    if len(rest) < 3 or rest[1] != "(" or rest[-1] != ")":
        raise InputError(f"{path}: cannot read an instance of {head} in module {module}")
    return head.lstrip("\\")


def count_cells(path, top):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"cannot read netlist {path}: {error.strerror}") from None

    modules = verilog_statements(path, text)
    if top not in modules:
        raise InputError(f"{path}: no module {top}")
    types = {
        name: [t for t in (instance_type(path, name, s) for s in statements) if t]
        for name, statements in modules.items()
    }

    counts = {}

    # flatten user modules, leaving leaf cells
    def visit(module, trail):
        if module in trail:
            raise InputError(f"{path}: module {module} instantiates itself")
        for cell in types[module]:
            if cell in modules:
                visit(cell, trail + (module,))
            else:
                counts[cell] = counts.get(cell, 0) + 1

    visit(top, ())
    if not counts:
        raise InputError(f"{path}: module {top} holds no cell")
    return counts


def leakage_ua(netlist, liberty, top):
    library, cells = read_liberty(liberty)
    unit = power_unit_watts(liberty, library)
    if "nom_voltage" not in library:
        raise InputError(f"{liberty}: no nom_voltage")
    volts = number(liberty, "nom_voltage", library["nom_voltage"])
    if volts <= 0:
        raise InputError(f"{liberty}: nom_voltage must be positive")
    default = library.get("default_cell_leakage_power")

    counts = count_cells(netlist, top)
    missing = sorted(cell for cell in counts if cell not in cells)
    if missing:
        raise InputError(f"cells not in {liberty}: {' '.join(missing)}")

    total = 0.0
    for cell, count in sorted(counts.items()):
        value = cells[cell] if cells[cell] is not None else default
        if value is None:
            raise InputError(f"{liberty}: cell {cell} has no cell_leakage_power")
        total += count * number(liberty, f"cell_leakage_power of {cell}", value)
    return total * unit / volts * 1e6, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST))
    parser.add_argument(
        "--liberty",
        default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DEFAULT_LIBERTY),
    )
    parser.add_argument("--top", default="vq_cal")
    parser.add_argument("-v", "--verbose", action="store_true", help="list the cell counts")
    arguments = parser.parse_args(argv)

    try:
        current, counts = leakage_ua(arguments.netlist, arguments.liberty, arguments.top)
    except InputError as error:
        print(f"logic_leakage: {error}", file=sys.stderr)
        return 1

    if arguments.verbose:
        for cell, count in sorted(counts.items()):
            print(f"# {count:4d} {cell}")
    print(f"logic_leakage_ua = {current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

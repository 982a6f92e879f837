"""Leakage of the routed controller's cells, from the kit's Liberty."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"\\]+)', re.S)
POWER_UNITS = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6, "W": 1e9}
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)
KIT_PREFIX = "sky130_fd_sc_hd__"
# Physical-only kit cells, which the Liberty does not hold
PHYSICAL_CELLS = ("sky130_fd_sc_hd__tapvpwrvgnd_1",)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "endmodule"}


class LibertyError(ValueError):
    """A Liberty file or netlist that the estimate cannot be made from."""


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict
    groups: list


@dataclass
class Cell:
    name: str
    average_nw: float
    worst_nw: float
    sequential: bool


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    cells: dict


def tokens(text, path):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}: unreadable text at offset {position}")
        position = match.end()
        word = match.group(1) or match.group(2) or match.group(3)
        if word:
            found.append(word)
    return found


def parse(text, path="liberty"):
    """The file's top group (library), with its groups and attributes nested."""
    words = tokens(text, path)
    root = Group("", [], {}, [])
    stack = [root]
    index = 0

    def need(expected):
        nonlocal index
        if index >= len(words) or words[index] != expected:
            seen = words[index] if index < len(words) else "the end of the file"
            raise LibertyError(f"{path}: expected {expected!r}, read {seen!r}")
        index += 1

    while index < len(words):
        word = words[index]
        if word == "}":
            if len(stack) == 1:
                raise LibertyError(f"{path}: a '}}' closes no group")
            stack.pop()
            index += 1
            if index < len(words) and words[index] == ";":
                index += 1
            continue
        if word in "(){}:;,":
            raise LibertyError(f"{path}: {word!r} where a name should be")
        index += 1
        if index < len(words) and words[index] == ":":
            index += 1
            if index >= len(words) or words[index] in "(){}:;,":
                raise LibertyError(f"{path}: attribute {word} has no value")
            stack[-1].attributes.setdefault(word, []).append(words[index].strip('"'))
            index += 1
            need(";")
            continue
        need("(")
        arguments = []
        while index < len(words) and words[index] != ")":
            if words[index] != ",":
                arguments.append(words[index].strip('"'))
            index += 1
        need(")")
        if index < len(words) and words[index] == "{":
            group = Group(word, arguments, {}, [])
            stack[-1].groups.append(group)
            stack.append(group)
            index += 1
        else:
            stack[-1].attributes.setdefault(word, []).append(arguments)
            if index < len(words) and words[index] == ";":
                index += 1
    if len(stack) != 1:
        raise LibertyError(f"{path}: group {stack[-1].kind} ({', '.join(stack[-1].arguments)}) is not closed")
    libraries = [group for group in root.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups, 1 expected")
    return libraries[0]


def number(group, name, path):
    values = group.attributes.get(name)
    if not values:
        raise LibertyError(f"{path}: {group.kind} {' '.join(group.arguments)} has no {name}")
    try:
        return float(values[-1])
    except (TypeError, ValueError):
        raise LibertyError(f"{path}: {name} of {group.kind} {' '.join(group.arguments)} "
                           f"is not a number: {values[-1]!r}") from None


def read_liberty(path):
    """Every cell's leakage in nW, average and worst state, with the library's conditions."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    library = parse(text, path)
    unit = library.attributes.get("leakage_power_unit", [None])[-1]
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([pnum]?W)", unit or "")
    if not match:
        raise LibertyError(f"{path}: leakage_power_unit {unit!r} is not a power unit")
    scale = float(match[1]) * POWER_UNITS[match[2]]

    conditions = [group for group in library.groups if group.kind == "operating_conditions"]
    if not conditions:
        raise LibertyError(f"{path}: no operating_conditions")
    voltage = number(conditions[0], "voltage", path)
    temperature = number(conditions[0], "temperature", path)

    cells = {}
    for group in library.groups:
        if group.kind != "cell":
            continue
        name = group.arguments[0] if group.arguments else ""
        average = scale * number(group, "cell_leakage_power", path)
        states = [scale * number(state, "value", path) for state in group.groups if state.kind == "leakage_power"]
        sequential = any(inner.kind in ("ff", "ff_bank") for inner in group.groups)
        cells[name] = Cell(name, average, max(states, default=average), sequential)
    if not cells:
        raise LibertyError(f"{path}: no cell")
    return Library(library.arguments[0] if library.arguments else "", voltage, temperature, cells)


def cell_counts(path, prefix):
    """{cell: instances} of a gate-level Verilog netlist, for cells whose name starts with prefix."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if not re.search(r"^\s*module\s", text, re.M):
        raise LibertyError(f"{path}: no module")
    counts = {}
    for match in INSTANCE.finditer(text):
        cell = match[1]
        if cell in KEYWORDS:
            continue
        if not cell.startswith(prefix):
            raise LibertyError(f"{path}: instance {match[2]} of {cell}, which is not a {prefix} cell")
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise LibertyError(f"{path}: no cell instance")
    return counts


@dataclass
class Estimate:
    flip_flops: int
    types: dict
    worst_ua: float
    average_ua: float
    block_ua: float


def flip_flop_leakage(counts, library, physical=()):
    """Leakage current (uA) of the flip-flops among counts, and of every cell, at the library's supply.

    Cells named in physical (taps and fillers without a Liberty view) are
    passed over; any other cell that the library lacks is an error, because
    it could be a flip-flop.
    """
    missing = sorted(cell for cell in counts if cell not in library.cells and cell not in physical)
    if missing:
        raise LibertyError(f"{library.name}: no Liberty cell for {', '.join(missing)}")
    types = {cell: count for cell, count in sorted(counts.items())
             if cell in library.cells and library.cells[cell].sequential}
    if not types:
        raise LibertyError("the netlist holds no flip-flop")
    if not library.voltage > 0:
        raise LibertyError(f"{library.name}: supply {library.voltage} V")
    worst = sum(count * library.cells[cell].worst_nw for cell, count in types.items())
    average = sum(count * library.cells[cell].average_nw for cell, count in types.items())
    block = sum(count * library.cells[cell].worst_nw for cell, count in counts.items() if cell in library.cells)
    return Estimate(sum(types.values()), types, 1e-3 * worst / library.voltage, 1e-3 * average / library.voltage,
                    1e-3 * block / library.voltage)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sampler.leakage NETLIST.v LIBERTY.lib", file=sys.stderr)
        return 2
    try:
        library = read_liberty(argv[2])
        estimate = flip_flop_leakage(cell_counts(argv[1], KIT_PREFIX), library, PHYSICAL_CELLS)
    except LibertyError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for cell, count in estimate.types.items():
        print(f"{cell}: {count}")
    print(f"flip_flops = {estimate.flip_flops}")
    print(f"flip_flop_leakage_ua = {estimate.worst_ua:.4g}")
    print(f"flip_flop_average_leakage_ua = {estimate.average_ua:.4g}")
    print(f"block_leakage_ua = {estimate.block_ua:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

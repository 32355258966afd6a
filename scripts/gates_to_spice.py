#!/usr/bin/env python3
# =============================================================================
#  gates_to_spice.py             kit gate netlist to SPICE subcircuit
# =============================================================================
"""Convert a flat Yosys gate netlist (write_verilog -noattr) to one SPICE subcircuit.

Instance pins are ordered by the kit's .subckt lines rather than by Verilog
position, because the kit puts the output first and appends VDD VSS. Pin
directions come from the kit's Liberty, since its SPICE carries none, so an
input left unconnected stops the conversion.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_REF = re.compile(rf"^\s*({IDENT})\s*(?:\[\s*(\d+)\s*\])?\s*$")
CONSTANT = re.compile(r"^\s*1'([bh])([01])\s*$")
MODULE = re.compile(rf"^module\s+({IDENT})\s*\((.*)\)$", re.S)
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENT})$")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"^\.({IDENT})\s*\((.*)\)$", re.S)
LIBERTY_GROUP = re.compile(r'\b(cell|pin)\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{|([{}])')
LIBERTY_DIRECTION = re.compile(r'direction\s*:\s*"?(input|output|inout|internal)"?\s*;')


class ConversionError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Kit cells
# -----------------------------------------------------------------------------

def read_cell_pins(path):
    """Return {cell: [pins in .subckt order]} from a SPICE library."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                words += lines[index][1:].split()
                index += 1
            if len(words) < 2:
                raise ConversionError(f"{path}: .subckt line without a name")
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
            continue
        index += 1
    if not cells:
        raise ConversionError(f"{path}: no .subckt found")
    return cells


def read_pin_directions(path):
    """Return {cell: {pin: direction}} from a Liberty library."""
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    directions = {}
    stack = []
    cell = pin = None
    pin_start = 0
    for match in LIBERTY_GROUP.finditer(text):
        kind, name, brace = match.groups()
        if kind == "cell":
            cell = name
            directions.setdefault(cell, {})
            stack.append("cell")
        elif kind == "pin":
            pin, pin_start = name, match.end()
            stack.append("pin")
        elif brace == "{":
            stack.append("group")
        elif not stack:
            raise ConversionError(f"{path}: unbalanced braces")
        else:
            closed = stack.pop()
            if closed == "pin":
                found = LIBERTY_DIRECTION.search(text, pin_start, match.start())
                if cell is None or found is None:
                    raise ConversionError(f"{path}: pin {pin} has no cell or no direction")
                directions[cell][pin] = found.group(1)
            elif closed == "cell":
                cell = None
    if stack:
        raise ConversionError(f"{path}: unbalanced braces")
    if not directions:
        raise ConversionError(f"{path}: no cell found")
    return directions


# -----------------------------------------------------------------------------
#  Verilog statements
# -----------------------------------------------------------------------------

def statements(text):
    """Yield (line, statement) with comments removed, split at semicolons."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    start_line = None
    current = []
    for char in text:
        if char == "\n":
            line += 1
        if start_line is None and not char.isspace():
            start_line = line
        if char == ";":
            yield start_line, " ".join("".join(current).split())
            current = []
            start_line = None
        else:
            current.append(char)

    # only endmodule may follow the last semicolon
    tail = " ".join("".join(current).split())
    if tail:
        if any(word != "endmodule" for word in tail.split()):
            raise ConversionError(f"line {start_line}: unterminated statement '{tail}'")
        yield start_line, tail


def split_endmodule(statement):
    """Strip leading endmodule keywords, which carry no semicolon."""
    words = statement.split(" ")
    count = 0
    while words and words[0] == "endmodule":
        words.pop(0)
        count += 1
    return count, " ".join(words)


def plain_name(identifier):
    return identifier[1:] if identifier.startswith("\\") else identifier


def split_top_level(text):
    """Split at commas outside parentheses and braces."""
    parts, depth, current = [], 0, []
    for char in text:
        if char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        if char == "," and depth == 0:
            parts.append("".join(current))
            current = []
        else:
            current.append(char)
    if "".join(current).strip():
        parts.append("".join(current))
    return [part.strip() for part in parts]


# -----------------------------------------------------------------------------
#  Netlist
# -----------------------------------------------------------------------------

class Module:
    def __init__(self, name, header_ports):
        self.name = name
        self.header_ports = header_ports
        self.widths = {}
        self.directions = {}
        self.instances = []
        self.aliases = []


def parse_verilog(path, top):
    text = Path(path).read_text()
    modules = {}
    module = None
    for line, statement in statements(text):
        ended, statement = split_endmodule(statement)
        if ended:
            if module is None:
                raise ConversionError(f"{path}:{line}: endmodule outside a module")
            module = None
        if not statement:
            continue

        match = MODULE.match(statement)
        if match:
            if module is not None:
                raise ConversionError(f"{path}:{line}: nested module")
            ports = [plain_name(p) for p in split_top_level(match.group(2))]
            module = Module(plain_name(match.group(1)), ports)
            modules[module.name] = module
            continue

        if module is None:
            raise ConversionError(f"{path}:{line}: statement outside a module: '{statement}'")

        match = DECLARATION.match(statement)
        if match:
            kind, msb, lsb, name = match.groups()
            name = plain_name(name)
            width = (int(msb), int(lsb)) if msb is not None else None
            if name in module.widths and module.widths[name] != width:
                raise ConversionError(f"{path}:{line}: '{name}' declared with two widths")
            module.widths[name] = width
            if kind != "wire":
                module.directions[name] = kind
            continue

        match = ASSIGN.match(statement)
        if match:
            module.aliases.append((line, match.group(1), match.group(2)))
            continue

        match = INSTANCE.match(statement)
        if match:
            cell, name, body = match.groups()
            pins = {}
            for part in split_top_level(body):
                pin = PIN.match(part)
                if not pin:
                    raise ConversionError(f"{path}:{line}: connection '{part}' is not named")
                pin_name = plain_name(pin.group(1))
                if pin_name in pins:
                    raise ConversionError(f"{path}:{line}: pin {pin_name} connected twice")
                pins[pin_name] = pin.group(2).strip()
            module.instances.append((line, plain_name(cell), plain_name(name), pins))
            continue

        raise ConversionError(f"{path}:{line}: cannot map '{statement}'")

    if module is not None:
        raise ConversionError(f"{path}: module {module.name} has no endmodule")
    if top not in modules:
        raise ConversionError(f"{path}: no module {top}")
    if len(modules) > 1:
        others = ", ".join(sorted(set(modules) - {top}))
        raise ConversionError(f"{path}: netlist is not flat (also holds {others})")
    return modules[top]


# -----------------------------------------------------------------------------
#  SPICE
# -----------------------------------------------------------------------------

class NetNamer:
    """Map Verilog bits to SPICE node names, with port bits in upper case."""

    def __init__(self, module, path):
        self.module = module
        self.path = path
        self.ports = []
        self.port_bits = {}
        for port in module.header_ports:
            if port not in module.directions:
                raise ConversionError(f"{path}: port {port} has no direction")
            for bit in self.bits(port):
                node = (port + ("" if bit is None else str(bit))).upper()
                self.port_bits[(port, bit)] = node
                self.ports.append(node)
        self.used = {}
        for node in self.ports + list(SUPPLIES):
            self.claim(node, ("port", node))

    def bits(self, name):
        width = self.module.widths.get(name)
        if width is None:
            return [None]
        return list(range(min(width), max(width) + 1))

    def claim(self, node, owner):
        key = node.lower()
        if key in self.used and self.used[key] != owner:
            raise ConversionError(f"{self.path}: node name {node} is taken twice (SPICE ignores case)")
        self.used[key] = owner

    def node(self, reference, line):
        constant = CONSTANT.match(reference)
        if constant:
            return "VDD" if constant.group(2) == "1" else "VSS"
        match = NET_REF.match(reference)
        if not match:
            raise ConversionError(f"{self.path}:{line}: cannot map connection '{reference}'")
        name = plain_name(match.group(1))
        bit = None if match.group(2) is None else int(match.group(2))
        if name not in self.module.widths:
            raise ConversionError(f"{self.path}:{line}: undeclared net '{name}'")
        width = self.module.widths[name]
        if width is None and bit is not None:
            raise ConversionError(f"{self.path}:{line}: bit select on scalar '{name}'")
        if width is not None:
            if bit is None:
                raise ConversionError(f"{self.path}:{line}: whole bus '{name}' on one pin")
            if bit not in self.bits(name):
                raise ConversionError(f"{self.path}:{line}: '{name}[{bit}]' is out of range")
        if (name, bit) in self.port_bits:
            return self.port_bits[(name, bit)]
        node = re.sub(r"[^A-Za-z0-9_]", "_", name)
        if bit is not None:
            node = f"{node}_{bit}"
        if not re.match(r"^[A-Za-z]", node):
            node = "n" + node
        self.claim(node, ("net", name, bit))
        return node


def resolve_aliases(module, namer, path):
    """Merge nets joined by assign; two ports or a port and a constant cannot merge."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    fixed = set(namer.ports) | set(SUPPLIES)
    for line, left, right in module.aliases:
        if split_top_level(left) != [left] or "{" in left or "{" in right:
            raise ConversionError(f"{path}:{line}: cannot map bus assign '{left} = {right}'")
        a, b = find(namer.node(left, line)), find(namer.node(right, line))
        if a == b:
            continue
        if a in fixed and b in fixed:
            raise ConversionError(f"{path}:{line}: assign joins {a} and {b}, which needs a buffer cell")
        if a in fixed:
            parent[b] = a
        else:
            parent[a] = b
    return find


def convert(verilog, cells_path, liberty_path, top):
    cells = read_cell_pins(cells_path)
    directions = read_pin_directions(liberty_path)
    module = parse_verilog(verilog, top)
    namer = NetNamer(module, verilog)
    find = resolve_aliases(module, namer, verilog)

    lines = [
        f"* Generated by scripts/gates_to_spice.py from {verilog}; edits are lost",
        f"* kit cells from {cells_path}",
        "",
        f".subckt {top} " + " ".join(namer.ports + list(SUPPLIES)),
    ]
    unconnected = 0
    for line, cell, name, pins in module.instances:
        if cell not in cells:
            raise ConversionError(f"{verilog}:{line}: cell {cell} is not in {cells_path}")
        if cell not in directions:
            raise ConversionError(f"{verilog}:{line}: cell {cell} is not in {liberty_path}")
        order = cells[cell]
        extra = set(pins) - set(order)
        if extra:
            raise ConversionError(f"{verilog}:{line}: {cell} has no pin {', '.join(sorted(extra))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES and pin not in pins:
                nodes.append(pin)
            elif pin not in pins:
                raise ConversionError(f"{verilog}:{line}: {name} leaves pin {pin} of {cell} out")
            elif pins[pin] == "":
                if directions[cell].get(pin) != "output":
                    raise ConversionError(f"{verilog}:{line}: {name} leaves {cell} pin {pin} "
                                          f"({directions[cell].get(pin, 'no direction')}) unconnected")
                unconnected += 1
                nodes.append(f"nc_{unconnected}")
            else:
                nodes.append(find(namer.node(pins[pin], line)))
        instance = re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"X{instance} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(module.instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--verilog", required=True, help="flat gate netlist from write_verilog")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--liberty", required=True, help="kit Liberty library, for pin directions")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        text, count = convert(args.verilog, args.cells, args.liberty, args.top)
    except (ConversionError, OSError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"gates_to_spice: {count} instances written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Transistor netlist of the synthesised control logic."""

import os
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}

IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET = re.compile(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?")
RANGE = r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
MODULE = re.compile(rf"module\s+({IDENTIFIER})\s*\(([^()]*)\)")
DECLARATION = re.compile(rf"(input|output|wire)\s+{RANGE}({IDENTIFIER})")
ASSIGN = re.compile(r"assign\s+(.+?)\s*=\s*(.+)")
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)")


class NetlistError(ValueError):
    """The gate netlist or the cell library cannot be mapped."""


def kit_library():
    """Path of the kit's SPICE netlist of sky130_fd_sc_hd."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_library(path):
    """Subcircuits of a SPICE file: name -> (pins, lines of the definition)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    cells = {}
    index = 0
    while index < len(lines):
        if not lines[index].lower().startswith(".subckt"):
            index += 1
            continue
        start = index
        header = lines[index].split()
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines) or len(header) < 2:
            raise NetlistError(f"{path}: subcircuit at line {start + 1} has no .ends")
        cells[header[1]] = (header[2:], lines[start:index + 1])
        index += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def statements(text, path):
    """Statements of a Verilog file with comments removed, each with its first line number."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    line = 1
    current = ""
    first = None
    for character in text:
        if character == "\n":
            line += 1
        if character == ";":
            found.append((first or line, current.strip()))
            current, first = "", None
            continue
        if first is None and not character.isspace():
            first = line
        current += character
    rest = current.strip()
    if rest and rest != "endmodule":
        raise NetlistError(f"{path}:{first}: unparsed text after the last statement: {rest[:60]}")
    if rest != "endmodule":
        raise NetlistError(f"{path}: no endmodule")
    return found


def net_name(text):
    """Canonical name of one net bit, or None when the text is not a single net."""
    match = NET.fullmatch(text.strip())
    if not match:
        return None
    name = match.group(1).lstrip("\\")
    return f"{name}[{match.group(2)}]" if match.group(2) is not None else name


def spice_name(name):
    """A node name that ngspice reads, from a Verilog net name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", ""))


class GateNetlist:
    """One flat Verilog module of cell instances, as Yosys writes it with write_verilog -noattr."""

    def __init__(self, path):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"{path}: {error}") from error
        self.path = path
        self.module = None
        self.ports = []
        self.directions = {}
        self.nets = set()
        self.links = []
        self.instances = []
        for line, statement in statements(text, path):
            self.parse(line, statement)
        if self.module is None:
            raise NetlistError(f"{path}: no module")
        for port in self.ports:
            if port not in self.directions:
                raise NetlistError(f"{path}: port {port} has no direction")

    def fail(self, line, message):
        raise NetlistError(f"{self.path}:{line}: {message}")

    def parse(self, line, statement):
        statement = re.sub(r"^endmodule\s+", "", statement)
        if statement.startswith("module"):
            match = MODULE.fullmatch(statement)
            if not match or self.module is not None:
                self.fail(line, "only one plain module header is read")
            self.module = match.group(1).lstrip("\\")
            self.ports = [port.strip().lstrip("\\") for port in match.group(2).split(",") if port.strip()]
            return
        if self.module is None:
            self.fail(line, f"statement before the module header: {statement[:60]}")
        match = DECLARATION.fullmatch(statement)
        if match:
            self.declare(line, *match.groups())
            return
        match = ASSIGN.fullmatch(statement)
        if match:
            self.links.append((line, self.reference(line, match.group(1)), self.reference(line, match.group(2))))
            return
        match = INSTANCE.fullmatch(statement)
        if match:
            self.instance(line, *match.groups())
            return
        self.fail(line, f"unparsed statement: {statement[:60]}")

    def declare(self, line, kind, high, low, name):
        name = name.lstrip("\\")
        if kind in ("input", "output"):
            if high is not None:
                self.fail(line, f"bus port {name} is not supported")
            if name not in self.ports:
                self.fail(line, f"{kind} {name} is not in the port list")
            self.directions[name] = kind
        if high is None:
            self.nets.add(name)
        else:
            for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                self.nets.add(f"{name}[{bit}]")

    def reference(self, line, text):
        text = text.strip()
        if text in CONSTANTS:
            return CONSTANTS[text]
        name = net_name(text)
        if name is None:
            self.fail(line, f"unparsed net expression: {text[:60]}")
        if name not in self.nets:
            self.fail(line, f"net {name} is not declared")
        return name

    def instance(self, line, cell, name, body):
        pins = {}
        position = 0
        for match in CONNECTION.finditer(body):
            if body[position:match.start()].strip(" \t\n,"):
                self.fail(line, f"unparsed connection in {name}: {body[position:match.start()].strip()[:60]}")
            pin, net = match.groups()
            if pin in pins:
                self.fail(line, f"pin {pin} of {name} connected twice")
            if not net:
                self.fail(line, f"pin {pin} of {name} is left open")
            pins[pin] = self.reference(line, net)
            position = match.end()
        if body[position:].strip(" \t\n,"):
            self.fail(line, f"unparsed connection in {name}: {body[position:].strip()[:60]}")
        self.instances.append((line, cell.lstrip("\\"), name.lstrip("\\"), pins))


def resolve(netlist):
    """SPICE node of every net, after the assigns have merged nets."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line, left, right in netlist.links:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ("vdd", "vss") and b in ("vdd", "vss"):
            raise NetlistError(f"{netlist.path}:{line}: vdd and vss joined")
        if a in netlist.ports and b in netlist.ports:
            raise NetlistError(f"{netlist.path}:{line}: ports {a} and {b} joined, which needs a buffer")
        if b in ("vdd", "vss") or (b in netlist.ports and a not in ("vdd", "vss")):
            a, b = b, a
        if a in ("vdd", "vss") and b in netlist.ports:
            raise NetlistError(f"{netlist.path}:{line}: port {b} tied to {a}, which needs a tie cell")
        parent[b] = a

    nodes = {}
    owners = {}
    for net in sorted(netlist.nets):
        node = root(net)
        spice = node if node in ("vdd", "vss") else spice_name(node)
        nodes[net] = spice
        owner = owners.setdefault(spice, node)
        if owner != node:
            raise NetlistError(f"{netlist.path}: nets {owner} and {node} both become node {spice}")
    for net in netlist.nets:
        if net in ("vdd", "vss"):
            raise NetlistError(f"{netlist.path}: net {net} clashes with the supplies")
    nodes["vdd"], nodes["vss"] = "vdd", "vss"
    return nodes


def definitions(library, used):
    """Lines of the used cells' definitions and of every kit cell inside them, each once."""
    lines = []
    done = set()
    pending = sorted(used)
    while pending:
        cell = pending.pop(0)
        if cell in done:
            continue
        done.add(cell)
        body = library[cell][1]
        lines += body + [""]
        start = 1
        while start < len(body) and body[start].startswith("+"):
            start += 1
        statement = []
        for text in body[start:] + ["*"]:
            if text.startswith("+"):
                statement += text[1:].split()
                continue
            if statement and statement[0][0] in "xX" and statement[-1] in library:
                pending.append(statement[-1])
            statement = text.split()
    return lines


def convert(verilog, spice, library_path=None):
    """Write the SPICE subcircuit of a gate netlist; returns the cells it uses."""
    library = read_library(library_path or kit_library())
    netlist = GateNetlist(verilog)
    nodes = resolve(netlist)

    lines = [f".subckt {netlist.module} {' '.join(netlist.ports)} vdd vss"]
    used = set()
    names = set()
    for line, cell, name, pins in netlist.instances:
        if cell not in library:
            raise NetlistError(f"{verilog}:{line}: unknown cell {cell}")
        for pin in pins:
            if pin in SUPPLIES:
                raise NetlistError(f"{verilog}:{line}: supply pin {pin} of {name} is tied here, not in the gate netlist")
            if pin not in library[cell][0]:
                raise NetlistError(f"{verilog}:{line}: {cell} has no pin {pin} ({name})")
        connected = []
        for pin in library[cell][0]:
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
            elif pin in pins:
                connected.append(nodes[pins[pin]])
            else:
                raise NetlistError(f"{verilog}:{line}: pin {pin} of {name} ({cell}) is missing")
        instance = "X" + spice_name(name)
        if instance in names:
            raise NetlistError(f"{verilog}:{line}: instance name {instance} repeated")
        names.add(instance)
        lines.append(f"{instance} {' '.join(connected)} {cell}")
        used.add(cell)
    if not used:
        raise NetlistError(f"{verilog}: no cell instance")
    lines.append(f".ends {netlist.module}")

    header = [f"* {netlist.module} at transistor level: sky130_fd_sc_hd cells mapped by pin name",
              f"* Generated by python3 -m dipsha.ctlnet from {os.path.basename(verilog)}; the cells below",
              "* are copied from the kit's sky130_fd_sc_hd.spice.", ""]
    text = "\n".join(header + lines + [""] + definitions(library, used)) + "\n"
    temporary = spice + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, spice)
    return sorted(used)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m dipsha.ctlnet IN.v OUT.spice", file=sys.stderr)
        return 2
    try:
        used = convert(argv[1], argv[2])
    except NetlistError as error:
        print(f"ctlnet: {error}", file=sys.stderr)
        return 1
    print(f"ctlnet: {argv[2]} written, {len(used)} cell types: {' '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

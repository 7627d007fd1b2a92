#!/usr/bin/env python3
"""Gate netlist to SPICE for the rimsar logic"""
import argparse
import os
import re
import sys
from pathlib import Path

PORTS = "clk rst_n q qb smp top vc cmp_en bs[9:1] up[9:1] dn[9:1] data[9:0] valid"
SUPPLIES = ("vddd", "vss")
RAILS = {"VGND": "vss", "VNB": "vss", "VPWR": "vddd", "VPB": "vddd"}
CONSTANTS = {"0": "vss", "1": "vddd"}
WIRE_CAP = 1.0
LINE_WIDTH = 100

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:{}=])
""", re.VERBOSE | re.DOTALL)


class GateNetlistError(Exception):
    pass


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateNetlistError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def expand_ports(spec):
    names = []
    for item in spec.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if not match:
            names.append(item)
            continue
        base, first, last = match.group(1), int(match.group(2)), int(match.group(3))
        step = -1 if first > last else 1
        names += [f"{base}[{index}]" for index in range(first, last + step, step)]
    return names


# cell library

def read_cell_ports(path):
    ports = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            ports[current] = words[2:]
        elif words and words[0] == "+" and current:
            ports[current] += words[1:]
        elif words and words[0].startswith("+") and current:
            ports[current] += [words[0][1:]] + words[1:]
        else:
            current = None
    for cell, names in ports.items():
        ports[cell] = [name for name in names if "=" not in name]
    return ports


def read_cell_directions(path):
    directions = {}
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(path).read_text(), flags=re.DOTALL)
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL):
        pins = {}
        for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", match.group(3)):
            for name in re.sub(r"\[[^\]]*\]", "", names).replace(",", " ").split():
                pins[name] = kind
        directions[match.group(1)] = pins
    return directions


class CellLibrary:
    def __init__(self, spice=None, verilog=None):
        spice = spice or kit_dir() / "spice" / "sky130_fd_sc_hd.spice"
        verilog = verilog or kit_dir() / "verilog" / "sky130_fd_sc_hd__blackbox.v"
        for path in (spice, verilog):
            if not Path(path).is_file():
                raise GateNetlistError(f"cell library {path} not found")
        self.ports = read_cell_ports(spice)
        self.directions = read_cell_directions(verilog)

    def pins(self, cell):
        if cell not in self.ports:
            raise GateNetlistError(f"cell {cell} is not in the kit's cell SPICE")
        if cell not in self.directions:
            raise GateNetlistError(f"cell {cell} has no pin directions in the kit's Verilog")
        return self.ports[cell], self.directions[cell]


# Verilog reader

def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GateNetlistError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise GateNetlistError(f"unexpected end of netlist, expected {value or kind}")
        if (value and token[1] != value) or (kind and token[0] != kind):
            raise GateNetlistError(f"line {token[2]}: expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token

    def at(self, value):
        return self.peek()[1] == value and self.peek()[0] in ("symbol", "name")

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            module = self.module()
            found[module["name"]] = module
        return found

    def module(self):
        self.take("module")
        name = self.take(kind="name")[1]
        header = []
        if self.at("("):
            self.take("(")
            while not self.at(")"):
                header.append(self.take(kind="name")[1])
                if not self.at(")"):
                    self.take(",")
            self.take(")")
        self.take(";")
        module = {"name": name, "header": header, "ports": {}, "wires": {}, "instances": []}
        while not self.at("endmodule"):
            self.item(module)
        self.take("endmodule")
        return module

    def range(self):
        if not self.at("["):
            return None
        self.take("[")
        first = int(self.take(kind="number")[1])
        self.take(":")
        last = int(self.take(kind="number")[1])
        self.take("]")
        return (first, last)

    def item(self, module):
        token = self.take(kind="name")
        keyword = token[1]
        if keyword in ("input", "output", "inout", "wire"):
            if self.at("wire"):
                self.take("wire")
            width = self.range()
            while True:
                name = self.take(kind="name")[1]
                if keyword == "wire":
                    module["wires"][name] = width
                else:
                    module["ports"][name] = (keyword, width)
                if self.at(";"):
                    break
                self.take(",")
            self.take(";")
        elif keyword == "assign":
            raise GateNetlistError(f"line {token[2]}: assign has no cell to map to, "
                                   "run insbuf and hilomap in synthesis")
        else:
            module["instances"].append(self.instance(keyword, token[2]))

    def instance(self, cell, line):
        name = self.take(kind="name")[1]
        pins = {}
        self.take("(")
        while not self.at(")"):
            self.take(".")
            pin = self.take(kind="name")[1]
            self.take("(")
            if pin in pins:
                raise GateNetlistError(f"line {line}: pin {pin} of {name} is connected twice")
            pins[pin] = None if self.at(")") else self.expression()
            self.take(")")
            if not self.at(")"):
                self.take(",")
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": name, "pins": pins, "line": line}

    def expression(self):
        kind, value, line = self.peek()
        if kind == "constant":
            self.index += 1
            return ("constant", value, line)
        if kind != "name":
            raise GateNetlistError(f"line {line}: a pin connects to one net or constant, found {value!r}")
        self.index += 1
        if self.at("["):
            self.take("[")
            bit = int(self.take(kind="number")[1])
            self.take("]")
            return ("bit", (value, bit), line)
        return ("net", value, line)


def parse_verilog(text):
    tokens = tokenize(text)
    if not tokens:
        raise GateNetlistError("netlist is empty")
    return Parser(tokens).modules()


# net names

def spice_name(verilog_name):
    match = re.fullmatch(r"(.*)\[(\d+)\]", verilog_name)
    if match:
        verilog_name = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", verilog_name)


class Nets:
    def __init__(self, module):
        self.widths = dict(module["wires"])
        for name, (_, width) in module["ports"].items():
            self.widths[name] = width
        self.names = {}
        self.owners = {}

    def bits(self, name):
        width = self.widths.get(name)
        if width is None:
            return [name]
        first, last = width
        step = -1 if first > last else 1
        return [f"{name}[{index}]" for index in range(first, last + step, step)]

    def resolve(self, expression, context):
        kind, value, line = expression
        if kind == "net":
            if value not in self.widths and value not in self.names:
                raise GateNetlistError(f"line {line}: {context} connects to undeclared net {value}")
            if self.widths.get(value) is not None:
                raise GateNetlistError(f"line {line}: {context} connects to the whole bus {value}")
            return self.name(value)
        if kind == "bit":
            base, bit = value
            if base not in self.widths or self.widths[base] is None:
                raise GateNetlistError(f"line {line}: {context} selects a bit of {base}, which is no bus")
            low, high = sorted(self.widths[base])
            if not low <= bit <= high:
                raise GateNetlistError(f"line {line}: {context} selects {base}[{bit}] outside the bus")
            return self.name(f"{base}[{bit}]")
        raise GateNetlistError(f"line {line}: {context} is tied to a constant")

    def name(self, verilog_name):
        if verilog_name in self.names:
            return self.names[verilog_name]
        spice = spice_name(verilog_name)
        key = spice.lower()
        if key in [supply.lower() for supply in SUPPLIES]:
            raise GateNetlistError(f"net {verilog_name} clashes with supply {spice}")
        if key in self.owners:
            raise GateNetlistError(f"nets {self.owners[key]} and {verilog_name} both become {spice}")
        self.owners[key] = verilog_name
        self.names[verilog_name] = spice
        return spice


def constant_net(expression, context):
    _, value, line = expression
    match = re.fullmatch(r"1'[bBhHdDoO]([01])", value)
    if not match:
        raise GateNetlistError(f"line {line}: {context} is tied to {value}, which maps to no rail")
    return CONSTANTS[match.group(1)]


# conversion

def convert(text, library, top="rimsar_sar", ports=PORTS, wire_cap=WIRE_CAP, source="the Yosys netlist"):
    modules = parse_verilog(text)
    if top not in modules:
        raise GateNetlistError(f"module {top} not found in the netlist")
    module = modules[top]
    nets = Nets(module)

    for name in module["header"]:
        if name not in module["ports"]:
            raise GateNetlistError(f"port {name} of {top} has no direction")
    port_bits = {}
    for name, (kind, _) in module["ports"].items():
        for bit in nets.bits(name):
            port_bits[bit] = kind
    order = expand_ports(ports)
    if len(set(order)) != len(order):
        raise GateNetlistError(f"port order {ports!r} names a port twice")
    missing = [bit for bit in order if bit not in port_bits]
    extra = [bit for bit in port_bits if bit not in order]
    if missing or extra:
        raise GateNetlistError(f"ports of {top} differ from the interface: "
                               f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}")
    port_nets = [nets.name(bit) for bit in order]

    drivers = {}
    loads = {}
    for bit, kind in port_bits.items():
        if kind == "input":
            drivers[nets.name(bit)] = f"input {bit}"

    lines = []
    wired = set()
    instance_names = set()
    for instance in module["instances"]:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        spice_ports, directions = library.pins(cell)
        element = "X" + spice_name(name)
        if element.lower() in instance_names:
            raise GateNetlistError(f"line {line}: instance {name} becomes {element} twice")
        instance_names.add(element.lower())
        for pin in instance["pins"]:
            if pin not in spice_ports or pin in RAILS:
                raise GateNetlistError(f"line {line}: {cell} has no signal pin {pin} ({name})")
        nodes = []
        for pin in spice_ports:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            direction = directions.get(pin)
            if direction is None:
                raise GateNetlistError(f"line {line}: pin {pin} of {cell} is no rail, input or output")
            context = f"pin {pin} of {name}"
            expression = instance["pins"].get(pin)
            if expression is None:
                if direction != "output":
                    raise GateNetlistError(f"line {line}: {context} ({cell}) is unconnected")
                # Leave an unused output (the spare side of conb_1, Q_N) on a node of its own
                nodes.append(f"{element}_{pin}_open")
                continue
            if expression[0] == "constant":
                if direction != "input":
                    raise GateNetlistError(f"line {line}: output {context} is tied to a constant")
                nodes.append(constant_net(expression, context))
                continue
            net = nets.resolve(expression, context)
            wired.add(net)
            if direction == "input":
                loads.setdefault(net, []).append(context)
            else:
                if net in drivers:
                    raise GateNetlistError(f"line {line}: net {net} is driven by {drivers[net]} and {context}")
                drivers[net] = context
            nodes.append(net)
        lines.append(" ".join([element] + nodes + [cell]))

    for net, users in loads.items():
        if net not in drivers:
            raise GateNetlistError(f"net {net} has no driver ({users[0]})")
    for bit, kind in port_bits.items():
        net = nets.name(bit)
        if kind == "output" and net not in drivers:
            raise GateNetlistError(f"output {bit} of {top} has no driver")

    block = top.removeprefix("rimsar_")
    deck = [f"* rimsar {block} gate netlist, sky130_fd_sc_hd",
            f"* generated by scripts/gate_spice.py from {source}, do not edit",
            ""]
    deck += wrap(f".subckt {top}", port_nets + list(SUPPLIES))
    deck += lines
    if wire_cap > 0:
        deck.append("* wire loads")
        for net in sorted(wired, key=str.lower):
            deck.append(f"Cw_{net} {net} vss {wire_cap:g}f $ wire, estimate before placement")
    deck.append(f".ends {top}")
    return "\n".join(deck) + "\n", len(lines)


def wrap(head, words):
    lines = []
    current = head
    for word in words:
        if len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="rimsar_sar")
    parser.add_argument("--ports", default=PORTS, help="subcircuit port order, buses as name[msb:lsb]")
    parser.add_argument("--wire-cap", type=float, default=WIRE_CAP, help="fF per net, 0 for none")
    arguments = parser.parse_args(argv)

    try:
        print(f"gate_spice: reading {arguments.netlist}")
        text = Path(arguments.netlist).read_text()
        library = CellLibrary()
        deck, count = convert(text, library, arguments.top, arguments.ports, arguments.wire_cap,
                              f"the Yosys netlist {arguments.netlist}")
    except (OSError, GateNetlistError) as error:
        print(f"gate_spice: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(deck)
    print(f"gate_spice: wrote {arguments.output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

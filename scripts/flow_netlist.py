#!/usr/bin/env python3
"""rimsar SAR routed netlist for ngspice"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_adc_decks import LOGIC_PORTS, SR_LOADS  # noqa: E402

TOP = "rimsar_sar"
GROUND = "VSS"
UNITS = {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}


class NetlistError(Exception):
    pass


def statements(text):
    """Lines with their continuations joined, without comments and blanks."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation of nothing")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


def read_masters(text):
    """Port names of each subcircuit of a CDL library."""
    masters = {}
    for _, words in statements(text):
        if words[0].upper() == ".SUBCKT" and len(words) > 1:
            masters[words[1]] = [word for word in words[2:] if "=" not in word]
    if not masters:
        raise NetlistError("the cell library holds no subcircuit")
    return masters


def read_cdl(text):
    """Ports and instances (line, name, nodes, cell) of the top subcircuit."""
    ports = None
    ended = False
    instances = []
    for number, words in statements(text):
        keyword = words[0].upper()
        if ended:
            raise NetlistError(f"line {number}: {words[0]} after the end of {TOP}")
        if keyword == ".SUBCKT":
            if ports is not None or len(words) < 2 or words[1] != TOP:
                raise NetlistError(f"line {number}: expected one subcircuit {TOP}")
            ports = words[2:]
        elif keyword == ".ENDS":
            ended = True
        elif ports is not None and keyword.startswith("X") and len(words) >= 3:
            instances.append((number, words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"line {number}: unexpected {' '.join(words)[:60]!r}")
    if ports is None or not ended:
        raise NetlistError(f"the netlist holds no complete subcircuit {TOP}")
    return ports, instances


def read_spef_caps(text):
    """Total capacitance of each net in farads, in the order of the SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in UNITS:
        raise NetlistError("the SPEF gives no capacitance unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.MULTILINE))

    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("*D_NET"):
            continue
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"SPEF line {number}: expected *D_NET name capacitance")
        name = words[1]
        if name.startswith("*"):
            if name[1:] not in names:
                raise NetlistError(f"SPEF line {number}: {name} is not in the name map")
            name = names[name[1:]]
        if name in caps:
            raise NetlistError(f"SPEF line {number}: net {name} appears twice")
        try:
            caps[name] = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"SPEF line {number}: capacitance {words[2]!r} is no number") from None
    if not caps:
        raise NetlistError("the SPEF holds no net")
    return caps


def pins_on(net, instances, masters):
    return [(cell, pin) for _, _, nodes, cell in instances
            for pin, node in zip(masters[cell], nodes) if node == net]


def build(cdl_text, spef_text, masters_text, ports=LOGIC_PORTS, loads=SR_LOADS):
    """The routed netlist with each net's extracted capacitance lumped to ground."""
    found, instances = read_cdl(cdl_text)
    if found != list(ports):
        first = next((index for index, (a, b) in enumerate(zip(found, ports)) if a != b),
                     min(len(found), len(ports)))
        raise NetlistError(f"{TOP} has ports {' '.join(found[first:first + 3])} at position {first + 1} "
                           f"where the decks expect {' '.join(list(ports)[first:first + 3])}")

    masters = read_masters(masters_text)
    for number, name, nodes, cell in instances:
        if cell not in masters:
            raise NetlistError(f"line {number}: {name} is a {cell}, which is not in the cell library")
        if len(nodes) != len(masters[cell]):
            raise NetlistError(f"line {number}: {name} has {len(nodes)} nodes, {cell} has "
                               f"{len(masters[cell])} ports")

    # Check the cells that the converter decks hang on the SR outputs
    for port, load in loads.items():
        reached = pins_on(port, instances, masters)
        expected = [] if load is None else [tuple(load[:2])]
        if reached != expected:
            raise NetlistError(f"{port} reaches {reached or 'no cell'}, but the decks load it with "
                               f"{expected or 'no cell'}: update SR_LOADS in scripts/gen_adc_decks.py")

    caps = read_spef_caps(spef_text)
    nodes = set(found) | {node for _, _, names, _ in instances for node in names}
    unknown = [name for name in caps if name not in nodes]
    if unknown:
        raise NetlistError(f"the SPEF names nets that the netlist lacks: {' '.join(unknown[:5])}")

    lines = cdl_text.rstrip("\n").splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().upper().startswith(".ENDS"))
    wires = ["* extracted wire capacitance of each net, lumped to ground"]
    for index, (name, farads) in enumerate(caps.items()):
        if farads > 0:
            wires.append(f"Cw{index} {name} {GROUND} {farads * 1e15:.4g}f")
    header = ["* rimsar SAR logic, routed, with extracted wire capacitance",
              "* generated by scripts/flow_netlist.py from the flow's write_cdl netlist and SPEF, do not edit"]
    text = "\n".join(header + lines[:end] + wires + lines[end:]) + "\n"
    return text, len(instances), len(wires) - 1, sum(caps.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="netlist from write_cdl")
    parser.add_argument("spef", help="extracted parasitics of the routed design")
    parser.add_argument("masters", help="the kit's CDL of the cells")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    print(f"flow_netlist: reading {arguments.cdl} and {arguments.spef}")
    try:
        texts = [Path(path).read_text() for path in (arguments.cdl, arguments.spef, arguments.masters)]
        text, cells, wires, total = build(*texts)
    except (OSError, NetlistError) as error:
        print(f"flow_netlist: error: {error}", file=sys.stderr)
        return 1

    # Write beside the target and rename, so a bench never reads half a netlist
    partial = Path(f"{arguments.output}.partial")
    partial.write_text(text)
    os.replace(partial, arguments.output)
    print(f"flow_netlist: wrote {arguments.output} with {cells} cells and {wires} wire capacitors, "
          f"{total * 1e15:.1f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())

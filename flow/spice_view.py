#!/usr/bin/env python3
"""SPICE view of a gate-level netlist from the flow, built from the kit's standard-cell subcircuits.

usage: spice_view.py NETLIST.v STDCELL.spice OUT.sp [NETLIST.spef]

With a SPEF, each net gets its extracted capacitance to vss as one capacitor.
"""

import re
import sys

PORT_ORDER = ["vdd", "vss", "clk", "reset_n", "serial_in", "load", "serial_out",
              "b5", "b4", "b3", "b2", "b1", "b0", "rng", "q"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd", "1'h0": "vss", "1'h1": "vdd"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)"


class NetlistError(Exception):
    pass


def read_cells(path):
    """Subcircuit text and pin order of every cell in the kit's SPICE library."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1]
                lines = [line.rstrip()]
                pins = words[2:]
            elif name is not None:
                lines.append(line.rstrip())
                if words and words[0].lower() == ".ends":
                    cells[name] = (pins, "\n".join(lines))
                    name = None
    if not cells:
        raise NetlistError(f"no subcircuit in {path}")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def clean(name):
    """Plain SPICE net name for a Verilog identifier."""
    name = name.strip()
    if name in CONSTANTS:
        return CONSTANTS[name]
    name = name.replace("\\", "")
    name = re.sub(r"[\[\]]", "_", name)
    name = re.sub(r"[^\w]", "_", name)
    return name if name[:1].isalpha() or name[:1] == "_" else "n" + name


def read_module(text, top):
    """Ports, instances and assigns of one flat module."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{top}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError(f"no module {top}")
    ports = [clean(port) for port in match.group(1).split(",") if port.strip()]
    body = match.group(2)

    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if statement.split(None, 1)[1].startswith("["):
                raise NetlistError(f"bus declaration not handled: {statement}")
            continue
        if keyword == "assign":
            found = re.fullmatch(rf"assign ({IDENTIFIER}) = ({IDENTIFIER}|1'[bh][01])", statement)
            if not found:
                raise NetlistError(f"assign not understood: {statement}")
            assigns.append((clean(found.group(1)), clean(found.group(2))))
            continue
        found = re.fullmatch(rf"(\w+) ({IDENTIFIER}) \((.*)\)", statement)
        if not found:
            raise NetlistError(f"statement not understood: {statement}")
        cell, name, connections = found.groups()
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            pins[pin.group(1)] = clean(pin.group(2)) if pin.group(2) else None
        if re.sub(r"\.(\w+)\s*\(\s*[^()]*?\s*\)", "", connections).replace(",", "").strip():
            raise NetlistError(f"connections not understood: {statement}")
        instances.append((cell, clean(name), pins))
    return ports, instances, assigns


def read_spef(text):
    """Total capacitance of each net in farads."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, flags=re.M)
    if not unit or unit.group(2).upper() not in units:
        raise NetlistError("SPEF without a capacitance unit")
    scale = float(unit.group(1)) * units[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, flags=re.M))
    capacitance = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        capacitance[clean(names.get(net, net))] = float(total) * scale
    if not capacitance:
        raise NetlistError("SPEF without a net")
    return capacitance


def spice(netlist_text, cells, top="trim_reg", capacitance=None):
    ports, instances, assigns = read_module(netlist_text, top)
    missing = set(PORT_ORDER) - {"vdd", "vss"} - set(ports)
    extra = set(ports) - set(PORT_ORDER)
    if missing or extra:
        raise NetlistError(f"ports differ: missing {sorted(missing)}, extra {sorted(extra)}")

    # an assign joins two nets; the port name wins
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in assigns:
        left, right = root(left), root(right)
        if left == right:
            continue
        if right in PORT_ORDER and left in PORT_ORDER:
            raise NetlistError(f"ports {left} and {right} joined; a buffer is needed")
        if right in PORT_ORDER:
            alias[left] = right
        else:
            alias[right] = left

    lines = [f".subckt {top} " + " ".join(PORT_ORDER)]
    nets = set(PORT_ORDER)
    used = {}
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's library")
        order, text = cells[cell]
        used[cell] = text
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(root(pins[pin]))
            else:
                nodes.append(f"{name}_{pin.lower()}_open")
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name} has pins {sorted(unknown)} that {cell} lacks")
        nets.update(nodes)
        lines.append(f"x{name} " + " ".join(nodes) + f" {cell}")
    if not instances:
        raise NetlistError(f"module {top} has no cell")

    # extracted wiring, lumped to vss
    joined = {}
    for net, farads in (capacitance or {}).items():
        joined[root(net)] = joined.get(root(net), 0.0) + farads
    for net, farads in sorted(joined.items()):
        if net not in nets:
            raise NetlistError(f"extracted net {net} is not in the netlist")
        if net not in ("vdd", "vss") and farads > 0:
            lines.append(f"cw_{net} {net} vss {farads:.4g}")

    lines.append(f".ends {top}")
    return "\n".join([*used.values(), "", *lines]) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__.strip())
    netlist, library, out = argv[1:4]
    try:
        with open(netlist) as handle:
            text = handle.read()
        capacitance = None
        if len(argv) == 5:
            with open(argv[4]) as handle:
                capacitance = read_spef(handle.read())
        result = spice(text, read_cells(library), capacitance=capacitance)
    except (OSError, NetlistError) as error:
        sys.exit(f"error: {error}")
    with open(out, "w") as handle:
        handle.write(f"* trim_reg from {netlist}, written by flow/spice_view.py\n")
        handle.write(result)


if __name__ == "__main__":
    main(sys.argv)

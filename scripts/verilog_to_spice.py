#!/usr/bin/env python3
"""Convert a flat Yosys gate-level Verilog netlist of kit standard cells into a
SPICE subcircuit whose cell instances follow the kit's SPICE port order."""

import argparse
import re
import sys

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def net_name(parts):
    """Join a net reference (identifier with an optional bit select) to one string."""
    name = parts[0]
    if name.startswith("\\"):
        name = name[1:]
    if re.match(r"\d+'", name):
        raise NetlistError(f"constant {name} left in the netlist, map it to a tie cell")
    if len(parts) > 1:
        if len(parts) != 4 or parts[1] != "[" or parts[3] != "]":
            raise NetlistError(f"unsupported net expression {' '.join(parts)}")
        name = f"{name}[{parts[2]}]"
    return name


def parse(text):
    """Return (module name, port list, directions, instances, aliases)."""
    toks = tokens(text)
    pos = 0

    def take(expected=None):
        nonlocal pos
        if pos >= len(toks):
            raise NetlistError("unexpected end of netlist")
        tok = toks[pos]
        pos += 1
        if expected is not None and tok != expected:
            raise NetlistError(f"expected {expected!r}, found {tok!r}")
        return tok

    def until(stop):
        nonlocal pos
        start = pos
        while toks[pos] not in stop:
            pos += 1
        return toks[start:pos]

    take("module")
    module = take()
    ports = []
    directions = {}
    instances = []
    aliases = []

    take("(")
    for tok in until({")"}):
        if tok != ",":
            ports.append(net_name([tok]))
    take(")")
    take(";")

    while True:
        tok = take()
        if tok == "endmodule":
            break
        if tok in ("input", "output", "inout", "wire"):
            decl = until({";"})
            take(";")
            if decl and decl[0] == "[":
                if tok != "wire":
                    raise NetlistError(f"vector port {decl[-1]} cannot map to a subcircuit pin")
                continue
            if tok != "wire":
                for name in decl:
                    if name != ",":
                        directions[net_name([name])] = tok
            continue
        if tok == "assign":
            left = until({"="})
            take("=")
            right = until({";"})
            take(";")
            aliases.append((net_name(left), net_name(right)))
            continue

        cell = tok
        name = net_name([take()])
        take("(")
        pins = {}
        while toks[pos] != ")":
            take(".")
            pin = take()
            take("(")
            expression = until({")"})
            take(")")
            pins[pin] = net_name(expression) if expression else None
            if toks[pos] == ",":
                take(",")
        take(")")
        take(";")
        instances.append((cell, name, pins))

    return module, ports, directions, instances, aliases


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def convert(netlist, kit_ports, power, ground, source):
    module, ports, directions, instances, aliases = parse(netlist)

    # MERGE ASSIGNED NETS
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are shorted, buffer one of them")
        if b in ports:
            a, b = b, a
        parent[b] = a

    # NAME NODES
    node = {}
    for port in ports:
        node[port] = port.upper()
    used = {name.lower(): port for port, name in node.items()}
    for reserved in (power, ground):
        if reserved.lower() in used:
            raise NetlistError(f"port {used[reserved.lower()]} clashes with supply {reserved}")
        used[reserved.lower()] = reserved

    def node_of(net):
        net = find(net)
        if net not in node:
            name = spice_name(net)
            if name.lower() in used:
                raise NetlistError(f"nets {used[name.lower()]} and {net} map to one node {name}")
            used[name.lower()] = net
            node[net] = name
        return node[net]

    # WRITE INSTANCES
    lines = []
    for cell, name, pins in instances:
        if cell not in kit_ports:
            raise NetlistError(f"cell {cell} of instance {name} is not in the kit SPICE")
        order = []
        for pin in kit_ports[cell]:
            if pin == "VDD":
                order.append(power)
            elif pin == "VSS":
                order.append(ground)
            elif pins.get(pin) is not None:
                order.append(node_of(pins[pin]))
            elif pin in pins:
                order.append(spice_name(f"nc_{name}_{pin}"))
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
        extra = set(pins) - set(kit_ports[cell])
        if extra:
            raise NetlistError(f"instance {name} has pins {sorted(extra)} unknown to {cell}")
        lines.append(f"X{spice_name(name)} {' '.join(order)} {cell}")

    undriven = [port for port in ports if directions.get(port) == "output"
                and node[port] not in " ".join(lines).split()]
    if undriven:
        raise NetlistError(f"outputs {undriven} reach no cell")

    header = [
        f"* Generated by scripts/verilog_to_spice.py from {source} (Yosys, sg13g2_stdcell). Do not edit.",
        f".subckt {module} {power} {ground} " + " ".join(node[port] for port in ports),
    ]
    return "\n".join(header + lines + [f".ends {module}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_verilog -noattr -noexpr output")
    parser.add_argument("--kit-spice", required=True, help="kit standard-cell SPICE file")
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = handle.read()
    try:
        text = convert(netlist, read_kit_ports(args.kit_spice), args.power, args.ground, args.netlist)
    except NetlistError as error:
        sys.exit(f"verilog_to_spice: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()

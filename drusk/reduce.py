"""A smaller netlist from a C-only extraction, for the long benches.

Magic writes every finger as a device of its own and every folded resistor as its strips,
which multiplies the device evaluations of a timepoint. The reduction keeps the circuit:
- parallel fingers with the same nets, model and length become one device of ng fingers,
  with the summed width and each node's own junction area and perimeter;
- a chain of rppd strips whose inner nodes touch nothing but the chain and capacitors
  becomes one rppd of the chain's drawn length. Its two contact heads stand for all of the
  chain's, so the merged resistor is lower by RZ / w for each inner head (heads() gives it);
- a capacitor on an inner node of a chain moves to the chain's ends, split by the node's
  place along the chain, and capacitors between the same two nodes are summed;
- a coupling under SMALL between two nets that are not ground becomes a capacitor of the same
  value from each net to ground, so every net keeps its total capacitance. Hundreds of such
  couplings fill the matrix and cost more than half of a timepoint.
A merged device that matches exactly one device of the schematic in model, nets and size
takes that device's name, so benches can probe it in either view.
"""
from collections import OrderedDict

from drusk import netlist

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# rppd: each device adds two contact heads of RZ / w ohm to rsh * l / weff
RPPD_RZ = 35e-6                  # ohm m
RPPD_RSH = 260.0                 # ohm/sq at the typical corner
RPPD_DW = 0.006e-6               # weff = w + dw
SMALL = 0.1e-15                  # couplings below this go to ground
GROUND = "VSS"


def heads(strips, w, length):
    """Share of a chain's resistance at the typical corner that its inner heads carry."""
    head = RPPD_RZ / w
    body = RPPD_RSH * length / (w + RPPD_DW)
    return 2 * (strips - 1) * head / (body + 2 * strips * head)


class ReduceError(RuntimeError):
    pass


def number(text):
    try:
        return netlist.number(text)
    except ValueError as error:
        raise ReduceError(str(error)) from error


def parse(text):
    """(header lines, ports, devices, capacitors, other lines, footer lines) of one .subckt."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReduceError("the netlist must hold exactly one .subckt")
    head, body, tail = lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]
    ports = set(head[-1].split()[2:])
    devices, capacitors, other = [], [], []
    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ReduceError("continuation lines are not read")
        if words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3])))
        elif netlist.instance(line) is not None:
            devices.append(netlist.instance(line))
        else:
            other.append(line)
    return head, ports, devices, capacitors, other, tail


def merge_fingers(devices):
    """Parallel MOS fingers as one device each; other devices as they are."""
    groups, out = OrderedDict(), []
    for device in devices:
        if device["model"] not in MOS:
            out.append(device)
            continue
        if len(device["nodes"]) != 4 or "w" not in device["values"] or "l" not in device["values"]:
            raise ReduceError(f"{device['name']}: a MOS needs four nodes, w and l")
        drain, gate, source, bulk = device["nodes"]
        values = device["values"]
        key = (tuple(sorted((drain, source))), gate, bulk, device["model"], values["l"])
        group = groups.setdefault(key, {"nodes": (drain, gate, source, bulk), "count": 0, "w": 0.0,
                                        "area": {}, "perimeter": {}})
        group["count"] += int(values.get("ng", "1")) * int(values.get("m", "1"))
        if "m" in values:
            raise ReduceError(f"{device['name']}: a finger with m is not merged")
        group["w"] += number(values["w"])
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + number(values.get(area, "0"))
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + number(values.get(perimeter, "0"))
    for index, (key, group) in enumerate(groups.items()):
        drain, gate, source, bulk = group["nodes"]
        values = OrderedDict(w=f"{group['w'] * 1e6:.6g}u", l=key[4], ng=str(group["count"]),
                             ad=f"{group['area'][drain] * 1e12:.6g}p",
                             pd=f"{group['perimeter'][drain] * 1e6:.6g}u")
        if source != drain:
            values["as"] = f"{group['area'][source] * 1e12:.6g}p"
            values["ps"] = f"{group['perimeter'][source] * 1e6:.6g}u"
        else:
            values["as"], values["ps"] = "0", "0"
        out.append({"name": f"Xf{index}", "nodes": list(group["nodes"]), "model": key[3], "values": values})
    return out


def merge_chains(devices, capacitors, ports):
    """Series rppd strips as one device each; returns devices, capacitors and the removed nodes."""
    touches = {}
    for device in devices:
        for node in device["nodes"]:
            touches.setdefault(node, []).append(device)
    strips = [d for d in devices if d["model"] == "rppd"]

    def inner(node, strip):
        users = touches.get(node, [])
        return (node not in ports and len(users) == 2 and all(u["model"] == "rppd" for u in users)
                and all(u["nodes"][:2].count(node) == 1 for u in users)
                and all(u["nodes"][2] == strip["nodes"][2] and u["values"].get("w") == strip["values"].get("w")
                        and u["values"].get("b", "0") == "0" for u in users))

    used, chains = set(), []
    for strip in strips:
        if id(strip) in used:
            continue
        # walk to one end, then collect the chain from there
        current, node = strip, strip["nodes"][0]
        seen = {id(strip)}
        while inner(node, current):
            following = next(u for u in touches[node] if u is not current)
            if id(following) in seen:
                raise ReduceError(f"rppd strips form a loop at {node}")
            seen.add(id(following))
            node = following["nodes"][1] if following["nodes"][0] == node else following["nodes"][0]
            current = following
        chain, nodes, end = [current], [node], node
        node = current["nodes"][1] if current["nodes"][0] == end else current["nodes"][0]
        while inner(node, current):
            nodes.append(node)
            current = next(u for u in touches[node] if u is not current)
            chain.append(current)
            node = current["nodes"][1] if current["nodes"][0] == node else current["nodes"][0]
        nodes.append(node)
        used.update(id(d) for d in chain)
        chains.append((chain, nodes))

    out = [d for d in devices if d["model"] != "rppd"]
    position, removed = {}, set()
    for index, (chain, nodes) in enumerate(chains):
        if len(chain) == 1:
            out.append(chain[0])
            continue
        lengths = [number(d["values"]["l"]) for d in chain]
        values = OrderedDict(chain[0]["values"])
        values["l"] = f"{sum(lengths) * 1e6:.6g}u"
        out.append({"name": f"Xr{index}", "nodes": [nodes[0], nodes[-1], chain[0]["nodes"][2]],
                    "model": "rppd", "values": values})
        # place of each inner node along the chain, 0 at the first end
        run = 0.0
        for node, length in zip(nodes[1:-1], lengths):
            run += length
            position[node] = (nodes[0], nodes[-1], run / sum(lengths))
            removed.add(node)

    summed = OrderedDict()
    for a, b, value in capacitors:
        for end_a, share_a in ends(a, position):
            for end_b, share_b in ends(b, position):
                if end_a == end_b:
                    continue
                key = tuple(sorted((end_a, end_b)))
                summed[key] = summed.get(key, 0.0) + value * share_a * share_b
    return out, [(a, b, value) for (a, b), value in summed.items()], removed


def ends(node, position):
    if node not in position:
        return [(node, 1.0)]
    first, last, fraction = position[node]
    return [(first, 1.0 - fraction), (last, fraction)]


def ground_small(capacitors, ground=GROUND, small=SMALL):
    """Couplings under small between two nets other than ground as capacitors to ground."""
    summed = OrderedDict()
    for a, b, value in capacitors:
        pairs = [(a, b)]
        if value < small and ground not in (a, b):
            pairs = [(a, ground), (b, ground)]
        for pair in pairs:
            key = tuple(sorted(pair))
            summed[key] = summed.get(key, 0.0) + value
    return [(a, b, value) for (a, b), value in summed.items()]


def schematic_devices(text, block):
    """Devices of one .subckt of a schematic, with the sizes that a match compares."""
    found, inside = [], False
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == block.lower()
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and netlist.instance(line) is not None:
            found.append(netlist.instance(line))
    return found


def signature(device):
    """What identifies a device across views: model, nets (drain and source unordered), l and
    the total width, or the capacitor's or resistor's size."""
    nodes = [node.lower() for node in device["nodes"]]
    values = device["values"]
    if device["model"] in MOS:
        width = number(values["w"]) * int(values.get("m", "1"))
        return (device["model"], nodes[1], tuple(sorted((nodes[0], nodes[2]))), nodes[3],
                round(number(values["l"]) * 1e9), round(width * 1e9, -1))
    if device["model"] == "rppd":
        return (device["model"], tuple(sorted(nodes[:2])), round(number(values["l"]) * 1e9, -1))
    return (device["model"], tuple(nodes), values.get("w"), values.get("l"))


def rename(devices, schematic):
    """Gives each device the name of the one schematic device with its signature."""
    by_signature = {}
    for device in schematic:
        try:
            by_signature.setdefault(signature(device), []).append(device["name"])
        except (KeyError, ReduceError, ValueError):
            continue
    counts = {}
    for device in devices:
        key = signature(device)
        counts[key] = counts.get(key, 0) + 1
    for device in devices:
        key = signature(device)
        names = by_signature.get(key, [])
        if len(names) == 1 and counts[key] == 1:
            device["name"] = names[0]
    return devices


def reduce(text, schematic=None):
    head, ports, devices, capacitors, other, tail = parse(text)
    if GROUND not in ports:
        raise ReduceError(f"the block has no {GROUND} port")
    before = sum(value for _, _, value in capacitors)
    devices = merge_fingers(devices)
    devices, capacitors, removed = merge_chains(devices, capacitors, ports)
    capacitors = ground_small(capacitors)
    if schematic is not None:
        devices = rename(devices, schematic_devices(schematic, head[-1].split()[1]))
    other = [line for line in other if not (line.split()[0].lower().startswith("rfloat")
                                             and line.split()[1] in removed)]
    lines = head[:-1] + ["* reduced by drusk/reduce.py from the extraction above", head[-1]]
    for device in devices:
        values = " ".join(f"{k}={v}" for k, v in device["values"].items())
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {values}".rstrip())
    lines += [f"Cr{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(capacitors)]
    lines += other + tail
    after = sum(value for _, _, value in capacitors)
    return "\n".join(lines) + "\n", before, after

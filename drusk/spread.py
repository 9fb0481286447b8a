"""Device groups of the channel for a split of the threshold spread by source.

A group keeps its devices' mismatch, and every device outside it gets mm_ok=0. Devices are
told apart by block and, inside the DDA, by model and gate net, so the same rules hold for a
schematic and for an extraction, whose fingers are separate instances.
"""
import re
import statistics

from drusk import netlist

MISMATCHED = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd")
BLOCKS = ("drusk_bias", "drusk_ctia", "drusk_cds", "drusk_dda", "drusk_latch")

# DDA device groups by (model kind, gate net); the first rule that matches wins
DDA_RULES = [
    ("signal_pair", "pmos", {"qp", "qn"}),
    ("threshold_pair", "pmos", {"thp", "thn"}),
    ("tails", "pmos", {"pb"}),
    ("loads", "nmos", {"vb"}),
    ("common_mode", "nmos", {"s"}),
    ("sense_resistors", "rppd", None),
]
DDA_GROUPS = [rule[0] for rule in DDA_RULES] + ["dda_other"]


class SpreadError(RuntimeError):
    pass


def dda_group(model, nodes):
    """The DDA group of one device from its model and nodes (drain, gate, source, bulk)."""
    kind = "pmos" if model.endswith("pmos") else "nmos" if model.endswith("nmos") else model
    for name, rule_kind, gates in DDA_RULES:
        if kind != rule_kind:
            continue
        if gates is None or (len(nodes) > 1 and nodes[1].lower() in gates):
            return name
    return "dda_other"


def device_line(line):
    """(model, nodes) of an instance line of a kit device, or None for any other line."""
    device = netlist.instance(line)
    if device is None or device["model"] not in MISMATCHED:
        return None
    return device["model"], device["nodes"]


def keep(text, block, group):
    """The netlist text of one block with mm_ok=0 on every device that is not in the group.

    group is a block name (its every device), a DDA group or "jot", or several of them
    joined by "+".
    """
    members = set(group.split("+"))
    out, subckt, kept = [], None, 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        parsed = device_line(line)
        if parsed is None:
            out.append(line)
            continue
        model, nodes = parsed
        inside = block in members or (block == "drusk_dda" and dda_group(model, nodes) in members)
        if inside:
            kept += 1
            out.append(line)
        else:
            code, _, comment = line.partition(";")
            code = re.sub(r"\s*\bmm_ok=\S+", "", code.rstrip())
            out.append(f"{code} mm_ok=0" + (f" ;{comment}" if comment else ""))
    if subckt is None:
        raise SpreadError(f"no .subckt in the netlist of {block}")
    return "\n".join(out), kept


def sigma(values):
    if len(values) < 2:
        raise SpreadError(f"{len(values)} samples give no sigma")
    return statistics.stdev(values)

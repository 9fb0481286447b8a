import re
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("drusk_bias", "drusk_ctia", "drusk_cds", "drusk_dda", "drusk_latch")


def defined(netlist_text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}


def missing_includes(netlist_path, blocks=BLOCKS):
    """Include lines for the blocks' schematics that the netlist does not define.

    A configuration that judges one drawn block supplies only that block's netlist, so a
    bench of the whole channel takes the other blocks from their schematics.
    """
    have = defined(Path(netlist_path).read_text())
    return [f".include {ROOT / 'spice' / (block + '.spice')}" for block in blocks
            if block.lower() not in have]


def is_flat(netlist_path, block):
    """True when the netlist defines the block without its subcircuits, as an extraction does."""
    text = Path(netlist_path).read_text()
    body = re.search(rf"^\s*\.subckt\s+{block}\b(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if body is None:
        return False
    return re.search(r"^\s*x\S*\s.*\sdrusk_\w+\s*$", body.group(1), re.M | re.I) is None


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale letter (f, p, n, u, m); ValueError otherwise."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumFPNUM]?)", text)
    if match is None:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def instance(line):
    """{"name", "nodes", "model", "values"} of a subcircuit instance line, or None for any
    other line. A comment after ';' is dropped."""
    words = line.split(";")[0].split()
    if not words or words[0][0] not in "Xx":
        return None
    values = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        return None
    return {"name": words[0], "nodes": plain[:-1], "model": plain[-1], "values": values}


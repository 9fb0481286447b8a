import re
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

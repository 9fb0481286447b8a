#!/usr/bin/env python3
"""Run a block bench by hand: python3 scripts/block_bench.py bench/dda_ac.sp [--corners tt,ss,ff] [--seeds 20]."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import kit  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", re.M)


def mismatch_header(corner):
    """The corner's model lines with the kit's mismatch libraries."""
    lines = []
    for line in kit.header(corner).split("\n"):
        parts = line.split()
        if parts and parts[0] == ".lib" and not parts[-1].endswith("_mismatch"):
            line = f"{line}_mismatch"
        lines.append(line)
    return "\n".join(lines)


def cells_used(deck):
    """Cell files under spice/ whose subcircuit the deck instantiates, leaf cells only."""
    files = []
    for path in sorted((ROOT / "spice").glob("drusk_*.spice")):
        name = path.stem
        if re.search(rf"^X\S*\s.*\s{name}\s*$", deck, re.M | re.I):
            files.append(path)
    return files


def compose(deck, corner, seed=None):
    title, body = deck.split("\n", 1)
    lines = [title, mismatch_header(corner) if seed is not None else kit.header(corner)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {path}" for path in cells_used(deck)]
    return "\n".join(lines) + "\n" + body


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def run(bench, corner, seed=None):
    deck = bench.read_text()
    folder = ROOT / "build/bench" / bench.stem / (corner if seed is None else f"{corner}_seed{seed}")
    found = figures(kit.run(compose(deck, corner, seed), folder))
    if not found:
        raise RuntimeError(f"{bench.name} at {corner} printed no figures: see {folder}/run.log")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", type=Path)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch samples, seeds 1 to N")
    args = parser.parse_args()
    for corner in args.corners.split(","):
        if not args.seeds:
            for name, value in run(args.bench, corner).items():
                print(f"{corner} {name} = {value:.6g}")
            continue
        samples = [run(args.bench, corner, seed) for seed in range(1, args.seeds + 1)]
        for name in samples[0]:
            values = [sample[name] for sample in samples]
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
            print(f"{corner} {name}: " + " ".join(f"{v:.4g}" for v in values))
            print(f"{corner} {name} mean = {mean:.4g} sigma = {sigma:.4g} ({len(values)} samples)")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Reduced copies of the blocks' extractions for the long benches."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from drusk import reduce  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--schematics", type=Path, help="folder of the blocks' schematics, for device names")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for path in args.netlists:
        try:
            schematic = None
            if args.schematics is not None:
                schematic = (args.schematics / path.name).read_text()
            text, before, after = reduce.reduce(path.read_text(), schematic)
        except (OSError, reduce.ReduceError) as error:
            sys.exit(f"reduce: {path}: {error}")
        (args.out / path.name).write_text(text)
        devices = sum(1 for line in text.split("\n") if line.startswith("X"))
        print(f"{path.stem}: {devices} devices, {after * 1e15:.1f} fF of capacitance ({before * 1e15:.1f} fF extracted)")


if __name__ == "__main__":
    main()

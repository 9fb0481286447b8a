#!/usr/bin/env python3
"""Table of the drawn blocks' area, MIM and gate area, and the channels a chip's MIM allows."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from drusk import area  # noqa: E402

BLOCKS = ["drusk_ctia", "drusk_cds", "drusk_dda", "drusk_latch", "drusk_bias"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("layouts", help="folder of the blocks' GDS files")
    parser.add_argument("--blocks", nargs="+", default=BLOCKS)
    args = parser.parse_args()
    try:
        rows = {name: area.block(Path(args.layouts) / f"{name}.gds", name) for name in args.blocks}
        total = {key: sum(row[key] for row in rows.values()) for key in ("area", "mim", "gate")}
        channels = area.channels_per_chip(total["mim"])
    except area.AreaError as error:
        sys.exit(f"area: {error}")

    print("| Block | Size (um) | Area (um2) | MIM (um2) | Gate (um2) | Gate share |")
    print("|---|---|---|---|---|---|")
    for name, row in rows.items():
        print(f"| `{name}` | {row['width']:.1f} x {row['height']:.1f} | {row['area']:,.0f} | "
              f"{row['mim']:,.0f} | {row['gate']:,.0f} | {100 * row['gate'] / row['area']:.1f}% |")
    print(f"| sum | | {total['area']:,.0f} | {total['mim']:,.0f} | {total['gate']:,.0f} | "
          f"{100 * total['gate'] / total['area']:.1f}% |")
    print()
    print(f"channels_per_chip = {channels} (recommended chip MIM {area.CHIP_MIM_UM2:,.0f} um2, "
          f"rule MIM.gR)")


if __name__ == "__main__":
    main()

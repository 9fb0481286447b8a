#!/usr/bin/env python3
"""Print one gm/ID table point: python3 scripts/gmid_lookup.py nmos 1.0 15 [--corner tt]."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from drusk import gmid  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("device", choices=["nmos", "pmos"])
parser.add_argument("length", type=float, help="um")
parser.add_argument("gm_id", type=float, help="1/V")
parser.add_argument("--corner", default="tt")
parser.add_argument("--tables", default="build/tables")
args = parser.parse_args()
rows = gmid.load(Path(args.tables) / f"gmid_{args.corner}.csv")
point = gmid.at_gm_id(rows, args.device, args.length, args.gm_id)
for key, value in point.items():
    print(f"{key:16s} {value}")

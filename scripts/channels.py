#!/usr/bin/env python3
"""Thresholds of the model channels, one a mismatch sample, from a model_channel run folder."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import kit  # noqa: E402


def sample_logs(run, corner):
    folder = Path(run) / "spec" / "model_channel"
    logs = {}
    for path in folder.glob(f"{corner}_sample_*/command.log"):
        number = re.fullmatch(rf"{corner}_sample_(\d+)", path.parent.name)
        if number:
            logs[int(number.group(1))] = path
    return dict(sorted(logs.items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="--out folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    logs = sample_logs(args.run, args.corner)
    if len(logs) != args.samples:
        sys.exit(f"channels: {len(logs)} sample logs in {args.run}, {args.samples} expected")
    lines = [f"# model_channel at {args.corner}, one channel a mismatch sample; written by "
             "scripts/channels.py", "channel,threshold_e"]
    for number, path in logs.items():
        figures = kit.values(path.read_text())
        if "model_threshold_e" not in figures:
            sys.exit(f"channels: no model_threshold_e in {path}")
        lines.append(f"{number},{figures['model_threshold_e']:.4f}")
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Thresholds of the model channels, one a mismatch sample, from a model_channel run folder."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import kit  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="--out folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        thresholds = kit.sample_figures(args.run, "model_channel", args.corner, "model_threshold_e")
    except RuntimeError as error:
        sys.exit(f"channels: {error}")
    if len(thresholds) != args.samples:
        sys.exit(f"channels: {len(thresholds)} samples in {args.run}, {args.samples} expected")
    lines = [f"# model_channel at {args.corner}, one channel a mismatch sample; written by "
             "scripts/channels.py", "channel,threshold_e"]
    lines += [f"{number},{value:.4f}" for number, value in thresholds.items()]
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

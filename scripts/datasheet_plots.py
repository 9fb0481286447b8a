#!/usr/bin/env python3
"""Datasheet curves from a sign-off run folder and the model channels' fit."""
import argparse
import math
import shutil
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import kit, phases  # noqa: E402
from drusk.channel import THRESHOLD_PINS  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
SIZE = (6.0, 3.4)


def figure(run, bench, corner, name):
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        sys.exit(f"datasheet_plots: {log} is missing")
    values = kit.values(log.read_text())
    if name not in values:
        sys.exit(f"datasheet_plots: no {name} in {log}")
    return values[name]


def threshold_plot(run, label, out):
    fig, ax = plt.subplots(figsize=SIZE)
    bins = [0.15 + 0.025 * i for i in range(29)]
    for corner in CORNERS:
        values = list(kit.sample_figures(run, "threshold", corner, "threshold_e").values())
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        ax.hist(values, bins=bins, histtype="step", linewidth=1.5, color=COLOURS[corner],
                label=f"{corner}: mean {mean:.3f}, sigma {sigma:.3f} e- ({len(values)} samples)")
    ax.axvspan(0.4, 0.6, color="0.9", zorder=0)
    ax.set_xlabel("threshold (e-)")
    ax.set_ylabel("samples")
    ax.set_title(f"Threshold over mismatch, pins at {THRESHOLD_PINS * 1e3:.2f} mV\n{label}", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def noise_plot(run, label, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = Path(run) / "spec" / "noise" / corner
        freq, density = kit.spectrum(folder / "sampling_noise.txt")
        vo_per_e = figure(run, "noise", corner, "vo_mv_per_e") * 1e-3
        raw = [d / vo_per_e for d in density]
        shaped = [r * 2 * abs(math.sin(math.pi * f * phases.CDS_INTERVAL)) for r, f in zip(raw, freq)]
        ax.loglog(freq, raw, color=COLOURS[corner], linewidth=0.8, linestyle=":")
        ax.loglog(freq, shaped, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, noise_e {figure(run, 'noise', corner, 'noise_e'):.3f} e- in all")
    ax.set_xlim(1e3, 1e10)
    ax.set_ylim(1e-8, 1e-3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("e- / sqrt(Hz) at VS - VR")
    ax.set_title(f"Sampling noise before (dotted) and through the CDS transfer\n{label}", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/drusk")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--density", type=Path, help="density.png of make channels")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        threshold_plot(args.run, args.label, args.out / "datasheet_threshold.png")
        noise_plot(args.run, args.label, args.out / "datasheet_noise.png")
    except RuntimeError as error:
        sys.exit(f"datasheet_plots: {error}")
    if args.density:
        if not args.density.is_file():
            sys.exit(f"datasheet_plots: {args.density} is missing")
        shutil.copyfile(args.density, args.out / "datasheet_density.png")


if __name__ == "__main__":
    main()

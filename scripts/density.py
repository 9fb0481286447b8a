#!/usr/bin/env python3
"""Bit-density fit of model channels: threshold and read noise from counts at H = 1 and 2."""
import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import density  # noqa: E402

EXPOSURES = (1.0, 2.0)
READ_NOISE = 0.35                # e- rms drawn into every channel
JOTS = 1_000_000                 # a channel at each exposure; sets the fit's spread
SEED = 1
PLOT_EXPOSURES = np.geomspace(0.01, 10.0, 200)
RESULT_FIELDS = ["channel", "threshold_e", "fit_threshold_e", "threshold_sd_e", "threshold_error_e",
                 "sigma_e", "fit_sigma_e", "sigma_sd_e", "sigma_error_e", "status"]


def fit_all(counts):
    fits = {}
    for channel, channel_counts in counts.items():
        try:
            fits[channel] = density.fit(channel_counts)
        except density.DensityError as error:
            fits[channel] = error
    return fits


def rows(thresholds, sigma, fits, verdict):
    for channel in sorted(thresholds):
        result = fits[channel]
        row = {"channel": channel, "threshold_e": f"{thresholds[channel]:.4f}",
               "sigma_e": f"{sigma:.4f}", "status": verdict.failures.get(channel, "ok")}
        if channel in verdict.errors:
            theta_error, sigma_error = verdict.errors[channel]
            row.update(fit_threshold_e=f"{result.threshold:.4f}",
                       threshold_sd_e=f"{result.threshold_error:.4f}",
                       threshold_error_e=f"{theta_error:+.4f}",
                       fit_sigma_e=f"{result.sigma:.4f}",
                       sigma_sd_e=f"{result.sigma_error:.4f}",
                       sigma_error_e=f"{sigma_error:+.4f}")
        yield {field: row.get(field, "") for field in RESULT_FIELDS}


def plot(path, counts, fits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fitted = {c: f for c, f in fits.items() if isinstance(f, density.Fit)}
    if not fitted:
        print(f"{path.name} not written: no channel was fitted")
        return
    thresholds = [f.threshold for f in fitted.values()]
    scale = matplotlib.colors.Normalize(min(thresholds), max(thresholds))
    colours = matplotlib.colormaps["viridis"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for channel, result in fitted.items():
        curve = [density.density(h, result.threshold, result.sigma) for h in PLOT_EXPOSURES]
        axes.plot(PLOT_EXPOSURES, curve, color=colours(scale(result.threshold)), linewidth=0.8)
        measured = counts[channel]
        axes.plot([c.exposure for c in measured], [c.density for c in measured], "o",
                  color=colours(scale(result.threshold)), markersize=3,
                  markeredgecolor="k", markeredgewidth=0.3)
    axes.plot(PLOT_EXPOSURES, 1 - np.exp(-PLOT_EXPOSURES), "k--", linewidth=0.8,
              label="1 - exp(-H), no read noise")
    axes.set_xscale("log")
    axes.set_xlabel("H (mean photoelectrons a jot)")
    axes.set_ylabel("bit density D")
    axes.set_ylim(0, 1)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    bar = figure.colorbar(matplotlib.cm.ScalarMappable(scale, colours), ax=axes)
    bar.set_label("fitted threshold (e-)")
    bar.ax.hlines(thresholds, 0, 1, colors="k", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("channels", type=Path, help="CSV of channel, threshold_e")
    parser.add_argument("--out", type=Path, default=ROOT / "build/density")
    parser.add_argument("--jots", type=int, default=JOTS)
    parser.add_argument("--sigma", type=float, default=READ_NOISE)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--plot", action="store_true", help="write density.png (needs matplotlib)")
    args = parser.parse_args()
    start = time.process_time()

    # DRAW AND FIT
    try:
        thresholds = density.read_thresholds(args.channels)
        args.out.mkdir(parents=True, exist_ok=True)
        counts_path = args.out / "counts.csv"
        drawn = density.draw_counts(thresholds, args.sigma, EXPOSURES, args.jots, args.seed)
        density.write_counts(counts_path, drawn)
        counts = density.read_counts(counts_path, EXPOSURES)
    except density.DensityError as error:
        sys.exit(f"density: {error}")
    fits = fit_all(counts)
    verdict = density.judge(thresholds, args.sigma, fits)

    # REPORT
    table = list(rows(thresholds, args.sigma, fits, verdict))
    with open(args.out / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, RESULT_FIELDS)
        writer.writeheader()
        writer.writerows(table)
    print(f"{len(thresholds)} channels, {args.jots} jots a channel at H = "
          f"{', '.join(f'{h:g}' for h in EXPOSURES)}, read noise {args.sigma:g} e-, seed {args.seed}")
    print(f"{'ch':>3} {'theta':>7} {'fit':>7} {'sd':>6} {'error':>8}   {'sigma':>6} {'fit':>7} "
          f"{'sd':>6} {'error':>8}  status")
    for row in table:
        print(f"{row['channel']:>3} {row['threshold_e']:>7} {row['fit_threshold_e']:>7} "
              f"{row['threshold_sd_e']:>6} {row['threshold_error_e']:>8}   {row['sigma_e']:>6} "
              f"{row['fit_sigma_e']:>7} {row['sigma_sd_e']:>6} {row['sigma_error_e']:>8}  {row['status']}")
    if verdict.worst_threshold:
        channel, error = verdict.worst_threshold
        print(f"worst_threshold_error_e = {error:+.4f} (channel {channel}, tolerance "
              f"{density.THRESHOLD_TOLERANCE:g})")
        channel, error = verdict.worst_sigma
        print(f"worst_sigma_error_e = {error:+.4f} (channel {channel}, tolerance "
              f"{density.SIGMA_TOLERANCE:g})")
    if args.plot:
        plot(args.out / "density.png", counts, fits)
    print(f"failures = {len(verdict.failures)}")
    print(f"cpu_s = {time.process_time() - start:.2f}")
    return 1 if verdict.failures else 0


if __name__ == "__main__":
    sys.exit(main())

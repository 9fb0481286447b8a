#!/usr/bin/env python3
"""Threshold sigma of the extracted channel with mismatch in one device group at a time."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import kit, spread  # noqa: E402

CONFIG = ROOT / "signoff" / "drusk.toml"
GROUPS = [*spread.BLOCKS, "jot", *spread.DDA_GROUPS]


def netlists(work, group):
    """Copies of the five extracted blocks and the jot with mismatch in the group alone."""
    folder = work / group
    folder.mkdir(parents=True, exist_ok=True)
    kept = 0
    for block in spread.BLOCKS:
        source = ROOT / "build" / "reduced" / f"{block}.spice"
        if not source.is_file():
            raise spread.SpreadError(f"no extraction {source}; run make extract first")
        text, count = spread.keep(source.read_text(), block, group)
        (folder / f"{block}.spice").write_text(text)
        kept += count
    text, count = spread.keep((ROOT / "bench" / "jot.spice").read_text(), "jot", group)
    (folder / "jot.spice").write_text(text)
    kept += count
    if kept == 0:
        raise spread.SpreadError(f"group {group} holds no device")
    return folder, kept


def config(work, group, folder):
    """A scratch copy of the sign-off configuration that simulates the group's netlists."""
    text = re.sub(r'\[\[cell\]\]\n(?:\w+ = "[^"]*"\n)+\n?', "", CONFIG.read_text())
    cells = "".join(f'[[cell]]\nname = "{b}"\nlayout = "build/layout/{b}.gds"\nextracted = "{folder / (b + ".spice")}"\n\n' for b in spread.BLOCKS)
    text = text.replace("[spice]\n", cells + "[spice]\n", 1)
    text = text.replace('command = "python3 bench/threshold.py"',
                        f'command = "python3 bench/threshold.py --jot {folder / "jot.spice"}"', 1)
    path = work / f"{group}.toml"
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "spread")
    parser.add_argument("--groups", nargs="+", default=GROUPS)
    parser.add_argument("--corners", nargs="+", default=["tt", "ff"])
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--cores", type=int, default=4)
    args = parser.parse_args()
    unknown = [g for g in args.groups if not set(g.split("+")) <= set(GROUPS)]
    if unknown:
        sys.exit(f"spread: unknown groups {unknown}; known: {GROUPS}")

    rows = []
    for group in args.groups:
        try:
            folder, kept = netlists(args.work, group)
            path = config(args.work, group, folder)
        except spread.SpreadError as error:
            sys.exit(f"spread: {error}")
        run = args.work / "runs" / group
        command = ["signoff", "sim", str(path), "threshold", "--corner", ",".join(args.corners),
                   "--samples", str(args.samples), "-j", str(args.cores), "--out", str(run)]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)
        for corner in args.corners:
            values = []
            for log in sorted(run.glob(f"spec/threshold/{corner}_sample_*/command.log")):
                figures = kit.values(log.read_text())
                if "threshold_e" in figures:
                    values.append(figures["threshold_e"])
                else:
                    print(f"{group} {corner}: no figure in {log}", flush=True)
            try:
                rows.append((group, corner, kept, len(values), spread.sigma(values)))
            except spread.SpreadError as error:
                sys.exit(f"spread: {group} at {corner}: {error}")
            print(f"{group} {corner}: {len(values)} of {args.samples} samples, sigma {rows[-1][-1]:.4f} e-",
                  flush=True)

    lines = ["group,corner,devices,samples,sigma_e"]
    lines += [f"{g},{c},{k},{n},{s:.5f}" for g, c, k, n, s in rows]
    (args.work / "spread.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

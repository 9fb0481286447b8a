#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "drusk_seq"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2

# Liberty view and wire R and C scale of each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

FLOW_MINUTES = 20
TIMING_MINUTES = 5


class FlowError(RuntimeError):
    pass


# REPORT PARSERS
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def worst_slacks(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} reads '{value}'") from None
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst slack {kind} is {value}: nothing is constrained")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"no 'worst slack {' or '.join(missing)}' line")
    return found["max"], found["min"]


def worst_of(corners):
    """The least setup and the least hold slack of {corner: (setup, hold)}, with their corners."""
    if len(corners) < 2:
        raise FlowError(f"slack from {len(corners)} corner(s), not two or more")
    setup_corner = min(corners, key=lambda name: corners[name][0])
    hold_corner = min(corners, key=lambda name: corners[name][1])
    return corners[setup_corner][0], setup_corner, corners[hold_corner][1], hold_corner


VIOLATION = re.compile(r"^violation type: ", re.MULTILINE)
BOX = re.compile(r"^\s+bbox = .* on Layer \S+\s*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(report, log):
    """The detailed router's final violation count, from its DRC report and its log."""
    entries = len(VIOLATION.findall(report))
    if entries != len(BOX.findall(report)):
        raise FlowError(f"DRC report: {entries} violation types against "
                        f"{len(BOX.findall(report))} boxes")
    if entries == 0 and report.strip():
        raise FlowError("DRC report: text without a violation entry")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("route log: no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"route log ends at {counts[-1]} violations, DRC report lists {entries}")
    return entries


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# FLOW STEPS
def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run(command, log, minutes, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                    cwd=cwd, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran longer than {minutes} min (see {log})") from None
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        tail = "".join(read_text(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")


def run_flow(work, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    # A parallel make of the project would pass its job count on.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS")}
    run(command, work / "make.log", FLOW_MINUTES, env=env, cwd=work)


def run_timing(work, results, kit_liberty, flow_home):
    slacks = {}
    for corner, (liberty, scale) in CORNERS.items():
        env = dict(os.environ,
                   FLOW_CORNER=corner,
                   FLOW_LIBERTY=str(kit_liberty / liberty),
                   FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SDC=str(FLOW / "constraint.sdc"),
                   FLOW_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                   FLOW_RC_SCALE=str(scale),
                   FLOW_SPEF=str(work / f"6_final_{corner}.spef"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            log, TIMING_MINUTES, env=env, cwd=work)
        slacks[corner] = worst_slacks(read_text(log))
    return slacks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path,
                        help="run folder (default $SIGNOFF_DIR/orfs, or build/flow)")
    args = parser.parse_args()
    if args.work:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    flow_home = environment("FLOW_HOME")
    kit_liberty = environment("PDK_ROOT") / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    start = time.time()
    run_flow(work, flow_home)
    slacks = run_timing(work, results, kit_liberty, flow_home)
    violations = route_violations(read_text(reports / "5_route_drc.rpt"),
                                  read_text(logs / "5_2_route.log"))
    setup, setup_corner, hold, hold_corner = worst_of(slacks)

    print(f"flow: {DESIGN} routed and timed in {time.time() - start:.0f} s in {work}")
    summary = re.compile(r"^(cells \d+, die .*|Design area .*)$", re.MULTILINE)
    for line in summary.findall(read_text(work / "timing_slow.log")):
        print(f"flow: {line}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"flow: {corner} corner setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

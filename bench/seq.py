#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus, on the RTL and on the kit-cell netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

WAITS = range(8, 15)
SYNTHESIS_WAIT = 12
GATES_SEED = 100                 # the RTL runs take their WAIT as seed
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as handle:
        try:
            done = subprocess.run([str(part) for part in command], stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s, see {log}")
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}:\n"
                         + "\n".join(tail))


def result(log, pattern):
    match = re.search(pattern, Path(log).read_text(), re.M)
    if match is None:
        raise BenchError(f"no result line in {log}, the simulation ended early")
    return [int(group) for group in match.groups()]


def simulate(work, name, top, sources, defines=(), parameters=(), plusargs=()):
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-D{define}" for define in defines]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    run(command + list(sources), work / f"{name}.compile.log")
    log = work / f"{name}.log"
    run(["vvp", "-n", image] + list(plusargs), log)
    return log


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    if not str(work):
        raise BenchError("give the run folder as SIGNOFF_DIR or as the first argument")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for path in cells:
        if not path.is_file():
            raise BenchError(f"missing kit model {path}")

    # SYNTHESIS
    synthesis = work / "syn"
    run(["make", "-s", "--no-print-directory", f"SEQ_SYN_DIR={synthesis}",
         f"SEQ_WAIT={SYNTHESIS_WAIT}", synthesis / "drusk_seq_syn.v"], work / "syn.log")
    rtl = [root / "rtl/drusk_seq.sv"]
    gates = [synthesis / "drusk_seq_syn.v"] + cells

    # SELF-CHECKING BENCH
    bench = root / "bench/seq_tb.sv"
    pattern = r"^result: wait (\d+) samples (\d+) mismatches (\d+)$"
    runs = [(f"rtl_wait{wait}", wait, wait, [bench] + rtl, ()) for wait in WAITS]
    runs.append((f"gates_wait{SYNTHESIS_WAIT}", SYNTHESIS_WAIT, GATES_SEED, [bench] + gates,
                 ("GATES",)))
    failures = 0
    for name, wait, seed, sources, defines in runs:
        log = simulate(work, name, "seq_tb", sources, defines, [("WAIT", wait)], [f"+seed={seed}"])
        reported_wait, samples, mismatches = result(log, pattern)
        if reported_wait != wait:
            raise BenchError(f"{log} ran with WAIT = {reported_wait}, not {wait}")
        print(f"{name}: {mismatches} mismatches in {samples} samples")
        failures += mismatches

    # RESET TEST
    reset = root / "bench/seq_reset_tb.sv"
    unknowns = 0
    for name, sources in (("reset_rtl", [reset] + rtl), ("reset_gates", [reset] + gates)):
        log = simulate(work, name, "seq_reset_tb", sources)
        count, = result(log, r"^result: unknowns (\d+)$")
        print(f"{name}: {count} unknown output samples")
        unknowns += count

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"seq: {error}")

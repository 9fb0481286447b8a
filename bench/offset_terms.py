#!/usr/bin/env python3
"""Terms of VS - VR at no charge, read at the R and S samples of one slot."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import kit, netlist, phases  # noqa: E402

VCM = 0.40
THRESHOLD_PINS = 5.9e-3
FIRST = 1.5e-6                   # supply ramp and bias start, as in the threshold bench
RAMP = 0.5e-6
SLOTS = [(0, "a"), (1, "b"), (2, "a")]
JUDGED = 2                       # slot whose samples are read
CIN_OVER_CF = 10.0
FD_CAPACITANCE = 2.6e-15         # jot model, 420 uV per electron


def env(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"offset_terms: {name} is not set; run this bench through signoff")
    return value


def deck(vdd, with_transfer):
    spans = phases.pulses(SLOTS, FIRST)
    for name in ("jrst", "rst", "qrst"):
        spans[name].append((0.0, FIRST))
    if not with_transfer:
        spans["jtx"] = []
    t0 = phases.slot_start(JUDGED, FIRST)
    t_r = t0 + (phases.SLOT_PHASES["sr"][1] + 1) * phases.CYCLE - 2e-9
    t_s = t0 + (phases.SLOT_PHASES["ss"][1] + 1) * phases.CYCLE - 2e-9
    lines = ["* offset terms",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             *netlist.missing_includes(env('SIGNOFF_NETLIST')),
             f".include {ROOT / 'bench/jot.spice'}",
             f"Vdda sa 0 PWL(0 0 {RAMP:.6g} {{vdd}})", "Rdda sa vdda 2", "Cdda vdda 0 100p",
             f"Vvcm vcmi 0 {VCM}", "Rvcm vcmi vcm 100",
             f"Vthp thpi 0 {VCM + THRESHOLD_PINS / 2}", "Rthp thpi thp 1k",
             f"Vthn thni 0 {VCM - THRESHOLD_PINS / 2}", "Rthn thni thn 1k",
             "Vpd pd 0 0", "Vgen gen 0 0",
             "Xjot vdda 0 jrst jtx col gen jot",
             "Cjrst jrst 0 1p", "Cjtx jtx 0 1p",            # one cluster's gate lines
             "Xbias vdda 0 pd col nb pb rst drusk_bias",
             "Xctia vdda 0 pd nb pb vcm col rst vo drusk_ctia",
             "Xcds vdda 0 pd vcm vo qp qn sra ssa rda srb ssb rdb qrst drusk_cds",
             "Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda",
             "Xlatch vdda 0 pd latch ap an cmp drusk_latch",
             "Ccmp cmp 0 5f",
             # routes between the blocks, as in the top level
             "XCvo vo 0 cparasitic c=50f", "XCqp qp 0 cparasitic c=30f", "XCqn qn 0 cparasitic c=30f"]
    for name, sig in spans.items():
        source = phases.pwl(phases.merge(sig), vdd) if sig else "0"
        lines += [f"V{name} {name}_s 0 {source}", f"R{name} {name}_s {name} 1k"]
    stop = phases.slot_start(JUDGED + 1, FIRST)
    t_reset = t0 + (phases.SLOT_PHASES["jrst"][1] + 1) * phases.CYCLE - 5e-9
    control = [".control", "save v(vo) v(col) v(xjot.fd)", f"tran 1n {stop:.6g} 0 2n",
               # the reset gate's feedthrough as JRST falls gives the follower's gain
               f"meas tran col_j find v(col) at={t_reset:.6g}",
               f"meas tran fd_j find v(xjot.fd) at={t_reset:.6g}"]
    for node, label in (("v(vo)", "vo"), ("v(col)", "col"), ("v(xjot.fd)", "fd")):
        control += [f"meas tran {label}_r find {node} at={t_r:.6g}",
                    f"meas tran {label}_s find {node} at={t_s:.6g}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", t_s - t_r


def parse(log, names):
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        sys.exit(f"offset_terms: measures missing from the log: {missing}")
    return values


def main():
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    names = [f"{n}_{s}" for n in ("vo", "col", "fd") for s in ("r", "s")] + ["col_j", "fd_j"]
    runs = {}
    for label, with_transfer in (("kick", True), ("quiet", False)):
        text, interval = deck(vdd, with_transfer)
        try:
            log = kit.run(text, work, label)
        except RuntimeError as error:
            sys.exit(f"offset_terms: {error}")
        v = parse(log, names)
        runs[label] = {n: v[f"{n}_s"] - v[f"{n}_r"] for n in ("vo", "col", "fd")}
        runs[label]["follower"] = (v["col_r"] - v["col_j"]) / (v["fd_r"] - v["fd_j"])

    quiet = runs["quiet"]
    follower = quiet["follower"]
    if not 0.5 < follower < 1.0:
        sys.exit(f"offset_terms: follower gain {follower:.3f} is not a follower's")
    fd_term = -CIN_OVER_CF * follower * quiet["fd"]
    sink_term = -CIN_OVER_CF * (quiet["col"] - follower * quiet["fd"])
    rest = quiet["vo"] - fd_term - sink_term
    print(f"cds_interval_ns = {interval * 1e9:.1f}")
    print(f"follower_gain = {follower:.4f}")
    print(f"total_mv = {runs['kick']['vo'] * 1e3:.4f}")
    print(f"kick_mv = {(runs['kick']['vo'] - quiet['vo']) * 1e3:.4f}")
    print(f"fd_leak_mv = {fd_term * 1e3:.4f}")
    print(f"fd_leak_pa = {-quiet['fd'] * FD_CAPACITANCE / interval * 1e12:.4f}")
    print(f"sink_mv = {sink_term * 1e3:.4f}")
    print(f"summing_node_mv = {rest * 1e3:.4f}")


if __name__ == "__main__":
    main()

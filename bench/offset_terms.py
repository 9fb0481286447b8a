#!/usr/bin/env python3
"""Terms of VS - VR at no charge, read at the R and S samples of one slot."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import channel, kit, phases  # noqa: E402
from drusk.channel import FIRST  # noqa: E402

SLOTS = [(0, "a"), (1, "b"), (2, "a")]
JUDGED = 2                       # slot whose samples are read
CIN_OVER_CF = 10.0               # CTIA gain of the split when none is measured
FD_CAPACITANCE = 2.6e-15         # jot model, 420 uV per electron


def deck(vdd, with_transfer):
    spans = phases.pulses(SLOTS, FIRST)
    if not with_transfer:
        spans["jtx"] = []
    t0 = phases.slot_start(JUDGED, FIRST)
    t_r = t0 + (phases.SLOT_PHASES["sr"][1] + 1) * phases.CYCLE - 2e-9
    t_s = t0 + (phases.SLOT_PHASES["ss"][1] + 1) * phases.CYCLE - 2e-9
    lines = channel.blocks("offset_terms", "offset terms")
    lines += channel.phase_sources(spans, vdd)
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


def measured(log, names):
    values = kit.values(log)
    missing = [n for n in names if n not in values]
    if missing:
        raise RuntimeError(f"measures missing from the log: {missing}")
    return values


def terms(work, vdd, ctia_gain=CIN_OVER_CF):
    """VS - VR at no charge and its parts, in volts at VO.

    The split refers the column's drift to VO through ctia_gain; the total does not use it.
    """
    names = [f"{n}_{s}" for n in ("vo", "col", "fd") for s in ("r", "s")] + ["col_j", "fd_j"]
    runs = {}
    for label, with_transfer in (("kick", True), ("quiet", False)):
        text, interval = deck(vdd, with_transfer)
        v = measured(kit.run(text, work, label), names)
        runs[label] = {n: v[f"{n}_s"] - v[f"{n}_r"] for n in ("vo", "col", "fd")}
        runs[label]["follower"] = (v["col_r"] - v["col_j"]) / (v["fd_r"] - v["fd_j"])

    quiet = runs["quiet"]
    follower = quiet["follower"]
    if not 0.5 < follower < 1.0:
        raise RuntimeError(f"follower gain {follower:.3f} is not a follower's")
    fd_term = -ctia_gain * follower * quiet["fd"]
    sink_term = -ctia_gain * (quiet["col"] - follower * quiet["fd"])
    return {"interval": interval, "follower": follower,
            "total": runs["kick"]["vo"],
            "kick": runs["kick"]["vo"] - quiet["vo"],
            "fd_leak": fd_term,
            "fd_leak_current": -quiet["fd"] * FD_CAPACITANCE / interval,
            "sink": sink_term,
            "summing_node": quiet["vo"] - fd_term - sink_term}


def main():
    work = Path(channel.env("offset_terms", "SIGNOFF_DIR"))
    vdd = float(channel.env("offset_terms", "SIGNOFF_VDD"))
    try:
        t = terms(work, vdd)
    except RuntimeError as error:
        sys.exit(f"offset_terms: {error}")
    print(f"cds_interval_ns = {t['interval'] * 1e9:.1f}")
    print(f"follower_gain = {t['follower']:.4f}")
    print(f"total_mv = {t['total'] * 1e3:.4f}")
    print(f"kick_mv = {t['kick'] * 1e3:.4f}")
    print(f"fd_leak_mv = {t['fd_leak'] * 1e3:.4f}")
    print(f"fd_leak_pa = {t['fd_leak_current'] * 1e12:.4f}")
    print(f"sink_mv = {t['sink'] * 1e3:.4f}")
    print(f"summing_node_mv = {t['summing_node'] * 1e3:.4f}")


if __name__ == "__main__":
    main()

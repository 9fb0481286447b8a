#!/usr/bin/env python3
"""Threshold of one channel sample: one transient with bench-driven phases."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import measure, phases  # noqa: E402

VCM = 0.40
THRESHOLD_PINS = 6.5e-3          # THP - THN, set once at tt
CHARGES = (0.25, 0.75)           # electrons, either side of 0.5 e-
LATCH_STEP = 0.25e-3             # staircase of the latch-only search
LATCH_STEPS = 45
LATCH_PERIOD = 100e-9

# The channel starts from its operating point; each half sees the low charge and the high.
SCHEDULE = [(0, "a", CHARGES[0]), (1, "b", CHARGES[0]),
            (2, "a", CHARGES[1]), (3, "b", CHARGES[1]),
            (4, "a", 0.0)]
# (read slot, half, charge): a jot sampled in slot s is read in slot s + 1
READS = [(1, "a", CHARGES[0]), (2, "b", CHARGES[0]), (3, "a", CHARGES[1]), (4, "b", CHARGES[1])]
STOP_SLOT = 5


def env(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"threshold: {name} is not set; run this bench through signoff")
    return value


def generation_pwl():
    """Cumulative electrons: each jot's charge arrives between cycle 14 before and cycle 4 of its slot."""
    points = [(0.0, 0.0)]
    total = 0.0
    for slot, _, charge in SCHEDULE:
        t0 = phases.slot_start(slot)
        start, stop = t0 - 300e-9, t0 + 200e-9
        if charge:
            points += [(max(start, points[-1][0] + 1e-9), total), (stop, total + charge)]
            total += charge
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def latch_staircase(vdd):
    levels = [(i - LATCH_STEPS // 2) * LATCH_STEP for i in range(LATCH_STEPS)]
    points, strobes = [(0.0, levels[0])], []
    for i, level in enumerate(levels):
        t0 = 20e-9 + i * LATCH_PERIOD
        points += [(t0, level), (t0 + LATCH_PERIOD - 1e-9, level)]
        strobes.append((t0 + 40e-9, t0 + 80e-9))
    stair = "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
    return levels, stair, phases.pwl(strobes, vdd), strobes


def deck(vdd):
    slots = [(slot, pair) for slot, pair, _ in SCHEDULE]
    spans = phases.pulses(slots)
    levels, stair, strobe, strobes = latch_staircase(vdd)
    lines = [f"* threshold sample",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'bench/jot.spice'}",
             "Vdda sa 0 {vdd}", "Rdda sa vdda 2", "Cdda vdda 0 100p",
             f"Vvcm vcmi 0 {VCM}", "Rvcm vcmi vcm 100",
             f"Vthp thpi 0 {VCM + THRESHOLD_PINS / 2}", "Rthp thpi thp 1k",
             f"Vthn thni 0 {VCM - THRESHOLD_PINS / 2}", "Rthn thni thn 1k",
             "Vpd pd 0 0",
             f"Vgen gen 0 {generation_pwl()}",
             "Xjot vdda 0 jrst jtx col gen jot",
             "Xbias vdda 0 pd col nb pb rst drusk_bias",
             "Xctia vdda 0 pd nb pb vcm col rst vo drusk_ctia",
             "Xcds vdda 0 pd vcm vo qp qn sra ssa rda srb ssb rdb qrst drusk_cds",
             "Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda",
             "Xlatch vdda 0 pd latch ap an cmp drusk_latch",
             "Ccmp cmp 0 5f"]
    # phases from the bench through the sequencer's output impedance into the blocks' buffers
    for name, sig in spans.items():
        lines += [f"V{name} {name}_s 0 {phases.pwl(sig, vdd)}", f"R{name} {name}_s {name} 1k"]
    # latch-only search on its own instance, at the preamp's output common mode
    lines += [f"Vstair stair 0 {stair}",
              "Blp lp 0 V = 0.5 * (v(ap) + v(an)) + 0.5 * v(stair)",
              "Bln ln 0 V = 0.5 * (v(ap) + v(an)) - 0.5 * v(stair)",
              f"Vls ls_s 0 {strobe}", "Rls ls_s ls 1k",
              "Xlo vdda 0 pd ls lp ln cmpo drusk_latch", "Ccmpo cmpo 0 5f"]
    stop = phases.slot_start(STOP_SLOT)
    control = [".control",
               "save v(vo) v(qp) v(qn) v(ap) v(an) v(cmp) v(cmpo) v(col)",
               f"tran 1n {stop:.6g} 0 2n",
               "let dap = v(ap) - v(an)",
               "let dqp = v(qp) - v(qn)"]
    for slot, half, _ in READS:
        t_strobe = phases.slot_start(slot) + 18 * phases.CYCLE
        sampled = slot - 1
        t_sr = phases.slot_start(sampled) + 8 * phases.CYCLE - 2e-9
        t_ss = phases.slot_start(sampled) + 17 * phases.CYCLE - 2e-9
        control += [f"meas tran y_{slot} find dap at={t_strobe - 2e-9:.6g}",
                    f"meas tran q_{slot} find dqp at={t_strobe - 2e-9:.6g}",
                    f"meas tran vr_{slot} find v(vo) at={t_sr:.6g}",
                    f"meas tran vs_{slot} find v(vo) at={t_ss:.6g}",
                    f"meas tran c_{slot} find v(cmp) at={t_strobe + 45e-9:.6g}"]
    for i, (_, stop_strobe) in enumerate(strobes):
        control.append(f"meas tran lo_{i} find v(cmpo) at={stop_strobe + 15e-9:.6g}")
    control += [f"meas tran col_reset find v(col) at={phases.slot_start(1) + 8 * phases.CYCLE:.6g}",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n", levels


def parse(log):
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def main():
    work = Path(env("SIGNOFF_DIR"))
    seed = int(env("SIGNOFF_SEED") or 0)        # empty in a run without mismatch
    vdd = float(env("SIGNOFF_VDD"))
    text, levels = deck(vdd)
    (work / "threshold.sp").write_text(text)
    (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {Path(os.environ.get('PDK_ROOT', '/opt/pdk'))}/ihp-sg13g2/libs.tech/ngspice/osdi/{n}\n"
        for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    run = subprocess.run(["ngspice", "-b", "threshold.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "threshold.log").write_text(log)
    failed = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")
              or re.search(r"meas.*failed|aborted", line, re.I)]
    if run.returncode != 0 or failed:
        sys.exit("threshold: ngspice failed: " + "; ".join(failed[:3]))
    v = parse(log)
    names = [f"{p}_{slot}" for slot, _, _ in READS for p in ("y", "q", "vr", "vs", "c")]
    names += [f"lo_{i}" for i in range(len(levels))]
    missing = [n for n in names if n not in v]
    if missing:
        sys.exit(f"threshold: measures missing from the log: {missing[:5]}")

    bits = [1 if v[f"lo_{i}"] > vdd / 2 else 0 for i in range(len(levels))]
    trip = measure.trip_level(levels, bits)

    halves = {}
    for half in ("a", "b"):
        (s_low, _, q_low), (s_high, _, q_high) = [r for r in READS if r[1] == half]
        halves[half] = measure.threshold_from_two(q_low, v[f"y_{s_low}"], q_high, v[f"y_{s_high}"], trip)
    ks = [v[f"q_{s}"] / (v[f"vs_{s}"] - v[f"vr_{s}"]) for s, _, _ in READS]
    signal = {r: v[f"vs_{r[0]}"] - v[f"vr_{r[0]}"] for r in READS}
    gain_vo = []
    for half in ("a", "b"):
        low, high = [r for r in READS if r[1] == half]
        gain_vo.append((signal[high] - signal[low]) / (high[2] - low[2]))
    chosen = "a" if seed % 2 == 0 else "b"

    print(f"latch_trip_mv = {trip * 1e3:.4f}")
    print(f"k_cds = {sum(ks) / len(ks):.4f}")
    print(f"vo_per_e_mv = {sum(gain_vo) / len(gain_vo) * 1e3:.4f}")
    print(f"col_reset_v = {v['col_reset']:.4f}")
    print(f"threshold_a_e = {halves['a']:.4f}")
    print(f"threshold_b_e = {halves['b']:.4f}")
    print(f"split_e = {halves['a'] - halves['b']:.4f}")
    print(f"half = {0 if chosen == 'a' else 1}")
    print(f"threshold_e = {halves[chosen]:.4f}")


if __name__ == "__main__":
    main()

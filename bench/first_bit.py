#!/usr/bin/env python3
"""Threshold of the first valid bit after a release of PD, against the later bits of its pair."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import channel, kit, measure, phases  # noqa: E402
from drusk.channel import FIRST, RAMP  # noqa: E402

# The sequencer marks its first bit valid at the end of slot 1, when it holds the decision on
# jot 0, which pair A sampled in slot 0. Every first bit below is jot 0 with no charge.
SHORT_PD = 450e-9                # power-down entered in the middle of a slot
SHORT_PD_CYCLE = 10              # pair A's signal sample is closed, pair B is read
POWER_UP_WAIT = 0.5e-6           # PD held after the supply ramp

# Long power-down. The transient starts from the operating point with PD high, the state that
# the leakage of a long power-down settles to. The first release follows at once, with
# its first slot at FIRST. Pair A then reads 1 e- and 0 e- (jots 2 and 4), which give its
# slope and its threshold away from a release, and PD is raised again in slot 6.
LONG = [(0, "a", 0.0), (1, "b", 0.0), (2, "a", 1.0), (3, "b", 1.0), (4, "a", 0.0), (5, "b", 0.0),
        (6, "a", 0.0)]
LATER_ONE, LATER_ZERO = 3, 5     # read slots of jots 2 and 4
SHORT_AT = 6                     # slot that PD interrupts
AFTER = [(0, "a", 0.0), (1, "b", 0.0)]    # slots after each release that is judged


def read_measures(label, slot_start):
    """Preamp output before the strobe and the decision after it, and VO at the ends of the
    reset and signal samples of the slot before, in which pair A sampled the jot."""
    t = phases.strobe(slot_start)
    sampled = slot_start - phases.SLOT_CYCLES * phases.CYCLE
    t_r, t_s = (end - 2e-9 for end in phases.sample_ends(sampled))
    return [f"meas tran y_{label} find dap at={t - 2e-9:.6g}",
            f"meas tran c_{label} find v(cmp) at={t + 45e-9:.6g}",
            f"meas tran vr_{label} find v(vo) at={t_r:.6g}",
            f"meas tran vs_{label} find v(vo) at={t_s:.6g}"]


def control(reads, stop, extra=()):
    lines = [".control", "save v(vo) v(ap) v(an) v(cmp) i(vvcm)", f"tran 1n {stop:.6g} 0 4n",
             "let dap = v(ap) - v(an)"]
    for label, slot_start in reads.items():
        lines += read_measures(label, slot_start)
    return lines + list(extra) + [".endc", ".end"]


def long_deck(vdd):
    """Release after a long power-down, later reads of pair A, then a short power-down."""
    release = FIRST - (phases.SYNC + phases.WAIT + 0.5) * phases.CYCLE
    spans = phases.pulses([(s, p) for s, p, _ in LONG], FIRST)
    spans, first = phases.power_down(spans, 0.0, release)
    if abs(first - FIRST) > 1e-12:
        raise RuntimeError("the first slot after the release is off the bench's grid")

    pd_start = phases.slot_start(SHORT_AT, FIRST) + SHORT_PD_CYCLE * phases.CYCLE
    spans, again = phases.power_down(spans, pd_start, pd_start + SHORT_PD)
    for name, sig in phases.pulses([(s, p) for s, p, _ in AFTER], again).items():
        spans[name] += sig

    jots = [(phases.slot_start(s, FIRST), q) for s, _, q in LONG]
    jots += [(phases.slot_start(s, again), q) for s, _, q in AFTER]
    pd = phases.pwl([(0.0, release), (pd_start, pd_start + SHORT_PD)], vdd)
    lines = channel.blocks("first_bit", "first bit after a long and a short power-down",
                           channel.arrivals(jots), pd=pd, ramp=False)
    lines += channel.phase_sources(spans, vdd)
    reads = {"long": phases.slot_start(1, FIRST),
             "one": phases.slot_start(LATER_ONE, FIRST),
             "zero": phases.slot_start(LATER_ZERO, FIRST),
             "short": phases.slot_start(1, again)}
    # charge that the macro draws from VCM while PD holds the plates, positive into the macro
    vcm = [f"meas tran q_vcm_pd integ i(vvcm) from={pd_start:.6g} to={pd_start + SHORT_PD:.6g}"]
    return "\n".join(lines + control(reads, phases.strobe(reads["short"]) + 50e-9, vcm)) + "\n"


def power_up_deck(vdd):
    """Release after the supplies come up with PD high."""
    release = RAMP + POWER_UP_WAIT
    spans, first = phases.power_down(phases.pulses([]), 0.0, release)
    for name, sig in phases.pulses([(s, p) for s, p, _ in AFTER], first).items():
        spans[name] += sig
    lines = channel.blocks("first_bit", "first bit after power-up",
                           channel.generation_pwl(AFTER, first), pd=phases.pwl([(0.0, release)], vdd))
    lines += channel.phase_sources(spans, vdd)
    reads = {"up": phases.slot_start(1, first)}
    return "\n".join(lines + control(reads, phases.strobe(reads["up"]) + 50e-9)) + "\n"


def figures(logs, vdd):
    v = {}
    for log in logs:
        v.update(kit.values(log))
    labels = ("up", "long", "short", "one", "zero")
    names = [f"{p}_{label}" for label in labels for p in ("y", "c", "vr", "vs")]
    missing = [n for n in names + ["q_vcm_pd"] if n not in v]
    if missing:
        raise RuntimeError(f"measures missing from the log: {missing[:5]}")
    # the two reads that give the slope must be decided as their charges say
    wrong = [label for label in ("one", "zero") if (v[f"c_{label}"] > vdd / 2) != (label == "one")]
    if wrong:
        raise RuntimeError(f"reads {wrong} decided the wrong bit")

    slope = v["y_one"] - v["y_zero"]               # per electron
    out = {"slope_mv_per_e": slope * 1e3,
           "later_e": measure.threshold_from_slope(v["y_zero"], slope)}
    for label, name in (("up", "power_up"), ("long", "long_pd"), ("short", "short_pd")):
        out[f"first_{name}_e"] = measure.threshold_from_slope(v[f"y_{label}"], slope)
        out[f"first_{name}_bit"] = 1 if v[f"c_{label}"] > vdd / 2 else 0
    out["q_vcm_pd_fc"] = -v["q_vcm_pd"] * 1e15
    # VS - VR at no charge, at VO
    for label, name in (("up", "power_up"), ("long", "long_pd"), ("short", "short_pd"), ("zero", "later")):
        out[f"offset_vo_{name}_mv"] = (v[f"vs_{label}"] - v[f"vr_{label}"]) * 1e3
    return out


def main():
    work = Path(channel.env("first_bit", "SIGNOFF_DIR"))
    vdd = float(channel.env("first_bit", "SIGNOFF_VDD"))
    try:
        logs = [kit.run(long_deck(vdd), work, "long"), kit.run(power_up_deck(vdd), work, "power_up")]
        out = figures(logs, vdd)
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"first_bit: {error}")
    retries = sum(1 for log in logs if "timestep_retries = 1" in log)
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    print(f"timestep_retries = {retries}")


if __name__ == "__main__":
    main()

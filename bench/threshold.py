#!/usr/bin/env python3
"""Threshold of one channel sample, decided by the channel's own preamp and latch."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import channel, kit, measure, phases  # noqa: E402
from drusk.channel import FIRST  # noqa: E402

CHARGES = (0.25, 0.75)           # electrons, either side of 0.5 e-
WARM_UP_CHARGE = 0.5

# (sampling slot, pair, charge). Slots 0 and 1 warm up each pair once; their reads are
# not judged, because a pair's first sample after the supply ramp starts from other plate
# levels than every later one.
SCHEDULE = [(0, "a", WARM_UP_CHARGE), (1, "b", WARM_UP_CHARGE),
            (2, "a", CHARGES[0]), (3, "b", CHARGES[0]),
            (4, "a", CHARGES[1]), (5, "b", CHARGES[1]),
            (6, "a", 0.0)]
# (read slot, half, charge): a jot sampled in slot s is read in slot s + 1
READS = [(s + 1, pair, q) for s, pair, q in SCHEDULE[2:6]]

# Trip search on the same latch after the reads: the DDA gates are held at VCM and the
# threshold pins are bisected, one strobe a slot, so the strobe interval stays 1 us. The
# first step, with the pins equal, centres the bisection on the preamp's own offset.
SEARCH_FIRST_SLOT = 7
SEARCH_STEPS = 6
SEARCH_RANGE = 2e-3              # THP - THN within 2 mV of the centre
THRESHOLD_GAIN = 7.5             # preamp output per THP - THN at tt, for the centre only
# The latch's trip moves by up to 0.4 mV with its last decision (latch_memory bench), so
# decisions that close to the trip may contradict each other.
TRIP_TOLERANCE = 0.5e-3
AGREEMENT_MARGIN = 1e-3          # a read this far from the trip must be decided by its side



def strobe_time(slot):
    return phases.strobe(phases.slot_start(slot, FIRST))


def sample_ends(read_slot):
    """End of SR and of SS of the jot that is read in read_slot."""
    return phases.sample_ends(phases.slot_start(read_slot - 1, FIRST))


def phase_spans():
    spans = phases.pulses([(slot, pair) for slot, pair, _ in SCHEDULE], FIRST)
    search_start = phases.slot_start(SEARCH_FIRST_SLOT, FIRST)
    search_stop = phases.slot_start(SEARCH_FIRST_SLOT + SEARCH_STEPS, FIRST)
    # CTIA in reset and DDA gates on VCM for the whole search
    spans["rst"].append((search_start, search_stop))
    spans["qrst"].append((search_start, search_stop))
    for step in range(SEARCH_STEPS):
        t = strobe_time(SEARCH_FIRST_SLOT + step)
        spans["latch"].append((t, t + 2 * phases.CYCLE))
    return spans


def deck(vdd, jot):
    lines = channel.blocks("threshold", "threshold sample", channel.generation_pwl(SCHEDULE), jot=jot)
    lines += channel.phase_sources(phase_spans(), vdd)

    stop = phases.slot_start(SEARCH_FIRST_SLOT + SEARCH_STEPS, FIRST)
    control = [".control",
               "save v(vo) v(qp) v(qn) v(ap) v(an) v(cmp) v(col)"]
    for step in range(SEARCH_STEPS):
        control.append(f"stop when time = {phases.slot_start(SEARCH_FIRST_SLOT + step, FIRST):.6g}")
    control.append(f"tran 1n {stop:.6g} 0 4n")

    # bisection of THP - THN, one decision a slot
    for step in range(SEARCH_STEPS):
        if step == 1:
            t_strobe = strobe_time(SEARCH_FIRST_SLOT)
            control += [f"meas tran ap_0 find v(ap) at={t_strobe - 2e-9:.6g}",
                        f"meas tran an_0 find v(an) at={t_strobe - 2e-9:.6g}",
                        f"let centre = (ap_0 - an_0) / {THRESHOLD_GAIN}",
                        f"let low = centre - {SEARCH_RANGE}", f"let high = centre + {SEARCH_RANGE}"]
        elif step > 1:
            t_read = phases.slot_start(SEARCH_FIRST_SLOT + step, FIRST) - 5e-9
            control += [f"meas tran sc_{step - 1} find v(cmp) at={t_read:.6g}",
                        f"if sc_{step - 1} > {vdd / 2}", f"  let low = sd_{step - 1}", "else",
                        f"  let high = sd_{step - 1}", "end"]
        middle = "0" if step == 0 else "(low + high) / 2"
        control += [f"let sd_{step} = {middle}",
                    f"alter vthp dc = {channel.VCM} + sd_{step} / 2",
                    f"alter vthn dc = {channel.VCM} - sd_{step} / 2",
                    "resume"]
    control += ["let dap = v(ap) - v(an)", "let dqp = v(qp) - v(qn)"]
    for step in range(SEARCH_STEPS):
        t_strobe = strobe_time(SEARCH_FIRST_SLOT + step)
        control += [f"meas tran sy_{step} find dap at={t_strobe - 2e-9:.6g}",
                    f"meas tran sc_{step} find v(cmp) at={t_strobe + 45e-9:.6g}"]
    for slot, _, _ in READS:
        t_strobe = strobe_time(slot)
        t_sr, t_ss = sample_ends(slot)
        control += [f"meas tran y_{slot} find dap at={t_strobe - 2e-9:.6g}",
                    f"meas tran q_{slot} find dqp at={t_strobe - 2e-9:.6g}",
                    f"meas tran vr_{slot} find v(vo) at={t_sr - 2e-9:.6g}",
                    f"meas tran vs_{slot} find v(vo) at={t_ss - 2e-9:.6g}",
                    f"meas tran c_{slot} find v(cmp) at={t_strobe + 45e-9:.6g}"]
    t_col = sample_ends(READS[0][0])[0]
    control += [f"meas tran col_reset find v(col) at={t_col - 2e-9:.6g}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


class BenchError(RuntimeError):
    pass


def sample(work, vdd, jot=ROOT / "bench/jot.spice"):
    """Trip, transfer and threshold of both halves from one transient."""
    v = kit.values(kit.run(deck(vdd, jot), work, "threshold"))
    names = [f"{p}_{slot}" for slot, _, _ in READS for p in ("y", "q", "vr", "vs", "c")]
    names += [f"{p}_{step}" for step in range(SEARCH_STEPS) for p in ("sy", "sc")]
    missing = [n for n in names + ["col_reset"] if n not in v]
    if missing:
        raise BenchError(f"measures missing from the log: {missing[:5]}")

    # latch trip at the preamp output, from the search decisions
    levels = [v[f"sy_{step}"] for step in range(SEARCH_STEPS)]
    bits = [1 if v[f"sc_{step}"] > vdd / 2 else 0 for step in range(SEARCH_STEPS)]
    trip = measure.trip_from_decisions(levels, bits, TRIP_TOLERANCE)

    # each judged read must fall on the side of the trip that its decision says
    disagree = [slot for slot, _, _ in READS
                if abs(v[f"y_{slot}"] - trip) > AGREEMENT_MARGIN
                and (v[f"c_{slot}"] > vdd / 2) != (v[f"y_{slot}"] > trip)]
    if disagree:
        raise BenchError(f"decisions of slots {disagree} disagree with the trip level")

    halves, k_cds, gain_vo, zero = {}, [], [], []
    for half in ("a", "b"):
        (s_low, _, q_low), (s_high, _, q_high) = [r for r in READS if r[1] == half]
        try:
            halves[half] = measure.threshold_from_two(q_low, v[f"y_{s_low}"], q_high, v[f"y_{s_high}"], trip)
        except measure.MeasureError as error:
            raise BenchError(f"half {half}: {error}") from error
        signal_low = v[f"vs_{s_low}"] - v[f"vr_{s_low}"]
        signal_high = v[f"vs_{s_high}"] - v[f"vr_{s_high}"]
        k_cds.append((v[f"q_{s_high}"] - v[f"q_{s_low}"]) / (signal_high - signal_low))
        slope = (signal_high - signal_low) / (q_high - q_low)
        gain_vo.append(slope)
        zero.append(signal_low - q_low * slope)
    return {"trip": trip, "k_cds": sum(k_cds) / 2, "vo_per_e": sum(gain_vo) / 2,
            "offset_vo": sum(zero) / 2, "col_reset": v["col_reset"], "halves": halves,
            "retries": int(v.get("timestep_retries", 0))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jot", type=Path, default=ROOT / "bench/jot.spice", help="jot model to include")
    args = parser.parse_args()
    work = Path(channel.env("threshold", "SIGNOFF_DIR"))
    seed = int(channel.env("threshold", "SIGNOFF_SEED") or 0)   # empty in a run without mismatch
    vdd = float(channel.env("threshold", "SIGNOFF_VDD"))
    try:
        result = sample(work, vdd, args.jot.resolve())
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"threshold: {error}")
    halves = result["halves"]
    chosen = "a" if seed % 2 == 0 else "b"

    print(f"latch_trip_mv = {result['trip'] * 1e3:.4f}")
    print(f"k_cds = {result['k_cds']:.4f}")
    print(f"vo_per_e_mv = {result['vo_per_e'] * 1e3:.4f}")
    print(f"offset_vo_mv = {result['offset_vo'] * 1e3:.4f}")
    print(f"col_reset_v = {result['col_reset']:.4f}")
    print(f"threshold_a_e = {halves['a']:.4f}")
    print(f"threshold_b_e = {halves['b']:.4f}")
    print(f"split_e = {halves['a'] - halves['b']:.4f}")
    print(f"half = {0 if chosen == 'a' else 1}")
    print(f"threshold_e = {halves[chosen]:.4f}")
    print(f"timestep_retries = {result['retries']}")


if __name__ == "__main__":
    main()

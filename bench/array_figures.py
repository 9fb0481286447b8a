#!/usr/bin/env python3
"""What one macro asks of the array's shared references and supply, in one slot."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import channel, kit, phases  # noqa: E402
from drusk.channel import FIRST  # noqa: E402

# (sampling slot, pair, charge in electrons). Slots 0 and 1 warm up both pairs. Slot 2 is the
# quiet slot whose reference charge is measured and whose VS - VR is the no-charge level of
# pair a; slot 3 gives the gain, and VDDA steps during slot 4's CDS interval.
SCHEDULE = [(0, "a", 0.0), (1, "b", 0.0), (2, "a", 0.0), (3, "b", 1.0), (4, "a", 0.0)]
QUIET, SCALE, STEPPED = 2, 3, 4
STEP = 10e-3                      # VDDA step, volts
STEP_CYCLE = 12                   # within SS, between the R and S samples
PINS = {"vcm": "vvcm", "thp": "vthp", "thn": "vthn"}


def sample_times(slot):
    return tuple(t - 2e-9 for t in phases.sample_ends(phases.slot_start(slot, FIRST)))


def deck(vdd):
    step_time = phases.slot_start(STEPPED, FIRST) + STEP_CYCLE * phases.CYCLE
    lines = channel.blocks("array", "array figures", channel.generation_pwl(SCHEDULE),
                           vdda_step=(step_time, STEP))
    lines += channel.phase_sources(phases.pulses([(s, p) for s, p, _ in SCHEDULE], FIRST), vdd)
    stop = sample_times(STEPPED)[1] + 10e-9
    t0, t1 = phases.slot_start(QUIET, FIRST), phases.slot_start(QUIET + 1, FIRST)
    control = [".control", "save v(vo) " + " ".join(f"i({source})" for source in PINS.values()),
               f"tran 1n {stop:.6g} 0 2n"]
    # current that the macro draws from each pin, positive into the macro
    for pin, source in PINS.items():
        control += [f"let i_{pin} = -i({source})", f"let a_{pin} = abs(i_{pin})",
                    f"meas tran q_{pin} integ i_{pin} from={t0:.6g} to={t1:.6g}",
                    f"meas tran qa_{pin} integ a_{pin} from={t0:.6g} to={t1:.6g}",
                    f"meas tran ip_{pin} max a_{pin} from={t0:.6g} to={t1:.6g}"]
        for cycle in range(phases.SLOT_CYCLES):
            start = t0 + cycle * phases.CYCLE
            control.append(f"meas tran qc_{pin}_{cycle} integ i_{pin} from={start:.6g} "
                           f"to={start + phases.CYCLE:.6g}")
    for slot in (QUIET, SCALE, STEPPED):
        t_r, t_s = sample_times(slot)
        control += [f"meas tran vr_{slot} find v(vo) at={t_r:.6g}",
                    f"meas tran vs_{slot} find v(vo) at={t_s:.6g}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def figures(log):
    v = kit.values(log)
    names = [f"{p}_{pin}" for pin in PINS for p in ("q", "qa", "ip")]
    names += [f"qc_{pin}_{c}" for pin in PINS for c in range(phases.SLOT_CYCLES)]
    names += [f"{p}_{slot}" for slot in (QUIET, SCALE, STEPPED) for p in ("vr", "vs")]
    missing = [n for n in names if n not in v]
    if missing:
        raise RuntimeError(f"measures missing from the log: {missing[:5]}")
    signal = {slot: v[f"vs_{slot}"] - v[f"vr_{slot}"] for slot in (QUIET, SCALE, STEPPED)}
    per_electron = signal[SCALE] - signal[QUIET]
    if not 1e-3 < per_electron < 10e-3:
        raise RuntimeError(f"{per_electron * 1e3:.3f} mV at VO for one electron is no CTIA's gain")
    # a supply step that adds to VS - VR reads as charge, so the threshold moves the other way
    shift = -(signal[STEPPED] - signal[QUIET]) / per_electron
    out = {"vo_per_e_mv": per_electron * 1e3, "supply_step_mv": STEP * 1e3,
           "supply_e_per_mv": shift / (STEP * 1e3)}
    for pin in PINS:
        out[f"q_{pin}_fc"] = v[f"q_{pin}"] * 1e15
        out[f"qabs_{pin}_fc"] = v[f"qa_{pin}"] * 1e15
        out[f"ipeak_{pin}_ua"] = v[f"ip_{pin}"] * 1e6
        # the largest charge of one clock cycle, which a shared buffer must deliver in it
        cycles = [v[f"qc_{pin}_{c}"] for c in range(phases.SLOT_CYCLES)]
        largest = max(range(phases.SLOT_CYCLES), key=lambda c: abs(cycles[c]))
        out[f"qcycle_{pin}_fc"] = cycles[largest] * 1e15
        out[f"qcycle_{pin}_at"] = largest
    return out


def main():
    work = Path(channel.env("array", "SIGNOFF_DIR"))
    vdd = float(channel.env("array", "SIGNOFF_VDD"))
    try:
        out = figures(kit.run(deck(vdd), work, "array"))
    except RuntimeError as error:
        sys.exit(f"array: {error}")
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

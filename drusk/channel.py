"""Deck pieces shared by the benches that drive the analog blocks with bench phases."""
import os
import sys
from pathlib import Path

from drusk import netlist, phases

ROOT = Path(__file__).resolve().parents[1]

VCM = 0.40
THRESHOLD_PINS = 5.56e-3         # THP - THN, set once at tt
RAMP = 0.5e-6                    # supply ramp from zero
FIRST = 1.0e-6                   # start of slot 0; the bias settles before the judged slots


def env(bench, name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def blocks(bench, title, generation="0", vdda_step=None, jot=ROOT / "bench/jot.spice",
           pd=None, ramp=True):
    """The five blocks, the jot and the bench's sources, ahead of the phase sources.

    The supply ramps up from zero, because the operating point of the whole channel at ss
    fails to converge and its transient fallback is not repeatable. A vdda_step of (time,
    volts) moves VDDA alone and puts the jot on a supply of its own, as on the sensor die.
    pd is a source for the PD pin, which takes it through 200 ohm. Without a ramp the
    supplies start at their level, which a channel in power-down at time zero allows.
    """
    cells = env(bench, "SIGNOFF_NETLIST")
    supply = f"PWL(0 0 {RAMP:.6g} {{vdd}})" if ramp else "{vdd}"
    jot_supply = "vdda"
    if vdda_step is not None:
        time, step = vdda_step
        supply = (f"PWL(0 0 {RAMP:.6g} {{vdd}} {time:.6g} {{vdd}} "
                  f"{time + phases.EDGE:.6g} {{vdd + {step:.6g}}})")
        jot_supply = "vpix"
    lines = [f"* {title}",
             f".include {env(bench, 'SIGNOFF_HEADER')}",
             f".include {cells}",
             *netlist.missing_includes(cells),
             f".include {jot}",
             f"Vdda sa 0 {supply}", "Rdda sa vdda 2", "Cdda vdda 0 100p"]
    if jot_supply != "vdda":
        lines += [f"Vpix spix 0 PWL(0 0 {RAMP:.6g} {{vdd}})", "Rpix spix vpix 2", "Cpix vpix 0 100p"]
    pd_lines = ["Vpd pd 0 0"] if pd is None else [f"Vpd pd_s 0 {pd}", "Rpd pd_s pd 200"]
    return lines + [
        f"Vvcm vcmi 0 {VCM}", "Rvcm vcmi vcm 100",
        f"Vthp thpi 0 {VCM + THRESHOLD_PINS / 2}", "Rthp thpi thp 1k",
        f"Vthn thni 0 {VCM - THRESHOLD_PINS / 2}", "Rthn thni thn 1k",
        *pd_lines,
        f"Vgen gen 0 {generation}",
        f"Xjot {jot_supply} 0 jrst jtx col gen jot",
        "Cjrst jrst 0 1p", "Cjtx jtx 0 1p",            # one cluster's gate lines
        "Xbias vdda 0 pd col nb pb rst drusk_bias",
        "Xctia vdda 0 pd nb pb vcm col rst vo drusk_ctia",
        "Xcds vdda 0 pd vcm vo qp qn sra ssa rda srb ssb rdb qrst drusk_cds",
        "Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda",
        "Xlatch vdda 0 pd latch ap an cmp drusk_latch",
        "Ccmp cmp 0 5f",
        # routes between the blocks, as in the top level
        "XCvo vo 0 cparasitic c=50f", "XCqp qp 0 cparasitic c=30f", "XCqn qn 0 cparasitic c=30f",
        "XCap ap 0 cparasitic c=10f", "XCan an 0 cparasitic c=10f",
        "XCnb nb 0 cparasitic c=100f", "XCpb pb 0 cparasitic c=100f"]


def generation_pwl(schedule, first=FIRST):
    """Cumulative electrons of a schedule of (slot, pair, charge) from a first slot at first."""
    return arrivals([(phases.slot_start(slot, first), charge) for slot, _, charge in schedule])


def arrivals(jots):
    """Cumulative electrons of jots given as (slot start, charge): each jot's charge arrives
    from cycle 14 before to cycle 4 of its slot."""
    points = [(0.0, 0.0)]
    total = 0.0
    for t0, charge in sorted(jots):
        start, stop = t0 - 300e-9, t0 + 200e-9
        if charge:
            points += [(max(start, points[-1][0] + 1e-9), total), (stop, total + charge)]
            total += charge
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def phase_sources(spans, vdd):
    """Each phase from the bench through the sequencer's output impedance; the jot, CTIA and
    DDA gates are held in reset while the supply comes up."""
    lines = []
    for name, sig in spans.items():
        if name in ("jrst", "rst", "qrst"):
            sig = sig + [(0.0, FIRST)]
        source = phases.pwl(phases.merge(sig), vdd) if sig else "0"
        lines += [f"V{name} {name}_s 0 {source}", f"R{name} {name}_s {name} 1k"]
    return lines

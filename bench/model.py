#!/usr/bin/env python3
"""Channel model from block simulations at one corner, against the channel's own threshold."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from drusk import channel, kit, measure, model  # noqa: E402
from drusk.channel import THRESHOLD_PINS  # noqa: E402
import noise  # noqa: E402
import offset_terms  # noqa: E402
import threshold  # noqa: E402

TRIP_RANGE = 20e-3               # latch input search span, either side of zero
TRIP_STEPS = 14                  # 2.4 uV left


def env(name):
    return channel.env("model", name)


def latch_trip_deck(common_mode):
    """StrongARM alone behind the preamp's output impedance, bisected one strobe a step."""
    return "\n".join([
        "* latch trip", *noise.head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0",
        *noise.latch_inputs(common_mode, 0.0),
        "Vls ls 0 PULSE(0 {vdd} 4n 1n 1n 45n 100n)",
        "Rls ls latch 1k", "Clatch latch 0 20f",
        "Xlatch vdda 0 pd latch ap an cmp drusk_latch",
        "Ccmp cmp 0 5f",
        ".control",
        f"let low = {-TRIP_RANGE}", f"let high = {TRIP_RANGE}",
        f"repeat {TRIP_STEPS}",
        "  let middle = (low + high) / 2",
        "  alter vin dc = middle",
        "  tran 20p 45n",
        "  meas tran decision find v(cmp) at=44n",
        "  meas tran supply find v(vdda) at=44n",
        "  if decision gt (supply / 2)",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  destroy all",
        "end",
        "let latch_trip = (low + high) / 2",
        "print latch_trip",
        ".endc", ".end", ""])


def build(work, vdd, temp_c):
    """Every block figure of the model at this corner and sample."""
    chain = noise.estimate(work, temp_c)
    idle = noise.simulate(work, "read_idle", noise.read_deck(pins=0.0), ("ap_dc", "an_dc"))
    preamp_offset = idle["ap_dc"] - idle["an_dc"]
    threshold_gain = (preamp_offset - chain["read_out"]) / THRESHOLD_PINS
    latch = noise.simulate(work, "latch_trip", latch_trip_deck(chain["common_mode"]),
                           ("latch_trip",))
    terms = offset_terms.terms(work, vdd, ctia_gain=chain["gain_cs"])
    return model.Channel(
        column_gain=chain["col_per_e"],
        ctia_gain=chain["gain_cs"],
        read_gain=chain["gain_read"],
        threshold_gain=threshold_gain,
        preamp_offset=preamp_offset,
        latch_trip=latch["latch_trip"],
        offset_terms={name: terms[name] for name in ("kick", "fd_leak", "sink", "summing_node")},
        noise_terms=chain["parts"]), chain["k"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-reference", action="store_true",
                        help="model figures only, without the channel's own threshold")
    args = parser.parse_args()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp_c = float(env("SIGNOFF_TEMP"))

    try:
        built, k = build(work, vdd, temp_c)
        reference = None if args.no_reference else threshold.sample(work, vdd)
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")

    figures = {"column_uv_per_e": built.column_gain * 1e6, "ctia_gain": built.ctia_gain,
               "vo_mv_per_e": built.vo_per_e * 1e3, "cds_k": k,
               "read_gain": built.read_gain, "threshold_gain": built.threshold_gain,
               "preamp_offset_mv": built.preamp_offset * 1e3,
               "latch_trip_mv": built.latch_trip * 1e3,
               "offset_vo_mv": built.offset_vo * 1e3}
    for name, value in built.offset_terms.items():
        figures[f"offset_{name}_mv"] = value * 1e3
    for name, value in built.threshold_parts_e(THRESHOLD_PINS).items():
        figures[f"share_{name}_e"] = value
    figures["pins_mv_per_e"] = (built.pins_for(1.0) - built.pins_for(0.0)) * 1e3
    figures["noise_e"] = built.noise_e()
    figures["model_threshold_e"] = built.threshold_e(THRESHOLD_PINS)
    if reference is not None:
        transistors = sum(reference["halves"].values()) / 2
        figures["transistor_threshold_e"] = transistors
        figures["threshold_error_e"] = abs(figures["model_threshold_e"] - transistors)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()

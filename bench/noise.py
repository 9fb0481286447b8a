#!/usr/bin/env python3
"""Readout-chain noise in electrons, estimated from .noise through the CDS transfer."""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import channel, kit, measure, netlist, phases  # noqa: E402
from drusk.channel import THRESHOLD_PINS, VCM  # noqa: E402

VCM_NOISE = 5e-9              # port limit of the VCM pin, V/rtHz
VCM_IMPEDANCE = 100.0         # port limit of the VCM pin, ohm
CDS_INTERVAL = phases.CDS_INTERVAL
F_START, F_STOP = 1e3, 10e9
ELECTRONS = 10.0              # charge step of the gain measurement
PROBE = 0.5e-3                # latch input difference of the window transient
STROBE_AT = 10e-9


class BenchError(RuntimeError):
    pass


def env(name):
    return channel.env("noise", name)


def simulate(work, name, text, wanted):
    found = kit.values(kit.run(text, work, name))
    missing = [key for key in wanted if key not in found]
    if missing:
        raise BenchError(f"{name}: no figure for {', '.join(missing)} (see {name}.log)")
    return found


def read_spectrum(path):
    """Power density in V^2/Hz from a wrdata file of onoise_spectrum (V/rtHz)."""
    freq, amplitude = kit.spectrum(path)
    return freq, [a ** 2 for a in amplitude]


def head():
    return [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
            *netlist.missing_includes(env('SIGNOFF_NETLIST'))]


def plate(pair, name):
    """A CDS plate node: hierarchical in the schematic, flattened in the extraction."""
    separator = "_" if netlist.is_flat(env("SIGNOFF_NETLIST"), "drusk_cds") else "."
    return f"xcds.x{pair}{separator}{name}"


def column_deck():
    """Jot and bias alone: column-referred gain, the follower's conductance, the sink current."""
    return "\n".join(["* column gain", *head(), f".include {ROOT / 'bench/jot.spice'}",
                      "Vdda vdda 0 {vdd}", "Vpd pd 0 0",
                      "Vrst jrst 0 PULSE(0 {vdd} 100n 1n 1n 100n 10u)",
                      # the operating point of the follower is taken with the reset gate on
                      "Vtx jtx 0 PULSE(0 {vdd} 1.5u 1n 1n 100n 10u)",
                      f"Vgen gen 0 PWL(0 0 0.5u 0 1u {ELECTRONS})",
                      "Xjot vdda 0 jrst jtx col gen jot",
                      "Vsink col col_sink 0",
                      "Xbias vdda 0 pd col_sink nb pb vdda drusk_bias",
                      ".control", "tran 0.5n 2.5u",
                      "meas tran col_before find v(col) at=1.4u",
                      "meas tran col_after find v(col) at=2.4u",
                      "alter vrst dc = 1.2",
                      "op",
                      "let gm_sf = @n.xjot.xmsf.nsg13_lv_nmos[gm]",
                      "let gds_sf = @n.xjot.xmsf.nsg13_lv_nmos[gds]",
                      "let col_dc = v(col)",
                      "let sink_ua = 1e6 * i(vsink)",
                      "print gm_sf gds_sf col_dc sink_ua", ".endc", ".end", ""])


def sampling_deck(r_out, col_source, temp_c):
    """CTIA amplifying into CS of pair A, column source without noise, VCM at its port limit."""
    r_vcm_noise = VCM_NOISE ** 2 / (4 * measure.BOLTZMANN * (temp_c + 273.15))
    return "\n".join([
        "* sampling configuration", *head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
        f"Vcol cols 0 {col_source:.6g} ac 1",
        f"Rcol cols col {r_out:.6g} noisy=0",
        "Ccol col 0 0.5p",
        # VCM: a resistor's open-circuit noise copied onto an ideal source at the port limit
        f"Rvn vn 0 {r_vcm_noise:.6g}", "Evcm vcme 0 vn 0 1", f"Vvcm vcmd vcme {VCM}",
        f"Rvcm vcmd vcm {VCM_IMPEDANCE} noisy=0",
        "Xbias vdda 0 pd col nb pb lo drusk_bias",
        "XCnb nb 0 cparasitic c=100f", "XCpb pb 0 cparasitic c=100f",   # bias routes
        # The sink's gate is held from the reset sample on, so the bias core's noise is the
        # same in both samples. An inductor gives the held gate its tracked level at DC only,
        # because a resistor lets the gate leakage (0.2 nA at ff) pull it away.
        "Lhold xbias.ng xbias.ncol 1e12",
        "Xctia vdda 0 pd nb pb vcm col lo vo drusk_ctia",
        "Xcds vdda 0 pd vcm vo qp qn lo hi lo lo lo lo hi drusk_cds",
        # The summing node's charge and VP's level were set by the last reset, so inductors
        # close the loop and hold VP at DC only. The plates behind open switches are held at
        # VCM far below the band.
        "Ldc vo xctia.sum 1e12", "Lvp xctia.vp vcm 1e12",
        *[f"Rh{pair}{name} {plate(pair, name)} vcm 1e9 noisy=0"
          for pair in "ab" for name in ("ar", "br", "as", "bs") if (pair, name) not in
          (("a", "as"), ("a", "bs"))],
        ".control",
        "op",
        "let vo_dc = v(vo)",
        "print vo_dc",
        "ac lin 1 100k 100k",
        f"let gain_cs = abs(v({plate('a', 'as')}, {plate('a', 'bs')}))",
        "print gain_cs",
        f"noise v({plate('a', 'as')}, {plate('a', 'bs')}) Vcol dec 40 {F_START:g} {F_STOP:g}",
        "setplot noise1",
        "wrdata sampling_noise.txt onoise_spectrum",
        ".endc", ".end", ""])


def read_deck(pins=THRESHOLD_PINS):
    """A CDS pair on the DDA: a differential source at the VO-side plates, 3 pF to each gate."""
    half = pins / 2
    return "\n".join([
        "* read configuration", *head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0",
        "Vin vin 0 0 ac 1",
        "Exp xp 0 vin 0 0.5", "Exn xn 0 vin 0 -0.5",
        f"Vxp ap_src xp {VCM}", f"Vxn an_src xn {VCM}",
        "XCp ap_src qp cap_cmim w=44.72u l=44.72u",
        "XCn an_src qn cap_cmim w=44.72u l=44.72u",
        # The gate reset leaves the gates at VCM. Inductors hold them there at DC only,
        # because the signal pair's gate current (about 50 pA at tt) would lift a
        # resistor-held gate far from VCM and starve the pair.
        f"Vref vcmr 0 {VCM}", "Lgp qp vcmr 1e12", "Lgn qn vcmr 1e12",
        f"Vthp thpi 0 {VCM + half}", "Rthp thpi thp 1k",
        f"Vthn thni 0 {VCM - half}", "Rthn thni thn 1k",
        "Vcol col 0 0.45",
        "Xbias vdda 0 pd col nb pb vdda drusk_bias",
        "Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda",
        # the latch's input gates; its own noise comes from the latch decks
        "XCap ap 0 cparasitic c=10f", "XCan an 0 cparasitic c=10f",
        "XCwp ap 0 cparasitic c=10f", "XCwn an 0 cparasitic c=10f",     # route to the latch
        "XCnb nb 0 cparasitic c=100f", "XCpb pb 0 cparasitic c=100f",   # bias routes
        ".control",
        "op",
        "let ap_dc = v(ap)",
        "let an_dc = v(an)",
        "print ap_dc an_dc",
        "ac lin 1 10k 10k",
        "let gain_read = abs(v(ap, an))",
        "let k_read = abs(v(qp, qn))",
        "let c_plate = abs(i(vxp)) / (2 * pi * 1e4 * abs(v(ap_src) - v(qp)))",
        "print gain_read k_read c_plate",
        f"noise v(ap, an) Vin dec 40 {F_START:g} {F_STOP:g}",
        "setplot noise1",
        "wrdata read_noise.txt onoise_spectrum",
        ".endc", ".end", ""])


# StrongARM noise. ngspice has no periodic noise, so the latch is taken in its integration
# phase: the tail is on and OA and OB are held at VSS, their level when the strobe starts,
# so the input pair's current reaches them through the cross-coupled PMOS and nothing
# regenerates. The density of that current is weighted by the transfer of an integration
# over the window T, sinc^2(pi f T), and referred to the input by the pair's low-frequency
# transconductance, because the input is held for the whole strobe. T runs from the
# strobe (CKB at half supply) to the moment the OA and OB common mode reaches the NMOS
# threshold and regeneration starts. A transient of one strobe with a small input gives T.

def latch_inputs(common_mode, difference):
    """AP and AN from the preamp's output impedance (about 270 kOhm with 96 fF), noiseless."""
    return [f"Vcm cm 0 {common_mode:.6g}",
            f"Vin in 0 {difference:.6g} ac 1",
            "Ep sp cm in 0 0.5", "En sn cm in 0 -0.5",
            "Rsp sp ap 270k noisy=0", "Rsn sn an 270k noisy=0",
            "Csp ap cm 96f", "Csn an cm 96f",
            "XCwp ap 0 cparasitic c=10f", "XCwn an 0 cparasitic c=10f"]


def latch_window_deck(common_mode):
    return "\n".join([
        "* latch integration window", *head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0",
        *latch_inputs(common_mode, PROBE),
        f"Vls ls 0 PULSE(0 {{vdd}} {STROBE_AT:g} 1n 1n 45n 100n)",
        "Rls ls latch 1k", "Clatch latch 0 20f",
        "Xlatch vdda 0 pd latch ap an cmp drusk_latch",
        "Ccmp cmp 0 5f",
        ".control",
        "op",
        "let vth_regen = @n.xlatch.xmna.nsg13_lv_nmos[vth]",
        "print vth_regen",
        'set regen_level = "$&vth_regen"',
        f"tran 10p {STROBE_AT + 30e-9:g}",
        "let out_cm = 0.5 * (v(xlatch.oa) + v(xlatch.ob))",
        "let strobe_level = v(xlatch.ckb) / v(vdda)",
        "meas tran strobe_t when strobe_level=0.5 fall=1",
        "meas tran regen_t when out_cm=$regen_level rise=1",
        "let window_ns = 1e9 * (regen_t - strobe_t)",
        "print window_ns",
        ".endc", ".end", ""])


def latch_noise_deck(common_mode, window):
    return "\n".join([
        "* latch integration phase", *head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0", "Vlatch latch 0 {vdd}",
        *latch_inputs(common_mode, 0.0),
        "Xlatch vdda 0 pd latch ap an cmp drusk_latch",
        "Ccmp cmp 0 5f",
        "Rha xlatch.oa 0 1k noisy=0", "Rhb xlatch.ob 0 1k noisy=0",
        ".control",
        "op",
        "ac lin 1 10k 10k",
        "let gain_latch = abs(v(xlatch.oa, xlatch.ob))",
        "print gain_latch",
        'set latch_gain = "$&gain_latch"',
        f"noise v(xlatch.oa, xlatch.ob) Vin dec 40 {F_START:g} {F_STOP:g}",
        "setplot noise1",
        f"let x = pi * frequency * {window:.6g}",
        "let weighted = onoise_spectrum * onoise_spectrum * (sin(x) / x) * (sin(x) / x)",
        "let accumulated = integ(weighted)",
        "let latch_in_uv = 1e6 * sqrt(accumulated[length(accumulated) - 1]) / $latch_gain",
        "print latch_in_uv",
        ".endc", ".end", ""])


def estimate(work, temp_c):
    """Gains and noise variances at VS - VR of the column, sampling and read configurations."""
    kt = measure.BOLTZMANN * (temp_c + 273.15)

    col = simulate(work, "column", column_deck(),
                   ("col_before", "col_after", "gm_sf", "gds_sf", "col_dc", "sink_ua"))
    col_per_e = (col["col_before"] - col["col_after"]) / ELECTRONS
    if col_per_e <= 0:
        raise BenchError(f"column does not fall with charge ({col_per_e:.3g} V/e-)")
    if col["sink_ua"] <= 0:
        raise BenchError(f"column sink carries no current ({col['sink_ua']:.3g} uA)")
    r_out = 1.0 / (col["gm_sf"] + col["gds_sf"])
    col_source = col["col_dc"] + col["sink_ua"] * 1e-6 * r_out

    sampling = simulate(work, "sampling", sampling_deck(r_out, col_source, temp_c), ("gain_cs",))
    vo_per_e = col_per_e * sampling["gain_cs"]
    freq, density = read_spectrum(work / "sampling_noise.txt")
    sampled = measure.cds_variance(freq, density, CDS_INTERVAL)

    # DDA noise at the strobe, and the gate reset's kT/C left on the gates once RD closes,
    # both referred to VS - VR through the read transfer
    read = simulate(work, "read", read_deck(),
                    ("ap_dc", "an_dc", "gain_read", "k_read", "c_plate"))
    freq, density = read_spectrum(work / "read_noise.txt")
    read_in = measure.integrate(freq, density) / read["gain_read"] ** 2
    k = read["k_read"]
    if not 0 < k < 1 or read["c_plate"] <= 0:
        raise BenchError(f"read transfer out of range (k {k:.3g}, C {read['c_plate']:.3g} F)")
    gate_reset = 2 * kt * (1 - k) / (k * read["c_plate"])

    common_mode = 0.5 * (read["ap_dc"] + read["an_dc"])
    window = simulate(work, "latch_window", latch_window_deck(common_mode),
                      ("window_ns",))
    if window["window_ns"] <= 0:
        raise BenchError(f"latch window not positive ({window['window_ns']:.3g} ns)")
    latch = simulate(work, "latch", latch_noise_deck(common_mode, window["window_ns"] * 1e-9),
                     ("latch_in_uv",))
    latch_in = (latch["latch_in_uv"] * 1e-6 / read["gain_read"]) ** 2

    parts = {"sampled": sampled, "read": read_in, "gate_reset": gate_reset, "latch": latch_in}
    return {"col_per_e": col_per_e, "gain_cs": sampling["gain_cs"], "vo_per_e": vo_per_e,
            "sink_ua": col["sink_ua"], "gain_read": read["gain_read"],
            "read_out": read["ap_dc"] - read["an_dc"], "k": k, "common_mode": common_mode,
            "window_ns": window["window_ns"], "latch_in_uv": latch["latch_in_uv"],
            "parts": parts}


def figures(chain):
    out = {"cds_interval_ns": (CDS_INTERVAL * 1e9, 0),
           "col_uv_per_e": (chain["col_per_e"] * 1e6, 2),
           "vo_mv_per_e": (chain["vo_per_e"] * 1e3, 4),
           "sink_ua": (chain["sink_ua"], 3), "gain_read": (chain["gain_read"], 2),
           "latch_window_ns": (chain["window_ns"], 3),
           "latch_in_uv": (chain["latch_in_uv"], 1)}
    parts = chain["parts"]
    for name, variance in parts.items():
        out[f"{name}_uv"] = (math.sqrt(variance) * 1e6, 2)
    for name, variance in parts.items():
        out[f"noise_{name}_e"] = (math.sqrt(variance) / chain["vo_per_e"], 4)
    out["noise_e"] = (math.sqrt(sum(parts.values())) / chain["vo_per_e"], 4)
    return out


def main():
    work = Path(env("SIGNOFF_DIR"))
    temp_c = float(env("SIGNOFF_TEMP"))
    try:
        result = figures(estimate(work, temp_c))
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
    for name, (value, digits) in result.items():
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    main()

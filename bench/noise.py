#!/usr/bin/env python3
"""Readout-chain noise in electrons, estimated from .noise through the CDS transfer.

ngspice has no periodic noise analysis, so each clocked configuration is held static:
the sampling configuration (CTIA amplifying into CS) and the read configuration (a CDS
pair on the DDA). The jot is replaced by its small-signal column source without noise.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from drusk import measure  # noqa: E402

VCM = 0.40
THRESHOLD_PINS = 6.5e-3
VCM_NOISE = 5e-9              # port limit of the VCM pin, V/rtHz
VCM_IMPEDANCE = 100.0         # port limit of the VCM pin, ohm
CDS_INTERVAL = 450e-9         # end of SR (cycle 8) to end of SS (cycle 17)
F_START, F_STOP = 1e3, 10e9
ELECTRONS = 10.0              # charge step of the gain measurement


def env(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"noise: {name} is not set; run this bench through signoff")
    return value


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {osdi / n}\n" for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if line.lstrip().lower().startswith("error")
           or re.search(r"meas.*failed|aborted", line, re.I)]
    if run.returncode != 0 or bad:
        sys.exit(f"noise: ngspice failed in {name}: " + "; ".join(bad[:3]))
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def read_spectrum(path):
    freq, density = [], []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) < 2:
            continue
        freq.append(float(parts[0]))
        density.append(float(parts[1]) ** 2)      # onoise_spectrum is in V/rtHz
    if len(freq) < 10:
        raise measure.MeasureError(f"noise: spectrum {path} has {len(freq)} points")
    return freq, density


def head():
    return [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]


def column_deck():
    """Jot and bias alone: column-referred gain and the follower's output conductance."""
    return "\n".join(["* column gain", *head(), f".include {ROOT / 'bench/jot.spice'}",
                      "Vdda vdda 0 {vdd}", "Vpd pd 0 0",
                      "Vrst jrst 0 PULSE(0 {vdd} 100n 1n 1n 100n 10u)",
                      # the operating point of the follower is taken with the reset gate on
                      "Vtx jtx 0 PULSE(0 {vdd} 1.5u 1n 1n 100n 10u)",
                      f"Vgen gen 0 PWL(0 0 0.5u 0 1u {ELECTRONS})",
                      "Xjot vdda 0 jrst jtx col gen jot",
                      "Xbias vdda 0 pd col nb pb vdda drusk_bias",
                      ".control", "tran 0.5n 2.5u",
                      "meas tran col_before find v(col) at=1.4u",
                      "meas tran col_after find v(col) at=2.4u",
                      "alter vrst dc = 1.2",
                      "op",
                      "let gm_sf = @n.xjot.xmsf.nsg13_lv_nmos[gm]",
                      "let gds_sf = @n.xjot.xmsf.nsg13_lv_nmos[gds]",
                      "let col_dc = v(col)",
                      "print gm_sf gds_sf col_dc", ".endc", ".end", ""])


def sampling_deck(r_out, col_dc, temp_c):
    """CTIA amplifying into CS of pair A, column source without noise, VCM at its port limit."""
    r_vcm_noise = VCM_NOISE ** 2 / (4 * measure.BOLTZMANN * (temp_c + 273.15))
    return "\n".join([
        "* sampling configuration", *head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
        f"Vcol cols 0 {col_dc + 5e-6 * r_out:.6g} ac 1",
        f"Rcol cols col {r_out:.6g} noisy=0",
        "Ccol col 0 0.5p",
        # VCM: a resistor's open-circuit noise copied onto an ideal source at the port limit
        f"Rvn vn 0 {r_vcm_noise:.6g}", f"Evcm vcme 0 vn 0 1", f"Vvcm vcmd vcme {VCM}",
        f"Rvcm vcmd vcm {VCM_IMPEDANCE} noisy=0",
        "Xbias vdda 0 pd col nb pb lo drusk_bias",
        "Rhng xbias.ng nb 1e9 noisy=0",
        "Xctia vdda 0 pd nb pb vcm col lo vo drusk_ctia",
        "Xcds vdda 0 pd vcm vo qp qn lo hi lo lo lo lo hi drusk_cds",
        # The summing node's charge was set by the last reset, so an inductor closes the loop
        # at DC only. The plates behind open switches are held at VCM far below the band.
        "Ldc vo xctia.sum 1e12",
        *[f"Rh{pair}{plate} xcds.x{pair}.{plate} vcm 1e9 noisy=0"
          for pair in "ab" for plate in ("ar", "br", "as", "bs") if (pair, plate) not in
          (("a", "as"), ("a", "bs"))],
        ".control",
        "op",
        "let vo_dc = v(vo)",
        "print vo_dc",
        "ac lin 1 100k 100k",
        "let gain_cs = abs(v(xcds.xa.as, xcds.xa.bs))",
        "print gain_cs",
        f"noise v(xcds.xa.as, xcds.xa.bs) Vcol dec 40 {F_START:g} {F_STOP:g}",
        "setplot noise1",
        "wrdata sampling_noise.txt onoise_spectrum",
        ".endc", ".end", ""])


def read_deck(temp_c):
    """A CDS pair on the DDA: a differential source at the VO-side plates, 3 pF to each gate."""
    half = THRESHOLD_PINS / 2
    return "\n".join([
        "* read configuration", *head(),
        "Vdda vdda 0 {vdd}", "Vpd pd 0 0",
        f"Vin vin 0 0 ac 1",
        f"Exp xp 0 vin 0 0.5", f"Exn xn 0 vin 0 -0.5",
        f"Vxp ap_src xp {VCM}", f"Vxn an_src xn {VCM}",
        "XCp ap_src qp cap_cmim w=44.72u l=44.72u",
        "XCn an_src qn cap_cmim w=44.72u l=44.72u",
        f"Rgp qp vcmr 1e13 noisy=0", f"Rgn qn vcmr 1e13 noisy=0", f"Vref vcmr 0 {VCM}",
        f"Vthp thpi 0 {VCM + half}", "Rthp thpi thp 1k",
        f"Vthn thni 0 {VCM - half}", "Rthn thni thn 1k",
        "Vcol col 0 0.45",
        "Xbias vdda 0 pd col nb pb vdda drusk_bias",
        "Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda",
        # the latch's input gates; its own noise is not in this configuration
        "XCap ap 0 cparasitic c=10f", "XCan an 0 cparasitic c=10f",
        ".control",
        "op",
        "ac lin 1 10k 10k",
        "let gain_read = abs(v(ap, an))",
        "print gain_read",
        f"noise v(ap, an) Vin dec 40 {F_START:g} {F_STOP:g}",
        "setplot noise1",
        "wrdata read_noise.txt onoise_spectrum",
        ".endc", ".end", ""])


def main():
    work = Path(env("SIGNOFF_DIR"))
    temp_c = float(env("SIGNOFF_TEMP"))
    spiceinit(work)

    col = simulate(work, "column", column_deck())
    col_per_e = (col["col_before"] - col["col_after"]) / ELECTRONS
    if col_per_e <= 0:
        sys.exit(f"noise: column does not fall with charge ({col_per_e:.3g} V/e-)")
    r_out = 1.0 / (col["gm_sf"] + col["gds_sf"])

    sampling = simulate(work, "sampling", sampling_deck(r_out, col["col_dc"], temp_c))
    vo_per_e = col_per_e * sampling["gain_cs"]
    freq, density = read_spectrum(work / "sampling_noise.txt")
    sampled = measure.cds_variance(freq, density, CDS_INTERVAL)

    read = simulate(work, "read", read_deck(temp_c))
    freq, density = read_spectrum(work / "read_noise.txt")
    read_out = measure.integrate(freq, density)
    read_in = read_out / read["gain_read"] ** 2

    total = math.sqrt(sampled + read_in)
    print(f"col_uv_per_e = {col_per_e * 1e6:.2f}")
    print(f"vo_mv_per_e = {vo_per_e * 1e3:.4f}")
    print(f"sampled_uv = {math.sqrt(sampled) * 1e6:.2f}")
    print(f"read_uv = {math.sqrt(read_in) * 1e6:.2f}")
    print(f"noise_sampled_e = {math.sqrt(sampled) / vo_per_e:.4f}")
    print(f"noise_read_e = {math.sqrt(read_in) / vo_per_e:.4f}")
    print(f"noise_e = {total / vo_per_e:.4f}")


if __name__ == "__main__":
    main()

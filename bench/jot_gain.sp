* jot model: floating-diffusion gain per electron and leakage

.include bench/jot.spice

* Two jots on their own columns and sinks; only the first is transferred, so the second
* takes out the reset gate's feedthrough and the leakage from the first one's FD step.
Vdda vdda 0 {vdd}
Vpd pd 0 0
Vrst jrst 0 PULSE(0 {vdd} 0.5u 1n 1n 50n 10u)
Vtx jtx 0 PULSE(0 {vdd} 1.5u 1n 1n 50n 10u)
Vidle idle 0 0
Vgen gen 0 PWL(0 0 0.7u 0 1.2u 10)
Xjot vdda 0 jrst jtx col gen jot
Xref vdda 0 jrst idle colr gen jot
Xbias vdda 0 pd col nb pb vdda drusk_bias
Xbiasr vdda 0 pd colr nbr pbr vdda drusk_bias

.control
tran 0.5n 3u
meas tran fd_before find v(xjot.fd) at=1.45u
meas tran fd_after find v(xjot.fd) at=2.0u
meas tran ref_before find v(xref.fd) at=1.45u
meas tran ref_after find v(xref.fd) at=2.0u
meas tran ref_late find v(xref.fd) at=2.95u
let fd_uv_per_e = ((fd_before - fd_after) - (ref_before - ref_after)) / 10 * 1e6
* 2.6 fF of floating diffusion, falling over the last 0.95 us
let fd_leak_fa = (ref_after - ref_late) * 2.6e-15 / 0.95e-6 * 1e15
print fd_uv_per_e fd_leak_fa
.endc
.end

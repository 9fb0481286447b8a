* drusk_dda and drusk_latch in the read window: power-down, wake-up, settling and decisions

* SUPPLIES AND PINS
Vdda sa 0 {vdd}
Rdda sa vdda 2
Vmd vdda vdda_dda 0
Vml vdda vdda_latch 0
Vpds pds 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Rpd pds pd 1k
Vcol col 0 0.45
Vvcm cm 0 0.40

* THRESHOLD PINS
* Set for 0.5 e- at 2.9 mV/e-, so the decision point is QP - QN = 1.45 mV.
Vthp thps cm 2.9m
Vthn thns cm -2.9m
Rthp thps thp 1k
Rthn thns thn 1k

* CDS NODES
* Slots start at 3, 4, 5 and 6 us. QP - QN is zero while QRST would hold the gates
* (cycles 0 and 1) and then steps to 2.9, 0, 2.9 and 1.35 mV, so CMP reads 1, 0, 1, 0.
Vqp qps cm PWL(0 0 3.1u 0 3.101u 1.45m 4u 1.45m 4.001u 0 5.1u 0 5.101u 1.45m 6u 1.45m 6.001u 0 6.1u 0 6.101u 0.675m)
Vqn qns cm PWL(0 0 3.1u 0 3.101u -1.45m 4u -1.45m 4.001u 0 5.1u 0 5.101u -1.45m 6u -1.45m 6.001u 0 6.1u 0 6.101u -0.675m)
Rqp qps qp 1k
Rqn qns qn 1k
Cqp qp 0 3p
Cqn qn 0 3p

* STROBES
Vls ls 0 PULSE(0 {vdd} 3.9u 1n 1n 99n 1u)
Rls ls latch 1k

* BLOCKS
Xbias vdda 0 pd col nb pb vdda drusk_bias
Xdda vdda_dda 0 pd nb pb qp qn thp thn ap an drusk_dda
Xlatch vdda_latch 0 pd latch ap an cmp drusk_latch
Ccmp cmp 0 5f

.option method=gear reltol=1e-4
.control
save v(ap) v(an) v(cmp) v(pd) i(vmd) i(vml)
tran 0.2n 7.05u
let dap = v(ap) - v(an)
let cmo = 0.5 * (v(ap) + v(an))

* POWER-DOWN
meas tran dda_pd avg i(vmd) from=1u to=2u
meas tran latch_pd avg i(vml) from=1u to=2u
meas tran ap_pd find v(ap) at=1.9u
let dda_pd_na = 1e9 * dda_pd
let latch_pd_na = 1e9 * latch_pd
let dda_pd_out_mv = 1e3 * ap_pd
print dda_pd_na latch_pd_na dda_pd_out_mv

* WAKE-UP
* Last time after PD release that the output common mode is 2 mV away from its value at 2.95 us.
meas tran cm_final find cmo at=2.95u
let early = time lt 2.95u
let far = (abs(cmo - cm_final) gt 2m) * early
meas tran far_last when far=0.5 cross=last
let dda_wake_ns = 1e9 * (far_last - 2u)
print dda_wake_ns

* SETTLING
* The first slot's output 200 ns before the strobe against 10 ns before it.
meas tran out_early find dap at=3.69u
meas tran out_late find dap at=3.89u
let dda_out_mv = 1e3 * out_late
let dda_settle_uv = 1e6 * abs(out_late - out_early)
print dda_out_mv dda_settle_uv

* ACTIVE CURRENT
meas tran dda_on avg i(vmd) from=4u to=5u
meas tran latch_on avg i(vml) from=4u to=5u
let dda_current_ua = 1e6 * dda_on
let latch_current_ua = 1e6 * latch_on
print dda_current_ua latch_current_ua

* KICKBACK
* Last slot, -3 mV at the latch input. The differential part is taken over the first
* 1.5 ns of the strobe, before the latch has decided at any corner.
meas tran cm_before find cmo at=6.899u
meas tran cm_peak max cmo from=6.9u to=6.93u
meas tran d_before find dap at=6.899u
let kick = abs(dap - d_before)
meas tran kick_peak max kick from=6.9u to=6.9015u
let kick_cm_mv = 1e3 * (cm_peak - cm_before)
let kick_diff_mv = 1e3 * kick_peak
print kick_cm_mv kick_diff_mv

* DECISIONS
* CMP 45 ns after each strobe starts.
meas tran c0 find v(cmp) at=3.945u
meas tran c1 find v(cmp) at=4.945u
meas tran c2 find v(cmp) at=5.945u
meas tran c3 find v(cmp) at=6.945u
let half = 0.5 * v(pd)[0]
let bit0 = c0 gt half
let bit1 = c1 gt half
let bit2 = c2 gt half
let bit3 = c3 gt half
let bits_correct = bit0 + (1 - bit1) + bit2 + (1 - bit3)
print bit0 bit1 bit2 bit3 bits_correct
.endc
.end

* drusk_dda gain, bandwidth, gate load and input-referred noise, loaded by the latch

* SUPPLIES AND PINS
Vdda sa 0 {vdd}
Rdda sa vdda 2
Vmeas vdda vdda_dda 0
Vpd pd 0 0
Vcol col 0 0.45
Vvcm cm 0 0.40
Vlatch latch 0 0

* INPUTS
* Source resistors are noiseless so that .noise reports the preamp alone.
Vqp qps cm DC 0 AC 1
Vqn qns cm 0
Rqp qps qp 1k noisy=0
Rqn qns qn 1k noisy=0
Vthp thps cm DC 0 AC 0
Vthn thns cm 0
Rthp thps thp 1k noisy=0
Rthn thns thn 1k noisy=0

* BLOCKS
Xbias vdda 0 pd col nb pb vdda drusk_bias
Xdda vdda_dda 0 pd nb pb qp qn thp thn ap an drusk_dda
Xlatch vdda 0 pd latch ap an cmp drusk_latch
Ccmp cmp 0 5f

.control
save all
op
let dda_cm_v = 0.5 * (v(ap) + v(an))
let dda_current_ua = 1e6 * i(vmeas)
print dda_cm_v dda_current_ua

* SIGNAL PATH
ac dec 20 1k 1g
let gain_curve = vm(ap, an)
let cin_curve = imag(i(vqp)) / (2 * pi * frequency)
meas ac dda_gain find gain_curve at=1k
meas ac cin find cin_curve at=100k
let rel = gain_curve / dda_gain
meas ac bw when rel=0.70710678 fall=1
let dda_cin_pf = -1e12 * cin
let dda_bw_mhz = 1e-6 * bw
print dda_gain dda_cin_pf dda_bw_mhz
set gain_value = "$&dda_gain"

* THRESHOLD PATH
alter vqp ac=0
alter vthp ac=1
ac dec 20 1k 1g
let th_curve = vm(ap, an)
meas ac th_gain find th_curve at=1k
let dda_th_ratio = th_gain / $gain_value
print dda_th_ratio

* NOISE
* Integrated from 1 kHz to 1 GHz at the output and referred to QP - QN by the gain.
alter vthp ac=0
alter vqp ac=1
noise v(ap, an) vqp dec 20 1k 1g 1
let dda_noise_in_uv = 1e6 * onoise_total / $gain_value
print dda_noise_in_uv
setplot previous
let dda_noise_1k_nv = 1e9 * inoise_spectrum[0]
let dda_noise_100k_nv = 1e9 * inoise_spectrum[40]
let dda_noise_1m_nv = 1e9 * inoise_spectrum[60]
print dda_noise_1k_nv dda_noise_100k_nv dda_noise_1m_nv
.endc
.end

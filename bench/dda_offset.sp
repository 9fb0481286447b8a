* drusk_dda input offset, referred to QP - QN

* SUPPLIES AND PINS
Vdda sa 0 {vdd}
Rdda sa vdda 2
Vpd pd 0 0
Vcol col 0 0.45
Vvcm cm 0 0.40
Vlatch latch 0 0

* INPUTS
* Every input at VCM. Any output difference is offset.
Vqp qps cm DC 0 AC 1
Rqp qps qp 1k
Rqn cm qn 1k
Rthp cm thp 1k
Rthn cm thn 1k

* BLOCKS
Xbias vdda 0 pd col nb pb vdda drusk_bias
Xdda vdda 0 pd nb pb qp qn thp thn ap an drusk_dda
Xlatch vdda 0 pd latch ap an cmp drusk_latch

.control
op
let out = v(ap) - v(an)
set out_value = "$&out"
ac lin 1 1k 1k
let gain = real(v(ap) - v(an))
let dda_offset_mv = -1e3 * $out_value / gain
print dda_offset_mv
.endc
.end

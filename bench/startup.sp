* drusk bias start-up after power-down release and after a supply ramp

.param tpd=1u tramp=10u

* SUPPLIES AND PINS
Vsup sup 0 PWL(0 0 {tramp} {vdd})
Rsup sup vdda 10
Vpd pdin 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Rpd pdin pd 1k
Vcol col 0 0.4

* FIRST CASE: POWER-DOWN RELEASE (SUPPLY UP FROM THE START)
Vsup1 sup1 0 {vdd}
Rsup1 sup1 vdda1 10
Xb1 vdda1 0 pd col1 nb1 pb1 vdda1 drusk_bias
Vcol1 col1 0 0.4
Xload1 vdda1 0 nb1 pb1 bias_load

* SECOND CASE: SUPPLY RAMP WITH PD LOW
Xb2 vdda 0 0 col nb2 pb2 vdda drusk_bias
Xload2 vdda 0 nb2 pb2 bias_load

* BIAS LOADS
* Gate area of the mirrors that the macro hangs on NB and PB, and their routes.
.subckt bias_load vdda vss nb pb
XMn1 vss nb vss vss sg13_lv_nmos w=48u l=1u
XMp1 vdda pb vdda vdda sg13_lv_pmos w=200u l=1u
XCnb nb vss cparasitic c=100f
XCpb pb vss cparasitic c=100f
.ends

.option method=gear reltol=1e-4
.control
tran 2n 16u uic
let i1 = -i(vcol1)
let i2 = -i(vcol)
meas tran final1 avg i1 from=14u to=16u
meas tran final2 avg i2 from=14u to=16u
let dev1 = abs(i1/final1 - 1)
let dev2 = abs(i2/final2 - 1)
meas tran tset1 when dev1=0.0005 cross=last
meas tran tset2 when dev2=0.0005 cross=last
let start_pd_us = (tset1 - 1u) * 1e6
let start_ramp_us = (tset2 - 10u) * 1e6
print final1 final2 start_pd_us start_ramp_us
* A bias resting near zero current settles too, on nothing. It has not started within the
* run, so its start-up time is at least the 15 us that the run gives it after the release.
let started = 0
if final1 > 1u
  if final2 > 1u
    let started = 1
  end
end
if started eq 1
  let start_us = max(start_pd_us, start_ramp_us)
else
  echo bias did not start: column sink below 1 uA at the end of the run
  let start_us = 15
end
print start_us
.endc
.end

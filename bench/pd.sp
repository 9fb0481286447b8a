* drusk power-down current with the clock running, sequencer as kit standard cells

.include spice/drusk.spice
.include build/drusk_seq.spice

Vdda sa 0 {vdd}
Rdda sa vdda 2
Cdda vdda 0 100p
Vddd sd 0 {vdd}
Rddd sd vddd 2
Cddd vddd 0 100p

* PD is high from the start, so only leakage and the clock input gate draw current.
Vclk ck 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Rclk ck clk 50
Vpd pdi 0 {vdd}
Rpd pdi pd 200
Vvcm vcmi 0 0.40
Rvcm vcmi vcm 100
Vthp thpi 0 0.40278
Rthp thpi thp 1k
Vthn thni 0 0.39722
Rthn thni thn 1k

* column held near its reset level by the jot array
Vcol col 0 0.45
Xdut vdda vddd 0 col vcm thp thn clk pd jrst jtx dout valid drusk

* one cluster's reset and transfer-gate lines
Cjrst jrst 0 1p
Cjtx jtx 0 1p

.control
save i(vdda) i(vddd) i(vcol)
tran 0.5n 2u
meas tran idda avg i(vdda) from=1u to=2u
meas tran iddd avg i(vddd) from=1u to=2u
meas tran icol avg i(vcol) from=1u to=2u
let analog_ua = -1e6 * idda
let digital_ua = -1e6 * iddd
let col_ua = 1e6 * icol
print analog_ua digital_ua col_ua
let idd_ua = analog_ua + digital_ua + abs(col_ua)
print idd_ua
.endc
.end

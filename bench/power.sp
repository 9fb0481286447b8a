* drusk active power at 1 MS/s, sequencer as kit standard cells

.include spice/drusk.spice
.include build/drusk_seq.spice
.include bench/jot.spice

* SUPPLIES
* Each supply pin sees 2 ohm and 100 pF of the chip's decoupling.
* The jot's pixel supply is the bench's own; the column current that the macro sinks is
* charged to the macro at its supply voltage.
Vdda sa 0 {vdd}
Rdda sa vdda 2
Cdda vdda 0 100p
Vddd sd 0 {vdd}
Rddd sd vddd 2
Cddd vddd 0 100p
Vpix vpix 0 {vdd}

* CLOCK, POWER-DOWN AND REFERENCES
Vclk ck 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Rclk ck clk 50
Vpd pdi 0 PWL(0 {vdd} 0.05u {vdd} 0.051u 0)
Rpd pdi pd 200
Vvcm vcmi 0 0.40
Rvcm vcmi vcm 100
Vthp thpi 0 0.40325
Rthp thpi thp 1k
Vthn thni 0 0.39675
Rthn thni thn 1k

* JOT
* One electron a jot keeps the latch and DOUT toggling.
Xjot vpix 0 jrst jtx col gen jot
Vgen gen 0 PWL(0 0 1.3u 0 1.5u 1 2.3u 1 2.5u 2 3.3u 2 3.5u 3 4.3u 3 4.5u 4)
Vcol colp col 0

Xdut vdda vddd 0 colp vcm thp thn clk pd jrst jtx dout valid drusk
Cdout dout 0 20f
Cvalid valid 0 20f

.control
save i(vdda) i(vddd) i(vcol) v(valid)
tran 0.5n 4.75u
* three whole slots from the second slot after the release; VALID rises at the third
meas tran tvalid when v(valid)=0.6 rise=1
let t1 = tvalid - 1.05u
let t2 = t1 + 3u
meas tran idda avg i(vdda) from=$&t1 to=$&t2
meas tran iddd avg i(vddd) from=$&t1 to=$&t2
meas tran icol avg i(vcol) from=$&t1 to=$&t2
let power_mw = -1e3 * 1.2 * (idda + iddd) + 1e3 * 1.2 * abs(icol)
let analog_uw = -1e6 * 1.2 * idda
let digital_uw = -1e6 * 1.2 * iddd
print analog_uw digital_uw
print power_mw
.endc
.end

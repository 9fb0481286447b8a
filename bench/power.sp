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

* one cluster's reset and transfer-gate lines
Cjrst jrst 0 1p
Cjtx jtx 0 1p

.control
save i(vdda) i(vddd) i(vcol) v(valid) v(sa)

* The maximum step follows tstep. At 5 ns the edges still get the steps that the error
* control asks for, but the quiet part of each cycle is no longer walked in 0.5 ns steps.
tran 5n 4.65u

* WINDOW
* Slots start on a rising clock edge (25 ns + k x 50 ns), and VALID rises just after the
* one that starts the third slot. Slots 1 to 3 follow a slot of settling after the wake-up.
meas tran tvalid when v(valid)=0.6 rise=1
let tslot2 = 25n + 50n * floor((tvalid - 25n) / 50n)
let t1 = tslot2 - 1u
let t2 = t1 + 3u
let tend = time[length(time) - 1]

* CURRENTS
meas tran idda avg i(vdda) from=$&t1 to=$&t2
meas tran iddd avg i(vddd) from=$&t1 to=$&t2
meas tran icol avg i(vcol) from=$&t1 to=$&t2
let vsupply = v(sa)[0]
let analog_uw = -1e6 * vsupply * idda
let digital_uw = -1e6 * vsupply * iddd
let column_uw = 1e6 * vsupply * abs(icol)
print analog_uw digital_uw column_uw
if t2 > tend
  echo the run ends before the third slot does, so no power figure is printed
else
  let power_mw = 1e-3 * (analog_uw + digital_uw + column_uw)
  print power_mw
end
.endc
.end

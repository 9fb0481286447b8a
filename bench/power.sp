* drusk active power at 1 MS/s, sequencer as kit standard cells

.include spice/drusk.spice
.include build/drusk_seq.spice
.include bench/jot.spice

* SUPPLIES
* Each supply pin sees 2 ohm and 100 pF of the chip's decoupling.
* The jot's pixel supply is the bench's own; the column current that the macro sinks is
* charged to the macro at its supply voltage. The supplies ramp up from zero, because the
* operating point of the macro with every block extracted fails to converge (gmin and source
* stepping both fail at tt).
Vdda sa 0 PWL(0 0 100n {vdd})
Rdda sa vdda 2
Cdda vdda 0 100p
Vddd sd 0 PWL(0 0 100n {vdd})
Rddd sd vddd 2
Cddd vddd 0 100p
Vpix vpix 0 PWL(0 0 100n {vdd})

* CLOCK
* A kit inverter on its own supply drives CLK over 100 fF of route, as the chip's clock
* tree would. With a 50 ohm source on the pin, most runs stopped with "timestep too small"
* on a falling clock edge, where the clock-gate AND2 starts to switch.
Vclk cki 0 PULSE({vdd} 0 25n 1n 1n 24n 50n)
Vclks sclk 0 PWL(0 0 100n {vdd})
Xclk clk cki sclk 0 sg13g2_inv_1
Cclk clk 0 100f

* POWER-DOWN AND REFERENCES
* PD falls between two rising clock edges once the supplies are up.
Vpd pdi 0 PWL(0 0 100n {vdd} 210n {vdd} 211n 0)
Rpd pdi pd 200
Vvcm vcmi 0 0.40
Rvcm vcmi vcm 100
Vthp thpi 0 0.40278
Rthp thpi thp 1k
Vthn thni 0 0.39722
Rthn thni thn 1k

* JOT
* One electron a jot keeps the latch and DOUT toggling.
Xjot vpix 0 jrst jtx col gen jot
Vgen gen 0 PWL(0 0 1.5u 0 1.7u 1 2.5u 1 2.7u 2 3.5u 2 3.7u 3 4.5u 3 4.7u 4)
Vcol colp col 0

Xdut vdda vddd 0 colp vcm thp thn clk pd jrst jtx dout valid drusk
Cdout dout 0 20f
Cvalid valid 0 20f

* one cluster's reset and transfer-gate lines
Cjrst jrst 0 1p
Cjtx jtx 0 1p

.control
save i(vdda) i(vddd) i(vcol) v(valid) v(sa)

* STEPS
* The maximum step follows tstep, and 5 ns lets the quiet part of each cycle pass in a few
* steps. A truncation tolerance of 25 (7 by default) takes about a third of the steps off
* each clock edge, while the Newton tolerance stays at reltol.
option trtol=25
tran 5n 4.1u

* WINDOW
* Slots start on a rising clock edge (25 ns + k x 50 ns), and VALID rises just after the
* one that starts slot 2. The window is three slot lengths from cycle 2 of slot 0, 0.8 us
* after the release, when the bias has settled.
meas tran tvalid when v(valid)=0.6 rise=1
let tslot0 = 25n + 50n * floor((tvalid - 25n) / 50n) - 2u
let t1 = tslot0 + 100n
let t2 = t1 + 3u
let tend = time[length(time) - 1]

* CURRENTS
meas tran idda avg i(vdda) from=$&t1 to=$&t2
meas tran iddd avg i(vddd) from=$&t1 to=$&t2
meas tran icol avg i(vcol) from=$&t1 to=$&t2
let vsupply = v(sa)[length(time) - 1]
let analog_uw = -1e6 * vsupply * idda
let digital_uw = -1e6 * vsupply * iddd
let column_uw = 1e6 * vsupply * abs(icol)
print analog_uw digital_uw column_uw
if t2 > tend
  echo the run ends before the window does, so no power figure is printed
else
  let power_mw = 1e-3 * (analog_uw + digital_uw + column_uw)
  print power_mw
end
.endc
.end

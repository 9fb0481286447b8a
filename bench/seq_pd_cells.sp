drusk_seq power-down current with the clock running, kit-cell view at ff 85 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/drusk_seq.spice

.param vdd=1.32
.temp 85
.options method=gear reltol=1e-4

* SUPPLIES
vddd vddd 0 {vdd}
vload vload 0 {vdd}

* STIMULUS
vclk clk_src 0 pulse(0 {vdd} 0.5n 1n 1n 24n 50n)
rclk clk_src clk 50
* Route load of the CLK pin. With only the AND2 input (about 2 fF) behind
* 50 ohm, the cell-view transient stopped with 'timestep too small' at clk.
cclk clk 0 10f
vpd pd_src 0 {vdd}
rpd pd_src pd 200
vcmp cmp_src 0 pulse(0 {vdd} 0.3u 1n 1n 0.5u 1u)
rcmp cmp_src cmp 1k

* SEQUENCER
xseq vddd 0 clk pd cmp jrst jtx rst sra ssa rda srb ssb rdb qrst latch dout valid drusk_seq

* LOADS
xl1 jrst_b jrst vload 0 sg13g2_inv_1
xl2 jtx_b jtx vload 0 sg13g2_inv_1
xl3 rst_b rst vload 0 sg13g2_inv_1
xl4 sra_b sra vload 0 sg13g2_inv_1
xl5 ssa_b ssa vload 0 sg13g2_inv_1
xl6 rda_b rda vload 0 sg13g2_inv_1
xl7 srb_b srb vload 0 sg13g2_inv_1
xl8 ssb_b ssb vload 0 sg13g2_inv_1
xl9 rdb_b rdb vload 0 sg13g2_inv_1
xl10 qrst_b qrst vload 0 sg13g2_inv_1
xl11 latch_b latch vload 0 sg13g2_inv_1
xl12 dout_b dout vload 0 sg13g2_inv_1
xl13 valid_b valid vload 0 sg13g2_inv_1

.control
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
set num_threads=1

save i(vddd) v(vddd) v(jrst) v(valid)
tran 0.1n 1.2u 0 1n

* SUPPLY CURRENT
* The first 0.2 us settle the operating point, then 1 us (20 clock cycles).
let half = v(vddd)[0] / 2
let idd_pd = 1
let jrst_min = -1
let valid_max = 2 * half
meas tran idd_pd avg i(vddd) from=0.2u to=1.2u
meas tran jrst_min min v(jrst) from=0.2u to=1.2u
meas tran valid_max max v(valid) from=0.2u to=1.2u
let idd_pd_ua = -1e6 * idd_pd
print idd_pd_ua

* CHECKS
* The outputs must hold their power-down levels.
if idd_pd > 0 | jrst_min < half | valid_max > half
  echo "FAIL power-down state or current not measured"
  quit 1
end
quit 0
.endc

.end

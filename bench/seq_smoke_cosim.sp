drusk_seq smoke test, RTL co-simulation view

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RTL MODEL FOR RUNS BY HAND
* ngspice keeps the first model of a name, so this path replaces the view's
* $ROOT path. Run from the repository root.
.model drusk_seq_rtl d_cosim simulation="ivlng" sim_args=["build/drusk_seq.vvp"]
+ delay=0.3n
.include spice/drusk_seq_cosim.spice

.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

* SUPPLIES
vddd vddd 0 {vdd}
vload vload 0 {vdd}

* STIMULUS
* CLK crosses vdd/2 rising at 1 ns + k 50 ns, PD falls through vdd/2 at 1000.5 ns.
vclk clk_src 0 pulse(0 {vdd} 0.5n 1n 1n 24n 50n)
rclk clk_src clk 50
* Route load of the CLK pin. With only the AND2 input (about 2 fF) behind
* 50 ohm, the cell-view transient stopped with 'timestep too small' at clk.
cclk clk 0 10f
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_src pd 200
vcmp cmp_src 0 pulse(0 {vdd} 1.8u 1n 1n 1u 2u)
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

save v(vddd) v(jrst) v(jtx) v(sra) v(srb) v(latch) v(dout) v(valid)
tran 0.1n 3.8u 0 1n

* EXPECTED EDGES
* Release comes two gclk edges after the first one (1001 ns), slot 0 after
* WAIT = 12 more cycles.
let half = v(vddd)[0] / 2
let e_release = 1001n + 2 * 50n
let e_jtx_release = e_release
let e_slot0 = e_release + 12 * 50n
let e_sra = e_slot0
let e_jtx = e_slot0 + 8 * 50n
let e_latch = e_slot0 + 18 * 50n
let e_srb = e_slot0 + 20 * 50n
let e_dout = e_slot0 + 20 * 50n
let e_valid = e_slot0 + 40 * 50n

* MEASURED EDGES
let t_release = -1
let t_jtx_release = -1
let t_slot0 = -1
let t_sra = -1
let t_jtx = -1
let t_latch = -1
let t_srb = -1
let t_dout = -1
let t_valid = -1
meas tran t_release when v(jrst)=$&half fall=1
meas tran t_jtx_release when v(jtx)=$&half fall=1
meas tran t_slot0 when v(jrst)=$&half rise=1 td=$&e_release
meas tran t_sra when v(sra)=$&half rise=1
meas tran t_jtx when v(jtx)=$&half rise=1 td=$&e_release
meas tran t_latch when v(latch)=$&half rise=1
meas tran t_srb when v(srb)=$&half rise=1
meas tran t_dout when v(dout)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let valid_after_release = t_valid - 1000.5n
print valid_after_release

* CHECKS
* Every edge must follow its clock edge by 0 to 3 ns.
let failures = 0
foreach edge release jtx_release slot0 sra jtx latch srb dout valid
  let late = t_$edge - e_$edge
  if late < 0 | late > 3n
    echo "FAIL $edge"
    let failures = failures + 1
  end
end
print failures
if failures > 0
  quit 1
end
quit 0
.endc

.end

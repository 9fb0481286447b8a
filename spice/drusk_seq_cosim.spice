* RTL MODEL
* Kept at top level so that a deck run by hand can define drusk_seq_rtl first
* with a path of its own. ngspice keeps the first model of a name.
.model drusk_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/drusk_seq.vvp"]
+ delay=0.3n

.subckt drusk_seq VDDD VSS CLK PD CMP JRST JTX RST SRA SSA RDA SRB SSB RDB QRST LATCH DOUT VALID

* INPUTS
* Thresholds sit at half the supply pins, so they follow the corner.
emid mid VSS VDDD VSS 0.5
ain [%vd(CLK mid) %vd(PD mid) %vd(CMP mid)] [clk_d pd_d cmp_d] drusk_seq_in
.model drusk_seq_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* SEQUENCER
aseq [clk_d pd_d cmp_d]
+ [jrst_d jtx_d rst_d sra_d ssa_d rda_d srb_d ssb_d rdb_d qrst_d latch_d dout_d valid_d]
+ drusk_seq_rtl

* OUTPUTS
* The bridges swing 0 to 1 V and each B source scales its bridge by the
* supply pins.
aout [jrst_d jtx_d rst_d sra_d ssa_d rda_d srb_d ssb_d rdb_d qrst_d latch_d dout_d valid_d]
+ [jrst_u jtx_u rst_u sra_u ssa_u rda_u srb_u ssb_u rdb_u qrst_u latch_u dout_u valid_u]
+ drusk_seq_out
.model drusk_seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=0.2n t_fall=0.2n

bjrst  JRST  VSS v = v(jrst_u)  * v(VDDD, VSS)
bjtx   JTX   VSS v = v(jtx_u)   * v(VDDD, VSS)
brst   RST   VSS v = v(rst_u)   * v(VDDD, VSS)
bsra   SRA   VSS v = v(sra_u)   * v(VDDD, VSS)
bssa   SSA   VSS v = v(ssa_u)   * v(VDDD, VSS)
brda   RDA   VSS v = v(rda_u)   * v(VDDD, VSS)
bsrb   SRB   VSS v = v(srb_u)   * v(VDDD, VSS)
bssb   SSB   VSS v = v(ssb_u)   * v(VDDD, VSS)
brdb   RDB   VSS v = v(rdb_u)   * v(VDDD, VSS)
bqrst  QRST  VSS v = v(qrst_u)  * v(VDDD, VSS)
blatch LATCH VSS v = v(latch_u) * v(VDDD, VSS)
bdout  DOUT  VSS v = v(dout_u)  * v(VDDD, VSS)
bvalid VALID VSS v = v(valid_u) * v(VDDD, VSS)

.ends drusk_seq

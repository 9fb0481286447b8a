.subckt drusk VDDA VDDD VSS COL VCM THP THN CLK PD JRST JTX DOUT VALID

* ANALOG CHANNEL
Xbias VDDA VSS PD COL NB PB RST drusk_bias
Xctia VDDA VSS PD NB PB VCM COL RST VO drusk_ctia
Xcds VDDA VSS PD VCM VO QP QN SRA SSA RDA SRB SSB RDB QRST drusk_cds
Xdda VDDA VSS PD NB PB QP QN THP THN AP AN drusk_dda
Xlatch VDDA VSS PD LATCH AP AN CMP drusk_latch

* SEQUENCER
Xseq VDDD VSS CLK PD CMP JRSTI JTXI RST SRA SSA RDA SRB SSB RDB QRST LATCH DOUTI VALIDI drusk_seq

* OUTPUT BUFFERS
* JRST and JTX leave the macro toward the jot array, so they get strong drivers on VDDA.
Xojr JRST JRSTI VDDA VSS sg13g2_buf_8
Xojt JTX JTXI VDDA VSS sg13g2_buf_8
Xodo DOUT DOUTI VDDD VSS sg13g2_buf_4
Xova VALID VALIDI VDDD VSS sg13g2_buf_4

* PHASE ROUTES
* Estimated wire loads from the sequencer across the macro to the analog blocks.
XCrst RST VSS cparasitic c=20f
XCsra SRA VSS cparasitic c=20f
XCssa SSA VSS cparasitic c=20f
XCrda RDA VSS cparasitic c=20f
XCsrb SRB VSS cparasitic c=20f
XCssb SSB VSS cparasitic c=20f
XCrdb RDB VSS cparasitic c=20f
XCqrst QRST VSS cparasitic c=20f
XClatch LATCH VSS cparasitic c=20f
XCcmp CMP VSS cparasitic c=20f
XCcol COL VSS cparasitic c=50f
XCclk CLK VSS cparasitic c=10f                ; clock pin and route to the gate
.ends

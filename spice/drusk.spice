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
* JRST and JTX each drive one cluster's gate lines, up to 1 pF. Their drivers sit on VDDD,
* so that the edge charge of that load stays off the CTIA's supply.
Xojr JRST JRSTI VDDD VSS sg13g2_buf_4       ; 2.3 ns rise into 1 pF at ss
Xojt JTX JTXI VDDD VSS sg13g2_buf_4
Xodo DOUT DOUTI VDDD VSS sg13g2_buf_4
Xova VALID VALIDI VDDD VSS sg13g2_buf_4

* OUTPUT ROUTES
* The output buffers sit at the macro's edge.
XCjrsti JRSTI VSS cparasitic c=20f
XCjtxi JTXI VSS cparasitic c=20f
XCdouti DOUTI VSS cparasitic c=20f
XCvalidi VALIDI VSS cparasitic c=20f

* BLOCK ROUTES
* Estimated wires between the drawn blocks; each block's own wiring comes from its extraction.
XCvo VO VSS cparasitic c=50f                  ; CTIA output to the CDS bank
XCqp QP VSS cparasitic c=30f                  ; CDS bank to the DDA gates
XCqn QN VSS cparasitic c=30f
XCap AP VSS cparasitic c=10f                  ; DDA outputs to the latch
XCan AN VSS cparasitic c=10f
XCnb NB VSS cparasitic c=100f                 ; bias lines to the CTIA, DDA and column sink
XCpb PB VSS cparasitic c=100f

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

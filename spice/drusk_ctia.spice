.subckt drusk_ctia VDDA VSS PD NB PB VCM COL RST VO

* INPUT PAIR
* The non-inverting gate sits on VP, which holds VCM from the end of the reset. The pin's
* noise and the tail's coupling through Cgs then reach both inputs alike and the CDS
* removes them. Each gate's tunnelling current (14 pA at tt, 45 pA at ff 85 C) charges its
* own capacitance, so half of the summing node's drift on Cf is cancelled by VP's drift.
XRg SUM G VSS rppd w=4u l=0.5u                                  ; about 50 ohm, the loop bench breaks the loop across it
XM1l DL VP TAIL TAIL sg13_lv_pmos w=60u l=0.13u ng=6            ; gm/ID 18 at 2 uA/um, L=0.13 (gmid_tt), small for its gate current
XM1r DR G TAIL TAIL sg13_lv_pmos w=60u l=0.13u ng=6             ; matched to XM1l, Cgg 16 fF keeps beta near 1/12
XMt TAIL PB VDDA VDDA sg13_lv_pmos w=384u l=1u ng=48            ; 48 PB units, 240 uA at tt, sets the recovery after the JTX kick

* FOLDING SINKS
XM3l DL NBL VSS VSS sg13_lv_nmos w=100u l=2u ng=68              ; 68 x NBL diode, 170 uA, gm/ID 12 at 1.7 uA/um (gmid_tt), less noise than the pair's gm
XM3r DR NBL VSS VSS sg13_lv_nmos w=100u l=2u ng=68              ; 0.7 of the tail, so 48 uA is left for each branch

* NMOS CASCODES
XM4l MIR VBN DL VSS sg13_lv_nmos w=36u l=0.5u ng=6              ; gm/ID 20 at 1.3 uA/um (gmid_tt), vdsat 0.11 at ss
XM4r VO VBN DR VSS sg13_lv_nmos w=36u l=0.5u ng=6

* PMOS CASCODED MIRROR
XM5l SL MIR VDDA VDDA sg13_lv_pmos w=36u l=1u ng=6              ; gm/ID 10 at 1.3 uA/um, L=1 (gmid_tt), for its noise and flicker
XM5r SR MIR VDDA VDDA sg13_lv_pmos w=36u l=1u ng=6
XM6l MIR VBP SL VDDA sg13_lv_pmos w=72u l=0.25u ng=6            ; gm/ID 20 at 0.67 uA/um (gmid_tt), vdsat 0.12 at ss
XM6r VO VBP SR VDDA sg13_lv_pmos w=72u l=0.25u ng=6

* LOCAL BIAS
* Half units from PB and NB feed three diodes. Each cascode gate comes from a self-cascode
* pair whose lower device sets the drop across XM3 (0.20 to 0.28 V) or XM5 (0.23 to 0.39 V).
XMbl1 NBL PB VDDA VDDA sg13_lv_pmos w=4u l=1u                   ; half PB unit, 2.5 uA
XMbl2 NBL NBL VSS VSS sg13_lv_nmos w=1.47u l=2u                 ; one finger of XM3 at 2.5 uA
XMbn1 VBN PB VDDA VDDA sg13_lv_pmos w=4u l=1u                   ; half PB unit, 2.5 uA
XMbn2 VBN VBN BN VSS sg13_lv_nmos w=1.9u l=0.5u                 ; XM4 density at 2.5 uA
XMbn3 BN VBN VSS VSS sg13_lv_nmos w=0.2u l=1u                   ; DL 0.04 V or more above the vdsat of XM3 at each corner
XMbp1 VBP NB VSS VSS sg13_lv_nmos w=1u l=1u                     ; half NB unit, 2.5 uA
XMbp2 VBP VBP BP VDDA sg13_lv_pmos w=3.75u l=0.25u              ; XM6 density at 2.5 uA
XMbp3 BP VBP VDDA VDDA sg13_lv_pmos w=0.3u l=1u                 ; keeps XM5 and XM6l both saturated from ss to ff

* HELD REFERENCE
* VP tracks VCM while RSTI is high and holds it through the CDS interval. Twice the summing
* node's capacitance leaves half of the gate-current drift, which offsets the jot's own
* floating-diffusion leakage (doc/notes/offset-balance.rst).
XSh VP RSTI VCM VSS sg13_lv_nmos w=0.3u l=0.13u                 ; 0.8 V of overdrive at VCM, a few fC into 1.1 pF
XCh0 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1                    ; 22 units of Cf, 1.1 pF
XCh1 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh2 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh3 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh4 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh5 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh6 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh7 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh8 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh9 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh10 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh11 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh12 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh13 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh14 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh15 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh16 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh17 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh18 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh19 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh20 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1
XCh21 VP VSS cap_cmim w=5.77u l=5.77u mm_ok=1

* CAPACITORS
* One 50 fF unit for Cf and ten for Cin. SUM is on the top plates.
XCf SUM VO cap_cmim w=5.77u l=5.77u mm_ok=1
XCi0 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi1 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi2 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi3 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi4 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi5 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi6 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi7 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi8 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1
XCi9 SUM COL cap_cmim w=5.77u l=5.77u mm_ok=1

* RESET T-SWITCH
* The series devices are narrow on purpose. Their 4.5 to 35 kOhm with Cin puts a pole in
* the reset loop that takes over from CR, which the CDS switches hide above about 20 MHz.
* The same width keeps the gate-drain tunnelling of XS1 below 0.3 pA at ff 85 C.
XS1 SUM RSTI MID VSS sg13_lv_nmos w=0.6u l=0.13u                ; 2 to 17 kOhm each, minimum length for the least channel charge
XS2 MID RSTI VO VSS sg13_lv_nmos w=0.6u l=0.13u
XS3 MID RSTB VCM VSS sg13_lv_nmos w=1u l=0.13u                  ; holds MID at VCM while the series pair is open

* RESET DRIVERS
* PD also closes the T-switch, so SUM follows the clamped VO in power-down.
XMnr1 NR1 RST VDDA VDDA sg13_lv_pmos w=2u l=0.13u               ; NOR of RST and PD, series PMOS at twice the inverter width
XMnr2 RSTB PD NR1 VDDA sg13_lv_pmos w=2u l=0.13u
XMnr3 RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u              ; drives XS3 and the inverter, a few fF
XMnr4 RSTB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMir1 RSTI RSTB VDDA VDDA sg13_lv_pmos w=2u l=0.13u             ; drives the series gates in under 1 ns
XMir2 RSTI RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u

* POWER-DOWN CLAMPS
* MIR is left between the two off cascodes. A clamp to either rail puts the whole supply
* across an off stack, which leaks 0.27 uA at ff 85 C.
XMpd1 PDB PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u                ; static, speed not needed
XMpd2 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpd3 PDI PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMpd4 PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcvo VO PDI VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; VO and the CDS plates go to VSS
XMcnl NBL PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u               ; bias clamps carry no current once the feeds are off
XMcbn VBN PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcbp VBP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
.ends

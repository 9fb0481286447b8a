.subckt drusk_ctia VDDA VSS PD NB PB VCM COL RST VO

* INPUT PAIR
* The pair is short and narrow because its gate tunnelling current integrates on Cf between
* the two CDS samples. At rest it is 14 pA at tt and 45 pA at ff 85 C.
XRg SUM G VSS rppd w=4u l=0.5u                                  ; about 50 ohm, the loop bench breaks the loop across it
XM1l DL VCM TAIL TAIL sg13_lv_pmos w=60u l=0.13u ng=6           ; gm/ID 20 at 1.3 uA/um, L=0.13 (gmid_tt), 22 at ss
XM1r DR G TAIL TAIL sg13_lv_pmos w=60u l=0.13u ng=6             ; matched to XM1l, Cgg 16 fF keeps beta near 1/12
XMt TAIL PB VDDA VDDA sg13_lv_pmos w=256u l=1u ng=32            ; 32 PB units, 160 uA at tt, VSD 0.18 V at ss against vdsat 0.13

* FOLDING SINKS
XM3l DL NBL VSS VSS sg13_lv_nmos w=112.5u l=1u ng=45            ; 45 x NBL diode, 112 uA, gm/ID 18 at 1 uA/um (gmid_tt)
XM3r DR NBL VSS VSS sg13_lv_nmos w=112.5u l=1u ng=45            ; 0.7 of the tail, so 32 uA is left for each branch

* NMOS CASCODES
XM4l MIR VBN DL VSS sg13_lv_nmos w=24u l=0.5u ng=4              ; gm/ID 20 at 1.3 uA/um (gmid_tt), vdsat 0.11 at ss
XM4r VO VBN DR VSS sg13_lv_nmos w=24u l=0.5u ng=4

* PMOS CASCODED MIRROR
XM5l SL MIR VDDA VDDA sg13_lv_pmos w=24u l=0.25u ng=4           ; gm/ID 16 at 1.3 uA/um (gmid_tt), Vsg 0.36 left at ff
XM5r SR MIR VDDA VDDA sg13_lv_pmos w=24u l=0.25u ng=4
XM6l MIR VBP SL VDDA sg13_lv_pmos w=48u l=0.25u ng=4            ; gm/ID 20 at 0.67 uA/um (gmid_tt), vdsat 0.12 at ss
XM6r VO VBP SR VDDA sg13_lv_pmos w=48u l=0.25u ng=4

* LOCAL BIAS
* Half units from PB and NB feed three diodes. Each cascode gate comes from a self-cascode
* pair whose lower device sets the drop across XM3 (0.17 to 0.21 V) or XM5 (0.15 to 0.24 V).
XMbl1 NBL PB VDDA VDDA sg13_lv_pmos w=4u l=1u                   ; half PB unit, 2.5 uA
XMbl2 NBL NBL VSS VSS sg13_lv_nmos w=2.5u l=1u                  ; 1 uA/um, the density of XM3
XMbn1 VBN PB VDDA VDDA sg13_lv_pmos w=4u l=1u                   ; half PB unit, 2.5 uA
XMbn2 VBN VBN BN VSS sg13_lv_nmos w=1.9u l=0.5u                 ; XM4 density at 2.5 uA
XMbn3 BN VBN VSS VSS sg13_lv_nmos w=0.3u l=1u                   ; DL 0.05 V above the vdsat of XM3 at each corner
XMbp1 VBP NB VSS VSS sg13_lv_nmos w=1u l=1u                     ; half NB unit, 2.5 uA
XMbp2 VBP VBP BP VDDA sg13_lv_pmos w=3.75u l=0.25u              ; XM6 density at 2.5 uA
XMbp3 BP VBP VDDA VDDA sg13_lv_pmos w=0.45u l=0.5u              ; keeps XM5 and XM6l both saturated from ss to ff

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

* WIRE LOAD
XCwvo VO VSS cparasitic c=50f                                   ; route to the CDS bank
XCwsum SUM VSS cparasitic c=10f                                 ; capacitor array to the input pair
.ends

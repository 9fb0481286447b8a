.subckt drusk_bias VDDA VSS PD COL NB PB TRK

* POWER-DOWN LOGIC
XMpdp PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u   ; static inverter, no speed needed
XMpdn PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BETA MULTIPLIER
XM3 PB PB VDDA VDDA sg13_lv_pmos w=8u l=1u          ; PMOS unit, gm/ID 13.5 at 5 uA (gmid_tt)
XM4 NB PB VDDA VDDA sg13_lv_pmos w=8u l=1u          ; PMOS unit, mirrors the core current into M1
XM1 NB NB VSS VSS sg13_lv_nmos w=2u l=1u            ; NMOS unit, gm/ID 13 at 5 uA (gmid_tt)
XM2 PB NB RS VSS sg13_lv_nmos w=8u l=1u ng=4        ; K = 4 units, sets dVGS across RS
XRS RS VSS VSS rppd w=1u l=68u                      ; about 18 kOhm, 5.0 uA at tt (3.5 uA ss, 7.7 uA ff)

* START-UP
XMsw X PD VDDA VDDA sg13_lv_pmos w=0.2u l=8u        ; weak pull-up, off in power-down (R7)
XMsn X NB VSS VSS sg13_lv_nmos w=2u l=1u            ; pulls X low once NB carries the unit current
XMsd X PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; holds the start-up off in power-down
XMst PB X VSS VSS sg13_lv_nmos w=1u l=0.5u          ; pulls PB down while X is high, so every mirror conducts

* POWER-DOWN CLAMPS
XMcn NB PD VSS VSS sg13_lv_nmos w=1u l=0.13u        ; every NMOS mirror off
XMcp PB PDB VDDA VDDA sg13_lv_pmos w=2u l=0.13u     ; every PMOS mirror off

* COLUMN SINK
* The sink's gate tracks NB while TRK is high (the CTIA reset) and is held on CH from the
* reset sample to the signal sample, so the bias core's noise is the same in both samples
* and the CDS removes it.
XMcol COL NG VSS VSS sg13_lv_nmos w=2u l=1u         ; NMOS unit, 5 uA from the column line
XMtr NG TRKI NB VSS sg13_lv_nmos w=0.3u l=0.13u     ; track switch, 0.4 V from its gate drive
XMtd NG TRKB NG VSS sg13_lv_nmos w=0.15u l=0.13u    ; half-size dummy takes back the channel charge
XCh NG VSS cap_cmim w=26u l=26u mm_ok=1             ; 1 pF, so the JTX kick through the sink's Cgd moves NG 0.2 mV
XMhd NG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; sink off in power-down
XMt1 TRKB TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; local buffer of the phase
XMt2 TRKB TRK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMt3 TRKI TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMt4 TRKI TRKB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* WIRE LOAD
XCnb NB VSS cparasitic c=100f                       ; estimated route to the CTIA, DDA and sink
XCpb PB VSS cparasitic c=100f
.ends

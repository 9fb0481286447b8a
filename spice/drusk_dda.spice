.subckt drusk_dda VDDA VSS PD NB PB QP QN THP THN AP AN
* NB is not used. The loads take their bias from a local replica of the PMOS
* tail current, so the load current tracks PB at every corner.

* POWER-DOWN BUFFER
XMpd1 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; static, minimum
XMpd2 PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMpd3 PDX PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMpd4 PDX PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* TAILS
XMts TS PB VDDA VDDA sg13_lv_pmos w=16u l=1u ng=2        ; two PMOS units, 10 uA at tt
XMtt1 TT1 PB VDDA VDDA sg13_lv_pmos w=8u l=1u            ; two units in series, 2.5 uA at tt
XMtt2 TT PB TT1 VDDA sg13_lv_pmos w=8u l=1u              ; holds 0.245 to 0.250 of the signal tail over the corners

* SIGNAL PAIR
* Weak inversion keeps the gate load on each CDS node near 0.56 pF at tt (0.68 pF at ff).
XMsp XN QP TS VDDA sg13_lv_pmos w=156u l=1u ng=16        ; 156 um2 for 0.18 mV sigma, gm/ID 28.6 and cgg 3.1 fF/um at 0.032 uA/um, L=1 (gmid_tt)
XMsn XP QN TS VDDA sg13_lv_pmos w=156u l=1u ng=16        ; as XMsp

* THRESHOLD PAIR
XMtp XP THP TT VDDA sg13_lv_pmos w=78u l=2u ng=8         ; signal-pair area at a quarter of its W/L, so a quarter of the
XMtn XN THN TT VDDA sg13_lv_pmos w=78u l=2u ng=8         ; current runs at the same gm/ID (gm ratio 0.248 to 0.249)

* CASCODES
* Gates on VSS put XP and XN about 0.2 V below the tail, and the pair sees no Miller gain.
XMcp AP VSS XP VDDA sg13_lv_pmos w=6u l=1u               ; gm/ID 11.6, |VGS| 0.49 V at 6.25 uA, L=1 (gmid_tt), more with body effect
XMcn AN VSS XN VDDA sg13_lv_pmos w=6u l=1u               ; as XMcp

* LOAD REPLICA
XMrs VB PB VDDA VDDA sg13_lv_pmos w=8u l=1u              ; PMOS unit, 5 uA, charges the load gates after power-down
XMr1 VB VB R1 VSS sg13_lv_nmos w=10u l=10u ng=4           ; copy of one load stack, same finger width
XMr2 R1 VB R2 VSS sg13_lv_nmos w=10u l=10u ng=4
XMr3 R2 VB VSS VSS sg13_lv_nmos w=10u l=10u ng=4

* FIXED LOADS
* Each stack sinks 5 of the 6.25 uA that reaches its output. The CM devices take the rest.
XMlp1 AP VB LP1 VSS sg13_lv_nmos w=10u l=10u ng=4         ; 300 um2 in three L=10 segments, gm/ID 6.7 (gmid_tt, L=4 scaled)
XMlp2 LP1 VB LP2 VSS sg13_lv_nmos w=10u l=10u ng=4        ; 0.08 mV sigma at QP - QN from 20 mismatch samples
XMlp3 LP2 VB VSS VSS sg13_lv_nmos w=10u l=10u ng=4
XMln1 AN VB LN1 VSS sg13_lv_nmos w=10u l=10u ng=4         ; as XMlp1 to XMlp3
XMln2 LN1 VB LN2 VSS sg13_lv_nmos w=10u l=10u ng=4
XMln3 LN2 VB VSS VSS sg13_lv_nmos w=10u l=10u ng=4

* COMMON-MODE DEVICES
* Their gates sit on the midpoint S of the sense resistors, so they set the output
* common mode and carry no differential signal.
XMkp1 AP S KP1 VSS sg13_lv_nmos w=3.5u l=10u             ; 1.25 uA at VGS 0.38 V, gm/ID 9.4 (gmid_tt, L=4 scaled)
XMkp2 KP1 S VSS VSS sg13_lv_nmos w=3.5u l=10u            ; 70 um2, 0.05 mV sigma at QP - QN from 20 mismatch samples
XMkn1 AN S KN1 VSS sg13_lv_nmos w=3.5u l=10u             ; as XMkp1 and XMkp2
XMkn2 KN1 S VSS VSS sg13_lv_nmos w=3.5u l=10u

* SENSE RESISTORS
* The gain is gm of the signal pair times one resistor (31 at tt, 28 at ss, 27 at ff).
XRp AP S VSS rppd w=0.5u l=530u                          ; about 270 kOhm at 260 ohm/sq
XRn AN S VSS rppd w=0.5u l=530u
XCp AP S cap_cmim w=8u l=8u mm_ok=1                      ; 96 fF, output pole near 3 MHz with the latch, damps the CM loop
XCn AN S cap_cmim w=8u l=8u mm_ok=1

* POWER-DOWN CLAMPS
XMzp AP PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; outputs and load gates to VSS
XMzn AN PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMzb VB PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

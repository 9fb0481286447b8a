.subckt drusk_cds VDDA VSS PD VCM VO QP QN SRA SSA RDA SRB SSB RDB QRST

* PAIR A AND PAIR B
XA VDDA VSS PD VCM VO QP QN SRA SSA RDA drusk_cds_pair
XB VDDA VSS PD VCM VO QP QN SRB SSB RDB drusk_cds_pair

* GATE RESET
* The DDA gates are also held at VCM in power-down, whatever the phases do.
XMqo QRSTN QRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; NOR of QRST and PD
XMqo2 QRSTN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMqp1 QO1 QRST VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMqp2 QRSTN PD QO1 VDDA sg13_lv_pmos w=1u l=0.13u
XMqi1 QR QRSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; drives two reset gates
XMqi2 QR QRSTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMrp QP QR VCM VSS sg13_lv_nmos w=1u l=0.13u            ; 0.8 V overdrive at VCM, settles 0.75 pF in ns
XMrn QN QR VCM VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt drusk_cds_pair VDDA VSS PD VCM VO QP QN SR SS RD

* CAPACITORS
* Four 750 fF units a capacitor, so the layout can interleave them with the other pair.
* The top plates face the DDA (BR, BS). The Metal5 bottom plates, with their 29 fF to VSS,
* sit on the VO side, which is driven while sampling and shorted during the read, so their
* parasitics cancel between QP and QN.
XCr1 BR AR cap_cmim w=22.36u l=22.36u mm_ok=1           ; CR 3 pF, kT/C 37 uV against 3.6 mV/e- at VO
XCr2 BR AR cap_cmim w=22.36u l=22.36u mm_ok=1
XCr3 BR AR cap_cmim w=22.36u l=22.36u mm_ok=1
XCr4 BR AR cap_cmim w=22.36u l=22.36u mm_ok=1
XCs1 BS AS cap_cmim w=22.36u l=22.36u mm_ok=1           ; CS 3 pF, k = 3/(3 + 0.75) with the DDA gate
XCs2 BS AS cap_cmim w=22.36u l=22.36u mm_ok=1
XCs3 BS AS cap_cmim w=22.36u l=22.36u mm_ok=1
XCs4 BS AS cap_cmim w=22.36u l=22.36u mm_ok=1

* PHASE BUFFERS
* The VCM side opens two inverters ahead of the VO side (bottom-plate sampling), so the
* charge left on the floating plate does not depend on VO.
XBr VDDA VSS SR SRB1 SRT1 SRB2 SRT2 drusk_cds_phase
XBs VDDA VSS SS SSB1 SST1 SSB2 SST2 drusk_cds_phase
XBd VDDA VSS RD RDB1 RDT1 RDB2 RDT2 drusk_cds_phase

* SAMPLE SWITCHES
XMrb BR SRT1 VCM VSS sg13_lv_nmos w=2u l=0.13u          ; plate at VCM, 0.7 V overdrive at ss
XMra1 AR SRT2 VO VSS sg13_lv_nmos w=6u l=0.13u          ; TG over 0.30 to 0.78 V, under 2 kOhm at ss so CS settles with the CTIA
XMra2 AR SRB2 VO VDDA sg13_lv_pmos w=6u l=0.13u
XMsb BS SST1 VCM VSS sg13_lv_nmos w=2u l=0.13u
XMsa1 AS SST2 VO VSS sg13_lv_nmos w=6u l=0.13u
XMsa2 AS SSB2 VO VDDA sg13_lv_pmos w=6u l=0.13u

* READ SWITCHES
* The VO-side plates are shorted together, so QP - QN = k (VS - VR) with the common mode at VCM.
XMda1 AR RDT2 AS VSS sg13_lv_nmos w=1u l=0.13u          ; TG, carries no DC current
XMda2 AR RDB2 AS VDDA sg13_lv_pmos w=2u l=0.13u
XMdp BR RDT1 QP VSS sg13_lv_nmos w=1u l=0.13u           ; gates near VCM, 0.8 V overdrive
XMdn BS RDT1 QN VSS sg13_lv_nmos w=1u l=0.13u

* POWER-DOWN HOLD
* Every plate is held at VCM in power-down. Left floating, the VO-side plates leak toward the
* clamped VO and the others toward VCM, so the first sample after a release would start from
* a charge that depends on how long the power-down lasted.
XMhar AR PD VCM VSS sg13_lv_nmos w=1u l=0.13u           ; off at Vgs -0.3 V or less while the channel runs
XMhas AS PD VCM VSS sg13_lv_nmos w=1u l=0.13u
XMhbr BR PD VCM VSS sg13_lv_nmos w=1u l=0.13u
XMhbs BS PD VCM VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt drusk_cds_phase VDDA VSS IN B1 T1 B2 T2
XMn1 B1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; minimum stage, isolates the long phase route
XMp1 B1 IN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMn2 T1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; drives the VCM-side switches
XMp2 T1 B1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMn3 B2 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; PMOS gates of the VO-side switches
XMp3 B2 T1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMn4 T2 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u            ; NMOS gates of the VO-side switches
XMp4 T2 B2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
.ends

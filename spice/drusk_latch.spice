.subckt drusk_latch VDDA VSS PD LATCH AP AN CMP
* PMOS inputs, because the preamp output rests near 0.4 V.

* STROBE BUFFER
* CKB is low while LATCH is high and PD is low. In power-down the latch stays in reset.
XMb1 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; static, minimum
XMb2 PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMb3 CKB LATCH NB1 VSS sg13_lv_nmos w=1u l=0.13u         ; NAND2, 0.14 to 0.25 ns from LATCH to CKB (delay_ff, delay_ss)
XMb4 NB1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMb5 CKB LATCH VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMb6 CKB PDB VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* STRONGARM
* A weak tail lengthens the integration before regeneration. An 8 um by 0.13 um tail
* gave 1.5 and 2.5 mV sigma at tt and ff, and this one about 0.9 and 1.1 mV.
XMt T CKB VDDA VDDA sg13_lv_pmos w=1u l=0.5u             ; 1 mV decides in 4.9 ns at ss (delay_ss)
XMia DA AP T VDDA sg13_lv_pmos w=24u l=1.2u ng=4          ; 29 um2, 0.41 mV sigma each, 0.6 mV of the latch offset at tt
XMib DB AN T VDDA sg13_lv_pmos w=24u l=1.2u ng=4          ; as XMia
XMpa OA OB DA VDDA sg13_lv_pmos w=2u l=0.2u              ; small for speed, adds 0.3 mV sigma at tt
XMpb OB OA DB VDDA sg13_lv_pmos w=2u l=0.2u
XMna OA OB VSS VSS sg13_lv_nmos w=3u l=0.4u              ; 1.2 um2, adds 0.44 mV sigma at tt
XMnb OB OA VSS VSS sg13_lv_nmos w=3u l=0.4u

* RESET
* DA and DB are left floating. Grounding them made the cross-coupled PMOS threshold
* step into the offset (3.8 mV sigma against 1.7 mV with the same input pair).
XMra OA CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; clears OA and OB well within the 50 ns reset
XMrb OB CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SR LATCH
* OB high means AP > AN. The inverters give the NAND pair active-low set and reset.
* PD clears CMP. A latch left at mid-supply by the operating point would otherwise
* draw about 30 uA through both gates in a power-down simulation.
XMsa SB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u           ; equal small loads on OA and OB
XMsb SB OB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMsc RB OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMsd RB OA VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMq1 CMP SB Q1 VSS sg13_lv_nmos w=1u l=0.13u             ; drives a standard cell input and its route
XMq2 Q1 CMPB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMq3 CMP SB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMq4 CMP CMPB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMq5 CMPB RB Q2 VSS sg13_lv_nmos w=1u l=0.13u            ; NAND3 with PDB
XMq6 Q2 CMP Q3 VSS sg13_lv_nmos w=1u l=0.13u
XMq7 Q3 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMq8 CMPB RB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMq9 CMPB CMP VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMq10 CMPB PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
.ends

Threshold-pair transconductance of the DDA
==========================================

The first netlist gave the threshold pair the signal pair's size (78 um by 2 um) and a
quarter of its tail current. At a quarter of the current density the threshold pair sat
deeper in weak inversion, so its gm was 0.274 of the signal pair's at tt, 0.278 at ss and
0.271 at ff instead of 0.25.

The threshold pair now keeps the signal pair's area but has half its width and twice its
length (78 um by 2 um against 156 um by 1 um). W/L is a quarter, so both pairs run at the
same current per square and the same gm/ID. The ratio from bench/dda_ac.sp is 0.248, 0.249
and 0.249 at tt, ss and ff with the kit bias. The threshold tail is two PMOS units in
series. A single 2 um wide device on PB gave 0.27 of a unit instead of 0.25, while the
series pair holds 0.245 to 0.250 over the corners.

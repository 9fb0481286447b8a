CTIA power-down current
=======================

The first netlist clamped the mirror node MIR to VDDA in power-down. The NMOS cascode and
folding sink below it are then an off stack across the whole supply, and the CTIA drew
0.34 uA at ff 85 C, 0.27 uA of it in that stack. We removed the clamp. MIR now rests
between the two off cascodes and the CTIA draws 0.12 uA at ff 85 C and 3 nA at tt.

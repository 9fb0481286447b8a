Operating point of the CTIA loop bench
======================================

The CDS plates behind open switches and the DDA gate nodes have no DC path. With them the
operating point of the amplify state did not converge at tt and ss, and ngspice fell back
to a transient operating point with VO at 0.02 V and no error. A global rshunt of 1 TOhm
made it converge, but it also loads every internal node of the kit devices and added 6 pA
to the leakage figure. The bench now holds those CDS nodes at VCM through 1 GOhm, which
does not reach VO, and prints no margin unless both loops rest within 0.1 V of VCM.

The amplify, reset and leakage states first shared one supply and one VCM source. The
injection into one state then reached the other through the source resistance, and the
reset loop gain showed a false resonance near 1 MHz. Each state now has its own sources.

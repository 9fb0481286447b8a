CTIA phase margin in the reset state
====================================

With 4 um series devices in the T-switch the reset loop had 47 degrees at ss (crossover
150 MHz). The CDS sample path is a transmission gate on the VO side and an NMOS on the VCM
side, about 2.6 kOhm at tt and 7.7 kOhm at ss, so CR disappears from VO above about 20 MHz.
The loop at unity feedback then sees only the VO wire and crosses over where the folding and
mirror poles act.

We narrowed both series devices to 0.6 um. Their 8, 35 and 4.5 kOhm (tt, ss, ff) with Cin
roll the feedback off towards Cf/(Cf + Cin) before the crossover, as in the amplify state.
The reset margin is now 77, 75 and 79 degrees. VO returns from a clipped level to within
1 mV of the reset level in 40, 116 and 34 ns, inside the 250 ns of RST.

This departs from the design review's bound of 1 ns on R(Cin + Cp) (R5). The switch gives
4.5, 19 and 2.5 ns. The bound assumed CR directly on VO.

The margin now depends on the CDS path. With an ideal resistor and 3 pF in place of the
CDS, it stays above 60 degrees at every corner for 1 to 4 kOhm. It falls to 54 degrees at
ss for 0.5 kOhm and to 53 degrees at ff for 8 kOhm. The real path is lowest at ff and
highest at ss, which is the favourable direction. A CDS bank with much stronger switches
needs the series devices widened again.

CTIA summing-node leakage
=========================

Gate tunnelling, not the reset switch channel, sets the leakage of the summing node.

The first input pair (W = 100 um, L = 0.25 um, 80 uA a side) drew 82 pA of gate current
at ff 85 C and 22 pA at tt. On Cf = 50 fF this moves VO by 0.74 mV between the R and S
samples at ff, 0.2 e-, and the shift from tt to ff alone was 0.15 e-. We moved the pair to
L = 0.13 um, W = 60 um. It keeps gm within 5% and its gate current at rest is 14, 5 and
45 pA (tt, ss, ff). The ff shift against tt is now 0.28 mV, 0.08 e-.

A larger Cf would cut this further (75 fF gives 0.05 e-), but Cin grows with it and the
column then returns more slowly after JTX. At tt the residual after the kick doubled, so
Cf stays at 50 fF.

The T-switch with 4 um devices leaked 1.7 pA into SUM at ff with SUM at 0.49 V. Of this,
1.5 pA was gate-drain tunnelling of the device on SUM, whose gate sits at 0 V. Holding the
midpoint at VCM removes the channel current only. The 0.6 um devices leak 0.29 pA, below
the 0.4 pA of the design review (R6).

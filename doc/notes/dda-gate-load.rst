Gate load of the DDA signal pair
================================

A signal pair of 78 um by 2 um (156 um2) at 5 uA a side had 0.79 pF of gate capacitance
at its operating point at tt. The body at VDDA raises the threshold by about 50 mV, and at 0.064 uA/um the pair was
in moderate inversion, where the channel adds to the gate capacitance. The design review
(R1) allows 0.75 pF. At the same area, 156 um by 1 um runs at 0.032 uA/um, gm/ID 28.6, and
the gate load seen from QP fell to 0.56 pF at tt (bench/dda_ac.sp).

With the kit bias the fast corner carries 7.7 uA a unit instead of 5 uA. The signal pair,
its cascode and the NMOS loads then share 0.3 V between the tail and the outputs. The
cascode left saturation, XP followed the output, and the Miller part of Cgd raised the gate
load to 0.73 pF (0.76 to 0.78 pF with a wider cascode). We lowered the output common mode by
20 mV with wider common-mode devices (3.5 um instead of 3 um). The load at ff is now
0.68 pF and the gain 27. A narrower cascode (5 um) gave 0.72 pF and a gain of 24, so the
cascode stays at 6 um.

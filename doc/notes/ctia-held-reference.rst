Held reference of the CTIA
==========================

With the jot model at its 420 uV per electron (the jot_gain bench, 417 uV at tt) the noise
bench read 0.177, 0.143 and 0.214 e- at tt, ss and ff, above the 0.2 e- of the noise row
at ff. The bench's sampling deck at ff, rerun by hand with ngspice's per-device noise
vectors and each weighted by the CDS transfer, gave at VO:

=====================================  =========  ========
Source                                 uV         share
=====================================  =========  ========
input pair, flicker                    388        31%
VCM pin at its port limit              241        12%
input pair, channel                    220        10%
folding sinks, channel                 200        8%
mirror, channel and flicker            250        13%
=====================================  =========  ========

The pair's flicker lies mostly between 0.4 and 8 MHz, above what a 500 ns CDS interval
removes. A pair of four times the area (120 by 0.26 um) cut its flicker by half but made
the total worse, 0.245 e- at ff, because the tail's noise (PB) then coupled into SUM
through the larger Cgs, and the gate current grew four times.

Design
------

The non-inverting input of the CTIA now sits on VP, which an NMOS switch connects to VCM
while RST is high and which holds its level on 1.1 pF through the CDS interval. The kT/C
of that hold and the pin's noise at the moment it opens are the same in the R and the S
sample, so the CDS removes them, as for the column sink's held gate. The noise bench holds
VP at VCM at DC only.

The gate currents of the two input devices now drift both inputs. If VP's capacitance
equalled the summing node's (about 0.56 pF), the drift on Cf would cancel. The jot's own
floating-diffusion leakage (0.40 pA at ff, its 2 um follower's gate current) was balanced
by the summing node's drift before, so VP has twice the summing node's capacitance and
half of that drift remains (`doc/notes/offset-balance.rst`).

The folding sinks (L = 2 um, gm/ID 12) and the mirror (L = 1 um, gm/ID 10) now run at a
lower gm/ID, and their cascode gates were lowered to keep both saturated.

Results
-------

Noise bench, schematic, e-:

==============================================  ======  ======  ======
                                                tt      ss      ff
==============================================  ======  ======  ======
first CTIA of 1.5 times the current             0.177   0.143   0.214
sinks and mirror at lower gm/ID                 0.171           0.205
and VP held, 1.1 pF                             0.149   0.125   0.177
==============================================  ======  ======  ======

Reset-mode margins from the loop bench are 76, 86 and 74 degrees at tt, ss and ff.

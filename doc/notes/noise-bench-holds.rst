Held nodes of the noise bench
=============================

The noise bench holds each clocked configuration static, so every node that is sampled or
reset in the channel needs a DC level in the bench that does not disturb its noise. Two of
these levels were wrong.

Column sink gate
----------------

The sampling configuration tied the sink's gate to NB through a noiseless 1 GOhm. At ff
the gate lost about 0.2 nA to the sg13_lv power-down clamp, so the resistor let it fall
from 0.33 to 0.15 V and the sink carried 0.77 uA instead of 7.7 uA. Most of the sink's
noise was missing at ff, and the 0.176 e- printed there was optimistic. With the gate
held at its tracked level the same bench read 0.193 e- for the sampling part alone.

The gate is now tied to the node that it tracks by an inductor of 1e12 H, which is a short
at DC and open in the band, as for the CTIA's summing node. The column source's level
also follows the sink current measured with the jot model, in place of a fixed 5 uA.

DDA gates in the read configuration
-----------------------------------

The read configuration held QP and QN at VCM through noiseless 10 TOhm. The signal pair
draws about 50 pA of gate current at tt, so both gates sat at 0.85 V, the pair was nearly
off and the read gain from VS - VR to AP - AN was 3.7 instead of 25. The DDA's noise
referred to VS - VR came out at 92 uV instead of 64 uV at tt.

Inductors now hold the gates at VCM, which is where the gate reset leaves them.

Terms added
-----------

- The CDS interval is taken from the slot phases (end of SR to end of SS, 500 ns with
  the present timing).
- The gate reset leaves kT/C of the gate capacitance Cg on each gate, and RD then shares
  it with the CDS capacitor C. Referred to VS - VR this is 2kT(1 - k)/(kC), with k and C
  taken from the read configuration's AC run (27 uV at tt).
- The StrongARM's noise is taken in its integration phase, as the comment in the bench
  describes, and referred through the read gain (201 uV at the latch input at tt, 8 uV
  referred to VS - VR).

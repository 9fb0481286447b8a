Transfer k of the drawn CDS bank
================================

The first draw gave k_cds = 0.688 at tt and 0.621 at ff on the threshold bench, against 0.786
and 0.723 on the schematic. Its bottom plates (BR and BS), which face QP and QN during a read,
carried about 140 fF each, 70 to 77 fF of it to VSS, and the shielded trunk band alone put
about 40 fF on each plate.

What lowered k
--------------

k_cds is the mean of the two halves' slopes, each taken from the half's two reads (QP - QN
against VS - VR at VO). The bench's own figures give them apart:

=====================  =======  =======  =======  =======
Slope                  A, tt    B, tt    A, ff    B, ff
=====================  =======  =======  =======  =======
first draw             0.781    0.595    0.720    0.522
present draw           0.779    0.759    0.716    0.692
schematic              0.788    0.785    0.724    0.721
=====================  =======  =======  =======  =======

Half A of the first draw lost about 1% against the schematic, half B about 25%. Pair B's first
judged read (0.25 e-) is the first sample that pair B takes after the supply ramp, and it read
QP - QN = 1.02 (VS - VR) at tt, against 0.76 on its second read. At the start of that read the
two bottom plates stood 11 mV apart in common mode (BR 0.399 V, BS 0.388 V, against 2.2 mV or
less on the later reads). With AR and AS joined, the read gives

    QP - QN = [C ((BR0 - AR0) - (BS0 - AS0)) + Cb (BR0 - BS0)] / (C + Cb + Cq)

where C is the capacitor, Cb a bottom plate's parasitic to fixed nodes and Cq the DDA gate and
QP's wiring. The shorted node's own capacitance and level cancel between QP and QN, so charge
sharing with the VO-side plates does not lower k. The second term, with about 120 fF of Cb,
puts about 0.35 mV on that first read, which lay 0.31 mV above half A's line. So k_cds was
lowered mostly by the
first read of half B, through the bottom plates' parasitics and a common mode that the
cross couplings within the pair had moved (`doc/notes/layout-cds-split.rst`), and only by
about 0.03 through the plate parasitics in the divider itself.

Fix
---

- The trunk band and its shields are gone. Each pair's lines run in a channel between its two
  columns on Metal4, each unit reaches them sideways, and no line passes under a unit.
- Each bottom plate now carries 48 fF: 14 fF to its own top plate, which adds to C, 29 fF to
  VSS (mostly the plates' own area and edges over the substrate), 2.6 fF to the other bottom
  plate of its pair and 1.4 fF to the other pair.
- QP and QN carry 16 fF each (30 fF before), between quiet tracks with 1 um spaces.

Results
-------

Threshold bench, no mismatch, extracted bank with the other blocks as schematics (`signoff sim
CONFIG threshold --corner C --samples 0`):

=====================  =======  =======  =======
k_cds                  tt       ss       ff
=====================  =======  =======  =======
first draw             0.688             0.621
present draw           0.769    0.802    0.704
schematic              0.786    0.817    0.723
=====================  =======  =======  =======

Half A's slope is now within 1.2% of the schematic at tt. What remains of the gap in k_cds is
mostly half B's first read, through the 0.5 to 0.7 fF of cross coupling that is left.

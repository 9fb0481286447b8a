Reduced extraction for the channel's benches
============================================

Magic writes every finger of a drawn device as a device of its own, and every strip of a
folded resistor as one rppd with its own contact heads. With all five blocks drawn, the
extractions hold 606 devices (CTIA 299, CDS bank 112, DDA 200, latch 37, bias 58), where the
schematics hold about 200. The cost of a timepoint follows the number of device evaluations,
so the threshold bench on these netlists would have taken about three times as long, and the
60 threshold samples of sign-off alone would have passed the CI budget.

Failure
-------

The threshold bench of the DDA's configuration (DDA drawn, the other blocks as schematics)
took 212 CPU-s at tt without mismatch, against 67 CPU-s for the CDS bank's configuration. The
same deck rerun for its first 3 us took the same number of timepoints with Magic's netlist and
with the DDA's schematic (1,743 and 1,732), but 60.5 CPU-s against 13.6. Removing the
capacitors from the extraction cut it to 35 CPU-s, plain resistors for the rppd strips to 44
CPU-s, and merging the MOS fingers to 38 CPU-s, so no single part of the extraction was to
blame.

Fix
---

``scripts/reduce.py`` (``drusk/reduce.py``) writes a reduced copy of each block's extraction
into ``build/reduced``, and ``signoff/drusk.toml`` names it as the cell's ``extracted``
netlist. signoff checks that it matches the schematic and holds at least half of Magic's
capacitance. The reduction:

- merges parallel fingers that share all four nets, model and length into one device of
  ng fingers, with the summed width and each node's own junction area and perimeter;
- merges a chain of rppd strips whose inner nodes touch nothing but the chain and
  capacitors into one rppd of the chain's drawn length;
- moves each capacitor on an inner node of a chain to the chain's two ends, split by the
  node's place along the chain, and sums capacitors between the same two nodes;
- turns each coupling under 0.1 fF between two nets other than VSS into a capacitor of the
  same value from each net to VSS, so every net keeps its total capacitance.

Every capacitor is kept except those between two inner nodes of one chain (2.6 of 187 fF in
the bias). The merged devices draw one mismatch value each, as the schematic's devices do.

The merged resistor keeps one pair of contact heads (about 70 ohm each at 0.5 um width) where
the chain had one pair a strip, so it is lower than the drawn chain. signoff refuses a merged
length that differs from the schematic's by more than 1%, so the heads are not added back as
length. ``reduce.heads()`` gives the share: 2.0% for the DDA's first-cut sense resistors of 40
strips and 1.2% for the bias's RS of four. The DDA's gain falls by that share, and both its
input pairs see the same resistors, so the threshold does not move with it. The bias current
rises by about 1% against the drawn chain, which brings it back to the schematic's.

Results
-------

Threshold bench at tt without mismatch, DDA drawn (first cut, 40 strips a resistor), the other
blocks as schematics, the deck of ``signoff sim signoff/drusk_dda.toml threshold --corner tt``
rerun by hand on each netlist:

=====================  ========  ===============  ==============  ===========
Netlist                CPU-s     latch_trip (mV)  threshold (e-)  devices
=====================  ========  ===============  ==============  ===========
Magic's extraction     212       -2.47            0.4768          200
fingers merged         187       -2.47            0.4825          34 MOS
strips merged          177       -1.48            0.4864          40 rppd
both (reduced)         108       -1.48            0.4938          40
=====================  ========  ===============  ==============  ===========

The trip moves by one step of the bench's bisection (1 mV at the preamp output, about
0.017 e-): the decision at -1.98 mV falls on the other side, so the trip lies near -2.0 mV
in both netlists. Merging the fingers moves the reads by +0.006 e- at an equal trip.

With every block drawn and reduced this far, a threshold run at tt without mismatch still took
141 CPU-s and a mismatch sample 165 CPU-s, and the chain about 23 minutes a corner. The five
netlists held 1,578 capacitors, 668 of them couplings under 0.1 fF between signal nets. With
those moved to ground, the first 3 us of the threshold deck took 17.1 CPU-s against 42.6,
and with every coupling moved to ground 18.3 CPU-s, so the small couplings had cost more
than half of each timepoint by filling the matrix. The whole deck at tt (revision 511acc2,
DDA of its first cut):

======================================  ======  ===============  ==============
Netlist                                 CPU-s   latch_trip (mV)  threshold (e-)
======================================  ======  ===============  ==============
reduced, every coupling kept            141     -1.456           0.5118
reduced, couplings under 0.1 fF to VSS  74.5    -1.456           0.5085
======================================  ======  ===============  ==============

VS - VR at no charge moves by 17 uV (0.005 e-) and the threshold by -0.003 e-, inside the
bench's resolution, so the reduction keeps the limit of 0.1 fF.

Each drawn block's own configuration (``signoff/drusk_*.toml``) still simulates Magic's
netlist, so every block's own row is judged on the tool's extraction.

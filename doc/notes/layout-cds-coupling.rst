Coupling into the CDS plates in the first drawn bank
====================================================

The first draw of ``drusk_cds`` passed DRC and matched the schematic, but its Magic
extraction (``signoff extract``) showed three uneven couplings into the nodes that the DDA
reads. Each of them moves the threshold of one half or one side with no mismatch at all, so
the layout was changed until the couplings came out equal.

- In the interdigitated switches the gates of pair A were contacted above the channel, and
  their Metal1 bar ran past the ends of the plate stripes of both pairs. SRT1 of pair A
  coupled 0.15 fF into BR of pair B, and its falling edge comes while pair B is being read
  (about 50 uV on QP, near 0.015 e-). The gates of pair B coupled 0.05 fF the other way.
  Every gate is now contacted below its channel, behind a Metal1 bar of the group's own
  source. The cross-pair terms fell to 0.004 and 0.002 fF, and each phase couples into the
  R and S plates of its own pair alike (0.02 fF), which bottom-plate sampling cancels.
- Under each column the line of BR ran beside the line of AS of the same pair. AS moves
  during SS while BR floats, and AS coupled 10.8 fF into BR against 3.8 fF from AR into BS.
  The lines are now ordered so that only the two plates of one capacitor, the two top
  plates of one pair, or the CS bottom plates of the two pairs run side by side. Both terms
  are now 3.4 to 3.5 fF.
- The channel tracks were first in netlist order, and QR (the gate reset of the DDA inputs)
  coupled 4.4 fF into QP and 2.4 fF into QN. That is 2.4 fC of difference on each falling
  edge of QR, against about 0.4 fC of channel charge in each reset switch. The row is now
  drawn as a CR half and a CS half that are alike, QP and QN run the whole width side by
  side between a VSS track and the VCM track, and the stubs of QP run on to the depth of
  QN. QR now couples 0.55 fF into each, and RDT1 of either pair 0.64 or 0.49 fF into each.

A fourth failure was found by the DRC deck: the kit's cmim PCell puts the TopMetal1 of a
5 um wide unit within 0.02 um of the MIM edge, and the dummy ring broke TM1.b against the
top-plate tabs of the first row. The dummies are now 6 um wide, where the PCell sets
TopMetal1 0.48 um in as it does for the live units, and the row gap is computed from that
inset.

That floor plan, with the pairs interleaved as a checkerboard, has since been replaced by one
in which each pair takes half of the array (``doc/notes/layout-cds-split.rst``). Gates are
still contacted below their channel, and QP and QN still run between quiet tracks.

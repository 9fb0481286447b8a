Layout of the DDA
=================

``layout/drusk_dda.py`` draws ``drusk_dda`` the same way as the CTIA and the CDS bank: KLayout
draws the kit's PCells once into ``build/layout/drusk_dda_devices.gds``, and gdstk places and
wires them into ``build/layout/drusk_dda.gds``. Sizes, lengths and finger counts are read from
``spice/drusk_dda.spice``, and every finger is w / ng wide at the schematic's length
(``doc/notes/layout-finger-width.rst``). The preamplifier's offset is most of the threshold
spread of the channel, so every matched group is drawn common-centroid with dummies at its
ends, and the two halves of the amplifier are wired so that each net has the same capacitance
as its twin.

=====================  ==========================================
Figure                 Value
=====================  ==========================================
size                   95.0 x 61.1 um
area                   5,804 um2 (first cut 11,002 um2)
gate area, live        1,716 um2
gate area, drawn       2,273 um2 (557 um2 of it in dummies)
rppd body              530 um2
MIM                    128 um2 (two 8 x 8 um, over the resistors)
=====================  ==========================================

.. image:: ../layout_dda.png

Floor plan
----------

From the bottom, the cell holds:

- the load array, six rows of one stack unit each (replica, p, n, n, p, replica), four VSS
  rails and three shared VB bars;
- the CM band, a cross quad of the four common-mode devices with the power-down NMOS and the
  output clamps at its ends;
- the PMOS band in one NWell: the signal pair with its tail (lower row) and the threshold pair
  with its tail and the two cascodes (upper row), a VDDA tie below and above;
- the sense resistors in a column to the right of the CM and PMOS bands, with XCp and XCn
  over their lower left corner and partly over the PMOS band.

There are no routing channels. Every net runs on Metal3 tracks that lie over the devices
themselves: a source or drain stripe rises on a via stack to its track where the track crosses
it, and a gate bar drops on Metal2 at one gate to its track. Metal4 risers join a net's tracks
from row to row. VSS and VDDA run up the left edge on Metal4.

Matched groups
--------------

=====================  ====================================================================
Group                  Drawing
=====================  ====================================================================
XMsp, XMsn             two PCells of 18 fingers, ABBAABBA and BAABBAAB in two-finger units
                       on TS, one on either side of the tail XMts
XMtp, XMtn             two PCells of 10 fingers, ABBA and BAAB on TT, either side of XMtt
XMlp1-3, XMln1-3       one stack unit a row, rows p, n, n, p between the two replica rows
XMkp1-2, XMkn1-2       cross quad: XMkp2, XMkn2 below, XMkn1, XMkp1 above
XRp, XRn               interleaved strips, 16 segments of 33.125 um each, a dummy at each end
XCp, XCn               side by side, mirrored about the axis between the AP and AN strips
=====================  ====================================================================

- A load unit is S L U T U L S on VSS, two fingers of each device of a stack sharing
  diffusion and one gate line, with a dummy finger at each end. The replica rows are the same
  PCell, so they also stand as the dummy rows of the p and n units. Two rows 0.62 um apart
  share one VB bar, and a VB track over each bar gives the rows' edge tracks the same
  neighbour.
- Every matched PCell ends in a dummy finger at each end, its gate strapped to the end stripe
  so that LVS drops it: VSS in the load rows and the lower CM row, TS and TT in the pairs, KP1
  and KN1 in the upper CM row.
- The four CM cells are copies of one two-finger PCell, not mirror images. Magic books the
  diffusion under a dummy by the dummy's orientation, and a mirrored pair gave KP1 and KN1
  junction areas 0.5 um2 apart in the extraction.
- Each PMOS row is its own mirror image with A and B exchanged. The first input's gate bar is
  on level 0 in the a half and on level 1 in the b half, the second input's the other way, and
  each bar drops to its track at the mirror image of the other's place.
- The resistor array has a dummy strip at each end, shorted on Metal1. XRp takes the odd
  strips and XRn the even ones, each chain folding on Metal2 lanes at alternate ends, inner
  and outer lanes swapped between the chains at each end. One pSD and one EXTBlock box cover
  the array, because the kit's PCells leave notches between strips at a 0.9 um pitch.
- XCp and XCn have their bottom plates (S) abutting. Each top plate leaves through a TopMetal1
  tab to an island and runs down on Metal4 to its resistor terminal and its CM-band track.

The tracks of a pair (QP and QN, XP and XN, THP and THN, AP and AN, KP1 and KN1) lie next to
each other with like nets outside them, for example TS, XN, QP, QN, XP, TS over the signal
pair and TT, AP, XN, THP, THN, XP, AN, TT over the threshold pair. Both tracks of a pair are
drawn over the same span, so they cross the same stripes and gates.

Systematic offset
-----------------

In the threshold bench without mismatch the latch behind the first cut tripped at -1.48 mV of
AP - AN at tt (-1.32 mV at ss, -1.28 mV at ff) against 0 mV behind the schematic, although
the DDA's DC outputs matched. We reran the bench's deck at tt on edited copies of that
extraction:

======================================================  ================
Extraction of the first cut                             latch_trip_mv
======================================================  ================
as extracted                                            -1.48
wire capacitors removed                                 -2.47
wire capacitors and resistor segments replaced by one   -2.42
device each
wire capacitors and the 14 dummy devices removed        0.00
======================================================  ================

Of the 14 dummies, only one sat on a node without a twin. XMkp2, XMkn2 and XMkn1 stood in one
PCell and XMkp1 beside it, with the row's dummy on KP1, and Magic booked 10.1 um2 of diffusion
and 52.6 um of perimeter on that dummy while KN1 was a single shared stripe. KP1 also carried
32 fF of wiring against almost none on KN1. We take this to be the cause: the CM devices of
the two halves then answer the latch's kick at the strobe differently. The first cut's heavy
wiring on AP and AN (91 fF each) only diluted it. The cross quad of copies now gives KP1 and
KN1 the same devices and junction areas, and the tracks give them the same wiring.

Coupling of each net to all other nets, from ``signoff extract signoff/drusk_dda.toml
drusk_dda`` (capacitors by net name, resistor nodes counted as one net):

==========  ==================  ==================
Pair        first cut (fF)      now (fF)
==========  ==================  ==================
QP / QN     53.5 / 57.8         54.87 / 54.82
AP / AN     90.6 / 92.1         44.69 / 44.92
XP / XN     47.2 / 49.9         50.22 / 50.15
KP1 / KN1   32.2 / 0.4          24.15 / 23.97
LP1 / LN1   25.7 / 24.1         10.61 / 10.58
LP2 / LN2   20.9 / 19.9         14.83 / 14.79
THP / THN   49.7 / 51.9         47.20 / 47.17
==========  ==================  ==================

Every pair now agrees within 0.8%. The largest single differences left are 0.4 to 0.5 fF,
to quiet nets only: AP sees more of PDX and VB from the clamps beside XMzp, AN more of the
resistor's inner nodes, and KP1 more of S.

Ports
-----

========================  ======  ==========================================
Port                      Layer   Place
========================  ======  ==========================================
VSS, VDDA                 Metal4  straps at the left edge
QP, QN, PB, PD            Metal3  left end of their tracks over the signal pair
THP, THN, AP, AN          Metal3  left end of their tracks over the threshold pair
NB                        Metal3  left edge, unconnected as in the schematic
========================  ======  ==========================================

Checks
------

Building takes about 6 CPU-s, and ``signoff extract`` about 3 s. The extraction holds 34
resistor segments (82 in the first cut). Each segment has its own two contact ends, so each
resistor still simulates slightly above the schematic's single device. LVS merges the segments
and compares the summed length.

Failures on the way
-------------------

- The via pads on the tracks are 0.29 um tall and the tracks were 0.28 um, which left
  0.005 um notches between two pads (M3.b). The tracks are now 0.3 um wide.
- PMOS cells 0.6 um apart leave their pSD boxes 0.24 um apart (pSD.b). A pSD box now fills
  each such gap between the two cells' own boxes.
- The first dummies had their gates on the well's supply and LVS kept them as extra devices.
  Each dummy gate is strapped to its own outer stripe.

Results
-------

Threshold bench without mismatch, extracted DDA with the other blocks as schematics
(``signoff run signoff/drusk_dda.toml -j 2``), against the first cut and against the
schematic (``signoff sim signoff/drusk_dda.toml threshold --corner C --schematic``):

=========================  =======  =======  =======
Figure                     tt       ss       ff
=========================  =======  =======  =======
threshold_e, first cut     0.4804   0.4906   0.4535
latch_trip_mv, first cut   -1.48    -1.32    -1.28
threshold_e, drawn         0.4913   0.5019   0.4691
latch_trip_mv, drawn       -0.49    -0.44    -0.42
k_cds, drawn               0.7765   0.8073   0.7130
threshold_e, schematic     0.4920   0.5066   0.4621
latch_trip_mv, schematic   0.00     0.43     -0.42
k_cds, schematic           0.7866   0.8174   0.7232
=========================  =======  =======  =======

The drawn threshold is within 0.007 e- of the schematic's at every corner. The bench bisects
the trip in steps that end near 1 mV of AP - AN, so a trip within 0.5 mV of zero reads as
0 or as about 0.45 mV either side. The tt deck rerun with its search range cut to a tenth puts the drawn
trip between -0.10 and 0 mV. k_cds stays 1.3% under the schematic's, from the 55 fF that
the wiring adds to each CDS read node.

Layout of the latch
===================

``layout/drusk_latch.py`` draws ``drusk_latch`` in the same way as the CTIA and the CDS bank:
KLayout draws the kit's PCells once into ``build/layout/drusk_latch_devices.gds``, and gdstk
places and wires them into ``build/layout/drusk_latch.gds``. Every size is read from
``spice/drusk_latch.spice``. The input pair has its 4 fingers of 6 um each at 1.2 um, and
every other device is its single finger (``doc/notes/layout-finger-width.rst``). The cell is
19.3 um wide and 34.5 um tall (665 um2). The drawn gate area is 78.3 um2, 14.4 um2 of it in
the two dummies. There is no MIM.

.. image:: ../layout_latch.png

Floor plan
----------

From the bottom, the cell holds:

- a VDDA rail, the PMOS of the strobe buffer and of the SR latch, a channel of Metal3 tracks
  for the strip's nets, and their NMOS on the middle VSS rail;
- the core NMOS on the same rail: XMna and XMnb as the two fingers of one PCell on the centre
  line (OA, VSS, OB), then XMra and XMsa on the left, XMrb and XMsc as their mirror image;
- a channel of five tracks: VSS, OA, OB, VSS, CKB from the top;
- the core PMOS: XMpa and XMsb on the left, XMpb and XMsd mirrored;
- a VDDA track, and one track level that carries DA on the left and DB on the right;
- the input row, the tail XMt on the centre line and the top VDDA rail.

The core is drawn as its left half (AP, DA, OA, SB) and the mirror image of that half (AN, DB,
OB, RB), so every device, gate bar, stub and via of one side has its twin at the same place on
the other. Metal4 risers for VSS, VDDA and CKB run up both edges over the dummies.

Matching
--------

- The input row is A A A A B B B B (A = XMia, B = XMib), with a drain stripe shared by each
  two fingers, so the row is its own mirror image with A and B exchanged. A dummy finger of
  the same size stands at each end, 0.3 um away, with gate and both stripes on VDDA. AP is
  contacted below its four fingers on a bar that leaves at the left edge, AN on its mirror
  image at the right edge. The DA stubs drop from the left half of the row to XMpa, and the
  DB stubs from the right half to XMpb.
- The pair has given up the common centroid of the first draw (A A B B B B A A), where the AP
  fingers stood at the row's ends and the AN fingers in the middle. No drawing of the two
  bars could give T, DA and DB the same coupling into AP as into AN there, and that cost a
  systematic offset of about 1.5 mV at tt. The centroids are now 6.3 um apart, so a linear gradient of
  threshold across the row shows up as an offset of 6.3 um times that gradient.
- The tail's T stripe stands on the centre line over the row's middle T stripe, and T joins
  the row's T stripes on a Metal1 bar above the row that spans it symmetrically.
- OA and OB cross on their two channel tracks, which with the tail is the only place in the
  core where the halves differ. Each net has one Metal2 column from its NMOS drain to its PMOS drain and two gate
  columns (cross-coupled pair, SR inverter) on the other side, the same layers and lengths
  for both. The tracks span the same width and lie between two VSS shields, so each has the
  other output on one side and VSS on the other, and CKB is kept one track away from both.
- The SR latch's inputs load OA and OB with equal inverters (XMsa and XMsb on OB, XMsc and
  XMsd on OA), mirrored like the rest of the core.

The extraction (``signoff extract``, capacitors by net name) shows every coupling of AP, DA
and OA equal to that of its twin within 0.01 fF:

==================  ===============  ===============
Coupling (fF)       A side           B side
==================  ===============  ===============
AP, AN to T         1.099            1.099
AP, AN to VDDA      3.858            3.866
AP, AN to CKB       0.170            0.164
AP, AN total        6.302            6.306
DA, DB to VDDA      1.047            1.047
DA, DB total        3.084            3.084
OA, OB to VSS       2.783            2.780
OA, OB total        7.977            7.975
==================  ===============  ===============

SB and RB still differ by 0.74 fF (4.08 against 4.82 fF), because the SR latch's NAND2 and
NAND3 stand side by side in the digital strip and not as mirror images. Both nodes move only
after the core has decided.

Systematic trip
---------------

The first draw tripped off centre. On the threshold bench (no mismatch, extracted latch,
other blocks as schematics) its trip at the preamp output was -1.45 mV at tt and -1.26 mV at
ff, where the schematic reads 0.000 mV at both, so the threshold fell by about 0.03 e-
against the schematic. The extraction of that draw gave these differences between the sides:

- T coupled 1.255 fF into AP against 0.994 fF into AN. The AP bar was the one nearer to the
  row (AN one bar level further down, its poly passing under the AP bar), and the outer AP
  fingers faced the row's end stripes of T.
- AP had 0.60 fF less to VDDA and 0.09 fF less to VSS than AN, and DA had 0.15 fF more
  wiring than DB (5.11 against 4.97 fF), 0.12 fF of it to VDDA. DA and DB ran on two
  different tracks (DA low, DB high) across the whole row, because their stripes stood at
  both ends (DA) and in the middle (DB).

With the mirrored row, bars and D tracks these differences vanish (table above), and the trip
moves into the bench's last bisection step next to zero at every corner:

==========================  =======  =======  =======
Trip (mV)                   tt       ss       ff
==========================  =======  =======  =======
first draw                  -1.45    -0.43    -1.26
mirrored core               +0.48    -0.43    +0.42
==========================  =======  =======  =======

The figures come from ``signoff run signoff/drusk_latch.toml`` on each draw (the first
draw's tt figure again from ``signoff sim signoff/drusk_latch.toml threshold --corner tt``).
The bisection's last steps sit about 1 mV apart at the preamp output, so +0.48 mV at tt means
that the latch decided low at 0 mV and high at +0.97 mV, where the first draw decided low at
-1.94 mV and high at -0.97 mV. Earlier runs on edited copies of the first draw's extraction
gave -0.49 mV without the couplings of AP and AN and +0.48 mV without any wire capacitance,
so the mirrored core behaves as a latch without wiring. What is left is within the latch's
memory of its last decision (up to 0.4 mV) and the bench's step.

Area
----

Dropping the second bar level and the second D track took 1.1 um off the height. The strobe
buffer and the SR latch still fill a strip about 12 um tall under the core, most of it
empty. Moving their columns beside the core's NMOS and PMOS rows would bring the cell to
about 450 to 520 um2, but the columns do not fit in the 5 um left on either side as they are
drawn now, and the CKB and VSS tracks that reach the edge risers would have to stop at the
core.

Ports
-----

=========  ======  ============================================
Port       Layer   Place
=========  ======  ============================================
VSS        Metal4  risers at both edges (labelled at the left)
VDDA       Metal4  risers at both edges (labelled at the left)
AP         Metal2  left edge, under the input row
AN         Metal2  right edge, under the input row
PD, LATCH  Metal3  left edge, channel of the digital strip
CMP        Metal3  right edge, channel of the digital strip
=========  ======  ============================================

Results
-------

``signoff run signoff/drusk_latch.toml -j 2`` ends SIGNOFF PASS. It finds no DRC violation,
LVS matches 29 devices and 7 ports, and the threshold bench (no mismatch, extracted latch,
other blocks as schematics) gives:

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
threshold_e (e-)       0.4977   0.4957   0.4761
latch_trip_mv          +0.48    -0.43    +0.42
split_e (e-)           0.0002   0.0003   0.0001
=====================  =======  =======  =======

``make build/layout/drusk_latch.gds`` takes about 5 CPU-s and ``signoff extract`` about 2 s.

Layout of the CDS bank
======================

``layout/drusk_cds.py`` draws ``drusk_cds`` from the kit's PCells and wires it explicitly
with gdstk. KLayout draws each PCell variant once into ``build/layout/drusk_cds_devices.gds``,
and the script places them and writes ``build/layout/drusk_cds.gds``. Every size is read
from ``spice/drusk_cds.spice``, and every device is drawn as the schematic's single finger,
so a changed switch or buffer only needs ``make layout``. The cell is 127.0 um wide and
151.5 um tall.

.. image:: ../layout_cds.png

Capacitor array
---------------

The 16 units of 750 fF (22.36 um square) stand in four columns of four. Pair A takes the left
two columns and pair B the right two, drawn as the mirror image of A, so the two pairs see the
same parasitics and meet only across a 3 um gap in the middle. In each half CR (r) and CS (s)
form a cross quad of two-unit blocks, with the top row first:

=======  =======  =======  =======
A outer  A inner  B inner  B outer
=======  =======  =======  =======
r        s        s        r
r        s        s        r
s        r        r        s
s        r        r        s
=======  =======  =======  =======

CR and CS of a pair share the centroid of their half. The two blocks of a column are 4.8 um
apart and the other rows 2.4 um. A ring of dummy units surrounds the array. They are 6 um wide
across the ring and as long as the live units along it, with both plates on VSS, joined around
the ring on Metal5 and TopMetal1.

A channel of 8.9 um between the two columns of a half carries four Metal4 lines: BR and BS on
the outside, next to the units, and AR and AS between them. Each unit reaches its lines
sideways, its bottom plate by a Metal5 strap from the plate's overhang, its top plate by a
TopMetal1 tab, a via to a Metal5 island and a Metal5 strap. No line passes under a unit. The
lines end on four Metal3 plate tracks above the pair's switches.

Switches and buffers
--------------------

Under each channel one row holds the pair's switches. XMrb and XMsb are the two fingers of one
PCell on VCM, centred under the lines, with XMdp and XMdn on either side. The VO-side
transmission gates (XMra1 with XMsa1, XMra2 with XMsa2) are two-finger PCells on VO, and the
shorting switches XMda1 and XMda2 stand beside them. Plate stripes of XMrb, XMsb and the
shorting switches join a neighbour's stripe of the same net low in the row, so no CR stub runs
up beside a CS stub. The power-down holds stand beyond XMdn, towards the cell's centre: XMhbr
and XMhbs as two fingers on VCM between BR and BS, then XMhar and XMhas between AR and AS.
Every gate is contacted below its channel. XMrp and XMrn share VCM as the two fingers of one
PCell on the cell's axis.

A channel of Metal3 tracks joins the switches to a row of phase buffers and the DDA gate reset
below it. PD takes the top track, next to the holds of both pairs, and comes down to the
gate reset's PD input on Metal4 and Metal2. The gate tracks lie below it, those of the two
pairs at the same heights, each in its own half. Below them QP and QN run over the same span between VSS and
VCM, with 1 um spaces, then VO, QR and VDDA. See ``doc/notes/layout-cds-split.rst`` and
``doc/notes/layout-cds-transfer.rst`` for the reasons.

Ports
-----

All ports are labelled in the top cell.

========  ======  =====================================
Port      Layer   Place
========  ======  =====================================
VDDA      Metal4  left edge strap (also at the right)
VSS       Metal4  left edge strap (also at the right)
VO, VCM   Metal3  left end of their channel tracks
QP, QN    Metal3  right end of their channel tracks
SRA ...   Metal2  bottom edge, one stub each for SRA,
                  SSA, RDA, SRB, SSB, RDB, QRST, PD
========  ======  =====================================

Checks
------

``make layout`` builds the GDS in about 4 CPU-s, and ``signoff extract
signoff/drusk_cds.toml drusk_cds`` extracts it in about 2 s. ``signoff run
signoff/drusk_cds.toml --only drc,lvs`` finds no DRC violation, and LVS matches all devices
and ports. Each bottom plate carries 48 fF in the extraction, 14 fF of it to its own top
plate, and QP and QN 16 fF each.

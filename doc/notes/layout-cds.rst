Layout of the CDS bank
======================

``layout/drusk_cds.py`` draws ``drusk_cds`` from the kit's PCells and wires it explicitly
with gdstk. KLayout draws each PCell variant once into ``build/layout/drusk_cds_devices.gds``,
and the script places them and writes ``build/layout/drusk_cds.gds``. Every size is read
from ``spice/drusk_cds.spice``, so a changed switch or buffer only needs ``make layout``.
The cell is 111.6 um wide and 161.1 um tall.

.. image:: ../layout_cds.png

Capacitor array
---------------

The 16 units of 750 fF (22.36 um square) form a 4 by 4 array, with CR and CS of pair A
(a, b) and of pair B (c, d) placed as below, row 0 at the bottom.

=====  =====  =====  =====
d      a      c      b
b      c      a      d
c      b      d      a
a      d      b      c
=====  =====  =====  =====

Every row and column holds one unit of each capacitor, so each centroid is the array's
centre. The pairs alternate as on a checkerboard, and the columns mirror onto each other
with A and B exchanged. A ring of dummy units surrounds the array. They are 6 um wide
across the ring and as long as the live units along it, which gives each live unit the
same neighbours on every side at a third of the area of full-size dummies. Both plates of
every dummy are on VSS, joined around the ring on Metal5 and TopMetal1.

The bottom plates (Metal5) drop straight to Metal3 lines that run under each column, one
line for each of the eight plate nets. A top plate reaches its line through a TopMetal1 tab
into the row gap below its unit, a Metal5 island and a via stack. The lines end in a band of
Metal4 trunks below the array, with a VSS shield between each two trunks.

Switches and buffers
--------------------

Below the trunk band one row holds the switches, drawn as a CR half and a CS half that are
alike. The sample switches of the two pairs are interdigitated in groups of eight fingers,
pair A on the outer four and pair B on the inner four, with every drain shared. The read
switches XMdp and XMdn are two fingers for each pair about a shared QP or QN source. The
plate nets rise from the row to their trunks on Metal5. Every gate is contacted below its
channel, behind a Metal1 bar of the group's source (see
``doc/notes/layout-cds-coupling.rst``).

A channel of Metal3 tracks joins the switches to a row of phase buffers and the DDA gate
reset below it. QP and QN run the whole width side by side between a VSS track and the
VCM track.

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

``make layout`` builds the GDS in about 3 CPU-s, and ``signoff extract
signoff/drusk_cds.toml drusk_cds`` extracts it in about 2 s. ``signoff run
signoff/drusk_cds.toml --only drc,lvs`` finds no DRC violation. LVS matches all devices and
ports once the three wire loads (XCvo, XCqp, XCqn) are gone from the schematic, because a
drawn block's wiring comes from its extraction.

Layout of the CTIA
==================

``layout/drusk_ctia.py`` draws ``drusk_ctia`` the same way as the CDS bank: KLayout draws the
kit's PCells once into ``build/layout/drusk_ctia_devices.gds``, and gdstk places and wires
them into ``build/layout/drusk_ctia.gds``. Sizes, lengths and finger counts are read from
``spice/drusk_ctia.spice``, and every finger is w / ng wide
(``doc/notes/layout-finger-width.rst``). Only the arrangement is the layout's own, set by a
few constants at the top of the script (``SINK_GROUPS``, ``TAIL_ROW``, ``CAP_ROWS``), so a
new size only needs ``make layout``. The cell is 101.0 um wide and 134.6 um tall.

.. image:: ../layout_ctia.png

Devices
-------

The transistors stand in rows, from the bottom:

- the folding sinks XM3l and XM3r, four rows of one PCell each, every row on its own VSS rail
  under a channel of DL, NBL and DR;
- the NMOS bias, power-down clamps and reset drivers on the VSS rail;
- the NMOS cascodes XM4l and XM4r;
- the PMOS cascodes XM6l and XM6r, then the tail XMt in two PCells of 24 fingers;
- the PMOS mirror XM5l and XM5r, the PMOS bias, clamps and drivers on the VDDA rail, the input
  pair in a well of its own tied to TAIL, Rg, the reset T-switch and VP's hold switch XSh.

The input pair, the folding sinks and the PMOS mirror share a source within each pair, and are
drawn finger by finger as ABBA groups with a drain of the outer device at each end. The sinks'
rows alternate which device is outside. The cascodes share no source, so each device is two
PCells of half its fingers and the four stand A B B A, the right two mirrored.

Between each two rows a channel of Metal3 tracks carries the nets. Each channel has one set
of tracks for the row above and one for the row below, so the stubs of the two rows never
cross, and Metal4 risers join a net's tracks from channel to channel.

Capacitors
----------

The array is eight units of 5.77 um (50 fF) wide and five high. Cf sits at the centroid of the
ten Cin units, five in the row below it and five above, and the other seven inner places are
dummies with both plates on VSS. The 22 units of the hold capacitor (VP on top, VSS below)
make the ring around them, so every Cin and Cf unit has a unit on every side. SUM leaves
through one island below the inner units and reaches Rg and XS1 in the top row. Cf's bottom
plate (VO) leaves along the column gap to its left, the two Cin rows (COL) join under the left
column on Metal4, and VP leaves the ring's bottom row through a TopMetal1 tab and an island on
its track above the top row.

Ports
-----

========  ======  =====================================
Port      Layer   Place
========  ======  =====================================
VDDA      Metal4  left edge strap (also at the right)
VSS       Metal4  left edge strap (also at the right)
PD, NB    Metal3  left end of their tracks, channel above the NMOS bias
RST       Metal3  left end of its track, channel above the NMOS bias
PB, VCM   Metal3  left end of their tracks, under the top row
VO        Metal3  right end of its track, channel above the NMOS cascodes
COL       Metal5  bottom plate of the lower-left Cin unit
========  ======  =====================================

Checks
------

``signoff run signoff/drusk_ctia.toml --only drc,lvs`` finds no DRC violation, and LVS matches
all devices and ports. Building takes about 4 CPU-s and ``signoff extract`` about 2 CPU-s.
Beside the capacitor array, 41 by 39 um at the top right is unused, because the row of the
PMOS cascodes and the tail sets the width.

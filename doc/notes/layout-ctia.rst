Layout of the CTIA
==================

``layout/drusk_ctia.py`` draws ``drusk_ctia`` the same way as the CDS bank: KLayout draws the
kit's PCells once into ``build/layout/drusk_ctia_devices.gds``, and gdstk places and wires
them into ``build/layout/drusk_ctia.gds``. Sizes are read from ``spice/drusk_ctia.spice``.
The finger counts are the layout's own and sit in one table at the top of the script
(``PAIRS``, ``UNITS``, ``TAIL_FINGERS``), so a new width only needs ``make layout``. The cell
is 89.7 um wide and 120.4 um tall.

.. image:: ../layout_ctia.png

Devices
-------

The transistors stand in four rows, from the bottom:

- the folding sinks XM3l and XM3r, then the NMOS bias, power-down clamps and reset drivers,
  all on the VSS rail;
- the NMOS cascodes XM4l and XM4r;
- the PMOS cascodes XM6l and XM6r, then the tail XMt;
- the PMOS mirror XM5l and XM5r, the PMOS bias, clamps and drivers on the VDDA rail, the
  input pair in a well of its own tied to TAIL, Rg, and the reset T-switch.

The input pair, the folding sinks and the PMOS mirror share a source within each pair, and are
drawn as one PCell of drain-sharing finger pairs in the order ABBA, repeated (three times for
XM1 and XM3, twice for XM5). The cascodes share no source, so each device is two PCells and
the four stand A B B A. The finger widths follow from the netlist's widths, 5 um for XM1,
14.17 um for XM3 and 16 um for XMt at the present sizes.

Between each two rows a channel of Metal3 tracks carries the nets. Each channel has one set
of tracks for the row above and one for the row below, so the stubs of the two rows never
cross, and Metal4 risers join a net's tracks from channel to channel.

Capacitors
----------

The eleven 50 fF units (5.77 um square) and 24 dummies of the same size form a 7 by 5 array.
Cf is the centre unit, the ten Cin units fill the rows above and below it, and the rest of
the middle row and a ring around the array are dummies with both plates on VSS. All top
plates are SUM and are joined on TopMetal1. SUM leaves through one island below the array
and reaches Rg and XS1 in the top row. Cf's bottom plate (VO) leaves along the column gap to
its left, and the two Cin rows (COL) join under the left dummy column on Metal4.

Ports
-----

========  ======  =====================================
Port      Layer   Place
========  ======  =====================================
VDDA      Metal4  left edge strap (also at the right)
VSS       Metal4  left edge strap (also at the right)
PD, NB    Metal3  left end of their tracks, lowest channel
RST       Metal3  left end of its track, lowest channel
PB, VCM   Metal3  left end of their tracks, under the top row
VO        Metal3  right end of its track, second channel
COL       Metal5  bottom plate of the lower-left Cin unit
========  ======  =====================================

Checks
------

``signoff run signoff/drusk_ctia.toml --only drc,lvs`` finds no DRC violation. LVS matches
all 48 devices and 9 ports once the two wire loads (XCwvo, XCwsum) are gone from the
schematic. Building takes about 4 CPU-s and ``signoff extract`` about 2 CPU-s.

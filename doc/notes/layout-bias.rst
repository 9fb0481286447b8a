Layout of the bias
==================

``layout/drusk_bias.py`` draws ``drusk_bias`` like the CTIA and the CDS bank: KLayout draws
the kit's PCells into ``build/layout/drusk_bias_devices.gds``, and gdstk places and wires them
into ``build/layout/drusk_bias.gds``. Sizes, lengths, finger counts and the copies of XRrep
are read from ``spice/drusk_bias.spice``, and every finger is w / ng wide at the schematic's
length (``doc/notes/layout-finger-width.rst``). The cell is 48.9 um wide and 31.8 um tall
(1556 um2, 1519 um2 by the LVS figure).

.. image:: ../layout_bias.png

Floor plan
----------

The resistor strips stand on the left, and the hold capacitor XCh (26 by 26 um, 676 um2, no
dummies) is placed over them and over the left end of the transistor rows. Its bottom plate
(VSS, Metal5) shields the strips and the tracks below it. NG leaves the top plate through a
TopMetal1 tab to an island above the plate and comes down on a Metal4 riser. The transistors
stand in three rows on the right, from the bottom:

- the NMOS mirror, which shares its channel of RS, SREP and SCOL with the resistors;
- the start-up devices, clamps, the thick-oxide hold switch XMhd, the track switch and the
  NMOS half of the phase buffer, on a VSS rail of their own;
- the PMOS mirror, clamp, transmission-gate PMOS and buffer in one well under the VDDA rail,
  with the long pull-up XMsw above the small devices.

The two upper rows share one channel. Stubs of the NMOS row rise into it on Metal4 and those
of the PMOS row come down on Metal2, so the rows need only one set of ten tracks. Metal4
risers over the resistors join the tracks of PB, NB, NCOL and NG from channel to channel.

Matching
--------

- PMOS mirror: one PCell of six 8 um fingers, dummy, XM3, XMrp, XMrp, XM4, dummy. The
  sources are shared, XM3 and XM4 stand symmetric about the replica's centre, and the end
  dummies sit on the PB and NB drains.
- NMOS mirror: XM1 stands between the two halves of XM2 (two fingers each), so the two share
  a centroid, and XMcol stands between the two fingers of XMrn. These are six PCells in a row,
  0.8 um apart, with a dummy at each outer end and on either side of XM1. XM1 and XM2 have different sources, so they
  cannot share diffusion without a dummy that joins two nets.
- Resistors: each is folded into four equal strips joined in series on metal (24 um for
  XRrep and XRcol, 17 um for RS). The bank of 0.5 um strips is ordered A A B B C C C C B B A A
  (A and B the two copies of XRrep, C the sink resistor XRcol), so all three share a centroid,
  with a dummy strip at each end. RS has a bank of its own with a dummy at each end.

Every dummy has its gate (or both heads) and both stripes on one net, so LVS drops it as
shorted. Dummy fingers whose gate sat on the rail while their stripes joined a signal net
were first counted as extra devices and failed LVS. The strips of a bank are 0.3 um apart,
closer than the spacing of their pSD and EXTBlock, and the first draw broke pSD.b and EXTB.b
in the notches between the strips' heads. Both layers are now drawn over the whole bank, and
the two banks are 0.9 um apart. Metal3 tracks are 0.3 um wide, so the 0.29 um landing pads
leave no notch along them (M3.b).

Ports
-----

========================  ======  ==========================================
Port                      Layer   Place
========================  ======  ==========================================
VSS                       Metal4  strap at the left edge
VDDA                      Metal4  strap at the right end of the VDDA rail
COL, PB, NB               Metal3  right edge, tracks above the NMOS mirror
PD, TRK                   Metal3  right edge, tracks under the PMOS row
========================  ======  ==========================================

Results
-------

``signoff run signoff/drusk_bias.toml`` finds no DRC violation, LVS matches 28 devices and
7 ports, and the extraction carries 187 fF of wiring. The startup bench (the macro's mirror
gates and 100 fF of route on NB and PB), run on the extraction and on the schematic, gives:

=====================================  ==========  ==========  ==========
Figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
start_us, extracted                    0.501 us    0.670 us    0.423 us
start_us, schematic                    0.477 us    0.635 us    0.403 us
core current (RS), extracted           4.73 uA     3.41 uA     7.08 uA
core current (RS), schematic           4.80 uA     3.46 uA     7.20 uA
column sink at 0.4 V, extracted        4.64 uA     3.30 uA     6.64 uA
column sink at 0.4 V, schematic        4.71 uA     3.35 uA     6.73 uA
=====================================  ==========  ==========  ==========

The drawn core carries about 1.5% less current at every corner. Each strip of RS has its own
contact heads, and the three extra pairs add about 210 ohm (1.2%) to its 18 kOhm. In moderate
inversion the core current falls by a little more than the resistance rises. XRrep and XRcol gain their extra heads alike, so the sink still
copies the core. NG couples 1.21 fF to TRKB and 1.06 fF to TRKI, and 0.59 fF to TRK.

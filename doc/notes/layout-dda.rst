Layout of the DDA
=================

``layout/drusk_dda.py`` draws ``drusk_dda`` the same way as the CTIA and the CDS bank: KLayout
draws the kit's PCells once into ``build/layout/drusk_dda_devices.gds``, and gdstk places and
wires them into ``build/layout/drusk_dda.gds``. Sizes, lengths and finger counts are read from
``spice/drusk_dda.spice``, and every finger is w / ng wide at the schematic's length
(``doc/notes/layout-finger-width.rst``). The preamplifier's offset is most of the threshold
spread of the channel, so every matched group is drawn common-centroid with dummies at the
ends of its rows. The cell is 155.2 um wide and 70.9 um tall (11,000 um2).

.. image:: ../layout_dda.png

Arrangement
-----------

From the bottom, the cell holds two rows of NMOS loads around a shared channel, the replica and
the power-down clamps, the common-mode devices, one row of PMOS devices in an NWell with its
VDDA tie on top, and the sense resistors with the two MIM capacitors above them. Between each
two rows a channel of Metal3 tracks carries the nets, and Metal4 risers join a net's tracks
from channel to channel. VSS and VDDA run up the left edge on Metal4.

Matched groups
--------------

=====================  ====================================================================
Group                  Drawing
=====================  ====================================================================
XMsp, XMsn             two PCells of 18 fingers, ABBAABBA and BAABBAAB in two-finger units
                       on TS, one on either side of the tail XMts
XMtp, XMtn             two PCells of 10 fingers, ABBA and BAAB on TT, outside the signal pair
XMlp1-3, XMln1-3       two rows of one PCell each, the two stacks in the order p n and n p
XMkp1-2, XMkn1-2       XMkp2, XMkn2, XMkn1 in one PCell and XMkp1 beside it (A B B A)
XRp, XRn               interleaved strips, 40 segments of 13.25 um each
XCp, XCn               side by side, mirrored about the axis between AP and AN
=====================  ====================================================================

- Each load PCell holds one unit of each stack, S L U T U L S with S on VSS, so the three
  devices of a stack share diffusion and one gate line. The upper row is the lower one with
  the stacks swapped, so the two rows form a cross quad of stack units, and it is set 3 um to
  the right so that the stubs of the two rows never meet in their shared channel. The replica
  is two more units of the same kind in the row above.
- Every matched PCell ends in a dummy finger at each end. A dummy sits on the row's end
  stripe, and its gate is strapped to that stripe on Metal1, so it has one net on source,
  drain and gate and LVS drops it: VSS in the load rows, TS and TT in the pairs, KP1 in the
  common-mode row.
- The pairs' gates are contacted below their channel, the first input on the first bar level
  and leaving left, the second one level lower and leaving right, alike in all four PCells.
- The resistor array has a dummy strip at each end, shorted on Metal1. XRp takes the odd
  strips and XRn the even ones, each chain folding on Metal2 lanes at alternate ends. At each
  end one chain uses the inner lane and the other the outer lane, the other way round at the
  far end, so both see the same links. Both chains start at the left end (AP and AN next to
  each other) and meet at S at the right end. The kit's rppd PCell leaves pSD and EXTBlock
  notches between strips at a 0.9 um pitch, so one pSD and one EXTBlock cover the array.
- XCp and XCn stand over the left end of the resistor array with their bottom plates (S)
  abutting. Each top plate leaves through a TopMetal1 tab to an island 2 um from the axis,
  and its riser runs down on Metal4 past the resistor terminal to the three channels, so
  AP and AN have the same wiring on the same layers. Their bottom plate reaches S's riser
  at the far end of the array on Metal5.

The channels are ordered so that AP and AN, QP and QN, and THP and THN each lie between tracks
that are still while the preamplifier works. In the channel under the PMOS row AP and AN lie on
either side of the VSS track, each next to its own cascode source (XP or XN).

Note that the sense resistors are 40 segments in series in the extraction, each with its
own two contact ends (about 70 ohm each in the model), so each resistor simulates about 2%
above the schematic's single device. LVS merges the segments and compares the summed length.

Ports
-----

========================  ======  ==========================================
Port                      Layer   Place
========================  ======  ==========================================
VSS, VDDA                 Metal4  straps at the left edge
QP, QN, THP, THN, PB, PD  Metal3  left end of their tracks, under the PMOS row
AP, AN                    Metal3  left end of their tracks, under the PMOS row
NB                        Metal3  left edge, unconnected as in the schematic
========================  ======  ==========================================

Checks
------

Building takes about 4 CPU-s, and ``signoff extract signoff/drusk_dda.toml drusk_dda`` about
3 s. The extraction lists every finger at the schematic's width: 36 PMOS fingers of 9.75 by
1 um and 20 of 9.75 by 2 um (the pairs with their dummies), 40 NMOS fingers of 2.5 by 10 um,
six of 3.5 by 10 um, and the 8 um units of the tails and XMrs.

Failures on the way
-------------------

- The first dummies had their gates on the well's supply (VDDA, or VSS in the common-mode row)
  and source and drain on the end stripe's net. LVS kept them as extra devices on TS, TT and
  KP1. Each dummy gate is now strapped to its own outer stripe, and LVS drops the dummies.
- The rppd PCells at a 0.9 um pitch abut in SalBlock but leave 0.04 um notches in pSD and
  EXTBlock (pSD.b, EXTB.b, 405 errors). One box of each now covers the array.
- The first track order put QN beside THP in the channel under the PMOS row (14.3 fF), AP
  beside AN there (36.9 fF), and AN beside VB in the channel above the replica (AN 83.9 fF
  in all, AP 79.6 fF). The threshold bench then read 0.476 e- at tt against 0.492 e- on the
  schematic, with the latch's trip at -2.47 mV of AP - AN against 0 mV. With the present
  order AP and AN carry 90.7 and 92.2 fF, couple 4.0 fF to each other, and QP and QN carry
  53.5 and 57.8 fF.

Results
-------

Operating point with the bias and latch schematics, pins at VCM (scratch deck on the
extracted DDA against its schematic):

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
supply, schematic      16.809 uA   11.856 uA   25.641 uA
supply, extracted      16.809 uA   11.856 uA   25.642 uA
AP and AN, schematic   379.70 mV   379.08 mV   405.84 mV
AP and AN, extracted   379.70 mV   379.08 mV   405.86 mV
gain, schematic        31.24       27.86       26.99
gain, extracted        31.79       28.33       27.38
=====================  ==========  ==========  ==========

The gain is 1.5 to 1.8% higher in the extraction, because of the resistors' 80 contact ends.

Threshold bench without mismatch, extracted DDA with the other blocks as schematics
(``signoff run signoff/drusk_dda.toml``):

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
threshold_e (e-)       0.4804   0.4906   0.4535
latch_trip_mv          -1.48    -1.32    -1.28
k_cds                  0.7811   0.8111   0.7202
schematic threshold_e  0.492
schematic k_cds        0.7866
=====================  =======  =======  =======

The trip of the latch behind the drawn DDA still sits 1.3 to 1.5 mV of AP - AN from that
behind the schematic, with no DC offset at the DDA's output.

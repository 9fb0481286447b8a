Finger widths in the drawn CTIA and CDS bank
============================================

LVS compares the total width of a device, not the width of its fingers, and the first draw of
both blocks chose finger counts of its own. Each of the CTIA's folding sinks (then w = 170 um,
ng = 68) was drawn as 12 fingers of 14.17 um, the tail (48 PB units of 8 um) as 24 fingers of
16 um, and each device of the input pair as 12 fingers of 5 um. The CDS bank drew its sample
switches as four fingers of a quarter of their width and its read switches as two of half.

The sg13_lv model has strong narrow-width effects, so a mirror keeps its ratio only between
fingers of one width. XM3 copies the 2.5 um diode XMbl2 of that time, and the tail copies the
8 um PMOS unit of drusk_bias. With wide fingers the sinks and the tail carried far more current
per micron than their references. The loop bench on the extracted CTIA read 532 uA at tt and
748 uA at ff, where the schematic of that time read 323 and 526 uA.

Fix
---

Every device is now drawn with exactly ng fingers of w / ng at the schematic's length. The
scripts read w, l and ng from the netlist, and only the arrangement is the layout's own:

- pairs that share a source (XM1, XM3, XM5) are interdigitated finger by finger in ABBA groups,
  with a drain of the outer device at each end. The folding sinks are four such PCells, one a
  row, and the outer device alternates from row to row;
- pairs that share no source (XM4, XM6) stand as four PCells of half the fingers, A B B A, the
  right two mirrored;
- the tail is two PCells of 24 fingers;
- every CDS device is one finger, and the CR and CS switches of a pair that share a node are
  the two fingers of one PCell.

A listing of the extracted fingers against w / ng, device by device (matched by model, length
and nets), finds every finger of both blocks at the schematic's width. The folding sinks'
1.4706 um (100 um over 68 fingers) is drawn at 1.47 um, the 10 nm step on which the kit's
PCells place their contacts, which is also the width of their diode XMbl2.

Results
-------

Loop bench, extracted CTIA against its schematic, without mismatch (`signoff sim CONFIG loop
--corner C`, with CONFIG a copy of `signoff/drusk.toml` that gives drusk_ctia its layout). The
node voltages are those of the reset state's operating point, whose supply also feeds the bias,
the CDS bank and the column's follower.

=====================================  ==========  ==========  ==========
Figure                                 Schematic   Extracted   Difference
=====================================  ==========  ==========  ==========
CTIA supply current, tt                331.4 uA    331.3 uA    -0.04%
CTIA supply current, ss                228.0 uA    227.9 uA    -0.04%
CTIA supply current, ff                520.7 uA    520.5 uA    -0.03%
reset state's supply, tt               357.95 uA   357.82 uA   -0.04%
DL, reset state, tt                    223.16 mV   223.23 mV   +0.03%
DR, reset state, tt                    210.60 mV   210.66 mV   +0.03%
MIR, reset state, tt                   671.69 mV   671.83 mV   +0.02%
=====================================  ==========  ==========  ==========

The phase margins lose a little to the wiring (DL and DR now couple 14 fF to each other,
because the sinks' narrow fingers put a DL and a DR stripe beside every source stripe). The
reset state reads 72.3, 80.8 and 69.9 degrees at tt, ss and ff against 76.2, 86.0 and 73.5 on
the schematic, the amplify state 110.1, 125.6 and 110.5 against 111.3, 127.3 and 111.6.

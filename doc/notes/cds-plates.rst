CDS capacitor plates turned over
================================

A cap_cmim's bottom plate is Metal5, and it carries about 29 fF to VSS on each 750 fF unit
of the CDS bank; the top plate, reached through TopVia1 on TopMetal1, carries little. The
bank had its bottom plates on the DDA side (BR, BS). There the parasitic divides the read,
and with the plates' common mode on a pair's first read it adds a term of its own. A shield
or a block under the array would raise it about six times.

Fix
---

Both capacitors of each pair are now written top plate first on the DDA side
(``XCr1 BR AR cap_cmim``), so the Metal5 plates sit on the VO side (AR, AS). That side is
driven by the CTIA while sampling and shorted by the read switches during the read, so its
parasitic loads VO and cancels between QP and QN. ``layout/drusk_cds.py`` takes the plate of
each side from ``TOP_PLATE`` and ``BOTTOM_PLATE``. The bottom-plate lines still run outside
in each channel, next to the units, and CR's top-plate track stays apart from CS's. No shield
is drawn; one would go inside the bank, where its own row sees it.

Results
-------

Threshold bench without mismatch on the channel with all five blocks drawn and simulated
from their reduced extraction (``signoff sim signoff/drusk.toml threshold --corner
tt,ss,ff --samples 0``), pins at 5.9 mV. The figures before were taken in a scratch copy of
revision 511acc2 with ``spice/drusk_cds.spice`` and ``layout/drusk_cds.py`` of revision
389f0ff; the figures after are revision 511acc2 itself.

======  ============  ===========  =====================  ====================
Corner  k_cds before  k_cds after  threshold before (e-)  threshold after (e-)
======  ============  ===========  =====================  ====================
tt      0.7620        0.7649       0.5064                 0.5118
ss      0.7936        0.7960       0.5645                 0.5692
ff      0.6990        0.7013       0.4916                 0.5013
======  ============  ===========  =====================  ====================

The transfer rises by 0.3%, because QP and QN no longer carry the bottom plates. The
threshold rises by 0.005 e- at tt and ss and 0.010 e- at ff. That is the first-read term
leaving: with the bottom plates on QP and QN it had lowered every corner's threshold, most
at ff. The bank's own configuration (CDS bank drawn, the other blocks as schematics) meets
its row at every corner (``signoff run signoff/drusk_cds.toml``).

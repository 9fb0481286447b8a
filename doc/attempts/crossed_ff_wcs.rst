Threshold at ff devices with wcs passives
=========================================

The crossed corner ff_wcs (ff devices, wcs resistors and capacitors, 1.32 V, 85 C) lies
outside the three sign-off corners. Each attempt below is a run of the threshold bench in a
copy of `signoff/drusk.toml` with the crossed corners added (`doc/notes/crossed-corners.rst`).

Attempt 1
---------
CTIA with VP held on 22 units (1.1 pF), pins at 6.0 mV, schematic: 0.4039 e- without
mismatch and a mean of 0.4043 e- over 20 samples (sigma 0.105 e-). The offset of VS - VR at
no charge is 0.52 mV at VO, of which 0.54 mV is the jot model's floating-diffusion leakage
(0.33 pA, its 2 um follower's gate current), and the wcs capacitors raise k_cds to 0.786
against 0.723 at ff.

Attempt 2
---------
VP held on 44 units (2.2 pF), so that three quarters of the summing node's gate-current
drift remain to offset the leakage, pins at 5.9 mV, schematic, no mismatch: 0.412 e- at
ff_wcs, with 0.494, 0.490 and 0.504 e- at tt, ss and ff. The gain of 0.02 e- at ff_wcs did
not justify another 1.1 pF in the drawn CTIA, so the design kept 22 units.

State
-----
With the drawn CTIA and CDS bank and the pins at 5.9 mV, ff_wcs reads 0.393 e- without
mismatch. The row stays listed in `signoff/pending` under crossed_ff_wcs.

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

Attempt 3
---------
A CDS interval of 450 ns instead of 500 ns: SR over cycles 0 to 7, JTX on cycle 9 and SS
over cycles 10 to 16. The FD leak and the summing node's drift act over the interval, so
both should shrink by a tenth. One whole cycle still lies between each sample's end and
the next disturbing edge (JTX after SR, LATCH after SS), but the CTIA has 350 ns instead
of 400 ns to recover from the JTX kick before SS ends.

The timing was changed in `drusk/phases.py` of a working copy only, which reaches the
benches that drive the phases themselves (threshold, offset_terms, noise and model). The
RTL sequencer and the chain bench were left as they are, so the product keeps SR 0-6, JTX 8
and SS 9-16. The configuration was a copy of `signoff/drusk.toml` with the ff_wcs corner
of `doc/notes/crossed-corners.rst` added, so the CTIA and the CDS bank were simulated from
their extraction. Each corner was run without mismatch with both timings, on one thread::

    signoff sim crossed.toml model --corner CORNER --samples 0 -j 1 --out DIR

The model bench splits the threshold into shares and also runs the threshold bench's
transient, whose mean of the two halves is the transistors' figure. Pins at 5.9 mV, in e-:

======  ========  ======  =======  ======  ============  ===========  ===========
Corner  Interval  pins    fd_leak  kick    summing_node  model        transistors
======  ========  ======  =======  ======  ============  ===========  ===========
tt      500 ns    +0.545  -0.048   -0.021  +0.009        0.484        0.502
tt      450 ns    +0.545  -0.043   -0.028  +0.014        0.488        0.506
ss      500 ns    +0.512  -0.014   +0.016  +0.007        0.522        0.546
ss      450 ns    +0.512  -0.013   +0.068  +0.005        0.572        0.612
ff      500 ns    +0.646  -0.202   -0.043  +0.076        0.477        0.476
ff      450 ns    +0.646  -0.180   -0.055  +0.072        0.482        0.480
ff_wcs  500 ns    +0.569  -0.165   -0.048  +0.033        0.385        0.389
ff_wcs  450 ns    +0.569  -0.147   -0.061  +0.043        0.402        0.406
======  ========  ======  =======  ======  ============  ===========  ===========

The column sink's and the quantizer's shares stay within 0.005 e- and are left out. These runs split
the terms with the nominal CTIA gain of 10. The model now uses its measured gain (9.2 at
tt), which moves a little of the FD leak's share into the summing node's and leaves their
sum and the thresholds unchanged. The
FD leak shrinks as expected, by 0.018 e- at ff_wcs, and the summing node's share grows by
0.010 e- there, but the kick, with 50 ns less to settle, takes back 0.013 e-. ff_wcs
gains 0.017 e- and reads 0.406 e-, 0.006 e- inside the limit.

At ss the kick's share rises from +0.016 to +0.068 e- and the threshold reaches 0.612 e-
without mismatch, above the specification's 0.6 e-. The threshold bench alone with the
same timing (`signoff sim crossed.toml threshold --corner ss --samples 0 -j 1`) gives the
same 0.612 e-, with an offset of VS - VR of -0.205 mV at VO. The nominal figure is
already above the limit, so the run of 20 samples at ss was not made.

The waveforms of the offset_terms runs at ss, rerun with `wrdata` and a longer stop, show
why. During JTX, VO clips at 27 mV. When JTX falls it has to climb 0.37 V, and the last
millivolts settle with a time constant of about 45 ns. VO is 0.24 mV short of its final
value at the end of SS with 450 ns (348 ns after JTX falls), against 0.055 mV with 500 ns.
The difference between the runs with and without JTX falls below 2 uV about 1 us after
JTX falls.

The baseline at ff_wcs reads 0.389 e- here, against the 0.393 e- recorded earlier. The
threshold bench alone (`signoff sim crossed.toml threshold --corner ff_wcs --samples 0 -j 1`)
gives 0.3887 e- with the same k_cds (0.778) and offset_vo_mv (0.612) as that run. Its trip
search read -0.45 mV at the preamp output, within the latch's memory, which is worth about
0.006 e-. The eight model runs took 2.1 to 2.4 CPU-min each.

State
-----
With the drawn CTIA and CDS bank and the pins at 5.9 mV, ff_wcs read 0.393 e- without
mismatch (0.389 e- in the baseline of attempt 3). A CDS interval of 450 ns lifts it to
0.406 e- but puts ss at 0.612 e-, above the specification's 0.6 e-, because the CTIA
recovers from the JTX kick with a time constant of about 45 ns there. That timing was only
tried on the bench-driven phases and is not in the product, whose RTL and chain bench keep
SR 0-6, JTX 8 and SS 9-16. The row stays listed in `signoff/pending` under crossed_ff_wcs.

With every block drawn, the CDS plates turned over and the pins at 5.56 mV (set at tt for
0.500 e-), ff_wcs reads 0.397 e- without mismatch (`signoff sim crossed.toml threshold
--corner ff_wcs --samples 0`, with `crossed.toml` a scratch copy of `signoff/drusk.toml` at
the revision that sets those pins, plus the ff_wcs corner). k_cds is 0.760 there and
offset_vo_mv 0.607. This is a new measurement of the same design choice, not a fourth
attempt.

With every CDS plate held at VCM in power-down and the wake-up wait at 12 cycles (revision
4c697cc), ff_wcs reads 0.399 e- without mismatch, with k_cds 0.760 and offset_vo_mv 0.608
(`signoff sim crossed.toml threshold --corner ff_wcs --samples 0`, with `crossed.toml` a
scratch copy of `signoff/drusk.toml` at that revision plus the ff_wcs corner). This too is a
new measurement, not an attempt.

First valid bit after a release
===============================

The first_bit rows hold the threshold of the first valid bit after a release of PD to 0.4
to 0.6 e-, after a power-up, a long and a short power-down, at tt, ss, ff and ff at 0 C.
On revision a5c6c15 the bench read 0.614 e- after the short power-down at ss, and 0.392
and 0.368 e- after the power-up and the long power-down at ff 0 C
(``doc/notes/first-bit-release.rst``). Each attempt is a run of
``signoff sim CONFIG first_bit --corner C --samples 0`` at every corner, ``--at temp=0`` at
ff, without mismatch.

Attempt 1
---------
Every CDS plate held at VCM in power-down by four NMOS switches a pair, wake-up wait
W = 8. Configuration: a scratch copy of ``signoff/drusk.toml`` with the CDS bank as
schematic and the other blocks from their reduced extraction. The three cases agreed to
0.001 e- at each corner, and every figure met the rows: 0.502, 0.574, 0.470 and 0.440 e-
at tt, ss, ff and ff 0 C. They stood 0.042, 0.070, 0.032 and 0.028 e- above the later bits
of the pair, because the bias still settles in slot 0. With the drawn bank, whose later
bits read about 0.03 e- higher at ss, the ss figure would have reached 0.60 e-.

Attempt 2
---------
As attempt 1 with W = 12 and then W = 14 in the bench's phases, at tt and ss. The first
bit stood 0.012 and 0.023 e- (W = 12) or 0.007 and 0.013 e- (W = 14) above the later ones.

Attempt 3
---------
The design: the hold, the CDS bank redrawn and extracted, and W = 12 in the sequencer and
the benches, in the ``signoff run`` of CI at revision 4c697cc. Power-up, long and short
power-down read
0.505, 0.504 and 0.504 e- at tt, 0.556, 0.556 and 0.557 e- at ss, 0.488, 0.490 and
0.489 e- at ff, and 0.460, 0.460 and 0.459 e- at ff 0 C. Every row is met.

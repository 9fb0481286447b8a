threshold_mean
==============

The row asks for a mean threshold of 0.4 to 0.6 e- at tt, ss and ff with the threshold
pins set once. Each attempt below is a run of the threshold bench (`bench/threshold.py`,
schematic, no mismatch) at the corners named; the figure is threshold_e of half A.

Attempt 1
---------
First cut: 0.3 um jot follower, CDS sample switches of 2 um (NMOS) and 4 um (PMOS), pins
at 5.8 mV as planned. tt gave -1.16 e-. VS - VR held 5.4 mV at no charge, because the
column and the 7.7 kOhm sample path had not settled from the JTX kick by the end of SS.

Attempt 2
---------
CDS switches widened to 6 um, jot follower widened to 2 um (about 100 uS), pins at 7.0 mV
from the tt result. tt 0.485, ss 0.071, ff -0.137 e-. The offset of VS - VR at no charge
was 0.47, 2.16 and 2.71 mV at VO. Part of it was a simulator leak on the floating
diffusion (`doc/notes/gmin-stepping-leak.rst`).

Attempt 3
---------
Column sink gate held on 1 pF between the samples (for the noise row), gmin 1e-15 S and
rshunt 1e15 ohm in every run, pins still 7.0 mV. tt 0.54, ss 1.08, ff 0.18 e-. The offset
of VS - VR at no charge is now +0.3 mV at tt, -1.4 mV at ss and +1.65 mV at ff. At ss the
CTIA is still rising out of the JTX kick at the end of SS (VO 409.3 mV at cycle 16.9 and
412.3 mV at cycle 19.9). At ff the jot follower's gate current (0.5 pA at 85 C, thin
oxide) drains FD by about 0.35 mV over the 450 ns between the samples.

The pins were then set to 6.5 mV, which put tt at 0.48 e- without mismatch. The sign-off
run with that setting gave means of 0.50, 1.04 and 0.20 e- over the mismatch samples at
tt, ss and ff, with sigmas of 0.108, 0.209 and 0.217 e-.

Attempt 4
---------
The terms of VS - VR at no charge were read from waveforms at the R and S samples
(`doc/notes/offset-balance.rst`) and each was removed at its cause:

- JTX kick at ss: the CTIA's folded branches at 1.5 times the current, JTX for one cycle
  and SS over cycles 9 to 16 (`doc/notes/ctia-kick-recovery.rst`).
- FD leak at ff: a thick-oxide reset device in the jot model.
- Column sink at ff: its power-down clamp, which leaked the held gate, is thick oxide.
- Reset tail at ss: with JRST over cycles 0 and 1 the column was still settling from the
  reset gate's feedthrough when RST opened, and the CTIA carried the rest into the R
  sample. The offset then moved with the CTIA's mismatch (0.18 mV sigma at VO at ss).
  JRST now lasts one cycle, which gives the column 150 ns before RST opens.

The threshold is now decided by the channel's own latch (`doc/notes/latch-search-misses.rst`)
and the pins are set to 6.0 mV from tt. Without mismatch the bench gave 0.492, 0.467 and
0.508 e- at tt, ss and ff (schematic). With 20 samples at ss the mean was 0.440 e- and the
sigma 0.084 e- (schematic, `signoff sim ... threshold --corner ss --samples 20`).

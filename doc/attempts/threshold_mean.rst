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

Next
----
The kick recovery at ss needs a faster CTIA out of clipping or a column that returns
faster after JTX, and the ff figure needs a jot model whose follower leaks as a pixel's
does, or a threshold that tracks the leak. Neither is done yet.

StrongARM memory at the strobe interval
=======================================

DA and DB float while the latch is in reset, so the charge that a decision leaves on them
decays only slowly before the next strobe. The ``latch_memory`` bench measures what is
left after 1 us, the strobe interval of the channel.

Bench
-----

The real DDA with its bias drives the latch, so the latch sees the preamp's output
impedance and its own kickback. The strobe is high for cycles 18 and 19 of each slot.
The first strobe decides a forced QP - QN of -3 or +3 mV (about 90 mV at the latch). The
next strobe, 1 us later, decides a test input that is bisected 16 times over +-2 mV at
the preamp input. The trip is read as AP - AN 1 ns before that strobe, so it is the
latch's own input offset after a 0 or after a 1. A run that sees a forced strobe decide
the wrong way, or a search that ends at its range, prints no figures.

Results
-------

Schematic, figures at the latch input in mV:

===============  ==============  ==============  ==========
Run              trip after 0    trip after 1    memory
===============  ==============  ==============  ==========
tt               +0.115          -0.111          -0.226
ss               +0.219          -0.164          -0.383
ff               +0.030          -0.021          -0.051
tt, sample 1     -2.062          -2.466          -0.404
tt, sample 2     -0.899          -1.238          -0.339
tt, sample 3     -0.267          -0.553          -0.285
tt, sample 4     +0.947          +0.675          -0.272
===============  ==============  ==============  ==========

The latch leans towards its last decision by 0.05 to 0.4 mV. At tt DA and DB differ by
7.5 mV 50 ns after a decision and by 0.9 mV at the next strobe. Divided by the preamp
gain (27 to 31) the memory is 2 to 13 uV at QP - QN, a few thousandths of an electron,
so the channel's threshold does not see it.

A search on the latch itself does. Its steps near the trip are a few tenths of a
millivolt at the latch input, as large as the memory, so a staircase or a bisection
whose previous decision differs from its next can decide 0, 1, 0. DA and DB stay floating,
because equalising them costs more offset than the memory (``latch-offset-reset.rst``).

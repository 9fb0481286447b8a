Timestep too small at a latch strobe
====================================

With every block drawn, sample 4 of the threshold bench at tt stopped at 8.904 us, the first
strobe of the trip search, with "Timestep too small ... trouble with node vdda". ngspice then
began a new analysis on ``resume``, so every later measure failed and the sample gave no
figure, which voids the threshold rows. A rerun of the same deck stopped at the same place,
so the stop is repeatable and not a matter of chance.

The same deck ran to its end with any one of three small changes to the integration: the
maximum step at 2 ns instead of 4 ns (68 CPU-s), chgtol at 1e-16 (107 CPU-s), or rshunt at
1e12 ohm (56 CPU-s). The circuit and its mismatch draw are the same in every case, so the
stop follows the step history at the strobe and not the circuit. The root cause in the
simulator was not found.

Fix
---

``drusk/kit.py`` runs a deck that stops with "timestep too small" once more with the maximum
step of every ``tran`` line halved (``kit.finer``), and keeps both logs
(``NAME.log``, ``NAME_finer.log``). The log of the second run starts with
``timestep_retries = 1``, and the threshold bench prints that figure, so every retried
sample can be found in the run. A second stop is an error, as before. Decks that signoff runs
itself (chain, power, pd, loop, startup) are not retried.

Sample 4 at tt now reads 0.711 e- after one retry (131 CPU-s for both runs).

The power bench failed in another way on the same netlists: its operating point did not
converge (dynamic and true gmin stepping and source stepping all failed, then the transient
operating point stopped on "timestep too small" at node vdda). Its supplies now ramp up from
zero over 100 ns, as the threshold bench's do, and PD is released at 210 ns.

Open
----

With the ramp, the power bench runs at tt (the row) and at ff, but at ss its transient stops
with "timestep too small" at node vdda during the wake-up, at 0.68 us. The deck of that run
(revision f1fa560), rerun by hand, stopped again at half the step (at 1.83 us), with rshunt at
1e12 ohm (at 0.68 us) and with PD released 0.8 us later (at 1.93 us). The power bench is a
plain deck run by signoff, so the retry of ``kit.run`` does not reach it, and the active
power at ss is not stated in the datasheet. No row uses it.

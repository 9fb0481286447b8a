Bias start-up speed
===================

The first start-up device injected current from PB into NB. Its source then sat on the
NMOS diode at about 0.3 V, it carried only 0.45 uA, and PB, loaded by the mirror gates of
the whole macro, fell at 0.3 V/us. The bias reached 0.05% of final 0.72 us after PD
release at ss, against the 0.6 us of the plan.

The device now pulls PB to ground while the sense node is high, so every mirror conducts
at once. start_us is 0.37, 0.49 and 0.35 us (startup bench, tt, ss, ff).

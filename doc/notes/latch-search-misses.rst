Latch-only search without a single trip
=======================================

In the sign-off run, 8 of the 60 threshold samples printed no threshold. In seven of them
the latch-only search (a staircase from -5.5 to +5.5 mV in 0.25 mV steps, one strobe a
step) saw no 0-to-1 transition or saw the latch return to 0 after a 1 (ss sample 7). The
latch's offset sigma is below 1.2 mV at every corner, so a trip beyond 5.5 mV points to a
decision that depends on the previous one: DA and DB float during reset and keep the last
decision's charge. In one more sample (ss sample 16) the channel's own measures failed at
the strobe of slot 2.

The measurement code refuses such a sweep, as it must. The misses stay in the run and are
counted on the pending list. Resetting DA and DB before each strobe, and a wider staircase,
are the next steps.

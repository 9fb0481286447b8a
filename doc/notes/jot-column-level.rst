Column level of the jot model
=============================

The first jot model reset FD through a minimum sg13_lv NMOS whose gate swung to the
supply. FD then reset softly to about 0.76 V at tt, and the follower of 0.3 um width put
the column at 0.17 V at tt and 0.02 V at ss, where the column sink sits in triode.

We now lift the reset gate to 1.8 V in the bench's row driver, so FD resets hard to the
pixel supply, and widen the follower to 2 um (about 100 uS at tt). The node is 2.6 fF, and
the model electron is scaled to 420 uV x 2.6 fF, so FD still moves 420 uV per electron. The
column rests at 0.62, 0.46 and 0.80 V (tt, ss, ff), the column-referred gain is 358 uV/e-
at tt and the JTX kick is 0.13 V, as the plan assumes (jot test deck, transient of two jots
with 10 e-).

CTIA loop-gain break point
==========================

The CTIA loop closes inside drusk_ctia, so a deck that instantiates the cell finds no series
element at which to break it. Our first bench took the ratio of two closed-loop responses at
VO and SUM instead. That node-cut ratio folds the reset switch, which couples VO and SUM both
ways, into both factors, and it returned a loop gain below one in the reset state.

We placed a 50 ohm rppd between SUM and the gate of the input device (G). A current across a
known resistor is a series voltage of R times that current, so the bench runs Tian's double
injection with a current across the resistor and a current into G. The resistance is taken
from the voltage-injection run at 1 kHz, where the gate draws no current. On a copy of the
cell with an ideal series source at G the two methods agreed within 1e-4 up to 1 GHz. The
resistor adds about 1.5% to the input noise power.

A drawn CTIA must keep this resistor as a device and label SUM and G in its top cell.

Co-simulation with PD high at time zero
=======================================

With PD high from the start of a deck, every sequencer output stayed at 0 in the
Icarus view, JRST and JTX included, and never moved after the release. d_cosim sets
the input levels of time zero before any Verilog process waits on them, so the flops
see no posedge of pd. They stay unknown, the next state is unknown forever, and the
shim passes no change to SPICE. A deck whose PD rose at 1 ns ran correctly.

The compiled top is now a small wrapper (drusk_seq_cosim) that delays clk, pd and
cmp by 1 ps. The initial level then arrives as an edge and resets every flop.

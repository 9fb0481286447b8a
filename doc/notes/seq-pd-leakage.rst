Sequencer power-down current
============================

The first netlist (24 flops, 95 cells) drew 0.705 uA at ff, 1.32 V, 85 C with PD
high and the clock running (bench/seq_pd_cells.sp). The budget holds 0.5 uA for the
sequencer and 0.1 uA for the clock input gate. A single sg13g2_dfrbpq_1 in reset
leaks 20 nA at that corner, so the flops alone took about 0.48 uA.

We removed two state flops. The release flag duplicated the second synchroniser
stage, so the outputs now decode the synchronised pd directly and the wait counter
starts at 1. The flag that marked the first slot boundary is replaced by the pair
bit, because the first boundary that ends a pair-B slot starts the third slot. With
22 flops the deck reads 0.680 uA, and 0.680 uA with the clock stopped, so the clock
gate adds less than 1 nA. The rest is leakage of the 22 flops (about 0.44 uA) and of
71 logic cells (about 0.24 uA).

The sequencer still exceeds its 0.6 uA share by about 0.08 uA. The macro limit of 2 uA
keeps its margin, but a further cut needs fewer cells or a gated supply for the logic.

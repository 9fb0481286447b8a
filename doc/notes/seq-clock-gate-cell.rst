Sequencer clock gate cell
=========================

The free clock must meet exactly one static gate, gclk = clk and not pd. Left to
itself, ABC built the gate as one sg13g2_nor2b_1 with clk on B_N. The internal
inverter on B_N then switches at 20 MHz through power-down, and a gate-only deck at
ff, 1.32 V, 85 C drew 377 nA from the supply. An sg13g2_and2_1 with clk on A and the
inverted pd on B drew 6 nA in the same deck (8 nA with the inputs swapped), because
its NAND output is held high and only the internal stack node moves.

We now keep the gate in its own module (drusk_seq_clock_gate). read_slang imports it
as a black box and a techmap file places sg13g2_inv_1 and sg13g2_and2_1. A first try
without the black box found nothing to map, because read_slang flattens the hierarchy
during elaboration. The synthesis script fails unless clk reaches exactly one cell,
on the A pin of an AND2.

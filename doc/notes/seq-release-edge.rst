Release of PD while the clock is high
=====================================

The clock gate passes clk and not pd, so a release of PD while CLK is high makes a
rising edge of the gated clock at the moment the flops leave reset. In silicon that
edge arrives within a gate delay of the reset removal, inside the flops' recovery
time. Only the first synchroniser flop has a next state (1) that differs from its
reset value. Every other flop loads its reset value while the synchronised release is
low, so the edge decides only whether JRST and JTX fall on the second or the third
gated edge after the release, and everything after moves with them.

The two views resolve the edge differently. The RTL counts it. The kit-cell netlist,
run in Icarus with the kit's zero-delay models, sees the clock edge while its reset
is still applied and misses it, so its JRST and JTX fall one cycle later. In the
testbench run with seed 100, 36 of the 41 releases with CLK high or on its rising
edge went that way.

The testbench (``bench/seq_tb.sv``) therefore compares every episode that starts
with such a release against two timelines, with the release edge counted and not
counted, and charges it with the one that has fewer mismatches. A release while CLK
is low has one timeline. A fault that moves the release by a cycle is still caught
on those releases.

Latch current in power-down
===========================

A transient that started with PD high showed the latch drawing 29 uA at tt. The operating
point leaves the NAND SR latch exactly balanced, with CMP and its complement at 0.59 V, and
with nothing to disturb it in power-down it stays there with both gates conducting. Silicon
would fall to one side, but a power-down bench would read the crowbar current.

PD now clears the SR latch through a third input on the gate that drives CMPB, so CMP is 0
in power-down. The latch draws 0.35 nA at tt with PD high (15 nA at ff, 85 C). The
inverters between the StrongARM outputs and the SR latch are unchanged, so OA and OB keep
equal loads.

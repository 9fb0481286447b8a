Sequencer reset inverters
=========================

Running abc straight after dfflibmap left one sg13g2_inv_1 on pd for every flop (24
of them). Each inverter came from the mapping of one flop and nothing merged them, so
the netlist carried about 33 nA of extra leakage at ff, 85 C.

The flow now runs opt between dfflibmap and abc. pd reaches two cells: the inverter
of the clock gate and one inverter that drives every RESET_B.

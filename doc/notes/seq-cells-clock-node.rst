Cell-view transient stopped at the clock pin
============================================

The smoke deck of the kit-cell view drives CLK from a pulse source through 50 ohm.
Behind that resistor the only load is the A input of the clock-gate AND2, about
2 fF, so the node has a time constant near 0.1 ps. The tt run stopped with "Timestep
too small, trouble with node clk" on a rising clock edge, at 1.05 us with the default
integration and at 2.58 us with method=gear reltol=1e-4.

A 10 fF capacitor on CLK (the pin and its route) let the same deck finish 3.6 us,
and so did an ideal source without the resistor. The decks keep the capacitor. Any
deck that drives the sequencer's CLK through a resistor with nothing else on the pin
can meet the same stop.

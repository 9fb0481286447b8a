Leak left by gmin stepping
==========================

In the channel benches the jot's floating diffusion drifted by about 0.85 mV/us at ss,
while the same jot and bias alone drifted by 0.02 mV/us. The column followed, and the
CTIA turned the drift into 2 to 3 mV between the reset and signal samples, enough to
move the threshold by more than half an electron at ss and ff.

The device currents into FD were below 0.03 pA. The drift came from the operating point:
nodes that only a capacitor reaches (CDS plates behind open switches, a load capacitor on
an unused output) made the first operating point fail, ngspice fell back to gmin
stepping, and the transient that followed kept the stepping's last conductance of
1e-12 S on the nodes, which drains a 1 V node by 1 pA. Removing the floating capacitor
removed the drift (0.015 mV over 450 ns), and so did gmin = 1e-15 with the stepping left
to fail. The StrongARM latch still makes the channel's operating point fall back to
stepping.

Every simulation now runs with gmin = 1e-15 S and rshunt = 1e15 ohm (the [spice] options
of the sign-off configuration), which leak 1 fA at 1 V.

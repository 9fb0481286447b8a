Power bench run time
====================

The power bench runs the whole macro at tt with the sequencer as kit standard cells,
wakes it from power-down and averages the supply currents over three slot lengths of
the running channel. The column current is charged at the supply voltage, which the
deck reads from its own supply source, so the figure follows the corner's vdd.

Where the time went
-------------------

The first deck took 13.5 CPU-min for 4.75 us (808 s, one thread). Nearly all of it is
the evaluation of the devices. The sequencer holds 1086 of the macro's transistors (22
sg13g2_dfrbpq_1 cells of 32 each), so one Newton iteration costs about 9 ms whatever the
analog blocks do, and each timepoint takes about four iterations. Every 50 ns clock cycle
took about 200 timepoints:

- about 75 around the rising clock edge and 40 around the falling one, where the flops
  and the clock gate switch in steps of 10 to 20 ps,
- about 90 in the quiet part of the cycle, at the 0.5 ns that the tran line's tstep sets
  as the largest step,
- and 20 to 25% more that the truncation error control rejected.

The saved vectors were already only the supply currents and VALID. The operating point
takes about 4 s.

Cuts
----

We measured each change on the same netlist. CPU times on this machine vary by up to 30%
with the load of other runs, so the figures are rounded.

=============================================  ==========================================
Change                                         Effect
=============================================  ==========================================
tstep 0.5 ns to 5 ns                           quiet part in a few steps, 18% less CPU
trtol 7 to 25                                  a third fewer steps at the edges, 30% less
PD released before the first clock edge        one cycle less
window from cycle 2 of slot 0                  stop at 3.7 us in place of 4.75 us
=============================================  ==========================================

The window starts 0.6 us after the release, when the bias has settled (start-up bench),
and holds three whole slot lengths. Since the wake-up wait is 12 cycles, the window starts
0.8 us after the release and the run stops at 4.1 us. In a run to 4.6 us the same deck gave 0.31442 mW
over this window and 0.31424 mW over slots 1 to 3, and the supply current of single slots
varied by 0.5%. With the default trtol the run gave 0.31467 mW. The VDDA current differed by
less than 0.01% and the VDDD current by 1.3% (0.23 uW).

Tried and dropped:

- The KLU solver halved the factor time, which was 6 s of 84 s, but with 5 ns steps it
  stopped at 0.2 us with "timestep too small".
- reltol = 1e-3 stopped at 0.13 us with "timestep too small".

Clock source
------------

With the clock fed through 50 ohm from a pulse source, eight of nine runs of the macro
with the kit-cell sequencer stopped with "timestep too small" between 1.05 and 4.35 us.
Every stop came 0.39 to 0.44 ns into a falling clock edge, with CLK near 0.73 V, where
the clock-gate AND2 starts to switch. ngspice named VDDA each time, even in a run without
the supply capacitors. More capacitance on CLK (100 fF) and a different step did not
help. The bench now drives CLK from an sg13g2_inv_1 on its own supply over 100 fF of
route, as the chip's clock tree would, and all seven runs since then finished, three of
them to 4.6 us. The inverter's sharper edges cost about 15% of CPU time.

Results
-------

Both runs are at tt with one thread.

==================================================  ===========  ==========
Run                                                 CPU          power_mw
==================================================  ===========  ==========
first deck, first-cut blocks                        13.5 min     0.3116
this deck, first-cut blocks                         5.7 min      0.3144
==================================================  ===========  ==========

The 2.7 uW between them is the 1 pF load now on each of JRST and JTX, charged once a
slot from VDDD.

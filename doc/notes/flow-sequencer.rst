Sequencer through the OpenROAD flow
===================================

The sequencer goes from its RTL to a routed layout through the stock
OpenROAD-flow-scripts flow of the kit (platform ihp-sg13g2). `bench/flow.py` runs the
flow's Makefile with `flow/config.mk` in a run folder of its own, so the flow's
installation is only read, and then times the routed design itself. `make flow` runs it
in `build/flow`, and the command bench flow runs it in its own folder.

Synthesis
---------

The flow's own Yosys step reads `rtl/drusk_seq.sv` with read_slang. The clock gate
module is a black box there, and a hook of the canonicalize step (`flow/clock_gate.tcl`)
maps it with `scripts/drusk_seq_clock_gate_map.v`, as the project's own synthesis does.
The flow stops unless clk reaches exactly one cell, on the A pin of an AND2, both after
synthesis and in the routed design (`flow/clock_gate_check.tcl`). Behind its port
buffer, pd reaches two cells, the gate's inverter and the inverter that drives every
RESET_B.

ABC runs the flow's area script. Its speed script gave 105 cells and 1949 um2 after
synthesis, with two sg13g2_buf_16 and an sg13g2_buf_8 on a 50 ns clock, against 116
cells and 1836 um2.

Constraints
-----------

`flow/constraint.sdc` times the registers from gclk, a -combinational generated clock
on the AND2's output, from which the tree is built. Port budgets count from the
registers' mean clock arrival (`at_mean_arrival` of the sign-off SDC helper), which is
the ideal clock before the tree.

==========  ==========================  ==========================================
Port        Budget                      Reason
==========  ==========================  ==========================================
clk         50 ns                       20 MHz
cmp         input 0.5 to 25 ns          StrongARM decision, sampled two cycles after
                                        the strobe
outputs     output 0 to 45 ns, 30 fF    each phase reaches its buffer within 5 ns
pd          max delay 50 ns, no hold    asynchronous, false into wake_meta
==========  ==========================  ==========================================

Every register but the synchroniser's first stage loads its reset value while wake is
low, so pd keeps only a bound of one period to them and to the clock gate. Inputs are
driven by an sg13g2_buf_4. The SDC sets the 5% derate (early 0.95, late 1.05), so the
flow repairs with it too.

Flow settings
-------------

These follow the known traps of the stock flow with this kit:

* CORNERS = slow fast with the kit's 1.08 V 125 C and 1.32 V -40 C Liberty, and a hold
  margin of 0.1 ns. A margin of 0.2 ns added 13 delay cells, 10% of the cell area, on
  paths whose hold slack was already 0.13 ns or more.
* No timing repair inside the clock tree step. A hook after it sets clock_tree_built,
  reads the SDC again (from FLOW_SDC, because the flow unsets SDC_FILE by then), repairs
  and legalises, so the port budgets count from the built tree.
* CTS_CLUSTER_SIZE of 8 for the Liberty fanout limit, CTS_BUF_DISTANCE of 100 um.
* Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global
  routing layer adjustment of 0.3.
* sg13g2_fill_1 and sg13g2_fill_2 placed before detailed routing, no decap cells.

The flow's `make lvs` fails as installed and is not run. Metal fill is off.

Timing
------

Each corner is timed in an openroad session of its own, so that no clock latency mixes
the two corners. The session extracts the routed design with the flow's OpenRCX rules,
scales R and C by 1.11 at the slow corner and by 0.89 at the fast one (sign-off's timing
help puts the kit's own corner rules about 11% from nominal, and the flow ships only the
nominal rules), and reads the SDC with the tree built. setup_slack_ns and hold_slack_ns are the worst of the two corners,
and route_violations is the detailed router's final count, read from its DRC report and
checked against the last count in its log.

Results
-------

From one run of the flow bench, identical in two runs:

==========================  ==========  ==========
Figure                      slow        fast
==========================  ==========  ==========
setup slack                 4.42 ns     4.76 ns
hold slack                  0.30 ns     0.12 ns
==========================  ==========  ==========

The detailed router ended with 0 violations. The routed block holds 140 cells (22
flip-flops, 15 port buffers, 3 buffers for the fanout limit, 5 clock buffers and 2 dummy
loads of the tree among them) with 2014 um2 of cell area in a die of 102.75 um by
102.75 um, 47% of the core. The stock floorplan keeps 17.5 um around the core for the
power ring. The worst setup path ends at an output, against the 5 ns budget, and the
worst hold path runs from wake_meta to wake. The whole bench takes about 65 CPU-s and
under a minute of wall time.

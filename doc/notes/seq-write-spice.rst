Kit-cell SPICE view from write_spice
====================================

The kit-cell view of the sequencer (``build/drusk_seq.spice``) is written by Yosys's
``write_spice`` from the synthesised netlist. write_spice orders the pins of each
instance as the ports of the cell's module, so those modules must carry the kit's
SPICE pin order, supplies included.

- The kit's Verilog port lists follow its SPICE pin order without VDD and VSS for 83
  of its 84 cells. The exception is the clock gate sg13g2_slgcp_1 (GATE before CLK in
  Verilog, after it in SPICE), and the script fails if synthesis ever places it.
- Yosys's Verilog reader stops at the kit's specify blocks, so make copies only the
  module, input and output lines into ``build/sg13g2_stdcell_ports.v``.
- ``add -global_input`` appends VDDD and VSS to every cell module and connects them
  down the hierarchy. It skips black boxes, so the cells are empty modules with
  keep_hierarchy for that step and black boxes again before the netlist is written.
- A wrapper (``scripts/drusk_seq_spice_top.v``) puts VDDD and VSS first on drusk_seq,
  as the decks instantiate it, and is flattened. Internal nets keep the synthesised
  names behind the prefix ``u_core.``.

We compared the result with the file that the former converter script wrote from the
same netlist. Both have the same 18 ports in the same order, 87 instances and 92
nets, and every pin of every instance meets the same cell and net once the net names
are normalised. ``make seq-smoke`` and ``make seq-pd`` pass with the new file, and
seq-pd reads 0.6491 uA with either file.

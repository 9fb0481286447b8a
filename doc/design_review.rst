Design review
=============

The plan was broken by hand calculation before any circuit existed, and a second reading
added two cases (A1, A2). The first cut was then read with its waveforms (C1 to C9), and the
repairs were reviewed by hand before they were made (D1 to D5). After the specification was
met, the channel was read as one macro of an array (E1 to E6), and the plan of the next steps
was read against the kit's MIM rules and the flow (F1 to F5). A first valid bit after a
release then missed the threshold limits, a case that the review of the low-power CTIA had
named (G2). A reading of the documents against the sequencer found two gaps in what an
integrator is told (H1). Each row names the case that failed, how bad it was, what the
design does about it, and the bench or run that shows it. "Open" means the fix is in the
design but the covering figure does not meet its target yet, and the pending list carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 155 um2 PMOS signal pair loads 2 pF CDS capacitors with 1.0 to 1.5 pF, so k falls
       to 0.55 to 0.73 and the 0.38 mV offset total becomes 0.15 to 0.19 e-.
     - blocks threshold_sigma
     - CDS capacitors of 3 pF (four 750 fF units each), cascoded signal pair in weak
       inversion, k measured on the transistors.
     - threshold bench prints k_cds and the threshold of each half; threshold_sigma row.
   * - R2
     - A bisected trip point costs 9 to 15 CPU-min a sample, 540 to 900 CPU-min for 60.
     - blocks sign-off in CI
     - One transient a sample with bench-driven phases, two charges on each half, preamp
       output interpolated before the strobe, latch trip from a staircase on a latch-only
       instance in the same run.
     - CPU time of each bench in the README; CI time.
   * - R3
     - Averaging the halves halves the variance of the pair-specific CDS term and hides the
       A-B split.
     - risks threshold_sigma
     - Each sample reports the half chosen by the parity of its seed, with both halves and
       their split beside it.
     - threshold bench (half, threshold_a_e, threshold_b_e, split_e).
   * - R4
     - SR and SS opened on the edges that raise JTX and LATCH; 1 ns of skew puts 0.4 e- on CR.
     - risks correct_bits and threshold_mean
     - SR over cycles 0 to 6, JTX on cycle 8 and SS over 9 to 16; JRST and JTX leave
       through output buffers. The kick recovery at ss is repaired under C1.
     - chain bench at every corner; phase timing test in tests/test_phases.py.
   * - R5
     - With RST closed and no capacitor on VO the reset-mode margin falls to 42 to 53 degrees.
     - risks ctia_pm_reset
     - SR of the sampling pair closes with RST, so CR loads VO whenever RST is closed.
     - loop bench, reset mode, in the switch states of cycles 2 to 3.
   * - R6
     - The JTX kick drives VO into its rail and the summing node to about 0.49 V, where an
       NMOS reset switch leaks up to 25 pA into Cf at ff 85 C.
     - risks threshold_mean and correct_bits at ff
     - T-switch reset with its midpoint held at VCM while open.
     - chain and threshold at ff; loop bench prints the summing-node leakage.
   * - R7
     - A clock gate and two synchroniser flops on the free clock, and a start-up that
       conducts all through power-down, push the power-down current to 2.4 to 3.2 uA.
     - blocks pd_current
     - One static gate (CLK and not PD) is the only load on the free clock; PD disables the
       start-up.
     - pd bench at ff 85 C with the clock running.
   * - R8
     - Without a reset held in power-down, jot 0 transfers the whole power-down exposure.
     - risks the wake-up
     - JRST and JTX are held high in power-down and released by the synchronised PD.
     - chain bench, photocurrent of 20 e- during each power-down interval.
   * - R9
     - A sink at 95% at 0.9 us drifts 1.8% between the samples of the first 0 e- jot at ss.
     - risks correct_bits and wakeup at ss
     - Bias settling to 0.05% measured by start_us; the wait W is a parameter of 8 to 14.
       Open: the column sink settles in 0.68 us at ss, above the plan's 0.6 us, since its
       gate is held on 1 pF between the samples.
     - startup bench; chain bench counts the wake-up only with correct bits.
   * - R10
     - Active power missed the sequencer, and noise missed the DDA and the latch.
     - risks active_power and noise
     - The power and pd benches run the sequencer as kit standard cells; the noise bench
       adds the read configuration.
     - power and noise benches.
   * - A1
     - Noise on the VCM pin reaches VO with a gain of about 12. A shared buffer of
       20 nV/rtHz adds 0.24 e- over the CTIA's noise bandwidth, with no figure for the user
       to design the buffer to.
     - risks noise
     - The port table limits VCM to 5 nV/rtHz and 100 ohm. The noise bench models a source
       at that limit, and the chain and threshold benches feed VCM through 100 ohm.
     - noise bench; chain and threshold benches.
   * - A2
     - The first valid bit after release was only ever an empty jot, so a bias still high at
       the reset sample can lose an electron of a 1 e- jot unseen.
     - risks wakeup
     - The chain bench releases PD a second time with a first jot of 1 e-, and the wake-up
       counts only when the first four bits after both releases are correct.
     - chain bench (wake_us, correct2).
   * - C1
     - After the JTX kick the CTIA recovered with about 55 ns at ss, so VO was 1.4 mV short
       at the end of SS and the nominal threshold sat near 1 e-.
     - blocks threshold_mean, correct_bits, wakeup at ss
     - CTIA branches at 1.5 times the current with the input pair unchanged; JTX for one
       cycle (8) and SS over cycles 9 to 16, so the recovery has 400 ns. The kick's share
       of VS - VR is at most 0.15 mV at every corner (`doc/notes/ctia-kick-recovery.rst`).
     - offset_terms bench (kick_mv) at every corner; threshold bench at ss.
   * - C2
     - The jot's thin-oxide reset device leaked 1.4 pA from FD at ff 85 C, 0.8 e- over the
       CDS interval, and its gate was lifted beyond its rating.
     - blocks threshold_mean and threshold_sigma at ff
     - The jot's reset device is an sg13_hv_nmos of 0.3/0.45 um, its gate driven to 2.5 V.
       The 2 um sg13_lv follower stays (D1). Its gate current and the input pair's are
       balanced in `doc/notes/offset-balance.rst`.
     - offset_terms bench (fd_leak_pa) at every corner; threshold bench at ff with mismatch.
   * - C3
     - The first read after the operating point was not a settled slot.
     - inflates threshold_sigma
     - A warm-up slot of 0.5 e- for each pair, whose reads are not judged; the bench also
       starts from a supply ramp, so no operating point is taken with the channel powered.
     - threshold bench, split_e of each sample.
   * - C4
     - The threshold was judged on a second latch fed by behavioural sources, and 7 of 60
       samples gave no figure.
     - blocks the threshold rows
     - The trip is bisected on the channel's own latch behind its own preamp, one strobe a
       1 us slot, centred on the preamp's offset; DA and DB stay floating
       (`doc/notes/latch-search-misses.rst`).
     - threshold bench, 20 of 20 samples at every corner; latch_memory bench.
   * - C5
     - The noise margin was 7% and the latch's noise was missing.
     - risks noise
     - The latch's input-referred noise is added through the preamp gain; the column sink
       is degenerated (`doc/notes/noise-column-sink.rst`); the CTIA's non-inverting input
       is held from the reset on and its sinks and mirror run at a lower gm/ID
       (`doc/notes/ctia-held-reference.rst`). 0.149, 0.125 and 0.177 e- at tt, ss and ff
       on the schematic, above the 0.16 e- aimed at for tt and ff.
     - noise bench at every corner, its parts printed.
   * - C6
     - CI took 46 minutes and about 200 CPU-min.
     - blocks landing
     - A threshold sample is one transient of 15 slots (no second latch, the search slots
       quiet); the power bench measures three slot lengths from 0.6 us after the release
       at a 5 ns maximum step (`doc/notes/power-bench-time.rst`).
     - README table of CPU time per bench; CI time.
   * - C7
     - JRST and JTX were driven from VDDA and loaded by one jot.
     - risks correct_bits and threshold_mean
     - 1 pF on each pin (a 32 by 32 cluster's thick-oxide gates and their route), stated in
       the port table and put on both pins in every bench; the drivers are sg13g2_buf_4 on
       VDDD (`doc/notes/outputs-cluster-load.rst`).
     - chain, power and pd benches.
   * - C8
     - Two benches carried their own ngspice runner, k was a ratio with offsets, the power
       bench used a literal 1.2 V, and a script reran block benches by hand.
     - minor
     - Every command bench runs ngspice through `drusk.kit.run`; k is taken from the two
       charges of each half; the power bench multiplies by the corner's supply; block
       benches are [[bench]] entries without rows and `scripts/block_bench.py` is gone.
     - code read; `signoff sim` of each block bench.
   * - C9
     - The jot model moved arriving electrons into FD outside JTX.
     - risks correct_bits and the threshold rows
     - The transferred count is held exactly while JTX is low. After the second release a
       1 e- jot is followed by a 40 e- jot whose electrons arrive during its signal sample,
       and then by an empty jot.
     - chain bench, bright_correct (row bright_jots).
   * - D1
     - A 0.5 um jot follower would slow the column at ss.
     - blocks the C1 repair
     - The 2 um follower is kept; the leakage cut comes from the thick-oxide reset device.
     - offset_terms bench at ss and ff.
   * - D2
     - An inverted JTX edge into SUM cannot keep the CTIA linear.
     - blocks the C1 repair
     - Not used. C1 is repaired by current and timing.
     - offset_terms bench (kick_mv).
   * - D3
     - Six slots at 26 CPU-s a slot would cost 160 CPU-s a sample.
     - blocks landing
     - Without the second latch's 100 ns staircase a slot costs about 2.5 CPU-s on the
       schematic, so a sample of 15 slots and the supply ramp takes about 40 CPU-s at tt.
     - README table of CPU time per bench.
   * - D4
     - Equalising DA and DB adds offset.
     - minor
     - DA and DB stay floating. The memory is shown at the 1 us strobe interval.
     - latch_memory bench.
   * - D5
     - The drawn blocks' own rows could not see their layout.
     - minor
     - The CTIA's analog configuration takes the reset-mode margin and the CDS bank's the
       threshold without mismatch, each with the specification's limit.
     - signoff/drusk_ctia.toml and signoff/drusk_cds.toml; the layout fault
       layout_dummy_cf is caught by the CTIA's LVS.
   * - E1
     - The MIM per channel limits an array to about 14 channels under the kit's recommended
       174,800 um2 of MIM per chip (rule MIM.gR).
     - risks the product in an array
     - The datasheet gives the area and MIM area of every drawn block from its GDS, dummies
       included, and the channels per chip that follow. No MIM was added.
     - ``make area`` (``scripts/area.py``), datasheet section "Array figures".
   * - E2
     - The threshold spread had no budget by source, and a first split put 99% of its variance
       in the DDA.
     - blocks a cut of the CDS capacitors, risks threshold_sigma at ff
     - Split by block and by DDA device group on the extracted channel, 20 fixed seeds a
       group with mismatch off outside it.
     - ``make spread`` (``scripts/spread.py``), ``doc/notes/threshold-spread.rst``.
   * - E3
     - The sequencer's routed block is 102.75 um square for 140 cells.
     - risks the macro's area
     - Open. The flow is rerun with small margins on Metal1 to Metal3 when the macro is
       assembled.
     - macro assembly (not built yet).
   * - E4
     - The CDS bank's Metal5 bottom plates sat on the DDA side (BR, BS), where their 29 fF to
       VSS divides the read and adds a first-read term.
     - risks threshold_mean at ss
     - Plates turned over: the bottom plates are on the VO side (AR, AS), the top plates on the
       DDA side. No shield is drawn.
     - ``signoff/drusk_cds.toml`` row; k_cds before and after in
       ``doc/notes/cds-plates.rst``.
   * - E5
     - Nothing gave the charge that a macro draws from VCM, THP and THN in a slot, so a shared
       buffer could not be sized.
     - risks the product in an array
     - The array bench prints the charge a slot from each reference, and the threshold shift
       for a VDDA step in the CDS interval with the jot on a supply of its own.
     - array bench at tt, ss and ff, datasheet section "Array figures".
   * - E6
     - The drawn CTIA holds about 7% gate.
     - risks the macro's area
     - Open. The CTIA is redrawn compact at its new sizes with the low-power CTIA.
     - ``make area`` prints the gate share of every block.
   * - F1
     - Nothing can go under the MIM arrays: the flow routes on Metal2 to Metal5 and the blocks
       run plate lines on Metal4.
     - blocks the area budget
     - Open. The macro is assembled side by side, and the sequencer is routed on Metal1 to
       Metal3 with its own grid.
     - macro assembly (not built yet).
   * - F2
     - The MIM budget of 8,000 um2 left out the dummies.
     - blocks the budget as stated
     - MIM is counted from the GDS with the dummies; the per-channel target waits for the
       spread split.
     - ``make area``; ``doc/notes/threshold-spread.rst``.
   * - F3
     - A shield under the CDS arrays would load the DDA-side plates, and no threshold row
       would see it.
     - risks threshold_mean at ss
     - As E4. Any shield is drawn inside the bank, so that its own row sees it.
     - ``signoff/drusk_cds.toml`` row.
   * - F4
     - LVS of the macro cannot match the sequencer netlist of the power and pd benches.
     - blocks the macro's LVS
     - Open. One kit-cell view is written from the flow's final netlist.
     - macro assembly (not built yet).
   * - F5
     - The 27 us chain on an extracted macro would break the CPU budget.
     - blocks the CI time aim
     - The chain keeps the sequencer in co-simulation. The drawn blocks are simulated from a
       reduced copy of their extraction, with parallel fingers and resistor strips merged,
       which costs what the schematic did.
     - README CPU table; ``doc/notes/reduced-extraction.rst``.
   * - G2
     - The CDS plates float in power-down, so pair A's first sample after a release starts
       from the charge that the power-down left: 0.614 e- for the first valid bit at ss
       after a short power-down, 0.368 e- at ff 0 C after a long one. The first slot also
       catches the bias still settling (0.07 e- at ss).
     - blocks the first_bit rows
     - Every plate is held at VCM in power-down, and the wake-up wait is 12 cycles. Tying
       CS to VCM while SR is closed waits for the low-power CTIA.
     - first_bit bench and rows at tt, ss, ff and ff 0 C;
       ``doc/notes/first-bit-release.rst``.
   * - H1
     - Jot 0's exposure was timed from the release, not from the fall of JTX, and PD, the
       sequencer's only reset, was not required high at power-up.
     - misleads integration
     - Both stated in the ports tables and the integration section.
     - ``make seq-smoke`` (JTX edges); ``bench/seq_reset_tb.sv``.

Design review
=============

The plan was broken by hand calculation before any circuit existed, and a second reading
added two cases (A1, A2). Each row names the case that failed, how bad it was, what the design
does about it, and the bench or run that shows it. "Open" means the fix is in the design but
the covering figure does not meet its target yet; the pending list carries it.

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
     - SR over cycles 0 to 7 and SS over 11 to 16; JRST and JTX leave through output buffers.
       Open: at ss the CTIA is still rising out of the JTX kick when SS ends, which moves
       the threshold to about 1 e-.
     - chain bench at every corner; phase timing test in tests/test_phases.py.
   * - R5
     - With RST closed and no capacitor on VO the reset-mode margin falls to 42 to 53 degrees.
     - risks ctia_pm_reset
     - SR of the sampling pair closes with RST, so CR loads VO whenever RST is closed.
     - loop bench, reset mode, in the switch states of cycles 0 to 4.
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

Settling of the CTIA after the JTX kick
=======================================

While JTX is high, the transfer gate's feedthrough lifts FD by about 0.15 V and the column
by 0.12 V. The CTIA would need VO 1.2 V lower, so VO clips near VSS and the summing node
rises to about 0.47 V. When JTX falls, VO has to climb back about 0.27 V. The waveforms of
VO, SUM and COL at ss showed that this recovery is linear once VO leaves the rail, with a
time constant of about 55 ns, so at the end of SS VO was still 1.4 mV short of its final
value. At the first cut's timing (JTX over cycles 9 and 10, SS ending at cycle 17) that
put the nominal threshold near 1 e- at ss.

Two changes fixed it:

- The tail, the folding sinks, the cascodes and the mirror of the CTIA carry 1.5 times the
  current (240 uA of tail at tt). The input pair keeps its size, so its gate current on
  Cf stays where it was. Widening the pair alone (120 um) gained little, because the
  recovery is set by the current in the folded branches and not by the pair's gm/ID.
- JTX lasts one cycle (cycle 8), SR ends with cycle 6 and SS runs over cycles 9 to 16.
  The CTIA then has 400 ns from the end of JTX to the end of SS, against 300 ns before.
  The CDS interval grows from 450 to 500 ns.

The kick's share of VS - VR at no charge is now at most 0.15 mV at every corner
(`offset_terms` bench, schematic, no mismatch, with the held reference of
`doc/notes/ctia-held-reference.rst`):

==========  =========  =========  =========
            tt         ss         ff
==========  =========  =========  =========
first cut   -0.09 mV   -1.63 mV   +0.14 mV
now         +0.06 mV   -0.03 mV   +0.15 mV
==========  =========  =========  =========

The first-cut row was measured the same way, with and without the JTX pulse, on the first
cut's CTIA and slot timing with the thick-oxide jot, in a working copy of the deck that
preceded the committed bench. The CTIA draws 331 uA at tt (loop bench, idd_ctia_ua).

First valid bit after a release of PD
=====================================

The sequencer marks its first bit valid at the end of slot 1, when it holds the decision on
jot 0, which pair A sampled in slot 0. That bit must have the threshold of every later bit.
The first_bit bench (``bench/first_bit.py``) measures it in three cases, each with jot 0
empty and no mismatch:

* power-up: the supplies ramp up with PD high, and PD falls 0.5 us later;
* long power-down: the transient starts from the operating point with PD high, the state
  that the leakage of a long power-down settles to, and PD falls;
* short power-down: PD rises at cycle 10 of a slot, while pair A's signal sample is closed
  and pair B is read, and falls 450 ns later.

The threshold of a read is where the preamplifier output before its strobe, linear in
charge, reaches zero. The slope comes from pair A's later reads of 1 e- and 0 e- (jots 2
and 4), which also give the threshold of the later bits. The phases come from the bench,
with PD, the synchroniser and the wait as ``rtl/drusk_seq.sv`` drives them
(``drusk/phases.power_down``). Rows hold each case to 0.4 to 0.6 e- at tt, ss and ff, and at
ff devices at 1.32 V and 0 C, where the channel's threshold is lowest.

Failure
-------

Every block from its reduced extraction, revision a5c6c15 with the bench of a2fc37e
(``signoff sim signoff/drusk.toml first_bit --corner C --samples 0``, and ``--at temp=0``
at ff), threshold in e-:

=============  ======  ========  ========  =========
Corner         later   power-up  long PD   short PD
=============  ======  ========  ========  =========
tt             0.494   0.453     0.429     0.524
ss             0.533   0.496     0.491     0.614
ff             0.485   0.428     0.451     0.468
ff, 0 C        0.454   0.392     0.368     0.462
=============  ======  ========  ========  =========

A scratch configuration with these rows alone failed three of them on the same netlists
(short PD at ss, power-up and long PD at ff 0 C). The bits themselves were right: jot 0
read 0 in every case.

Cause
-----

Two terms moved the first bit, and only the first.

* The plates float in power-down. Every CDS switch is open, VO is clamped to VSS and QP and
  QN are held at VCM. At ff 0 C the operating point in power-down leaves pair A at AR
  0.085 V, AS 0.083 V, BR 0.191 V and BS 0.188 V (waveforms of the long case rerun with
  ``wrdata``). Just before pair A's first SS closes, AS - BS is -0.106 V, against +0.016 V
  before a later sample, whose plates keep what the last read left. CS then brings up to
  0.3 pC into VO, which the CTIA must absorb during SS. The size and sign follow the state
  that the power-down began in and how long it lasted, so the three cases disagree by up to
  0.12 e-.
* The bias is still settling in slot 0. With the plates held (below) the three cases
  agreed to 0.001 e-, but the first bit still read 0.04 e- (tt) and 0.07 e- (ss) above the
  later ones (CDS bank as schematic, other blocks extracted). Per slot at ss, NB moved
  0.24 mV between the R and S samples of slot 0 and 0.02 mV in every later slot, and VS -
  VR at no charge was -0.23 mV at VO in slot 0 against -0.02 mV later. Slot 1 already
  matches the later slots. The start-up row holds the column sink to 0.05% by 0.67 us at
  ss, but the CTIA's offset follows NB more finely than that.

Fix
---

* Four NMOS switches a pair tie AR, AS, BR and BS to VCM while PD is high
  (``spice/drusk_cds.spice``, power-down hold). With PD low, their gates sit 0.3 V or more
  below a plate whenever it floats, and below VCM on the other side. In the layout
  they are two finger pairs beside the read switches of each pair, on a PD track of their
  own at the top of the channel (``layout/drusk_cds.py``). The bank grows by 0.6 um to
  127.0 x 152.1 um.
* The wake-up wait W is 12 cycles instead of 8, so slot 0 starts 200 ns later, when the
  bias has settled. The first valid bit comes 2.70 us after the release (2.73 us in the
  chain bench), within the specification's 3 us. The RTL default, the synthesis, the flow,
  the sequencer's testbenches and ``drusk/phases.py`` move together, and a unit test holds
  them equal.

With the hold alone (W = 8) the first bit read 0.03 to 0.07 e- above the later ones, with
the CDS bank as schematic. W = 14 brought ss to 0.013 e- above them but leaves 0.17 us of
the wake-up's margin. W = 12 gave 0.023 e- with 0.27 us left.

Result
------

Every block from its reduced extraction, CDS bank redrawn with the hold, W = 12, in the
``signoff run`` of CI at revision 4c697cc:

=============  ======  ========  ========  =========
Corner         later   power-up  long PD   short PD
=============  ======  ========  ========  =========
tt             0.496   0.505     0.504     0.504
ss             0.535   0.556     0.556     0.557
ff             0.488   0.488     0.490     0.489
ff, 0 C        0.456   0.460     0.460     0.459
=============  ======  ========  ========  =========

In the long deck at ff 0 C, rerun with ``wrdata``, every plate of pair A sits at 0.400 V
through the power-down, and just before the first SS, AS and BS read 0.373 V after the long
and after the short power-down alike. The later bits moved by +0.002 to +0.003 e-.

The chain bench reads 12 of 12 bits, the second release's four and the bright-jot case at
every corner, with the first valid bit 2.73 us after each release. Without mismatch the
threshold bench moved by at most 0.003 e-. The 20 mismatch samples of the threshold rows
moved more (mean 0.476, 0.519 and 0.469 e-, sigma 0.122, 0.114 and 0.139 e-, against
0.506, 0.548 and 0.495 e- and 0.101, 0.090 and 0.123 e- at fc1136b), because eight more
devices with mismatch shift the random draws of every device after them in the netlist.
With ``mm_ok=0`` on the eight hold switches alone, in a scratch copy of the configuration,
the other devices draw as before: four seeds at ff moved by -0.001 to +0.009 e-, and the 20
samples at ff gave a mean of 0.498 e- and a sigma of 0.124 e-.

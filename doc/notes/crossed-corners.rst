Block benches at crossed corners
================================

The sign-off corners tie each process corner to one end of the supply and temperature
ranges and to one corner of the passives. The ss corner runs at 1.08 V and 0 C with res,
cap and hbt at wcs, and ff at 1.32 V and 85 C with bcs. The specification's ranges (1.08
to 1.32 V, 0 to 85 C) hold at every process corner, and the PDK gives the passives corners
of their own, so we ran the shortest bench of each block once at six crossings as well.

==========  =======  ======  ===========  =============
Corner      Devices  Supply  Temperature  res, cap, hbt
==========  =======  ======  ===========  =============
ss_hi_cold  ss       1.32 V  0 C          wcs
ss_lo_hot   ss       1.08 V  85 C         wcs
ff_lo_hot   ff       1.08 V  85 C         bcs
ff_hi_cold  ff       1.32 V  0 C          bcs
ss_bcs      ss       1.08 V  0 C          bcs
ff_wcs      ff       1.32 V  85 C         wcs
==========  =======  ======  ===========  =============

Runs
----

The configuration (``crossed.toml``, a scratch file that is not committed) is a copy of ``signoff/drusk.toml``, with its
``include`` of the locked limits, and the six ``[[corner]]`` entries of the table added.
It has no ``layout`` key, so every block is simulated as its schematic with estimated wire
loads. Every run is one bench at one corner without mismatch, on one thread, from the
project's root::

    signoff sim crossed.toml BENCH --corner CORNER --samples 0 -j 1 --out DIR

The standard corners tt, ss and ff were run with the same command for comparison. The
benches were ``startup``, ``loop``, ``dda_offset``, ``dda_ac``, ``latch_offset``,
``latch_memory``, ``threshold``, ``offset_terms`` and ``noise``, with the circuits and
benches of commit 58af068. ``chain``, ``power`` and ``pd`` were not run. The 81 runs took
24 CPU-min, of which ``latch_memory`` took 8 and ``threshold`` 6.

Every run finished without an ngspice error. One bench gave no figure (``threshold`` at
ff_lo_hot) and one figure missed the aim of the threshold (``threshold`` at ff_wcs). Both
are described under Threshold.

Bias
----

From ``signoff sim crossed.toml startup --corner CORNER --samples 0 -j 1 --out DIR``:

==========  ========  ===========  =============  ===================
Corner      start_us  start_pd_us  start_ramp_us  final1, final2 (uA)
==========  ========  ===========  =============  ===================
tt          0.477     0.477        0.133          4.71
ss          0.635     0.635        0.185          3.35
ff          0.403     0.403        0.062          6.73
ss_hi_cold  0.537     0.537        0.187          3.83
ss_lo_hot   0.563     0.563        0.124          4.55
ff_lo_hot   0.425     0.425        -0.008         6.27
ff_hi_cold  0.397     0.397        0.110          5.36
ss_bcs      0.477     0.477        0.092          4.31
ff_wcs      0.498     0.498        0.133          5.37
==========  ========  ===========  =============  ===================

``start_us`` stays within 1.0 us at every corner, and ss remains the slowest at 0.635 us.
At ff_lo_hot the column sink is already within 0.05% of its final current before the 10 us
supply ramp ends, so ``start_ramp_us`` reads -0.008 us and ``start_us`` comes from the
power-down release. The sink current (``final1``, equal to ``final2`` everywhere) stays
between the ss and ff figures. It moves by 29% and -20% with the resistor corner (ss_bcs
against ss, ff_wcs against ff), by 36% from 0 to 85 C at ss (ss_lo_hot against ss), and by
14% and -7% with the supply (ss_hi_cold against ss, ff_lo_hot against ff).

CTIA
----

From ``signoff sim crossed.toml loop --corner CORNER --samples 0 -j 1 --out DIR``:

==========  ==============  ============  ===============  =============  ========================  ===========  ===========
Corner      pm_amplify_deg  pm_reset_deg  ugf_amplify_mhz  ugf_reset_mhz  vo_amplify, vo_reset (V)  leak_sum_pa  idd_ctia_ua
==========  ==============  ============  ===============  =============  ========================  ===========  ===========
tt          111.3           76.2          7.9              71.5           0.4011                    0.057        331
ss          127.3           86.0          7.2              52.3           0.4005                    0.029        228
ff          111.6           73.5          9.7              93.3           0.4020                    0.270        521
ss_hi_cold  108.3           76.4          7.0              62.8           0.4013                    0.029        263
ss_lo_hot   124.6           84.3          6.8              55.8           0.4006                    0.071        328
ff_lo_hot   116.7           75.6          9.2              83.8           0.4010                    0.286        471
ff_hi_cold  107.2           72.8          9.7              90.2           0.4015                    0.114        377
ss_bcs      130.5           83.2          10.5             70.6           0.4004                    0.029        296
ff_wcs      109.1           77.5          7.1              68.6           0.4020                    0.286        404
==========  ==============  ============  ===============  =============  ========================  ===========  ===========

Both margins hold with room at every crossing. The lowest are 107.2 and 72.8 deg at
ff_hi_cold, where the reset-mode crossover is at 90 MHz. VO rests between 0.4004 and
0.4020 V in both states.

DDA
---

From ``signoff sim crossed.toml dda_ac --corner CORNER --samples 0 -j 1 --out DIR``:

==========  ========  ==========  ==========  ============  ===============  ========  ==============
Corner      dda_gain  dda_bw_mhz  dda_cin_pf  dda_th_ratio  dda_noise_in_uv  dda_cm_v  dda_current_ua
==========  ========  ==========  ==========  ============  ===============  ========  ==============
tt          31.2      2.90        0.563       0.248         45.8             0.380     16.8
ss          27.9      2.53        0.522       0.249         45.8             0.379     11.9
ff          27.0      2.98        0.678       0.249         47.4             0.406     25.6
ss_hi_cold  31.6      2.59        0.527       0.246         42.9             0.396     13.7
ss_lo_hot   28.0      2.42        0.557       0.251         50.8             0.406     16.5
ff_lo_hot   24.9      2.84        0.694       0.251         48.6             0.389     23.2
ff_hi_cold  33.9      3.42        0.596       0.247         42.7             0.363     19.0
ss_bcs      28.6      3.34        0.550       0.249         47.1             0.401     15.3
ff_wcs      28.6      2.30        0.602       0.249         45.6             0.369     19.9
==========  ========  ==========  ==========  ============  ===============  ========  ==============

The gain stays between 24.9 (ff_lo_hot) and 33.9 (ff_hi_cold), the threshold pair keeps a
quarter of the signal pair's gain, and the gate load stays below 0.7 pF. The
``dda_offset`` bench, run with the same command, prints ``dda_offset_mv`` below 3e-8 mV at
every corner. Without mismatch the preamp has no systematic offset, so this bench says
more with samples.

Latch
-----

From ``signoff sim crossed.toml latch_offset --corner CORNER --samples 0 -j 1 --out DIR``
and ``signoff sim crossed.toml latch_memory --corner CORNER --samples 0 -j 1 --out DIR``:

==========  ===============  ==============  ==============  =========
Corner      latch_offset_mv  trip_after0_mv  trip_after1_mv  memory_mv
==========  ===============  ==============  ==============  =========
tt          -0.0012          +0.115          -0.111          -0.226
ss          +0.0012          +0.219          -0.164          -0.383
ff          -0.0012          +0.030          -0.021          -0.051
ss_hi_cold  +0.0012          +0.215          -0.188          -0.404
ss_lo_hot   +0.0012          +0.145          -0.148          -0.293
ff_lo_hot   -0.0012          +0.049          -0.030          -0.079
ff_hi_cold  -0.0012          +0.095          -0.095          -0.189
ss_bcs      +0.0012          +0.235          -0.085          -0.320
ff_wcs      -0.0012          +0.045          -0.041          -0.086
==========  ===============  ==============  ==============  =========

``latch_offset_mv`` is half the last bisection step (2.4 uV) at every corner, so the latch
has no systematic offset either. The memory is largest at ss_hi_cold (0.40 mV at the latch
input), which the preamp gain of 31.6 there divides to 13 uV at QP - QN.

Threshold
---------

From ``signoff sim crossed.toml threshold --corner CORNER --samples 0 -j 1 --out DIR``,
THP - THN = 6.0 mV:

==========  ===========  =======  =====  ===========  ============  =============  ===========
Corner      threshold_e  split_e  k_cds  vo_per_e_mv  offset_vo_mv  latch_trip_mv  col_reset_v
==========  ===========  =======  =====  ===========  ============  =============  ===========
tt          0.5005       +0.0001  0.786  3.415        +0.166        0.000          0.571
ss          0.5118       -0.0022  0.817  3.523        +0.023        0.108          0.410
ff          0.4795       +0.0004  0.723  3.157        +0.467        0.000          0.744
ss_hi_cold  0.4664       -0.0015  0.813  3.563        +0.132        -0.123         0.635
ss_lo_hot   0.5206       -0.0010  0.805  3.336        +0.091        -0.111         0.443
ff_lo_hot   no figure
ff_hi_cold  0.4501       0.0000   0.753  3.391        +0.411        -0.131         0.710
ss_bcs      0.5276       -0.0032  0.776  3.498        +0.066        0.112          0.400
ff_wcs      0.4039       +0.0004  0.786  3.271        +0.528        0.000          0.757
==========  ===========  =======  =====  ===========  ============  =============  ===========

From ``signoff sim crossed.toml offset_terms --corner CORNER --samples 0 -j 1 --out DIR``,
the offset of VS - VR at no charge and its terms:

==========  ========  =======  ==========  ==========  =======  ===============
Corner      total_mv  kick_mv  fd_leak_mv  fd_leak_pa  sink_mv  summing_node_mv
==========  ========  =======  ==========  ==========  =======  ===============
tt          +0.164    +0.064   +0.163      0.099       +0.0042  -0.067
ss          +0.029    -0.033   +0.054      0.033       +0.0048  +0.003
ff          +0.465    +0.146   +0.644      0.395       +0.0034  -0.327
ss_hi_cold  +0.127    +0.039   +0.078      0.047       +0.0038  +0.006
ss_lo_hot   +0.094    +0.028   +0.061      0.037       +0.0096  -0.006
ff_lo_hot   +0.310    +0.108   +0.495      0.306       -0.0023  -0.291
ff_hi_cold  +0.410    +0.109   +0.507      0.307       +0.0025  -0.209
ss_bcs      +0.071    +0.032   +0.063      0.038       +0.0016  -0.026
ff_wcs      +0.524    +0.166   +0.540      0.333       +0.0165  -0.199
==========  ========  =======  ==========  ==========  =======  ===============

Every threshold that was printed lies within the specification's 0.4 to 0.6 e-. Two
crossings reach the lower edge of the 0.45 to 0.55 e- that we aim at:

- ff_wcs reads 0.4039 e-, outside the aim and 0.004 e- inside the limit.
- ff_hi_cold reads 0.4501 e-, on the edge of the aim.

The threshold follows, within 0.03 e- at every corner here, from the pins' equivalent at
VO (6.0 mV times ``dda_th_ratio`` over ``k_cds``) less ``offset_vo_mv``, divided by
``vo_per_e_mv``. At ff the bcs capacitors and the larger DDA gate load (0.68 pF) give
``k_cds`` = 0.723, which lifts the pins' equivalent to 2.07 mV and hides part of the 0.47
mV offset that the jot's FD leakage (0.40 pA) leaves. At ff_wcs the wcs capacitors and a
gate load of 0.60 pF give ``k_cds`` = 0.786 and 1.90 mV, while the offset is the largest
of all corners. ``offset_terms`` puts it at 0.52 mV, made of 0.54 mV of FD leakage, 0.17
mV of kick and -0.20 mV from the summing node. Both terms move the threshold down, so
ff_wcs reads 0.076 e- below ff. The sign-off corners pair ff with bcs and therefore do not
show it. These runs have no mismatch, and the ``threshold_mean`` row judges the mean of 20
samples, so a mismatch run at ff_wcs is needed before this crossing can be called met.

``threshold`` at ff_lo_hot printed no figure. The bench exited with "trip: need one 0-to-1
transition, got bits [0, 0, 0, 0, 0, 0, 1, 0]" (``command.log`` of the run). The
simulation itself completed, and the four judged reads decided correctly (0 for 0.25 e-
and 1 for 0.75 e- on both halves). The failure is in the trip search that follows them.
Without mismatch the search's first step (pins equal) reads a preamp output of 0.3 uV, so
its centre is practically 0 and the second step puts the same pins on the DDA again. The
latch thus decides twice at its balance point, with inputs of +0.28 and -0.24 uV, far
below its memory at this crossing (0.079 mV from ``latch_memory``). It decided 0 and then
1, the opposite of the inputs' signs. The remaining six steps (-6.25 to -0.196 mV) all
decided 0, so the decisions sorted by level are not monotonic and ``trip_from_decisions``
refuses them. The same two steps decided 1, 1 or 0, 0 at five other corners, which the
measure accepts. There the trip lies between the balance point and the last step, about
0.2 mV away, so ``latch_trip_mv`` reads 0.11 to 0.13 mV in magnitude. At tt, ff and ff_wcs
the two steps decided with the inputs' signs and it reads 0. The uncertainty is at most
about 4 uV at QP - QN, a few thousandths of an electron. Interpolating the logged preamp
outputs of the four reads to a trip between -0.196 and 0 mV gives 0.530 to 0.535 e- on
either half. That figure is read from the log by hand and is not a bench result.

Noise
-----

From ``signoff sim crossed.toml noise --corner CORNER --samples 0 -j 1 --out DIR``:

==========  =======  ===============  ============  ==================  =============
Corner      noise_e  noise_sampled_e  noise_read_e  noise_gate_reset_e  noise_latch_e
==========  =======  ===============  ============  ==================  =============
tt          0.149    0.148            0.0190        0.0079              0.0024
ss          0.125    0.124            0.0178        0.0064              0.0021
ff          0.177    0.175            0.0235        0.0116              0.0041
ss_hi_cold  0.133    0.131            0.0164        0.0064              0.0020
ss_lo_hot   0.154    0.152            0.0210        0.0081              0.0031
ff_lo_hot   0.175    0.173            0.0239        0.0118              0.0044
ff_hi_cold  0.149    0.147            0.0189        0.0087              0.0023
ss_bcs      0.137    0.135            0.0197        0.0081              0.0022
ff_wcs      0.161    0.159            0.0202        0.0085              0.0036
==========  =======  ===============  ============  ==================  =============

The noise estimate holds at every corner. The highest crossing, ff_lo_hot at 0.175 e-,
stays below ff (0.177 e-), and the sampled part leads at every corner. The stretch goal of
0.14 e- is met only at ss, ss_hi_cold and ss_bcs.

After the runs
--------------

The trip measure of the threshold bench now takes contradicting decisions within the
latch's memory (0.5 mV at its input) as a tie, and each pair gets a warm-up slot. With
that change, both blocks drawn and the pins at 5.9 mV, the same command on a copy of the
configuration with the layout keys gave (extracted CTIA and CDS bank, no mismatch):

==========  ===========  =====  ============
Corner      threshold_e  k_cds  offset_vo_mv
==========  ===========  =====  ============
tt          0.502        0.777  +0.206
ff_lo_hot   0.526        0.712  +0.385
ff_hi_cold  0.449        0.744  +0.474
ff_wcs      0.393        0.778  +0.612
==========  ===========  =====  ============

ff_wcs misses the specification's 0.4 e- and is listed in ``signoff/pending``
(crossed_ff_wcs). The attempts are in ``doc/attempts/crossed_ff_wcs.rst``.

Threshold spread by source
==========================

The threshold sigma of the channel is split by giving mismatch to one group of devices at a
time. ``make spread`` (``scripts/spread.py``, groups in ``drusk/spread.py``) copies the five
reduced extractions and the jot model, writes ``mm_ok=0`` on every MOS, cap_cmim and rppd
outside the group, and runs the threshold bench with fixed-seed samples through a scratch
copy of ``signoff/drusk.toml`` whose cells name those copies. Devices of the DDA are told
apart by model and gate net, so the same rules serve the schematic and the extraction:

=================  ==============================================================
Group              Devices
=================  ==============================================================
signal_pair        PMOS with the gate on QP or QN (XMsp, XMsn)
threshold_pair     PMOS with the gate on THP or THN (XMtp, XMtn)
loads              NMOS with the gate on VB (the load stacks and their replica)
common_mode        NMOS with the gate on S (XMkp1, XMkp2, XMkn1, XMkn2)
tails              PMOS with the gate on PB (XMts, XMtt1, XMtt2, XMrs)
sense_resistors    the rppd of XRp and XRn
dda_other          the rest of the DDA (cascodes, output capacitors, power-down logic)
=================  ==============================================================

The mismatch of a device acts on the threshold almost linearly, so the variances of groups
that share no device add up to that of the whole channel.

Results
-------

Ten samples a group at tt and ff, on the channel with every block drawn and simulated from
its reduced extraction: revision fad7c60 with the pins at 5.9 mV for the DDA's groups, and
the revision that sets the pins at 5.56 mV for the last group (the pins move the mean, not
the spread). This is a shorter run than the target's default of twenty samples and thirteen
groups, chosen to fit the CPU left in the session: the blocks outside the DDA form one
group, and the DDA's tails, sense resistors and other devices another. A sigma from ten
samples is uncertain by about 24%.

======================================  ===========  ===========  =========  =========
Group                                   sigma tt     sigma ff     share tt   share ff
======================================  ===========  ===========  =========  =========
signal_pair                             0.0868 e-    0.1026 e-    77%        73%
loads                                   0.0320 e-    0.0384 e-    11%        10%
threshold_pair                          0.0206 e-    0.0286 e-    4%         6%
common_mode                             0.0186 e-    0.0268 e-    4%         5%
tails, sense_resistors, dda_other       0.0050 e-    0.0137 e-    0.3%       1.3%
latch, bias, CTIA, CDS bank and jot     0.0197 e-    0.0256 e-    4%         5%
root of the summed variances            0.0987 e-    0.1199 e-
full mismatch run, 20 samples           0.0955 e-    0.1233 e-
======================================  ===========  ===========  =========  =========

The full mismatch run is the sign-off configuration's own threshold bench at the same
revision (19 of 20 samples at tt, one had stopped on "timestep too small", see
``doc/notes/timestep-retry.rst``). The groups add up to it within their uncertainty, so no
source of the spread is missing from the split.

The DDA's signal pair holds three quarters of the variance. Its offset, 0.25 mV for a pair
of 156 um2 devices at 2.2 mV um, reaches the threshold divided by k and by the gain to VO,
0.25 / (0.76 x 3.41) = 0.096 e- at tt and 0.25 / (0.69 x 3.16) = 0.113 e- at ff, which is
the measured share within its uncertainty. Everything outside the DDA adds 4 to 5%.

Margin
------

The aim is 0.12 e- or less at every corner; the full run reads 0.123 e- at ff. The lever is
the signal pair's area A against the gate load that it puts on the 3 pF CDS capacitors.
With the gate load at about 5.4 fF/um2 (0.85 pF of the 0.95 pF that sets k at tt), the
pair's share scales as (3.1 pF + c A) / sqrt(A), which falls by 14% at twice the area and
by 18% at its optimum near 570 um2. Twice the area would bring ff to about 0.105 e-, but it
lowers k to about 0.62, which raises the other DDA groups' shares by a fifth, and it adds
about 300 um2 of gate and a redraw of the DDA. That change was not made here, so the ff
sigma stays at the aim's edge. The loads come next at a tenth of the variance.

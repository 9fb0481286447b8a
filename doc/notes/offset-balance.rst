Offset of VS - VR at no charge
==============================

Everything that moves VO between the R sample (end of cycle 6) and the S sample (end of
cycle 16), other than the jot's charge, reads as signal. With the threshold pins set once,
the mean threshold stays within 0.45 to 0.55 e- only while the sum of these terms stays
within about 0.2 mV of its tt value at VO.

The `offset_terms` bench runs three slots without charge, once with and once without the
JTX pulse, and reads VO, COL and FD at the two samples of the last slot. The terms are
split as follows:

- kick: the difference between the two runs, the CTIA's recovery after the JTX kick.
- FD leak: the change of FD times the follower's gain (taken from the reset gate's
  feedthrough in the same run) and Cin/Cf.
- column sink: the rest of the column's change, which comes from the sink's held gate.
- summing node: what is left, mostly the input pair's gate current on Cf and the tail of
  the reset settling.

Figures in mV at VO, schematic, no mismatch, CDS interval 500 ns (`signoff sim
signoff/drusk.toml offset_terms --corner C`):

==============  =========  =========  =========
Term            tt         ss         ff
==============  =========  =========  =========
kick            +0.064     -0.033     +0.146
FD leak         +0.163     +0.054     +0.644
column sink     +0.004     +0.005     +0.003
summing node    -0.067     +0.003     -0.327
total           +0.164     +0.029     +0.465
==============  =========  =========  =========

The FD leak is the jot follower's gate current (0.10, 0.03 and 0.40 pA, which the
jot_gain bench confirms). The thick-oxide reset device removed the 1.4 pA that the
thin-oxide one leaked at ff. The column sink's term was -0.63 mV at ff until its
power-down clamp, which leaked the held gate by 0.27 pA, became a thick-oxide device.

The summing-node term is mostly the input pair's gate current. The CTIA's non-inverting
input is held on twice the summing node's capacitance (`doc/notes/ctia-held-reference.rst`),
so half of that drift remains, and at ff it takes back half of the FD leak. With the
pins at 6.0 mV the nominal thresholds are 0.500, 0.512 and 0.480 e- at tt, ss and ff
(threshold bench, schematic, no mismatch): the spread of the total (0.44 mV, about
0.13 e-) is partly offset by the spread of the transfer from VO to the preamp, which is
largest at ss and smallest at ff.

The threshold bench prints the same total as offset_vo_mv from its own reads.

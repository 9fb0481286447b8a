Degenerated column sink
=======================

The column sink's channel noise reaches the column like signal, and the CTIA amplifies it
by Cin/Cf. With the gate sampled, the sink's own noise was a quarter of the sampled
variance at tt. An undegenerated 2 um by 1 um unit at 5 uA has gm/ID of about 13, so its
noise current is about 4kT x 0.6 x 65 uS, with flicker and induced gate noise on top.

Design
------

The sink now has a 50 kOhm rppd in its source, which drops 0.25 V at tt. Its noise
current falls towards 4kT/R (20 uS), and its flicker and gate noise are divided by
(1 + gm R)^2, about 18. Resistor noise is the cheapest per volt of headroom, because a
saturated MOS of the same noise needs a larger drain voltage.

The gate can no longer be a copy of NB, so a replica of two sink units with two resistors
in parallel is fed by two PMOS units from PB and sets NCOL. The sink carries half the
replica current at every corner (4.9, 3.4 and 7.4 uA at tt, ss and ff with the jot
model). The replica is twice the sink so that it settles faster after power-down.

NCOL sits about 0.6 V up, where the 0.3 um NMOS track switch conducts too little at ss
(NG took more than 10 us to settle in the start-up bench). The switch is now a
transmission gate of 20 kOhm at ss with half-size dummies on both sides.

Headroom is tightest at ss, where the threshold bench has COL at 0.40 V after the reset
device's feedthrough. The sink then has 0.22 V across it against a vdsat of 0.13 V.

Results
-------

Schematic, no mismatch, the same tree with and without the change:

============================  =======  =======  =======  =======  =======  =======
Figure                        tt       tt new   ss       ss new   ff       ff new
============================  =======  =======  =======  =======  =======  =======
noise_e (e-)                  0.187    0.161    0.153    0.131    0.220    0.196
sink current (uA)             5.67     4.89     3.77     3.42     8.80     7.44
start_us (us)                 0.58     0.48     0.68     0.63     0.51     0.40
threshold_e (e-)              no fig.  0.493    0.477    0.467    0.511    0.509
vo_per_e_mv (threshold)                3.71     3.75     3.85     3.45     3.52
============================  =======  =======  =======  =======  =======  =======

The tt threshold run without the change gave no figure, because its latch search saw
the bits 0, 0, 0, 0, 0, 0, 1, 0 (see ``latch-memory.rst``). The power-down current at ff
went from 1.155 to 1.157 uA, and the replica adds 10 uA to the active current at tt.

With the gate held, the drift of the sink current between the two samples is -3, -1 and
-6 ppm at tt, ss and ff. The gate's 1 pF now loses 6 pA at ff, most of it to the
thick-oxide clamp. In the offset balance (``offset_terms`` bench) the sink's term is
+0.001, +0.012 and -0.003 mV at VO (tt, ss, ff), and the total moves from 0.054, 0.015
and 0.221 mV to 0.052, 0.029 and 0.189 mV, mostly because the higher column level lowers
the follower's gate current.

What is left
------------

The sink is now 9.5% of the sampled variance at tt (7.7% its resistor). The rest at tt
is the CTIA: its input pair 46% (flicker 33%), the mirror XM5 13%, the folding sinks
XM3 12%, and the VCM pin at its 5 nV/rtHz limit 12%. The shares at ff are nearly the
same, but the sampled noise is 18% larger and the signal per electron 2% smaller, so ff
stays above 0.16 e-.

A larger CTIA input pair was tried on a copy of the CTIA (noise bench and loop bench,
schematic, no mismatch). Gate current is that of the SUM-side device at rest.

==============  ========  ========  ========  ========  ===========  ===========
Pair (W/L um)   tt (e-)   ff (e-)   Ig tt pA  Ig ff pA  PM amp deg   PM rst deg
==============  ========  ========  ========  ========  ===========  ===========
60/0.13         0.161     0.196     16        52        114.2        83.1
90/0.13         0.159     0.195     20        63        114.4        80.4
120/0.13        0.163     0.201     24        72        114.3        78.7
60/0.26         0.167     0.207     23        91        110.8        84.1
==============  ========  ========  ========  ========  ===========  ===========

A wider pair cuts its flicker, but its larger Cgs lowers beta and couples the tail's
noise, which comes from PB, into the summing node. A longer pair loses gm, so the folding
sinks and the mirror count more. Neither reaches 0.16 e- at ff.

JRST and JTX drivers and their load
===================================

JRST and JTX leave the macro toward the jots of its cluster. Each is driven by an
sg13g2_buf_4 on VDDD and is specified for a load of up to 1 pF.

Cause
-----

The first cut drove both pins with sg13g2_buf_8 cells on VDDA, and the benches loaded
them with one jot's transfer-gate coupling (0.33 fF) or with 50 fF. VDDA also feeds the
CTIA, so each edge of the gate lines drew its charge from the supply of the amplifier
that samples the column at the same time. The gate lines of a cluster are also far
heavier than one jot.

Load
----

We take a cluster of 32 x 32 jots ("The Quanta Image Sensor: Every Photon Counts",
section 6.3) at a pitch of 1.1 um ("Threshold Uniformity Improvement in 1b QIS Readout
Circuit", section II), and a line that reaches the gate of every jot in it. The gate is
the thick-oxide device of the jot model's reset transistor (sg13_hv_nmos, 0.3/0.45 um),
whose gate capacitance is 0.51 fF with the gate low and 0.70 fF with it high at tt, from
an AC analysis at 1 MHz. The route is 32 rows of 35 um and a spine of 35 um in Metal2.
The kit's LEF gives 0.018 fF/um2 of area and 0.045 fF/um of edge capacitance to the
substrate, about 0.1 fF/um for a 0.2 um line, and we double that for the neighbouring
lines of a dense array.

============================================  ========
Part                                          Load
============================================  ========
1024 gates at 0.70 fF                         0.72 pF
1.2 mm of route at 0.2 fF/um                  0.23 pF
Stated load of each pin                       1 pF
============================================  ========

The chain, power and power-down benches load JRST and JTX with 1 pF each.

Driver
------

The drivers were sized in a stand-alone deck of kit models at each corner, an
sg13g2_inv_1 (the sequencer's output cell) driving the buffer into 1 pF. Edges are 10 to
90% of the supply.

==========  =========  =========  =========  =========  =========  =========
Buffer      tt rise    tt fall    ss rise    ss fall    ff rise    ff fall
==========  =========  =========  =========  =========  =========  =========
buf_4       1.49 ns    1.07 ns    2.20 ns    1.62 ns    1.07 ns    0.88 ns
buf_8       0.75 ns    0.54 ns    1.11 ns    0.82 ns    0.54 ns    0.44 ns
buf_16      0.38 ns    0.28 ns    0.56 ns    0.42 ns    0.27 ns    0.23 ns
==========  =========  =========  =========  =========  =========  =========

The buf_4 gives edges of about 2 ns at ss, short against the 50 ns JRST and JTX pulses,
and draws half the peak current of the buf_8 from the supply.
Each rising edge takes 1.1 to 1.4 pC from VDDD, which the sequencer shares.

Supply
------

The drivers sit on VDDD. Nothing in the macro's written reasons asks for the gate lines
to share the analog supply, and on VDDD their edge charge reaches only the sequencer and
the other two output buffers, whose levels it does not disturb.

Checks
------

The in-macro figures come from the power bench's deck with JRST, JTX, DOUT, VALID and
VDDD written out, at tt and once with the ss models, 1.08 V and 0 C.

==========================================  ============================================
Check                                       Result
==========================================  ============================================
JRST and JTX edges at tt                    rise 1.51 to 1.56 ns, fall 1.09 to 1.10 ns
JRST and JTX edges at ss                    rise 2.24 to 2.27 ns, fall 1.64 to 1.67 ns
Lowest VDDD (tt, ss)                        1.197 V, 1.078 V, at the edge that raises
                                            VALID and JRST
DOUT at tt                                  jot 0 (0 e-) reads 0, jot 1 (1 e-) reads 1
Power-down current, pd bench at ff          1.15 uA (limit 2 uA)
==========================================  ============================================

At ss the 1 e- jot read 0, as it does in the chain bench at ss, where the threshold
sits near 1 e-.


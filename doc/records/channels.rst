Model channels and their bit-density fit
========================================

``make channels`` ran the model without its reference transient (bench model_channel) at tt
for 20 seeded mismatch samples, each a model channel, then drew 10^6 jots a channel at H = 1
and H = 2 with 0.35 e- of read noise (seed 1) and fitted the threshold and read noise of each
channel from its two bit densities. The run was made on the revision that draws every block
and sets the pins at 5.56 mV, with the blocks simulated from their reduced extraction, and
took 5.0 CPU-min on three cores. No channel failed its fit, and every fit is within the
tolerances of 0.03 e- on the threshold and 0.05 e- on the read noise.

========================  ==================
Figure                    Value
========================  ==================
Model threshold, mean     0.512 e-
Model threshold, sigma    0.110 e-
Range                     0.313 to 0.716 e-
Worst threshold error     +0.008 e- (channel 3)
Worst read-noise error    -0.017 e- (channel 3)
========================  ==================

The quantizer's share carries the spread (sigma 0.112 e-), that is the preamp's offset at
its output with both inputs at VCM (sigma 8.8 mV) and the latch's trip (1.27 mV), referred
through the read gain (24.1). Each of the other shares has a sigma below 0.006 e-.

The transistors at tt gave a sigma of 0.096 e- over their own samples in the sign-off run of
the revision that first drew every block (19 of 20 samples, pins at 5.9 mV). The split of
``doc/notes/threshold-spread.rst`` puts 95 to 96% of the transistors' variance in the DDA
and the latch, which the model's read configuration and latch deck carry, and 4 to 5% in the
CTIA, the CDS bank, the bias and the jot together, which reach the model through its offset
terms (sigma 0.004 e- of the threshold here) and not through the read. No group of the split
is missing from the model, so the gap of 0.014 e- between the two sigmas lies within the
standard error of two independent 20-sample sets (about 0.02 e- each): the two sets draw
their mismatch in different netlists, and no model channel matches a transistor sample.

=======  ===============  ================  =================  ======
Channel  Model threshold  Fitted threshold  Fitted read noise  Status
=======  ===============  ================  =================  ======
1        0.3555           0.3520            0.3426             ok
2        0.6647           0.6606            0.3612             ok
3        0.7162           0.7240            0.3334             ok
4        0.5720           0.5695            0.3510             ok
5        0.4633           0.4644            0.3557             ok
6        0.4870           0.4856            0.3583             ok
7        0.4531           0.4529            0.3444             ok
8        0.5758           0.5722            0.3591             ok
9        0.4160           0.4169            0.3508             ok
10       0.5117           0.5104            0.3520             ok
11       0.3542           0.3520            0.3443             ok
12       0.4048           0.4048            0.3485             ok
13       0.6765           0.6773            0.3522             ok
14       0.4890           0.4889            0.3542             ok
15       0.5730           0.5674            0.3572             ok
16       0.5385           0.5429            0.3393             ok
17       0.3134           0.3107            0.3459             ok
18       0.5991           0.6045            0.3367             ok
19       0.5526           0.5549            0.3397             ok
20       0.5324           0.5284            0.3622             ok
=======  ===============  ================  =================  ======

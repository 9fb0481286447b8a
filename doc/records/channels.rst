Model channels and their bit-density fit
========================================

``make channels`` at revision bbe62f4 ran the model without its reference transient
(bench model_channel) at tt for 20 seeded mismatch samples, each a model channel, then drew
10^6 jots a channel at H = 1 and H = 2 with 0.35 e- of read noise (seed 1) and fitted the
threshold and read noise of each channel from its two bit densities. The run took 24 CPU-min
(3.6 minutes on 8 cores). No channel failed its fit, and every fit is within the tolerances
of 0.03 e- on the threshold and 0.05 e- on the read noise.

========================  ==================
Figure                    Value
========================  ==================
Model threshold, mean     0.458 e-
Model threshold, sigma    0.136 e-
Range                     0.231 to 0.717 e-
Worst threshold error     -0.011 e- (channel 19)
Worst read-noise error    -0.028 e- (channel 19)
========================  ==================

The quantizer's share carries the spread (sigma 0.133 e-), that is the preamp's offset at
its output with both inputs at VCM (sigma 11 mV) and the latch's trip (0.93 mV), referred
through the read gain. Each of the other shares has a sigma below 0.01 e-.

The transistors at tt, with the drawn blocks, gave a mean of 0.514 e- and a sigma of 0.115
e- over their own 20 samples in the CI run at bbe62f4. The two sets of samples draw their
mismatch in different netlists, so no channel of one matches a sample of the other, and
each 20-sample sigma has a standard error of about 0.02 e-. The model leaves out the CDS
pairs' own capacitor and switch mismatch, which would widen its spread, not narrow it.

Channel 19, with the lowest threshold, has the largest fit errors. Its threshold lies
0.23 e- from zero and its fit's spread (0.006 e- and 0.014 e-) is the widest of the 20.

=======  ===============  ================  =================  ======
Channel  Model threshold  Fitted threshold  Fitted read noise  Status
=======  ===============  ================  =================  ======
1        0.6410           0.6420            0.3427             ok    
2        0.5232           0.5231            0.3573             ok    
3        0.6759           0.6828            0.3349             ok    
4        0.4095           0.4076            0.3517             ok    
5        0.2726           0.2764            0.3615             ok    
6        0.4094           0.4101            0.3617             ok    
7        0.6499           0.6498            0.3497             ok    
8        0.3457           0.3492            0.3657             ok    
9        0.3977           0.3987            0.3514             ok    
10       0.3274           0.3279            0.3558             ok    
11       0.4440           0.4429            0.3461             ok    
12       0.7169           0.7134            0.3565             ok    
13       0.4320           0.4336            0.3492             ok    
14       0.5015           0.5014            0.3541             ok    
15       0.3880           0.3863            0.3580             ok    
16       0.4657           0.4676            0.3405             ok    
17       0.5552           0.5532            0.3476             ok    
18       0.3157           0.3142            0.3444             ok    
19       0.2307           0.2193            0.3218             ok    
20       0.4548           0.4531            0.3627             ok    
=======  ===============  ================  =================  ======

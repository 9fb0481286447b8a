Latch trip search
=================

In the first cut, 8 of the 60 threshold samples printed no threshold. A second StrongARM,
fed by behavioural sources at the preamp's common mode, was swept with a 100 ns staircase,
and seven of its sweeps saw no single 0-to-1 transition. That instance had its own
mismatch, no preamp behind it to take its kickback, and a strobe ten times faster than the
channel's.

The threshold bench now finds the trip on the channel's own latch, behind its own preamp.
After the judged reads, the DDA gates are held at VCM and THP - THN is bisected over six
slots, one strobe a slot, so the strobe interval stays 1 us. The preamp output is read
just before each strobe, and the trip is placed between the outputs that read 0 and those
that read 1.

The first version searched THP - THN over a fixed 4 mV. At tt, 4 of 20 samples read 1 at
every step: the preamp's own offset (about 1.2 mV sigma referred to THP - THN) had moved
the trip outside the range. The first step is now taken with the pins equal, and the
bisection is centred on the output it gives, divided by the nominal threshold gain of the
preamp. With that change every sample at tt gave a figure.

Each judged read must also agree with the trip: a read whose preamp output lies more than
1 mV from the trip must have been decided on that side, or the sample fails.

The latch's trip moves by up to 0.4 mV with its last decision (latch_memory bench), so two
decisions that close to the trip may contradict each other. At the crossed corner ff_lo_hot
without mismatch, the first two steps both sat at the latch's balance point and decided 0
and then 1, and the sample gave no figure. The trip is now placed where the fewest
decisions fall on the wrong side, and a decision on the wrong side is accepted within
0.5 mV of the trip at the latch's input.

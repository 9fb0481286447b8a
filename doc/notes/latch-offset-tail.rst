StrongARM offset at the fast corner
===================================

With an 8 um by 0.13 um tail the latch offset was 1.5 mV sigma at tt but 2.5 mV at ff
(bench/latch_offset.sp, 20 samples each). At ff the inputs, resting at 0.39 V, see more
than 0.9 V of gate drive, the tail charges DA and DB within a fraction of a nanosecond, and
the input pair integrates little before the cross-coupled pairs regenerate. Disabling
mismatch group by group gave 1.8 mV from the input pair, 1.1 mV from the cross-coupled
PMOS, 1.3 mV from the cross-coupled NMOS and 0.9 mV from the remaining devices. A stiff
source, as in a latch-only search driven by ideal sources, read 1.8 and 3.6 mV.

A weak tail (1 um by 0.5 um) stretches the integration. The offset is now 0.87, 0.73 and
1.13 mV sigma at tt, ss and ff, and 0.74 and 0.88 mV at tt and ff from a stiff source. The
decision for 1 mV takes 3.4, 4.9 and 3.0 ns instead of 1.6, 2.5 and 1.2 ns, far inside the
50 ns that the sequencer allows. A 2 um by 0.5 um tail gave 0.99 and 1.32 mV at tt and ff.

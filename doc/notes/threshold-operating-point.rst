Operating point of the threshold bench at ss
============================================

With the thick-oxide jot reset device and the faster CTIA, the threshold bench at ss
stopped with "Transient op failed, timestep too small": gmin stepping and source stepping
had already failed, as they did in the first cut, and the transient fallback that had
rescued them no longer converged either. A fallback that converges is no better, because
it leaves latches and floating nodes wherever the iteration ends.

The bench now starts from zero. VDDA ramps up in 0.5 us, JRST, RST and QRST are held high
until slot 0 at 1.5 us, and the bias settles within 1 us of the ramp (startup bench). The
operating point with every supply at zero converges at once at every corner. The cost is
1.5 us of simulated time, about 4 CPU-s a sample.

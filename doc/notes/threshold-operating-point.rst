Operating point of the threshold bench at ss
============================================

With the thick-oxide jot reset device and the faster CTIA, the threshold bench at ss
stopped with "Transient op failed, timestep too small": gmin stepping and source stepping
had already failed, as they did in the first cut, and the transient fallback that had
rescued them no longer converged either. A fallback that converges is no better, because
it leaves latches and floating nodes wherever the iteration ends.

The bench now starts from zero. VDDA ramps up in 0.5 us, and JRST, RST and QRST are held
high until slot 0 at 1.0 us. The bias settles within 0.65 us (startup bench), long before
the first judged slot. The operating point with every supply at zero converges at once at
every corner. The cost is 1 us of simulated time, a few CPU-s a sample.

Operating point of the noise bench
==================================

The sampling configuration has the CTIA reset switch open, so its summing node has no DC
path. A 10 TOhm resistor from SUM to VO did not define the point: the operating point put
VO at 8 mV and the CTIA gain at 0.12. The read configuration also failed to converge
(gmin and source stepping failed), because the SR latch behind the DDA has two stable
states and the CDS plates float.

The bench now closes the CTIA loop with an inductor of 1e12 H, a short at DC only, and
holds the plates behind open switches at VCM through noiseless 1 GOhm resistors. The read
configuration loads the DDA with the latch's input capacitance instead of the latch.

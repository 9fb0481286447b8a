CDS sample path at the slow corner
==================================

The VO-side transmission gates of the first CDS bank (2 um NMOS, 4 um PMOS) measured about
2.6 kOhm at tt and 7.7 kOhm at ss near VO = 0.4 V, where the PMOS barely conducts. With
3 pF this added 23 ns to the settling of CS at ss, and the sample after the JTX kick was
18.9 mV off at ss in the CTIA's kick bench.

Both plates' switches were widened (6 um NMOS and PMOS on the VO side, 2 um NMOS on the
VCM side) and the last buffer stage doubled. The CTIA's reset-mode margin, which depends on
this resistance, stays at 86, 91 and 86 degrees (loop bench, tt, ss, ff).

Column sink noise
=================

The first noise estimate at tt read 0.30 e- against 0.2 e-. A listing of the noise
generators of the sampling configuration put the bias core first: the mirror devices and
the resistor of the beta multiplier modulate NB, and the column sink turns that into a
current on the column line, which the CTIA amplifies like signal. The input pair of the CTIA
came next, then the sink's own channel noise.

The sink's gate is now a sample of NB: it tracks while the CTIA is in reset (RST, cycles
0 to 4) and is held on 216 fF from cycle 5, so the bias noise is the same at the reset and
the signal sample and the CDS removes it. The estimate fell to 0.185 e- at tt (noise bench).
The held charge leaks through the track switch and the sink's gate; over the 450 ns between
the samples this moves the sink current by picoamperes.

The sink has since been degenerated and its gate is now a held sample of a replica
(`doc/notes/noise-column-sink.rst`).

StrongARM offset and the reset of its inner nodes
=================================================

The first latch reset all four nodes (the input-pair drains DA, DB and the outputs OA, OB)
to VSS. Its offset was 3.8 mV sigma at tt from 20 samples, nearly twice the target of
2 mV. DA and DB then had to charge up to the threshold of the cross-coupled PMOS before
OA and OB could move, so the PMOS threshold mismatch entered as a charge step on the
large drain capacitance of the input pair. A larger input pair made this worse (5.6 mV
with 20 um by 1 um inputs and larger cross-coupled PMOS).

DA and DB are now left floating in reset. They rest near the PMOS threshold, so that part
of the offset disappears. With 24 um by 1.2 um inputs and 3 um by 0.4 um cross-coupled NMOS
the offset is about 1.5 mV sigma (bench/latch_offset.sp, 20 samples). Disabling mismatch
device by device showed the input pair, the NMOS pair, the PMOS pair and the rest
contributing about 1.2, 1.0, 0.4 and 0.4 mV before the NMOS pair was enlarged.

Floating nodes keep some memory of the last decision. A strobe 20 ns after a 10 mV
decision of the opposite sign moved the trip point by 0.1 mV at the latch input, which is
4 uV at the preamp input. In the channel the strobes are 1 us apart.

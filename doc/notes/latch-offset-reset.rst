StrongARM offset and the reset of its inner nodes
=================================================

The first latch reset all four nodes (the input-pair drains DA, DB and the outputs OA, OB)
to VSS. Its offset was 3.8 mV sigma at tt from 20 samples, nearly twice the target of
2 mV. DA and DB then had to charge up to the threshold of the cross-coupled PMOS before
OA and OB could move, so the PMOS threshold mismatch entered as a charge step on the
large drain capacitance of the input pair. A larger input pair made this worse (5.6 mV
with 20 um by 1 um inputs and larger cross-coupled PMOS).

DA and DB are now left floating in reset. They rest near the PMOS threshold, so that part
of the offset disappears. With the same 20 um by 1 um inputs the offset fell to 1.7 mV
sigma. An NMOS switch that shorted DA to DB in reset made it worse again (1.75 mV at tt,
3.1 mV at ff), because its own threshold mismatch injects charge when CKB falls.

Floating nodes keep some memory of the last decision. In the final latch a strobe 20 ns
after a 10 mV decision of the opposite sign moves the trip point by 0.03 mV at the latch
input, about 1 uV at the preamp input. In the channel the strobes are 1 us apart.

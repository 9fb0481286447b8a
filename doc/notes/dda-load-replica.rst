Load replica of the DDA
=======================

Each output is loaded by a long NMOS stack whose gate comes from a diode-connected replica,
and by a smaller common-mode device that takes the remaining fifth of the current and sets
the output common mode.

- The first replica had a quarter of the load width (2.5 um against 10 um fingers) and
  carried 1.25 uA. Narrow-width effects made the loads sink 4.8 times the replica current
  instead of 4, which left 0.13 uA for the common-mode devices. The outputs fell to 0.22 V.
  The replica now has the same finger width as the loads.
- With a 1.25 uA replica the load gates (about 5 pF) charged slowly after power-down. The
  output was still 2% short of its final value 0.8 us after release. The replica now carries
  one PMOS unit (5 uA) and copies one load stack exactly. The output common mode is within
  2 mV of its final value 0.86 us after PD falls, bias start-up included.
- A load of 12 um by 20 um ran at gm/ID 9 and put 0.14 mV sigma on QP - QN (20 mismatch
  samples), above the 0.12 mV of the architecture budget. At 10 um by 30 um it runs near
  gm/ID 6.7 and gives 0.09 mV.

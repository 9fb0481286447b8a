Pair symmetry of the drawn CDS bank
===================================

The first draw placed the units of the two pairs as a checkerboard, so every unit of one pair
had units of the other beside it. One Metal3 line for each of the eight plate nets ran under
every column, under units of both pairs, to a band of Metal4 trunks with a VSS shield between
each two, and the switches of the two pairs were interleaved. The extraction gave the bottom
plates of pair A 70 fF to VSS and those of pair B 77 fF, and 16 to 22 fF between the bottom
plates of the two pairs. The threshold bench on the extracted bank (schematic for every other
block) read a split of 0.066 e- at tt and 0.083 e- at ff.

Floor plan
----------

Pair A now takes the left half of the array and its switches, and pair B is the mirror image
(its PCells reflected), so every plate net of B sees exactly what its counterpart in A sees.
The pairs meet only across a 3 um gap in the middle of the array, and their bottom plates
couple 1.4 fF. Each pair's lines run in a channel between its two columns, and no line passes
under a unit (`doc/notes/layout-cds.rst`).

Couplings within a pair
-----------------------

With that floor plan the split was still 0.014 e- at ff, and it came from one half only. Pair
B's first judged read is the first sample that pair B takes after the supply ramp. When SS
closes, AS jumps from the level that the pair's previous read left on it to VO, and a top plate
of CS coupled to CR's bottom plate (or CR's top plate coupled to CS's bottom plate) carries part
of that jump into what the floating CR holds. From slot to slot the jump is the same and only
offsets both halves alike. Before pair B's first sample its plates hold what the supply ramp
left, and the jump is a different one. Removing the two cross couplings (1.4 and 1.2 fF) from
the extracted netlist brought half B's slope back to half A's, while removing the couplings
between like plates (BR to BS, AR to AS) changed nothing.

- The bottom-plate lines now run on the outside of the channel, next to the units, where each
  faces only bottom plates, and they keep the top-plate lines away from the other capacitor's
  units. The cross couplings fell to 0.7 and 0.5 fF.
- CR's and CS's units of a column are 4.8 um apart instead of 2.4 um, and plate stripes of
  the shorting switch and of the VCM-side pair join a neighbour's stripe low in the row
  instead of rising beside a stripe of the other capacitor.
- SR of the sampling pair opens while the other pair is read, so its lines must reach QP and
  QN alike. The gate stub of SR's VCM-side switch ran 8 um down beside the QP stub of the read
  switch (0.16 fF into QP, 0.03 fF into QN). The gate tracks now lie next to the switch row,
  so the stubs of QP and QN cross every gate track of their pair alike, and QP and QN run over
  the same span (16.32 and 16.40 fF).

Results
-------

Threshold bench, no mismatch, extracted bank with the other blocks as schematics, against the
schematic of the whole channel (`signoff sim CONFIG threshold --corner C --samples 0`):

=====================  ===========  ===========  ===========
split_e (e-)           tt           ss           ff
=====================  ===========  ===========  ===========
first draw             0.066                     0.083
present draw           0.0042       0.0067       0.0074
schematic              0.0001       -0.0022      0.0004
=====================  ===========  ===========  ===========

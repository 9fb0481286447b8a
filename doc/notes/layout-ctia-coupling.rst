Coupling onto SUM and MIR in the first drawn CTIA
=================================================

The first draw of ``drusk_ctia`` passed DRC and matched the schematic. Its Magic extraction
showed two couplings that change how the amplifier works.

- VO and SUM ran on neighbouring tracks for about 55 um above the top row, from the
  capacitor array to Rg and XS1. That added 3.2 fF from VO to SUM, in parallel with the
  50 fF of Cf, so the gain of the CTIA fell by 6% against about 1% for the same kind of
  wiring on Cin. Cf's bottom plate now runs on Metal4 straight down to the VO track of the
  channel under the top row, and SUM has its channel to itself. VO to SUM is now 0.67 fF
  (1.3% of Cf) against 5.65 fF from COL to SUM (1.1% of Cin), so the ratio moves by about
  0.2%.
- Each channel has a set of tracks for the row above and one for the row below. The track
  lists were laid out bottom up, so the last track of one set sat beside the first of the
  other: MIR beside VO in the channel above the NMOS cascodes, and DL beside DR in the one
  below them. MIR coupled 11.3 fF to VO, which joins the output to the mirror's gate. The
  lists now run top down, the two sets meet on the same net (VO beside VO, DL beside DL)
  with 0.3 um more space, since pads of one net must still keep the metal spacing, and MIR
  to VO is 0.77 fF.

Since the folding sinks moved to rows of their own below the NMOS bias, the channel under the
NMOS cascodes meets on DL above and NBL below. In the present draw VO to SUM is 0.67 fF and
MIR to VO 0.74 fF. DL and DR couple 14 fF (2.3 fF in the first draw), because the sinks' 136
narrow fingers put a DL and a DR stripe on either side of every source stripe.

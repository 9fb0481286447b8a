# drusk datasheet

drusk is a one-bit readout channel for a stacked quanta image sensor, a hard macro in IHP
SG13G2 for a 1.2 V supply. Once a microsecond it reads the reset and signal levels of one
jot from the cluster's column line and returns a bit that is 1 when the jot holds more than
0.5 e-. A capacitive transimpedance amplifier (CTIA) of gain 10 amplifies the column ahead
of the quantizer, two pairs of sampling capacitors alternate as ping-pong correlated double
sampling (CDS), and a differential-difference preamplifier with a StrongARM latch compares
the sampled difference with the threshold pins. A constant-gm bias with power-down and a
SystemVerilog sequencer complete the macro. The sequencer drives the jot's reset and
transfer gates, so one macro serves one cluster of jots read in turn.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | sequencer and output buffers, 1.08 to 1.32 V |
| VSS | ground | common ground and substrate |
| COL | analog in | the cluster's column line; the macro sinks its bias current (5 uA at tt) |
| VCM | analog in | 0.40 V reference, at most 100 ohm and 5 nV/rtHz from 1 kHz to 100 MHz |
| THP, THN | analog in | threshold pins centred on VCM, driven through at most 1 kOhm |
| CLK | digital in | 20 MHz clock, 20 cycles a jot |
| PD | digital in | power-down, active high and asynchronous. It is the sequencer's only reset and must be high while VDDA and VDDD come up |
| JRST, JTX | digital out | jot reset and transfer gates, 1.2 V CMOS from VDDD, high in power-down |
| DOUT | digital out | the bit, registered once a jot |
| VALID | digital out | high while DOUT holds the bit of a complete readout |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | 0 | 27 | 85 | C |
| CLK frequency | | 20 | | MHz |
| Jot rate | | 1 | | MS/s |
| VCM | | 0.40 | | V |
| THP - THN for 0.5 e- | | 5.56 | | mV |
| Jot gain at the floating diffusion | | 420 | | uV/e- |
| Load on JRST and on JTX | | | 1 | pF |

The threshold moves by one electron for about 10.5 mV of THP - THN at tt, 11.2 mV at ss
and 8.8 mV at ff (model bench, pins_mv_per_e, on the revision that sets the pins at
5.56 mV). The pins are set once, at tt, and are not trimmed.

## Timing

A jot takes one slot of 20 cycles. Pair P samples jot k while pair P' holds jot k - 1 for
the quantizer, and the pairs swap at each slot boundary.

| Phase | Cycles | Purpose |
|---|---|---|
| JRST | 0 | reset the jot's floating diffusion |
| RST | 0 to 3 | reset the CTIA's feedback capacitor |
| SR of P | 0 to 6 | sample the CTIA's reset level |
| JTX | 8 | transfer the jot's charge |
| SS of P | 9 to 16 | sample the amplified signal level |
| QRST | 0 to 1 | reset the preamplifier's gates to VCM |
| RD of P' | 2 to 19 | connect the other pair to the preamplifier |
| LATCH | 18 to 19 | strobe the StrongARM |

DOUT carries jot k from the start of slot k + 2. The CDS interval is 500 ns.

## Performance

Figures are the worst of each bench's runs at the corner, or the mean and sigma of 20
mismatch samples where the row says so. The corners are tt (1.2 V, 27 C), ss (1.08 V,
0 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). Every block is drawn and simulated
from a reduced copy of its C-only extraction (`doc/notes/reduced-extraction.rst`), in the
`signoff run signoff/drusk.toml` of CI at revision 4c697cc. The model columns come from the
channel model (`drusk/model.py`) in the same run, and so do the threshold and noise curves
below.

| Row | Limit | tt | ss | ff | tt model | ss model | ff model |
|---|---|---|---|---|---|---|---|
| Correct bits, 0, 1, 2 e- over 12 jots | 12 of 12 | 12 | 12 | 12 | | | |
| Bright-jot case | 3 of 3 | 3 | 3 | 3 | | | |
| Mean threshold (e-) | 0.4 to 0.6 | 0.476 | 0.519 | 0.469 | 0.465 | 0.505 | 0.475 |
| Threshold sigma (e-) | at most 0.15 | 0.122 | 0.114 | 0.139 | | | |
| Noise, estimate from .noise (e- rms) | at most 0.2 | 0.151 | 0.127 | 0.180 | 0.151 | 0.127 | 0.180 |
| First valid bit after PD release (us) | at most 3.0 | 2.73 | 2.73 | 2.73 | | | |
| Power-down current (uA) | at most 2.0 | | | 1.15 | | | |
| Active power (mW) | at most 0.55 at tt | 0.465 | see below | 0.798 | | | |
| CTIA phase margin, amplify (deg) | at least 60 | 109.6 | 124.0 | 110.2 | | | |
| CTIA phase margin, reset (deg) | at least 60 | 70.6 | 77.9 | 68.4 | | | |
| Bias start-up (us) | at most 1.0 | 0.50 | 0.67 | 0.42 | | | |
| Model against transistors (e-) | at most 0.05 | | | | 0.035 | 0.027 | 0.020 |

The model's mean threshold is its nominal channel, and the transistors' figure that it is
held to is the channel's threshold without mismatch at the same corner (0.500, 0.532 and
0.495 e-). The sequencer meets its own rows at every corner that it is timed at (setup
slack 4.41 ns, hold slack 0.11 ns with a 5% derate, routed without violations).

The 20 mismatch samples of this run are a new draw: eight devices were added to the CDS
bank, which shifts the random draws of every device after them. With those eight devices'
own mismatch switched off, the other devices draw as before, and the ff samples give a mean
of 0.498 e- and a sigma of 0.124 e- against 0.495 and 0.123 e- before the change.

The active power at tt is the power bench's row: 441 uW from VDDA, 18 uW from VDDD and 6 uW
of column current, 465 pJ a bit. At ff the same bench reads 0.798 mW (760, 28 and 10 uW),
798 pJ a bit (`signoff sim signoff/drusk.toml power --corner ff` at revision 4c697cc). At ss
it gave no figure at revision f1fa560, and it was not run again: the transient stops with "timestep too small" at node vdda during the
wake-up (at 0.68 us), also with half the step, with a 1e12 ohm rshunt, and with PD released
0.8 us later. The active power at ss is therefore not stated.

At ff devices with wcs passives, 1.32 V and 85 C, outside the three corners above, the
nominal threshold is 0.399 e-, below the 0.4 e- of the specification. The jot's
floating-diffusion leakage sets that figure, three attempts did not lift it without moving
ss above 0.6 e-, and the row stands open (`doc/attempts/crossed_ff_wcs.rst`).

### First valid bit

The bit that VALID first marks after a release of PD is read at the threshold of the later
bits, whatever the power-down's length. In power-down every CDS plate is held at VCM, and
the sequencer waits 12 cycles after its synchroniser, so the bias has settled when slot 0
starts. From the first_bit bench in the CI run at revision 4c697cc, on the channel without
mismatch:

| Case | Limit | tt | ss | ff | ff, 1.32 V, 0 C |
|---|---|---|---|---|---|
| PD released 0.5 us after the supplies come up (e-) | 0.4 to 0.6 | 0.505 | 0.556 | 0.488 | 0.460 |
| after a power-down settled to its leakage levels (e-) | 0.4 to 0.6 | 0.504 | 0.556 | 0.490 | 0.460 |
| after 450 ns of power-down entered mid-slot (e-) | 0.4 to 0.6 | 0.504 | 0.557 | 0.489 | 0.459 |
| later bits of the same pair (e-) | | 0.496 | 0.535 | 0.488 | 0.456 |

The threshold of a read is where the preamplifier output before its strobe, linear in
charge, reaches zero, with the slope of the pair's later reads of 1 e- and 0 e-.

## Array figures

drusk is placed once per jot cluster, and every macro of an array strobes in lockstep on the
same VCM, THP, THN and supplies. The figures below give what one macro asks of them.

### Area and MIM

From `make area` on the drawn blocks (GDS, dummies included):

| Block | Size (um) | Area (um2) | MIM (um2) | Gate (um2) |
|---|---|---|---|---|
| `drusk_ctia` | 100.8 x 133.9 | 13,490 | 1,332 | 960 |
| `drusk_cds` | 127.0 x 152.1 | 19,328 | 10,290 | 16 |
| `drusk_dda` | 95.0 x 61.1 | 5,804 | 128 | 2,273 |
| `drusk_latch` | 19.3 x 34.5 | 665 | 0 | 78 |
| `drusk_bias` | 48.6 x 31.2 | 1,519 | 676 | 82 |
| sum of the blocks | | 40,806 | 12,426 | 3,409 |

The sequencer's routed block (102.75 um square today) and the output buffers are not
included. The kit's DRC deck recommends at most 174,800 um2 of MIM on a chip (rule MIM.gR),
so the MIM of one channel allows 14 channels a chip. Nine tenths of it is the CDS bank.

### References

The array bench (`signoff sim signoff/drusk.toml array --corner tt,ss,ff`, revision f1fa560)
runs five slots of the channel with all blocks drawn, the supply ramp and the bench's source
impedances, and integrates the current that one macro draws from each reference over slot 2,
which samples an empty jot while the previous empty jot is read.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| VCM, net charge a slot | -7.4 | -8.6 | -5.7 | fC |
| VCM, largest charge in one cycle (cycle 9, SS closes) | +406 | +679 | +157 | fC |
| VCM, peak current | 0.30 | 0.20 | 0.35 | mA |
| THP, THN, charge moved a slot (absolute) | 12, 13 | 6, 7 | 36, 40 | fC |
| THP, THN, largest charge in one cycle (cycle 18, the strobe) | -1.2, -1.3 | -0.2, -0.2 | -9.2, -10.0 | fC |
| THP, THN, peak current | 1.4, 1.5 | 0.8, 0.9 | 2.1, 2.2 | uA |

Positive charge flows into the macro. On VCM, the pulse comes when SS closes at cycle 9: CS
connects to VO while the CTIA still recovers from the JTX kick, so the VCM-side plate draws
charge and returns it over the next three cycles, well before the S sample ends at cycle 16.
Through the 100 ohm of the port limit it dips VCM by 20 to 35 mV, and every bench runs with
that dip. A buffer shared by N macros in lockstep must keep the same dip, so its output
impedance must stay below 100/N ohm up to about 20 MHz, or the shared line needs at least
N x 23 pF of decoupling (0.68 pC in 30 mV). Over a slot each macro returns only 6 to 9 fC
to VCM (under 10 nA). On THP and THN the threshold pair kicks back at the strobe, equally on
both pins to within 15%, so a shared pair of pins needs at most 1 kOhm/N, and the difference
THP - THN must settle within the 900 ns between strobes.

Entering power-down mid-slot, one macro draws 84 to 145 fC from VCM over the 450 ns that
follow, while the CDS plates settle to VCM (first_bit bench, q_vcm_pd_fc at tt, ss, ff and
ff 0 C, CI run at revision 4c697cc). The plates stay there until the release, so a shared
VCM sees that charge once a power-down, not once a slot.

### Supply steps

The same bench steps VDDA by 10 mV at cycle 12 of slot 4, between that slot's R and S
samples, with the jot on a supply of its own as on the sensor die, and reads the change of
VS - VR against an empty jot on the same pair. The threshold moves by -0.012, -0.010 and
-0.015 e- per mV at tt, ss and ff. VDDA must therefore stay within about 3 mV through every
CDS interval (end of SR to end of SS, 500 ns) to keep that shift under 0.04 e-. Slower
drifts, between one reset and the next, cancel in the CDS.

## Curves

![Threshold over mismatch](datasheet_threshold.png)

The threshold of 20 mismatch samples at each corner, with the pins at 5.56 mV (every block
drawn, CI run at revision 4c697cc). The grey band is the specification's 0.4 to 0.6 e-.

![Noise density](datasheet_noise.png)

The sampling configuration's noise at VS - VR in electrons, before and after the CDS
transfer of the 500 ns interval (noise bench, same run). The total also holds the
preamplifier, the gate reset and the latch.

![Bit density of 20 model channels](datasheet_density.png)

Bit density against exposure H for 20 model channels at tt, each with its own threshold
from the model's block figures with mismatch, 0.35 e- of read noise and 10^6 jots at H = 1
and H = 2. Each curve is the Poisson-Gaussian density at the threshold and read noise that
the fit found (`make channels`, `doc/records/channels.rst`).

![CTIA layout](layout_ctia.png) ![CDS layout](layout_cds.png)
![DDA layout](layout_dda.png) ![Latch layout](layout_latch.png) ![Bias layout](layout_bias.png)

The drawn CTIA, CDS bank, DDA, latch and bias, with their sizes in the table of
"Array figures".

## Integration

- VCM must come from a source of at most 100 ohm and 5 nV/rtHz. The CTIA holds VCM on its
  non-inverting input from the end of each reset, so low-frequency noise on VCM cancels in
  the CDS, but the CDS bank's VCM-side plates and the reset switches still see it.
- JRST and JTX are driven from VDDD by buffers sized for 1 pF each, one cluster's gate
  lines, with edges of at most 2.3 ns at ss. A heavier line slows the transfer and needs
  a buffer outside the macro.
- Power-down: PD must be high while VDDA and VDDD come up, because it is the sequencer's
  only reset. With PD low the flops, VALID among them, start in any state. After that, PD
  may be raised at any time. The bias turns off with its start-up disabled, the analog
  nodes are clamped, every plate of the CDS bank is held at VCM, JRST and JTX go high so
  that the jots stay empty, and the clock reaches only one gate input, so it may keep
  running. VALID falls with PD.
- Wake-up: after PD falls, the sequencer synchronises it in two or three cycles, releases
  JRST and JTX, waits 12 cycles while the bias settles and then runs slots. The first VALID
  bit arrives 2.70 us after the release (2.73 us in the chain bench at every corner). Its
  threshold is that of the later bits, after any power-down (see "First valid bit").
- The first jot's exposure runs from the fall of JTX, two or three cycles after the
  release, to its JTX 20 cycles later (1.0 us), and not over the power-down time. The jot
  is held empty while JRST and JTX are both high. Later jots are exposed for one slot.
- The threshold is set by THP - THN alone, through 1 kOhm or less. Noise on the pins adds
  to the read noise divided by about 3 (the preamplifier's threshold pair has a quarter of
  the signal pair's gm).

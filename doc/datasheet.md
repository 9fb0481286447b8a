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
| PD | digital in | power-down, active high and asynchronous; it also resets the sequencer |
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
| THP - THN for 0.5 e- | | 5.9 | | mV |
| Jot gain at the floating diffusion | | 420 | | uV/e- |
| Load on JRST and on JTX | | | 1 | pF |

The threshold moves by one electron for about 10.8 mV of THP - THN at tt, 11.5 mV at ss
and 9.1 mV at ff (model, pins_mv_per_e). The pins are set once and are not trimmed.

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
0 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). Columns:

- sch.: every block as its schematic with estimated wire loads (`signoff sim
  signoff/drusk.toml BENCH --schematic` at revision e0705eb for the threshold and chain
  rows and at 58af068 for the others, whose blocks are those of this revision).
- ext.: the CTIA and the CDS bank from their C-only extraction, the other blocks as
  schematics (the `signoff run signoff/drusk.toml` of CI at revision bbe62f4; the CI run
  at 4c51cdf gave the same figures).
- model: the channel model (`drusk/model.py`) from block simulations at the corner, in the
  same CI run. Its sigma is that of 20 model channels at tt (`make channels` at revision
  bbe62f4).

| Row | Limit | tt sch. | tt ext. | tt model | ss sch. | ss ext. | ss model | ff sch. | ff ext. | ff model |
|---|---|---|---|---|---|---|---|---|---|---|
| Correct bits, 0, 1, 2 e- over 12 jots | 12 of 12 | 12 | 12 | | 12 | 12 | | 12 | 12 | |
| Bright-jot case | 3 of 3 | 3 | 3 | | 3 | 3 | | 3 | 3 | |
| Mean threshold (e-) | 0.4 to 0.6 | 0.494 | 0.514 | 0.484 | 0.506 | 0.556 | 0.522 | 0.474 | 0.498 | 0.477 |
| Threshold sigma (e-) | at most 0.15 | 0.098 | 0.115 | 0.136 | 0.096 | 0.106 | | 0.118 | 0.134 | |
| Noise, estimate from .noise (e- rms) | at most 0.2 | 0.149 | 0.149 | 0.149 | 0.125 | 0.126 | 0.126 | 0.177 | 0.177 | 0.177 |
| First valid bit after PD release (us) | at most 3.0 | 2.53 | 2.53 | | 2.53 | 2.53 | | 2.53 | 2.53 | |
| Power-down current (uA) | at most 2.0 | | | | | | | | 1.14 | |
| Active power (mW) | at most 0.55 | | 0.466 | | | | | | | |
| CTIA phase margin, amplify (deg) | at least 60 | 111.3 | 110.0 | | 127.3 | 125.1 | | 111.6 | 110.4 | |
| CTIA phase margin, reset (deg) | at least 60 | 76.2 | 71.5 | | 86.0 | 78.7 | | 73.5 | 69.4 | |
| Bias start-up (us) | at most 1.0 | 0.48 | 0.48 | | 0.63 | 0.63 | | 0.40 | 0.40 | |
| Model against transistors (e-) | at most 0.05 | | | 0.018 | | | 0.024 | | | 0.002 |

The model's mean threshold is its nominal channel, and the transistors' figure that it is
held to is the channel's threshold without mismatch at the same corner (0.502, 0.546 and
0.476 e-). Threshold and sigma on the schematic at ff are from 19 of 20 samples, because
one sample stopped with "timestep too small". The sequencer meets its own rows at every
corner that it is timed at (setup slack 4.42 ns, hold slack 0.12 ns with a 5% derate,
routed without violations).

At ff devices with wcs passives, 1.32 V and 85 C, outside the three corners above, the
nominal threshold is 0.389 to 0.393 e- on the extracted core, below the 0.4 e- of the
specification. The jot's floating-diffusion leakage sets that figure, three attempts did
not lift it without moving ss above 0.6 e-, and the row stands open
(`doc/attempts/crossed_ff_wcs.rst`).

## Curves

![Threshold over mismatch](datasheet_threshold.png)

The threshold of 20 mismatch samples at each corner, with the pins at 5.9 mV (extracted CTIA
and CDS, CI run at revision bbe62f4). The grey band is the specification's 0.4 to 0.6 e-.

![Noise density](datasheet_noise.png)

The sampling configuration's noise at VS - VR in electrons, before and after the CDS
transfer of the 500 ns interval (noise bench, same run). The total also holds the
preamplifier, the gate reset and the latch.

![Bit density of 20 model channels](datasheet_density.png)

Bit density against exposure H for 20 model channels at tt, each with its own threshold
from the model's block figures with mismatch, 0.35 e- of read noise and 10^6 jots at H = 1
and H = 2. Each curve is the Poisson-Gaussian density at the threshold and read noise that
the fit found (`make channels`, revision bbe62f4).

![CTIA layout](layout_ctia.png) ![CDS layout](layout_cds.png)

The drawn CTIA (101.0 x 134.6 um) and CDS bank (127.0 x 151.5 um).

## Integration

- VCM must come from a source of at most 100 ohm and 5 nV/rtHz. The CTIA holds VCM on its
  non-inverting input from the end of each reset, so low-frequency noise on VCM cancels in
  the CDS, but the CDS bank's VCM-side plates and the reset switches still see it.
- JRST and JTX are driven from VDDD by buffers sized for 1 pF each, one cluster's gate
  lines, with edges of at most 2.3 ns at ss. A heavier line slows the transfer and needs
  a buffer outside the macro.
- Power-down: raise PD at any time. The bias turns off with its start-up disabled, the
  analog nodes are clamped, JRST and JTX go high so that the jots stay empty, and the clock
  reaches only one gate input, so it may keep running. VALID falls with PD.
- Wake-up: after PD falls, the sequencer synchronises it in two or three cycles, releases
  JRST and JTX, waits 8 cycles while the bias settles and then runs slots. The first VALID
  bit arrives 2.50 us after the release (2.53 us in the chain bench at every corner).
- The first jot's exposure runs from the release to its JTX, about 0.9 us, and not over the
  power-down time. Later jots are exposed for one slot.
- The threshold is set by THP - THN alone, through 1 kOhm or less. Noise on the pins adds
  to the read noise divided by about 3 (the preamplifier's threshold pair has a quarter of
  the signal pair's gm).

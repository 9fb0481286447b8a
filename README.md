# drusk

drusk is a one-bit readout channel for a stacked quanta image sensor, built as a hard
macro in IHP SG13G2 at 1.2 V. Each microsecond it reads one jot's reset and signal levels
from the cluster's column line and returns a bit that is 1 when the jot holds more than
0.5 e-. A capacitive transimpedance amplifier (CTIA) of gain 10 sits ahead of the
quantizer, so the quantizer's offset counts ten times less in electrons. The CTIA output
is stored on two pairs of sampling capacitors that alternate (ping-pong CDS), so one jot
is amplified while the one before it is quantized by a differential-difference
preamplifier (DDA) and a StrongARM latch.

```
  jot model (testbench)                       drusk
  FD -> SF --COL--+--Cin--+-[OTA]-+--VO--> CDS bank A/B --QP/QN--> DDA --AP/AN--> StrongARM --CMP--+
                  |       +--Cf---+        (ping-pong)              ^                             |
              [ICOL sink]  T-switch        VCM                  THP/THN                            |
                  ^            ^                                   ^                              v
                bias <-- PD   phases <--------------------------- sequencer <-- CLK, PD     DOUT, VALID
  JRST, JTX <--------------------------------------------------------'
```

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make chain` | runs the whole channel at tt on the 0, 1, 2 e- pattern and prints the bits and figures |
| `make test` | builds the tables and the sequencer views, then runs the unit tests (`.ci/run` calls it) |
| `make signoff` | runs `signoff run signoff/drusk.toml`, every row at every corner |
| `make tables` | sweeps sg13_lv into the gm/ID tables under `build/tables/` |
| `make seq` | compiles the sequencer for co-simulation and synthesises it to kit cells |

The project needs the `signoff` command, ngspice 45 with OSDI, Icarus Verilog, Yosys
with `read_slang`, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Sign-off is
`signoff run signoff/drusk.toml`, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which `.ci/run` prints.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA, VDDD | supply | 1.08 to 1.32 V, analog and digital supplies |
| VSS | ground | common ground and substrate |
| COL | analog in | column line; the macro sinks the column bias current (5 uA at tt) from it |
| VCM | analog in | 0.40 V reference; source impedance at most 100 ohm, noise at most 5 nV/rtHz from 1 kHz to 100 MHz |
| THP, THN | analog in | threshold pins, centred on VCM; THP - THN = 5.8 mV sets 0.5 e- |
| CLK | digital in | 20 MHz clock, 20 cycles per jot |
| PD | digital in | power-down, active high, asynchronous; it also resets the sequencer |
| JRST, JTX | digital out | jot reset and transfer gate timing, 1.2 V CMOS, both high in power-down |
| DOUT | digital out | the bit, registered once per jot, two slots after its jot was sampled |
| VALID | digital out | high while DOUT holds a bit of a complete readout |

The VCM noise limit follows from the CTIA, which passes noise on VCM to VO with a gain of
about 12 against 10 for the column. A shared buffer of 20 nV/rtHz would add about 0.24 e-
on its own, so the noise bench models a source at the 5 nV/rtHz limit.

BLOCKS_AND_TIMING

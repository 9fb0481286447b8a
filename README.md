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

## Results

Every block is transistors. The CTIA and the CDS bank are drawn, and the sign-off
configuration simulates their C-only extraction; the bias, the DDA, the latch and the
output buffers are schematics with estimated wire loads. The extracted figures come from
the `signoff run` of CI on a clean clone at revision 4c51cdf, which ended SIGNOFF PASS for
all three configurations with every figure equal to that of the CI run at bbe62f4. Sign-off labels such a mixed run "on the schematic", because
three blocks are not drawn. The schematic figures come from `signoff sim
signoff/drusk.toml threshold chain --schematic` at revision e0705eb, which differs from
this one only in the threshold bench (eight search slots and slot 0 at 1.5 us) and the
chain's 0.5 ns step. The model figures come from the model bench in the same CI run, and
the model's sigma from `make channels` at bbe62f4. The datasheet is `doc/datasheet.md`.

| Row | Limit | tt sch. | tt ext. | tt model | ss sch. | ss ext. | ss model | ff sch. | ff ext. | ff model | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| correct_bits_tt, correct_bits | 12 of 12 | 12 | 12 | | 12 | 12 | | 12 | 12 | | met |
| bright_jots (project row) | 3 of 3 | 3 | 3 | | 3 | 3 | | 3 | 3 | | met |
| wakeup | at most 3.0 us | 2.53 | 2.53 | | 2.53 | 2.53 | | 2.53 | 2.53 | | met |
| threshold_mean, 20 samples | 0.4 to 0.6 e- | 0.494 | 0.514 | 0.484 | 0.506 | 0.556 | 0.522 | 0.474 (19) | 0.498 | 0.477 | met |
| threshold_sigma, 20 samples | at most 0.15 e- | 0.098 | 0.115 | 0.136 | 0.096 | 0.106 | | 0.118 (19) | 0.134 | | met |
| noise (estimate) | at most 0.2 e- | 0.149 | 0.149 | 0.149 | 0.125 | 0.126 | 0.126 | 0.177 | 0.177 | 0.177 | met |
| pd_current | at most 2 uA | | | | | | | | 1.14 | | met |
| active_power | at most 0.55 mW | | 0.466 | | | | | | | | met |
| ctia_pm_amplify | at least 60 deg | 111.3 | 110.0 | | 127.3 | 125.1 | | 111.6 | 110.4 | | met |
| ctia_pm_reset | at least 60 deg | 76.2 | 71.5 | | 86.0 | 78.7 | | 73.5 | 69.4 | | met |
| bias_startup | at most 1.0 us | 0.48 | 0.48 | | 0.63 | 0.63 | | 0.40 | 0.40 | | met |
| model_agreement | at most 0.05 e- | | | 0.018 | | | 0.024 | | | 0.002 | met |
| model_threshold (project row) | 0.4 to 0.6 e- | | | 0.484 | | | 0.522 | | | 0.477 | met |

The model's threshold (model_threshold_e) is that of its nominal channel, and model_agreement
holds it to the channel's threshold without mismatch at the same corner (0.502, 0.546 and
0.476 e- with the drawn blocks). Figures marked (19) are from 19 of the 20 samples: on the
schematic, ff sample 11 stopped with "timestep too small" at a latch strobe and gave no
figure. Every one of the 60 extracted samples gave a figure. The schematic noise, margins
and start-up come from `signoff sim signoff/drusk.toml noise loop startup --corner C` at
revision 58af068, whose blocks are those of this revision.

The sequencer's rows, from the same CI run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| logic_bench | 0 failures | 0 (WAIT 8 to 14 on the RTL, 8 on the kit-cell netlist) | met |
| logic_reset | 0 unknown outputs | 0 (RTL and kit-cell netlist) | met |
| flow_setup_slack | at least 0 ns | 4.42 ns (slow corner) | met |
| flow_hold_slack | at least 0 ns | 0.12 ns (fast corner) | met |
| flow_violations | 0 | 0 | met |

The analog configurations of the drawn blocks pass with zero DRC errors and an LVS match:
the CTIA's reset-mode margin is 72.3, 80.8 and 69.9 degrees and the CDS bank's nominal
threshold 0.508, 0.526 and 0.494 e- at tt, ss and ff, each with only that block drawn
(CI run). The planted faults are caught: startup_open (bias start-up) by bias_startup,
layout_dummy_cf (a dummy drawn as a second Cf unit) by the CTIA's LVS, dda_pins_swapped
(the preamp's threshold pair on the opposite pins) by model_threshold at -0.50 to -0.82 e-,
and seq_ss_overlap (the signal sample one cycle too long) by logic_bench.

The pins are set to 5.9 mV from the extracted tt run without mismatch (0.502 e-). On the
schematic the three means lie within 0.45 to 0.55 e-; with the drawn blocks ss reads 0.556
e- and ff's sigma 0.134 e-, within the specification's limits but above the 0.55 e- and
0.12 e- that we aim at. The terms that set the threshold at each corner are in
`doc/notes/offset-balance.rst`, and the model bench prints them as shares of the threshold.
Outside the sign-off corners, ff devices with wcs passives read 0.389 to 0.393 e- on the
extracted core, below 0.4 e-, and stand on the pending list after three recorded attempts
(`doc/attempts/crossed_ff_wcs.rst`, `doc/notes/crossed-corners.rst`).

The power run at tt drew 0.466 mW from VDDA, VDDD and the column together. The noise
estimate at ff is above the 0.16 e- we aim at (`doc/attempts/noise.rst`); the input pair's
flicker noise leads what is left.

CPU time of each bench in the CI run at 4c51cdf on this 8-core machine, read from the run
folders' file times with one thread an ngspice run: chain 8.4 min a corner, threshold 67 s
a sample (60 samples, 67 min), power 6.7 min, model 2.3 min and model_channel 1.2 min a
corner, pd 2.4 min, flow 57 s, loop 27 s, seq 11 s, noise 7 s and startup 5 s a corner.
The faults took about 4 CPU-min (dda_pins_swapped reruns model_channel at three corners)
and the analog configurations of the CTIA and the CDS bank about a minute. The whole
`.ci/run`, build and unit tests included, took 23.1 minutes and 123 CPU-min, within the
plan's 200 CPU-min.

## Commands

| Command | What it does |
|---|---|
| `make chain` | runs the whole channel at tt on the 0, 1, 2 e- pattern and prints the bits and figures |
| `make test` | builds the tables, the sequencer views, the layouts and their extractions, then runs the unit tests (`.ci/run` calls it) |
| `make signoff` | runs `signoff run signoff/drusk.toml`, every row at every corner |
| `make tables` | sweeps sg13_lv into the gm/ID tables under `build/tables/` |
| `make seq` | compiles the sequencer for co-simulation and synthesises it to kit cells |
| `make layout` | draws the five analog blocks with the kit's PCells and gdstk into `build/layout/` |
| `make extract` | extracts every drawn block with `signoff extract` and writes the reduced copies that the channel's benches simulate into `build/reduced/` |
| `make area` | prints the area, MIM area and gate area of each drawn block and the channels that a chip's MIM allows |
| `make layout-png` | remakes the layout pictures `doc/layout_*.png` |
| `make flow` | takes the sequencer through the kit's stock OpenROAD flow into `build/flow/` and prints its slack and violations |
| `make channels` | runs the model at 20 mismatch samples at tt and fits the bit density of each channel (about 25 CPU-min) |
| `make spread` | runs the threshold bench on the extracted channel with mismatch in one device group at a time (`SPREAD_GROUPS`, `SPREAD_CORNERS`, `SPREAD_SAMPLES`) and writes `build/spread/spread.csv` |
| `make density` | fits the bit density of the 20 thresholds in `tests/cases/density_channels.csv` |
| `make datasheet-plots` | remakes the datasheet curves from `build/signoff/drusk` and `make channels` (`DATASHEET_RUN` names the run) |

The project needs the `signoff` command, ngspice 45 with OSDI, Icarus Verilog, Yosys
with `read_slang`, KLayout with its Python module, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with venv, and the IHP SG13G2 kit under `$PDK_ROOT`. On first use
the Makefile builds its own Python environment in `build/venv` with the packages that the
project imports (pytest, gdstk, numpy, matplotlib), so `make chain` and `make test` work on a
fresh machine, and benches that signoff starts from make find it first on the PATH. Sign-off is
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
| THP, THN | analog in | threshold pins, centred on VCM; THP - THN = 5.56 mV sets 0.5 e- at tt |
| CLK | digital in | 20 MHz clock, 20 cycles per jot |
| PD | digital in | power-down, active high, asynchronous; it also resets the sequencer |
| JRST, JTX | digital out | jot reset and transfer gate timing, 1.2 V CMOS from VDDD, both high in power-down. Each drives up to 1 pF (one cluster's gate lines) with 10 to 90% edges of at most 2.3 ns at ss |
| DOUT | digital out | the bit, registered once per jot, two slots after its jot was sampled |
| VALID | digital out | high while DOUT holds a bit of a complete readout |

The VCM noise limit was set when the CTIA passed noise on VCM to VO with a gain of about
12, where a shared buffer of 20 nV/rtHz would have added about 0.24 e-. The CTIA now holds
VCM on its non-inverting input from the end of each reset, so the CDS removes that path,
and the pin's noise reaches the bit only through the CDS bank's VCM-side plates and the
reset switches. The noise bench models a source at the 5 nV/rtHz limit.

## Blocks

Each leaf block is one subcircuit under `spice/`, made of kit devices only, with the reason
for each size beside the device. The sizes cite the gm/ID tables that `scripts/gmid.py`
sweeps from the kit (`build/tables/gmid_{tt,ss,ff}.csv`) and the delay tables of
`scripts/latch_delay.py`.

| Block | Circuit |
|---|---|
| `drusk_bias` | constant-gm beta multiplier on rppd (5 uA units at tt), start-up that pulls PB down, every bias gate at its rail in power-down; the column sink is degenerated by rppd and its gate is sampled from a replica during RST and held on 1 pF until the next reset |
| `drusk_ctia` | folded-cascode OTA with a PMOS pair whose non-inverting gate holds VCM on 1.1 pF from the end of each reset, Cf of one 50 fF cap_cmim unit and Cin of ten, T-switch reset with its midpoint at VCM, VO clamped in power-down |
| `drusk_cds` | two pairs of 3 pF capacitors (four 750 fF units each), bottom-plate sampling, read by shorting the VO-side plates so QP - QN = k (VS - VR), gate reset of the DDA |
| `drusk_dda` | differential-difference preamplifier: cascoded PMOS signal pair, threshold pair at a quarter of its gm, NMOS loads with a local common-mode loop |
| `drusk_latch` | StrongARM with PMOS inputs and a NAND latch that holds CMP between strobes |
| `drusk_seq` | SystemVerilog sequencer (`rtl/drusk_seq.sv`) with a static clock gate; an Icarus co-simulation view and a kit-cell netlist synthesised by Yosys |
| `drusk` | the top level (`spice/drusk.spice`): the leaves, the sequencer, output buffers on JRST, JTX, DOUT and VALID, and estimated wire loads |

## Layout

Every analog block is drawn by `make layout` (`layout/`), from the kit's PCells placed one at
a time and wires drawn by the scripts, with every size read from the schematic and every
finger at the schematic's width. Each block has a configuration of kind analog
(`signoff/drusk_*.toml`) that runs the kit's DRC, LVS against the schematic and one row on
that block alone, simulated from Magic's C-only extraction: the reset-mode phase margin for
the CTIA, the nominal threshold for the CDS bank, the DDA and the latch, and the start-up for
the bias. `signoff/drusk.toml` names every layout, and its benches simulate a reduced copy
of each extraction (`make extract`, `doc/notes/reduced-extraction.rst`): parallel fingers
and series resistor strips merged, and couplings under 0.1 fF moved to ground, which halves
the cost of a timepoint and moves the threshold at tt by 0.003 e-. Only the routes between
the blocks are still estimated, in `spice/drusk.spice`.

| Block | Size (um) | Area (um2) | MIM (um2) | Gate (um2) | Arrangement |
|---|---|---|---|---|---|
| `drusk_ctia` | 100.8 x 133.9 | 13,490 | 1,332 | 960 | Cf at the centre of a 6 x 3 array of 50 fF units, Cin above and below it, inner dummies, and the 22 units that hold VP as the ring; input pair, folding sinks and mirror interdigitated with shared sources |
| `drusk_cds` | 127.0 x 151.5 | 19,252 | 10,290 | 15 | pair A in the left half and pair B as its mirror image, CR and CS of each pair as a cross quad of two-unit blocks, a ring of dummies; top plates on the DDA side (`doc/notes/cds-plates.rst`) |
| `drusk_dda` | 95.0 x 61.1 | 5,804 | 128 | 2,273 | signal and threshold pairs common-centroid in two-finger units, loads as a cross quad of stack units, common-mode devices as a cross quad, interleaved sense resistors of 16 strips each, end dummies on every matched row (`doc/notes/layout-dda.rst`) |
| `drusk_latch` | 19.3 x 34.5 | 665 | 0 | 78 | the core an exact mirror image about its centre line, so it trips within the bench's 0.5 mV resolution (`doc/notes/layout-latch.rst`) |
| `drusk_bias` | 48.6 x 31.2 | 1,519 | 676 | 82 | PMOS and NMOS mirror units interdigitated with dummies, XM1 between the halves of XM2, resistor strips with end dummies under the hold capacitor (`doc/notes/layout-bias.rst`) |
| sum | | 40,730 | 12,426 | 3,408 | |

The figures come from `make area`, which reads the GDS (dummies included, gate area as
GatPoly over Activ). The sum passes the 40,000 um2 that the plan gives the whole macro
before the sequencer and the output buffers are placed. The MIM allows 14 channels under
the kit's recommended 174,800 um2 of MIM on a chip (rule MIM.gR).

The two CDS pairs sit side by side as mirror images rather than interleaved. Interleaved,
they saw unequal parasitics and their thresholds split by 0.066 e-
(`doc/notes/layout-cds-split.rst`).

![drusk_ctia](doc/layout_ctia.png) ![drusk_cds](doc/layout_cds.png)
![drusk_dda](doc/layout_dda.png) ![drusk_latch](doc/layout_latch.png) ![drusk_bias](doc/layout_bias.png)

## Timing

One jot takes one slot of 20 cycles at 20 MHz. Pair P samples jot k while pair P'
holds jot k-1 for the quantizer, and the pairs swap at each slot boundary.

| Phase | Cycles | Purpose |
|---|---|---|
| JRST | 0 | reset the floating diffusion |
| RST | 0 to 3 | reset Cf; the column sink's gate tracks NB |
| SR of P | 0 to 6 | CR samples the CTIA reset level |
| JTX | 8 | transfer the jot's charge |
| SS of P | 9 to 16 | CS samples the amplified signal |
| QRST | 0 to 1 | reset the DDA gates to VCM |
| RD of P' | 2 to 19 | connect P' to the DDA |
| LATCH | 18 to 19 | strobe the StrongARM |

DOUT carries jot k from the start of slot k + 2. After PD falls, PD is synchronised in two
or three cycles, JRST and JTX are released, the sequencer waits W = 8 cycles and then runs
slots, so the first VALID bit arrives 2.50 us after the release (co-simulation and kit-cell
views agree within 0.3 ns). Jot 0's exposure runs from the release to its JTX, about
0.9 us.

JTX lasts one cycle, so the CTIA has 400 ns from the end of JTX to the end of SS to recover
from the clipping that the transfer gate's feedthrough causes on the column. Each sampling
switch still opens one whole cycle before the next edge that disturbs it (SR before JTX, SS
before LATCH), and CR loads VO whenever RST is closed. The CDS interval, from the end of SR
to the end of SS, is 500 ns.

## Testbenches

The jot is a bench model (`bench/jot.spice`). Its floating diffusion moves 420 uV per
electron (417, 425 and 415 uV at tt, ss and ff in the jot_gain bench), a 2 um sg13_lv
follower drives a 0.5 pF column, and a thick-oxide reset device (sg13_hv_nmos), whose gate
the row driver lifts to 2.5 V, resets it to the pixel supply. Electrons move into FD only
while JTX is high, and photocurrent keeps arriving during power-down. JRST and JTX each
carry 1 pF, one cluster's gate lines. Supplies come through 2 ohm and 100 pF, clocks
through 50 ohm with 1 ns edges (in the power bench from a kit inverter over 100 fF, see
`doc/notes/power-bench-time.rst`), VCM through 100 ohm and the threshold pins through 1 kOhm.
Every simulation runs on one thread with gmin = 1e-15 S (see
`doc/notes/gmin-stepping-leak.rst`).

| Bench | What it runs | Figures |
|---|---|---|
| chain | whole macro with the sequencer in co-simulation; PD with photocurrent, release, 12 jots of 0, 1, 2 e-, then a second power-down and a release whose first jots hold 1, 2, 0, 1 e-, then a 1 e- jot followed by 40 e- that arrive during its signal sample, and an empty jot | correct_bits, wake_us, correct2, bright_correct |
| threshold | the five blocks with bench-driven phases, one transient a sample from a supply ramp: a warm-up slot, 0.25 and 0.75 e- on each half, the preamp output before each strobe, then six slots that bisect THP - THN with the DDA gates on VCM to find the trip of the channel's own latch at the 1 us strobe interval | threshold_e (the half chosen by the seed's parity), both halves, split_e, k_cds, offset_vo_mv |
| noise | .noise of the sampling configuration (CTIA into CS, VCM at its port limit) through the CDS transfer, of the read configuration (a CDS pair on the DDA), and of the latch in its integration window, referred to electrons | noise_e and its parts |
| power | whole macro with the sequencer as kit cells, three slot lengths from 0.6 us after the release | power_mw |
| pd | whole macro in power-down with the clock running, sequencer as kit cells | idd_ua |
| loop | CTIA loop gain in the amplify and reset switch states, Tian's double injection | pm_amplify_deg, pm_reset_deg, leak_sum_pa |
| startup | bias after PD release and after a 10 us supply ramp, settling to 0.05% | start_us |
| model | the channel model's block simulations at the corner (the noise bench's column, sampling and read configurations, the read configuration with the pins at zero, the latch trip behind the preamp's output impedance, the offset terms), then the threshold bench's transient without mismatch | threshold_error_e, model_threshold_e, the block figures and the threshold's shares |
| model_channel | the model's block simulations alone | model_threshold_e and the block figures |
| seq | Icarus testbench around a reference model of the slot timing, power-down and wake-up, WAIT 8 to 14 on the RTL and 8 on the kit-cell netlist, and a reset test on both | failures, reset_unknowns |
| flow | the sequencer through the kit's stock OpenROAD flow, then timed at the slow and fast Liberty corners one at a time with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations |

Benches without rows, run by `signoff sim signoff/drusk.toml BENCH --corner C`:

| Bench | What it runs | Figures |
|---|---|---|
| offset_terms | three slots without charge, with and without the JTX pulse | the terms of VS - VR at no charge (`doc/notes/offset-balance.rst`) |
| array | five slots of the channel with the jot on a supply of its own, VDDA stepped by 10 mV between the R and S samples of slot 4 | charge a slot from VCM, THP and THN (net, absolute, the largest of one cycle and its cycle, peak current), supply_e_per_mv |
| jot_gain | the jot model with and without a transfer of 10 e- | fd_uv_per_e, fd_leak_fa |
| latch_memory | the latch behind drusk_dda, strobed every 1 us, trip after a 0 and after a 1 | trip_after0_mv, trip_after1_mv, memory_mv |
| latch_offset | the latch alone, offset by bisection | latch_offset_mv |
| dda_ac, dda_offset, dda_settle | the preamp's gain, offset and settling | as printed |

k_cds is the slope of QP - QN against VS - VR between the two charges of a half, so the
offsets at no charge drop out of it.

The noise figure is an estimate from .noise with each clocked configuration held static,
because ngspice has no periodic noise analysis, and says so.

## Model

`drusk/model.py` holds the channel as a chain of linear gains and offsets. VS - VR is the
jot's column gain times the CTIA's closed-loop gain times the charge, plus the terms that
move VO between the samples without charge (the CTIA's recovery from the JTX kick, the
jot's floating-diffusion leak, the column sink's hold and the summing node's drift). The
preamplifier multiplies VS - VR by the CDS transfer and its signal gain and subtracts the
pins times its threshold gain, and the latch trips where that difference reaches its own
trip. Each figure comes from a block simulation at the corner, made by the model bench
itself: the column and sampling configurations of the noise bench give the two gains, the
read configuration with the pins at 5.9 mV and at zero gives the read gain, the threshold
gain and the preamp's offset, a bisection of the latch behind the preamp's output
impedance gives its trip, and the offset_terms decks give the four terms, with the
column's drift referred to VO through the measured CTIA gain. The noise is
the noise bench's estimate.

The model bench then runs the threshold bench's transient without mismatch and prints
threshold_error_e, the difference between the model's threshold and the mean of the two
halves' thresholds. That transistor figure stands for the transistors' mean at the corner,
because a run without mismatch puts every device at its mean. The model takes the read
and threshold gains with the preamp's gates held at VCM, while the channel's read shares
charge through the CDS pair. At tt the ratio of the two gains is 0.313 in the model and
0.326 in the threshold bench's own reads (slope of AP - AN over the two charges, and its
value at VS - VR = 0), and that 4% is most of the 0.018 e- between them.

`make channels` runs the model at 20 mismatch samples, each a model channel, and
`scripts/density.py` draws 10^6 jots a channel at H = 1 and H = 2 with 0.35 e- of read
noise and fits the threshold and read noise of each from its bit densities
(`drusk/density.py`, equation (1) of "Threshold Uniformity Improvement in 1b QIS Readout
Circuit"). Its record at this revision is `doc/records/channels.rst`: every channel was
fitted within 0.011 e- of its threshold and 0.028 e- of its read noise. The model channels'
mismatch covers the blocks that the model simulates. It
leaves out the CDS pairs' own capacitor and switch mismatch, because the read configuration
takes ideal 3 pF capacitors.

## Sequencer views and flow

`bench/seq_tb.sv` checks every output of the sequencer on every clock and PD edge against
a reference model of the slot table, over 62 fixed-seed power-down episodes a run (PD in
the synchroniser, in the wait and mid-slot, short pulses, releases with the clock high and
low), for every WAIT from 8 to 14 on the RTL and for WAIT 8 on the kit-cell netlist.
`bench/seq_reset_tb.sv` counts unknown outputs after PD, with the clock and CMP unknown
before it. A release of PD while CLK is high resolves differently in the two views
(`doc/notes/seq-release-edge.rst`), and the testbench accepts either outcome there.

The kit-cell SPICE view `build/drusk_seq.spice` is written by Yosys's `write_spice`, with
the kit's Verilog port lists giving each cell's pin order (`doc/notes/seq-write-spice.rst`).

`bench/flow.py` runs the kit's stock OpenROAD flow on `flow/config.mk` and
`flow/constraint.sdc` with the slow and fast Liberty corners, then times the routed
sequencer at each corner alone with a 5% derate (`doc/notes/flow-sequencer.rst`). The
flow's own LVS is not run, because its `make lvs` fails as installed.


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

Every block is drawn, and the sign-off configuration simulates each from a reduced copy of
its C-only extraction; only the output buffers and the sequencer's kit cells stay netlists
(sign-off therefore labels the whole-channel rows "met on the schematic"). The figures come
from the `signoff run` of CI on a clean clone at revision 4c697cc, which ended SIGNOFF PASS
for all six configurations. The CI run at a4ab0a9 printed the same figures. The model
figures come from the model bench in the same run. The datasheet is `doc/datasheet.md`.

| Row | Limit | tt | ss | ff | tt model | ss model | ff model | Status |
|---|---|---|---|---|---|---|---|---|
| correct_bits_tt, correct_bits | 12 of 12 | 12 | 12 | 12 | | | | met |
| bright_jots (project row) | 3 of 3 | 3 | 3 | 3 | | | | met |
| wakeup | at most 3.0 us | 2.73 | 2.73 | 2.73 | | | | met |
| threshold_mean, 20 samples | 0.4 to 0.6 e- | 0.476 | 0.519 | 0.469 | 0.465 | 0.505 | 0.475 | met |
| threshold_sigma, 20 samples | at most 0.15 e- | 0.122 | 0.114 | 0.139 | | | | met |
| noise (estimate) | at most 0.2 e- | 0.151 | 0.127 | 0.180 | 0.151 | 0.127 | 0.180 | met |
| pd_current | at most 2 uA | | | 1.15 | | | | met |
| active_power | at most 0.55 mW | 0.465 | | | | | | met |
| ctia_pm_amplify | at least 60 deg | 109.6 | 124.0 | 110.2 | | | | met |
| ctia_pm_reset | at least 60 deg | 70.6 | 77.9 | 68.4 | | | | met |
| bias_startup | at most 1.0 us | 0.50 | 0.67 | 0.42 | | | | met |
| model_agreement | at most 0.05 e- | | | | 0.035 | 0.027 | 0.020 | met |
| model_threshold (project row) | 0.4 to 0.6 e- | | | | 0.465 | 0.505 | 0.475 | met |

The first valid bit after a release has project rows of its own, with the specification's
limits for the mean threshold, each on the channel without mismatch, at tt, ss and ff and
at ff devices at 1.32 V and 0 C (`doc/notes/first-bit-release.rst`):

| Row | Limit | tt | ss | ff | ff, 0 C | Status |
|---|---|---|---|---|---|---|
| first_bit_power_up, PD released 0.5 us after the supplies come up | 0.4 to 0.6 e- | 0.505 | 0.556 | 0.488 | 0.460 | met |
| first_bit_long_pd, after a power-down settled to its leakage levels | 0.4 to 0.6 e- | 0.504 | 0.556 | 0.490 | 0.460 | met |
| first_bit_short_pd, after 450 ns of power-down entered mid-slot | 0.4 to 0.6 e- | 0.504 | 0.557 | 0.489 | 0.459 | met |

The later bits of the same pair read 0.496, 0.535, 0.488 and 0.456 e- in the same runs.

The stretch rows are missed: threshold sigma 0.122, 0.114 and 0.139 e- (at most 0.1), and
noise 0.151 and 0.180 e- at tt and ff (at most 0.14). The model's threshold
(model_threshold_e) is that of its nominal channel, and model_agreement holds it to the
channel's threshold without mismatch at the same corner (0.500, 0.532 and 0.495 e-). Every
one of the 60 threshold samples gave a figure without a retry.

Against the CI run at fc1136b, the mean moved from 0.506, 0.548 and 0.495 e- to 0.476, 0.519
and 0.469 e-, and the sigma from 0.101, 0.090 and 0.123 e- to 0.122, 0.114 and 0.139 e-. The
circuit moved little: without mismatch the threshold moved by at most 0.003 e-, and with
the eight plate-hold switches' own mismatch switched off (`mm_ok=0`), the other devices
draw what they drew before and the 20 samples at ff give a mean of 0.498 e- and a sigma of
0.124 e- (`signoff sim` on a scratch copy of the configuration). Eight more devices with
mismatch shift the random draws of every device after them in the netlist, so this run's
20 samples are a new draw. The ff sigma is now above the 0.12 e- that we aim at, within the
specification's 0.15 e-. `doc/notes/threshold-spread.rst` splits it by source: three
quarters of its variance is the DDA's signal pair, whose offset reaches the threshold
divided by k.

The sequencer's rows, from the same CI run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| logic_bench | 0 failures | 0 (WAIT 8 to 14 on the RTL, 12 on the kit-cell netlist) | met |
| logic_reset | 0 unknown outputs | 0 (RTL and kit-cell netlist) | met |
| flow_setup_slack | at least 0 ns | 4.41 ns (slow corner) | met |
| flow_hold_slack | at least 0 ns | 0.11 ns (fast corner) | met |
| flow_violations | 0 | 0 | met |

Each drawn block's configuration of kind analog passes with zero DRC errors, an LVS match
and its one row, simulated from Magic's own extraction of that block with the other blocks
as schematics:

| Configuration | Row | tt | ss | ff |
|---|---|---|---|---|
| `drusk_ctia` | ctia_pm_reset (at least 60 deg) | 72.3 | 80.9 | 69.9 |
| `drusk_cds` | threshold_mean_nominal (0.4 to 0.6 e-) | 0.489 | 0.501 | 0.469 |
| `drusk_dda` | threshold_mean_nominal (0.4 to 0.6 e-) | 0.460 | 0.473 | 0.434 |
| `drusk_latch` | threshold_mean_nominal (0.4 to 0.6 e-) | 0.467 | 0.467 | 0.440 |
| `drusk_bias` | bias_startup (at most 1.0 us) | 0.50 | 0.67 | 0.42 |

The CTIA's and the CDS bank's rows are locked; the DDA's, the latch's and the bias's copy the
specification's limits until they are locked. The planted faults are caught: startup_open
(the start-up device's source left open in the bias schematic, drawn as such) by
bias_startup, layout_dummy_cf (a dummy drawn as a second Cf unit) by the CTIA's LVS,
dda_pins_swapped (the preamp's threshold pair on the opposite pins, drawn as such) by
model_threshold, and seq_ss_overlap (the signal sample one cycle too long) by logic_bench.

The pins are set to 5.56 mV from the channel's threshold without mismatch at tt (0.500 e-).
Outside the sign-off corners, ff devices with wcs passives read 0.399 e- without mismatch,
below 0.4 e-, and stand on the pending list after three recorded attempts
(`doc/attempts/crossed_ff_wcs.rst`, `doc/notes/crossed-corners.rst`). The noise estimate at
ff stays above the 0.16 e- we aim at (`doc/attempts/noise.rst`); the input pair's flicker
noise leads what is left.

CPU time of each bench in the CI run at a4ab0a9 on this 8-core machine, read from the run
folders' file times with one thread an ngspice run and every core busy: chain 10.8 min a
corner, threshold 82 s a sample (60 samples, 82 min), power 12.6 min, pd 4.4 min, model
3.9 min and model_channel 2.2 min a corner, first_bit 118 s a corner (four corners), flow
2.3 min, seq 25 s, and loop, noise and startup about 12 s a corner. The faults took 5.4
CPU-min, each rebuilding and extracting its drawn block. The configurations of the drawn
blocks took about 19.8 CPU-min together, DRC included (DDA 7.5, latch 4.6, CDS bank 3.4,
CTIA 3.1, bias 1.3), each simulating Magic's own extraction. The whole `.ci/run`, build and
unit tests included, took 193.3 CPU-min (11,483 s user and 112 s system) and 39.4 minutes:
within the plan's 200 CPU-min, and above the 30 minutes that it aims at, because the
channel's sign-off alone runs about 31 minutes. The same benches took 173.6, 164.0 and
193.3 CPU-min in the CI runs at 4c697cc, c8b637e and d21d503, so the margin to the budget
varies from run to run and is small.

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
| PD | digital in | power-down, active high and asynchronous. It is the sequencer's only reset and must be high while VDDA and VDDD come up |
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
| `drusk_cds` | two pairs of 3 pF capacitors (four 750 fF units each), bottom-plate sampling, read by shorting the VO-side plates so QP - QN = k (VS - VR), gate reset of the DDA, every plate held at VCM in power-down |
| `drusk_dda` | differential-difference preamplifier: cascoded PMOS signal pair, threshold pair at a quarter of its gm, NMOS loads with a local common-mode loop |
| `drusk_latch` | StrongARM with PMOS inputs and a NAND latch that holds CMP between strobes |
| `drusk_seq` | SystemVerilog sequencer (`rtl/drusk_seq.sv`) with a static clock gate; an Icarus co-simulation view and a kit-cell netlist synthesised by Yosys |
| `drusk` | the top level (`spice/drusk.spice`): the leaves, the sequencer, output buffers on JRST, JTX, DOUT and VALID, and the estimated routes between the blocks |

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
| `drusk_cds` | 127.0 x 152.1 | 19,328 | 10,290 | 16 | pair A in the left half and pair B as its mirror image, CR and CS of each pair as a cross quad of two-unit blocks, a ring of dummies; top plates on the DDA side (`doc/notes/cds-plates.rst`) |
| `drusk_dda` | 95.0 x 61.1 | 5,804 | 128 | 2,273 | signal and threshold pairs common-centroid in two-finger units, loads as a cross quad of stack units, common-mode devices as a cross quad, interleaved sense resistors of 16 strips each, end dummies on every matched row (`doc/notes/layout-dda.rst`) |
| `drusk_latch` | 19.3 x 34.5 | 665 | 0 | 78 | the core an exact mirror image about its centre line, so it trips within the bench's 0.5 mV resolution (`doc/notes/layout-latch.rst`) |
| `drusk_bias` | 48.6 x 31.2 | 1,519 | 676 | 82 | PMOS and NMOS mirror units interdigitated with dummies, XM1 between the halves of XM2, resistor strips with end dummies under the hold capacitor (`doc/notes/layout-bias.rst`) |
| sum | | 40,806 | 12,426 | 3,409 | |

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
or three cycles, JRST and JTX are released, the sequencer waits W = 12 cycles while the bias
settles and then runs slots, so the first VALID bit arrives 2.70 us after the release (the
co-simulation and kit-cell views agree within 0.3 ns in `make seq-smoke`).
While JRST and JTX are both high the jot is held empty, so jot 0's exposure runs from the
fall of JTX, two or three cycles after the release, to its JTX 20 cycles later (1.0 us). In
power-down every CDS plate is held at VCM, so the first valid bit after a release has the
threshold of the later bits whatever the power-down's length
(`doc/notes/first-bit-release.rst`).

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
`doc/notes/gmin-stepping-leak.rst`). The power bench ramps its supplies up from zero over
100 ns, because the macro's operating point does not converge with every block extracted. A
Python bench whose transient stops with "timestep too small" runs once more at half the
maximum step and prints timestep_retries (`doc/notes/timestep-retry.rst`).

| Bench | What it runs | Figures |
|---|---|---|
| chain | whole macro with the sequencer in co-simulation; PD with photocurrent, release, 12 jots of 0, 1, 2 e-, then a second power-down and a release whose first jots hold 1, 2, 0, 1 e-, then a 1 e- jot followed by 40 e- that arrive during its signal sample, and an empty jot | correct_bits, wake_us, correct2, bright_correct |
| threshold | the five blocks with bench-driven phases, one transient a sample from a supply ramp: a warm-up slot, 0.25 and 0.75 e- on each half, the preamp output before each strobe, then six slots that bisect THP - THN with the DDA gates on VCM to find the trip of the channel's own latch at the 1 us strobe interval | threshold_e (the half chosen by the seed's parity), both halves, split_e, k_cds, offset_vo_mv |
| first_bit | the five blocks with bench-driven phases and PD, the power-down and wake-up as the sequencer drives them: a release from the operating point in power-down, later reads of 1 e- and 0 e- on pair A, 450 ns of power-down entered mid-slot and a second release, then in a second transient a release 0.5 us after a supply ramp; jot 0 is empty after each release | first_power_up_e, first_long_pd_e, first_short_pd_e (the first valid bit), later_e, q_vcm_pd_fc |
| noise | .noise of the sampling configuration (CTIA into CS, VCM at its port limit) through the CDS transfer, of the read configuration (a CDS pair on the DDA), and of the latch in its integration window, referred to electrons | noise_e and its parts |
| power | whole macro with the sequencer as kit cells, three slot lengths from 0.8 us after the release | power_mw |
| pd | whole macro in power-down with the clock running, sequencer as kit cells | idd_ua |
| loop | CTIA loop gain in the amplify and reset switch states, Tian's double injection | pm_amplify_deg, pm_reset_deg, leak_sum_pa |
| startup | bias after PD release and after a 10 us supply ramp, settling to 0.05% | start_us |
| model | the channel model's block simulations at the corner (the noise bench's column, sampling and read configurations, the read configuration with the pins at zero, the latch trip behind the preamp's output impedance, the offset terms), then the threshold bench's transient without mismatch | threshold_error_e, model_threshold_e, the block figures and the threshold's shares |
| model_channel | the model's block simulations alone | model_threshold_e and the block figures |
| seq | Icarus testbench around a reference model of the slot timing, power-down and wake-up, WAIT 8 to 14 on the RTL and 12 on the kit-cell netlist, and a reset test on both | failures, reset_unknowns |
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
read configuration with the pins at 5.56 mV and at zero gives the read gain, the threshold
gain and the preamp's offset, a bisection of the latch behind the preamp's output
impedance gives its trip, and the offset_terms decks give the four terms, with the
column's drift referred to VO through the measured CTIA gain. The noise is
the noise bench's estimate.

The model bench then runs the threshold bench's transient without mismatch and prints
threshold_error_e, the difference between the model's threshold and the mean of the two
halves' thresholds. That transistor figure stands for the transistors' mean at the corner,
because a run without mismatch puts every device at its mean. The model takes the read
and threshold gains with the preamp's gates held at VCM, while the channel's read shares
charge through the CDS pair, and its read configuration takes ideal 3 pF capacitors, so its
CDS transfer is 0.772 at tt against the channel's 0.760. With every block drawn, the model
reads 0.034, 0.027 and 0.018 e- below the channel at tt, ss and ff.

`make channels` runs the model at 20 mismatch samples, each a model channel, and
`scripts/density.py` draws 10^6 jots a channel at H = 1 and H = 2 with 0.35 e- of read
noise and fits the threshold and read noise of each from its bit densities
(`drusk/density.py`, equation (1) of "Threshold Uniformity Improvement in 1b QIS Readout
Circuit"). Its record is `doc/records/channels.rst`: with every block drawn, the 20 model
channels have a mean of 0.512 e- and a sigma of 0.110 e- at tt, and every channel was fitted
within 0.008 e- of its threshold and 0.017 e- of its read noise. The split of the
transistors' spread (`doc/notes/threshold-spread.rst`) puts 95 to 96% of its variance in
the DDA and the latch, which the model's read configuration and latch deck carry; the
model leaves out only the CDS pairs' own capacitor and switch mismatch, inside the 4 to 5%
of the other blocks.

## Sequencer views and flow

`bench/seq_tb.sv` checks every output of the sequencer on every clock and PD edge against
a reference model of the slot table, over 62 fixed-seed power-down episodes a run (PD in
the synchroniser, in the wait and mid-slot, short pulses, releases with the clock high and
low), for every WAIT from 8 to 14 on the RTL and for WAIT 12 on the kit-cell netlist.
`bench/seq_reset_tb.sv` counts unknown outputs after PD, with the clock and CMP unknown
before it. A release of PD while CLK is high resolves differently in the two views
(`doc/notes/seq-release-edge.rst`), and the testbench accepts either outcome there.

The kit-cell SPICE view `build/drusk_seq.spice` is written by Yosys's `write_spice`, with
the kit's Verilog port lists giving each cell's pin order (`doc/notes/seq-write-spice.rst`).

`bench/flow.py` runs the kit's stock OpenROAD flow on `flow/config.mk` and
`flow/constraint.sdc` with the slow and fast Liberty corners, then times the routed
sequencer at each corner alone with a 5% derate (`doc/notes/flow-sequencer.rst`). The
flow's own LVS is not run, because its `make lvs` fails as installed.


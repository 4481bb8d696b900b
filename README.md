# Tile clock generator for SKY130

The tile clock generator gives each compute tile of a many-core accelerator its
own clock, from 120 to 600 MHz, out of a shared 40 MHz reference. It is an
integer-N all-digital PLL. A 12-stage delay-line TDC with a phase-frequency
sign detector compares the reference with the divided DCO clock, a digital PI
filter with a first-order sigma-delta modulator on its fractional bits steers
a three-stage current-starved ring DCO through a 5-bit switched-capacitor band
bank and an 8-bit current-steering fine DAC, and a glitch-free /1, /2, /4
post-divider drives the tile. The feedback divider starts with a hybrid /4/5
prescaler, a ring of five dynamic stages whose headers and footers are
switched by the DCO clock, followed by TSPC counters, so that N = 4P + S with
P = 3 and S = 0 to 3. An LDO holds the DCO at 1.5 V from the 1.8 V supply.

```
                 vdd 1.8 V
                    |
              +-----+-----+   vref, iref_ldo  +--------+  vdco 1.5 V
              |   bias    |------------------>|  ldo   |-------------+
              +-----------+                   +--------+             |
                    | iref_dco                                       v
                    |            band[4:0], fine[7:0]    +-------------------------+
  ref 40 MHz --+----|----------+------------------------>|        dco_core         |
               |    |          |                         |  ring, band bank,       |--dco--+--> postdiv /1/2/4 --> clk_tile
               |    |   +------+-------+ q[11:0], lead   |  fine DAC, level shift  |       |        ^ sel[1:0]
               +------->|  pll_ctrl    |<-------+        |  prescaler /4/5         |<------+ psc_in
                    |   |  (logic)     |        |        +-------------------------+
                    |   +--------------+   +----+----+        | psc_out    ^ mod
                    |        ^ div8        |   tdc   |<--+ +---v-----------+-----+
                    +--------|-------------+ 12 taps |   | |  counters (TSPC)    |
                             +-------------+---------+   +-+  P = 3, S = 0..3    |
                                                     div   +---------------------+
```

The DCO runs only at N times the reference, as Table 1 shows.

| S | N  | DCO (MHz) | tile /1 | tile /2 | tile /4 |
|---|----|-----------|---------|---------|---------|
| 0 | 12 | 480       | 480     | 240     | 120     |
| 1 | 13 | 520       | 520     | 260     | 130     |
| 2 | 14 | 560       | 560     | 280     | 140     |
| 3 | 15 | 600       | 600     | 300     | 150     |

The datasheet, doc/datasheet.rst, gives the pins, registers, operating
conditions and results of the IP, and the sections that wait for the drawn
cell.

## Results

Table 2 holds every row of the specification's limits with the worst figure of
a whole run, the corner that gave it, the run that made it and where it comes
from. Every bench that holds the DCO core simulates the drawn cell, extracted
with its wiring capacitance, and the other cells from their schematics. A row
marked pending stands in signoff/pending with its reason.

Table 2 comes from the whole run of .ci/run on a clean clone of commit
0953c83 with an empty HOME and shared/ beside it. signoff/pll.toml ended
SIGNOFF OPEN, and the whole run took 84.1 minutes on 8 cores and ended
SIGNOFF PASS for signoff/dco_core.toml. Every figure of Table 2 equals that of the run
of commit 23eb877, but each bench ran about a quarter to a third longer (the
loop bench 43.5 minutes at ff against 34.3), with no transistor bench
changed between the two runs; the cause of the longer runs was not traced.
That run lay over the 75 minutes allowed with the extracted cell in the
loop, and the hop bench ran alone over its last 20 minutes, so the hop bench
left CI for make hop-loop (commit 5b44398). A whole run of commit 5b44398
was started on the same machine and had not ended when this was written. The open rows are
prescaler_leakage_equation at ss and 125 °C, where the divider still divides
at the bench's 1 MHz floor and the row gets no figure, the two rows of the
hop on transistors, whose bench no longer runs in CI and which at tt read
hop_e_max 6 and did not settle within the run (the document Design failures,
note 73), and the three rows of the logic's flow, which is not built.

<!-- results: written by doc/results.py -->
| row | limit | figure | where | run | from | status |
|-----|-------|--------|-------|-----|------|--------|
| lock_typical | <= 150 ps | 16.1 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| lock_corners | <= 150 ps | 22.61 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| lock_settling | <= 150 ps | 37 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench settle | settling run: TDC schematic, DCO and divider behavioural | met |
| lock_count | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| lock_correction_sign | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| model_agreement | <= 20 % | 9.664 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| reference_spur | <= -35 dBc | -77.34 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| power | <= 36 mW | 6.044 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop | transistor run, dco_core extracted, other cells schematic | met |
| loop_bandwidth_min | >= 1.5 MHz | 1.948 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met |
| loop_bandwidth_max | <= 2.5 MHz | 1.952 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met |
| loop_peaking | <= 1.5 dB | 1.153 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met |
| hop_settle | <= 2 us | 0.5 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met |
| hop_settle_stretch | <= 1 us | 0.5 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met on the schematic, stretch |
| jitter | <= 15 ps | 12.23 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met |
| jitter_stretch | <= 12 ps | 11.52 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model | model | met on the schematic, stretch |
| band_cover_low | <= 480 MHz | 416.5 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco | dco_core extracted, other cells schematic | met |
| band_cover_high | >= 600 MHz | 703.6 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco | dco_core extracted, other cells schematic | met |
| band_overlap | >= 10 % | 44.34 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco | dco_core extracted, other cells schematic | met |
| dco_supply | >= 1.45 and <= 1.55 V | 1.516 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco | dco_core extracted, other cells schematic | met |
| fine_dac_linearity | <= 0.9 LSB | 0.8781 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dac | dco_core extracted, other cells schematic | met |
| fine_dac_mismatch | <= 0.9 LSB | 0.5557 | tt sample 2 | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dac | dco_core extracted, other cells schematic | met |
| supply_step | <= 0.2 % | 0.1332 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench supply | dco_core extracted, other cells schematic | met |
| prescaler_low | <= 300 MHz | 18.63 | ff temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler | dco_core extracted, other cells schematic | met |
| prescaler_high | >= 800 MHz | 993.5 | ss temp=-40 | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler | dco_core extracted, other cells schematic | met |
| prescaler_edge_equation | >= 0.5 and <= 2 | 0.6595 | ss temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler | dco_core extracted, other cells schematic | met |
| prescaler_leakage_equation | >= 0.2 and <= 5 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler | schematic | not measured, pending |
| tdc_linearity | <= 0.9 LSB | 0.2646 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench tdc | schematic | met |
| tdc_mismatch | <= 0.9 LSB | 0.4667 | tt sample 3 | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench tdc | schematic | met |
| postdiv_ratio | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench postdiv | schematic | met |
| postdiv_glitch | >= 600 ps | 808.8 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench postdiv | schematic | met |
| logic_bench | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench logic | RTL and model | met |
| logic_reset | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench logic | RTL and model | met |
| flow_routing | <= 0 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench flow | logic flow | not measured, pending |
| flow_setup | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench flow | logic flow | not measured, pending |
| flow_hold | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench flow | logic flow | not measured, pending |
<!-- end of results -->

The whole transistor loop needs about 75 cycles after a 1 ns phase error to
settle, over 30 minutes a corner, so CI makes the specification's two runs in
its place at tt, ss and ff, and each figure names its run. The settle bench
(the settling run) fits a behavioural DCO and feedback divider at the corner
to the dco bench's settled frequency at the preset code, its fine-code gain
and the counters' reload-to-div delay, keeps the TDC, the reference and code
buffers on transistors and pll_ctrl in d_cosim, starts from the preset codes
with the divided edge 1 ns ahead of the lock point, and judges the last 20 of
75 cycles (row lock_settling). The loop bench (the transistor run) starts
every block on transistors in lock, from the dco bench's settled preset and
running state and a reference phase found by one run of the same deck to the
closing edge. It holds 8 cycles in lock, steps the reference 16 TDC steps
later and runs 10 cycles more. The model starts from the run's own state at
the last edge before the step, its edge offset and the DCO frequency of its
divided edges, not from the dco deck's reading. Table 3 gives both benches'
figures from the whole run of .ci/run on commit 0953c83 (DCO core extracted, the
other cells schematic).

| figure | tt | ss | ff |
|--------|----|----|----|
| phase_pp_ps, settling run, last 20 of 75 cycles | 33.7 | 37.0 | 17.8 |
| drift over those 20 cycles, settling run (ps) | 0.4 | -12.5 | -12.4 |
| largest abs(e) over those 20 cycles, settling run | 2 | 1 | 2 |
| decks apart at the preset, transistor run (fine LSB) | -0.48 | -0.35 | -0.40 |
| phase_pp_ps, transistor run, 8 cycles in lock | 16.1 | 22.6 | 15.8 |
| count_errors, transistor run | 0 | 0 | 0 |
| sign_errors, transistor run | 0 | 0 | 0 |
| ref_spur_dbc, transistor run | -77.3 | -69.7 | -67.1 |
| power_mw, transistor run | 6.04 | 5.42 | 6.48 |
| model_error_pct, 10 cycles after the step | 9.5 | 5.5 | 9.7 |
| settle bench time (min) | 10.2 | 9.7 | 12.3 |
| loop bench time (min) | 38.6 | 35.2 | 43.5 |

On the extracted cell the loop bench took up to 43.5 minutes a corner beside
the other benches, at ff, with its block figures, its phase run and its run
of 18 cycles.
doc/plots/lock_transient.png shows both runs at tt from the whole run of
commit fb114c7, whose figures are the same.

`make loop-long` runs the whole transistor loop from lock through a 1 ns
reference step and 75 cycles after it, outside CI. Table 4 gives its figures
(make loop-long at tt, ss and ff, commit 73a47a8, schematic, the three
corners side by side beside three settle-lag runs).

| figure | tt | ss | ff |
|--------|----|----|----|
| phase_pp_ps, last 20 of 75 cycles | 30.3 | 11.5 | 19.1 |
| offset trend over those 20 cycles (ps) | -29.3 | -2.1 | -15.3 |
| count_errors | 0 | 0 | 0 |
| sign_errors (judged cycles) | 0 (16) | 0 (13) | 0 (19) |
| model_error_pct, 40 cycles after the step | 3.0 | 4.7 | 1.1 |
| ref_spur_dbc | -73.4 | -86.1 | -82.6 |
| power_mw | 5.86 | 5.33 | 6.28 |
| minutes | 49.8 | 38.8 | 58.9 |

`make hop-loop` starts the whole transistor loop in lock at N = 12 (480 MHz)
and hops to N = 15 through a FREQ write, outside CI. TABLE0-3 have no write,
so the run's pll_ctrl is an Icarus build in which a write to the unused
address 15 loads entry 0 from the running band and integrator and entry 3
from the dco bench's 600 MHz preset, and enters the tracking state in
calibrated mode; the hop itself runs through pll_ctrl's HOP and RELOCK states
as they are. At tt (make hop-loop, commit bcc6db8, schematic, 18.3 minutes) the
run started 6 ps from the lock point with `|e|` at most 1 before the hop and
no count error after the loop closed. The hop loaded band 18 and fine 98 plus
an offset of 41, and vdco dipped 12.6 mV (vdco_dip_mv), lowest 27 ns after the
band change and about 9 mV low on average over each of the two reference
periods that follow it. The divided edge reached the second edge after the
hop 0.52 ns behind the lock point, the TDC read a saturated lag at eight edges
in a row, and `|e|` was 1 at the ninth and 3 at the eleventh and last, so
hop_e_max is 6 and the run gives no hop_cycles. vdco ended 1.35 mV below its
level before the hop, within 1 mV of its final level from 159 ns after the
change, so the run holds no recovery to within 1 mV of the level before.
The run writes vdco through the hop to hop_vdco.csv in its folder.

Table 5 gives each bench's runs in the same whole run of .ci/run on commit
0953c83, in minutes from the start of signoff's run of the benches (written
by doc/results.py). The hop bench, whose rows follow the locked ones, started
last and ran alone from 71.3 to 78.1 minutes; the drawn cell's checks, core
bench and planted fault took the rest of the 84.1 minutes. The hop bench no
longer runs in CI (make hop-loop).

<!-- bench times: written by doc/results.py -->
| bench | runs | first start (min) | longest run (min) | last end (min) |
|-------|------|-------------------|-------------------|----------------|
| settle | 3 | 0.0 | 12.3 (ff) | 12.3 |
| model | 3 | 0.0 | 26.5 (ff) | 36.2 |
| dco | 3 | 10.2 | 22.2 (tt) | 41.4 |
| loop | 3 | 0.0 | 43.5 (ff) | 43.5 |
| dac | 13 | 22.1 | 9.4 (tt) | 48.6 |
| supply | 3 | 42.9 | 7.0 (ff) | 51.7 |
| prescaler | 6 | 44.7 | 9.0 (tt_temp_125) | 57.6 |
| postdiv | 3 | 57.5 | 2.0 (ff) | 59.7 |
| tdc | 13 | 49.4 | 5.3 (ff) | 59.9 |
| logic | 1 | 57.8 | 6.3 (tt) | 64.1 |
| vdco | 30 | 58.6 | 3.8 (ff_sample_6) | 71.3 |
| hop | 1 | 58.1 | 19.9 (tt) | 78.1 |
<!-- end of bench times -->

## Using it

The project needs these tools on the machine: `signoff`, the sign-off
command, which judges every row of the specification and whose last line is
the verdict (only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed stands in signoff/pending); ngspice 45 with XSPICE and d_cosim;
Verilator; Icarus Verilog; and the SKY130 kit under `$PDK_ROOT` (sky130A).
`scripts/setup.sh` installs the Debian and Python packages that the project
imports (pinned in requirements.txt) and stops if one of the tools is missing.

Two commands do all the set-up on a fresh machine and run the work:

| command     | what it does |
|-------------|--------------|
| `make loop` | the loop bench at the typical corner, through `signoff sim`: the transistor run in lock |
| `make check`| the sizing tables, the logic build, the DCO core's layout, the pytest cases, `signoff run` on signoff/pll.toml and on signoff/dco_core.toml, the drawn cell's checks with its core bench and planted fault (the command that .ci/run calls) |

`make dco`, `make tdc`, `make model` and the other bench targets run one bench
at one corner (`CORNER=ss` for another), and `make settle` runs the settling
run. Outside CI, `make loop-long` runs the whole transistor loop through the
settling after a 1 ns step (39 to 59 minutes a corner), `make settle-lag` the
settling run from a divided edge 1 ns late, `make hop` the DCO's response to a
hop's code change over 2.2 us each way (43 to 61 minutes a corner),
`make hop-loop` the whole transistor loop through a hop from N = 12 to 15
(18 minutes at tt), `make drift` the DCO at its 600 MHz preset over the
temperature range, `make drift-bands` nine bands at mid code at one
temperature, DRIFT_AT (about 12 minutes a run beside seven others, one clone
a run, as the runs share a build folder), and
`make crossings` the block benches at the four crossing corners of
crossings/crossings.toml (figures in the document Crossing corners). The logic
bench (Icarus reset test and the closed-loop bench in cocotb around the model)
runs as `signoff sim signoff/pll.toml logic`.

`make layout` draws the DCO core with layout/dco_core.py into
build/gds/dco_core.gds and writes Magic's extracted netlist with its parallel
fingers merged (layout/fingers.py), which every bench of signoff/pll.toml
simulates in place of the schematic. `make core` runs the drawn cell's core
bench alone (the prescaler in both moduli at 300 and 800 MHz), which CI runs
in signoff/dco_core.toml, and `make layout-parts` checks each part of the
cell alone. `make layout-plot` draws doc/plots/dco_core_layout.png through
KLayout's Python module.

In a signoff run, the loop, settle, model and dco benches of one corner share
the block figures that they all need (the TDC's thresholds, the counters'
reload timing, the DCO's running state at band 16 and its settled 600 MHz
preset): the first bench to ask simulates them and the others read its file
from the run's folder (clockgen/shared.py). Outside signoff each bench
simulates its own.

## Repository

The project is laid out as follows.

| folder        | contents |
|---------------|----------|
| circuits/     | the six leaf cells (bias, ldo, dco_core, counters, tdc, postdiv), their parts, and pll_top.sp, which joins them |
| rtl/          | pll_ctrl.sv, the loop logic on the reference clock |
| benches/      | one ngspice deck and one Python driver for each bench of signoff/pll.toml |
| clockgen/     | ngspice runner and the measurements that the benches share |
| loopmodel/    | phase-domain time-step and noise model of the loop, with a fixed-point copy of pll_ctrl (doc/model.rst) |
| sizing/       | gm/ID and delay tables from ngspice sweeps on the kit (`make tables`) |
| tb/           | the behavioural DCO and divider of the settling run, the d_cosim wrapper of pll_ctrl, logic testbenches and the closed-loop bench in cocotb |
| tests/        | pytest cases with known answers; inputs in tests/cases/ |
| signoff/      | the sign-off configurations of the IP and of the drawn DCO core, the locked limits and the pending list |
| layout/       | the gdstk script that draws the DCO core, its parts' check configuration and the layout plot script |
| crossings/    | a configuration of the crossing corners for the block benches, run outside CI |
| doc/          | loop control, loop model, crossing corners, design review, design failures, and the scripts for the results table and plots |

## Status

Every block is on transistors, and the whole loop closes on transistors at
tt, ss and ff through d_cosim. The bias and LDO were rebuilt for matching
(strong-inversion sources, a PMOS-input bandgap amplifier without lift
resistors, a larger LDO pair), and the DCO ring carries its wire and
bottom-plate loads with lvt devices at L 0.3 and 0.35. The dco bench reads each
code settled from the ring's running state, and every block deck drives its
codes through kit cells and loads the DCO with its next stages.

The DCO core's current reference no longer remembers a code change: its
mirror gate is filtered by 246 pF (a MOS capacitor under the MIM) with
22 kohm, and a hop's code change from the 480 MHz preset to the 600 MHz one
and back leaves the DCO within the project's row dco_hop_response (0.05 %)
from 300 ns on at tt, ss and ff. The binary fine DAC steers each unit through a
pair of PMOS switches that serve as its cascode, with drivers scaled by
weight, so its mid-scale carry no longer takes charge from the ring's sink
node: fine_dac_mismatch and model_agreement are met (Table 2), and ten
samples at ss and at ff, run once outside CI, stay within 0.46 LSB.

The logic holds the whole controller of doc/control.rst: start-up wait, band
search per N with clk_tile stopped, pull-in, gain trim with both paths frozen
and centred on the lock point, lock, stored tables, hops and loss of lock. It
clears the TDC's sign detector on the reference's falling edge when the loop
closes. A hop's first cycle carries a fine offset for the reload lead and the
measured code delay. The phase-domain model in loopmodel/ runs a fixed-point
copy of it that matches pll_ctrl code for code in the logic bench, carries
the DCO's measured code-change response and code delay at each corner, and
takes its block figures from the model bench. Its gain trim runs 32 pairs
on a ladder of excursions, each sample after a cycle at the locked code, so
that the code delay and the TDC's quantisation no longer bias it. Bandwidth,
peaking, hop settling and jitter (an estimate) are met at tt, ss and ff. No
hop right after calibration falls back to a band search at any corner, with
the measured response or with a 0.2 % one (logic bench). The locked loop
follows the DCO's temperature drift across bands by a handover that measures
each band step again, and the stored entries follow the drift by the ratio
of their N and a band slope, as a higher band drifts further, and step their
bands with the measured steps, or with the step of a measured pair that
carries into the same bit of the band bank, each moved with the drift since
calibration, so clk_tile runs on over the whole temperature range in lock.
On the drawn cell's band table at each corner (dco bench, dco_core
extracted), with each band moved by its own drift (make drift-bands), every
hop after a change from 27 °C to -40, 85 or 125 °C at tt, from 125 to -40 °C
at ss and from -40 to 40 or 125 °C at ff settles within 1.32 us with
clk_tile running (logic bench, model, row logic_drift; the document Loop
control, section 9, Table 10). The band slope was chosen on cases with the
same drift runs (the document Design failures, notes 77 and 78).

Every block bench has run once at the four crossing corners, on an earlier
form of the bias cell for some of them (signoff/pending, crossings_run). At ss
and 125 °C the prescaler's lower limit lies 9.76 times over its leakage
equation, against the window of 0.2 to 5 that prescaler_leakage_equation now
holds at every corner; its cause, charge shared into a dynamic node, and a
first attempt stand in signoff/pending and the document Prescaler.

The DCO core is drawn as one cell by layout/dco_core.py, 464.7 by 291.6 um,
and passes DRC in Magic's full rules and the kit's KLayout deck, LVS,
extraction, its core bench and its planted layout fault (signoff run
signoff/dco_core.toml). Every bench of signoff/pll.toml simulates its
extracted netlist, with the parallel fingers merged. The hop bench runs the
whole transistor loop through a hop from N = 12 to 15 at tt, outside CI for
time (make hop-loop), and its two rows stay open: refits of the hop offset to the extracted cell settled
the hop at tt but failed the logic bench (the document Design failures,
note 73). The logic's flow and three of the planted faults are not built
yet. Everything not met or not built stands in signoff/pending with its
reason.

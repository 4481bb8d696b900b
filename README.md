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

## Results

Table 2 holds every row of the specification's limits with the worst figure of
a whole run, the corner that gave it, the run that made it and
whether it comes from the schematic or the model. A row marked pending stands
in signoff/pending with its reason. No layout is drawn yet, so no figure comes
from an extracted layout.

Table 2 comes from the whole run of .ci/run on commit f896acd, which took
115 minutes on 8 cores and ended SIGNOFF FAIL: the prescaler bench at ss and
125 °C passed the 30-minute time-out of a run, so the three prescaler rows
that it holds gave no value there (marked error in Table 2), and
fine_dac_mismatch read 0.901 LSB at tt sample 3, which stands in
signoff/pending with its cause (Design failures, note 53). Every other row was
met, the loop rows at tt, ss and ff included. The same commit's run on the
landing machine did not end within 120 minutes.

The prescaler, dac and tdc benches then cut their runs (Design failures, note
57), and the whole run of .ci/run on commit ec84621 ran on an evening when the
machine took 1.4 to 1.7 times as long for each bench. It did not end within
120 minutes either. The model bench at ff passed its 45-minute time-out, so its
rows gave no value there, and the loop's corners started 56 to 57 minutes into
signoff's run. The benches that finished repeated the earlier figures: the
prescaler's limits at all six points exactly, its equation ratios within
0.04 %, fine_dac_mismatch 0.901 LSB at tt
sample 3 again, and at ss the loop bench met every loop row (phase_pp_ps 38.3
ps, model_error_pct 2.9 %, no count or sign errors, a spur of -79.5 dBc and 5.33
mW in 59.5 minutes), and at tt as well (31.5 ps, 3.0 %, no count or sign
errors, -69.5 dBc and 5.86 mW in 67.6 minutes, ending 124 minutes into
signoff's run), and at ff (19.5 ps, 2.9 %, no count or sign errors, -65.4
dBc and 6.28 mW in 81.2 minutes). The run took 146 minutes and ended SIGNOFF
FAIL on the model rows at ff and on fine_dac_mismatch. The dco, prescaler and model benches now allow 60, 60 and 75
minutes a run, which no whole run has covered.

The project's own row dco_supply_mismatch holds the settled vdco within 1.45
to 1.55 V over ten mismatch samples at tt, ss and ff, now read by the vdco
bench, an operating-point bench of bias, ldo and dco_core at band 16 and mid
code. In the run of commit ec84621, on the dac bench, it read 1.4956 to 1.5175 V at tt, 1.5066 to 1.5289 V at ss
and 1.4831 to 1.5065 V at ff, the ss and ff samples from a run of their own at
a fixed band (Design failures, note 57). fine_dac_mismatch, which the
configuration judges at tt alone, read 0.38 to 0.90 LSB there.

<!-- results: written by doc/results.py -->
| row | limit | figure | where | run | from | status |
|-----|-------|--------|-------|-----|------|--------|
| band_cover_low | <= 480 MHz | 423.3 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench dco | schematic | met |
| band_cover_high | >= 600 MHz | 695.5 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench dco | schematic | met |
| band_overlap | >= 10 % | 52.84 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench dco | schematic | met |
| dco_supply | >= 1.45 and <= 1.55 V | 1.516 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench dco | schematic | met |
| fine_dac_linearity | <= 0.9 LSB | 0.2531 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench dac | schematic | met |
| fine_dac_mismatch | <= 0.9 LSB | 0.9014 | tt sample 3 | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench dac | schematic | missed, pending |
| supply_step | <= 0.2 % | 0.1537 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench supply | schematic | met |
| prescaler_low | <= 300 MHz | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench prescaler | schematic | error |
| prescaler_high | >= 800 MHz | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench prescaler | schematic | error |
| prescaler_edge_equation | >= 0.5 and <= 2 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench prescaler | schematic | error |
| prescaler_leakage_equation | >= 0.2 and <= 5 | 3.051 | ff temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench prescaler | schematic | met |
| tdc_linearity | <= 0.9 LSB | 0.2646 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench tdc | schematic | met |
| tdc_mismatch | <= 0.9 LSB | 0.4667 | tt sample 10 | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench tdc | schematic | met |
| postdiv_ratio | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench postdiv | schematic | met |
| postdiv_glitch | >= 600 ps | 808.8 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench postdiv | schematic | met |
| loop_bandwidth_min | >= 1.5 MHz | 1.872 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met |
| loop_bandwidth_max | <= 2.5 MHz | 2.282 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met |
| loop_peaking | <= 1.5 dB | 1.176 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met |
| hop_settle | <= 2 us | 0.05 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met |
| hop_settle_stretch | <= 1 us | 0.05 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met on the schematic, stretch |
| jitter | <= 15 ps | 9.846 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met |
| jitter_stretch | <= 12 ps | 8.743 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench model | model | met on the schematic, stretch |
| lock_typical | <= 150 ps | 40.37 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | settling run: TDC schematic, DCO and divider behavioural | met |
| lock_corners | <= 150 ps | 55.95 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | settling run: TDC schematic, DCO and divider behavioural | met |
| lock_count | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | transistor run, schematic | met |
| lock_correction_sign | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | transistor run, schematic | met |
| model_agreement | <= 20 % | 4.116 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | settling run: TDC schematic, DCO and divider behavioural | met |
| reference_spur | <= -35 dBc | -69.03 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | transistor run, schematic | met |
| power | <= 36 mW | 5.864 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench loop | transistor run, schematic | met |
| logic_bench | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench logic | RTL and model | met |
| logic_reset | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench logic | RTL and model | met |
| flow_routing | <= 0 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench flow | logic flow | not measured, pending |
| flow_setup | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench flow | logic flow | not measured, pending |
| flow_hold | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit f896acd), bench flow | logic flow | not measured, pending |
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
figures (signoff sim signoff/pll.toml, benches settle and loop, schematic,
commit 30e3f39, beside four to five other simulations).

| figure | tt | ss | ff |
|--------|----|----|----|
| phase_pp_ps, settling run, last 20 of 75 cycles | 25.0 | 58.1 | 17.0 |
| offset trend over those 20 cycles, settling run (ps) | -2.7 | -23.2 | -8.6 |
| largest abs(e) over those 20 cycles, settling run | 2 | 1 | 2 |
| decks apart at the preset, transistor run (fine LSB) | 0.37 | 0.80 | -0.15 |
| phase_pp_ps, transistor run, 8 cycles in lock | 30.6 | 12.7 | 24.6 |
| count_errors, transistor run | 0 | 0 | 0 |
| sign_errors (judged cycles), transistor run | 0 (6) | 0 (8) | 0 (8) |
| ref_spur_dbc, transistor run | -70.4 | -80.7 | -73.9 |
| power_mw, transistor run | 5.82 | 5.29 | 6.23 |
| model_error_pct, 10 cycles after the step | 7.2 | 5.1 | 23.0 |
| settle bench time (min) | 7.5 | 4.8 | 6.8 |
| loop bench time (min) | 19.5 | 13.0 | 18.6 |

model_agreement misses at ff. The pull-back after the step takes the fine
code across the DAC's mid-scale carry, and each change between 127 and 128
leaves the divided edge 30 to 45 ps short of the static gain, a glitch that
the model's DCO does not hold (Design failures, note 58). The row stands in
signoff/pending until the fine DAC is mended. doc/plots/lock_transient.png
shows both runs at ff.

`make loop-long` runs the whole transistor loop from lock through a 1 ns
reference step and 75 cycles after it, outside CI. Table 4 gives its figures
(make loop-long at tt, ss and ff, commit 30e3f39, schematic, the three
corners side by side).

| figure | tt | ss | ff |
|--------|----|----|----|
| phase_pp_ps, last 20 of 75 cycles | 22.6 | 17.4 | 25.6 |
| offset trend over those 20 cycles (ps) | -22.1 | -4.3 | -19.2 |
| count_errors | 0 | 0 | 0 |
| sign_errors (judged cycles) | 0 (15) | 0 (14) | 0 (22) |
| model_error_pct, 40 cycles after the step | 4.2 | 8.8 | 17.3 |
| ref_spur_dbc | -70.7 | -81.3 | -70.8 |
| power_mw | 5.86 | 5.33 | 6.28 |
| minutes | 38.2 | 33.6 | 45.9 |

No whole run of .ci/run has been made on this form of the benches, so no
per-bench time of a whole run is recorded for it. The last whole runs, of
commits f896acd and ec84621 with the former loop bench, took 115 and 146
minutes (Design failures, note 57). The block benches' times in runs of their
own are in signoff/pending (loop_bench_time).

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
| `make check`| the sizing tables, the logic build, the pytest cases and `signoff run` on every configuration in signoff/ (the command that .ci/run calls) |

`make dco`, `make tdc`, `make model` and the other bench targets run one bench
at one corner (`CORNER=ss` for another), `make settle` runs the settling run, `make loop-long` runs the whole
transistor loop through the settling after a 1 ns step (34 to 46 minutes a corner), and `make crossings` runs
the block benches at the four crossing corners of crossings/crossings.toml,
outside CI (figures in the document Crossing corners). The logic bench (Icarus
reset test and the closed-loop bench in cocotb around the model) runs as
`signoff sim signoff/pll.toml logic`.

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
| signoff/      | the sign-off configuration, the locked limits and the pending list |
| crossings/    | a configuration of the crossing corners for the block benches, run outside CI |
| doc/          | loop control, loop model, crossing corners, design review, design failures, and the scripts for the results table and plots |

## Status

Every block is on transistors, and the whole loop closes on transistors at the
typical corner through d_cosim. The bias and LDO were rebuilt for matching
(strong-inversion sources, a PMOS-input bandgap amplifier without lift
resistors, a larger LDO pair), and the DCO ring carries its wire and
bottom-plate loads with lvt devices at L 0.3 and 0.35. The dco bench reads each
code settled from the ring's running state, and every block deck drives its
codes through kit cells and loads the DCO with its next stages.

The logic holds the whole controller of doc/control.rst: start-up wait, band
search per N with clk_tile stopped, pull-in, gain trim with both paths frozen,
lock, stored tables, hops and loss of lock. The phase-domain model in
loopmodel/ runs a fixed-point copy of it that matches pll_ctrl code for code
in the logic bench, and takes its block figures from the model bench at each
corner. Bandwidth, peaking, hop settling and jitter (an estimate) are met at
tt, ss and ff. The DCO runs at the old frequency from the reload to the
reference edge of a hop, which moves the divided edge by 5 to 6 TDC codes, so
the logic adds a one-cycle fine offset at that edge, sized from the two N and
the trimmed gain. It carries a drift to each stored entry in the ratio of the
entries' trimmed gains. Every case of the logic bench now passes, with |e| at
most 1 after each hop (signoff sim signoff/pll.toml logic, model and RTL;
Design failures, sections 41, 42 and 44).

Every block bench has run once at the four crossing corners. All rows were
met there except the DCO supply at ff, 125 °C and 1.71 V, where vdco sat at
1.383 V because the bandgap amplifier's input pair ran out of headroom. With
the amplifier's mirror widened, the dco bench reads 1.488 V there (signoff sim
crossings/crossings.toml, bench dco, ff_hot_low, schematic, commit 30cde69),
and the supply bench meets its row at all four crossings on it. The dac and
prescaler benches, and the dco bench at the other three crossings, have not
run again on the wider mirror. At ss and 125 °C the prescaler's lower limit is 9.76 times its leakage equation,
whose row is judged at ff and 125 °C alone.

The loop is judged in CI by the specification's two runs, the settle bench
with the DCO and divider behavioural and the loop bench on transistors from
lock (Table 3), and the whole transistor settling run is `make loop-long`,
which met every loop row at tt, ss and ff (Table 4). model_agreement misses
at ff on the transistor run through the fine DAC's mid-scale carry (Design
failures, note 58). The fine DAC misses fine_dac_mismatch at tt sample 3
through its mid-scale carry; larger units mend it at tt and keep the dco and
supply rows, but take loop_bandwidth_max to 2.59 MHz at ss in the model
(Design failures, note 53), so they are not in the circuit. The logic's
flow, the drawn DCO core, the planted faults and the datasheet are not built
yet. Everything not met or not built stands in signoff/pending with its
reason.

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
the latest whole run, the corner that gave it, the run that made it and
whether it comes from the schematic or the model. A row marked pending stands
in signoff/pending with its reason. No layout is drawn yet, so no figure comes
from an extracted layout.

The latest whole run, of .ci/run on commit 153d441 on a fresh clone with an
empty HOME, took 98 minutes on 8 cores and ended SIGNOFF FAIL on two rows that
were not yet listed, which now stand in signoff/pending: fine_dac_mismatch read
1.075 LSB at tt sample 3 after the bandgap amplifier's mirror was widened,
and model_agreement read 22.1 % at ss, where the model starts from the dco
bench's reading of the preset, 2.31 fine LSB off the loop's own DCO. The
commits after it change documents and the pending list, and two of them move
bench code without changing what it computes (the dac bench's sweep reader and
the reload latency now share the functions of the dco bench and the loop
model), which no whole run has checked yet. Every other row
of Table 2 is met or was listed. The model bench gave hops that settle in
0.05 us at tt, ss and ff, and the logic bench passed every case.

The project's own row dco_supply_mismatch holds the dac bench's settled vdco
within 1.45 to 1.55 V over ten mismatch samples at tt, ss and ff. In the same
run it read 1.4976 to 1.5146 V at tt, 1.5078 to 1.5260 V at ss and 1.4858 to
1.5084 V at ff, where sample 8 gave no value because one band of the search
showed no edge in its window, so the row stays pending. fine_dac_mismatch,
which the configuration judges at tt alone, read 0.22 to 1.075 LSB there.

<!-- results: written by doc/results.py -->
| row | limit | figure | where | run | from | status |
|-----|-------|--------|-------|-----|------|--------|
| band_cover_low | <= 480 MHz | 423.3 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench dco | schematic | met |
| band_cover_high | >= 600 MHz | 695.5 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench dco | schematic | met |
| band_overlap | >= 10 % | 52.84 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench dco | schematic | met |
| dco_supply | >= 1.45 and <= 1.55 V | 1.516 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench dco | schematic | met |
| fine_dac_linearity | <= 0.9 LSB | 0.4616 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench dac | schematic | met |
| fine_dac_mismatch | <= 0.9 LSB | 1.075 | tt sample 3 | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench dac | schematic | missed, pending |
| supply_step | <= 0.2 % | 0.1537 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench supply | schematic | met |
| prescaler_low | <= 300 MHz | 52.93 | ff temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench prescaler | schematic | met |
| prescaler_high | >= 800 MHz | 1181 | ss temp=-40 | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench prescaler | schematic | met |
| prescaler_edge_equation | >= 0.5 and <= 2 | 0.5177 | ss temp=-40 | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench prescaler | schematic | met |
| prescaler_leakage_equation | >= 0.2 and <= 5 | 3.051 | ff temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench prescaler | schematic | met |
| tdc_linearity | <= 0.9 LSB | 0.2646 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench tdc | schematic | met |
| tdc_mismatch | <= 0.9 LSB | 0.4667 | tt sample 10 | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench tdc | schematic | met |
| postdiv_ratio | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench postdiv | schematic | met |
| postdiv_glitch | >= 600 ps | 808.8 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench postdiv | schematic | met |
| loop_bandwidth_min | >= 1.5 MHz | 1.872 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met |
| loop_bandwidth_max | <= 2.5 MHz | 2.282 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met |
| loop_peaking | <= 1.5 dB | 1.176 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met |
| hop_settle | <= 2 us | 0.05 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met |
| hop_settle_stretch | <= 1 us | 0.05 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met on the schematic, stretch |
| jitter | <= 15 ps | 9.846 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met |
| jitter_stretch | <= 12 ps | 8.743 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench model | model | met on the schematic, stretch |
| lock_typical | <= 150 ps | 22.69 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | met |
| lock_corners | <= 150 ps | 22.69 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | met |
| lock_count | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | met |
| lock_correction_sign | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | met |
| model_agreement | <= 20 % | 22.08 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | missed, pending |
| reference_spur | <= -35 dBc | -75.19 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | met |
| power | <= 36 mW | 5.915 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench loop | schematic | met |
| logic_bench | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench logic | RTL and model | met |
| logic_reset | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench logic | RTL and model | met |
| flow_routing | <= 0 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench flow | logic flow | not measured, pending |
| flow_setup | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench flow | logic flow | not measured, pending |
| flow_hold | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 153d441), bench flow | logic flow | not measured, pending |
<!-- end of results -->

The loop bench now starts the whole transistor loop in lock at tt, ss and ff,
from the dco bench's settled preset and running state, and steps the reference
by 1 ns after four cycles in lock. Its runs (signoff sim signoff/pll.toml,
bench loop, schematic, commit a136a78) give the figures of Table 3, each of
which met its row at all three corners. The loop's DCO lay within 0.81 LSB of
600 MHz at the preset before the loop closed, and every reading before the
step and in the judged window had |e| of 1 or less.

In the whole run of .ci/run on commit 153d441, on the counters that take S at
the div edge and the widened bandgap mirror, the same bench gave phase_pp_ps of
22.7, 11.2 and 16.7 ps, no count or sign errors, reference spurs of -75.2,
-72.0 and -70.5 dBc and 5.91, 5.38 and 6.34 mW at tt, ss and ff, and
model_error_pct of 15.7, 22.1 and 11.8 %, so model_agreement missed at ss
(bench loop, schematic).

Table 3 gives the loop bench's figures at each corner.

| figure | tt | ss | ff |
|--------|----|----|----|
| preset error (fine LSB) | 0.81 | 0.03 | 0.21 |
| start offset from the lock point (ps) | -15.0 | -0.6 | 4.6 |
| count_errors | 0 | 0 | 0 |
| sign_errors (judged cycles) | 0 (19) | 0 (14) | 0 (20) |
| phase_pp_ps, last 20 of 75 cycles after the step | 18.6 | 16.2 | 15.7 |
| offset trend over the last 20 cycles (ps) | -15.8 | -2.3 | -7.5 |
| model_error_pct, 40 cycles after the step | 15.5 | 18.2 | 9.4 |
| ref_spur_dbc | -69.7 | -69.8 | -59.9 |
| power_mw | 5.91 | 5.37 | 6.34 |
| bench time (min) | 59.4 | 51.0 | 72.6 |

The bench times exceed the 30 minutes aimed at, which stays in signoff/pending
(loop_bench_time), and the reference phase still comes from one run of the
loop deck (loop_start_tuning).

Table 4 gives each bench's time in the whole run of .ci/run on commit
153d441 on 8 cores, as the span of each run folder. The loop bench's three
corners started 25 minutes into the run, after the block benches had started,
since the locked rows are judged in order, and its ff corner set the end of
the run at 98 minutes, over the 75 aimed at (loop_bench_time).

| bench     | runs | longest run (min)   | sum of runs (min) |
|-----------|------|---------------------|-------------------|
| dco       | 3    | 11.1 (ff)           | 23.3              |
| dac       | 33   | 10.5 (ff sample 10) | 116.6             |
| supply    | 3    | 4.8 (ff)            | 10.0              |
| prescaler | 6    | 13.0 (ss 125 C)     | 63.7              |
| tdc       | 13   | 3.9 (tt sample 4)   | 42.9              |
| postdiv   | 3    | 2.3 (ff)            | 5.2               |
| logic     | 1    | 3.2                 | 3.2               |
| model     | 3    | 12.7 (ff)           | 34.0              |
| loop      | 3    | 70.9 (ff)           | 178.6             |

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
| `make loop` | the whole transistor loop at the typical corner, through `signoff sim` |
| `make check`| the sizing tables, the logic build, the pytest cases and `signoff run` on every configuration in signoff/ (the command that .ci/run calls) |

`make dco`, `make tdc`, `make model` and the other bench targets run one bench
at one corner (`CORNER=ss` for another), and `make crossings` runs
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
| tb/           | behavioural stand-ins, the d_cosim wrapper of pll_ctrl, logic testbenches and the closed-loop bench in cocotb |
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

The whole transistor loop starts in lock at tt, ss and ff from the dco
bench's settled preset and running state, takes a 1 ns reference step and
meets every loop row at the three corners except model_agreement at ss in the
latest whole run (Table 3 and the text after it). Its reference phase still
comes from one short run of the loop deck, and each corner takes 51 to 73
minutes, over the 30 aimed at. The logic's flow, the drawn DCO core, the
planted faults and the datasheet are not built yet. Everything not met or not
built stands in signoff/pending with its reason.

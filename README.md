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

The latest whole run, of .ci/run on commit 36ba945, was stopped during the
loop bench, so its model and loop rows read as errors. Its model bench failed
on a constant that the dco bench had dropped, and its loop deck still ran with
the default solver, whose settling run would have taken the whole CI past its
limit. Both were mended afterwards. The model bench then gave a bandwidth of
1.93 MHz, 1.16 dB of peaking and 9.3 ps of jitter (an estimate), with hops not
settling (signoff sim signoff/pll.toml, bench model, tt, model on schematic
block figures), 2.18 MHz, 1.14 dB and 9.9 ps at ss, and 1.89 MHz, 1.17 dB and
9.2 ps at ff (the same bench at those corners).

The loop bench, with KLU and a relative tolerance of 2e-3 in its deck, held
55.0 ps peak to peak over the last 20 cycles after a start 1 ns from lock,
with a reference spur of -72.0 dBc and 5.92 mW (signoff sim signoff/pll.toml,
bench loop, tt, schematic).

<!-- results: written by doc/results.py -->
| row | limit | figure | where | run | from | status |
|-----|-------|--------|-------|-----|------|--------|
| band_cover_low | <= 480 MHz | 423 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench dco | schematic | met |
| band_cover_high | >= 600 MHz | 692.4 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench dco | schematic | met |
| band_overlap | >= 10 % | 50.35 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench dco | schematic | met |
| dco_supply | >= 1.45 and <= 1.55 V | 1.493 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench dco | schematic | met |
| fine_dac_linearity | <= 0.9 LSB | 0.3737 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench dac | schematic | met |
| fine_dac_mismatch | <= 0.9 LSB | 0.7342 | tt sample 9 | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench dac | schematic | met |
| supply_step | <= 0.2 % | 0.1408 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench supply | schematic | met |
| prescaler_low | <= 300 MHz | 52.93 | ff temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench prescaler | schematic | met |
| prescaler_high | >= 800 MHz | 1181 | ss temp=-40 | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench prescaler | schematic | met |
| prescaler_edge_equation | >= 0.5 and <= 2 | 0.5177 | ss temp=-40 | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench prescaler | schematic | met |
| prescaler_leakage_equation | >= 0.2 and <= 5 | 3.051 | ff temp=125 | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench prescaler | schematic | met |
| tdc_linearity | <= 0.9 LSB | 0.2646 | ff | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench tdc | schematic | met |
| tdc_mismatch | <= 0.9 LSB | 0.4667 | tt sample 10 | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench tdc | schematic | met |
| postdiv_ratio | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench postdiv | schematic | met |
| postdiv_glitch | >= 600 ps | 808.8 | ss | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench postdiv | schematic | met |
| loop_bandwidth_min | >= 1.5 MHz | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | error |
| loop_bandwidth_max | <= 2.5 MHz | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | error |
| loop_peaking | <= 1.5 dB | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | error |
| hop_settle | <= 2 us | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | error, pending |
| hop_settle_stretch | <= 1 us | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | not measured, stretch |
| jitter | <= 15 ps | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | error |
| jitter_stretch | <= 12 ps | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench model | model | not measured, stretch |
| lock_typical | <= 150 ps | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | error |
| lock_corners | <= 150 ps | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | not measured, pending |
| lock_count | <= 0 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | not measured, pending |
| lock_correction_sign | <= 0 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | not measured, pending |
| model_agreement | <= 20 % | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | not measured, pending |
| reference_spur | <= -35 dBc | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | error |
| power | <= 36 mW | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench loop | schematic | error |
| logic_bench | <= 0 | 3 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench logic | RTL and model | missed, pending |
| logic_reset | <= 0 | 0 | tt | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench logic | RTL and model | met |
| flow_routing | <= 0 | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench flow | logic flow | not measured, pending |
| flow_setup | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench flow | logic flow | not measured, pending |
| flow_hold | >= 0 ns | not measured |  | signoff run signoff/pll.toml (whole run of .ci/run on commit 36ba945, stopped during the loop bench), bench flow | logic flow | not measured, pending |
<!-- end of results -->

Table 3 gives each bench's time in that run on 8 cores, as the span of its
run folders, and for the model and loop benches the times of their runs
after the mending (signoff sim, tt). The block benches and the model bench
run before the loop bench, because the locked rows are judged in order.

| bench     | runs | longest run (min) | sum of runs (min) |
|-----------|------|-------------------|-------------------|
| dco       | 3    | 15.7 (ff)         | 38.0              |
| dac       | 33   | 5.6               | 126.1             |
| supply    | 3    | 4.9 (ff)          | 12.5              |
| prescaler | 6    | 19.3 (ss 125 C)   | 89.8              |
| tdc       | 13   | 5.9               | 65.0              |
| postdiv   | 3    | 3.1 (ff)          | 9.2               |
| logic     | 1    | 4.2               | 4.2               |
| model     | 1    | 11.6 (tt, signoff sim) | 11.6         |
| loop      | 1    | 35.1 (tt, signoff sim) | 35.1        |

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
at one corner (`CORNER=ss` for another), `make loop-behavioural` closes the
loop on the behavioural stand-ins of tb/behavioural, and `make crossings` runs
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
corner. Bandwidth, peaking and jitter (an estimate) are met at tt, ss and ff.
Hops do not settle, because the counters take a new S a whole count before
the band changes, and the same cause fails three cases of the logic bench.

Every block bench has run once at the four crossing corners, and all rows are
met there. At ff, 125 °C and 1.71 V vdco first sat at 1.383 V because the
bandgap amplifier's input pair ran out of headroom. With a wider mirror in the
amplifier it reads 1.488 V (signoff sim crossings/crossings.toml, bench dco,
ff_hot_low, schematic, commit 30cde69). At ss and 125 °C the prescaler's lower
limit is 9.76 times its leakage equation, whose row is judged at ff and
125 °C alone.

The closed transistor loop runs at tt alone and still sets its start from
short runs of the loop itself. A bench version started in lock, with the
checks of clockgen/loopcheck.py, did not yet lock in its first runs at ss and
ff. The logic's flow, the drawn DCO core, the planted faults and the datasheet
are not built yet. Everything not met or not built stands in signoff/pending
with its reason.

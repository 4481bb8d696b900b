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

<!-- results: written by doc/results.py -->
<!-- end of results -->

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

`make dco`, `make tdc` and the other bench targets run one bench at one corner
(`CORNER=ss` for another), and `make loop-behavioural` closes the loop on the
behavioural stand-ins of tb/behavioural.

## Repository

The project is laid out as follows.

| folder        | contents |
|---------------|----------|
| circuits/     | the six leaf cells (bias, ldo, dco_core, counters, tdc, postdiv), their parts, and pll_top.sp, which joins them |
| rtl/          | pll_ctrl.sv, the loop logic on the reference clock |
| benches/      | one ngspice deck and one Python driver for each bench of signoff/pll.toml |
| clockgen/     | ngspice runner and the measurements that the benches share |
| sizing/       | gm/ID and delay tables from ngspice sweeps on the kit (`make tables`) |
| tb/           | behavioural stand-ins, the d_cosim wrapper of pll_ctrl and logic testbenches |
| tests/        | pytest cases with known answers; inputs in tests/cases/ |
| signoff/      | the sign-off configuration, the locked limits and the pending list |
| doc/          | design review, design failures, and the scripts for the results table and plots |

## Status

This is the first cut. Every block is on transistors, and the whole loop
closes on transistors at the typical corner through d_cosim. That run takes
over 40 minutes on one core, so the closed loop runs at tt alone for now. The phase-domain model, the start-up
sequencer with band search and gain trim, the logic's self-checking bench and
flow, the drawn DCO core and the planted faults are not built yet, and stand
in signoff/pending with the rows that they will serve.

Tile clock generator datasheet
==============================

1. Description
--------------

The tile clock generator is an integer-N all-digital PLL on SKY130 that gives
one compute tile its clock, 120 to 600 MHz, from a shared 40 MHz reference. A
12-stage delay-line TDC with a phase-frequency sign detector compares the
reference with the divided DCO clock. The logic, pll_ctrl, runs on the
reference clock and filters the phase error with a digital PI filter and a
first-order sigma-delta modulator on its fractional bits. It steers a
three-stage current-starved ring DCO through a 5-bit switched-capacitor band
bank and an 8-bit binary-weighted current-steering fine DAC. An LDO with a
PMOS pass device holds the DCO at 1.5 V from the 1.8 V supply, and a bandgap
bias cell feeds the LDO and the DCO.

The feedback divider starts with a hybrid /4/5 prescaler, a ring of five
dynamic stages whose headers and footers are switched by the DCO clock. A
modulus switch bypasses one stage for /4, and a series NMOS in the third stage
limits its leakage. TSPC P and S counters follow, so that N = 4P + S with
P = 3 and S = 0 to 3. A glitch-free /1, /2, /4 post-divider drives the tile.
The loop bandwidth is set to 2 MHz, a twentieth of the reference, by a gain
trim at each N.

The IP consists of six analog cells (bias, ldo, dco_core, counters, tdc and
postdiv), which the analog top level pll_top joins, and of the synthesisable
SystemVerilog logic pll_ctrl. The DCO ring, band bank, fine DAC, level
shifter and prescaler form the one cell dco_core, which is the cell to be
drawn. The blocks and their connections are shown below.

::

                                      vdd 1.8 V
                                          |
         +--------+  vref, iref_ldo   +-------+  vdco 1.5 V
         |  bias  |------------------>|  ldo  |---------------------+
         +--------+                   +-------+                     |
             |                                                      v
             |  iref_dco                                 +---------------------+
             +------------------------------------------>|      dco_core       |  dco
                          band[4:0], fine[7:0]     +---->| ring, band bank,    |----+----> postdiv ----> clk_tile
                                                   |     | fine DAC, level     |    |      /1 /2 /4
       ref 40 MHz ---+----------------+            |     | shifter, prescaler  |<---+        ^
                     |                v            |     +---------------------+ psc_in      |
                     |        +--------------+     |         | psc_out     ^ mod             | sel[1:0]
       cfg bus <-----|------->|   pll_ctrl   |-----+---------|-------------|-----------------+
       rst_n --------|------->|   (logic)    |  s[1:0]   +---v-------------+---+
       locked <------|--------|              |---------->|  counters (TSPC)  |
                     |        +--------------+           |  P = 3, S = 0..3  |
                     |          ^        ^               +-------------------+
                     |          | div8   | q[11:0], lead    |  div     | div8
                     |          |     +--+----+             |          |
                     +----------|---->|  tdc  |<------------+          |
                                |     +-------+                        |
                                +--------------------------------------+

The DCO runs only at N times the reference. Table 1 gives the frequency plan.

.. list-table:: Table 1. Frequency plan
   :header-rows: 1

   * - S
     - N
     - DCO (MHz)
     - tile /1 (MHz)
     - tile /2 (MHz)
     - tile /4 (MHz)
   * - 0
     - 12
     - 480
     - 480
     - 240
     - 120
   * - 1
     - 13
     - 520
     - 520
     - 260
     - 130
   * - 2
     - 14
     - 560
     - 560
     - 280
     - 140
   * - 3
     - 15
     - 600
     - 600
     - 300
     - 150

1.1 Operation
~~~~~~~~~~~~~

After reset the analog blocks are off and clk_tile is stopped. A write of
CTRL with enable and calibrate set raises en_analog and starts calibration.
The sequencer waits 4096 reference cycles (102 us) for bias, LDO and the
mirror gate of the DCO to settle. It then runs, for N = 12, 13, 14 and 15 in turn,
a band search with the loop open (12481 cycles, 312 us), a pull-in, the gain
trim and a lock step, and stores the locked band and integrator value of each
N in TABLE0 to TABLE3. Lock is declared after 64 consecutive readings with
an error of at most 2 TDC codes. After each lock the loop stays closed for
512 or 1024 cycles more with the band alternating to a neighbour, which
measures the band step of that pair in fine codes (STEP0 to STEP3). clk_tile stays stopped through the
glitch-free stop code of the post-divider until the first lock after calibration
at the N that FREQ selects, and while FREQ holds its reset value, whose sel
is the stop code (the document Loop control, section 4).

The power manager of the tile changes the rate by writing FREQ. In
calibrated mode the write is held as pending and applied as a hop once the
loop is locked. A hop writes the new S at one reference edge and loads the
stored band and integrator value of the new N at the next, with a one-cycle
fine offset that cancels the phase step left by the reload of the counters.
The post-divider ratio is raised before N goes up and lowered only after
lock, so the tile runs at most at the higher of its old and new rates (the
document Loop control, section 6).

The locked loop follows the DCO's temperature drift with the fine code and
across bands. When the integrator passes 32 or 223 codes the band is handed
over to its neighbour over 256 cycles, with the band alternating every cycle
while the step is measured again, and clk_tile runs on. The stored entries of
the other N follow the drift, scaled by their N and by a band slope, as a
higher band drifts further, and step their bands with the measured steps, or
with the step of a measured pair that carries into the same bit of the band
bank, each moved with the drift since calibration, so that a hop loads an
entry in the band that now holds its frequency.

Loss of lock is declared after 32 consecutive saturated readings, when the
integrator comes within 8 codes of a rail, or when a pull-in, trim or relock
has not locked within 2048 cycles. The sequencer then stops clk_tile and
searches the band of the current N again. A loss is a fault and not the
response to a drift, which the band handover follows. A hop whose carried
entry lies too far from the DCO's code for its relock loses lock in the same
way and searches. A second loss at the same N before
lock, a failed search or a failed trim sets calibration failed in STATUS, and
the DCO is parked at band 0 and fine 0 with clk_tile stopped.

2. Pins
-------

The pins of the IP are vdd, vss, ref, rst_n, the register bus, locked and
clk_tile. The ports of the analog top level pll_top are listed in Table 2.
Buses are written bit by bit in the netlist, most significant bit first.
Every port other than vdd, vss, ref, rst_n and clk_tile connects to
pll_ctrl, and ref and rst_n also reach pll_ctrl as ref_clk and rst_n.

.. list-table:: Table 2. Ports of pll_top
   :header-rows: 1

   * - port
     - direction
     - domain
     - description
   * - vdd
     - supply
     - 
     - 1.8 V supply of every cell and input of the LDO
   * - vss
     - supply
     - 
     - ground
   * - ref
     - input
     - reference clock
     - 40 MHz reference, sampling clock of the TDC
   * - en
     - input
     - ref_clk
     - enable of bias, LDO and DCO ring, driven by en_analog. Low pulls vdco
       to vss.
   * - rst_n
     - input
     - asynchronous
     - active-low reset of the counters and post-divider. While it is low
       the prescaler divides by 4 and the post-divider holds its stop code.
   * - band[4:0]
     - input
     - ref_clk
     - band bank code, frequency rising with the code
   * - fine[7:0]
     - input
     - ref_clk
     - fine DAC code, frequency rising with the code
   * - s[1:0]
     - input
     - ref_clk
     - S of N = 12 + S, taken by the counters at their reload
   * - sel[1:0]
     - input
     - ref_clk
     - post-divider select, 00 for /1, 01 for /2, 10 for /4 and 11 to stop
       clk_tile
   * - clear
     - input
     - ref_clk, falling edge
     - active-high clear of the TDC's sign detector, driven by tdc_clear
   * - q[11:0]
     - output
     - ref_clk
     - thermometer code of the TDC, sampled at the rising edge of ref
   * - lead
     - output
     - ref_clk
     - sign detector output, high when the divided edge leads the reference
   * - div8
     - output
     - asynchronous
     - divided clock over 8, 5 MHz in lock, counted by the band search
   * - clk_tile
     - output
     - DCO clock
     - tile clock, 120 to 600 MHz, from the driver of the post-divider

The ports of pll_ctrl are listed in Table 3. Every registered output of the
logic changes on the rising edge of ref_clk except tdc_clear, which changes
on the falling edge. The benches place the logic on a separate supply, so the
power of Table 8 excludes it.

.. list-table:: Table 3. Ports of pll_ctrl
   :header-rows: 1

   * - port
     - direction
     - domain
     - description
   * - ref_clk
     - input
     - reference clock
     - 40 MHz reference, the same clock as ref
   * - rst_n
     - input
     - asynchronous
     - active-low reset, which returns every output and register to its
       reset value
   * - tdc_q[11:0]
     - input
     - ref_clk, falling edge
     - TDC code from q, captured on the falling edge, which gives the loop
       one cycle of latency
   * - tdc_lead
     - input
     - ref_clk, falling edge
     - sign detector output from lead, captured with tdc_q
   * - div8
     - input
     - asynchronous
     - div8 of the counters, through a synchroniser
   * - cfg_addr[3:0]
     - input
     - ref_clk
     - register address
   * - cfg_wdata[15:0]
     - input
     - ref_clk
     - write data
   * - cfg_we
     - input
     - ref_clk
     - write enable, the register is written at the rising edge
   * - cfg_rdata[15:0]
     - output
     - ref_clk
     - read data of the addressed register, combinational from cfg_addr
   * - band[4:0]
     - output
     - ref_clk
     - to band[4:0] of pll_top
   * - fine[7:0]
     - output
     - ref_clk
     - to fine[7:0] of pll_top
   * - s[1:0]
     - output
     - ref_clk
     - to s[1:0] of pll_top
   * - sel[1:0]
     - output
     - ref_clk
     - to sel[1:0] of pll_top
   * - en_analog
     - output
     - ref_clk
     - to en of pll_top, high while CTRL enable is set
   * - locked
     - output
     - ref_clk
     - high while the loop is declared locked
   * - vtrim[3:0]
     - output
     - ref_clk
     - value of VTRIM. The LDO has no trim input, so vtrim is not connected
       in pll_top.
   * - tdc_clear
     - output
     - ref_clk, falling edge
     - to clear of pll_top, high in reset and for one cycle when the loop
       closes after reset, a band search or an entry to direct mode

The clear of the sign detector must end within about 0.5 ns of the
reference's falling edge, so that a divided edge 12 ns early is still read
with the right sign (the document Loop control, section 2).

3. Register map
---------------

Every register is 16 bits wide, and bits not listed read as zero. Addresses
11 to 15 read as zero and ignore writes. The registers are listed in Table 4.

.. list-table:: Table 4. Registers
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
     - access
   * - 0
     - CTRL
     - 0 enable, 1 calibrate, 2 open loop, 3 gain override
     - 0x0000
     - read and write
   * - 1
     - FREQ
     - 1:0 S, 3:2 sel. A read gives the applied value, not the pending one.
     - 0x000F
     - read and write
   * - 2
     - STATUS
     - 0 locked, 1 lost lock, 2 hop pending, 3 calibration done,
       4 calibration failed, 5 a table entry stale, 11:8 state (Table 5)
     - 0x0000
     - read only
   * - 3
     - PRESET
     - 12:8 band, 7:0 fine, used in off, open loop and direct mode
     - 0x1080 (band 16, fine 128)
     - read and write
   * - 4
     - GAIN
     - 12:0 Kp in units of 2^-10, 13 Ki = Kp/64 under gain override (else
       Kp/32). A read gives the Kp in use in 12:0, bit 13 as written and the
       gear in 14.
     - 0x02B8 (Kp 696)
     - read and write
   * - 5 to 8
     - TABLE0 to TABLE3
     - 15:11 band, 10:0 integrator in 8.3 bits, for N = 12 to 15
     - 0x0000
     - read only
   * - 9
     - VTRIM
     - 3:0 vtrim. A write in calibrated mode restarts calibration from the
       wait.
     - 0x0008
     - read and write
   * - 10
     - TRIM
     - 15:0 sum S of the last gain trim, two's complement
     - 0x0000
     - read only
   * - 11 to 14
     - STEP0 to STEP3
     - 10:0 band step of N = 12 to 15 towards mid code, in fine codes with
       3 fractional bits, 0 where none was measured
     - 0x0000
     - read only

CTRL selects the mode. With enable clear the IP is off. With enable and open
loop set, band and fine follow PRESET. With enable set and open loop and
calibrate clear (direct mode), the loop closes from PRESET without wait,
search or trim. With enable and calibrate set and open loop clear, the
calibrated mode of section 1.1 runs. A CTRL write clears lost lock,
calibration done and calibration failed and returns Kp to its default. With
gain override set, Kp and Ki come from GAIN and the trim is skipped. Table 5
gives the state codes that STATUS bits 11:8 read.

.. list-table:: Table 5. States
   :header-rows: 1

   * - code
     - state
   * - 0
     - off
   * - 1
     - open loop
   * - 2
     - direct
   * - 3
     - wait
   * - 4
     - band search
   * - 5
     - pull-in
   * - 6
     - gain trim
   * - 7
     - lock step after the trim
   * - 8
     - hop, for one cycle
   * - 9
     - relock after a hop
   * - 10
     - locked
   * - 11
     - calibration failed, DCO parked
   * - 12
     - band step measurement after a lock

4. Operating conditions
-----------------------

The specification sets the operating conditions given in Table 6.

.. list-table:: Table 6. Operating conditions
   :header-rows: 1

   * - parameter
     - condition
   * - supply vdd
     - 1.8 V, plus or minus 5 % (1.71 to 1.89 V)
   * - temperature
     - -40 to 125 °C
   * - reference
     - 40 MHz
   * - DCO frequency
     - 480, 520, 560 and 600 MHz (N = 12 to 15)
   * - tile clock
     - 120 to 600 MHz
   * - DCO supply vdco
     - 1.5 V from the internal LDO, not a pin
   * - supply step at a fixed code
     - vdd from 1.80 to 1.75 V with 10 ns edges

The temperature may change after calibration. In lock, clk_tile keeps
running over the whole range, -40 to 125 °C, whatever the temperature of the
calibration, as the loop hands its band over to the next as the DCO drifts.
On the drawn cell's band table at each corner (the dco bench, dco_core
extracted) with each band moved by its own drift, a hop after such a change
settles within 0.1 % in 2 us, with clk_tile running, for a change from 27 °C
to -40, 85 or 125 °C at tt, from 125 to -40 °C at ss and from -40 to 40 or
125 °C at ff; the slowest, to N = 12 after 125 to -40 °C at ss, settles in
1.32 us. An entry that crosses a band pair whose step calibration did not
measure takes the step of a measured pair that carries into the same bit of
the band bank, which on the drawn cell differs from bit to bit by up to half
again; that is an estimate from another pair, not the crossed pair's own.
The carry's band slope fits the band drift of this DCO's runs at tt, ss and
ff, and was chosen on cases with the same drift runs; a DCO whose bands drift
otherwise, as mismatch may make them, was not run. After the change at ss
to -40 °C two cycles of the hop to 13 and one of the hop to 14 ran up to
0.81 % above the target rate, and at ff to 125 °C two cycles over the drift
ran up to 1.07 % above it. All
these figures come from the logic bench around the model (tb/cocotb/run.py on
the sources of commit cc1748e; the document Loop control, section 9,
Table 10).

Every row of the specification is judged at the three corners of Table 7.
The prescaler rows are judged at -40 and 125 °C with the process and supply
of each corner, the leakage-equation row at 125 °C alone. The supply step
runs with the process and temperature of each corner. The DAC and TDC
mismatch rows take ten samples at tt, and the project row for vdco over
mismatch takes ten at each corner.

.. list-table:: Table 7. Corners
   :header-rows: 1

   * - corner
     - MOS
     - vdd (V)
     - temperature (°C)
     - resistors
     - capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
     - nominal
   * - ss
     - ss
     - 1.71
     - 125
     - high
     - high
   * - ff
     - ff
     - 1.89
     - -40
     - low
     - low

The block benches have also run once at four crossing corners, which pair
slow and cold, fast and hot at low supply, and the passives against the
transistors, some of them on an earlier form of the bias cell (the document
Crossing corners, sections 1 and 3).

5. Electrical characteristics
-----------------------------

Table 8 holds each row of the specification with the worst figure of one
signoff run, signoff run signoff/pll.toml in the whole run of .ci/run on
commit 23eb877, which ended SIGNOFF OPEN. Table 8 is written by
doc/results.py from that run's files. Every bench that holds the DCO core
simulates the drawn cell, extracted with its wiring capacitance, and the
other cells from their schematics. Jitter figures are estimates from
simulated sensitivities and device noise.

.. results: written by doc/results.py

.. list-table:: Table 8. Results
   :header-rows: 1

   * - row
     - parameter
     - limit
     - figure
     - corner
     - run
     - source
     - status
   * - lock_typical
     - peak-to-peak divider-to-reference edge offset over the cycles in lock before the phase step, in the transistor run started in lock
     - <= 150 ps
     - 16.1
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - lock_corners
     - peak-to-peak divider-to-reference edge offset over the cycles in lock before the phase step, in the transistor run started in lock
     - <= 150 ps
     - 22.61
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - lock_settling
     - peak-to-peak edge offset over the last 20 cycles of the settling run from a 1 ns phase error, with the oscillator and dividers behavioural and fitted at the corner
     - <= 150 ps
     - 37
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench settle
     - settling run: TDC schematic, DCO and divider behavioural
     - met
   * - lock_count
     - divider cycles that do not count N in the transistor run started in lock
     - <= 0
     - 0
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - lock_correction_sign
     - reference cycles of the transistor run started in lock whose fine-code correction has the wrong sign
     - <= 0
     - 0
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - model_agreement
     - largest difference of model and transistor phase-step responses over the cycles after the step of the transistor run, in % of the step
     - <= 20 %
     - 9.664
     - ff
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - reference_spur
     - reference spur of the locked DCO output at 600 MHz
     - <= -35 dBc
     - -77.34
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - power
     - supply power at 600 MHz, logic excluded
     - <= 36 mW
     - 6.044
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench loop
     - transistor run, dco_core extracted, other cells schematic
     - met
   * - loop_bandwidth_min
     - closed-loop -3 dB bandwidth after gain trim
     - >= 1.5 MHz
     - 1.948
     - ff
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met
   * - loop_bandwidth_max
     - closed-loop -3 dB bandwidth after gain trim
     - <= 2.5 MHz
     - 1.952
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met
   * - loop_peaking
     - closed-loop peaking after gain trim
     - <= 1.5 dB
     - 1.153
     - ff
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met
   * - hop_settle
     - hop N=12 to 15 and back from stored bands, to within 0.1% of target
     - <= 2 us
     - 0.5
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met
   * - hop_settle_stretch
     - hop settling, stretch goal
     - <= 1 us
     - 0.5
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met on the schematic, stretch
   * - jitter
     - integrated rms jitter 10 kHz-20 MHz at 600 MHz (estimate from sensitivities and device noise)
     - <= 15 ps
     - 12.23
     - ff
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met
   * - jitter_stretch
     - integrated jitter at typical, stretch goal
     - <= 12 ps
     - 11.52
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench model
     - model
     - met on the schematic, stretch
   * - band_cover_low
     - lowest frequency of the band-covered interval around 540 MHz
     - <= 480 MHz
     - 416.5
     - ff
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco
     - dco_core extracted, other cells schematic
     - met
   * - band_cover_high
     - highest frequency of the band-covered interval around 540 MHz
     - >= 600 MHz
     - 703.6
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco
     - dco_core extracted, other cells schematic
     - met
   * - band_overlap
     - least overlap of adjacent band codes reaching 480-600 MHz, in % of the narrower band's width
     - >= 10 %
     - 44.34
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco
     - dco_core extracted, other cells schematic
     - met
   * - dco_supply
     - LDO output feeding the running DCO
     - >= 1.45 and <= 1.55 V
     - 1.516
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dco
     - dco_core extracted, other cells schematic
     - met
   * - fine_dac_linearity
     - largest fine DAC step error; below 1 LSB the DAC is monotonic
     - <= 0.9 LSB
     - 0.8781
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dac
     - dco_core extracted, other cells schematic
     - met
   * - fine_dac_mismatch
     - fine DAC step error over mismatch samples
     - <= 0.9 LSB
     - 0.5557
     - tt sample 2
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench dac
     - dco_core extracted, other cells schematic
     - met
   * - supply_step
     - peak DCO frequency shift at a fixed code, supply stepped 1.80 to 1.75 V with 10 ns edges
     - <= 0.2 %
     - 0.1332
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench supply
     - dco_core extracted, other cells schematic
     - met
   * - prescaler_low
     - lowest input frequency at which both moduli divide correctly
     - <= 300 MHz
     - 18.63
     - ff temp=125
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler
     - dco_core extracted, other cells schematic
     - met
   * - prescaler_high
     - highest input frequency at which both moduli divide correctly
     - >= 800 MHz
     - 993.5
     - ss temp=-40
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler
     - dco_core extracted, other cells schematic
     - met
   * - prescaler_edge_equation
     - simulated upper limit over the edge-time equation's
     - >= 0.5 and <= 2
     - 0.6595
     - ss temp=125
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler
     - dco_core extracted, other cells schematic
     - met
   * - prescaler_leakage_equation
     - simulated lower limit over the leakage equation's
     - >= 0.2 and <= 5
     - not measured
     -
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench prescaler
     - schematic
     - not measured, pending
   * - tdc_linearity
     - largest TDC code width error; below 1 LSB no code is missing
     - <= 0.9 LSB
     - 0.2646
     - ff
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench tdc
     - schematic
     - met
   * - tdc_mismatch
     - TDC code width error over mismatch samples
     - <= 0.9 LSB
     - 0.4667
     - tt sample 3
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench tdc
     - schematic
     - met
   * - postdiv_ratio
     - output edges that differ from the selected ratio 1, 2 or 4
     - <= 0
     - 0
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench postdiv
     - schematic
     - met
   * - postdiv_glitch
     - shortest high or low phase of the tile clock through every ratio change at 600 MHz
     - >= 600 ps
     - 808.8
     - ss
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench postdiv
     - schematic
     - met
   * - logic_bench
     - failed checks of the self-checking logic bench
     - <= 0
     - 0
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench logic
     - RTL and model
     - met
   * - logic_reset
     - outputs unknown after reset
     - <= 0
     - 0
     - tt
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench logic
     - RTL and model
     - met
   * - flow_routing
     - routing violations of the logic after the stock flow
     - <= 0
     - not measured
     -
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench flow
     - logic flow
     - not measured, pending
   * - flow_setup
     - worst setup slack at the slow and fast corners with a 5% derate
     - >= 0 ns
     - not measured
     -
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench flow
     - logic flow
     - not measured, pending
   * - flow_hold
     - worst hold slack at the slow and fast corners with a 5% derate
     - >= 0 ns
     - not measured
     -
     - signoff run signoff/pll.toml (whole run of .ci/run on commit 0953c83), bench flow
     - logic flow
     - not measured, pending

.. end of results

Two project rows, given in Table 9, come from the same run. Their limits
are set by the project, not by the specification.

.. list-table:: Table 9. Project rows
   :header-rows: 1

   * - row
     - parameter
     - limit
     - figure
     - run
     - source
     - status
   * - dco_supply_mismatch
     - vdco feeding the running DCO over ten mismatch samples at tt, ss and ff
     - 1.45 to 1.55 V
     - 1.485 to 1.520 V
     - 34c9bb1, bench vdco
     - schematic
     - met
   * - dco_hop_response
     - largest DCO deviation from 300 ns to 1.1 us after a hop's code change
     - at most 0.05 %
     - 0.043, 0.048 and 0.042 % at tt, ss and ff
     - 34c9bb1, bench model
     - schematic
     - met

The gain trim at each N sets the loop gain a within 0.183 to 0.190 of its
target 0.19 on the three corners' block figures, so the bandwidth lies within
1.91 to 2.02 MHz and the peaking at 1.16 dB or less (bench model, tt, ss and
ff, model on schematic block figures, whole run of commit 34c9bb1). The former trim took the bandwidth at
ss to 2.757 MHz (the document Design failures, note 70).

prescaler_leakage_equation has no figure at ss and 125 °C. On the extracted
cell the prescaler still divides at the bench's 1 MHz floor there, where the
leakage equation gives 0.317 MHz, so the ratio lies below 3.16, but the
row's lower end is not resolved. tt and ff read 1.93 and 1.52. On the
schematic the ratio was 9.76 at ss (the document Prescaler, section 4).

The hop from N = 12 to 15 in the whole transistor loop at tt (rows
hop_transistor_cycles and hop_transistor_error of the project) does not
settle within the run with the logic's hop offset. Refits of the offset to
the extracted cell settled it in 5 cycles at tt but failed the logic bench,
so the rows stay open (the document Design failures, note 73). That run
is outside CI for time (make hop-loop).

The three rows of the logic flow have no figure, because the OpenROAD flow
script of the logic is not built. Three of the four planted faults are not
built either. The jitter estimate takes the divider jitter (0.3 ps) and the
reference's phase-noise floor (-150 dBc/Hz) as assumptions, not
measurements.

6. Plots
--------

The plots below were drawn by doc/plots.py from the runs of the whole run of
.ci/run on commit fb114c7, in which every bench simulates the drawn DCO core
extracted with its wiring capacitance and the other cells from their
schematics.

Figure 1 shows the band tuning curves at fine codes 0 and 255 at tt, ss and
ff, and band 16 at mid code (bench dco, extracted). The interval that the
bands cover at each corner is given in Table 10.

.. figure:: plots/tuning.png

   Figure 1. Band tuning curves at tt, ss and ff, extracted, whole run of
   commit fb114c7

Figure 2 shows both lock runs at tt from the same run. The upper plot is the
transistor run in lock with the reference step of 16 TDC steps, beside the
model started from the state of the run. The lower plot is the settling run
from a 1 ns phase error, with the DCO and divider behavioural and fitted to
the extracted cell's dco bench, and the TDC on transistors. The grey steps
are the fine code.

.. figure:: plots/lock_transient.png

   Figure 2. Transistor run and settling run at tt, whole run of commit
   fb114c7, DCO core extracted

Figure 3 shows the phase noise at 600 MHz by source, an estimate from the
impulse sensitivity function and the .noise runs of the model bench at tt,
run through the model as the bench runs it (bench model, tt, model on block
figures of the extracted DCO core). The jitter row reads 11.5 ps rms at tt
in the same run (an estimate). TDC and DAC quantisation are drawn for
reference and are not in the estimate.

.. figure:: plots/phase_noise.png

   Figure 3. Phase noise by source at 600 MHz and tt, estimate, whole run of
   commit fb114c7

7. Drawn cell
-------------

The DCO core and the prescaler are drawn as the one cell dco_core by
layout/dco_core.py, checked by Magic for DRC and extraction and by netgen for
LVS. Every bench of the IP simulates Magic's netlist of the cell with its
wiring capacitance, its parallel fingers merged into one device each. The
schematic holds no wire estimates inside the cell.

7.1 Tuning range, extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 10 sets the band-covered interval and the least band overlap of the
extracted cell beside those of its schematic at each corner, with the factor
by which the extraction moves each end of the interval. Both come from the dco
bench, the schematic figures from a run with signoff's --schematic option.
The schematic carries no wire inside the cell, so the factors give the
drawn wiring's whole effect.

.. range: written by doc/results.py

Extracted: signoff run signoff/pll.toml (whole run of .ci/run on commit fb114c7). Schematic: signoff sim signoff/pll.toml dco --schematic --samples 0 on commit fb0a748, whose ff run did not end within its 60 minutes beside other runs.

.. list-table:: Table 10. DCO range, schematic and extracted
   :header-rows: 1

   * - corner
     - interval, schematic (MHz)
     - interval, extracted (MHz)
     - factor, low and high end
     - least overlap, schematic (%)
     - least overlap, extracted (%)
   * - tt
     - 348.0 to 1020.2
     - 322.8 to 894.3
     - 0.927 and 0.877
     - 61.5
     - 50.7
   * - ss
     - 264.4 to 791.5
     - 248.2 to 703.6
     - 0.938 and 0.889
     - 54.7
     - 44.3
   * - ff
     - not measured
     - 416.5 to 1115.8
     -
     - not measured
     - 59.8

.. end of range

7.2 Layout
~~~~~~~~~~

Figure 4 shows the drawn dco_core, 464.7 by 291.6 um, drawn from the GDS of
layout/dco_core.py by layout/plot.py. The mirror with its MOS filter
capacitor under the MIM stands at the left. The ring and band bank stand in
a guard ring right of it, as three slices side by side, one for each ring
node, with the fine DAC's array of 255 units and its dummies above them. The
level shifter and the prescaler stand right of the ring bank, the prescaler
beside the level shifter's output. The cell passes DRC in Magic's full rules
and the kit's KLayout deck, LVS and extraction, and its core bench divides
without a miscount in both moduli at 300 and 800 MHz at tt, ss and ff, -40
and 125 °C (signoff run signoff/dco_core.toml on a clone of commit fb0a748,
extracted).

.. figure:: plots/dco_core_layout.png

   Figure 4. Layout of dco_core

7.3 DCO supply through a hop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figure 5 shows vdco through a hop from N = 12 to 15 in the whole transistor
loop at tt, started in lock, with the LDO feeding the extracted cell (bench
hop, whole run of commit fb114c7). vdco dipped 12.9 mV at the band change
and was back within 1 mV of its level before the hop in 261 ns. The hop
itself did not settle within the run (hop_e_max 6), which the document
Design failures, note 73, records with its attempts.

.. figure:: plots/dvfs_vdco.png

   Figure 5. vdco through a hop from N = 12 to 15 at tt, extracted, whole
   run of commit fb114c7

7.4 Area
~~~~~~~~

The drawn cell covers 1.3549e5 um2 (signoff's dco_core.area_um2, signoff run
signoff/dco_core.toml on a clone of commit fb0a748). The area of the logic
awaits its flow, which is not built. For the other five analog cells,
Table 12 gives an estimate from their device areas, the sum of W x L over
every transistor, MIM capacitor, poly resistor and PNP emitter in their
schematics, times the multiplier of each device, with a MIM
capacitor placed over a MOS capacitor counted once. It counts no diffusion
beyond the gate, well spacing or wiring, so the drawn area will be larger,
most of all for the counters, TDC and post-divider, whose devices are near
the least size.

.. list-table:: Table 12. Device area of the cells outside the drawn cell (estimate, um2)
   :header-rows: 1

   * - cell
     - MOS gates
     - MIM
     - poly resistors
     - PNP emitters
     - total
   * - bias
     - 20 179
     - 0
     - 1 372
     - 289
     - 21 840
   * - ldo
     - 33 096
     - 2 500
     - 648
     - 0
     - 36 244
   * - counters
     - 23
     - 0
     - 0
     - 0
     - 23
   * - tdc
     - 112
     - 0
     - 0
     - 0
     - 112
   * - postdiv
     - 27
     - 0
     - 0
     - 0
     - 27
   * - total
     - 53 437
     - 2 500
     - 2 020
     - 289
     - 58 246

The output decoupling of the LDO (30 000 um2 of MOS capacitor under
30 000 um2 of MIM) and the filter and compensation capacitors of the bias
cell (9 400 um2 of PMOS gate) take most of the estimate.

Loop control
============

pll_ctrl runs on the 40 MHz reference clock. It starts the analog blocks,
finds a band for each feedback ratio, trims the loop gain, closes the loop,
watches the lock and applies frequency changes as hops between stored bands.
The phase-domain model in loopmodel/ runs the same sequence with the same
fixed-point arithmetic, so that the two agree code for code.

1. Modes
--------

CTRL selects one of four modes, as Table 1 shows. Reset clears CTRL.

.. list-table:: Table 1. Modes
   :header-rows: 1

   * - enable
     - open loop
     - calibrate
     - mode
   * - 0
     - x
     - x
     - off: en_analog low, band and fine from PRESET, clk_tile stopped
   * - 1
     - 1
     - x
     - open loop: band and fine from PRESET every cycle
   * - 1
     - 0
     - 0
     - direct: the loop closes at once from PRESET, with no wait, search or trim
   * - 1
     - 0
     - 1
     - calibrated: wait, search, pull-in, trim and lock at every N, then hops

Open loop and direct mode serve test and the transistor runs. In these two
modes a FREQ write takes effect at the next reference edge. In calibrated mode
it is held as pending (section 6).

2. Phase error
--------------

tdc_q and tdc_lead are captured on the falling edge of ref_clk. The signed
error is e = ones(q) - 6. A code of 0 or 12 is saturated, and then e = +6 when
lead is high (the divided edge leads) and -6 otherwise. A positive e slows
the DCO.

3. Filter and sigma-delta
-------------------------

The proportional gain Kp carries 10 fractional bits (13 bits, reset 696). The
integrator carries 8 integer and 16 fractional bits and saturates at 0 and
255 + (1 - 2^-16). Ki is Kp shifted right by 5 or 6 (GAIN bit 13), or by 2
while the gear is on. With e_p = 2e on a saturated reading and e_p = e
otherwise, each rising edge of ref_clk computes

    integrator[k+1] = integrator[k] - Ki * e[k]
    control[k]      = integrator[k] - Kp * e_p[k]

so the integral path reaches fine one cycle after the proportional path.
The saturated weight speeds the pull-back from a large phase error and
acts on the proportional path alone. A first-order sigma-delta adds the carry
of its 16-bit accumulator of the fraction of control to the integer part, and
fine takes the sum, held at 255. In open loop and direct mode the integrator
starts from the PRESET fine code with a zero fraction.

4. Calibration
--------------

A write of CTRL with enable and calibrate set starts the sequence below. It
runs for N = 12, 13, 14 and 15 in turn, with clk_tile stopped (sel = 11)
throughout.

.. list-table:: Table 2. Calibration steps
   :header-rows: 1

   * - step
     - action
     - end
   * - wait
     - en_analog high, band 16, fine 128
     - 4096 cycles (102 us), once
   * - search
     - loop open, fine 128. For bit 4 down to 0 the bit is set, 32 cycles
       pass, and div8 rising edges are counted over 2048 cycles; the bit is
       cleared if the count exceeds 256, which is N fref in every N. The band
       below or above the result is then counted as well and the one whose
       count is nearer 256 is kept.
     - band found; fails at band 0 with a count above 256 or at band 31
       with a count below 256
   * - pull-in
     - loop closed from fine 128 at the default Kp, gear on (Ki = Kp/4)
       until 16 cycles in a row read |e| <= 2, then Ki = Kp/32
     - 16 cycles with |e| <= 2
   * - trim
     - 16 pairs (section 5)
     - Kp for this N
   * - lock
     - loop closed at the trimmed Kp
     - 64 cycles in a row with |e| <= 2
   * - store
     - TABLE[N] takes band and the integrator (8.3 bits)
     - next N

Pull-in, trim and lock together must end within 2048 cycles of the end of the
search, or the attempt counts as a loss of lock. After N = 15 the loop hops to
the N of FREQ, sets calibration done and applies the post-divider select of
FREQ once locked.

5. Gain trim
------------

The trim measures g, the change of e per cycle for one fine LSB, with both
filter paths frozen. With the locked code c0 (the rounded integrator), each
of 16 pairs j runs

1. fine = c0 + (j mod 4) for one cycle, which spreads the start phases over
   about one TDC code,
2. fine = c0 + D for K cycles, then c0 - D for K cycles, with D = 4 and K = 2,
3. the loop closed again for 8 cycles.

The readings taken at the edges where the code changes give the rise r and
the fall f of e, each from the reading of the edge that the code change
reached. The sum S of r - f over the pairs is 2 D K 16 g = 256 g, and

    Kp = a / g = round(0.19 * 256 * 1024 / S)        (Q10, 49807 / S)

S outside 16 to 512 fails the trim, which keeps the default Kp and sets
calibration failed.

6. Lock, hops and loss of lock
------------------------------

Lock is declared after 64 cycles in a row with |e| <= 2. While locked at N,
TABLE[N] is refreshed from the integrator every 256 cycles, and the
integrators of the other three entries move by the same drift. An entry that
would come within 16 LSB of a rail is marked stale instead, and a hop to it
runs a search first.

A FREQ write in calibrated mode is held as pending. A later write replaces a
pending one. Once locked, a pending FREQ with a new S is applied as a hop

1. edge k: S takes the new value, and sel takes the larger of the old and
   new ratios, so that the tile never runs above the higher of its old and
   new rates,
2. edge k+1: band and integrator load from TABLE[new N], the sigma-delta
   accumulator clears, and the gear and a loss-of-lock mask start for 32
   cycles,
3. at lock, sel takes the new ratio.

A FREQ write with the same S changes sel at once through the post-divider's
glitch-free path.

Loss of lock is armed once lock has been declared. It is declared after 32
cycles in a row at saturation, or when the integer part of the integrator
comes within 8 LSB of a rail, or when a pull-in runs past its time limit
(armed or not). The sequencer then stops clk_tile and searches the current
N again. A second loss at the same N before lock is declared again, or a
failed search or trim, fails the calibration. The DCO is then parked at band 0
and fine 0 with clk_tile stopped, and only a new CTRL write leaves that state.

7. Registers
------------

Table 3 gives the register map. Every register is 16 bits wide. Bits not
listed read as zero.

.. list-table:: Table 3. Registers
   :header-rows: 1

   * - addr
     - name
     - bits
     - reset
   * - 0
     - CTRL
     - 0 enable, 1 calibrate, 2 open loop, 3 gain override
     - 0
   * - 1
     - FREQ
     - 1:0 S, 3:2 sel (11 stops clk_tile); reads the applied value
     - 1111
   * - 2
     - STATUS
     - 0 locked, 1 lost lock (cleared by a CTRL write), 2 hop pending,
       3 calibration done, 4 calibration failed, 5 table entry stale,
       11:8 state
     - 0
   * - 3
     - PRESET
     - 12:8 band, 7:0 fine
     - band 16, fine 128
   * - 4
     - GAIN
     - 12:0 Kp, 13 Ki = Kp/64 (else Kp/32); reads 14 gear on
     - Kp 696, Ki = Kp/32
   * - 5-8
     - TABLE0-3
     - 15:11 band, 10:0 integrator (8.3 bits); read only
     - 0
   * - 9
     - VTRIM
     - 3:0 trim of the LDO output; a write with en_analog high restarts
       calibration from the wait
     - 1000
   * - 10
     - TRIM
     - 15:0 the sum S of the last trim; read only
     - 0

With gain override set, Kp and Ki come from GAIN and the trim is skipped.

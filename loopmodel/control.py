#-------------------------------------------------------------------------------
# control.py  Fixed-point copy of the pll_ctrl loop logic
#-------------------------------------------------------------------------------
from dataclasses import dataclass

#-------------------------------------------------------------------------------
# registers and constants
#-------------------------------------------------------------------------------
CTRL, FREQ, STATUS, PRESET, GAIN = 0, 1, 2, 3, 4
TABLE0, VTRIM, TRIM, STEP0 = 5, 9, 10, 11

CTRL_ENABLE, CTRL_CALIBRATE, CTRL_OPEN_LOOP, CTRL_GAIN_OVERRIDE = 1, 2, 4, 8

FRAC        = 16
ONE         = 1 << FRAC
TOP         = (256 << FRAC) - 1
MID         = 128 << FRAC
TABLE_SHIFT = FRAC - 3          # table entries hold 8.3 bits
KP_SHIFT    = FRAC - 10         # Kp is Q10

KP_DEFAULT     = 696
TRIM_NUMERATOR = 1195377        # round(0.19 * 6144 * 1024)
TRIM_STEPS     = (16, 12, 8, 6, 4, 3, 2)        # D of each rung, fine LSB
TRIM_WEIGHTS   = (3, 4, 6, 8, 12, 16, 24)       # 48 / D
TRIM_PAIRS     = 32
PAIR_CYCLES    = 13             # 1 lead-in, 5 forced, 7 closed
TRIM_SAMPLES   = (3, 5, 7)      # cycles that read the samples after each forced c0
VOID_LIMIT     = 32
SPREAD         = (-3, 4, -1, 2, 1, -2, 3, 0)    # start offsets o, alternating in sign
DIVIDE_CYCLES  = 22
TRIM_SUM_LOW   = 384            # S = 6144 g for g from 1/16 to 2
TRIM_SUM_HIGH  = 12288

# hop phase step and drift scaling
# The DCO runs at the old frequency with the new N from the reload before the
# hop's second edge until the new code reaches it, a code delay after that
# edge. Both are held in tenths of a TDC code, as they track tau:
#   RELOAD_LEAD  reload_latency_s over the mean threshold spacing, 25.36 at tt,
#                25.91 at ss and 25.31 at ff (recorded model bench sets,
#                schematic block figures)
#   CODE_DELAY   reference edge to the new code at the DCO, 36.0 codes: 52.7
#                at tt (1.30 ns over tau = 24.72 ps, the model bench's hop
#                deck), 36.1 at ss (1.17 ns over 32.39 ps) and 36.0 at ff
#                (0.70 ns over 19.46 ps, the hop bench), schematic. With
#                those delays in the model, the corners' hops settle within
#                0.15 us, or 0.275 us with a 0.2 % response, against 0.175
#                and 0.35 us with 44.4 codes, the middle of the three
RELOAD_LEAD     = 254
CODE_DELAY      = 360
HOP_LEAD        = RELOAD_LEAD + CODE_DELAY
HOP_COEFFICIENT = tuple((1280 * HOP_LEAD + 19 * n) // (38 * n) for n in range(12, 16))
HOP_SHIFT       = 16
HOP_LIMIT       = 255
RATIO_FRAC      = 10                     # N_m / N_current in 2.10 bits
RATIO_TOP       = 4095
HALF_RATIO      = 1 << RATIO_FRAC - 1

WAIT_CYCLES     = 4096
SEARCH_SETTLE   = 32
SEARCH_WINDOW   = 2048
SEARCH_TARGET   = 256
PULL_IN_QUIET   = 16
LOCK_QUIET      = 64
QUIET_ERROR     = 2
CAPTURE_LIMIT   = 2048
REFRESH_CYCLES  = 256
HOP_CYCLES      = 32
SATURATED_LIMIT = 32
RAIL_MARGIN     = 8
STALE_MARGIN    = 16

# band step
STEP_CYCLES = 512               # measurement at calibration, sums over the second half
STEP_GUESS  = 112               # first offset of the neighbour band's cycles, codes
STEP_LOW    = 32                # integer parts past which the locked loop steps the band
STEP_HIGH   = 223
CARRY_LOW   = 48                # and the carry, so that a relock leaves an entry clear
CARRY_HIGH  = 207               # of a handover
STEP_MIN    = 16                # a measured step outside these is not kept, codes
STEP_MAX    = 191
GIVE_UP     = 8                 # saturated readings in a row that end a handover
SPARSE      = 64                # first cycles of a handover, with every eighth on the neighbour
SLOW_START  = 12                # codes by which a handover's first offset leaves the neighbour slow
NUDGE       = 16                # codes by which its pair's step then moves
OFFSET_TOP  = (1 << 18) - 1     # offset held in 8.10 bits
REACH       = 16                # codes past a rail at which the far side is still measured
PAIRS       = 31                # steps between band b and b + 1
CARRY_BITS  = 5                 # bits of the band bank into which a pair carries
# A pair b to b + 1 switches on bit k of the band bank and off the k bits
# below it, k the trailing ones of b. On the drawn cell a pair's step in fine
# codes follows its k, 1.2 to 1.6 times the k = 0 steps beside it at k = 1 to
# 4, and grows by about 1.8 % a band within one k (dco bench, dco_core
# extracted, tt, ss and ff). A pair with no step of its own takes that of the
# last measured pair of its k, grown by CLASS_GROWTH / 1024 a band.
CLASS_GROWTH = 18
# A pair's step in fine codes changes with temperature as its two bands
# drift apart, by the band slope times the drift in codes: STEP_DRIFT sums
# drift times SLOPE at each refresh, and the pair table holds each step as it
# was at calibration, the sum's part in 8.3 bits added when it is kept and
# taken off when it is used.
STEP_DRIFT_TOP = (1 << 20) - 1
STEP_TOP       = (1 << 11) - 1  # a kept step in 8.3 bits
# band slope of the drift
# A band's drift at a held code grows with the band, by about 0.13 to 0.33 %
# a band over the range (make drift-bands at tt, ss and ff, dco_core
# extracted). The carry scales each entry's share of the drift by
# 1 + SLOPE (b_m - b_current) / 1024, with SLOPE set by the drift since
# calibration, summed as drift times Kp, which is the relative drift:
#   warmer (codes rising): SLOPE_WARM up to KNEE_WARM, then none
#   colder (codes falling): SLOPE_COLD up to KNEE_COLD, then SLOPE_COLDER
# The knees lie at 120 and 110 codes of drift at Kp = 680, 3.8 and 3.5 %.
SLOPE_WARM   = 32
SLOPE_COLD   = 45
SLOPE_COLDER = 23
KNEE_WARM    = 652800
KNEE_COLD    = 598400
DRIFT_SUM_TOP = (1 << 23) - 1

LOCK_CODE = 6
STOP_SEL  = 3

# state codes of STATUS bits 11:8
OFF, OPEN, DIRECT, WAIT, SEARCH, PULL_IN, TRIM_STATE, LOCK, HOP, RELOCK, TRACK, FAILED, STEP = range(13)
STATE_NAMES = ("off", "open", "direct", "wait", "search", "pull_in", "trim", "lock", "hop", "relock",
               "track", "failed", "step")

# search phases
START, SETTLE, COUNT = range(3)


@dataclass
class Outputs:
    band:      int
    fine:      int
    s:         int
    sel:       int
    en_analog: bool
    locked:    bool
    tdc_clear: bool = False     # high over the half cycles either side of this edge


def phase_error(code, lead):
    """Signed error e and whether the reading is saturated."""
    if not 0 <= code <= 12:
        raise ValueError(f"TDC code must be 0 to 12, got {code}")
    if code in (0, 12):
        return (6 if lead else -6), True
    return code - LOCK_CODE, False


def saturate(value):
    return min(max(value, 0), TOP)


def clamp_code(value):
    return min(max(value, 0), 255)


def distance(count):
    return abs(count - SEARCH_TARGET)


def hop_step_offset(source, target, kp):
    """Fine offset of a hop's first cycle, HOP_LEAD (N_new - N_old) / N_new codes over g = 0.19 / Kp."""
    scaled = (kp * HOP_COEFFICIENT[target] * (target - source) + (1 << HOP_SHIFT - 1)) >> HOP_SHIFT
    return min(max(scaled, -HOP_LIMIT), HOP_LIMIT)


def n_ratio(m, n):
    """N_m / N_n in 2.10 bits, rounded to nearest: the share of entry m in the current entry n's drift."""
    return kp_ratio(12 + m, 12 + n)


def kp_ratio(kp_entry, kp_current):
    """Kp_entry / Kp_current in 2.10 bits, rounded to nearest, held at RATIO_TOP."""
    numerator = (kp_entry << RATIO_FRAC) + (kp_current >> 1)
    if numerator >> 12 >= kp_current:
        return RATIO_TOP
    return numerator // kp_current


def kept(step):
    """Whether a measured band step in 8.3 bits lies within STEP_MIN to STEP_MAX codes."""
    return STEP_MIN << 3 <= step <= (STEP_MAX << 3) + 7


def carry_bit(pair):
    """Bit of the band bank that the pair b to b + 1 switches on: the trailing ones of b."""
    bit = 0
    while bit < CARRY_BITS - 1 and pair >> bit & 1:
        bit += 1
    return bit


def grown_step(step, bands):
    """A step in 8.3 bits grown by CLASS_GROWTH / 1024 a band over bands, held within the kept range."""
    return min(max(step + (step * CLASS_GROWTH * bands >> 10), STEP_MIN << 3), (STEP_MAX << 3) + 7)


def on_neighbour(phase):
    """Whether a handover's cycle at this phase of its refresh period runs on the neighbour band."""
    return (phase & 7) == 0 if phase < SPARSE else (phase & 1) == 0


def band_slope(drift_sum):
    """SLOPE of the carry, per band in 1/1024, from the drift since calibration."""
    if drift_sum < 0:
        return SLOPE_COLD if -drift_sum < KNEE_COLD else SLOPE_COLDER
    return SLOPE_WARM if drift_sum < KNEE_WARM else 0


def sloped_ratio(ratio, slope, bands):
    """ratio (1 + slope bands / 1024) in 2.10 bits, held within 0 and RATIO_TOP."""
    return min(max(ratio + (ratio * slope * bands >> RATIO_FRAC), 0), RATIO_TOP)


def scaled_drift(drift, ratio, residue=HALF_RATIO):
    """drift times ratio in entry LSB, and the fraction left for the next refresh.

    With the residue at a half this rounds to nearest with a half upward.
    """
    total = drift * ratio + residue
    return total >> RATIO_FRAC, total & (1 << RATIO_FRAC) - 1


class Controller:
    """pll_ctrl on the reference clock, one call of step() per rising edge.

    step() takes the TDC code (ones of q) and lead captured on the falling edge
    before this rising edge, and div8 as it stands at this edge. Register writes
    given before a step are taken at that edge, as the logic takes a write on
    the bus; several writes before one step act in their order at that edge.
    Every register is updated from the values it held before the edge.
    """

    def __init__(self, kp_default=KP_DEFAULT, sigma_delta=True):
        self.kp_default = kp_default
        self.sigma_delta = sigma_delta
        self.reset()

    #---------------------------------------------------------------------------
    # reset and registers
    #---------------------------------------------------------------------------
    def reset(self):
        self.ctrl = 0
        self.freq_applied = 0b1111
        self.freq_pending = 0b1111
        self.pending = False
        self.preset = 16 << 8 | 128
        self.gain = self.kp_default
        self.vtrim = 0b1000
        self.trim_sum = 0
        self.table_band = [0] * 4
        self.table_integrator = [0] * 4
        self.table_kp = [self.kp_default] * 4
        self.stale = [False] * 4
        self.hop_offset = 0
        self.drift_residue = [HALF_RATIO] * 4
        self.drift_held = self.carry_step = self.carry_from = self.drift_sum = 0
        self.carrying = False
        self.writes = []
        self.table_step = [0] * 4
        self.step_up = self.handing = self.fresh = self.far_side = False
        self.pair_step, self.pair_known = [0] * PAIRS, [False] * PAIRS
        self.class_step, self.class_pair = [0] * CARRY_BITS, [0] * CARRY_BITS
        self.class_known = [False] * CARRY_BITS
        self.step_drift = 0
        self.step_band = self.step_offset = self.sum_own = self.sum_other = 0
        self.error_held = 0

        self.lost_lock = False
        self.calibration_done = False
        self.calibration_failed = False
        self.lost_once = False
        self.gear = False
        self.state = OFF
        self.current = 3
        self.kp_active = self.kp_default
        self.integrator = MID
        self.residue = 0
        self.band, self.fine = 16, 128
        self.s, self.sel = 3, STOP_SEL
        self.locked = False
        self.clearing, self.tdc_clear = 0b11, True

        self.count = self.limit = self.good = self.saturated_run = 0
        self.edges = self.last_count = self.last_band = self.trial = 0
        self.search_phase = START
        self.trim_code = self.pair = self.trim_cycle = self.trim_accumulator = 0
        self.trim_offset = self.pair_sum = self.voids = self.trim_rung = 0
        self.pair_void = False
        self.quotient = self.remainder = 0
        self.sync = [0, 0, 0]

    def write(self, address, value):
        self.writes.append((address, value & 0xFFFF))

    def read(self, address):
        if address == CTRL:
            return self.ctrl
        if address == FREQ:
            return self.freq_applied
        if address == STATUS:
            bits = [self.locked, self.lost_lock, self.pending, self.calibration_done,
                    self.calibration_failed, any(self.stale)]
            return sum(int(bit) << k for k, bit in enumerate(bits)) | self.state << 8
        if address == PRESET:
            return self.preset
        if address == GAIN:
            return self.kp | (self.gain & 1 << 13) | int(self.gear) << 14
        if TABLE0 <= address < TABLE0 + 4:
            n = address - TABLE0
            return self.table_band[n] << 11 | self.table_integrator[n]
        if address == VTRIM:
            return self.vtrim
        if address == TRIM:
            return self.trim_sum & 0xFFFF
        if STEP0 <= address < STEP0 + 4:
            return self.table_step[address - STEP0]
        return 0

    @property
    def enabled(self):
        return bool(self.ctrl & CTRL_ENABLE)

    @property
    def calibrated_mode(self):
        return self.enabled and bool(self.ctrl & CTRL_CALIBRATE) and not self.ctrl & CTRL_OPEN_LOOP

    @property
    def gain_override(self):
        return bool(self.ctrl & CTRL_GAIN_OVERRIDE)

    @property
    def kp(self):
        return self.gain & 0x1FFF if self.gain_override else self.kp_active

    @property
    def ki_shift(self):
        if self.gear:
            return 2
        ki_select = self.gain >> 13 & 1 if self.gain_override else 0
        return 6 if ki_select else 5

    @property
    def tables(self):
        """Stored entries as (band, integrator in 8.3 bits)."""
        return list(zip(self.table_band, self.table_integrator))

    @property
    def target(self):
        return self.freq_pending if self.pending else self.freq_applied

    def outputs(self):
        return Outputs(self.band, self.fine, self.s, self.sel, self.enabled, self.locked, self.tdc_clear)

    #---------------------------------------------------------------------------
    # PI filter and sigma-delta
    #---------------------------------------------------------------------------
    def filter_values(self, e, saturated, kp):
        """Integrator after this edge, the sigma-delta residue and the loop's fine code."""
        product = kp * e << KP_SHIFT
        proportional = product << 1 if saturated else product
        integrator = saturate(self.integrator - (product >> self.ki_shift))
        control = saturate(self.integrator - proportional)
        if not self.sigma_delta:
            return integrator, self.residue, min(control >> FRAC, 255)
        total = self.residue + (control & (ONE - 1))
        return integrator, total & (ONE - 1), min((control >> FRAC) + (total >> FRAC), 255)

    def filter(self, e, saturated, kp):
        """One edge of the closed loop: fine from control, integrator one step on."""
        self.integrator, self.residue, self.fine = self.filter_values(e, saturated, kp)

    #---------------------------------------------------------------------------
    # one rising edge
    #---------------------------------------------------------------------------
    def step(self, code, lead, div8):
        e, saturated = phase_error(code, lead)

        # sign detector clear: request in bit 1, skip in bit 0
        skipped = bool(self.clearing & 1)
        self.tdc_clear = bool(self.clearing & 2)
        self.clearing >>= 1
        if skipped:
            e, saturated = 0, False
        small = abs(e) <= QUIET_ERROR
        div8_rise = bool(self.sync[1] and not self.sync[2])
        self.sync = [int(bool(div8)), self.sync[0], self.sync[1]]

        # values of this edge, from the registers before it
        loop = self.filter_values(e, saturated, self.kp)
        good_next = (self.good if self.good == LOCK_QUIET or skipped else self.good + 1) if small else 0
        armed = self.state == TRACK or (self.state == RELOCK and self.count == HOP_CYCLES)
        saturated_run_next = (self.saturated_run + 1) & 0x3F if armed and saturated else 0
        whole = self.integrator >> FRAC
        near_rail = whole < RAIL_MARGIN or whole > 255 - RAIL_MARGIN
        timed_out = self.state in (PULL_IN, TRIM_STATE, LOCK, RELOCK) and self.limit == CAPTURE_LIMIT - 1
        lost = armed and (saturated_run_next == SATURATED_LIMIT or near_rail)
        state, lock_now = self.state, good_next == LOCK_QUIET

        self.good, self.saturated_run = good_next, saturated_run_next
        self.carrying = self.carry_step != 0
        if self.carrying:
            self.carry()
        self.sequence(e, saturated, div8_rise, loop, good_next, lost)
        self.error_held = e

        # loss of lock and the time limit
        if (lost or timed_out) and not (state in (LOCK, RELOCK) and lock_now):
            self.lost_lock, self.locked, self.sel, self.gear = True, False, STOP_SEL, False
            if self.lost_once:
                self.fail()
            else:
                self.lost_once = True
                self.enter_search_at(self.current)

        self.take_writes(state)
        return self.outputs()

    #---------------------------------------------------------------------------
    # sequencer
    #---------------------------------------------------------------------------
    def sequence(self, e, saturated, div8_rise, loop, good_next, lost):
        state, integrator = self.state, self.integrator
        if state in (OFF, OPEN):
            self.load_preset()
        elif state == DIRECT:
            self.integrator, self.residue, self.fine = loop
            self.band = self.preset >> 8
        elif state == WAIT:
            self.count += 1
            if self.count == WAIT_CYCLES:
                self.enter_search()
        elif state == SEARCH:
            self.search_step(div8_rise)
        elif state == PULL_IN:
            self.closed_loop(loop)
            if self.gear and good_next == PULL_IN_QUIET:
                self.gear, self.good = False, 0
            elif not self.gear and good_next == LOCK_QUIET:
                self.good = 0
                if self.gain_override:
                    self.state = LOCK
                else:
                    self.enter_trim(integrator)
        elif state == TRIM_STATE:
            self.trim_step(e, saturated, loop)
        elif state == LOCK:
            self.closed_loop(loop)
            if good_next == LOCK_QUIET:
                self.store(integrator)
        elif state == HOP:
            self.load_hop()
        elif state == RELOCK:
            self.closed_loop(loop)
            count = self.count
            if count != HOP_CYCLES:
                self.count += 1
            if count == HOP_CYCLES - 1:
                self.gear = False
            if good_next == LOCK_QUIET:
                self.lost_once = False
                self.enter_track()
        elif state == TRACK:
            self.track_step(e, loop, lost, integrator)
        elif state == STEP:
            self.step_measure(e, loop)
        else:
            self.integrator = self.residue = self.band = self.fine = 0
            self.sel, self.locked = STOP_SEL, False

    def closed_loop(self, loop):
        self.integrator, self.residue, self.fine = loop
        self.limit = (self.limit + 1) & 0xFFF

    def held_loop(self, loop):
        """fine from the filter with the integrator held"""
        _, self.residue, self.fine = loop

    def load_preset(self):
        self.integrator, self.residue = (self.preset & 0xFF) << FRAC, 0
        self.band, self.fine = self.preset >> 8, self.preset & 0xFF

    #---------------------------------------------------------------------------
    # band search
    #---------------------------------------------------------------------------
    def search_step(self, div8_rise):
        phase = self.search_phase
        if phase == START:
            self.integrator, self.residue, self.fine, self.band = MID, 0, 128, 16
            self.trial = self.count = 0
            self.search_phase = SETTLE
            return
        count = self.count
        self.count += 1
        if phase == SETTLE:
            self.edges = 0
            if count == SEARCH_SETTLE - 1:
                self.count, self.search_phase = 0, COUNT
            return

        edges = self.edges + int(div8_rise)
        self.edges = edges
        if count != SEARCH_WINDOW - 1:
            return
        band, trial, too_fast = self.band, self.trial, edges > SEARCH_TARGET
        last_band, last_count = self.last_band, self.last_count
        bit = 0b10000 >> trial
        self.count, self.search_phase = 0, SETTLE
        self.last_band, self.last_count = band, edges
        if trial < 4:
            self.band = (band & ~bit if too_fast else band) | bit >> 1
            self.trial = trial + 1
        elif trial == 4:
            # one more trial on the far side of the last one
            if too_fast:
                self.band, self.trial = band - 1, 5
            elif band != 31:
                self.band, self.trial = band + 1, 5
            else:
                self.end_search(band, edges)
        elif distance(edges) < distance(last_count):
            self.end_search(band, edges)
        else:
            self.end_search(last_band, last_count)

    def end_search(self, found, count):
        if (found == 0 and count > SEARCH_TARGET) or (found == 31 and count < SEARCH_TARGET):
            self.fail()
        else:
            self.enter_pull_in(found)

    def enter_pull_in(self, band):
        """Closed loop from fine 128 at the default gain, gear on, and the sign detector cleared."""
        self.band, self.fine, self.integrator, self.residue = band, 128, MID, 0
        self.kp_active = self.kp_default
        self.gear = True
        self.good = self.limit = 0
        self.clearing = 0b11
        self.state = PULL_IN

    #---------------------------------------------------------------------------
    # gain trim
    #---------------------------------------------------------------------------
    def enter_trim(self, integrator):
        rounded = (integrator >> FRAC) + (integrator >> (FRAC - 1) & 1)
        self.state = TRIM_STATE
        self.trim_code = min(rounded, 255)
        self.pair = self.trim_cycle = self.count = self.trim_accumulator = self.trim_rung = 0
        self.trim_offset, self.pair_sum, self.pair_void, self.voids = SPREAD[0], 0, False, 0

    def trim_step(self, e, saturated, loop):
        self.limit = (self.limit + 1) & 0xFFF
        if self.count != 0:
            self.divide_step(loop)
            return

        cycle, pair = self.trim_cycle, self.pair
        first, middle, last = TRIM_SAMPLES
        reading = {first: -e, middle: 2 * e, last: -e}.get(cycle, 0)
        forced = self.trim_forced(cycle)
        outside = cycle < 6 and not 0 <= forced <= 255
        pair_sum = self.pair_sum + reading
        pair_void = self.pair_void or (saturated and cycle in TRIM_SAMPLES) or outside
        self.pair_sum, self.pair_void = pair_sum, pair_void
        if cycle < 6:
            self.fine = clamp_code(forced)
        else:
            self.held_loop(loop)

        if cycle != PAIR_CYCLES - 1:
            self.trim_cycle = cycle + 1
            return
        self.trim_cycle, self.pair_sum, self.pair_void = 0, 0, False

        # void pair: repeat it one rung down, or with its offset halved at the last rung
        if pair_void:
            self.voids += 1
            if self.trim_rung != len(TRIM_STEPS) - 1:
                self.trim_rung += 1
            else:
                self.trim_offset = int(self.trim_offset / 2)
            if self.voids == VOID_LIMIT:
                self.trim_sum = self.trim_accumulator
                self.fail()
            return

        total = self.trim_accumulator + pair_sum * TRIM_WEIGHTS[self.trim_rung]
        self.trim_accumulator = total
        self.trim_offset = SPREAD[pair + 1 & 7]
        self.pair = (pair + 1) & 0x1F
        if pair != TRIM_PAIRS - 1:
            return
        self.trim_sum = total
        if not TRIM_SUM_LOW <= total <= TRIM_SUM_HIGH:
            self.fail()
            return
        self.quotient, self.remainder, self.count = 2 * TRIM_NUMERATOR + total, 0, 1

    def trim_forced(self, cycle):
        """Forced code of a pair's cycle before the clamp: lead-in, c0, up, c0, down, c0."""
        d = TRIM_STEPS[self.trim_rung]
        step = {0: self.trim_offset - d, 2: 2 * d, 4: -2 * d}.get(cycle, 0)
        return self.trim_code + step

    def divide_step(self, loop):
        """Restoring division, one quotient bit a cycle: Kp = round(TRIM_NUMERATOR / S)."""
        divisor = (self.trim_accumulator << 1) & 0x7FFF
        partial = self.remainder << 1 | self.quotient >> 21 & 1
        bit = int(partial >= divisor)
        count = self.count
        self.count += 1
        self.quotient = (self.quotient << 1 | bit) & 0x3FFFFF
        self.remainder = (partial - divisor if bit else partial) & 0x7FFF
        self.held_loop(loop)
        if count == DIVIDE_CYCLES:
            self.kp_active = self.quotient & 0x1FFF
            self.good = 0
            self.state = LOCK

    #---------------------------------------------------------------------------
    # lock, hops and tracking
    #---------------------------------------------------------------------------
    def store(self, integrator):
        n = self.current
        self.table_band[n] = self.band
        self.table_integrator[n] = integrator >> TABLE_SHIFT
        self.table_kp[n] = self.kp_active
        self.drift_residue[n] = HALF_RATIO
        self.stale[n] = False
        self.lost_once = False
        self.enter_step(integrator)

    #---------------------------------------------------------------------------
    # band step
    #---------------------------------------------------------------------------
    def enter_step(self, integrator):
        """Measurement of the step to the neighbour band towards mid code, or inside at an end band."""
        band = self.band
        self.step_up = band == 0 or (band != 31 and integrator >> FRAC >= 128)
        self.step_band = band + 1 if self.step_up else band - 1
        self.step_offset = STEP_GUESS << 10
        self.sum_own = self.sum_other = 0
        self.count, self.state = 0, STEP

    def other_fine(self, fine):
        """Code of a neighbour band's cycle: the loop's code less the offset towards mid code."""
        offset = self.step_offset >> 10
        return clamp_code(fine - offset if self.step_up else fine + offset)

    def follow(self, e):
        """The offset moves with the rise of the error over a neighbour band's cycle."""
        change = (self.kp * (e - self.error_held)) << 2
        offset = self.step_offset + (change if self.step_up else -change)
        self.step_offset = min(max(offset, 0), OFFSET_TOP)

    def step_found(self):
        """Step in 8.3 bits, 2 c0 - x - y from the stored entry and the sums, or None outside its range."""
        total = (self.table_integrator[self.current] << 5) - self.sum_own - self.sum_other
        found = (total if self.step_up else -total) >> 4
        return found if kept(found) else None

    def step_measure(self, e, loop):
        """The loop closed with the band alternating: own band at odd counts, the neighbour at even ones.

        The side towards mid code comes first, and the far side follows
        where its code would pass a rail by REACH codes at most. A side whose
        step lies outside STEP_MIN to STEP_MAX stores none, and an N without a
        step of its own never steps its band in the locked state.
        """
        self.closed_loop(loop)
        count, n = self.count, self.current
        self.count = (count + 1) & 0xFFF
        if count == STEP_CYCLES:
            entry = self.table_integrator[n]
            self.band, self.integrator, self.fine, self.residue = self.table_band[n], entry << TABLE_SHIFT, entry >> 3, 0
            found = self.step_found()
            if found is not None:
                self.measured_pair(min(self.band, self.step_band), found)
            if not self.far_side:
                self.table_step[n] = found or 0
                if found is not None and self.reaches_far_side(entry, found):
                    self.far_side, self.step_up = True, not self.step_up
                    self.step_band = self.band + 1 if self.step_up else self.band - 1
                    self.step_offset, self.sum_own, self.sum_other, self.count = found << 7, 0, 0, 0
                    return
            self.far_side = False
            if not self.calibration_done and n != 3:
                self.enter_search_at(n + 1)
            elif not self.calibration_done:
                self.calibration_done = True
                self.start_hop(self.target)
            else:
                self.relock_current()
        elif count & 1 == 0:
            fine = self.other_fine(self.fine)
            self.band, self.fine = self.step_band, fine
            if count >= 2:
                self.follow(e)
            if count >= STEP_CYCLES // 2:
                self.sum_other += fine
        else:
            self.band = self.table_band[n]
            if count >= STEP_CYCLES // 2:
                self.sum_own += self.fine

    def reaches_far_side(self, entry, step):
        """Whether the band on the far side of mid code exists and holds the entry within REACH of a rail."""
        if self.step_up:
            return self.band != 0 and (entry + step) >> 3 <= 255 + REACH
        return self.band != 31 and (entry - step) >> 3 >= -REACH

    def step_change(self):
        """Change of every pair's step since calibration, 8.3 bits."""
        return self.step_drift >> 10

    def keep_pair(self, pair, step):
        """A step as it stands now, kept as it was at calibration."""
        self.pair_step[pair], self.pair_known[pair] = min(max(step + self.step_change(), 0), STEP_TOP), True

    def measured_pair(self, pair, step):
        """A pair's measured step, kept also as the latest of its carry bit."""
        self.keep_pair(pair, step)
        bit = carry_bit(pair)
        self.class_step[bit], self.class_pair[bit], self.class_known[bit] = self.pair_step[pair], pair, True

    def pair_or(self, pair, step):
        """The step of a pair now: its own, else its carry bit's latest grown to it, else step."""
        if self.pair_known[pair]:
            kept_step = self.pair_step[pair]
        elif self.class_known[carry_bit(pair)]:
            bit = carry_bit(pair)
            kept_step = grown_step(self.class_step[bit], pair - self.class_pair[bit])
        else:
            return step
        return min(max(kept_step - self.step_change(), STEP_MIN << 3), (STEP_MAX << 3) + 7)

    def relock_current(self):
        """Back to the stored entry of the current N through a relock, clk_tile stopped."""
        self.hop_offset, self.locked, self.gear, self.state = 0, False, False, HOP

    def start_hop(self, word):
        """S moves at this edge, band and integrator at the next."""
        n = word & 3
        kp = self.gain & 0x1FFF if self.gain_override else self.table_kp[n]
        self.hop_offset = hop_step_offset(self.current, n, kp)
        self.freq_applied, self.pending = word, False
        self.s = self.current = n
        self.locked = False
        if self.stale[n]:
            self.enter_search()
        else:
            self.sel = max(word >> 2, self.sel)
            self.state = HOP

    def load_hop(self):
        n = self.current
        self.band = self.table_band[n]
        self.integrator = self.table_integrator[n] << TABLE_SHIFT
        self.fine = clamp_code((self.table_integrator[n] >> 3) + self.hop_offset)
        self.residue = 0
        self.kp_active = self.table_kp[n]
        self.gear = True
        self.count = self.limit = self.good = 0
        self.state = RELOCK

    def track_step(self, e, loop, lost, integrator):
        refresh = self.count % REFRESH_CYCLES == REFRESH_CYCLES - 1
        if self.handing and self.count % REFRESH_CYCLES < HOP_CYCLES:
            self.held_loop(loop)
        else:
            self.closed_loop(loop)
        count = self.count
        self.count = (count + 1) & 0xFFF
        if refresh:
            slope = band_slope(self.drift_sum)
            self.refresh(integrator >> TABLE_SHIFT)
            self.band_step(integrator)
            self.step_drift = min(max(self.step_drift + self.drift_held * slope, -STEP_DRIFT_TOP), STEP_DRIFT_TOP)
        elif self.handing:
            self.alternate(count, e)
        if self.pending and not lost and not (self.carrying or refresh):
            if self.freq_pending & 3 != self.freq_applied & 3:
                self.start_hop(self.freq_pending)
            else:
                self.sel = self.freq_pending >> 2
                self.freq_applied, self.pending = self.freq_pending, False

    def refresh(self, value):
        """The current entry takes the integrator, and the carry of its drift starts at the next edge.

        The first refresh after a relock carries nothing, as its change is the
        error of the entry that the hop loaded.
        """
        n = self.current
        self.drift_held = 0 if self.fresh else value - self.table_integrator[n]
        self.drift_sum = min(max(self.drift_sum + self.drift_held * self.table_kp[n], -DRIFT_SUM_TOP),
                             DRIFT_SUM_TOP)
        self.fresh = False
        self.table_integrator[n] = value
        self.drift_residue[n] = HALF_RATIO
        self.carry_from, self.carry_step = n, 1

    def band_step(self, integrator):
        """At a refresh: a handover starts past STEP_LOW or STEP_HIGH, or the one that ran commits.

        Over a handover the band alternates as in the measurement at
        calibration, from the measured step of the pair or the stored step of
        the current N, with the integrator held, so that only the proportional
        path answers the error that the first cycles of the neighbour leave.
        The offset that the alternation leaves at the next refresh is the step
        that the band and the integrator take there.
        """
        n = self.current
        if self.handing:
            self.handing = False
            offset = self.step_offset
            found = offset >> 7
            if not kept(found):
                return
            sign = -1 if self.step_up else 1
            self.integrator = saturate(self.integrator + sign * (offset << 6))
            self.fine = clamp_code(self.fine + sign * ((offset >> 10) + (offset >> 9 & 1)))
            self.measured_pair(min(self.table_band[n], self.step_band), found)
            self.band = self.step_band
            self.table_band[n] = self.band
            self.table_integrator[n] += sign * found
            self.table_step[n] = found
            return
        step, whole = self.table_step[n], integrator >> FRAC
        rise = whole > STEP_HIGH and self.band != 31 and step != 0
        fall = whole < STEP_LOW and self.band != 0 and step != 0
        if rise or fall:
            self.handing, self.step_up = True, rise
            self.step_band = self.band + 1 if rise else self.band - 1
            start = (self.pair_or(min(self.band, self.step_band), step) << 7) + (SLOW_START << 10 if rise else -(SLOW_START << 10))
            self.step_offset = min(max(start, 0), OFFSET_TOP)

    def alternate(self, count, e):
        """One edge of a handover: the neighbour band at even counts, the integrator held.

        GIVE_UP saturated readings in a row end it with the own band, and the
        pair's step moves by NUDGE codes the way the reading points, so that
        the next refresh starts again nearer.
        """
        phase = count & REFRESH_CYCLES - 1
        if self.saturated_run >= GIVE_UP:
            n = self.current
            pair = min(self.table_band[n], self.step_band)
            step = self.pair_or(pair, self.table_step[n]) + ((NUDGE << 3) if (e > 0) == self.step_up else -(NUDGE << 3))
            self.keep_pair(pair, min(max(step, STEP_MIN << 3), (STEP_MAX << 3) + 7))
            self.handing, self.band = False, self.table_band[n]
            return
        if on_neighbour(phase):
            self.band, self.fine = self.step_band, self.other_fine(self.fine)
        else:
            self.band = self.table_band[self.current]
        if phase >= 2 and on_neighbour(phase - 2):
            self.follow(e)

    def carry(self):
        """One entry a cycle moves by the held drift times N_m / N_current and the band slope; hops wait for it."""
        m, n = self.carry_step - 1, self.carry_from
        self.carry_step = 0 if self.carry_step == 4 else self.carry_step + 1
        if m == n or self.stale[m]:
            return
        ratio = sloped_ratio(n_ratio(m, n), band_slope(self.drift_sum),
                             self.table_band[m] - self.table_band[n])
        move, residue = scaled_drift(self.drift_held, ratio, self.drift_residue[m])
        moved = self.table_integrator[m] + move

        # past CARRY_LOW or CARRY_HIGH the entry takes the next band and the
        # pair's step now (pair_or), or its own where neither the pair nor
        # its carry bit has one
        band, step = self.table_band[m], self.table_step[m]
        if moved > ((CARRY_HIGH + 1) << 3) - 1 and band != 31 and step != 0:
            band, moved = band + 1, moved - self.pair_or(band, step)
        elif moved < CARRY_LOW << 3 and band != 0 and step != 0:
            band, moved = band - 1, moved + self.pair_or(band - 1, step)
        if not STALE_MARGIN << 3 <= moved <= ((256 - STALE_MARGIN) << 3) - 1:
            self.stale[m] = True
        else:
            self.table_band[m], self.table_integrator[m], self.drift_residue[m] = band, moved, residue

    #---------------------------------------------------------------------------
    # sequencer steps
    #---------------------------------------------------------------------------
    def enter_wait(self):
        self.state, self.current, self.s, self.sel, self.count = WAIT, 0, 0, STOP_SEL, 0
        self.pair_known, self.class_known, self.drift_sum, self.step_drift = [False] * PAIRS, [False] * CARRY_BITS, 0, 0
        self.integrator, self.residue, self.band, self.fine = MID, 0, 16, 128

    def enter_search(self):
        """The tile stops at this edge; the band first moves at the next."""
        self.state, self.search_phase = SEARCH, START
        self.sel, self.locked, self.gear, self.count = STOP_SEL, False, False, 0

    def enter_search_at(self, n):
        self.enter_search()
        self.current = self.s = n

    def enter_track(self):
        self.state, self.locked, self.sel, self.count = TRACK, True, self.freq_applied >> 2, 0
        self.handing, self.fresh = False, True

    def fail(self):
        self.state = FAILED
        self.calibration_failed = True
        self.locked, self.sel, self.band, self.fine, self.gear = False, STOP_SEL, 0, 0, False

    #---------------------------------------------------------------------------
    # register writes
    #---------------------------------------------------------------------------
    def take_writes(self, state):
        calibrated = self.calibrated_mode
        for address, value in self.writes:
            if address == CTRL:
                self.take_ctrl(value & 0xF, state)
            elif address == FREQ:
                word = value & 0xF
                if calibrated:
                    self.freq_pending, self.pending = word, True
                else:
                    self.freq_applied, self.pending = word, False
                    self.s = word & 3
                    self.sel = word >> 2 if self.enabled else STOP_SEL
            elif address == PRESET:
                self.preset = value & 0x1FFF
            elif address == GAIN:
                self.gain = value & 0x3FFF
            elif address == VTRIM:
                self.vtrim = value & 0xF
                if calibrated:
                    self.calibration_done = self.calibration_failed = self.lost_once = False
                    self.locked = self.gear = False
                    self.kp_active = self.kp_default
                    self.enter_wait()
        self.writes = []

    def take_ctrl(self, value, state):
        self.ctrl = value
        self.lost_lock = self.calibration_done = self.calibration_failed = self.lost_once = False
        self.locked = self.gear = False
        self.kp_active = self.kp_default
        self.s = self.freq_applied & 3
        if not value & CTRL_ENABLE:
            self.state, self.sel = OFF, STOP_SEL
        elif value & CTRL_OPEN_LOOP:
            self.state, self.sel = OPEN, self.freq_applied >> 2
        elif not value & CTRL_CALIBRATE:
            self.state, self.sel = DIRECT, self.freq_applied >> 2
            if state != DIRECT:
                self.load_preset()
                self.clearing = 0b11
        else:
            self.enter_wait()


class TrimRecorder(Controller):
    """The controller, keeping for each trim pair its N, its saturated readings and whether the sum took it."""

    def reset(self):
        super().reset()
        self.pairs, self.readings = [], []

    def trim_step(self, e, saturated, loop):
        cycle, taken = self.trim_cycle, self.count == 0
        if taken and cycle in TRIM_SAMPLES:
            self.readings.append(saturated)
        before = self.trim_accumulator, self.pair
        super().trim_step(e, saturated, loop)
        if taken and cycle == PAIR_CYCLES - 1:
            self.pairs.append((self.current, tuple(self.readings), (self.trim_accumulator, self.pair) != before))
            self.readings = []


#-------------------------------------------------------------------------------
# replay
#-------------------------------------------------------------------------------
def ones(q):
    """TDC code from the thermometer q[11:0] as an integer."""
    if not 0 <= q < 1 << 12:
        raise ValueError(f"q must be 12 bits, got {q}")
    return bin(q).count("1")


def replay(rows, controller=None):
    """Outputs edge by edge for rows of (q, lead, div8, writes).

    writes is a list of (address, value) given before that edge. This is the
    form in which the logic's bench and the model can share a case.
    """
    controller = controller or Controller()
    outputs = []
    for q, lead, div8, writes in rows:
        for address, value in writes:
            controller.write(address, value)
        outputs.append(controller.step(ones(q), bool(lead), bool(div8)))
    return outputs

#-------------------------------------------------------------------------------
# control.py  Fixed-point copy of the pll_ctrl loop logic
#-------------------------------------------------------------------------------
from dataclasses import dataclass

#-------------------------------------------------------------------------------
# registers and constants
#-------------------------------------------------------------------------------
CTRL, FREQ, STATUS, PRESET, GAIN = 0, 1, 2, 3, 4
TABLE0, VTRIM, TRIM = 5, 9, 10

CTRL_ENABLE, CTRL_CALIBRATE, CTRL_OPEN_LOOP, CTRL_GAIN_OVERRIDE = 1, 2, 4, 8

FRAC        = 16
ONE         = 1 << FRAC
TOP         = (256 << FRAC) - 1
TABLE_SHIFT = FRAC - 3          # table entries hold 8.3 bits
KP_SHIFT    = FRAC - 10         # Kp is Q10

KP_DEFAULT     = 696
TRIM_NUMERATOR = 49807          # round(0.19 * 256 * 1024)
TRIM_STEP      = 4              # D, fine LSB
TRIM_HOLD      = 2              # K, cycles at each step
TRIM_PAIRS     = 16
TRIM_CLOSED    = 8
TRIM_SUM_LOW   = 16
TRIM_SUM_HIGH  = 512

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

LOCK_CODE = 6
STOP_SEL  = 3

# state codes of STATUS bits 11:8
OFF, OPEN, DIRECT, WAIT, SEARCH, PULL_IN, TRIM_STATE, LOCK, RUN, FAILED = range(10)
STATE_NAMES = ("off", "open", "direct", "wait", "search", "pull_in", "trim", "lock", "run", "failed")


@dataclass
class Outputs:
    band:      int
    fine:      int
    s:         int
    sel:       int
    en_analog: bool
    locked:    bool


def phase_error(code, lead):
    """Signed error e and whether the reading is saturated."""
    if not 0 <= code <= 12:
        raise ValueError(f"TDC code must be 0 to 12, got {code}")
    if code in (0, 12):
        return (6 if lead else -6), True
    return code - LOCK_CODE, False


def saturate(value):
    return min(max(value, 0), TOP)


class Controller:
    """pll_ctrl on the reference clock, one call of step() per rising edge.

    step() takes the TDC code (ones of q) and lead captured on the falling edge
    before this rising edge, and div8 as it stands at this edge. Register writes
    given before a step are taken at that edge, so the sequencer sees them one
    edge later, as in the logic.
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
        self.freq = 0b1111
        self.freq_pending = None
        self.preset = 16 << 8 | 128
        self.gain = self.kp_default
        self.vtrim = 0b1000
        self.tables = [None] * 4
        self.stale = [False] * 4
        self.kp_trimmed = [None] * 4
        self.trim_sum = 0
        self.writes = []
        self.start_sequence = False

        self.state = OFF
        self.locked = False
        self.lost_lock = False
        self.calibration_done = False
        self.calibration_failed = False
        self.armed = False
        self.losses = [0] * 4

        self.integrator = (self.preset & 0xFF) << FRAC
        self.residue = 0
        self.band, self.fine = self.preset >> 8, self.preset & 0xFF
        self.s, self.sel = self.freq & 3, self.freq >> 2
        self.n_index = 3
        self.kp = self.kp_default
        self.gear = self.mask = 0
        self.pull_in_gear = False
        self.hop_target = None
        self.calibrating = False
        self.sync = [0, 0, 0]
        self.counter = 0

    def write(self, address, value):
        self.writes.append((address, value & 0xFFFF))

    def _take_writes(self):
        for address, value in self.writes:
            if address == CTRL:
                self.ctrl = value & 0xF
                self.lost_lock = False
                if self.ctrl & CTRL_ENABLE and self.ctrl & CTRL_CALIBRATE and not self.ctrl & CTRL_OPEN_LOOP:
                    self.start_sequence = True
            elif address == FREQ:
                if self.mode() == "calibrated":
                    self.freq_pending = value & 0xF
                else:
                    self.freq = value & 0xF
            elif address == PRESET:
                self.preset = value & 0x1FFF
            elif address == GAIN:
                self.gain = value & 0x3FFF
            elif address == VTRIM:
                self.vtrim = value & 0xF
                if self.ctrl & CTRL_ENABLE and self.mode() == "calibrated":
                    self.start_sequence = True
        self.writes = []

    def read(self, address):
        if address == CTRL:
            return self.ctrl
        if address == FREQ:
            return self.freq
        if address == STATUS:
            bits = [self.locked, self.lost_lock, self.freq_pending is not None, self.calibration_done,
                    self.calibration_failed, any(self.stale)]
            return sum(int(bit) << k for k, bit in enumerate(bits)) | self.state << 8
        if address == PRESET:
            return self.preset
        if address == GAIN:
            return (self.kp & 0x1FFF) | (self.gain & 1 << 13) | (self.pull_in_gear or self.gear > 0) << 14
        if TABLE0 <= address < TABLE0 + 4:
            entry = self.tables[address - TABLE0]
            return 0 if entry is None else entry[0] << 11 | entry[1]
        if address == VTRIM:
            return self.vtrim
        if address == TRIM:
            return self.trim_sum & 0xFFFF
        return 0

    def mode(self):
        if not self.ctrl & CTRL_ENABLE:
            return "off"
        if self.ctrl & CTRL_OPEN_LOOP:
            return "open"
        return "calibrated" if self.ctrl & CTRL_CALIBRATE else "direct"

    @property
    def gain_override(self):
        return bool(self.ctrl & CTRL_GAIN_OVERRIDE)

    @property
    def ki_shift(self):
        if self.pull_in_gear or self.gear > 0:
            return 2
        return 6 if self.gain >> 13 & 1 else 5

    def outputs(self):
        return Outputs(self.band, self.fine, self.s, self.sel, self.mode() != "off", self.locked)

    #---------------------------------------------------------------------------
    # PI filter and sigma-delta
    #---------------------------------------------------------------------------
    def filter(self, e, saturated, kp):
        """One edge of the filter: fine from control, integrator one step on."""
        e_proportional = 2 * e if saturated else e
        proportional = kp * e_proportional << KP_SHIFT
        integral_step = (kp * e << KP_SHIFT) >> self.ki_shift
        control = saturate(self.integrator - proportional)
        self.integrator = saturate(self.integrator - integral_step)
        if self.sigma_delta:
            total = self.residue + (control & (ONE - 1))
            code = (control >> FRAC) + (total >> FRAC)
            self.residue = total & (ONE - 1)
        else:
            code = control >> FRAC
        self.fine = min(code, 255)

    def load_preset(self):
        self.band, self.fine = self.preset >> 8, self.preset & 0xFF
        self.integrator = (self.preset & 0xFF) << FRAC
        self.residue = 0

    #---------------------------------------------------------------------------
    # one rising edge
    #---------------------------------------------------------------------------
    def step(self, code, lead, div8):
        e, saturated = phase_error(code, lead)
        div8_rise = bool(self.sync[1] and not self.sync[2])
        self.sync = [int(bool(div8)), self.sync[0], self.sync[1]]

        mode = self.mode()
        if mode == "off":
            self.state, self.locked = OFF, False
            self.load_preset()
            self.sel = STOP_SEL
        elif mode == "open":
            self.state, self.locked = OPEN, False
            self.load_preset()
            self.s, self.sel = self.freq & 3, self.freq >> 2
        elif mode == "direct":
            if self.state != DIRECT:
                self.state, self.locked = DIRECT, False
                self.gear = self.mask = 0
            self.kp = self.gain & 0x1FFF if self.gain_override else self.kp_default
            self.filter(e, saturated, self.kp)
            self.s, self.sel = self.freq & 3, self.freq >> 2
        else:
            if self.start_sequence:
                self.start_sequence = False
                self.begin_calibration()
            else:
                self.sequence(e, saturated, div8_rise)

        self._take_writes()
        return self.outputs()

    #---------------------------------------------------------------------------
    # calibration sequence
    #---------------------------------------------------------------------------
    def begin_calibration(self):
        self.state, self.counter = WAIT, 0
        self.locked = self.calibration_done = self.calibration_failed = False
        self.armed = False
        self.tables, self.stale, self.kp_trimmed = [None] * 4, [False] * 4, [None] * 4
        self.losses = [0] * 4
        self.calibrating = True
        self.n_index = 0
        self.band, self.fine, self.s, self.sel = 16, 128, 0, STOP_SEL
        self.gear = self.mask = 0
        self.pull_in_gear = False

    def begin_search(self, n_index):
        self.state = SEARCH
        self.n_index = n_index
        self.s, self.sel = n_index, STOP_SEL
        self.locked = self.armed = False
        self.search_bit = 4
        self.search_result = 0
        self.search_neighbour = None
        self.band, self.fine = 1 << 4, 128
        self.counter = self.count = 0

    def begin_pull_in(self, n_index, band):
        """Closed loop from fine 128 at the default gain, gear on."""
        self.state = PULL_IN
        self.n_index, self.s = n_index, n_index
        self.band, self.fine = band, 128
        self.integrator, self.residue = 128 << FRAC, 0
        self.kp = self.gain & 0x1FFF if self.gain_override else self.kp_default
        self.pull_in_gear = True
        self.gear = self.mask = 0
        self.quiet = 0
        self.capture = 0

    def sequence(self, e, saturated, div8_rise):
        if self.state == WAIT:
            self.counter += 1
            if self.counter >= WAIT_CYCLES:
                self.begin_search(0)
        elif self.state == SEARCH:
            self.search_step(div8_rise)
        elif self.state == PULL_IN:
            self.pull_in_step(e, saturated)
        elif self.state == TRIM_STATE:
            self.trim_step(e, saturated)
        elif self.state == LOCK:
            self.lock_step(e, saturated)
        elif self.state == RUN:
            self.run_step(e, saturated)
        elif self.state == FAILED:
            self.band, self.fine, self.sel = 0, 0, STOP_SEL

    #---------------------------------------------------------------------------
    # band search
    #---------------------------------------------------------------------------
    def search_step(self, div8_rise):
        self.counter += 1
        if self.counter > SEARCH_SETTLE and div8_rise:
            self.count += 1
        if self.counter < SEARCH_SETTLE + SEARCH_WINDOW:
            return

        trial, count = self.band, self.count
        self.counter = self.count = 0
        if self.search_neighbour is None:
            if count <= SEARCH_TARGET:
                self.search_result = trial
            if self.search_bit > 0:
                self.search_bit -= 1
                self.band = self.search_result | 1 << self.search_bit
                return

            # The last trial and the band on the far side of the target
            # from it are compared.
            self.search_neighbour = (trial, count)
            if count > SEARCH_TARGET:
                self.band = trial - 1
                return
            if trial < 31:
                self.band = trial + 1
                return
            self.end_search(trial, count)
            return

        first, first_count = self.search_neighbour
        if abs(count - SEARCH_TARGET) < abs(first_count - SEARCH_TARGET):
            self.end_search(trial, count)
        else:
            self.end_search(first, first_count)

    def end_search(self, band, count):
        if (band == 0 and count > SEARCH_TARGET) or (band == 31 and count < SEARCH_TARGET):
            self.fail()
            return
        self.begin_pull_in(self.n_index, band)

    #---------------------------------------------------------------------------
    # pull-in, trim and lock
    #---------------------------------------------------------------------------
    def count_capture(self):
        self.capture += 1
        if self.capture >= CAPTURE_LIMIT:
            self.lose_lock()
            return False
        return True

    def pull_in_step(self, e, saturated):
        self.filter(e, saturated, self.kp)
        self.quiet = self.quiet + 1 if abs(e) <= QUIET_ERROR else 0
        if not self.count_capture():
            return
        if self.quiet >= PULL_IN_QUIET:
            self.pull_in_gear = False
            if self.gain_override:
                self.begin_lock()
            else:
                self.state = TRIM_STATE
                self.pair = self.pair_cycle = 0
                self.trim_sum = 0

    def trim_step(self, e, saturated):
        if not self.count_capture():
            return
        cycle, pair = self.pair_cycle, self.pair

        # readings of the edges where the code changed
        if cycle == 2:
            self.reading_start = e
        elif cycle == 4:
            self.reading_high = e
        elif cycle == 6:
            self.trim_sum += 2 * self.reading_high - self.reading_start - e

        if cycle == 0:
            self.trim_code = (self.integrator + (ONE >> 1)) >> FRAC
            self.fine = min(max(self.trim_code + pair % 4, 0), 255)
        elif cycle <= 2 * TRIM_HOLD:
            step = TRIM_STEP if cycle <= TRIM_HOLD else -TRIM_STEP
            self.fine = min(max(self.trim_code + step, 0), 255)
        else:
            self.filter(e, saturated, self.kp)

        self.pair_cycle += 1
        if self.pair_cycle < 1 + 2 * TRIM_HOLD + TRIM_CLOSED:
            return
        self.pair_cycle = 0
        self.pair += 1
        if self.pair < TRIM_PAIRS:
            return

        if not TRIM_SUM_LOW <= self.trim_sum <= TRIM_SUM_HIGH:
            self.fail()
            return
        self.kp = (TRIM_NUMERATOR + self.trim_sum // 2) // self.trim_sum
        self.begin_lock()

    def begin_lock(self):
        self.state = LOCK
        self.quiet = 0

    def lock_step(self, e, saturated):
        self.filter(e, saturated, self.kp)
        self.tick_hop()
        self.quiet = self.quiet + 1 if abs(e) <= QUIET_ERROR else 0
        if self.armed:
            if self.check_loss(saturated):
                return
        elif not self.count_capture():
            return
        if self.quiet < LOCK_QUIET:
            return

        n = self.n_index
        self.tables[n] = (self.band, self.integrator >> TABLE_SHIFT)
        self.stale[n] = False
        self.kp_trimmed[n] = self.kp
        self.losses[n] = 0
        self.armed = True
        self.refresh = 0
        self.saturated_run = 0
        if self.calibrating and n < 3:
            self.begin_search(n + 1)
            return
        if self.calibrating:
            self.calibrating = False
            self.calibration_done = True
            if self.freq_pending is None:
                self.freq_pending = self.freq
        self.state, self.locked = RUN, True
        self.sel = self.freq >> 2
        self.take_pending()

    #---------------------------------------------------------------------------
    # locked: refresh, hops and loss of lock
    #---------------------------------------------------------------------------
    def run_step(self, e, saturated):
        if self.hop_target is not None:
            self.load_hop()
            return
        self.filter(e, saturated, self.kp)
        self.tick_hop()
        if self.check_loss(saturated):
            return

        self.refresh += 1
        if self.refresh >= REFRESH_CYCLES:
            self.refresh = 0
            self.refresh_tables()
        self.take_pending()

    def refresh_tables(self):
        n = self.n_index
        value = self.integrator >> TABLE_SHIFT
        drift = value - self.tables[n][1]
        self.tables[n] = (self.band, value)
        for m in range(4):
            if m == n or self.tables[m] is None or self.stale[m]:
                continue
            band, moved = self.tables[m][0], self.tables[m][1] + drift
            if not STALE_MARGIN << 3 <= moved <= (255 - STALE_MARGIN) << 3:
                self.stale[m] = True
            else:
                self.tables[m] = (band, moved)

    def take_pending(self):
        """Apply a pending FREQ write: sel alone at once, a new S as a hop."""
        if self.freq_pending is None:
            return
        target, self.freq_pending = self.freq_pending, None
        new_s, new_sel = target & 3, target >> 2
        self.freq = target
        if new_s == self.s:
            self.sel = new_sel
            return

        # edge k: S and the larger ratio
        self.s = new_s
        self.sel = max(self.sel, new_sel)
        if self.stale[new_s] or self.tables[new_s] is None:
            self.begin_search(new_s)
            return
        self.hop_target = new_s

    def load_hop(self):
        """edge k+1: band and integrator of the new N."""
        n, self.hop_target = self.hop_target, None
        self.n_index = n
        self.band = self.tables[n][0]
        self.integrator = self.tables[n][1] << TABLE_SHIFT
        self.residue = 0
        self.fine = self.integrator >> FRAC
        if self.kp_trimmed[n] is not None:
            self.kp = self.kp_trimmed[n]
        self.gear = self.mask = HOP_CYCLES
        self.locked = False
        self.saturated_run = 0
        self.begin_lock()

    def tick_hop(self):
        if self.gear > 0:
            self.gear -= 1
        if self.mask > 0:
            self.mask -= 1

    def check_loss(self, saturated):
        self.saturated_run = self.saturated_run + 1 if saturated and self.mask == 0 else 0
        whole = self.integrator >> FRAC
        if self.saturated_run >= SATURATED_LIMIT or whole < RAIL_MARGIN or whole > 255 - RAIL_MARGIN:
            self.lose_lock()
            return True
        return False

    def lose_lock(self):
        self.lost_lock = True
        self.locked = False
        n = self.n_index
        self.losses[n] += 1
        if self.losses[n] >= 2:
            self.fail()
            return
        self.begin_search(n)

    def fail(self):
        self.state = FAILED
        self.pull_in_gear = False
        self.calibration_failed = True
        self.locked = self.armed = False
        self.band, self.fine, self.sel = 0, 0, STOP_SEL
        self.gear = self.mask = 0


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

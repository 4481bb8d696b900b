#-------------------------------------------------------------------------------
# tdc.py  TDC thresholds, linearity, sign and clock-to-output
#-------------------------------------------------------------------------------
import os
import threading
from pathlib import Path

import numpy as np

from clockgen import blocks, clearing, measure, ngspice
from clockgen.readings import clock_to_output as output_delays, flip_code as sign_flip_code
from clockgen.readings import pin_skew as source_skew, readings as tdc_readings

DECK = Path(__file__).with_suffix(".sp")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

#-------------------------------------------------------------------------------
# stimulus
#-------------------------------------------------------------------------------
PERIOD = 25e-9                          # ref at 40 MHz
START = 5e-9                            # first ref edge at the source
EDGE = 50e-12                           # source edges
SLOTS = 48                              # div pulses the deck can place
SHORT = 2e-9                            # div high time where offsets reach a half period
LONG = PERIOD / 2 + 0.2e-9              # div high time for thresholds, falls with ref
CODES = 12
SPAN = 100e-12                          # coarse offset spacing
COARSE = np.arange(-0.2e-9, 0.7e-9 + SPAN / 2, SPAN)
STEPS = 5                               # bisection steps per threshold
DECISIVE = [None, -1e-9, 1e-9, -1e-9]   # clears the detector, then every output rises and falls
SIGN = PERIOD * (np.arange(11) - 5) / 11  # -11.4 .. +11.4 ns, 0 included
FREQUENCIES = (41e6, 39e6)
FREQUENCY_CYCLES = 10
FREQUENCY_START = 9e-9                  # |div lead| at the first judged edge of each run
OUTPUTS = [f"q{k}" for k in range(CODES)] + ["lead"]

# The clear falls CLEAR_DELAY after the ref falling edge at the sources, the
# low end of the logic's clock-to-output. A later fall swallows a div edge
# that leads the next ref edge by more than the half period less that delay.
# The offsets of 0.2 ns are taken from the detector's zero, which the middle
# tap puts 0.15 to 0.25 ns ahead of ref, so that they judge the pairing and
# not the flip.
CLEARED = np.array([-12, -1, -0.2, 0.2, 1, 12]) * 1e-9
CLEAR_DELAY = 0.3e-9
SETTING = 8e-9                          # two div edges this far apart set the div-side flop
RESET = 0.1e-9                          # the logic's reset raises the clear, as in the loop decks
POWER_UP = np.array([-1, 1]) * 1e-9
POWER_UP_CYCLES = 3

# Thresholds move by up to 10 ps, and not monotonically, at the default
# reltol of 1e-3; at 1e-4 they agree with 1e-5 within 1 ps. Runs that place
# edges nanoseconds apart keep the default.
ACCURATE = ".option reltol=1e-4"


def clear_line(pulses):
    if not pulses:
        return "vclear_src clear_src 0 0"
    points = " ".join(f"{time:.6e} {'{vdd}' if high else 0}"
                      for time, high in clearing.clear_source(pulses, EDGE))
    return f"vclear_src clear_src 0 pwl({points})"


def deck(name, div_edges, div_high, stop, accurate, pulses=()):
    lines = [f'.include "{CELLS}"', DECK.read_text().split("\n", 1)[1], clear_line(pulses)]
    if len(div_edges) > SLOTS:
        raise measure.MeasureError(f"{len(div_edges)} div pulses asked for, the deck holds {SLOTS}")
    parked = [stop + (k + 1) * 1e-9 for k in range(SLOTS - len(div_edges))]
    lines.append(f".param div_high = {div_high:.6e}")
    lines += [f".param d{k + 1} = {time:.6e}" for k, time in enumerate(list(div_edges) + parked)]
    if accurate:
        lines.append(ACCURATE)
    lines += [".option bypass=1",
              ".control",
              "set num_threads=1",
              f"tran 10p {stop:.6e} 0 2n",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt v(ref) v(div) v(clear) " + " ".join(f"v({out})" for out in OUTPUTS),
              ".endc"]
    return "\n".join(lines)


def simulate(name, leads, div_high, accurate, extra=(), cycles=None):
    """One ref edge per lead, each with a div edge that leads it by that much.

    A lead of None leaves its cycle without a div edge. extra holds further
    div edges, at source times, for the cycles after the last lead's.
    """
    edges = [START + k * PERIOD - lead for k, lead in enumerate(leads) if lead is not None] + list(extra)
    cycles = cycles or len(leads)
    return place(name, edges, cycles, div_high, accurate), edges, cycles


def place(name, edges, cycles, div_high, accurate, pulses=()):
    """One run of the given div edges and clear pulses over cycles ref periods."""
    if np.any(np.diff(edges) < div_high + 1e-9):
        raise measure.MeasureError(f"{name}: div pulses overlap")
    stop = START + cycles * PERIOD
    if edges[-1] > stop:
        raise measure.MeasureError(f"{name}: a div edge falls after the last cycle")
    ngspice.run(deck(name, edges, div_high, stop, accurate, pulses), name,
                title=DECK.read_text().split("\n", 1)[0])
    return ngspice.vectors(ngspice.folder() / f"{name}.txt")


#-------------------------------------------------------------------------------
# readings
#-------------------------------------------------------------------------------
def readings(wave, level, cycles):
    return tdc_readings(wave, level, cycles, PERIOD, OUTPUTS)


def pin_skew(wave, level, edges):
    return source_skew(wave, level, edges, START, PERIOD, EDGE)


def clock_to_output(wave, level, ref):
    return output_delays(wave, level, ref, PERIOD, OUTPUTS)


#-------------------------------------------------------------------------------
# sign and frequency error
#-------------------------------------------------------------------------------
def sign_run(level):
    """Sign over a period of offsets, two frequency errors and clock-to-output.

    The detector's state at power-up is unknown, and a stray div-side state
    would pair every div edge with the next ref edge. A first cycle without a
    div edge clears it. Every offset cycle then holds exactly one div edge, so
    the detector starts each cycle cleared and reads as it would at that
    constant offset. Each frequency run starts from that cleared state with its
    first div edge 9 ns from ref.
    """
    leads = DECISIVE + list(SIGN)
    extra = []
    judged = []
    cycle = len(leads)
    for frequency in FREQUENCIES:
        fast = frequency > 1 / PERIOD
        first = START + cycle * PERIOD + (-FREQUENCY_START if fast else FREQUENCY_START)
        extra += [first + k / frequency for k in range(FREQUENCY_CYCLES)]
        judged.append((cycle, int(fast)))
        cycle += FREQUENCY_CYCLES
    wave, _, cycles = simulate("sign", leads, SHORT, False, extra, cycle)
    ref, _, lead = readings(wave, level, cycles)

    signs = lead[len(DECISIVE):len(leads)]
    sign_errors = int(np.sum(signs != (SIGN > 0)))
    freq_errors = sum(int(np.sum(lead[first:first + FREQUENCY_CYCLES] != expected)) for first, expected in judged)

    # Every output rises at the third edge and falls at the fourth.
    delays = clock_to_output(wave, level, ref[2:4])
    if delays.size != 2 * len(OUTPUTS):
        raise measure.MeasureError(f"{delays.size} output changes after the decisive edges, {2 * len(OUTPUTS)} expected")
    return sign_errors, freq_errors, delays


#-------------------------------------------------------------------------------
# clear
#-------------------------------------------------------------------------------
def cleared_run(level, zero):
    """Wrong first readings after a clear, each case started from the wrong pairing.

    zero is the div lead at the sources at which the correctly paired
    detector flips.
    """
    plan = clearing.cleared_plan(CLEARED, START, PERIOD, CLEAR_DELAY, SETTING, zero)
    wave = place("clear", plan.edges, plan.cycles, SHORT, False, plan.pulses)
    _, _, lead = readings(wave, level, plan.cycles)
    releases = clearing.clear_releases(wave["time"], wave["v(clear)"], wave["v(ref)"], level, PERIOD)
    if releases.size != len(plan.pulses):
        raise measure.MeasureError(f"the clear fell {releases.size} times for {len(plan.pulses)} pulses")
    print(f"note: the 0.2 ns clear cases are placed about the detector's zero, a div lead of "
          f"{zero * 1e12:.1f} ps at the sources", flush=True)
    for offset, stale, judged in zip(CLEARED, plan.stale, plan.judged):
        print(f"note: clear case {offset * 1e9:+.1f} ns: {'lead' if lead[stale] else 'lag'} before the clear, "
              f"{'lead' if lead[judged] else 'lag'} first after it", flush=True)
    return clearing.wrong_readings(lead, plan.judged, plan.expected), releases


def power_up_run(level):
    """Wrong readings from the operating point, with the clear released as the logic releases it."""
    wrong = 0
    for offset in POWER_UP:
        plan = clearing.power_up_plan(offset, START, PERIOD, CLEAR_DELAY, RESET, POWER_UP_CYCLES)
        name = f"power_up_{'lead' if offset < 0 else 'lag'}{abs(offset) * 1e9:g}"
        wave = place(name, plan.edges, plan.cycles, SHORT, False, plan.pulses)
        _, _, lead = readings(wave, level, plan.cycles)
        clearing.clear_releases(wave["time"], wave["v(clear)"], wave["v(ref)"], level, PERIOD)
        wrong += clearing.wrong_readings(lead, plan.judged, plan.expected)
    return wrong


#-------------------------------------------------------------------------------
# thresholds by parallel bisection
#-------------------------------------------------------------------------------
class Batch:
    """Runs one simulation for the offsets that every bisection asks for at a step."""

    def __init__(self, count, level):
        self.level = level
        self.asked = {}
        self.codes = {}
        self.seen = []
        self.step = 0
        self.error = None
        self.barrier = threading.Barrier(count, action=self.run)

    def run(self):
        try:
            keys = sorted(self.asked)
            wave, _, _ = simulate(f"step{self.step}", [self.asked[key] for key in keys], LONG, True)
            _, codes, lead = readings(wave, self.level, len(keys))
            self.codes = dict(zip(keys, codes))
            self.seen += list(zip([self.asked[key] for key in keys], codes, lead))
            self.step += 1
        except Exception as error:
            self.error = self.error or error
            raise

    def fail(self, error):
        """Stops every search when one of them fails."""
        self.error = self.error or error
        self.barrier.abort()

    def works(self, key):
        def below(lead):
            self.asked[key] = lead
            self.barrier.wait()
            return self.codes[key] < key
        return below


def coarse_run(level):
    """Codes and sign readings on a coarse offset grid, and the pin skew."""
    wave, edges, cycles = simulate("coarse", list(COARSE), LONG, True)
    _, codes, lead = readings(wave, level, cycles)
    return dict(zip(COARSE, codes)), list(zip(COARSE, codes, lead)), pin_skew(wave, level, edges)


def flip_code(seen):
    return sign_flip_code(seen, CODES)


def thresholds(coarse, level):
    """Source lead at which the code first reaches k, k = 1 .. 12."""
    offsets = np.array(sorted(coarse))
    codes = np.array([coarse[x] for x in offsets])
    if np.any(np.diff(codes) < 0):
        raise measure.MeasureError(f"coarse codes {codes.tolist()} fall with the offset")
    brackets = {}
    for k in range(1, CODES + 1):
        below = offsets[codes < k]
        above = offsets[codes >= k]
        if not below.size or not above.size:
            raise measure.MeasureError(f"coarse codes {codes.tolist()} do not bracket code {k}")
        # The bracket starts an eighth of a spacing below the highest offset
        # known to read below k, so that some step works even when the
        # threshold lies just above that offset.
        brackets[k] = (below.max() - SPAN / 8, above.min())

    batch = Batch(CODES, level)
    found = {}

    def search(k):
        low, high = brackets[k]
        try:
            found[k] = measure.bisect(batch.works(k), low, high, STEPS) + (high - low) / 2 ** (STEPS + 1)
        except threading.BrokenBarrierError:
            pass
        except Exception as error:
            batch.fail(error)

    threads = [threading.Thread(target=search, args=(k,)) for k in range(1, CODES + 1)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if batch.error:
        raise batch.error
    if len(found) != CODES:
        raise measure.MeasureError(f"{len(found)} of {CODES} thresholds found")
    return np.array([found[k] for k in range(1, CODES + 1)]), batch.seen


#-------------------------------------------------------------------------------
# run
#-------------------------------------------------------------------------------
def main():
    corner = ngspice.corner()
    level = corner.vdd / 2

    # Mismatch samples are judged on the code widths alone, so they skip the
    # sign run and its figures.
    sample = bool(corner.seed)
    if not sample:
        sign_errors, freq_errors, delays = sign_run(level)
        power_up_errors = power_up_run(level)
    coarse, seen, skew = coarse_run(level)
    levels, trials = thresholds(coarse, level)
    if not sample:
        clear_errors, releases = cleared_run(level, blocks.sign_flip(seen + trials))
    levels = levels + skew
    widths = np.diff(levels)

    for k, value in enumerate(levels, 1):
        ngspice.emit(f"threshold{k}_ps", value * 1e12)
    ngspice.emit("dnl_max_lsb", measure.tdc_dnl(levels))
    ngspice.emit("tau_ps", widths.mean() * 1e12)
    ngspice.emit("width_min_ps", widths.min() * 1e12)
    ngspice.emit("width_max_ps", widths.max() * 1e12)
    ngspice.emit("sign_flip_code", flip_code(seen + trials))
    if sample:
        print("note: mismatch sample: the sign run and its figures (sign_errors, sign_freq_errors, "
              "clk_to_q_ps, clk_to_q_min_ps, clear_sign_errors, sign_power_up_errors, clear_release_ps) "
              "are left out, as only the code widths are judged over samples")
        return
    ngspice.emit("sign_errors", sign_errors)
    ngspice.emit("sign_freq_errors", freq_errors)
    ngspice.emit("clk_to_q_ps", delays.max() * 1e12)
    ngspice.emit("clk_to_q_min_ps", delays.min() * 1e12)
    ngspice.emit("clear_sign_errors", clear_errors)
    ngspice.emit("sign_power_up_errors", power_up_errors)
    ngspice.emit("clear_release_ps", releases.max() * 1e12)


if __name__ == "__main__":
    main()

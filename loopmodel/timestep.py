#-------------------------------------------------------------------------------
# timestep.py  Reference-cycle time-step model of DCO, divider and TDC
#-------------------------------------------------------------------------------
import math
from bisect import bisect_right
from collections import deque
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from clockgen import measure

from . import parameters as params
from .noise import RING_NOISE_HZ, frequency_noise_coefficients

BLOCK = 4096

# flicker as a sum of first-order processes, two poles a decade
FLICKER_POLES_HZ = 10.0 ** np.arange(2.0, 7.51, 0.5)


#-------------------------------------------------------------------------------
# frequency noise of the DCO
#-------------------------------------------------------------------------------
class FrequencyNoise:
    """Per-cycle DCO frequency noise (Hz) at 600 MHz, scaled with the run frequency.

    White frequency noise of one-sided density W (Hz^2/Hz) held over a cycle
    has a variance of W fref / 2. Flicker density K/f is built from
    first-order processes spaced by r = sqrt(10), each of variance K ln(r).
    """

    def __init__(self, parameters, rng, scale=1.0):
        white, flicker = frequency_noise_coefficients(parameters)
        period = parameters.period_s
        self.rng = rng
        self.white_rms = math.sqrt(white * parameters.fref_hz / 2) * scale
        self.rho = np.exp(-2 * np.pi * FLICKER_POLES_HZ * period)
        self.flicker_rms = math.sqrt(flicker * math.log(math.sqrt(10))) * scale
        self.states = self.flicker_rms * rng.standard_normal(self.rho.size)
        self.buffer, self.index = np.zeros(0), 0

    def _fill(self):
        total = self.white_rms * self.rng.standard_normal(BLOCK)
        if self.flicker_rms > 0:
            drive = self.rng.standard_normal((self.rho.size, BLOCK))
            for j, rho in enumerate(self.rho):
                gain = self.flicker_rms * math.sqrt(1 - rho * rho)
                path, _ = signal.lfilter([gain], [1, -rho], drive[j], zi=[rho * self.states[j]])
                self.states[j] = path[-1]
                total += path
        self.buffer, self.index = total, 0

    def next(self):
        if self.index >= self.buffer.size:
            self._fill()
        value = self.buffer[self.index]
        self.index += 1
        return value


#-------------------------------------------------------------------------------
# DCO phase after a code change
#-------------------------------------------------------------------------------
# Between code changes the DCO runs at f (1 + x exp(-t / tau)), where f is the
# settled frequency of its codes and x its relative deviation at t = 0.
def phase_cycles(frequency_hz, deviation, tau_s, span_s):
    """DCO cycles over span_s."""
    if deviation == 0:
        return frequency_hz * span_s
    return frequency_hz * (span_s - deviation * tau_s * math.expm1(-span_s / tau_s))


def time_to(frequency_hz, deviation, tau_s, cycles, span_s):
    """Time at which the DCO has run cycles, inside span_s."""
    if deviation == 0:
        return cycles / frequency_hz
    # Rounding can leave the last cycle a hair past the span's end.
    if phase_cycles(frequency_hz, deviation, tau_s, span_s) <= cycles:
        return span_s
    return optimize.brentq(lambda t: phase_cycles(frequency_hz, deviation, tau_s, t) - cycles, 0.0, span_s,
                           xtol=1e-24, rtol=4 * np.finfo(float).eps)


#-------------------------------------------------------------------------------
# phase-frequency sign detector
#-------------------------------------------------------------------------------
IDLE, REF_WAITING, DIV_WAITING = range(3)


class SignDetector:
    """Two flops with a reset, div taken from the middle of the line.

    lead is high at a reference edge when the (delayed) div edge came first.
    The detector starts just after a reference edge: paired with its divided
    edge when that edge led, and waiting for it otherwise. While cleared both
    flops are held low, edges are lost and lead reads low.
    """

    def __init__(self, lead):
        self.state = IDLE if lead else REF_WAITING
        self.held = False

    def clear(self):
        self.state, self.held = IDLE, True

    def release(self):
        self.held = False

    def divided(self):
        if self.held:
            return
        if self.state == REF_WAITING:
            self.state = IDLE
        elif self.state == IDLE:
            self.state = DIV_WAITING

    def reference(self):
        if self.held:
            return False
        lead = self.state == DIV_WAITING
        self.state = IDLE if lead else REF_WAITING
        return lead


#-------------------------------------------------------------------------------
# loop
#-------------------------------------------------------------------------------
@dataclass
class Record:
    reference_s:  np.ndarray     # reference edges t_k
    divided_s:    np.ndarray     # divided edges at the TDC
    frequency_hz: np.ndarray     # mean DCO frequency over [t_k, t_k+1)
    band:         np.ndarray
    fine:         np.ndarray
    s:            np.ndarray
    code:         np.ndarray     # TDC code sampled at t_k+1
    lead:         np.ndarray
    state:        np.ndarray

    def offsets(self):
        """Divided edge nearest each reference edge minus that edge."""
        return measure.edge_offsets(self.reference_s, self.divided_s)


class Loop:
    """DCO, counters, TDC and sign detector around a Controller.

    The codes given at a reference edge reach the DCO code_delay_s later, and
    the old codes hold until then. Each code change moves the DCO to the
    settled frequency of its new codes and adds a relative deviation of
    response (f_new - f_old) / f_new, which decays with response_tau_s. The
    deviations of all changes add up. The counters reload every N DCO cycles,
    with N from the S that they hold at the reload, and the reload raises the
    divided edge that reaches the TDC a fixed time later. The reload lies
    reload_latency_s before the reference edge in lock, so a new S takes
    effect at the reload just before edge k+1.
    """

    def __init__(self, parameters, controller, start_offset_s=None, frequency_offset=0.0, seed=None,
                 noise_scale=1.0):
        self.p = parameters
        self.controller = controller
        self.period = parameters.period_s
        self.thresholds = [float(v) for v in parameters.tdc_thresholds_s]
        self.reload_advance = parameters.reload_latency_s - parameters.lock_lead_s
        self.frequency_offset = frequency_offset
        self.noise = None
        if seed is not None:
            self.noise = FrequencyNoise(parameters, np.random.default_rng(seed), noise_scale)
        self.curve = {}

        out = controller.outputs()
        self.s = out.s
        n = 12 + out.s
        f = self.frequency(out.band, out.fine)
        self.settled_hz = f
        self.deviation = 0.0
        offset = -parameters.lock_lead_s if start_offset_s is None else start_offset_s
        self.pending = deque()
        reload = offset - self.reload_advance
        if reload <= 0:
            passed = (-reload * f) % n
            self.remaining = n - passed
            reload = -passed / f
        else:
            self.remaining = reload * f
            reload -= n / f
        self.last_edge = reload + self.reload_advance
        if self.last_edge > 0:
            self.pending.append(self.last_edge)
            self.last_edge -= n / f
        self.time = 0.0
        self.shift = 0.0
        self.divided_count = 0
        self.pfd_queue = deque()
        self.release_s = None

        # The divided edge at the start offset pairs with the reference edge
        # at zero; one that lags reaches the detector after the start.
        flip = parameters.sign_flip_s
        lead = offset + flip < 0
        self.detector = SignDetector(lead)
        if self.last_edge + flip > 0:
            self.pfd_queue.append(self.last_edge + flip)
        self.code = bisect_right(self.thresholds, -self.last_edge)
        self.lead = lead
        self.captured_code, self.captured_lead = self.code, self.lead
        self.div8 = True
        self._clear_record()

    def _clear_record(self):
        self.history = {name: [] for name in ("reference_s", "frequency_hz", "band", "fine", "s", "code",
                                              "lead", "state")}
        self.edges = [self.last_edge]

    def frequency(self, band, fine):
        key = (band, fine)
        if key not in self.curve:
            self.curve[key] = float(params.dco_frequency(self.p, band, float(fine)))
        return self.curve[key] * (1 + self.frequency_offset)

    def step_reference(self, shift_s):
        """Move the reference edge that ends the coming cycle, and all later ones, by shift_s."""
        self.shift += shift_s

    #---------------------------------------------------------------------------
    # one reference cycle
    #---------------------------------------------------------------------------
    def cycle(self):
        # The logic captures the TDC on the falling edge, so it reads at edge
        # k the sample of edge k-1.
        out = self.controller.step(self.captured_code, self.captured_lead, self.div8)

        # A clear covering this edge began half a cycle ago and ends half a
        # cycle on; the sample of this edge is then meaningless.
        if out.tdc_clear:
            self.detector.clear()
            self.lead = False
            self.release_s = self.time + self.period / 2
        self.captured_code, self.captured_lead = self.code, self.lead
        start = self.time
        end = start + self.period + self.shift
        self.shift = 0.0

        scale = 1.0
        if self.noise is not None:
            scale += self.noise.next() / RING_NOISE_HZ
        self.s = out.s

        # old codes up to the code delay, then the new codes and their response
        change = min(start + self.p.code_delay_s, end)
        cycles = self._run_dco(start, change, self.settled_hz * scale)
        settled = self.frequency(out.band, out.fine)
        if settled != self.settled_hz:
            response = self.p.response_up if settled > self.settled_hz else self.p.response_down
            self.deviation += response * (settled - self.settled_hz) / settled
            self.settled_hz = settled
        cycles += self._run_dco(change, end, settled * scale)
        f = cycles / (end - start)

        while self.pending and self.pending[0] <= end:
            edge = self.pending.popleft()
            self.last_edge = edge
            self.edges.append(edge)
            self.divided_count += 1
            self.pfd_queue.append(edge + self.p.sign_flip_s)

        # sign detector, then the TDC sample at the next reference edge
        while self.pfd_queue and self.pfd_queue[0] < end:
            edge = self.pfd_queue.popleft()
            if self.release_s is not None and edge >= self.release_s:
                self.detector.release()
                self.release_s = None
            self.detector.divided()
        if self.release_s is not None and self.release_s <= end:
            self.detector.release()
            self.release_s = None
        self.lead = self.detector.reference()
        self.code = bisect_right(self.thresholds, end - self.last_edge)
        self.div8 = self.divided_count % 8 < 4

        history = self.history
        history["reference_s"].append(start)
        history["frequency_hz"].append(f)
        history["band"].append(out.band)
        history["fine"].append(out.fine)
        history["s"].append(out.s)
        history["code"].append(self.code)
        history["lead"].append(self.lead)
        history["state"].append(self.controller.state)
        self.time = end
        return out

    def _run_dco(self, begin, end, frequency_hz):
        """Run the DCO from begin to end at fixed codes; the cycles that it ran.

        Each count of 12 + S cycles ends in a reload, and the divided edge
        follows the reload by a fixed time.
        """
        tau = self.p.response_tau_s
        available = phase_cycles(frequency_hz, self.deviation, tau, end - begin)
        ran = available
        cursor = begin
        while self.remaining <= available:
            deviation = self.deviation * math.exp(-(cursor - begin) / tau) if self.deviation else 0.0
            cursor += time_to(frequency_hz, deviation, tau, self.remaining, end - cursor)
            available -= self.remaining
            self.remaining = 12 + self.s
            self.pending.append(cursor + self.reload_advance)
        self.remaining -= available
        if self.deviation:
            self.deviation *= math.exp(-(end - begin) / tau)
        return ran

    def run(self, cycles, writes=None, until=None):
        """Run up to cycles reference cycles.

        writes maps a cycle index, counted from this call, to register writes
        given before that edge; until(loop) ends the run early when true.
        """
        writes = writes or {}
        for k in range(cycles):
            for address, value in writes.get(k, ()):
                self.controller.write(address, value)
            self.cycle()
            if until is not None and until(self):
                return k + 1
        return cycles

    def record(self):
        history = {name: np.asarray(values) for name, values in self.history.items()}
        return Record(divided_s=np.asarray(self.edges), **history)

    def forget(self):
        """Drop the record so far, to keep long runs small."""
        self._clear_record()

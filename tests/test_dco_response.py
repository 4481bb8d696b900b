#-------------------------------------------------------------------------------
# test_dco_response.py  DCO code-change response and code delay in the model
#-------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from loopmodel import control, hop, measured, run
from loopmodel.parameters import ParameterError, Parameters
from loopmodel.timestep import Loop, phase_cycles, time_to
from model_typical import typical

FREF     = 40e6
PERIOD   = 1 / FREF
CHANGE   = 20               # edge at which the codes change
CYCLES   = 400
SLOW, FAST = 10, 11         # bands at 480 and 600 MHz


#-------------------------------------------------------------------------------
# helpers
#-------------------------------------------------------------------------------
class Codes:
    """Controller stand-in that gives one band a reference edge, at fine 100 and N = 15."""

    def __init__(self, bands):
        self.bands = list(bands)
        self.edge = 0
        self.state = control.TRACK

    def _out(self):
        band = self.bands[min(self.edge, len(self.bands) - 1)]
        return control.Outputs(band=band, fine=100, s=3, sel=0, locked=True, en_analog=True)

    def outputs(self):
        return self._out()

    def step(self, code, lead, div8):
        out = self._out()
        self.edge += 1
        return out


def two_bands(**changes):
    """Typical figures with band 10 linear through 480 MHz and band 11 through 600 MHz at fine 100."""
    values = typical()
    low, high = np.array(values["band_low_hz"]), np.array(values["band_high_hz"])
    kdco = np.array(values["kdco_hz"])
    for band, target in ((SLOW, 480e6), (FAST, 600e6)):
        kdco[band] = 0.15e6
        low[band] = target - 100 * kdco[band]
        high[band] = low[band] + 255 * kdco[band]
    low[:SLOW], high[:SLOW] = low[SLOW] * np.linspace(0.6, 0.95, SLOW), high[SLOW] * np.linspace(0.6, 0.95, SLOW)
    low[FAST + 1:] = low[FAST] * np.linspace(1.05, 1.5, 31 - FAST)
    high[FAST + 1:] = high[FAST] * np.linspace(1.05, 1.5, 31 - FAST)
    values.update(band_low_hz=low.tolist(), band_high_hz=high.tolist(), kdco_hz=kdco.tolist(), **changes)
    return Parameters.from_dict(values)


def step_run(old, new, **changes):
    """Open-loop record with the band changed from old to new at edge CHANGE."""
    loop = Loop(two_bands(**changes), Codes([old] * CHANGE + [new]))
    loop.run(CYCLES)
    return loop.record()


def frequency(band):
    return {SLOW: 480e6, FAST: 600e6}[band]


#-------------------------------------------------------------------------------
# phase of a decaying deviation
#-------------------------------------------------------------------------------
def test_phase_cycles_known_answers():
    assert phase_cycles(600e6, 0.0, 0.0, 25e-9) == pytest.approx(15.0, rel=1e-15)
    # f (t + x tau (1 - exp(-t / tau))), over one tau
    expected = 600e6 * (1e-6 + 0.01 * 1e-6 * (1 - math.exp(-1)))
    assert phase_cycles(600e6, 0.01, 1e-6, 1e-6) == pytest.approx(expected, rel=1e-14)
    assert phase_cycles(600e6, -0.01, 1e-6, 1e-6) < 600
    t = time_to(600e6, 0.01, 1e-6, 15.0, 25e-9)
    assert phase_cycles(600e6, 0.01, 1e-6, t) == pytest.approx(15.0, rel=1e-14)
    assert t < 15 / 600e6


#-------------------------------------------------------------------------------
# settling into 0.1 % after a frequency step
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, name, response", [(SLOW, FAST, "response_up", 0.03),
                                                      (FAST, SLOW, "response_down", 0.02)])
def test_first_order_response_settles_as_derived(old, new, name, response):
    tau = 1.1e-6
    record = step_run(old, new, **{name: response, "response_tau_s": tau})
    f_old, f_new = frequency(old), frequency(new)

    # Cycle j after the change averages f_new (1 + x c exp(-j T / tau)), with
    # x = response (f_new - f_old) / f_new and c = tau / T (1 - exp(-T / tau)),
    # so it lies within 0.1 % from j = ceil(tau / T ln(|x| c / 0.001)) on.
    x = response * (f_new - f_old) / f_new
    c = tau / PERIOD * -math.expm1(-PERIOD / tau)
    cycles = math.ceil(tau / PERIOD * math.log(abs(x) * c / 1e-3))
    assert hop.settle_time(record.frequency_hz, f_new, CHANGE, PERIOD) == pytest.approx(cycles * PERIOD)

    # The overshoot lies past f_new in the direction of the change.
    first = record.frequency_hz[CHANGE]
    assert first == pytest.approx(f_new * (1 + x * c), rel=1e-12)
    assert (first - f_new) * (f_new - f_old) > 0
    assert record.frequency_hz[CHANGE - 1] == pytest.approx(f_old, rel=1e-15)


@pytest.mark.parametrize("old, new, name", [(SLOW, FAST, "response_up"), (FAST, SLOW, "response_down")])
def test_undershoot_is_not_an_overshoot(old, new, name):
    record = step_run(old, new, **{name: -0.03, "response_tau_s": 1.1e-6})
    f_old, f_new = frequency(old), frequency(new)
    first = record.frequency_hz[CHANGE]
    assert (first - f_new) * (f_new - f_old) < 0
    assert min(f_old, f_new) < first < max(f_old, f_new)


def test_only_the_direction_taken_responds():
    up = step_run(SLOW, FAST, response_down=0.02, response_tau_s=1.1e-6)
    assert up.frequency_hz[CHANGE] == pytest.approx(600e6, rel=1e-15)
    down = step_run(FAST, SLOW, response_up=0.03, response_tau_s=1.1e-6)
    assert down.frequency_hz[CHANGE] == pytest.approx(480e6, rel=1e-15)


def test_divided_edges_follow_the_integrated_phase():
    # A reload that comes at t0 without the response comes at t with it, where
    # (t - tc) + x tau (1 - exp(-(t - tc) / tau)) = t0 - tc, and each divided
    # edge follows its reload by a fixed time.
    tau, response = 1.1e-6, 0.03
    x = response * 0.2
    p = two_bands()
    advance = p.reload_latency_s - p.lock_lead_s
    plain = step_run(SLOW, FAST).divided_s
    kicked = step_run(SLOW, FAST, response_up=response, response_tau_s=tau).divided_s
    tc = CHANGE * PERIOD
    after = plain - advance > tc
    assert np.array_equal(kicked[~after], plain[~after])
    since = kicked[after] - advance - tc
    assert np.allclose(since + x * tau * -np.expm1(-since / tau), plain[after] - advance - tc, rtol=0, atol=1e-17)
    # long after the change the edge leads by x tau
    assert plain[-1] - kicked[-1] == pytest.approx(x * tau, rel=1e-3)


def test_responses_of_two_changes_add():
    tau = 1.1e-6
    p = two_bands(response_up=0.03, response_down=0.02, response_tau_s=tau)
    loop = Loop(p, Codes([SLOW] * CHANGE + [FAST] * 4 + [SLOW]))
    loop.run(CYCLES)
    record = loop.record()
    decay = math.exp(-4 * PERIOD / tau)
    x = 0.03 * 0.2 * decay + 0.02 * (480e6 - 600e6) / 480e6
    c = tau / PERIOD * -math.expm1(-PERIOD / tau)
    assert record.frequency_hz[CHANGE + 4] == pytest.approx(480e6 * (1 + x * c), rel=1e-12)


#-------------------------------------------------------------------------------
# code delay
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [(SLOW, FAST), (FAST, SLOW)])
def test_code_delay_moves_the_divided_edge(old, new):
    # Over the delay the DCO runs at f_old, so every later edge moves by
    # delay (f_new - f_old) / f_new and no earlier edge moves.
    delay = 1.3e-9
    plain = step_run(old, new).divided_s
    held = step_run(old, new, code_delay_s=delay).divided_s
    count = min(plain.size, held.size)
    plain, held = plain[:count], held[:count]
    f_old, f_new = frequency(old), frequency(new)
    p = two_bands()
    later = plain - (p.reload_latency_s - p.lock_lead_s) > CHANGE * PERIOD + delay
    assert np.allclose(held[~later], plain[~later], rtol=0, atol=1e-18)
    assert np.allclose(held[later] - plain[later], delay * (f_new - f_old) / f_new, rtol=0, atol=1e-16)


def test_code_delay_holds_the_old_frequency():
    delay = 5e-9
    record = step_run(SLOW, FAST, code_delay_s=delay)
    assert record.frequency_hz[CHANGE] == pytest.approx((480e6 * delay + 600e6 * (PERIOD - delay)) / PERIOD,
                                                        rel=1e-14)


def test_defaults_leave_an_instant_change():
    record = step_run(SLOW, FAST)
    assert record.frequency_hz[CHANGE] == pytest.approx(600e6, rel=1e-15)
    p = two_bands()
    assert (p.response_up, p.response_down, p.response_tau_s, p.code_delay_s) == (0, 0, 0, 0)


#-------------------------------------------------------------------------------
# hops with the response
#-------------------------------------------------------------------------------
RECORDED = Path(__file__).parent / "cases"


# reference edge to the new code at the DCO, from the hop deck (schematic)
CODE_DELAY_S = {"tt": 1.30e-9, "ss": 1.17e-9, "ff": 0.70e-9}


def recorded(corner, peak):
    found = json.loads((RECORDED / f"model_parameters_{corner}.json").read_text())
    return {**measured.model_parameters(found), **measured.noise_spectra(found), **measured.peak_response(peak),
            "response_tau_s": 6e-6, "code_delay_s": CODE_DELAY_S[corner]}


# A listed miss (signoff/pending, hop_response_order_tt): since the band step
# measurement and the uncarried first refresh after a relock, the up hop at
# tt settles in 0.175 us with the response and in 0.200 us without it.
ORDER_MISS = pytest.mark.xfail(strict=True, reason="up hop at tt settles one cycle sooner with the response")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=ORDER_MISS), "ss", "ff"])
def test_hops_relock_with_a_response_of_0_2_percent(corner):
    # Neither hop searches, and each settles within the 1 us stretch goal,
    # later than without the response. Without it each settles within 0.2
    # us: the logic's code delay is the one of ss and ff, 16.7 codes short
    # of the delay at tt.
    figures = run.run(recorded(corner, 0.002), jitter_cycles=2048)
    plain = run.run(recorded(corner, 0.0), jitter_cycles=2048)
    for name in ("hop_settle_up_us", "hop_settle_down_us"):
        assert plain[name] <= 0.2, name
        assert plain[name] < figures[name] < 1.0, name
    assert figures["dco_response_up"] == pytest.approx(0.01) and figures["dco_response_down"] == pytest.approx(0.008)


def test_hop_that_searches_fails_the_run():
    p = Parameters.from_dict(typical())
    loop, controller = run.calibrate(p, first_n=15)
    loop.run(control.REFRESH_CYCLES)
    controller.table_band[0] = 0
    controller.table_integrator[0] = 17 << 3
    # band 0 takes a thirteenth of the drift by the band slope, so the drift
    # rises to 0.8 %
    for k in range(1, 9):
        loop.frequency_offset = 0.001 * k
        loop.run(control.REFRESH_CYCLES)
    assert controller.stale[0]
    with pytest.raises(run.ModelError, match="band search"):
        run.hop_to(loop, controller, 12)


#-------------------------------------------------------------------------------
# garbled figures
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [dict(code_delay_s=25e-9), dict(code_delay_s=-1e-12),
                                     dict(code_delay_s=float("nan")), dict(response_tau_s=-1e-6),
                                     dict(response_up=0.01), dict(response_down=0.01, response_tau_s=0.0),
                                     dict(response_up=1.5, response_tau_s=1e-6),
                                     dict(response_up="0.2%", response_tau_s=1e-6),
                                     dict(response_down=float("nan"), response_tau_s=1e-6)])
def test_garbled_response_fails(changes):
    with pytest.raises(ParameterError):
        two_bands(**changes)

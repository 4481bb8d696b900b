#-------------------------------------------------------------------------------
# test_hop.py  Known answers of the code-change response functions
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen import hop
from clockgen.measure import MeasureError

F_OLD, F_NEW = 479.17e6, 602.10e6
SIZE, TAU = 3.4e-4, 5.4e-6


def record(size=SIZE, tau=TAU, noise=0.0, seed=7):
    times = np.arange(0.0, 2.5e-6, 25e-9)
    deviation = size * np.exp(-times / tau)
    return times, deviation + noise * np.random.default_rng(seed).standard_normal(times.size)


def ring(f_settled, size, tau, change=100e-9, stop=2.6e-6, steps=40):
    """Sine whose frequency is f_settled (1 + size exp(-t / tau)) after change."""
    t = np.arange(0.0, stop, 1 / (f_settled * steps))
    after = np.clip(t - change, 0.0, None)
    phase = f_settled * t + f_settled * size * tau * (1 - np.exp(-after / tau))
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


# fit
def test_first_order_record_recovered():
    (amplitude,), tau = hop.fit([record(noise=5e-6)], after=300e-9)
    assert amplitude == pytest.approx(SIZE, rel=0.03)
    assert tau == pytest.approx(TAU, rel=0.05)


def test_shared_tau_with_two_sizes():
    (up, down), tau = hop.fit([record(), record(-0.5 * SIZE)], after=300e-9)
    assert up == pytest.approx(SIZE, rel=1e-3)
    assert down == pytest.approx(-0.5 * SIZE, rel=1e-3)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_factor_of_two_caught():
    (single,), _ = hop.fit([record()], after=300e-9)
    (double,), _ = hop.fit([record(2 * SIZE)], after=300e-9)
    assert double / single == pytest.approx(2.0, rel=1e-3)
    relative = (F_NEW - F_OLD) / F_NEW
    assert hop.normalised(double, F_OLD, F_NEW) == pytest.approx(2 * SIZE / relative, rel=1e-3)


def test_flat_record_has_no_decay():
    times = np.arange(0.0, 2.5e-6, 25e-9)
    with pytest.raises(MeasureError):
        hop.fit([(times, np.full(times.size, 1e-4))], after=300e-9)


# direction
def test_overshoot_is_positive_both_ways():
    relative_up = (F_NEW - F_OLD) / F_NEW
    relative_down = (F_OLD - F_NEW) / F_OLD
    assert hop.normalised(0.1 * relative_up, F_OLD, F_NEW) == pytest.approx(0.1)
    assert hop.normalised(0.1 * relative_down, F_NEW, F_OLD) == pytest.approx(0.1)


def test_swapped_direction_caught():
    hop.check_levels(F_OLD * 1.001, F_NEW * 1.0003, F_OLD, F_NEW)
    with pytest.raises(MeasureError):
        hop.check_levels(F_NEW, F_OLD, F_OLD, F_NEW)
    assert hop.normalised(SIZE, F_NEW, F_OLD) < 0 < hop.normalised(SIZE, F_OLD, F_NEW)


def test_missing_change_caught():
    with pytest.raises(MeasureError):
        hop.check_levels(F_OLD, F_OLD, F_OLD, F_NEW)


# windows and deviations
def test_ring_record_recovered():
    t, v = ring(F_NEW, SIZE, TAU)
    centres, found = hop.windows(t, v, 0.9, 100e-9, 25e-9)
    times, deviation = hop.deviations(centres, found, 100e-9, F_NEW)
    (amplitude,), tau = hop.fit([(times, deviation)], after=300e-9)
    assert amplitude == pytest.approx(SIZE, rel=0.03)
    assert tau == pytest.approx(TAU, rel=0.05)
    assert hop.worst(times, deviation, 300e-9) == pytest.approx(SIZE * np.exp(-300e-9 / TAU), rel=0.05)


def test_windows_hold_whole_cycles():
    t, v = ring(F_NEW, 0.0, TAU)
    centres, found = hop.windows(t, v, 0.9, 0.0, 25e-9, cycle=4)
    assert np.allclose(found, F_NEW, rtol=1e-4)
    assert np.all(np.diff(centres) > 0)


# missing or garbled records
def test_missing_record_fails():
    with pytest.raises(MeasureError):
        hop.fit([], after=300e-9)
    with pytest.raises(MeasureError):
        hop.fit([(np.array([0.0, 1e-7]), np.array([1e-4, 9e-5]))], after=300e-9)


def test_garbled_record_fails():
    times, deviation = record()
    deviation[10] = np.nan
    with pytest.raises(MeasureError):
        hop.fit([(times, deviation)], after=300e-9)
    with pytest.raises(MeasureError):
        hop.fit([(times[::-1], record()[1])], after=300e-9)
    with pytest.raises(MeasureError):
        hop.deviations(times, deviation + 1, 0.0, 0.0)


def test_stopped_ring_fails():
    t, v = ring(F_NEW, 0.0, TAU)
    v[t > 1e-6] = 0.0
    with pytest.raises(MeasureError):
        hop.windows(t, v, 0.9, 0.0, 25e-9)


def test_code_delay():
    assert hop.code_delay(100e-9, [100.4e-9, 100.9e-9]) == pytest.approx(0.9e-9)
    with pytest.raises(MeasureError):
        hop.code_delay(100e-9, [])
    with pytest.raises(MeasureError):
        hop.code_delay(100e-9, [99e-9, 101e-9])


# settled level from the gate
def test_gate_level_recovered():
    times = np.arange(300e-9, 2.2e-6, 25e-9)
    gate = 0.8027 + 4.3e-5 * np.exp(-times / 6.7e-6)
    found = F_NEW * (1 + 7.0 * (gate - 0.8027))
    level, gain = hop.gate_settled(found, gate, 0.8027)
    assert level == pytest.approx(F_NEW, rel=1e-7)
    assert gain == pytest.approx(7.0, rel=1e-4)


def test_gate_level_refuses_garbled_windows():
    with pytest.raises(MeasureError):
        hop.gate_settled(np.full(3, F_NEW), np.full(3, 0.8), 0.8)
    with pytest.raises(MeasureError):
        hop.gate_settled(np.array([F_NEW, np.nan, F_NEW, F_NEW]), np.full(4, 0.8), 0.8)

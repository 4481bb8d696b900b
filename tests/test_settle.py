#-------------------------------------------------------------------------------
# test_settle.py  Known answers of the settled supply level
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.measure import MeasureError
from clockgen.settle import furthest, segments, window_means

NOMINAL = 1.5


#-------------------------------------------------------------------------------
# traces
#-------------------------------------------------------------------------------
def supply(levels, length=20e-9, ripple=0.02, overshoot=0.03, seed=3):
    """Supply that starts 30 mV high and then holds each level for one window.

    A 2 GHz ripple of 20 mV rides on every level, and the time grid is
    uneven, so only a time-weighted average returns the levels.
    """
    rng = np.random.default_rng(seed)
    stop = length * (len(levels) + 1.5)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(2e-12, 8e-12, int(stop / 4e-12)))])
    t = t[t < stop]
    index = np.minimum((t // length).astype(int), len(levels))
    steps = np.array([NOMINAL + overshoot] + list(levels))[index]
    v = steps + ripple * np.sin(2 * np.pi * 2e9 * t)
    windows = [(length * (k + 1), length * (k + 2)) for k in range(len(levels))]
    return t, v, windows


#-------------------------------------------------------------------------------
# known answers
#-------------------------------------------------------------------------------
def test_window_means_return_the_levels():
    levels = [1.49, 1.51, 1.47]
    t, v, windows = supply(levels)
    assert window_means(t, v, windows) == pytest.approx(levels, abs=2e-4)


def test_furthest_picks_the_low_level():
    t, v, windows = supply([1.51, 1.46, 1.52])
    assert furthest(t, v, windows, NOMINAL, after=20e-9) == pytest.approx(1.46, abs=2e-4)


def test_furthest_picks_the_high_level_in_either_order():
    for levels in ([1.48, 1.53, 1.49], [1.49, 1.48, 1.53]):
        t, v, windows = supply(levels)
        assert furthest(t, v, windows, NOMINAL, after=20e-9) == pytest.approx(1.53, abs=2e-4)


def test_start_up_overshoot_is_skipped():
    t, v, windows = supply([1.50, 1.49], overshoot=0.03)
    windows = [(0.0, 20e-9)] + windows
    assert furthest(t, v, windows, NOMINAL, after=20e-9) == pytest.approx(1.49, abs=2e-4)
    assert furthest(t, v, windows, NOMINAL, after=0.0) == pytest.approx(1.53, abs=2e-4)


def test_a_mean_of_the_whole_run_is_not_the_answer():
    t, v, windows = supply([1.50, 1.50, 1.46])
    assert abs(furthest(t, v, windows, NOMINAL, after=20e-9) - np.mean(v)) > 0.01


#-------------------------------------------------------------------------------
# bad input
#-------------------------------------------------------------------------------
def test_no_window_after_start_up_fails():
    t, v, windows = supply([1.50])
    with pytest.raises(MeasureError):
        furthest(t, v, windows, NOMINAL, after=1e-6)


def test_window_outside_trace_fails():
    t, v, windows = supply([1.50])
    with pytest.raises(MeasureError):
        window_means(t, v, [(30e-9, 80e-9)])


def test_empty_or_reversed_window_fails():
    t, v, _ = supply([1.50])
    for window in ((30e-9, 30e-9), (35e-9, 25e-9), (float("nan"), 30e-9)):
        with pytest.raises(MeasureError):
            window_means(t, v, [window])


def test_no_windows_fail():
    t, v, _ = supply([1.50])
    with pytest.raises(MeasureError):
        window_means(t, v, [])


def test_garbled_trace_fails():
    t, v, windows = supply([1.50])
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        window_means(t, bad, windows)
    with pytest.raises(MeasureError):
        window_means(t[::-1], v, windows)
    with pytest.raises(MeasureError):
        window_means(t, v[:-1], windows)


def test_average_is_weighted_by_time():
    dense = np.linspace(0.0, 10e-9, 1001)
    sparse = np.linspace(10e-9, 20e-9, 11)[1:]
    t = np.concatenate([dense, sparse])
    v = np.where(t < 10e-9, 1.45, 1.55)
    assert window_means(t, v, [(0.0, 20e-9)])[0] == pytest.approx(1.50, abs=1e-3)


def test_segments_follow_the_schedule():
    windows = segments([0.0, 30e-9, 50e-9], 70e-9, 4e-9, warm=10e-9)
    assert np.array(windows) == pytest.approx(np.array([(14e-9, 30e-9), (34e-9, 50e-9), (54e-9, 70e-9)]))


def test_segments_refuse_a_bad_schedule():
    for starts, stop in (([0.0, 30e-9, 20e-9], 70e-9), ([0.0, 30e-9], 30e-9), ([], 1e-9), ([0.0, 3e-9], 10e-9)):
        with pytest.raises(MeasureError):
            segments(starts, stop, 4e-9)

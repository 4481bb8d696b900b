#-------------------------------------------------------------------------------
# test_dco.py  Known answers of the DCO bench's settled-state averages
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import dco
from clockgen import measure


def test_average_of_a_constant():
    t = np.linspace(0, 1e-8, 11)
    assert dco.average(t, np.full(t.size, 0.42), 0) == pytest.approx(0.42)


def test_average_of_a_ramp_from_its_middle():
    t = np.linspace(0, 1.0, 101)
    assert dco.average(t, t, 0.5) == pytest.approx(0.75)
    assert dco.average(t, t, 0.0) == pytest.approx(0.5)


def test_average_weights_time_not_samples():
    # dense samples at the low level must not pull the mean down
    t = np.concatenate([np.linspace(0, 0.5, 400), [0.5001, 1.0]])
    v = np.where(t <= 0.5, 0.0, 2.0)
    assert dco.average(t, v, 0) == pytest.approx(1.0, abs=1e-3)


def test_average_of_a_rising_and_a_falling_trace_differ():
    t = np.linspace(0, 1.0, 101)
    rise, fall = dco.average(t, t, 0.8), dco.average(t, 1 - t, 0.8)
    assert rise == pytest.approx(0.9)
    assert fall == pytest.approx(0.1)


def test_average_needs_samples_after_start():
    t = np.linspace(0, 1.0, 11)
    with pytest.raises(measure.MeasureError):
        dco.average(t, t, 0.95)


def test_grid_is_linear_in_band_and_fine():
    grid = [0, 2, 4]
    values = [0.50, 0.46, 0.48, 0.44, 0.46, 0.42]
    assert dco.on_grid(values, grid, 0, 0) == pytest.approx(0.50)
    assert dco.on_grid(values, grid, 4, 255) == pytest.approx(0.42)
    assert dco.on_grid(values, grid, 1, 0) == pytest.approx(0.49)
    assert dco.on_grid(values, grid, 3, 255) == pytest.approx(0.43)
    assert dco.on_grid(values, grid, 2, 255 / 2) == pytest.approx(0.46)


def test_grid_fine_ends_in_order():
    # fine 0 comes first for each band; the swapped list must read differently
    grid = [0, 2]
    values = [0.50, 0.40, 0.50, 0.40]
    swapped = [0.40, 0.50, 0.40, 0.50]
    assert dco.on_grid(values, grid, 1, 255) == pytest.approx(0.40)
    assert dco.on_grid(swapped, grid, 1, 255) == pytest.approx(0.50)


def test_grid_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        dco.on_grid([0.5, 0.4, 0.5], [0, 2], 1, 0)
    with pytest.raises(measure.MeasureError):
        dco.on_grid([0.5, 0.4, 0.5, float("nan")], [0, 2], 1, 0)
    with pytest.raises(measure.MeasureError):
        dco.on_grid([0.5, 0.4, 0.5, 0.4], [0, 2], 3, 0)
    with pytest.raises(measure.MeasureError):
        dco.on_grid([0.5, 0.4, 0.5, 0.4], [0, 2], 1, 300)


def square(rate, stop, still=None):
    t = np.linspace(0, stop, 30001)
    v = 1.8 * (np.sin(2 * np.pi * rate * t + 0.3) > 0)
    if still is not None:
        v[t >= still] = 0.0
    return {"time": t, "v(dco)": v}


def test_last_window_frequency_reads_the_state_window():
    assert dco.last_window_frequency(square(500e6, 150e-9), 1.8) == pytest.approx(500e6, rel=1e-3)


def test_last_window_frequency_ignores_the_start():
    wave = square(500e6, 150e-9)
    early = wave["time"] < 150e-9 - dco.STATE_WINDOW
    wave["v(dco)"][early] = 0.0
    assert dco.last_window_frequency(wave, 1.8) == pytest.approx(500e6, rel=1e-3)


def test_last_window_frequency_fails_on_a_stopped_ring():
    with pytest.raises(measure.MeasureError):
        dco.last_window_frequency(square(500e6, 150e-9, still=150e-9 - dco.STATE_WINDOW + 3e-9), 1.8)

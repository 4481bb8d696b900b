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

#-------------------------------------------------------------------------------
# test_dac_carry.py  Known answers of the carry charge and phase jump
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen import carry
from clockgen.measure import MeasureError

PERIOD = 1 / 600e6
AT = 100e-9


#-------------------------------------------------------------------------------
# step charge
#-------------------------------------------------------------------------------
def current_with_pulse(charge, width=0.2e-9, old=128e-6, new=127e-6):
    t = np.linspace(0, 200e-9, 200001)
    current = np.where(t < AT, old, new)
    pulse = (t >= AT) & (t < AT + width)
    return t, current + np.where(pulse, charge / width, 0.0)


@pytest.mark.parametrize("charge", [-90e-15, -20e-15, 0.0, 35e-15])
def test_step_charge_reads_the_pulse(charge):
    t, current = current_with_pulse(charge)
    found = carry.step_charge(t, current, AT, (80e-9, 95e-9), (150e-9, 190e-9))
    assert found == pytest.approx(charge, abs=0.3e-15)


def test_step_charge_counts_a_late_step():
    t = np.linspace(0, 200e-9, 200001)
    current = np.where(t < AT + 1e-9, 128e-6, 0.0)
    found = carry.step_charge(t, current, AT, (80e-9, 95e-9), (150e-9, 190e-9))
    assert found == pytest.approx(128e-15, rel=0.01)


def test_step_charge_refuses_spans_on_one_side():
    t, current = current_with_pulse(0.0)
    with pytest.raises(MeasureError):
        carry.step_charge(t, current, AT, (150e-9, 160e-9), (170e-9, 190e-9))


def test_step_charge_refuses_a_short_trace():
    t, current = current_with_pulse(0.0)
    with pytest.raises(MeasureError):
        carry.step_charge(t[:1000], current[:1000], AT, (80e-9, 95e-9), (150e-9, 190e-9))


def test_step_charge_refuses_a_garbled_trace():
    t, current = current_with_pulse(0.0)
    current[5000] = np.nan
    with pytest.raises(MeasureError):
        carry.step_charge(t, current, AT, (80e-9, 95e-9), (150e-9, 190e-9))


#-------------------------------------------------------------------------------
# phase jump
#-------------------------------------------------------------------------------
def edges(jump=0.0, step=0.0, count=300):
    """Held and changed edge lists; the changed ring jumps by jump and runs step faster after AT."""
    held = np.arange(count) * PERIOD + 0.3e-9
    moved = held.copy()
    late = held > AT
    moved[late] = held[late] - jump - step * (held[late] - AT)
    return held, moved


@pytest.mark.parametrize("jump", [40e-12, -30e-12, 4e-12])
def test_phase_jump_reads_the_jump(jump):
    held, moved = edges(jump=jump, step=3.2e-4)
    found, slope = carry.phase_jump(held, moved, AT, (-40e-9, -1e-9), (3e-9, 60e-9))
    assert found == pytest.approx(jump, abs=0.05e-12)
    assert slope == pytest.approx(3.2e-4, rel=1e-3)


def test_phase_jump_sign_follows_the_faster_run():
    held, moved = edges(jump=20e-12)
    fast, _ = carry.phase_jump(held, moved, AT, (-40e-9, -1e-9), (3e-9, 60e-9))
    slow, _ = carry.phase_jump(moved, held, AT, (-40e-9, -1e-9), (3e-9, 60e-9))
    assert fast > 0 > slow
    assert fast == pytest.approx(-slow, abs=0.05e-12)


def test_phase_jump_of_a_pure_step_is_nil():
    held, moved = edges(step=-6.4e-4)
    found, slope = carry.phase_jump(held, moved, AT, (-40e-9, -1e-9), (3e-9, 60e-9))
    assert abs(found) < 0.05e-12
    assert slope == pytest.approx(-6.4e-4, rel=1e-3)


def test_phase_jump_refuses_too_few_edges():
    held, moved = edges(count=62)
    with pytest.raises(MeasureError):
        carry.phase_jump(held, moved, AT, (-40e-9, -1e-9), (3e-9, 60e-9))


def test_phase_jump_refuses_edges_out_of_order():
    held, moved = edges()
    moved[10], moved[11] = moved[11], moved[10]
    with pytest.raises(MeasureError):
        carry.phase_jump(held, moved, AT, (-40e-9, -1e-9), (3e-9, 60e-9))


def test_phase_jump_refuses_swapped_spans():
    held, moved = edges()
    with pytest.raises(MeasureError):
        carry.phase_jump(held, moved, AT, (3e-9, 60e-9), (-40e-9, -1e-9))

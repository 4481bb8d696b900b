#-------------------------------------------------------------------------------
# test_loop_bench.py  Settling run start and judgment, reference edges
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop
from clockgen.measure import MeasureError


#-------------------------------------------------------------------------------
# starting phase
#-------------------------------------------------------------------------------
def test_phase_zero_when_at_lock_point():
    assert loop.starting_phase(-172e-12, 172e-12, 600e6, 15) == pytest.approx(0.0, abs=1e-9)


def test_late_edge_gains_phase():
    # an edge 1 ns late needs 0.6 cycles more at 600 MHz
    assert loop.starting_phase(-172e-12 + 1e-9, 172e-12, 600e6, 15) == pytest.approx(0.6)


def test_early_edge_wraps_within_one_divided_period():
    # 1 ns early: -0.6 cycles, the same edge timing as 14.4 cycles
    assert loop.starting_phase(-172e-12 - 1e-9, 172e-12, 600e6, 15) == pytest.approx(14.4)


def test_phase_moves_edge_by_its_cycles():
    offset, lead, f = 3.3e-9, 150e-12, 590e6
    phase = loop.starting_phase(offset, lead, f, 15)
    moved = offset - phase / f
    assert (moved + lead) * f / 15 == pytest.approx(round((moved + lead) * f / 15), abs=1e-9)


#-------------------------------------------------------------------------------
# reference edges
#-------------------------------------------------------------------------------
def test_step_moves_later_edges_only():
    edges = loop.reference_edges(20e-9, 12, 9, 0.4e-9)
    assert np.allclose(np.diff(edges[:9]), loop.T_REF)
    assert edges[9] - edges[8] == pytest.approx(loop.T_REF + 0.4e-9)
    assert np.allclose(np.diff(edges[9:]), loop.T_REF)


def test_no_step_without_a_step_edge():
    assert np.allclose(np.diff(loop.reference_edges(20e-9, 12)), loop.T_REF)


#-------------------------------------------------------------------------------
# settling run judgment
#-------------------------------------------------------------------------------
TAU  = 25e-12
LOCK = -224e-12


def settling_record(tail_rate=0.0, tail_errors=0):
    """96 cycles: 1 ns ahead at first, settled from cycle 60, then a ramp of tail_rate a cycle."""
    cycles = np.arange(96)
    offsets = LOCK - 1e-9 * np.exp(-cycles / 12.0) * np.cos(cycles / 9.0)
    offsets[60:] = LOCK + 3e-12 * np.sin(cycles[60:]) + tail_rate * (cycles[60:] - 60)
    errors = np.clip(np.round((offsets - LOCK) / -TAU), -6, 6).astype(int)
    errors[-20:] += tail_errors
    return errors, offsets


def test_settled_record_passes():
    errors, offsets = settling_record()
    faults, figures = loop.settled_window(errors, offsets, TAU)
    assert faults == []
    assert figures["phase_pp_ps"] == pytest.approx(1e12 * np.ptp(offsets[-20:]))
    assert figures["lock_offset_ps"] == pytest.approx(LOCK * 1e12, abs=1.0)
    assert abs(figures["drift_ps"]) < 2
    assert figures["worst_e"] == 0


def test_the_pull_in_before_the_window_is_not_judged():
    errors, offsets = settling_record()
    assert np.max(np.abs(errors[:40])) == 6
    assert loop.settled_window(errors, offsets, TAU)[0] == []


@pytest.mark.parametrize("rate", [3.9e-12, -3.9e-12])
def test_drifting_record_fails(rate):
    # the drift of the review's failing case, inside the line over the window
    errors, offsets = settling_record(tail_rate=rate)
    errors[-20:] = 0
    faults, figures = loop.settled_window(errors, offsets, TAU)
    assert len(faults) == 1 and "drifts" in faults[0]
    assert figures["drift_ps"] == pytest.approx(np.sign(rate) * 78, abs=3)
    assert figures["phase_pp_ps"] < 150


def test_reading_outside_the_line_fails():
    errors, offsets = settling_record()
    errors[-5] = 3
    faults, figures = loop.settled_window(errors, offsets, TAU)
    assert len(faults) == 1 and "outside" in faults[0]
    assert figures["worst_e"] == 3


@pytest.mark.parametrize("case", ["short", "unequal", "nan offset"])
def test_settled_window_garbled_input_fails(case):
    errors, offsets = settling_record()
    if case == "short":
        errors, offsets = errors[-19:], offsets[-19:]
    elif case == "unequal":
        errors = errors[:-1]
    else:
        offsets[-3] = np.nan
    with pytest.raises(MeasureError):
        loop.settled_window(errors, offsets, TAU)

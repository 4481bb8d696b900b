#-------------------------------------------------------------------------------
# test_loop_bench.py  Settling run start and reference edges of the loop bench
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop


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
    edges = loop.reference_edges(20e-9, 12, 9)
    assert np.allclose(np.diff(edges[:9]), loop.T_REF)
    assert edges[9] - edges[8] == pytest.approx(loop.T_REF + loop.STEP)
    assert np.allclose(np.diff(edges[9:]), loop.T_REF)

#-------------------------------------------------------------------------------
# test_supply_step.py  Known answers for the supply-step shift
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.measure import MeasureError
from clockgen.ngspice import SimError
from clockgen.supply_step import cycles, step_figures

VDD     = 1.8
AVERAGE = 4
STEP_AT = 200e-9
EDGE    = 10e-9
PERIOD  = 1 / 600e6


#-------------------------------------------------------------------------------
# cycle readings from a wave
#-------------------------------------------------------------------------------
def wave(rises, vdco, current, stop, points=40):
    """Square dco with the given rising edges, and vdco and iref as functions of time."""
    rises = np.asarray(rises)
    half = np.diff(rises).min() / 2
    ramp = half / 10
    corners = np.concatenate([[rises[0] - 2 * ramp],
                              np.stack([rises - ramp, rises + ramp, rises + half - ramp, rises + half + ramp],
                                       axis=1).ravel(), [stop]])
    levels = np.concatenate([[0.0], np.tile([0.0, VDD, VDD, 0.0], rises.size), [0.0]])
    t = np.union1d(np.linspace(0, stop, int(stop / half * points)), corners)
    return {"time": t, "v(dco)": np.interp(t, corners, levels), "v(vdco)": vdco(t), "i(vmeter)": current(t)}


def test_cycles_average_rate_and_cycle_means():
    # periods alternate 1.6 and 1.8 ns, so every pair of cycles spans 3.4 ns
    periods = np.tile([1.6e-9, 1.8e-9], 12)
    rises = 5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    found = wave(rises, lambda t: 1.5 + 1e6 * t, lambda t: np.full(t.size, -20e-6), rises[-1] + 2e-9)
    edges, rate, means = cycles(found, VDD / 2, 2)

    np.testing.assert_allclose(edges, rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(rate, 2 / 3.4e-9, rtol=1e-9)
    assert rate.size == rises.size - 2

    # a ramp's mean over a cycle is its value at the cycle's middle
    middles = 0.5 * (rises[1:] + rises[:-1])
    np.testing.assert_allclose(means["v(vdco)"], 1.5 + 1e6 * middles, rtol=0, atol=1e-8)
    np.testing.assert_allclose(means["i(vmeter)"], -20e-6, rtol=1e-9)


def test_cycles_needs_enough_edges():
    rises = 5e-9 + PERIOD * np.arange(15)
    found = wave(rises, lambda t: np.full(t.size, 1.5), lambda t: np.full(t.size, -20e-6), rises[-1] + 2e-9)
    with pytest.raises(MeasureError, match="edges"):
        cycles(found, VDD / 2, AVERAGE)


@pytest.mark.parametrize("garble", ["no vdco", "no current", "nan vdco", "nan dco"])
def test_cycles_garbled_wave_fails(garble):
    rises = 5e-9 + PERIOD * np.arange(40)
    found = wave(rises, lambda t: np.full(t.size, 1.5), lambda t: np.full(t.size, -20e-6), rises[-1] + 2e-9)
    if garble == "no vdco":
        del found["v(vdco)"]
    elif garble == "no current":
        del found["i(vmeter)"]
    else:
        key = "v(vdco)" if garble == "nan vdco" else "v(dco)"
        found[key] = found[key].copy()
        found[key][100] = np.nan
    with pytest.raises(MeasureError):
        cycles(found, VDD / 2, AVERAGE)


#-------------------------------------------------------------------------------
# shift, vdco and iref from two runs
#-------------------------------------------------------------------------------
COUNT   = 240
EDGES   = PERIOD * (0.3 + np.arange(COUNT))
FIRST   = int(np.searchsorted(EDGES, STEP_AT, "right"))                       # first edge after the step
SETTLED = int(np.searchsorted(EDGES, STEP_AT + EDGE + 2 * PERIOD, "right"))   # first edge of a settled cycle


def runs(rate_changes=(), vdco_changes=(), iref_changes=()):
    """Readings of a flat run and a stepped run that differs at the given cycles."""
    rate = np.full(COUNT - AVERAGE, 600e6)
    vdco = np.full(COUNT - 1, 1.5)
    iref = np.full(COUNT - 1, -20e-6)
    still = (EDGES, rate, {"v(vdco)": vdco, "i(vmeter)": iref})
    moved_rate, moved_vdco, moved_iref = rate.copy(), vdco.copy(), iref.copy()
    for index, share in rate_changes:
        moved_rate[index] *= 1 + share
    for index, volts in vdco_changes:
        moved_vdco[index] += volts
    for index, amps in iref_changes:
        moved_iref[index] += amps
    moved = (EDGES.copy(), moved_rate, {"v(vdco)": moved_vdco, "i(vmeter)": moved_iref})
    return moved, still


def after_step(cycles_after):
    """Index of the rate reading that ends cycles_after cycles after the step."""
    return FIRST + cycles_after - AVERAGE


@pytest.mark.parametrize("first, second", [(0.0012, -0.0018), (-0.0018, 0.0012)],
                         ids=["larger second", "larger first"])
def test_step_picks_the_larger_shift_of_either_sign(first, second):
    moved, still = runs([(after_step(3), first), (after_step(40), second)])
    found = step_figures(moved, still, STEP_AT, EDGE, AVERAGE)
    assert found["f0"] == pytest.approx(600e6, rel=1e-12)
    assert found["shift"] == pytest.approx(0.0018, rel=1e-9)


def test_step_ignores_readings_before_the_step():
    moved, still = runs([(after_step(-30), 0.01), (after_step(5), 0.0007)])
    assert step_figures(moved, still, STEP_AT, EDGE, AVERAGE)["shift"] == pytest.approx(0.0007, rel=1e-9)


def test_step_shift_is_relative_to_the_frequency_before_the_step():
    moved, still = runs([(after_step(5), 0.001)])
    still[1][:] = 500e6
    moved[1][:] = 500e6
    moved[1][after_step(5)] = 500.6e6
    assert step_figures(moved, still, STEP_AT, EDGE, AVERAGE)["shift"] == pytest.approx(0.0012, rel=1e-9)


@pytest.mark.parametrize("late", [False, True], ids=["larger first", "larger last"])
def test_step_vdco_and_iref_moves(late):
    # cycle mean k spans edges k and k + 1
    during, settled = FIRST - 1, SETTLED - 1
    big, small = (during + 30, during + 2) if late else (during + 2, during + 30)
    iref_big, iref_small = (settled + 40, settled) if late else (settled, settled + 40)
    moved, still = runs(vdco_changes=[(big, -6e-3), (small, 4e-3), (during - 3, 9e-3)],
                        iref_changes=[(during, 0.5e-6), (iref_big, -0.02e-6), (iref_small, 0.01e-6)])
    found = step_figures(moved, still, STEP_AT, EDGE, AVERAGE)
    assert found["v0"] == pytest.approx(1.5, rel=1e-12)
    assert found["i0"] == pytest.approx(-20e-6, rel=1e-12)
    assert found["vdco"] == pytest.approx(6e-3, rel=1e-9)
    assert found["iref"] == pytest.approx(0.001, rel=1e-9)
    assert found["iref_edge"] == pytest.approx(0.025, rel=1e-9)
    assert found["shift"] == 0.0


def test_step_levels_before_the_step_come_from_the_flat_run():
    moved, still = runs()
    still[2]["v(vdco)"][:FIRST - 1] = 1.48
    still[2]["v(vdco)"][FIRST - 11:FIRST - 1] = 1.52
    still[2]["i(vmeter)"][FIRST - 11:FIRST - 1] = -25e-6
    moved[2]["v(vdco)"][:] = still[2]["v(vdco)"]
    found = step_figures(moved, still, STEP_AT, EDGE, AVERAGE)
    assert found["v0"] == pytest.approx(1.52, rel=1e-12)
    assert found["i0"] == pytest.approx(-25e-6, rel=1e-12)


def test_step_runs_that_differ_before_the_step_fail():
    moved, still = runs([(after_step(5), 0.001)])
    moved[0][10] += 1e-12
    with pytest.raises(SimError, match="differ"):
        step_figures(moved, still, STEP_AT, EDGE, AVERAGE)


def test_step_needs_cycles_on_both_sides():
    moved, still = runs()
    short = (EDGES[:FIRST + 10], still[1][:FIRST + 6], still[2])
    with pytest.raises(MeasureError, match="few cycles"):
        step_figures(moved, short, STEP_AT, EDGE, AVERAGE)

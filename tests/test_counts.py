#-------------------------------------------------------------------------------
# test_counts.py  Known answers for prescaler counts, edges and modulus timing
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.counts import bracket, counts, divides, edge_time, in_order, modulus_margin, verdict
from clockgen import measure
from clockgen.measure import MeasureError

VDD       = 1.8
PERIOD    = 1.25e-9         # 800 MHz input
RAMP      = 20e-12
RELOADS   = 5
TOLERANCE = 0.15


def square(t, rises, high):
    """Pulses of the given high time at each rise, with RAMP edges."""
    corners = np.stack([rises - RAMP / 2, rises + RAMP / 2, rises + high - RAMP / 2, rises + high + RAMP / 2],
                       axis=1).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(t, corners, levels, left=0.0, right=0.0)


def grid(stop, extra=()):
    return np.union1d(np.arange(0, stop, RAMP / 4), extra)


def divider_run(ratios, release=10e-9, lag=0.3, cycle_error=None, reload_after_div=False):
    """psc_out and div of a divider that counts the given N in turn.

    N = 4 P + S with P = 3: the first S prescaler cycles of each count take
    five input cycles and the rest four. div rises lag input cycles after the
    prescaler edge that reloads the counters, or with reload_after_div one
    prescaler cycle before it, as the first counters did.
    """
    start = release + 2 * PERIOD
    lengths = []
    for n in ratios:
        s = n - 12
        lengths += [5] * s + [4] * (3 - s)
    if cycle_error is not None:
        index, error = cycle_error
        lengths[index] += error
    pulses = start + PERIOD * np.concatenate([[0.0], np.cumsum(lengths)])
    launches = pulses[2:-1:3] if reload_after_div else pulses[0:-1:3]
    divs = launches + lag * PERIOD
    stop = pulses[-1] + 8 * PERIOD
    t = grid(stop)
    return {"time": t, "v(psc_out)": square(t, pulses, PERIOD), "v(div)": square(t, divs, 2 * PERIOD),
            "period": PERIOD, "release": release}


#-------------------------------------------------------------------------------
# reload counts
#-------------------------------------------------------------------------------
def test_counts_of_a_correct_divider():
    data = divider_run([12, 13, 14, 15, 12, 13, 14])
    found = counts(data, VDD, RELOADS, TOLERANCE)
    assert found.tolist() == [12, 13, 14, 15, 12, 13]
    assert divides(found)


def test_counts_start_anywhere_in_the_order():
    found = counts(divider_run([14, 15, 12, 13, 14, 15, 12]), VDD, RELOADS, TOLERANCE)
    assert found.tolist() == [14, 15, 12, 13, 14, 15]
    assert divides(found)


def test_counts_of_a_reversed_order_do_not_divide():
    found = counts(divider_run([15, 14, 13, 12, 15, 14, 13]), VDD, RELOADS, TOLERANCE)
    assert found.tolist() == [15, 14, 13, 12, 15, 14]
    assert not divides(found)


def test_counts_of_a_reload_after_div_do_not_divide():
    # S steps at div, so the first counters' div intervals straddle two counts
    found = counts(divider_run([12, 13, 14, 15, 12, 13, 14, 15], reload_after_div=True), VDD, RELOADS, TOLERANCE)
    assert found.tolist() == [13, 14, 14, 13, 13, 14, 14]
    assert not divides(found)


def test_counts_refuse_a_prescaler_cycle_of_six():
    assert counts(divider_run([12, 13, 14, 15, 12, 13, 14], cycle_error=(6, 1)), VDD, RELOADS, TOLERANCE) is None


def test_counts_refuse_an_interval_off_the_input_grid():
    assert counts(divider_run([12, 13, 14, 15, 12, 13, 14], cycle_error=(7, 0.3)), VDD, RELOADS,
                  TOLERANCE) is None


def test_counts_take_the_input_period():
    data = divider_run([12, 13, 14, 15, 12, 13, 14])
    assert counts({**data, "period": 2 * PERIOD}, VDD, RELOADS, TOLERANCE) is None


def test_counts_skip_div_edges_before_release():
    data = divider_run([12, 13, 14, 15, 12, 13, 14])
    late = {**data, "release": data["release"] + 5 * PERIOD}
    assert counts(late, VDD, RELOADS, TOLERANCE).tolist() == [13, 14, 15, 12, 13]


def test_counts_need_enough_reloads():
    data = divider_run([12, 13, 14, 15])
    assert counts(data, VDD, RELOADS, TOLERANCE) is None
    assert counts(data, VDD, 4, TOLERANCE).tolist() == [12, 13, 14]


@pytest.mark.parametrize("key", ["time", "v(psc_out)", "v(div)", "period", "release"])
def test_counts_missing_input_fails(key):
    data = divider_run([12, 13, 14, 15, 12, 13, 14])
    del data[key]
    with pytest.raises(MeasureError):
        counts(data, VDD, RELOADS, TOLERANCE)


def test_counts_garbled_trace_fails():
    data = divider_run([12, 13, 14, 15, 12, 13, 14])
    data["v(div)"] = data["v(div)"].copy()
    data["v(div)"][500] = np.nan
    with pytest.raises(MeasureError):
        counts(data, VDD, RELOADS, TOLERANCE)


#-------------------------------------------------------------------------------
# verdict of a run that may be cut short
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("ratios, expected", [
    ([12, 13, 14, 15, 12, 13, 14], True),
    ([14, 15, 12, 13, 14], True),
    ([14, 13, 14, 15, 12, 13], True),
    ([12, 13, 14, 15], None),
    ([14, 13, 14, 15, 12], None),
    ([15, 14, 13, 12, 15, 14, 13], False),
    ([15, 15, 15, 15], False),
    ([12, 12, 12, 12, 12, 12], False),
    ([12, 13, 14], False),
], ids=["whole", "five reloads", "first count off", "three in order", "last three in order", "reversed",
        "three repeats", "no five", "two counts"])
def test_verdict(ratios, expected):
    assert verdict(divider_run(ratios), VDD, RELOADS, TOLERANCE) is expected


def test_verdict_refuses_a_wrong_cycle_at_once():
    data = divider_run([12, 13, 14, 15], cycle_error=(2, 1))
    assert verdict(data, VDD, RELOADS, TOLERANCE) is False


def test_verdict_agrees_with_counts_on_a_whole_run():
    for ratios in ([12, 13, 14, 15, 12, 13], [13, 12, 15, 14, 13, 12], [12, 13, 14, 15, 12, 13, 14]):
        data = divider_run(ratios)
        assert verdict(data, VDD, RELOADS, TOLERANCE) is divides(counts(data, VDD, RELOADS, TOLERANCE))


@pytest.mark.parametrize("counted, expected", [
    ([], True), ([14], True), ([15, 12, 13], True), ([12, 14], False), ([13, 13], False),
])
def test_in_order(counted, expected):
    assert in_order(counted) is expected


#-------------------------------------------------------------------------------
# division order
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("counted, expected", [
    ([12, 13, 14, 15], True),
    ([15, 12, 13, 14], True),
    ([9, 9, 13, 14, 15, 12], True),
    ([15, 14, 13, 12], False),
    ([12, 13, 15, 14], False),
    ([12, 12, 14, 15], False),
    ([13, 14, 15], False),
    ([24, 26, 28, 30], False),
], ids=["in order", "wrapped", "last four judged", "reversed", "two swapped", "repeat", "three", "doubled"])
def test_divides(counted, expected):
    assert divides(np.array(counted)) is expected


def test_divides_refuses_no_count():
    assert divides(None) is False


#-------------------------------------------------------------------------------
# edge time
#-------------------------------------------------------------------------------
def ramps(rise, fall, count=5):
    """Clock with linear edges of the given full-swing times."""
    starts = 1e-9 + 2e-9 * np.arange(count)
    corners = np.stack([starts, starts + rise, starts + 1e-9, starts + 1e-9 + fall], axis=1).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], count)
    t = np.union1d(np.arange(0, starts[-1] + 2e-9, 1e-12), corners)
    return t, np.interp(t, corners, levels)


def test_edge_time_of_linear_edges():
    # 10-70 % of a 100 ps ramp is 60 ps, read as 70 ps from 0 to 70 %
    t, v = ramps(100e-12, 200e-12)
    assert edge_time(t, v, VDD, "rise") == pytest.approx(70e-12, rel=1e-6)
    assert edge_time(t, v, VDD, "fall") == pytest.approx(140e-12, rel=1e-6)


def test_edge_time_needs_three_edges():
    t, v = ramps(100e-12, 200e-12, count=2)
    with pytest.raises(MeasureError, match="edges"):
        edge_time(t, v, VDD, "rise")


#-------------------------------------------------------------------------------
# modulus margin
#-------------------------------------------------------------------------------
MOD_RAMP = 50e-12
RELEASE  = 2e-9
RISES    = RELEASE + PERIOD * np.arange(24)


def modulus_run(moves, phases=(4, 9, 14, 19)):
    """Input clock, g1 falling in the high half of the given cycles, and mod moving at the given times.

    mod starts low and changes at each move with a MOD_RAMP edge.
    """
    rises = RISES
    t = grid(rises[-1] + 2 * PERIOD)
    clock = square(t, rises, PERIOD / 2)
    g1_falls = rises[list(phases)] + 0.3 * PERIOD
    g1 = VDD - square(t, g1_falls, PERIOD)
    corners, levels, level = [0.0], [0.0], 0.0
    for move in sorted(moves):
        corners += [move, move + MOD_RAMP]
        levels += [level, VDD - level]
        level = VDD - level
    mod = np.interp(t, corners + [t[-1]], levels + [level])
    return t, clock, g1, mod


@pytest.mark.parametrize("margins", [(0.5e-9, 0.2e-9), (0.2e-9, 0.5e-9)], ids=["least last", "least first"])
def test_modulus_margin_takes_the_least_margin(margins):
    # mod passes its 90 % point the margin before the phases of cycles 9 and 14
    moves = [RISES[9] - margins[0] - 0.9 * MOD_RAMP, RISES[14] - margins[1] - 0.9 * MOD_RAMP]
    t, clock, g1, mod = modulus_run(moves)
    assert modulus_margin(t, clock, g1, mod, VDD, RELEASE) == pytest.approx(0.2e-9, abs=1e-14)


def test_modulus_margin_is_negative_inside_a_phase():
    # the second move falls, so it passes 90 % first and 10 % last
    moves = [RISES[4] - 0.6e-9, RISES[9] + 0.1 * PERIOD]
    t, clock, g1, mod = modulus_run(moves)
    expected = -(0.1 * PERIOD + 0.9 * MOD_RAMP)
    assert modulus_margin(t, clock, g1, mod, VDD, RELEASE) == pytest.approx(expected, abs=1e-14)


def test_modulus_margin_ignores_moves_before_release():
    moves = [RISES[4] - 0.1e-9, RISES[9] - 0.4e-9]
    t, clock, g1, mod = modulus_run(moves)
    expected = 0.4e-9 - 0.9 * MOD_RAMP
    assert modulus_margin(t, clock, g1, mod, VDD, RISES[4]) == pytest.approx(expected, abs=1e-14)
    assert modulus_margin(t, clock, g1, mod, VDD, RELEASE) == pytest.approx(0.1e-9 - 0.9 * MOD_RAMP, abs=1e-14)


def test_modulus_margin_needs_a_move():
    t, clock, g1, mod = modulus_run([])
    with pytest.raises(MeasureError, match="modulus"):
        modulus_margin(t, clock, g1, mod, VDD, RELEASE)


#-------------------------------------------------------------------------------
# limit search
#-------------------------------------------------------------------------------
STEPS  = 32
WINDOW = (7, 23)


class Limit:
    """Works below the limit, and keeps every step tried."""

    def __init__(self, limit):
        self.limit = limit
        self.tried = []

    def __call__(self, step):
        self.tried.append(step)
        return step < self.limit


@pytest.mark.parametrize("limit", range(9, 23))
def test_bracket_inside_the_window_takes_four_trials(limit):
    works = Limit(limit)
    assert bracket(works, WINDOW, STEPS) == (limit - 1, limit)
    assert len(works.tried) == 4


@pytest.mark.parametrize("limit", [1, 2, 5, 8, 23, 25, 30, 31])
def test_bracket_outside_the_window_widens(limit):
    works = Limit(limit)
    assert bracket(works, WINDOW, STEPS) == (limit - 1, limit)
    assert len(works.tried) <= 4 + 5


@pytest.mark.parametrize("limit", range(1, 32))
def test_bracket_without_a_window_tries_what_bisect_tries(limit):
    works, halved = Limit(limit), Limit(limit)
    found = bracket(works, (STEPS, STEPS), STEPS)
    if limit > 1:
        assert found[0] == measure.bisect(halved, 0, STEPS, 5)
        assert works.tried == halved.tried
    assert found == (limit - 1, limit)


def test_bracket_without_a_failure_ends_next_to_the_far_end():
    works = Limit(40)
    assert bracket(works, WINDOW, STEPS) == (STEPS - 1, None)
    assert max(works.tried) == STEPS - 1


def test_bracket_without_a_success_returns_step_zero():
    works = Limit(0)
    assert bracket(works, WINDOW, STEPS) == (0, 1)


def test_bracket_clips_the_window():
    works = Limit(3)
    assert bracket(works, (-4, 4), STEPS) == (2, 3)
    assert all(0 < step < 4 for step in works.tried)
    assert len(works.tried) == 2


def test_bracket_with_a_window_beyond_the_far_end_halves_the_whole_range():
    works = Limit(20)
    assert bracket(works, (36, 44), STEPS) == (19, 20)
    assert works.tried == [16, 24, 20, 18, 19]


def test_bracket_needs_a_step():
    with pytest.raises(MeasureError):
        bracket(Limit(1), WINDOW, 0)

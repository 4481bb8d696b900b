#-------------------------------------------------------------------------------
# test_ratios.py  Known answers for post-divider select changes and edge errors
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.measure import MeasureError
from clockgen.ratios import changes, settled_errors, switching_errors

VDD    = 1.8
PERIOD = 1 / 600e6
RAMP   = 50e-12


#-------------------------------------------------------------------------------
# select changes
#-------------------------------------------------------------------------------
def select(t, moves):
    corners, values, level = [0.0], [0.0], 0.0
    for time in moves:
        corners += [time, time + RAMP]
        values += [level, VDD - level]
        level = VDD - level
    return np.interp(t, corners + [t[-1] + 1e-9], values + [level])


def test_changes_merge_the_bits_of_a_two_bit_change():
    t = np.arange(0, 100e-9, 5e-12)
    sel1 = select(t, [10e-9, 40e-9 + 0.9 * PERIOD, 70e-9])
    sel0 = select(t, [25e-9, 40e-9])
    found = changes(t, VDD / 2, sel1, sel0, PERIOD, 4)
    np.testing.assert_allclose(found, np.array([10e-9, 25e-9, 40e-9, 70e-9]) + RAMP / 2, rtol=0, atol=1e-15)


def test_changes_keep_bits_a_period_apart_separate():
    t = np.arange(0, 100e-9, 5e-12)
    sel1 = select(t, [40e-9 + 1.2 * PERIOD])
    sel0 = select(t, [40e-9])
    assert changes(t, VDD / 2, sel1, sel0, PERIOD, 2).size == 2
    with pytest.raises(MeasureError, match="select changes"):
        changes(t, VDD / 2, sel1, sel0, PERIOD, 1)


def test_changes_count_must_match():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(MeasureError, match="0 select changes"):
        changes(t, VDD / 2, select(t, []), select(t, []), PERIOD, 3)


#-------------------------------------------------------------------------------
# settled intervals
#-------------------------------------------------------------------------------
def divided(ratio, count, start=10 * PERIOD):
    rises = start + ratio * PERIOD * np.arange(count)
    return rises, rises + ratio * PERIOD / 2


@pytest.mark.parametrize("ratio", [1, 2, 4])
def test_settled_clean_division(ratio):
    rises, falls = divided(ratio, 12)
    start, stop = rises[1] - 0.3 * PERIOD, rises[9] - 0.3 * PERIOD
    assert settled_errors(rises, falls, start, stop, ratio, False, PERIOD) == 0


def test_settled_missing_edge():
    # one rise lost: one double interval and one rise short
    rises, falls = divided(2, 12)
    start, stop = rises[1] - 0.3 * PERIOD, rises[9] - 0.3 * PERIOD
    assert settled_errors(np.delete(rises, 5), falls, start, stop, 2, False, PERIOD) == 2


@pytest.mark.parametrize("judged, expected", [(1, 30), (4, 20)], ids=["half ratio", "double ratio"])
def test_settled_wrong_ratio(judged, expected):
    # /2 edges judged as /1: every interval and eight edges of each kind short;
    # judged as /4: every interval and four edges of each kind extra
    rises, falls = divided(2, 12)
    start, stop = rises[1] - 0.3 * PERIOD, rises[9] - 0.3 * PERIOD
    assert settled_errors(rises, falls, start, stop, judged, False, PERIOD) == expected


def test_settled_stop_code():
    rises, falls = divided(2, 12)
    start, stop = rises[1] - 0.3 * PERIOD, rises[4] - 0.3 * PERIOD
    assert settled_errors(rises, falls, start, stop, 0, False, PERIOD) == 6
    assert settled_errors(rises, falls, start, stop, 0, True, PERIOD) == 7
    assert settled_errors(rises, falls, rises[-1] + 1.5 * PERIOD, rises[-1] + 9 * PERIOD, 0, False, PERIOD) == 0
    assert settled_errors(rises, falls, rises[-1] + 1.5 * PERIOD, rises[-1] + 9 * PERIOD, 0, True, PERIOD) == 1


#-------------------------------------------------------------------------------
# switching intervals
#-------------------------------------------------------------------------------
def one_to_four(runt=None):
    """/1 for ten cycles, then /4 from 12 periods on, with a runt high phase if asked."""
    rises = list(PERIOD * np.arange(10)) + [12 * PERIOD, 16 * PERIOD]
    falls = list(PERIOD * (np.arange(10) + 0.5)) + [14 * PERIOD, 18 * PERIOD]
    if runt is not None:
        rises.append(10.6 * PERIOD)
        falls.append((10.6 + runt) * PERIOD)
    return np.sort(rises), np.sort(falls)


def test_switching_clean_change():
    rises, falls = one_to_four()
    assert switching_errors(rises, falls, 5 * PERIOD, 20 * PERIOD, 1, 4, PERIOD) == 0
    assert switching_errors(rises, falls, 5 * PERIOD, 20 * PERIOD, 4, 1, PERIOD) == 0


@pytest.mark.parametrize("runt, expected", [(0.15, 1), (0.3, 0)])
def test_switching_runt_phase(runt, expected):
    # the rule allows a phase down to a quarter period short of half the faster clock
    rises, falls = one_to_four(runt)
    assert switching_errors(rises, falls, 5 * PERIOD, 20 * PERIOD, 1, 4, PERIOD) == expected


def test_switching_short_period():
    # every phase passes as /4, but one period is 3.6 clk periods long
    rises = np.array([0.0, 4.0, 7.6, 11.6]) * PERIOD
    falls = np.array([2.0, 5.8, 9.6, 13.6]) * PERIOD
    assert switching_errors(rises, falls, 1 * PERIOD, 14 * PERIOD, 4, 4, PERIOD) == 1
    assert switching_errors(rises, falls, 1 * PERIOD, 14 * PERIOD, 4, 2, PERIOD) == 0


def test_switching_from_stop_takes_the_running_ratio():
    rises, falls = one_to_four(0.15)
    assert switching_errors(rises, falls, 5 * PERIOD, 20 * PERIOD, 0, 1, PERIOD) == 1


def test_switching_with_no_edges():
    rises, falls = one_to_four()
    assert switching_errors(rises, falls, 30 * PERIOD, 40 * PERIOD, 1, 4, PERIOD) == 0


@pytest.mark.parametrize("garble", ["nan", "backwards"])
def test_garbled_edges_fail(garble):
    rises, falls = one_to_four()
    if garble == "nan":
        rises[3] = np.nan
    else:
        rises[[3, 4]] = rises[[4, 3]]
    with pytest.raises(MeasureError):
        settled_errors(rises, falls, 5 * PERIOD, 20 * PERIOD, 1, False, PERIOD)
    with pytest.raises(MeasureError):
        switching_errors(rises, falls, 5 * PERIOD, 20 * PERIOD, 1, 4, PERIOD)

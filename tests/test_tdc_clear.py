#-------------------------------------------------------------------------------
# test_tdc_clear.py  Known answers for the sign detector's clear cases
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.clearing import clear_releases, clear_source, cleared_plan, power_up_plan, wrong_readings
from clockgen.measure import MeasureError

PERIOD  = 25e-9
START   = 5e-9
DELAY   = 0.3e-9
SPACING = 8e-9
EDGE    = 50e-12
VDD     = 1.8
NS      = 1e-9


#-------------------------------------------------------------------------------
# plans
#-------------------------------------------------------------------------------
def test_leading_case_starts_from_two_bare_ref_edges():
    plan = cleared_plan([-1 * NS], START, PERIOD, DELAY, SPACING)
    ref = START + PERIOD * np.arange(plan.cycles)
    assert plan.cycles == 5
    assert plan.edges == pytest.approx(list(ref[2:5] - 1 * NS))
    assert not np.any((np.array(plan.edges) > ref[0]) & (np.array(plan.edges) < ref[1]))
    assert plan.stale == [2] and plan.judged == [4] and plan.expected == [1]
    assert plan.pulses == [pytest.approx((ref[2] + PERIOD / 2 + DELAY, ref[3] + PERIOD / 2 + DELAY))]


def test_lagging_case_starts_from_two_div_edges_in_one_period():
    plan = cleared_plan([1 * NS], START, PERIOD, DELAY, SPACING)
    ref = START + PERIOD * np.arange(plan.cycles)
    assert plan.cycles == 4
    assert plan.edges == pytest.approx([ref[0] + 8.5 * NS, ref[0] + 16.5 * NS, ref[1] + 1 * NS, ref[2] + 1 * NS,
                                        ref[3] + 1 * NS])
    assert plan.stale == [1] and plan.judged == [3] and plan.expected == [0]


def test_near_offsets_are_taken_from_the_detector_zero():
    zero = 0.25 * NS
    plan = cleared_plan([-0.2 * NS, 0.2 * NS, 1 * NS], START, PERIOD, DELAY, SPACING, zero=zero)
    ref = START + PERIOD * np.arange(plan.cycles)
    assert plan.edges[:3] == pytest.approx(list(ref[2:5] - 0.45 * NS))
    assert plan.edges[5] == pytest.approx(ref[6] - 0.05 * NS)
    assert plan.edges[10] == pytest.approx(ref[10] + 1 * NS)
    assert plan.expected == [1, 0, 0]
    with pytest.raises(MeasureError):
        cleared_plan([1 * NS], START, PERIOD, DELAY, SPACING, zero=2 * NS)


def test_clear_falls_after_ref_falling_edge_and_covers_one_ref_edge():
    plan = cleared_plan([-12 * NS, 12 * NS], START, PERIOD, DELAY, SPACING)
    for (rise, fall), judged in zip(plan.pulses, plan.judged):
        ref = START + PERIOD * judged
        assert fall == pytest.approx(ref - PERIOD / 2 + DELAY)
        assert rise == pytest.approx(ref - 3 * PERIOD / 2 + DELAY)
    # the earliest div edge of the judged cycle comes after the release
    assert plan.edges[2] == pytest.approx(plan.pulses[0][1] + 0.2 * NS)


def test_cases_follow_each_other():
    plan = cleared_plan([-12 * NS, -1 * NS, 1 * NS, 12 * NS], START, PERIOD, DELAY, SPACING)
    assert plan.cycles == 18
    assert plan.judged == [4, 9, 13, 17]
    assert plan.expected == [1, 1, 0, 0]
    assert np.all(np.diff(plan.edges) > 0)
    assert plan.edges[-1] < START + plan.cycles * PERIOD


def test_power_up_plan():
    plan = power_up_plan(-12 * NS, START, PERIOD, DELAY, 0.1 * NS, 3)
    assert plan.cycles == 4
    assert plan.edges == pytest.approx([18 * NS, 43 * NS, 68 * NS])
    assert plan.pulses == [pytest.approx((0.1 * NS, 17.8 * NS))]
    assert plan.judged == [1, 2, 3] and plan.expected == [1, 1, 1]
    late = power_up_plan(1 * NS, START, PERIOD, DELAY, 0.1 * NS, 2)
    assert late.edges == pytest.approx([6 * NS, 31 * NS, 56 * NS])
    assert late.expected == [0, 0]


@pytest.mark.parametrize("offsets", [[], [0.0], [13 * NS], [np.nan]])
def test_plan_refuses_bad_offsets(offsets):
    with pytest.raises(MeasureError):
        cleared_plan(offsets, START, PERIOD, DELAY, SPACING)


def test_plan_refuses_setting_edges_past_the_period():
    with pytest.raises(MeasureError):
        cleared_plan([12 * NS], START, PERIOD, DELAY, 14 * NS)


#-------------------------------------------------------------------------------
# clear source
#-------------------------------------------------------------------------------
def test_clear_source_points():
    points = clear_source([(10 * NS, 20 * NS)], EDGE)
    assert [high for _, high in points] == [False, False, True, True, False]
    assert [time for time, _ in points] == pytest.approx([0.0, 10 * NS, 10 * NS + EDGE, 20 * NS, 20 * NS + EDGE])
    assert clear_source([(None, 5 * NS)], EDGE)[0] == (0.0, True)


def test_clear_source_refuses_overlap():
    with pytest.raises(MeasureError):
        clear_source([(10 * NS, 20 * NS), (15 * NS, 30 * NS)], EDGE)
    with pytest.raises(MeasureError):
        clear_source([(10 * NS, 9 * NS)], EDGE)


#-------------------------------------------------------------------------------
# readings
#-------------------------------------------------------------------------------
def test_wrong_readings_counts_swapped_signs():
    lead = [0, 1, 1, 0, 1, 0]
    assert wrong_readings(lead, [1, 3], [1, 0]) == 0
    assert wrong_readings(lead, [1, 3], [0, 1]) == 2
    assert wrong_readings(lead, [4, 5], [1, 1]) == 1


@pytest.mark.parametrize("lead, judged, expected", [
    ([0, 1], [2], [1]),
    ([0, 1], [], []),
    ([0, 1], [0, 1], [1]),
    ([0, 2], [1], [1]),
    ([0, 1], [1], [3]),
])
def test_wrong_readings_refuses_garbled_input(lead, judged, expected):
    with pytest.raises(MeasureError):
        wrong_readings(lead, judged, expected)


def ramp_wave(ref_rises, clear_falls, stop):
    t = np.arange(0, stop, 10e-12)
    ref = np.zeros_like(t)
    for rise in ref_rises:
        ref[(t >= rise) & (t < rise + PERIOD / 2)] = VDD
    clear = np.full_like(t, VDD)
    for fall in clear_falls:
        clear[t >= fall] = 0.0
    return t, ref, clear


def test_clear_releases_after_ref_falling_edge():
    t, ref, clear = ramp_wave([5 * NS, 30 * NS], [17.8 * NS], 50 * NS)
    assert clear_releases(t, clear, ref, VDD / 2, PERIOD) == pytest.approx([0.3 * NS], abs=20e-12)


def test_clear_releases_refuses_a_release_on_the_rising_edge():
    t, ref, clear = ramp_wave([5 * NS, 30 * NS], [30.3 * NS], 50 * NS)
    with pytest.raises(MeasureError):
        clear_releases(t, clear, ref, VDD / 2, PERIOD)


def test_clear_releases_refuses_a_clear_that_never_falls():
    t, ref, clear = ramp_wave([5 * NS, 30 * NS], [], 50 * NS)
    with pytest.raises(MeasureError):
        clear_releases(t, clear, ref, VDD / 2, PERIOD)

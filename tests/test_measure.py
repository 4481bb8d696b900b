#-------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the measurement code
#-------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from clockgen import measure
from clockgen.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD   = 1.8


#-------------------------------------------------------------------------------
# signals
#-------------------------------------------------------------------------------
def clock(period, width, edge, cycles, delay=1e-9, seed=1):
    """Trapezoid clock from 0 to VDD on a jittered time grid.

    The grid step stays under half an edge, so both samples around a crossing
    lie on the same ramp and linear interpolation is exact there.
    """
    starts = delay + period * np.arange(cycles)
    corners = np.stack([starts, starts + edge, starts + edge + width, starts + 2 * edge + width], axis=1)
    levels = np.tile([0.0, VDD, VDD, 0.0], cycles)
    step = edge / 3
    rng = np.random.default_rng(seed)
    t = np.cumsum(step * rng.uniform(0.5, 1.0, int((delay + cycles * period) / (0.5 * step))))
    t = np.concatenate([[0.0], t[t < delay + cycles * period]])
    return t, np.interp(t, corners.ravel(), levels), starts


def pulse_train(rises, width, edge, stop, step=20e-12):
    """Trapezoid pulses from 0 to VDD that rise at the given times, sampled every step."""
    rises = np.asarray(rises, dtype=float)
    corners = np.stack([rises, rises + edge, rises + edge + width, rises + 2 * edge + width], axis=1)
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.interp(t, corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], rises.size))


def sine_trace(frequency, cycles, points=64, phase=0.0):
    t = np.arange(int(cycles * points) + 1) / (frequency * points)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def dac_outputs(weights):
    """Output of a binary DAC at every code, bit k having weights[k]."""
    codes = np.arange(2 ** len(weights))
    bits = (codes[:, None] >> np.arange(len(weights))) & 1
    return bits @ np.asarray(weights, dtype=float)


def full_sweep_dnl(weights):
    outputs = dac_outputs(weights)
    steps = np.diff(outputs)
    lsb = (outputs[-1] - outputs[0]) / (outputs.size - 1)
    return np.max(np.abs(steps / lsb - 1))


def carries(outputs, bits=8):
    return {c: outputs[c] for k in range(bits) for c in (2 ** k - 1, 2 ** k)}


def read_table(name):
    return np.loadtxt(CASES / name, delimiter=",", skiprows=1)


#-------------------------------------------------------------------------------
# crossings and frequency
#-------------------------------------------------------------------------------
def test_crossings_rise_and_fall_at_quarter_level():
    t, v, starts = clock(period=4e-9, width=0.8e-9, edge=0.2e-9, cycles=5)

    # a quarter level tells a mirrored interpolation from a correct one
    rise = measure.crossings(t, v, VDD / 4, "rise")
    fall = measure.crossings(t, v, VDD / 4, "fall")
    np.testing.assert_allclose(rise, starts + 0.05e-9, rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, starts + 1.15e-9, rtol=0, atol=1e-15)

    both = measure.crossings(t, v, VDD / 4, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])), rtol=0, atol=1e-15)


def test_crossings_refuse_unknown_edge():
    t, v, _ = clock(period=4e-9, width=2e-9, edge=0.2e-9, cycles=3)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, VDD / 2, "rising")


def test_frequency_of_square_wave():
    period = 1 / 543.21e6
    t, v, _ = clock(period=period, width=0.5 * period - 0.15e-9, edge=0.15e-9, cycles=40)
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(543.21e6, rel=1e-9)
    assert measure.frequency(t, v, VDD / 2, skip=10) == pytest.approx(543.21e6, rel=1e-9)


def test_frequency_of_sine():
    t, v = sine_trace(40e6, cycles=30.3, points=53, phase=0.4)
    assert measure.frequency(t, v, 0.0) == pytest.approx(40e6, rel=1e-6)


def test_frequency_counts_only_rising_edges():
    t, v, _ = clock(period=2e-9, width=0.3e-9, edge=0.1e-9, cycles=20)
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(500e6, rel=1e-9)


def test_frequency_needs_enough_edges():
    t, v, _ = clock(period=2e-9, width=1e-9, edge=0.1e-9, cycles=4)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.frequency(t, v, VDD / 2, skip=2)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(v), VDD / 2)


#-------------------------------------------------------------------------------
# frequency over whole cycles in a window
#-------------------------------------------------------------------------------
def test_cycle_frequency_of_square_wave():
    period = 1 / 612.5e6
    t, v, _ = clock(period=period, width=0.5 * period - 0.1e-9, edge=0.1e-9, cycles=9, delay=0.3e-9)
    assert measure.cycle_frequency(t, v, VDD / 2) == pytest.approx(612.5e6, rel=1e-9)
    assert measure.cycle_frequency(t, v, VDD / 2, cycle=4) == pytest.approx(612.5e6, rel=1e-9)


def test_cycle_frequency_counts_rising_edges_only():
    t, v, _ = clock(period=2e-9, width=0.3e-9, edge=0.1e-9, cycles=8, delay=0.5e-9)
    assert measure.cycle_frequency(t, v, VDD / 2) == pytest.approx(500e6, rel=1e-9)


def test_cycle_frequency_averages_whole_cycles():
    # periods 1.6, 1.7, 1.6, 1.8 ns repeat, as a prescaler's states load the ring
    pattern = np.array([1.6e-9, 1.7e-9, 1.6e-9, 1.8e-9])
    rises = 0.4e-9 + np.concatenate([[0.0], np.cumsum(np.tile(pattern, 3))[:10]])
    t, v = pulse_train(rises, 0.6e-9, 0.1e-9, rises[-1] + 1.0e-9)
    assert measure.cycle_frequency(t, v, VDD / 2, cycle=4) == pytest.approx(4 / pattern.sum(), rel=1e-9)
    assert measure.cycle_frequency(t, v, VDD / 2, cycle=1) == pytest.approx(10 / (rises[-1] - rises[0]),
                                                                            rel=1e-9)


def test_cycle_frequency_of_a_slow_window():
    # three periods at 306 MHz in a 12 ns window: four edges at this phase, three at others
    period = 1 / 306e6
    rises = 0.2e-9 + period * np.arange(4)
    t, v = pulse_train(rises, 0.5 * period, 0.1e-9, 12e-9)
    assert measure.cycle_frequency(t, v, VDD / 2) == pytest.approx(306e6, rel=1e-9)
    rises = 3.0e-9 + period * np.arange(4)
    t, v = pulse_train(rises[rises < 12e-9], 0.5 * period, 0.1e-9, 12e-9)
    with pytest.raises(MeasureError, match="3 rising edges"):
        measure.cycle_frequency(t, v, VDD / 2)


@pytest.mark.parametrize("dropped", [1, 4, 7, 9], ids=["second", "fifth", "eighth", "last"])
def test_cycle_frequency_refuses_a_missing_edge(dropped):
    rises = 0.5e-9 + 1.6e-9 * np.arange(10)
    t, v = pulse_train(np.delete(rises, dropped), 0.7e-9, 0.1e-9, 16.5e-9)
    with pytest.raises(MeasureError, match="missing"):
        measure.cycle_frequency(t, v, VDD / 2)


def test_cycle_frequency_refuses_a_ring_that_stops():
    rises = 0.5e-9 + 1.6e-9 * np.arange(6)
    t, v = pulse_train(rises, 0.7e-9, 0.1e-9, 16.5e-9)
    with pytest.raises(MeasureError, match="stopped"):
        measure.cycle_frequency(t, v, VDD / 2)


def test_cycle_frequency_needs_whole_cycles():
    rises = 0.3e-9 + 1.6e-9 * np.arange(4)
    t, v = pulse_train(rises, 0.7e-9, 0.1e-9, 6.5e-9)
    assert measure.cycle_frequency(t, v, VDD / 2) == pytest.approx(625e6, rel=1e-9)
    with pytest.raises(MeasureError, match="5 needed"):
        measure.cycle_frequency(t, v, VDD / 2, cycle=4)
    with pytest.raises(MeasureError, match="5 needed"):
        measure.cycle_frequency(t, v, VDD / 2, least=4)
    with pytest.raises(MeasureError):
        measure.cycle_frequency(t, np.zeros_like(v), VDD / 2)
    with pytest.raises(MeasureError):
        measure.cycle_frequency(t, v, VDD / 2, cycle=0)


#-------------------------------------------------------------------------------
# garbled traces
#-------------------------------------------------------------------------------
def garbled_traces():
    t, v = sine_trace(100e6, cycles=5)
    with_nan = v.copy()
    with_nan[40] = np.nan
    with_inf = t.copy()
    with_inf[-1] = np.inf
    backwards = t.copy()
    backwards[[30, 31]] = backwards[[31, 30]]
    return {
        "nan value":       (t, with_nan),
        "infinite time":   (with_inf, v),
        "time backwards":  (backwards, v),
        "unequal lengths": (t, v[:-1]),
        "single sample":   (t[:1], v[:1]),
        "two-dimensional": (t[None, :], v[None, :]),
    }


@pytest.mark.parametrize("case", list(garbled_traces()))
def test_garbled_trace_fails(case):
    t, v = garbled_traces()[case]
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)
    with pytest.raises(MeasureError):
        measure.cycle_frequency(t, v, 0.0)
    with pytest.raises(MeasureError):
        measure.average_power(t, v, VDD)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 100e6, 10e6)


#-------------------------------------------------------------------------------
# edge offsets and peak to peak
#-------------------------------------------------------------------------------
REFERENCE = 1e-9 + 25e-9 * np.arange(10)


def test_edge_offsets_divided_leading_is_negative():
    offsets = measure.edge_offsets(REFERENCE, REFERENCE - 120e-12)
    np.testing.assert_allclose(offsets, -120e-12, rtol=0, atol=1e-18)


def test_edge_offsets_divided_lagging_is_positive():
    offsets = measure.edge_offsets(REFERENCE, REFERENCE + 80e-12)
    np.testing.assert_allclose(offsets, 80e-12, rtol=0, atol=1e-18)


def test_edge_offsets_pick_the_nearest_edge():
    divided = np.sort(np.concatenate([REFERENCE - 3e-9, REFERENCE + 5e-9]))
    np.testing.assert_allclose(measure.edge_offsets(REFERENCE, divided), -3e-9, rtol=0, atol=1e-18)

    divided = np.sort(np.concatenate([REFERENCE - 5e-9, REFERENCE + 3e-9]))
    np.testing.assert_allclose(measure.edge_offsets(REFERENCE, divided), 3e-9, rtol=0, atol=1e-18)

    # one divided edge serves every reference edge
    offsets = measure.edge_offsets(REFERENCE[:3], REFERENCE[1:2] - 1e-9)
    np.testing.assert_allclose(offsets, [24e-9, -1e-9, -26e-9], rtol=0, atol=1e-18)


@pytest.mark.parametrize("reference, divided", [
    (REFERENCE, []),
    ([], REFERENCE),
    (REFERENCE[::-1], REFERENCE),
    (REFERENCE, np.concatenate([REFERENCE[:3], REFERENCE[:3]])),
    (np.append(REFERENCE, np.nan), REFERENCE),
    (REFERENCE, np.append(REFERENCE, np.nan)),
], ids=["no divided", "no reference", "reference backwards", "divided repeats",
        "reference nan", "divided nan"])
def test_edge_offsets_garbled_input_fails(reference, divided):
    with pytest.raises(MeasureError):
        measure.edge_offsets(reference, divided)


@pytest.mark.parametrize("values", [[50.0, 0.0, 7.0, -2.0, 1.0], [50.0, 0.0, -7.0, 2.0, 1.0],
                                    [50.0, 1.0, -2.0, 7.0, 0.0], [50.0, 1.0, 2.0, -7.0, 0.0]])
def test_peak_to_peak_of_the_tail(values):
    assert measure.peak_to_peak(values, 4) == 9.0


@pytest.mark.parametrize("values, last", [([1.0, 2.0, 3.0], 4), ([1.0, 2.0, 3.0], 1),
                                          ([1.0, np.nan, 3.0], 3), ([1.0, 2.0, np.inf], 2)],
                         ids=["too few", "one value", "nan", "infinite"])
def test_peak_to_peak_garbled_input_fails(values, last):
    with pytest.raises(MeasureError):
        measure.peak_to_peak(values, last)


#-------------------------------------------------------------------------------
# spurs
#-------------------------------------------------------------------------------
CARRIER = 500e6
OFFSET  = 40e6


def carrier_trace(periods, start=0.37e-9, points=64):
    return start + np.arange(int(periods * points * CARRIER / OFFSET) + 1) / (CARRIER * points)


@pytest.mark.parametrize("index", [0.02, 0.002])
def test_spur_of_amplitude_modulation(index):
    t = carrier_trace(10)
    v = (1 + index * np.cos(2 * np.pi * OFFSET * t)) * np.cos(2 * np.pi * CARRIER * t)
    expected = 20 * np.log10(index / 2)
    assert measure.spur_dbc(t, v, CARRIER, OFFSET) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("index", [0.1, 0.01])
def test_spur_of_phase_modulation(index):
    t = carrier_trace(10)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * CARRIER * t + index * np.sin(2 * np.pi * OFFSET * t)))
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    assert measure.spur_dbc(t, v, CARRIER, OFFSET) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_the_larger_sideband(lower, upper):
    t = carrier_trace(10)
    v = (np.cos(2 * np.pi * CARRIER * t) + lower * np.cos(2 * np.pi * (CARRIER - OFFSET) * t)
         + upper * np.cos(2 * np.pi * (CARRIER + OFFSET) * t))
    assert measure.spur_dbc(t, v, CARRIER, OFFSET) == pytest.approx(-40.0, abs=0.1)


def test_spur_of_weak_sideband_on_shortest_trace():
    t = carrier_trace(6.2)
    v = (1 + 0.002 * np.cos(2 * np.pi * OFFSET * t)) * np.cos(2 * np.pi * CARRIER * t)
    assert measure.spur_dbc(t, v, CARRIER, OFFSET) == pytest.approx(-60.0, abs=0.2)


def test_spur_needs_enough_offset_periods():
    t = carrier_trace(5.5)
    v = np.cos(2 * np.pi * CARRIER * t)
    with pytest.raises(MeasureError, match="periods"):
        measure.spur_dbc(t, v, CARRIER, OFFSET)


def dco_clock(carrier, offset, periods, wobble, toggle, edge=30e-12, seed=3):
    """Trapezoid clock whose edges move by wobble sin(2 pi offset t), and by
    +-toggle in alternate offset periods, on a jittered grid that holds its corners."""
    ratio = int(round(carrier / offset))
    cycles = np.arange(int(periods * ratio) + 2)
    starts = cycles / carrier
    shift = wobble * np.sin(2 * np.pi * offset * starts + 0.4) + toggle * np.where(cycles // ratio % 2, -1.0, 1.0)
    rises = starts + shift
    falls = rises + 0.5 / carrier
    corners = np.sort(np.concatenate([rises, rises + edge, falls, falls + edge]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    rng = np.random.default_rng(seed)
    grid = np.cumsum(rng.uniform(0.5, 1.0, int(periods / offset * carrier * 40)) / (carrier * 25))
    t = np.union1d(grid, corners)
    t = t[(t > 0) & (t <= periods / offset + 0.1e-9)]
    return t, np.interp(t, corners, levels)


@pytest.mark.parametrize("wobble", [2e-12, 0.5e-12])
def test_spur_of_a_clock_over_eight_periods(wobble):
    # a code toggling every reference cycle puts sidebands at half the
    # offset some 25 dB above the spur, four bins from it
    t, v = dco_clock(600e6, 40e6, 8, wobble, 20e-12)
    index = 2 * np.pi * 600e6 * wobble
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    assert measure.spur_dbc(t, v, 600e6, 40e6) == pytest.approx(expected, abs=1.0)


def test_spur_of_a_clock_with_a_toggle_alone():
    t, v = dco_clock(600e6, 40e6, 8, 0.0, 20e-12)
    assert measure.spur_dbc(t, v, 600e6, 40e6) < -90


def test_spur_refuses_a_trace_at_another_carrier():
    t, v = dco_clock(560e6, 40e6, 8, 2e-12, 0.0)
    with pytest.raises(MeasureError, match="bin"):
        measure.spur_dbc(t, v, 600e6, 40e6)


def test_spur_refuses_a_flat_trace():
    t = carrier_trace(8)
    with pytest.raises(MeasureError, match="crossings"):
        measure.spur_dbc(t, np.full(t.size, 0.9), CARRIER, OFFSET)


#-------------------------------------------------------------------------------
# power
#-------------------------------------------------------------------------------
def test_average_power_of_constant_current():
    t = np.linspace(0, 100e-9, 101)
    assert measure.average_power(t, np.full(t.size, 2.5e-3), VDD) == pytest.approx(4.5e-3, rel=1e-12)


def test_average_power_of_pulsed_current():
    # 4 mA for a quarter of each 25 ns cycle, corners on the grid
    corners = np.array([0.0, 1e-9, 1.1e-9, 7.25e-9, 7.35e-9, 25e-9])
    current = np.array([0.0, 0.0, 4e-3, 4e-3, 0.0, 0.0])
    t = np.concatenate([corners[:-1] + 25e-9 * k for k in range(8)] + [[200e-9]])
    i = np.concatenate([current[:-1]] * 8 + [[0.0]])
    extra = np.random.default_rng(3).uniform(0, 200e-9, 300)
    fine = np.union1d(t, extra)
    fine_current = np.interp(fine, t, i)

    assert measure.average_power(fine, fine_current, VDD) == pytest.approx(1.8e-3, rel=1e-9)
    assert measure.average_power(fine, -fine_current, VDD) == pytest.approx(-1.8e-3, rel=1e-9)


def test_average_power_needs_a_time_span():
    with pytest.raises(MeasureError):
        measure.average_power([1e-9, 1e-9, 1e-9], [1e-3, 1e-3, 1e-3], VDD)


#-------------------------------------------------------------------------------
# DAC linearity from carries
#-------------------------------------------------------------------------------
def test_dnl_from_carries_known_dac():
    # bit 2 is 0.4 LSB heavy and bit 5 0.4 LSB light, so carry 5 steps 0.2 LSB
    table = read_table("dac_carries.csv")
    codes = dict(zip(table[:, 0].astype(int), table[:, 1]))
    assert measure.dnl_from_carries(codes) == pytest.approx(0.8, abs=1e-9)


def test_dnl_from_carries_swapped_bit_order():
    table = read_table("dac_carries_swapped.csv")
    codes = dict(zip(table[:, 0].astype(int), table[:, 1]))
    dnl = measure.dnl_from_carries(codes)
    assert dnl > 0.9
    assert dnl == pytest.approx(254.0, abs=1e-6)


def test_dnl_from_carries_ideal_dac():
    outputs = 480.0 + 0.25 * dac_outputs([2.0 ** k for k in range(8)])
    assert measure.dnl_from_carries(carries(outputs)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("errors", [{1: 0.7, 6: -0.3}, {1: -0.3, 6: 0.7},
                                    {2: -0.45, 7: 1.2}, {2: 1.2, 7: -0.45}])
def test_dnl_from_carries_matches_full_sweep(errors):
    weights = [2.0 ** k + errors.get(k, 0.0) for k in range(8)]
    outputs = 480.0 + 0.25 * dac_outputs(weights)
    expected = full_sweep_dnl(weights)
    assert expected > 0.3
    assert measure.dnl_from_carries(carries(outputs)) == pytest.approx(expected, abs=1e-9)


def test_dnl_from_carries_fewer_bits():
    weights = [1.0, 2.0, 4.6, 8.0]
    outputs = dac_outputs(weights)
    assert measure.dnl_from_carries(carries(outputs, 4), bits=4) == pytest.approx(full_sweep_dnl(weights), abs=1e-12)


def test_dnl_from_carries_garbled_input_fails():
    outputs = 480.0 + 0.25 * dac_outputs([2.0 ** k for k in range(8)])
    codes = carries(outputs)

    missing = dict(codes)
    del missing[64]
    with pytest.raises(MeasureError, match="missing"):
        measure.dnl_from_carries(missing)

    with pytest.raises(MeasureError, match="finite"):
        measure.dnl_from_carries({**codes, 31: np.nan})

    falling = {code: -value for code, value in codes.items()}
    with pytest.raises(MeasureError, match="rise"):
        measure.dnl_from_carries(falling)


#-------------------------------------------------------------------------------
# TDC linearity
#-------------------------------------------------------------------------------
def test_tdc_dnl_known_thresholds():
    # widths 29 ps but one of 48 and one of 21, so the mean stays 30 ps
    thresholds = read_table("tdc_thresholds.csv")[:, 1]
    assert measure.tdc_dnl(thresholds) == pytest.approx(0.6, abs=1e-12)


def test_tdc_dnl_swapped_edge_fails():
    thresholds = read_table("tdc_thresholds_swapped.csv")[:, 1]
    with pytest.raises(MeasureError, match="swapped"):
        measure.tdc_dnl(thresholds)


@pytest.mark.parametrize("wide, narrow", [(48.0, 21.0), (39.0, 12.0)], ids=["wide worst", "narrow worst"])
@pytest.mark.parametrize("first", [2, 8])
def test_tdc_dnl_worst_code_in_either_place(wide, narrow, first):
    widths = np.full(11, (330.0 - wide - narrow) / 9)
    widths[first] = wide
    widths[10 - first] = narrow
    thresholds = 25.0 + np.concatenate([[0.0], np.cumsum(widths)])
    assert measure.tdc_dnl(thresholds) == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("thresholds", [
    [25.0, 55.0, 50.0, 85.0, 115.0],
    [25.0, 55.0, 55.0, 85.0, 115.0],
    [25.0, 55.0],
    [25.0, np.nan, 85.0, 115.0],
    [[25.0, 55.0], [85.0, 115.0]],
], ids=["one pair swapped", "empty code", "too few", "nan", "two-dimensional"])
def test_tdc_dnl_garbled_input_fails(thresholds):
    with pytest.raises(MeasureError):
        measure.tdc_dnl(thresholds)


#-------------------------------------------------------------------------------
# bisection
#-------------------------------------------------------------------------------
def test_bisect_finds_boundary_in_count_steps():
    tried = []

    def works(x):
        tried.append(x)
        return x <= 0.3

    assert measure.bisect(works, 0.0, 1.0, 10) == 307 / 1024
    assert len(tried) == 10
    assert all(0.0 < x < 1.0 for x in tried)


def test_bisect_with_working_high_end():
    assert measure.bisect(lambda x: x >= 0.3, 1.0, 0.0, 10) == 308 / 1024


def test_bisect_refuses_no_steps():
    with pytest.raises(MeasureError):
        measure.bisect(lambda x: True, 0.0, 1.0, 0)


def test_bisect_fails_when_nothing_works():
    with pytest.raises(MeasureError, match="worked"):
        measure.bisect(lambda x: False, 0.0, 1.0, 8)

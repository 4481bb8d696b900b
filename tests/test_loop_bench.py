#-------------------------------------------------------------------------------
# test_loop_bench.py  Settling run, hop run and reference edges
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop
from clockgen import loopcheck, measure, ngspice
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


#-------------------------------------------------------------------------------
# hop run
#-------------------------------------------------------------------------------
def test_hop_words_close_the_loop_at_n_12():
    words = loop.hop_words(10, 141, 700)
    assert loop.closing_edge(words) == 6 + loop.PAUSE + 1
    assert (loop.ADDRESS["FREQ"], 0) in words
    assert words[-1] == (loop.ADDRESS["CTRL"], loop.CTRL_ENABLE | loop.CTRL_GAIN_OVERRIDE)


def hopped_clock(counts, hop_after, period=25e-9, lead=0.2e-9):
    """DCO, divided and reference edges of a divider with these counts.

    The reference edge hop_after + 1 follows the divided edge that ends
    the first hop_after cycles by lead.
    """
    div_index = np.concatenate([[0], np.cumsum(counts)])
    dco = np.concatenate([1e-9 + np.arange(sum(counts[:hop_after]) + 1) * period / 12])
    dco = np.concatenate([dco, dco[-1] + np.arange(1, sum(counts[hop_after:]) + 3) * period / 15])
    div = dco[div_index] + 0.3e-9
    ref = div + lead
    return dco, div, ref


def test_hop_counts_twelve_then_fifteen():
    dco, div, ref = hopped_clock([12] * 5 + [15] * 6, 5)
    assert loop.hop_count_errors(dco, div, ref, 4) == 0


def test_hop_count_finds_a_late_or_early_ratio():
    dco, div, ref = hopped_clock([12] * 5 + [15] * 6, 5)
    assert loop.hop_count_errors(dco, div, ref, 3) == 1
    assert loop.hop_count_errors(dco, div, ref, 5) == 1
    dco, div, ref = hopped_clock([12] * 5 + [14] + [15] * 5, 5)
    assert loop.hop_count_errors(dco, div, ref, 4) == 1


def test_hop_count_with_a_divided_edge_next_to_a_dco_edge():
    # the divided edge 1.646 ns after the DCO edge that makes it; the DCO runs
    # at 1.62 ns a period from one period into the first count of 15 to one
    # period past it, so the next DCO edge passes the divided edge, and at
    # 1.664 ns after that it trails it by 18 ps
    old = 1e-9 + np.arange(12 * 5 + 2) * 25e-9 / 12
    fast = old[-1] + np.arange(1, 16) * 1.62e-9
    dco = np.concatenate([old, fast, fast[-1] + np.arange(1, 15 * 5 + 3) * 1.664e-9])
    div = dco[np.concatenate([[0], np.cumsum([12] * 5 + [15] * 6)])] + 1.646e-9
    ref = div + 0.22e-9
    assert list(loopcheck.cycle_counts(dco, div))[5:7] == [16, 14]
    assert loop.hop_count_errors(dco, div, ref, 4) == 0


def test_hop_count_of_garbled_edges_fails():
    dco, div, ref = hopped_clock([12] * 5 + [15] * 6, 5)
    with pytest.raises(MeasureError):
        loop.hop_count_errors(dco[::-1], div, ref, 4)
    with pytest.raises(MeasureError):
        loop.hop_count_errors(dco[:50], div, ref, 4)


def open_loop_wave(t_ref, f_reset=571e6, f_preset=480e6, step=10e-12, vdd=1.8):
    """Reference, DCO and divided clocks of the hop run's open loop, made up.

    The DCO runs at f_reset from time zero and at f_preset from reference
    edge PRESET_EDGE; the divider counts 15 up to the first reload
    SWITCH_DELAY after edge 5, the FREQ write's, and 12 after it.
    """
    ref = loop.reference_edges(t_ref, 16)
    load = ref[loop.PRESET_EDGE]
    before = np.arange(1, int(f_reset * load) + 1) / f_reset
    after = load + (np.arange(before.size + 1, before.size + 400) - f_reset * load) / f_preset
    dco = np.concatenate([before, after])
    div, index = [], 3
    while index < dco.size and dco[index] < ref[-1] + 5e-9:
        div.append(dco[index])
        index += 15 if dco[index] <= ref[5] + loop.SWITCH_DELAY else 12
    time = np.arange(0, ref[-1] + 5e-9, step)

    def square(edges, high):
        later = np.searchsorted(edges, time, side="right") - 1
        return np.where((later >= 0) & (time - edges[np.maximum(later, 0)] < high), vdd, 0.0)

    return {"time": time, "v(ref)": square(ref, loop.T_REF / 2), "v(xtop.dco)": square(dco, 0.5 / f_preset),
            "v(xtop.div)": square(np.array(div), 5e-9)}


def test_hop_start_puts_the_closing_edge_at_the_lock_lead():
    lead = 0.22e-9
    t_ref, f_preset, offset, switch, planned = loop.hop_start(open_loop_wave(loop.T_FIRST), 13, 5, lead, 1.8)
    assert f_preset == pytest.approx(480e6, rel=1e-3)
    assert loop.SWITCH_DELAY + loop.SWITCH_MARGIN <= planned
    wave = open_loop_wave(t_ref)
    ref, div = (loop.edges_of(wave, name, 1.8) for name in ("v(ref)", "v(xtop.div)"))
    started = measure.edge_offsets(ref, div)[13]
    assert started == pytest.approx(-lead, abs=30e-12)
    taken = div[div > ref[5] + loop.SWITCH_DELAY][0] - ref[5]
    assert taken == pytest.approx(planned, abs=30e-12)


def test_hop_start_without_a_switch_fails():
    wave = open_loop_wave(loop.T_FIRST)
    with pytest.raises(ngspice.SimError):
        loop.hop_start(wave, 13, 14, 0.22e-9, 1.8)


def preset_wave(t_ref, f_reset=571e6, f_preset=600e6, step=10e-12, vdd=1.8):
    """Reference, DCO and divided clocks of the loop run's open loop, made up, dividing by 15 throughout."""
    ref = loop.reference_edges(t_ref, 16)
    load = ref[loop.PRESET_EDGE]
    before = np.arange(1, int(f_reset * load) + 1) / f_reset
    after = load + (np.arange(before.size + 1, before.size + 500) - f_reset * load) / f_preset
    dco = np.concatenate([before, after])
    div = dco[3::15]
    div = div[div < ref[-1] + 5e-9]
    time = np.arange(0, ref[-1] + 5e-9, step)

    def square(edges, high):
        later = np.searchsorted(edges, time, side="right") - 1
        return np.where((later >= 0) & (time - edges[np.maximum(later, 0)] < high), vdd, 0.0)

    return {"time": time, "v(ref)": square(ref, loop.T_REF / 2), "v(xtop.dco)": square(dco, 0.5 / f_preset),
            "v(xtop.div)": square(div, 5e-9)}


def test_locked_start_puts_the_closing_edge_at_the_lock_lead():
    lead = 0.22e-9
    t_ref, f_preset, _ = loop.locked_start(preset_wave(loop.T_FIRST), 13, lead, 15, 1.8)
    assert f_preset == pytest.approx(600e6, rel=1e-3)
    wave = preset_wave(t_ref)
    ref, div = (loop.edges_of(wave, name, 1.8) for name in ("v(ref)", "v(xtop.div)"))
    assert measure.edge_offsets(ref, div)[13] == pytest.approx(-lead, abs=30e-12)


def test_locked_start_without_a_whole_cycle_fails():
    wave = preset_wave(loop.T_FIRST)
    with pytest.raises(ngspice.SimError):
        loop.locked_start(wave, 3, 0.22e-9, 15, 1.8)

#-------------------------------------------------------------------------------
# test_loopcheck.py  Known answers of the closed-loop checks
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen import loopcheck
from clockgen.measure import MeasureError

TAU = 25e-12


#-------------------------------------------------------------------------------
# divider count
#-------------------------------------------------------------------------------
def divided_clock(counts, period=1.6e-9, delay=0.3e-9):
    """DCO edges and the divided edges that a divider with these counts gives."""
    total = sum(counts)
    dco = 1e-9 + period * np.arange(total + 3)
    div = dco[np.concatenate([[0], np.cumsum(counts)])] + delay
    return dco, div


def test_count_of_a_clean_divider():
    dco, div = divided_clock([15] * 10)
    assert list(loopcheck.cycle_counts(dco, div)) == [15] * 10
    assert loopcheck.count_errors(dco, div, 15) == 0


def test_count_finds_short_and_long_cycles():
    dco, div = divided_clock([15, 15, 14, 15, 16, 15])
    assert loopcheck.count_errors(dco, div, 15) == 2
    assert loopcheck.count_errors(dco, div, 14) == 5


def test_count_of_a_halved_divider_fails():
    dco, div = divided_clock([15] * 6)
    assert loopcheck.count_errors(dco, div, 30) == 6
    assert loopcheck.count_errors(dco[::2], div, 15) == 6


@pytest.mark.parametrize("dco, div", [
    (np.arange(40) * 1e-9, np.array([5e-9])),
    (np.arange(40) * 1e-9, np.array([5e-9, 4e-9, 20e-9])),
    (np.arange(40) * 1e-9, np.array([5e-9, np.nan])),
    (np.arange(10) * 1e-9, np.array([5e-9, 20e-9])),
    (np.array([]), np.array([5e-9, 20e-9])),
])
def test_count_garbled_input_fails(dco, div):
    with pytest.raises(MeasureError):
        loopcheck.count_errors(dco, div, 15)


#-------------------------------------------------------------------------------
# TDC readings
#-------------------------------------------------------------------------------
def thermometer(code):
    return [1 if k < code else 0 for k in range(12)]


def test_readings_inside_the_line():
    q = [thermometer(code) for code in (6, 7, 4, 11, 1)]
    assert list(loopcheck.readings(q, [1, 0, 1, 0, 1])) == [0, 1, -2, 5, -5]


def test_readings_saturate_with_the_sign_detector():
    q = [thermometer(0), thermometer(12), thermometer(0), thermometer(12)]
    assert list(loopcheck.readings(q, [1, 1, 0, 0])) == [6, 6, -6, -6]


@pytest.mark.parametrize("q, lead", [
    ([thermometer(6)], [1, 0]),
    ([thermometer(6)[:11]], [1]),
    ([[2] + thermometer(6)[1:]], [1]),
    ([thermometer(6)], [0.5]),
])
def test_readings_garbled_input_fails(q, lead):
    with pytest.raises(MeasureError):
        loopcheck.readings(q, lead)


def test_bits_refuse_a_level_near_the_threshold():
    assert list(loopcheck.bits([0.05, 1.75, 0.4, 1.4], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(MeasureError):
        loopcheck.bits([0.05, 0.9], 1.8)
    with pytest.raises(MeasureError):
        loopcheck.bits([0.05, np.nan], 1.8)


#-------------------------------------------------------------------------------
# correction sign
#-------------------------------------------------------------------------------
# Locked at fine 100.3; the reference steps at cycle 4, so div leads and the
# DCO must slow, taking fine below the locked code until e re-enters the line.
ERRORS = [0, 1, -1, 0, 6, 6, 6, 5, 3, 1, -3, -1, 0]
FINES  = [100, 101, 100, 101, 100, 96, 95, 94, 97, 99, 100, 102, 101]


def test_sign_of_a_correct_pull_in():
    wrong, judged = loopcheck.sign_errors(ERRORS, FINES, 100.3, 0.68, 4)
    assert (wrong, judged) == (0, 5)


def test_sign_counts_a_swapped_correction():
    swapped = [200.6 - fine for fine in FINES]
    wrong, judged = loopcheck.sign_errors(ERRORS, swapped, 100.3, 0.68, 4)
    assert (wrong, judged) == (5, 5)


def test_sign_counts_a_code_on_the_locked_side():
    fines = list(FINES)
    fines[7] = 101
    assert loopcheck.sign_errors(ERRORS, fines, 100.3, 0.68, 4) == (1, 5)


def test_sign_of_a_step_the_other_way():
    errors = [-e for e in ERRORS]
    fines = [200.6 - fine for fine in FINES]
    assert loopcheck.sign_errors(errors, fines, 100.3, 0.68, 4) == (0, 5)
    assert loopcheck.sign_errors(errors, FINES, 100.3, 0.68, 4) == (5, 5)


def test_sign_skips_readings_too_small_to_judge():
    # kp |e| = 0.4 x 3 stays under two LSBs, so the reading of 3 is not judged.
    assert loopcheck.sign_errors(ERRORS, FINES, 100.3, 0.4, 4) == (0, 4)


@pytest.mark.parametrize("errors, fines, start, kp", [
    (ERRORS, FINES[:-1], 4, 0.68),
    (ERRORS, FINES, 2, 0.68),
    (ERRORS, FINES, 40, 0.68),
    (ERRORS, FINES, 4, -0.68),
    (ERRORS, FINES[:-1] + [np.nan], 4, 0.68),
    (ERRORS, FINES, 4, 0.2),
])
def test_sign_garbled_input_fails(errors, fines, start, kp):
    with pytest.raises(MeasureError):
        loopcheck.sign_errors(errors, fines, 100.3, kp, start)


#-------------------------------------------------------------------------------
# lock
#-------------------------------------------------------------------------------
def test_lock_of_a_settled_record():
    rng = np.random.default_rng(3)
    offsets = -224e-12 + rng.uniform(-20e-12, 20e-12, 20)
    errors = rng.integers(-2, 3, 20)
    assert loopcheck.lock_faults(errors, offsets, TAU) == []


@pytest.mark.parametrize("rate", [3.9e-12, -3.9e-12])
def test_lock_fails_a_drifting_record(rate):
    # The first loop's failing case: 3.9 ps a cycle, 74 ps peak to peak.
    offsets = -224e-12 + rate * np.arange(20)
    faults = loopcheck.lock_faults(np.zeros(20, int), offsets, TAU)
    assert len(faults) == 1 and "drifts" in faults[0]


def test_lock_drift_has_the_right_size():
    assert loopcheck.drift(1e-12 * np.arange(20)) == pytest.approx(20e-12)
    assert loopcheck.drift(-2e-12 * np.arange(10)) == pytest.approx(-20e-12)


@pytest.mark.parametrize("errors", [[0] * 19 + [3], [-3] + [0] * 19, [1, -3] + [0] * 16 + [4, 2]])
def test_lock_fails_a_reading_outside_the_line(errors):
    faults = loopcheck.lock_faults(errors, np.full(20, -224e-12), TAU)
    assert len(faults) == 1 and "outside" in faults[0]


def test_lock_names_the_worst_reading_in_both_orders():
    errors = [0, -5, 3] + [0] * 17
    assert "worst 5" in loopcheck.lock_faults(errors, np.zeros(20), TAU)[0]
    assert "worst 5" in loopcheck.lock_faults(errors[::-1], np.zeros(20), TAU)[0]


@pytest.mark.parametrize("errors, offsets, tau", [
    ([0, 0], [0.0, 0.0], TAU),
    ([0] * 20, np.zeros(19), TAU),
    ([0] * 20, [0.0] * 19 + [np.nan], TAU),
    ([0] * 20, np.zeros(20), 0.0),
])
def test_lock_garbled_input_fails(errors, offsets, tau):
    with pytest.raises(MeasureError):
        loopcheck.lock_faults(errors, offsets, tau)


#-------------------------------------------------------------------------------
# edges
#-------------------------------------------------------------------------------
def test_paired_offsets_sign_and_size():
    reference = 25e-9 * np.arange(1, 6)
    assert loopcheck.paired_offsets(reference, reference - 224e-12, 25e-9) == pytest.approx([-224e-12] * 5)
    assert loopcheck.paired_offsets(reference, reference + 1e-9, 25e-9) == pytest.approx([1e-9] * 5)


@pytest.mark.parametrize("divided", [
    25e-9 * np.arange(1, 5) - 1e-10,
    np.array([25e-9, 26e-9, 75e-9, 100e-9, 125e-9]),
    25e-9 * np.arange(1, 6) + 13e-9,
    np.array([]),
])
def test_paired_offsets_garbled_input_fails(divided):
    with pytest.raises(MeasureError):
        loopcheck.paired_offsets(25e-9 * np.arange(1, 6), divided, 25e-9)


#-------------------------------------------------------------------------------
# model agreement
#-------------------------------------------------------------------------------
LOCK = -224e-12
STEP = 1e-9
PRE = np.array([LOCK] * 4)
RESPONSE = LOCK - STEP * np.exp(-np.arange(60) / 8.0)


def test_model_error_of_an_equal_run_is_zero():
    assert loopcheck.model_error_pct(RESPONSE, RESPONSE.copy(), STEP) == 0.0


def test_model_error_known_answer():
    run = RESPONSE.copy()
    run[7] += 150e-12
    assert loopcheck.model_error_pct(RESPONSE, run, STEP) == pytest.approx(15.0)
    assert loopcheck.model_error_pct(RESPONSE, run, -STEP) == pytest.approx(15.0)


def test_model_error_compares_only_the_first_cycles():
    run = RESPONSE.copy()
    run[40:] += 500e-12
    assert loopcheck.model_error_pct(RESPONSE, run, STEP) == 0.0
    assert loopcheck.model_error_pct(RESPONSE, run, STEP, cycles=41) == pytest.approx(50.0)


def test_model_error_of_a_doubled_response_fails():
    doubled = LOCK + 2 * (RESPONSE - LOCK)
    assert loopcheck.model_error_pct(RESPONSE, doubled, STEP) == pytest.approx(100.0)
    assert loopcheck.model_error_pct(doubled, RESPONSE, STEP) > 20


def test_model_error_of_a_sign_flip_fails():
    flipped = LOCK - (RESPONSE - LOCK)
    assert loopcheck.model_error_pct(RESPONSE, flipped, STEP) == pytest.approx(200.0)


def test_model_error_of_a_one_cycle_shift():
    late = np.concatenate([PRE, RESPONSE])[3:]
    assert loopcheck.model_error_pct(RESPONSE, late, STEP) == pytest.approx(100.0)
    early = RESPONSE[1:]
    assert loopcheck.model_error_pct(RESPONSE[:-1], early, STEP) == pytest.approx(
        100 * (RESPONSE[1] - RESPONSE[0]) / STEP)
    assert loopcheck.model_error_pct(RESPONSE[:-1], early, STEP) > 10


@pytest.mark.parametrize("model, run, step", [
    (RESPONSE[:39], RESPONSE, STEP),
    (RESPONSE, RESPONSE[:39], STEP),
    (RESPONSE, np.where(np.arange(60) == 3, np.nan, RESPONSE), STEP),
    (RESPONSE.reshape(6, 10), RESPONSE, STEP),
    (RESPONSE, RESPONSE, 0.0),
    (RESPONSE, RESPONSE, np.nan),
])
def test_model_error_garbled_input_fails(model, run, step):
    with pytest.raises(MeasureError):
        loopcheck.model_error_pct(model, run, step)


#-------------------------------------------------------------------------------
# model start from a run's edges
#-------------------------------------------------------------------------------
RATIO    = 15
KDCO     = 160e3
KP       = 0.7
HELD     = 599.93e6                         # frequency that the integrator holds
READINGS = np.array([2, 2, 1, 0, -1, -2, -2, -1, 0])


def locked_run(readings, held=HELD, first_offset=-230e-12):
    """Reference and divided edges of a run whose fine code in each cycle is the
    integrator's less KP times the reading two edges before the cycle's end."""
    reference = 100e-9 + 25e-9 * np.arange(readings.size)
    divided = [reference[0] + first_offset]
    for k in range(readings.size - 1):
        acting = readings[k - 1] if k else 0
        divided.append(divided[-1] + RATIO / (held - KDCO * KP * acting))
    return reference, np.array(divided)


def test_run_state_known_answer():
    reference, divided = locked_run(READINGS)
    offset, frequency = loopcheck.run_state(reference, divided, READINGS, RATIO, KDCO, KP)
    assert offset == pytest.approx(divided[-1] - reference[-1], abs=1e-16)
    # the mean is over periods, so it differs from the cycles' mean frequency by some 100 Hz
    assert frequency == pytest.approx(HELD, rel=1e-6)


def test_run_state_takes_out_a_steady_reading():
    # a loop held one step off the lock point runs at the reference's rate
    readings = np.full(9, -1)
    reference, divided = locked_run(readings, held=RATIO * 40e6 - KDCO * KP)
    assert np.allclose(np.diff(divided)[1:], 25e-9, rtol=0, atol=1e-15)
    _, frequency = loopcheck.run_state(reference, divided, readings, RATIO, KDCO, KP)
    assert frequency == pytest.approx(RATIO * 40e6 - KDCO * KP, rel=1e-9)


def test_run_state_doubles_a_saturated_reading():
    readings = np.array([6, 6, 6, 6, 6, 6, 6, 6, 6])
    reference = 100e-9 + 25e-9 * np.arange(9)
    divided = reference - 1e-9
    _, frequency = loopcheck.run_state(reference, divided, readings, RATIO, KDCO, KP)
    assert frequency == pytest.approx(RATIO * 40e6 + KDCO * KP * 12, rel=1e-9)


def test_run_state_of_swapped_edges_fails():
    reference, divided = locked_run(READINGS)
    offset, frequency = loopcheck.run_state(divided, reference, READINGS, RATIO, KDCO, KP)
    assert offset == pytest.approx(reference[-1] - divided[-1], abs=1e-16)
    assert offset != pytest.approx(divided[-1] - reference[-1], abs=10e-12)
    assert frequency != pytest.approx(HELD, abs=KDCO / 10)


def test_run_state_of_readings_one_edge_late_fails():
    reference, divided = locked_run(READINGS)
    late = np.concatenate([[0], READINGS[:-1]])
    _, frequency = loopcheck.run_state(reference, divided, late, RATIO, KDCO, KP)
    assert frequency != pytest.approx(HELD, abs=KDCO / 10)


@pytest.mark.parametrize("case", ["reference nan", "short", "unequal", "reading outside", "reading not whole",
                                  "missing divided edge", "zero gain"])
def test_run_state_garbled_input_fails(case):
    reference, divided = locked_run(READINGS)
    errors, kdco = READINGS.astype(float), KDCO
    if case == "reference nan":
        reference = np.where(np.arange(9) == 4, np.nan, reference)
    elif case == "short":
        reference, divided, errors = reference[:2], divided[:2], errors[:2]
    elif case == "unequal":
        errors = errors[:-1]
    elif case == "reading outside":
        errors[3] = 7
    elif case == "reading not whole":
        errors[3] = 0.5
    elif case == "missing divided edge":
        divided = np.delete(divided, 5)
    else:
        kdco = 0.0
    with pytest.raises(MeasureError):
        loopcheck.run_state(reference, divided, errors, RATIO, kdco, KP)


#-------------------------------------------------------------------------------
# hop
#-------------------------------------------------------------------------------
HOP_RECORD = [0, 1, -1, 0, 0, 6, 4, 3, -3, 2, 1, -1, 0, 1, 0]   # hop at index 4


def test_hop_e_max_from_the_second_edge_after_the_hop():
    assert loopcheck.hop_e_max(HOP_RECORD, 4) == 4
    assert loopcheck.hop_e_max(HOP_RECORD, 4, first=1) == 6
    assert loopcheck.hop_e_max(HOP_RECORD, 4, first=5) == 2


def test_hop_cycles_to_the_last_reading_outside_the_line():
    assert loopcheck.hop_cycles(HOP_RECORD, 4) == 5
    assert loopcheck.hop_cycles([0, 1, 0, -2, 2, 1], 1) == 1


def test_hop_cycles_of_a_run_that_ends_outside_the_line():
    assert loopcheck.hop_cycles([0, 0, 4, 1, 3], 1) is None


@pytest.mark.parametrize("record, hop", [
    ([0, 1, 0.5, 0, 0], 1),
    ([0, 1, 7, 0, 0], 1),
    ([0, 1, np.nan, 0, 0], 1),
    ([[0, 1], [0, 0]], 0),
    ([0, 1, 0, 0], 4),
    ([0, 1, 0, 0], -1),
])
def test_hop_readings_garbled(record, hop):
    with pytest.raises(MeasureError):
        loopcheck.hop_e_max(record, hop)
    with pytest.raises(MeasureError):
        loopcheck.hop_cycles(record, hop)


def test_hop_e_max_needs_a_reading_in_its_window():
    with pytest.raises(MeasureError):
        loopcheck.hop_e_max([0, 0, 0, 1], 2)


def dipped_vdco(depth=8e-3, recovery=200e-9, ripple=5e-3, shift=0.0):
    """vdco at 1.5 V with a ring ripple, a triangular dip at 100 ns back to 1.5 V + shift."""
    time = np.arange(0, 600e-9, 10e-12)
    level = np.full(time.size, 1.5)
    falling = (time >= 100e-9) & (time < 120e-9)
    rising = (time >= 120e-9) & (time < 100e-9 + recovery)
    level[falling] -= depth * (time[falling] - 100e-9) / 20e-9
    level[rising] -= depth * (1 - (time[rising] - 120e-9) / (recovery - 20e-9))
    level[time >= 100e-9 + recovery] += shift
    return time, level + ripple * np.sin(2 * np.pi * time / 2e-9)


def test_vdco_dip_and_recovery():
    time, vdco = dipped_vdco()
    dip, recovery = loopcheck.vdco_dip(time, vdco, 100e-9, (50e-9, 100e-9))
    assert dip == pytest.approx(8e-3, abs=0.1e-3)
    # the averaged dip climbs back to within 1 mV at 7/8 of its rise
    assert recovery == pytest.approx(20e-9 + 180e-9 * 7 / 8, abs=2e-9)


def test_vdco_that_stays_low_has_no_recovery():
    time, vdco = dipped_vdco(shift=-2e-3)
    dip, recovery = loopcheck.vdco_dip(time, vdco, 100e-9, (50e-9, 100e-9))
    assert dip == pytest.approx(8e-3, abs=0.1e-3)
    assert recovery is None


def test_vdco_without_a_dip():
    time, vdco = dipped_vdco(depth=0.0)
    dip, recovery = loopcheck.vdco_dip(time, vdco, 100e-9, (50e-9, 100e-9))
    assert abs(dip) < 0.1e-3
    assert recovery == 0.0


def test_vdco_dip_garbled():
    time, vdco = dipped_vdco()
    broken = vdco.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasureError):
        loopcheck.vdco_dip(time, broken, 100e-9, (50e-9, 100e-9))
    with pytest.raises(MeasureError):
        loopcheck.vdco_dip(time, vdco[:-1], 100e-9, (50e-9, 100e-9))
    with pytest.raises(MeasureError):
        loopcheck.vdco_dip(time[::-1], vdco, 100e-9, (50e-9, 100e-9))
    with pytest.raises(MeasureError):
        loopcheck.vdco_dip(time, vdco, 100e-9, (50e-9, 120e-9))
    with pytest.raises(MeasureError):
        loopcheck.vdco_dip(time, vdco, 700e-9, (50e-9, 100e-9))
    with pytest.raises(MeasureError):
        loopcheck.vdco_dip(time, vdco, 100e-9, (99e-9, 100e-9))

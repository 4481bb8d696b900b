#-------------------------------------------------------------------------------
# test_readings.py  Known answers for TDC readings, skew and clock-to-output
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.measure import MeasureError
from clockgen.readings import clock_to_output, flip_code, pin_skew, readings

VDD     = 1.8
LEVEL   = VDD / 2
PERIOD  = 25e-9
START   = 5e-9
EDGE    = 50e-12
CODES   = 12
OUTPUTS = [f"q{k}" for k in range(CODES)] + ["lead"]
RAMP    = 20e-12


def levels(t, changes, first=0.0):
    """A node that takes each (time, level) of changes with a RAMP edge."""
    corners, values, level = [0.0], [first], first
    for time, new in sorted(changes):
        corners += [time, time + RAMP]
        values += [level, new]
        level = new
    return np.interp(t, corners + [t[-1] + 1e-9], values + [level])


def tdc_wave(codes, leads, ref_delay=80e-12, q_delay=300e-12, div_edges=(), div_delay=30e-12):
    """ref at START + k PERIOD (plus the driver delay) and outputs that settle q_delay after each ref edge."""
    cycles = len(codes)
    stop = START + cycles * PERIOD + 2e-9
    ref = START + EDGE / 2 + ref_delay + PERIOD * np.arange(cycles)
    t = np.union1d(np.arange(0, stop, 10e-12), np.concatenate([ref, ref + q_delay]))
    wave = {"time": t,
            "v(ref)": levels(t, [(x, VDD) for x in ref - RAMP / 2] + [(x, 0.0) for x in ref + PERIOD / 2])}
    for k in range(CODES):
        wave[f"v(q{k})"] = levels(t, [(x + q_delay, VDD if code > k else 0.0) for x, code in zip(ref, codes)])
    wave["v(lead)"] = levels(t, [(x + q_delay, VDD * bit) for x, bit in zip(ref, leads)])
    div = np.asarray(div_edges) + EDGE / 2 + div_delay
    wave["v(div)"] = levels(t, [(x - RAMP / 2, VDD) for x in div] + [(x + 2e-9, 0.0) for x in div])
    return wave, ref


#-------------------------------------------------------------------------------
# codes and sign
#-------------------------------------------------------------------------------
def test_readings_of_known_codes():
    codes = [0, 3, 12, 6, 7, 11, 1]
    leads = [0, 0, 1, 1, 0, 1, 0]
    wave, ref = tdc_wave(codes, leads)
    found_ref, found_codes, found_leads = readings(wave, LEVEL, len(codes), PERIOD, OUTPUTS)
    np.testing.assert_allclose(found_ref, ref, rtol=0, atol=1e-15)
    assert found_codes.tolist() == codes
    assert found_leads.tolist() == leads


def test_readings_hold_until_half_a_period():
    # outputs that settle 10 ns after ref are read in the same cycle, at 15 ns in the next
    codes = [2, 9, 4, 10]
    wave, _ = tdc_wave(codes, [1, 0, 1, 0], q_delay=10e-9)
    assert readings(wave, LEVEL, 4, PERIOD, OUTPUTS)[1].tolist() == codes
    wave, _ = tdc_wave(codes, [1, 0, 1, 0], q_delay=15e-9)
    assert readings(wave, LEVEL, 4, PERIOD, OUTPUTS)[1].tolist() == [0, 2, 9, 4]


def test_readings_count_the_ref_edges():
    wave, _ = tdc_wave([1, 2, 3], [0, 0, 0])
    with pytest.raises(MeasureError, match="ref edges"):
        readings(wave, LEVEL, 4, PERIOD, OUTPUTS)


@pytest.mark.parametrize("garble", ["no output", "no ref", "nan output"])
def test_readings_garbled_wave_fails(garble):
    wave, _ = tdc_wave([1, 2, 3], [0, 0, 0])
    if garble == "no output":
        del wave["v(q7)"]
    elif garble == "no ref":
        del wave["v(ref)"]
    else:
        wave["v(lead)"][40] = np.nan
    with pytest.raises(MeasureError):
        readings(wave, LEVEL, 3, PERIOD, OUTPUTS)


#-------------------------------------------------------------------------------
# pin skew
#-------------------------------------------------------------------------------
def test_pin_skew_is_ref_delay_less_div_delay():
    edges = START + PERIOD * np.arange(4) - np.array([100e-12, 200e-12, 50e-12, 0.0])
    wave, _ = tdc_wave([0] * 4, [0] * 4, ref_delay=80e-12, div_edges=edges, div_delay=30e-12)
    assert pin_skew(wave, LEVEL, edges, START, PERIOD, EDGE) == pytest.approx(50e-12, abs=1e-16)
    wave, _ = tdc_wave([0] * 4, [0] * 4, ref_delay=30e-12, div_edges=edges, div_delay=110e-12)
    assert pin_skew(wave, LEVEL, edges, START, PERIOD, EDGE) == pytest.approx(-80e-12, abs=1e-16)


def test_pin_skew_needs_every_div_edge():
    edges = START + PERIOD * np.arange(4)
    wave, _ = tdc_wave([0] * 4, [0] * 4, div_edges=edges[:3])
    with pytest.raises(MeasureError, match="div edges"):
        pin_skew(wave, LEVEL, edges, START, PERIOD, EDGE)


#-------------------------------------------------------------------------------
# clock to output
#-------------------------------------------------------------------------------
def test_clock_to_output_delays():
    # every output rises 300 ps after the second edge and falls 300 ps after the third
    wave, ref = tdc_wave([0, 12, 0, 0], [0, 1, 0, 0], q_delay=300e-12)
    delays = clock_to_output(wave, LEVEL, ref[1:3], PERIOD, OUTPUTS)
    assert delays.size == 2 * len(OUTPUTS)
    np.testing.assert_allclose(delays, 300e-12 + RAMP / 2, rtol=0, atol=1e-15)


def test_clock_to_output_ignores_changes_after_half_a_period():
    wave, ref = tdc_wave([0, 12, 0, 0], [0, 1, 0, 0], q_delay=13e-9)
    assert clock_to_output(wave, LEVEL, ref[1:3], PERIOD, OUTPUTS).size == 0


def test_clock_to_output_missing_output_fails():
    wave, ref = tdc_wave([0, 12, 0, 0], [0, 1, 0, 0])
    del wave["v(q0)"]
    with pytest.raises(MeasureError):
        clock_to_output(wave, LEVEL, ref[1:3], PERIOD, OUTPUTS)


#-------------------------------------------------------------------------------
# sign flip
#-------------------------------------------------------------------------------
def test_flip_code_where_lead_holds_from_then_on():
    seen = [(0.3e-9, 9, 1), (-0.1e-9, 2, 1), (0.2e-9, 6, 1), (0.0, 4, 0), (0.1e-9, 5, 0), (0.4e-9, 12, 1)]
    assert flip_code(seen, CODES) == 6


def test_flip_code_reads_offsets_in_order():
    # the same readings given in reverse order of offset
    seen = [(0.4e-9, 12, 1), (0.3e-9, 9, 1), (0.2e-9, 7, 1), (0.1e-9, 5, 0), (0.0, 4, 1), (-0.1e-9, 2, 0)]
    assert flip_code(seen, CODES) == 7


def test_flip_code_when_lead_is_never_read_last():
    seen = [(0.0, 4, 1), (0.1e-9, 5, 1), (0.2e-9, 6, 0)]
    assert flip_code(seen, CODES) == CODES


@pytest.mark.parametrize("seen", [[], [(np.nan, 4, 1), (0.1e-9, 6, 1)], [(0.0, 4)]],
                         ids=["no readings", "nan offset", "no sign"])
def test_flip_code_garbled_readings_fail(seen):
    with pytest.raises(MeasureError):
        flip_code(seen, CODES)

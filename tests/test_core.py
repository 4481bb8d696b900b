#-------------------------------------------------------------------------------
# test_core.py  Known answers for the core bench's miscount reading
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches.core import COUNT, SETTLE, SPARE, miscounts
from clockgen.measure import MeasureError

VDD    = 1.8
PERIOD = 1.25e-9        # 800 MHz input
RAMP   = 20e-12
LAG    = 0.3            # prescaler delay, in input cycles


def square(t, rises, high):
    """Pulses of the given high time at each rise, with RAMP edges."""
    corners = np.stack([rises - RAMP / 2, rises + RAMP / 2, rises + high - RAMP / 2, rises + high + RAMP / 2],
                       axis=1).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(t, corners, levels, left=0.0, right=0.0)


def record(modulus, lengths=None):
    """Input, output and mod of a prescaler whose output cycles take the given input cycles."""
    cycles = SETTLE + (COUNT + SPARE) * (modulus + 1)
    if lengths is None:
        lengths = [modulus] * (cycles // modulus)
    inputs = PERIOD * np.arange(cycles + 8)
    outputs = PERIOD * (2 + LAG + np.concatenate([[0], np.cumsum(lengths)]))
    t = np.arange(0, inputs[-1], RAMP / 4)
    return {"time": t, "v(psc_in)": square(t, inputs + RAMP, PERIOD / 2),
            "v(psc_out)": square(t, outputs, 2 * PERIOD), "v(mod)": np.full(t.size, VDD if modulus == 5 else 0.0),
            "period": PERIOD}


def with_error(modulus, error):
    """A run whose first counted cycle is error input cycles off."""
    lengths = [modulus] * (SETTLE // modulus + COUNT + SPARE)
    first = int(np.ceil((SETTLE - 2 - LAG) / modulus))
    lengths[first + 3] += error
    return record(modulus, lengths)


#-------------------------------------------------------------------------------
# clean records
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("modulus", [4, 5])
def test_clean_division_counts_zero(modulus):
    assert miscounts(record(modulus), modulus, VDD) == 0


def test_division_by_the_other_modulus_counts_every_cycle():
    data = record(4, [5] * (SETTLE // 4 + COUNT + SPARE))
    data["v(mod)"][:] = 0.0
    assert miscounts(data, 4, VDD) == COUNT


@pytest.mark.parametrize("modulus", [4, 5])
def test_division_by_more_than_five_counts_every_cycle(modulus):
    assert miscounts(record(modulus, [7] * (SETTLE // 7 + COUNT + SPARE)), modulus, VDD) == COUNT


#-------------------------------------------------------------------------------
# one edge wrong
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("modulus", [4, 5])
def test_swallowed_edge_counts_one(modulus):
    assert miscounts(with_error(modulus, +1), modulus, VDD) == 1


@pytest.mark.parametrize("modulus", [4, 5])
def test_extra_edge_counts_one(modulus):
    assert miscounts(with_error(modulus, -1), modulus, VDD) == 1


def test_miss_before_settling_is_not_counted():
    lengths = [4] * (SETTLE // 4 + COUNT + SPARE)
    lengths[1] = 5
    assert miscounts(record(4, lengths), 4, VDD) == 0


#-------------------------------------------------------------------------------
# records that can't be read
#-------------------------------------------------------------------------------
def test_empty_record_fails():
    empty = {key: np.zeros(0) for key in ("time", "v(psc_in)", "v(psc_out)", "v(mod)")} | {"period": PERIOD}
    with pytest.raises(MeasureError):
        miscounts(empty, 4, VDD)


def test_missing_output_fails():
    data = record(4)
    del data["v(psc_out)"]
    with pytest.raises(MeasureError):
        miscounts(data, 4, VDD)


def test_value_that_is_not_finite_fails():
    data = record(5)
    data["v(psc_out)"][len(data["time"]) // 2] = np.nan
    with pytest.raises(MeasureError):
        miscounts(data, 5, VDD)


def test_time_running_backwards_fails():
    data = record(4)
    data["time"][100], data["time"][101] = data["time"][101], data["time"][100]
    with pytest.raises(MeasureError):
        miscounts(data, 4, VDD)


def test_stopped_output_counts_each_cycle_not_given():
    data = record(4)
    t = data["time"]
    stop = t[-1] / 2
    data["v(psc_out)"][t > stop] = 0.0
    rises = PERIOD * (2 + LAG + 4 * np.arange(COUNT + SETTLE))
    given = np.count_nonzero((rises >= SETTLE * PERIOD) & (rises + 2 * PERIOD < stop)) - 1
    assert miscounts(data, 4, VDD) == COUNT - given


def test_record_that_ends_early_fails():
    data = record(5)
    keep = data["time"] < data["time"][-1] / 2
    short = {key: value[keep] for key, value in data.items() if key != "period"} | {"period": PERIOD}
    with pytest.raises(MeasureError):
        miscounts(short, 5, VDD)


def test_output_that_misses_a_rail_fails():
    data = record(5)
    t = data["time"]
    middle = (t > t[-1] / 2) & (t < t[-1] / 2 + 20 * PERIOD)
    data["v(psc_out)"][middle] = 0.3 * VDD + 0.5 * data["v(psc_out)"][middle]
    with pytest.raises(MeasureError):
        miscounts(data, 5, VDD)


def test_mod_off_its_rail_fails():
    data = record(4)
    data["v(mod)"][:] = VDD / 2
    with pytest.raises(MeasureError):
        miscounts(data, 4, VDD)


def test_irregular_input_fails():
    data = record(4)
    t = data["time"]
    data["v(psc_in)"][(t > t[-1] / 2) & (t < t[-1] / 2 + 3 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        miscounts(data, 4, VDD)

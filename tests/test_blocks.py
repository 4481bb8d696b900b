#-------------------------------------------------------------------------------
# test_blocks.py  Known-answer tests of the sign, lock and reload readings
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen import blocks
from clockgen.measure import MeasureError

PERIOD = 1 / 600e6


#-------------------------------------------------------------------------------
# sign detector and lock point
#-------------------------------------------------------------------------------
def test_sign_flip_in_either_order():
    seen = [(-200e-12, 0, 0), (-100e-12, 0, 0), (0.0, 1, 0), (100e-12, 4, 1), (200e-12, 8, 1)]
    assert blocks.sign_flip(seen) == pytest.approx(50e-12)
    assert blocks.sign_flip(seen[::-1]) == pytest.approx(50e-12)


def test_sign_flip_takes_the_last_lag():
    # a stray lead reading below a later lag does not end the search
    seen = [(-100e-12, 0, 1), (0.0, 1, 0), (40e-12, 2, 0), (60e-12, 3, 1), (90e-12, 4, 1)]
    assert blocks.sign_flip(seen) == pytest.approx(50e-12)


def test_sign_flip_refuses_no_flip_or_garble():
    with pytest.raises(MeasureError):
        blocks.sign_flip([(0.0, 1, 1), (1e-10, 2, 1)])
    with pytest.raises(MeasureError):
        blocks.sign_flip([(0.0, 1, 0), (1e-10, 2, 0)])
    with pytest.raises(MeasureError):
        blocks.sign_flip([(0.0, 1, 0), (np.nan, 2, 1)])
    with pytest.raises(MeasureError):
        blocks.sign_flip([(0.0, 1, 0), (1e-10, 2, 2)])


def test_lock_lead():
    levels = 30e-12 * np.arange(1, 13) - 10e-12
    assert blocks.lock_lead(levels) == pytest.approx(0.5 * (170e-12 + 200e-12))
    with pytest.raises(MeasureError):
        blocks.lock_lead(levels[::-1])
    with pytest.raises(MeasureError):
        blocks.lock_lead(levels[:6])


#-------------------------------------------------------------------------------
# reload timing
#-------------------------------------------------------------------------------
def divider(counts, offset=0.3):
    """Prescaler and div edges of a divider whose reload raises div offset input cycles later."""
    pulses, div, time = [], [], 0.0
    for n in counts:
        cycles = [5] * (n - 12) + [4] * (3 - (n - 12))
        for k, length in enumerate(cycles):
            pulses.append(time)
            if k == 0:
                div.append(time + offset * PERIOD)
            time += length * PERIOD
    return np.array(pulses), np.array(div)


def test_reloads_known_timing():
    pulses, div = divider([12, 13, 14, 15, 12, 13])
    changes = div + 0.2e-9
    rows = blocks.reloads(div, pulses, changes, PERIOD)
    assert len(rows) == 5
    first, second = rows[0], rows[1]
    assert first["reload"] == pytest.approx(0.0)
    assert first["to_div"] == pytest.approx(0.3 * PERIOD)
    assert first["setup"] == np.inf
    assert first["hold"] == pytest.approx(0.3 * PERIOD + 0.2e-9)
    # the S change after div edge 0 is the last one before reload 1
    assert second["setup"] == pytest.approx(12 * PERIOD - 0.3 * PERIOD - 0.2e-9)
    assert [round(r["div_cycles"]) for r in rows] == [12, 13, 14, 15, 12]
    assert [round(r["reload_cycles"]) for r in rows] == [12, 13, 14, 15, 12]


def test_reloads_take_the_edge_before_div():
    # div raised a whole prescaler cycle after its reload reads a later edge
    pulses, div = divider([12, 13, 14, 15, 12, 13], offset=4.3)
    rows = blocks.reloads(div, pulses, div, PERIOD)
    assert rows[0]["reload"] == pytest.approx(4 * PERIOD)
    assert rows[0]["to_div"] == pytest.approx(0.3 * PERIOD)


def test_held_codes():
    t = np.linspace(0, 10e-9, 1001)
    s1 = np.where(t > 4e-9, 1.8, 0.0)
    s0 = np.where((t > 2e-9) & (t < 6e-9), 1.8, 0.0)
    assert blocks.held_codes(t, s1, s0, 1.8, [1e-9, 3e-9, 5e-9, 7e-9]) == [0, 1, 3, 2]
    with pytest.raises(MeasureError):
        blocks.held_codes(t, s1, s0, 1.8, [11e-9])
    with pytest.raises(MeasureError):
        blocks.held_codes(t, s1[:-1], s0, 1.8, [1e-9])


def test_reloads_refuses_garble():
    pulses, div = divider([12, 13, 14, 15])
    with pytest.raises(MeasureError):
        blocks.reloads(div[::-1], pulses, div, PERIOD)
    with pytest.raises(MeasureError):
        blocks.reloads(div, pulses[:2], div, PERIOD)
    with pytest.raises(MeasureError):
        blocks.reloads(div, pulses, div, 0.0)

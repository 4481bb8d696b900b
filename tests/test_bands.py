#-------------------------------------------------------------------------------
# test_bands.py  Known answers for band coverage and overlap
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen.bands import covered, overlap_min
from clockgen.measure import MeasureError

MHZ   = 1e6
RANGE = (480 * MHZ, 600 * MHZ)


def bands(first_low, width, overlaps):
    """Bands of equal width, each overlapping the next by the given amount."""
    low = [first_low]
    for overlap in overlaps:
        low.append(low[-1] + width - overlap)
    low = np.array(low) * MHZ
    return low, low + width * MHZ


#-------------------------------------------------------------------------------
# coverage
#-------------------------------------------------------------------------------
def test_covered_joins_overlapping_bands_around_the_centre():
    low = np.array([300, 400, 440, 495, 555, 700]) * MHZ
    high = np.array([380, 450, 500, 560, 620, 800]) * MHZ
    assert covered(low, high, 540 * MHZ) == (400 * MHZ, 620 * MHZ)


def test_covered_does_not_depend_on_band_order():
    low = np.array([555, 300, 495, 400, 700, 440]) * MHZ
    high = np.array([620, 380, 560, 450, 800, 500]) * MHZ
    assert covered(low, high, 540 * MHZ) == (400 * MHZ, 620 * MHZ)


def test_covered_stops_at_a_gap():
    low = np.array([400, 440, 502, 555]) * MHZ
    high = np.array([450, 500, 560, 620]) * MHZ
    assert covered(low, high, 540 * MHZ) == (502 * MHZ, 620 * MHZ)
    assert covered(low, high, 460 * MHZ) == (400 * MHZ, 500 * MHZ)
    with pytest.raises(MeasureError, match="covers"):
        covered(low, high, 501 * MHZ)


#-------------------------------------------------------------------------------
# overlap
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("overlaps", [(12, 21), (21, 12)], ids=["smaller first", "smaller last"])
def test_overlap_min_picks_the_smaller_overlap(overlaps):
    # 12 and 21 MHz of 60 MHz bands are 20 % and 35 %
    low, high = bands(470, 60, overlaps)
    assert overlap_min(low, high, RANGE) == pytest.approx(20.0, abs=1e-9)


def test_overlap_min_takes_the_narrower_band():
    low = np.array([470, 510]) * MHZ
    high = np.array([520, 580]) * MHZ
    assert overlap_min(low, high, RANGE) == pytest.approx(20.0, abs=1e-9)

    # the narrower band comes second
    low = np.array([470, 510]) * MHZ
    high = np.array([540, 560]) * MHZ
    assert overlap_min(low, high, RANGE) == pytest.approx(60.0, abs=1e-9)


def test_overlap_min_reads_a_gap_as_negative():
    low, high = bands(470, 60, (15, -6))
    assert overlap_min(low, high, RANGE) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("outside", ["below", "above"])
def test_overlap_min_ignores_bands_outside_the_range(outside):
    # the pair with 3 MHz of overlap lies wholly outside 480 to 600 MHz
    if outside == "below":
        low, high = bands(360, 60, (3, 9, 12, 15))
    else:
        low, high = bands(480, 60, (12, 15, 9, 3))
    assert overlap_min(low, high, RANGE) == pytest.approx(20.0, abs=1e-9)


def test_overlap_min_refuses_a_band_that_does_not_rise():
    low = np.array([520, 510]) * MHZ
    high = np.array([510, 580]) * MHZ
    with pytest.raises(MeasureError, match="rise"):
        overlap_min(low, high, RANGE)


def test_overlap_min_needs_two_bands_in_the_range():
    low, high = bands(300, 60, (10, 10))
    with pytest.raises(MeasureError, match="range"):
        overlap_min(low, high, RANGE)


#-------------------------------------------------------------------------------
# garbled tables
#-------------------------------------------------------------------------------
LOW, HIGH = bands(470, 60, (12, 21))


@pytest.mark.parametrize("low, high", [
    (np.append(LOW[:-1], np.nan), HIGH),
    (LOW, np.append(HIGH[:-1], np.inf)),
    (LOW, HIGH[:-1]),
    (LOW[:1], HIGH[:1]),
    (LOW[None, :], HIGH[None, :]),
], ids=["nan", "infinite", "unequal lengths", "one band", "two-dimensional"])
def test_garbled_band_table_fails(low, high):
    with pytest.raises(MeasureError):
        covered(low, high, 540 * MHZ)
    with pytest.raises(MeasureError):
        overlap_min(low, high, RANGE)

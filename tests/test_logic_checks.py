#-------------------------------------------------------------------------------
# test_logic_checks.py  Known answers for the closed-loop logic bench's judgements
#-------------------------------------------------------------------------------
import math

import pytest

from clockgen import logic_checks as checks

FREF = 40e6


#-------------------------------------------------------------------------------
# tile rate
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("sel, rate", [(0, 600e6), (1, 300e6), (2, 150e6), (3, 0.0)])
def test_tile_rate_of_each_select(sel, rate):
    assert checks.tile_rate_hz(sel, 600e6) == rate


@pytest.mark.parametrize("sel, dco", [(4, 600e6), (-1, 600e6), (0, -1.0), (0, math.nan), (0, math.inf)])
def test_tile_rate_refuses_garbled_input(sel, dco):
    with pytest.raises(ValueError):
        checks.tile_rate_hz(sel, dco)


@pytest.mark.parametrize("word, rate", [(0b0000, 480e6), (0b0011, 600e6), (0b0111, 300e6), (0b1001, 130e6),
                                        (0b1111, 0.0), (0b1100, 0.0)])
def test_nominal_rate_of_freq_words(word, rate):
    assert checks.nominal_rate_hz(word, FREF) == pytest.approx(rate, rel=1e-12, abs=0)


def test_rate_limit_takes_the_higher_word_in_either_order():
    # a hop from 480 MHz /1 to 600 MHz /2 keeps 480 MHz until it locks
    assert checks.rate_limit_hz([0b0000, 0b0111], FREF, 0.0) == pytest.approx(480e6)
    assert checks.rate_limit_hz([0b0111, 0b0000], FREF, 0.0) == pytest.approx(480e6)
    assert checks.rate_limit_hz([0b1111], FREF, 0.005) == 0.0
    assert checks.rate_limit_hz([0b0011], FREF, 0.005) == pytest.approx(603e6)


def test_search_band_at_divide_by_one_breaks_the_limit():
    # 711 MHz on clk_tile during a search at /1, against a 600 MHz tile
    limit = checks.rate_limit_hz([0b0011], FREF, 0.005)
    assert checks.tile_rate_hz(0, 711e6) > limit
    assert checks.tile_rate_hz(3, 711e6) <= limit


@pytest.mark.parametrize("words, margin", [([], 0.005), ([16], 0.005), ([3], -0.01), ([3], 0.5)])
def test_rate_limit_refuses_garbled_input(words, margin):
    with pytest.raises(ValueError):
        checks.rate_limit_hz(words, FREF, margin)


#-------------------------------------------------------------------------------
# sequences
#-------------------------------------------------------------------------------
def test_quiet_until_lock():
    assert checks.quiet_until_lock([3, 3, 3, 0, 0], [0, 0, 0, 1, 1])
    assert not checks.quiet_until_lock([3, 2, 3, 0, 0], [0, 0, 0, 1, 1])
    # sel may leave the stop code at the lock edge itself, not one edge sooner
    assert not checks.quiet_until_lock([3, 3, 0, 0, 0], [0, 0, 0, 1, 1])
    assert not checks.quiet_until_lock([3, 3, 3], [0, 0, 0])
    with pytest.raises(ValueError):
        checks.quiet_until_lock([3, 3], [0])


def test_first_change():
    assert checks.first_change([0, 0, 3, 3]) == 2
    assert checks.first_change([0, 0, 0]) is None
    assert checks.first_change([1, 0, 0, 2], start=2) == 3


def test_leads_by_one_in_both_directions():
    s = [0, 0, 3, 3, 3]
    assert checks.leads_by_one(s, [13, 13, 13, 21, 21])
    # band with S, band two edges late, band first
    assert not checks.leads_by_one(s, [13, 13, 21, 21, 21])
    assert not checks.leads_by_one(s, [13, 13, 13, 13, 21])
    assert not checks.leads_by_one([0, 0, 0, 3, 3], [13, 13, 21, 21, 21])
    assert not checks.leads_by_one(s, [13] * 5)


def test_hop_offset():
    # 25.4 codes of lead: 3/15 of it over g = 0.19 / (700 / 1024) is 18.28 codes
    assert checks.hop_offset(12, 15, 700, 25.4) == pytest.approx(18.277, abs=1e-3)
    assert checks.hop_offset(15, 12, 700, 25.4) == pytest.approx(-22.846, abs=1e-3)
    assert checks.hop_offset(13, 13, 700, 25.4) == 0
    assert checks.hop_offset(12, 15, 1400, 25.4) == pytest.approx(2 * 18.277, abs=2e-3)
    assert checks.hop_offset(12, 15, 700, 12.7) == pytest.approx(18.277 / 2, abs=1e-3)
    for arguments in [(11, 15, 700, 25.4), (12, 16, 700, 25.4), (12, 15, 0, 25.4), (12, 15, 700, 0.0),
                      (12, 15, 700, float("nan"))]:
        with pytest.raises(ValueError):
            checks.hop_offset(*arguments)


def test_trimmed_gain_error():
    # Kp = 0.68 at g = 0.28 gives a = 0.19
    assert checks.trimmed_gain_error(round(0.19 / 0.28 * 1024), 0.28) == pytest.approx(0.0, abs=2e-3)
    assert checks.trimmed_gain_error(2 * round(0.19 / 0.28 * 1024), 0.28) == pytest.approx(1.0, abs=4e-3)
    assert checks.trimmed_gain_error(round(0.19 / 0.28 * 1024), 0.14) == pytest.approx(-0.5, abs=2e-3)
    for kp, g in ((0, 0.28), (696, 0.0), (696, math.nan), (-5, 0.2)):
        with pytest.raises(ValueError):
            checks.trimmed_gain_error(kp, g)


def test_band_is_nearest_in_both_orders():
    errors = [0.05, 0.012, -0.02, -0.051]
    assert checks.band_is_nearest(errors, 1, 0.004)
    assert not checks.band_is_nearest(errors, 2, 0.004)
    assert checks.band_is_nearest(errors, 2, 0.01)
    assert checks.band_is_nearest(list(reversed(errors)), 2, 0.004)
    with pytest.raises(ValueError):
        checks.band_is_nearest(errors, 4, 0.004)


def test_differences_names_each_wrong_or_missing_value():
    expected = {"band": 16, "fine": 128, "sel": 3}
    assert checks.differences({"band": 16, "fine": 128, "sel": 3}, expected) == []
    assert checks.differences({"band": 16, "fine": 64, "sel": 3}, expected) == ["fine"]
    assert checks.differences({"band": 16, "fine": 128}, expected) == ["sel"]


#-------------------------------------------------------------------------------
# summary
#-------------------------------------------------------------------------------
def test_summary_counts_failures():
    lines, failures = checks.summary([("a", True, "fine"), ("b", False, "wrong"), ("c", False, "")])
    assert failures == 2
    assert lines[-1] == "failures = 2"
    assert lines[1].startswith("FAIL  b")


@pytest.mark.parametrize("results", [[], [("a", None, "")], [("a", 1, "")]])
def test_summary_refuses_cases_without_a_verdict(results):
    with pytest.raises(ValueError):
        checks.summary(results)

#-------------------------------------------------------------------------------
# test_dac.py  Known answers of the dac bench's code window readings
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import dac, dco
from clockgen.measure import MeasureError
from clockgen import ngspice
from clockgen.ngspice import Corner

VDD    = 1.71
CORNER = Corner("ss", "ss", VDD, 125.0, "4")
EDGE   = 20e-12
STEP   = 5e-12


#-------------------------------------------------------------------------------
# synthetic sweeps
#-------------------------------------------------------------------------------
def rises_of(rates, starts, stop, phase=0.0):
    """Rising edge times of a ring whose frequency steps to rates[k] at starts[k]."""
    bounds = np.append(starts, stop)
    rises, done = [], phase
    for rate, begin, end in zip(rates, bounds[:-1], bounds[1:]):
        first = np.ceil(done)
        count = int(np.floor(done + rate * (end - begin)) - first) + 1
        rises += list(begin + (first + np.arange(max(count, 0)) - done) / rate)
        done += rate * (end - begin)
    return np.array(rises)


def wave_of(rises, stop):
    t = np.arange(0.0, stop + STEP / 2, STEP)
    corners = np.stack([rises, rises + EDGE, rises + EDGE + 0.3e-9, rises + 2 * EDGE + 0.3e-9], axis=1)
    return {"time": t, "v(dco)": np.interp(t, corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], rises.size))}


def fake_sweep(rates, phase=0.0, drop=None):
    """Stand-in for dco.sweep: the ring runs at rates[k] through code segment k."""
    def sweep(name, codes, corner, fastest, window, settling, circuit, warm):
        starts, stop = dco.schedule(codes, window, settling, warm)
        rises = rises_of(rates, starts, stop, phase)
        if drop is not None:
            rises = np.delete(rises, np.searchsorted(rises, drop))
        return wave_of(rises, stop), starts, stop
    return sweep


#-------------------------------------------------------------------------------
# code window readings
#-------------------------------------------------------------------------------
def test_every_search_window_reads_its_own_band(monkeypatch):
    codes = [(band, dco.FINE_MID) for band in dac.SEARCH]
    rates = np.geomspace(306e6, 637e6, len(codes))
    monkeypatch.setattr(dco, "sweep", fake_sweep(rates, phase=0.3))
    found, _ = dac.frequencies("dac_search", codes, CORNER, dac.F_SEARCH, dac.SEARCH_WINDOW, dac.SEARCH_SETTLE)
    np.testing.assert_allclose(found, rates, rtol=1e-9)


def test_carry_windows_read_in_order(monkeypatch):
    codes = [(27, 63), (27, 64), (27, 63), (27, 127), (27, 128), (27, 127)]
    rates = np.array([590.0e6, 590.7e6, 590.1e6, 591.0e6, 595.3e6, 591.1e6])
    monkeypatch.setattr(dco, "sweep", fake_sweep(rates, phase=0.55))
    found, _ = dac.frequencies("dac_carries", codes, CORNER, 700e6, dac.WINDOW, dac.SETTLE, dco.CYCLE, dac.WARM)
    np.testing.assert_allclose(found, rates, rtol=1e-9)
    assert found[4] - 0.5 * (found[3] + found[5]) == pytest.approx(4.25e6, rel=1e-6)


def test_a_missing_edge_fails_its_window(monkeypatch):
    codes = [(band, dco.FINE_MID) for band in dac.SEARCH]
    starts, _ = dco.schedule(codes, dac.SEARCH_WINDOW, dac.SEARCH_SETTLE, dco.WARM)
    lost = starts[5] + dac.SEARCH_SETTLE + 0.5 * dac.SEARCH_WINDOW
    monkeypatch.setattr(dco, "sweep", fake_sweep(np.full(len(codes), 450e6), drop=lost))
    with pytest.raises(MeasureError, match="missing"):
        dac.frequencies("dac_search", codes, CORNER, dac.F_SEARCH, dac.SEARCH_WINDOW, dac.SEARCH_SETTLE)


#-------------------------------------------------------------------------------
# search window length
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("rate", [dac.F_SLOWEST, 306e6])
def test_search_window_holds_the_slowest_band_at_any_phase(monkeypatch, rate):
    codes = [(6, dco.FINE_MID), (8, dco.FINE_MID)]
    for phase in np.linspace(0, 1, 17)[:-1]:
        monkeypatch.setattr(dco, "sweep", fake_sweep([rate, 1.1 * rate], phase))
        found, _ = dac.frequencies("dac_search", codes, CORNER, dac.F_SEARCH, dac.SEARCH_WINDOW,
                                   dac.SEARCH_SETTLE)
        np.testing.assert_allclose(found, [rate, 1.1 * rate], rtol=1e-9)


def test_search_window_refuses_a_band_at_half_the_slowest(monkeypatch):
    codes = [(6, dco.FINE_MID), (8, dco.FINE_MID)]
    monkeypatch.setattr(dco, "sweep", fake_sweep([0.5 * dac.F_SLOWEST, dac.F_SLOWEST], 0.5))
    with pytest.raises(MeasureError, match="rising edges"):
        dac.frequencies("dac_search", codes, CORNER, dac.F_SEARCH, dac.SEARCH_WINDOW, dac.SEARCH_SETTLE)


#-------------------------------------------------------------------------------
# search against carries
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("estimate, ran", [(594.3e6, 600.1e6), (604.2e6, 591.0e6), (600e6, 654e6), (600e6, 546e6)])
def test_carries_near_the_search_estimate_pass(estimate, ran):
    dac.check_band(9, estimate, ran)


@pytest.mark.parametrize("estimate, ran", [(594.3e6, 836.9e6), (836.9e6, 594.3e6), (600e6, 1200e6), (600e6, 300e6),
                                           (600e6, 661e6), (600e6, 539e6)])
def test_carries_off_the_search_estimate_fail(estimate, ran):
    with pytest.raises(MeasureError, match="carries run"):
        dac.check_band(9, estimate, ran)


@pytest.mark.parametrize("estimate, ran", [(np.nan, 600e6), (600e6, np.inf), (0.0, 600e6), (600e6, -600e6)])
def test_garbled_band_frequencies_fail(estimate, ran):
    with pytest.raises(MeasureError):
        dac.check_band(9, estimate, ran)


#-------------------------------------------------------------------------------
# corners and samples
#-------------------------------------------------------------------------------
def run_main(monkeypatch, corner):
    """Run dac.main with the carries runs refused."""
    def refuse(*args, **kwargs):
        raise AssertionError("carries bench ran")

    monkeypatch.setattr(ngspice, "corner", lambda: corner)
    monkeypatch.setattr(dac, "frequencies", refuse)
    dac.main()


@pytest.mark.parametrize("corner", [Corner("tt", "tt", 1.8, 27.0, "3"), Corner("ss", "ss", VDD, 125.0, ""),
                                    Corner("ff", "ff", 1.89, -40.0, ""), Corner("ss", "ss", VDD, 125.0, "7"),
                                    Corner("ff", "ff", 1.89, -40.0, "7")])
def test_every_corner_and_sample_runs_the_carries(monkeypatch, capsys, corner):
    with pytest.raises(AssertionError, match="carries bench ran"):
        run_main(monkeypatch, corner)
    assert "vdco_v" not in capsys.readouterr().out

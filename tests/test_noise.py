#-------------------------------------------------------------------------------
# test_noise.py  Known-answer tests of the impulse sensitivity and noise fits
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clockgen import noise
from clockgen.measure import MeasureError

PERIOD = 1 / 600e6
CHARGE = 10e-15
CHARGE_MAX = 1e-12


def gamma_of(phase):
    return 0.5 * np.sin(2 * np.pi * phase) + 0.1


#-------------------------------------------------------------------------------
# kicked ring
#-------------------------------------------------------------------------------
def kicked_run(count=32, spacing=6, phase_of=gamma_of):
    """Edges of an unkicked and a kicked ring, with the kicks and their phases.

    Kick k lands at phase k times the golden ratio, modulo one, and moves
    every later edge by the time that Gamma at that phase gives.
    """
    edges = 2e-9 + PERIOD * np.arange(count * spacing + 8)
    phases = (np.arange(count) * 0.6180339887) % 1.0
    kicks = edges[4 + spacing * np.arange(count)] + phases * PERIOD
    shifts = -gamma_of(phases) * CHARGE / CHARGE_MAX * PERIOD / (2 * np.pi)
    kicked = edges.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[edges > kick] += shift
    return edges, kicked, kicks, phases, shifts


def test_kick_shifts_and_gamma():
    edges, kicked, kicks, phases, shifts = kicked_run()
    found_phases, found_shifts, period = noise.kick_shifts(edges, kicked, kicks, 1.5 * PERIOD, 3 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert found_shifts == pytest.approx(shifts, rel=1e-6, abs=1e-18)
    gamma = noise.isf(found_phases, found_shifts, period, CHARGE, CHARGE_MAX)
    assert gamma == pytest.approx(gamma_of(phases), abs=1e-6)
    rms, dc = noise.isf_stats(found_phases, gamma)
    assert rms == pytest.approx(np.sqrt(0.125 + 0.01), rel=1e-2)
    assert dc == pytest.approx(0.1, abs=2e-3)


def test_gamma_sign_and_scale():
    edges, kicked, kicks, phases, _ = kicked_run()
    found_phases, found_shifts, period = noise.kick_shifts(edges, kicked, kicks, 1.5 * PERIOD, 3 * PERIOD)

    # twice the charge halves Gamma, a delayed edge is a negative Gamma
    double = noise.isf(found_phases, found_shifts, period, 2 * CHARGE, CHARGE_MAX)
    assert double == pytest.approx(gamma_of(phases) / 2, abs=1e-6)
    swapped = noise.kick_shifts(kicked, edges, kicks, 1.5 * PERIOD, 3 * PERIOD)[1]
    flipped = noise.isf(found_phases, swapped, period, CHARGE, CHARGE_MAX)
    assert noise.isf_stats(found_phases, flipped)[1] == pytest.approx(-0.1, abs=2e-3)


def test_kick_shifts_refuses_bad_runs():
    edges, kicked, kicks, _, _ = kicked_run()
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, np.delete(kicked, 50), kicks, 1.5 * PERIOD, 3 * PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, kicked, kicks, 4 * PERIOD, 3 * PERIOD)
    garbled = kicked.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, garbled, kicks, 1.5 * PERIOD, 3 * PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, kicked, [], 1.5 * PERIOD, 3 * PERIOD)


def test_isf_stats_refuses_gaps_and_garble():
    phases = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        noise.isf_stats(phases, gamma_of(phases))
    with pytest.raises(MeasureError):
        noise.isf_stats(np.array([0.0, 0.25, 0.5, 1.2]), np.ones(4))
    with pytest.raises(MeasureError):
        noise.isf_stats(np.array([0.0, 0.25, 0.5, 0.75]), np.array([1.0, np.nan, 1.0, 1.0]))
    with pytest.raises(MeasureError):
        noise.isf(np.zeros(4), np.zeros(4), PERIOD, 0.0, CHARGE_MAX)


#-------------------------------------------------------------------------------
# spectra
#-------------------------------------------------------------------------------
def spectrum(white, corner):
    f = np.geomspace(1e3, 1e8, 51)
    return f, white * (1 + corner / f)


def test_flicker_fit_known_corner():
    f, psd = spectrum(3e-22, 2e5)
    white, corner, spread = noise.flicker_fit(f, psd)
    assert white == pytest.approx(3e-22, rel=1e-3)
    assert corner == pytest.approx(2e5, rel=1e-3)
    assert spread < 1e-3
    _, doubled, _ = noise.flicker_fit(*spectrum(3e-22, 4e5))
    assert doubled == pytest.approx(4e5, rel=1e-3)


def test_flicker_fit_white_only_and_band():
    f, psd = spectrum(1e-16, 0.0)
    white, corner, _ = noise.flicker_fit(f, psd)
    assert white == pytest.approx(1e-16, rel=1e-6)
    assert corner < 1.0

    # a roll-off above the band is left out of the fit
    f, psd = spectrum(2e-16, 5e4)
    psd = psd / (1 + (f / 2e7) ** 2)
    white, corner, _ = noise.flicker_fit(f, psd, high=2e6)
    assert white == pytest.approx(2e-16, rel=2e-2)
    assert corner == pytest.approx(5e4, rel=2e-2)


def test_spectrum_refuses_garble():
    f, psd = spectrum(1e-20, 1e5)
    for bad in (np.where(f > 1e6, np.nan, psd), -psd, psd[:-1]):
        with pytest.raises(MeasureError):
            noise.flicker_fit(f, bad)
    with pytest.raises(MeasureError):
        noise.flicker_fit(f[::-1], psd[::-1])
    with pytest.raises(MeasureError):
        noise.spot_values(f, psd, (1e2,))


def test_spot_values():
    f, psd = spectrum(1e-20, 1e5)
    assert noise.spot_values(f, psd) == pytest.approx(1e-20 * (1 + 1e5 / np.array(noise.SPOTS)), rel=1e-3)


def test_weighted_density():
    gamma = np.array([0.0, 1.0, -2.0])
    densities = np.array([[9.0, 9.0], [1.0, 2.0], [2.0, 4.0]])
    assert noise.weighted_density(gamma, densities) == pytest.approx([(1 + 8) / 5, (2 + 16) / 5])
    with pytest.raises(MeasureError):
        noise.weighted_density(np.zeros(3), densities)
    with pytest.raises(MeasureError):
        noise.weighted_density(gamma, densities[:2])


def test_plateau_known_corner():
    f, psd = spectrum(4e-16, 1e5)
    white, corner = noise.plateau(f, psd, 5e6, 2e7)
    assert white == pytest.approx(4e-16, rel=2e-2)
    assert corner == pytest.approx(1e5, rel=3e-2)
    _, doubled = noise.plateau(*spectrum(4e-16, 2e5), 5e6, 2e7)
    assert doubled == pytest.approx(2e5, rel=5e-2)


def test_plateau_steep_rise_and_white():
    f = np.geomspace(1e3, 1e8, 51)
    psd = 1e-16 * (1 + (1e5 / f) ** 2)
    white, corner = noise.plateau(f, psd, 5e6, 2e7)
    assert white == pytest.approx(1e-16, rel=1e-3)
    assert corner == pytest.approx(1e5, rel=3e-2)
    assert noise.plateau(f, np.full(f.size, 1e-16), 5e6, 2e7) == (pytest.approx(1e-16), 0.0)
    with pytest.raises(MeasureError):
        noise.plateau(f, psd, 2e8, 3e8)

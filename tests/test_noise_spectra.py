#-------------------------------------------------------------------------------
# test_noise_spectra.py  Measured noise spectra integrated through the loop
#-------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from clockgen import noise as bench_noise
from loopmodel import analysis, measured, noise
from loopmodel.parameters import ParameterError, Parameters
from model_typical import typical

F0        = 600e6
FREF      = 40e6
NOISE_HZ  = np.logspace(3, 8, 51)       # the model bench's .noise sweep, dec 10 from 1 kHz
BAND      = (10e3, 20e6)
KI        = 480e6
CORNER_HZ = 30e3                        # the mirror gate's RC
LEVEL     = 1e-11                       # relative current noise below the corner, per hertz
BANDWIDTH = 2e6
RECORDED  = Path(__file__).parent / "cases"


#-------------------------------------------------------------------------------
# helpers
#-------------------------------------------------------------------------------
def filtered(f):
    """White below CORNER_HZ, falling as 1/f^2 above it."""
    return LEVEL / (1 + (f / CORNER_HZ) ** 2)


def with_spectra(mirror=None, **changes):
    """Typical figures with spectra: white and flicker as the fits say, the mirror's as given."""
    values = typical()

    def shape(white, corner):
        return (white * (1 + corner / NOISE_HZ)).tolist()

    values.update(noise_frequencies_hz=NOISE_HZ.tolist(),
                  ring_current_spectrum_a2_hz=shape(values["ring_current_noise_a2_hz"],
                                                    values["ring_current_flicker_corner_hz"]),
                  vdco_spectrum_v2_hz=shape(values["vdco_noise_v2_hz"], values["vdco_flicker_corner_hz"]),
                  bias_spectrum_rel2_hz=shape(7e-15, 4e5),
                  mirror_spectrum_rel2_hz=(shape(values["iref_noise_rel2_hz"], values["iref_flicker_corner_hz"])
                                           if mirror is None else list(mirror)))
    values.update(changes)
    return Parameters.from_dict(values)


def mirror_line(p, a=0.19, ratio=1 / 32):
    f, densities = noise.sources(p, a, ratio, 0.2e6)
    return noise.integrated_rms(f, densities["mirror"])


def high_pass(frequency_hz, a, ratio, fref_hz=40e6, structure=None):
    """First-order loop: 1 - H = j f / (fb + j f)."""
    f = np.asarray(frequency_hz, dtype=float)
    return 1j * f / (BANDWIDTH + 1j * f)


def open_dco(frequency_hz, a, ratio, fref_hz=40e6, structure=None):
    return np.ones_like(np.asarray(frequency_hz, dtype=float), dtype=complex)


#-------------------------------------------------------------------------------
# log-log interpolation
#-------------------------------------------------------------------------------
def test_loglog_is_exact_on_power_laws():
    f = np.geomspace(1e3, 1e8, 11)
    offsets = np.geomspace(1e4, 2e7, 37)
    assert np.allclose(noise.loglog(f, 3e-12 / f ** 2, offsets), 3e-12 / offsets ** 2, rtol=1e-10, atol=0)
    assert np.allclose(noise.loglog(f, 5e-16 * f / f, offsets), 5e-16, rtol=1e-12, atol=0)
    assert noise.loglog(f, 1e-12 / f, [1e5])[0] == pytest.approx(1e-17, rel=1e-10)


@pytest.mark.parametrize("frequency, density, offsets", [
    (NOISE_HZ, filtered(NOISE_HZ), [5e8]),
    (NOISE_HZ, filtered(NOISE_HZ), [100.0]),
    (NOISE_HZ[::-1], filtered(NOISE_HZ), [1e5]),
    (NOISE_HZ, np.r_[filtered(NOISE_HZ)[:-1], np.nan], [1e5]),
    (NOISE_HZ, np.r_[0.0, filtered(NOISE_HZ)[1:]], [1e5]),
    (NOISE_HZ, filtered(NOISE_HZ)[:-1], [1e5]),
])
def test_loglog_refuses_garble(frequency, density, offsets):
    with pytest.raises(ValueError):
        noise.loglog(frequency, density, offsets)


#-------------------------------------------------------------------------------
# a filtered white spectrum, analytic
#-------------------------------------------------------------------------------
def test_filtered_white_through_a_first_order_loop(monkeypatch):
    # ki^2 S(f) / f^2 |1 - H|^2 = ki^2 W fc^2 / ((f^2 + fc^2)(f^2 + fb^2)), whose
    # integral is ki^2 W fc^2 / (fb^2 - fc^2) [atan(f / fc) / fc - atan(f / fb) / fb]
    monkeypatch.setattr(analysis, "error_transfer", high_pass)
    p = with_spectra(mirror=filtered(NOISE_HZ))
    low, high = BAND
    fc, fb = CORNER_HZ, BANDWIDTH

    def primitive(f):
        return math.atan(f / fc) / fc - math.atan(f / fb) / fb

    variance = KI ** 2 * LEVEL * fc ** 2 / (fb ** 2 - fc ** 2) * (primitive(high) - primitive(low))
    expected = math.sqrt(variance) / (2 * math.pi * F0)
    assert mirror_line(p) == pytest.approx(expected, rel=0.01)

    # the W (1 + fc / f) fit of the same spectrum misses it
    white, corner = bench_noise.plateau(NOISE_HZ, filtered(NOISE_HZ), 5e6, 2e7)
    fit = Parameters.from_dict({**typical(), "iref_noise_rel2_hz": white, "iref_flicker_corner_hz": corner})
    assert not 0.5 < mirror_line(fit) / expected < 2


def test_filtered_white_free_running(monkeypatch):
    # ki^2 W / (f^2 (1 + f^2 / fc^2)) integrates to ki^2 W [-1/f - atan(f / fc) / fc]
    monkeypatch.setattr(analysis, "error_transfer", open_dco)
    p = with_spectra(mirror=filtered(NOISE_HZ))
    low, high = BAND

    def primitive(f):
        return -1 / f - math.atan(f / CORNER_HZ) / CORNER_HZ

    expected = math.sqrt(KI ** 2 * LEVEL * (primitive(high) - primitive(low))) / (2 * math.pi * F0)
    assert mirror_line(p) == pytest.approx(expected, rel=0.01)


def test_filtered_white_through_the_sampled_loop():
    a, ratio = 0.19, 1 / 32
    p = with_spectra(mirror=filtered(NOISE_HZ))

    def density(f):
        e = abs(analysis.error_transfer(f, a, ratio, FREF)) ** 2
        return KI ** 2 * filtered(f) / f ** 2 * e

    # integrate in log f, where the density is smooth
    variance, _ = integrate.quad(lambda u: density(math.exp(u)) * math.exp(u), math.log(BAND[0]),
                                 math.log(BAND[1]), limit=400, epsrel=1e-8)
    expected = math.sqrt(variance) / (2 * math.pi * F0)
    assert mirror_line(p, a, ratio) == pytest.approx(expected, rel=0.01)
    assert mirror_line(with_spectra(mirror=4 * filtered(NOISE_HZ)), a, ratio) == pytest.approx(2 * expected,
                                                                                                rel=0.01)


#-------------------------------------------------------------------------------
# lines and total
#-------------------------------------------------------------------------------
def test_spectra_of_the_fitted_shape_give_the_fitted_lines():
    # ring, vdco and mirror spectra drawn from their own fits: each line
    # matches the fit path within the interpolation's error
    p = with_spectra()
    values = typical()
    fitted = noise.jitter(Parameters.from_dict(values), 0.19, 1 / 32, 0.2e6)
    found = noise.jitter(p, 0.19, 1 / 32, 0.2e6)
    assert found["from_spectra"] and not fitted["from_spectra"]
    for name in ("ring", "vdco", "mirror"):
        assert found["rms_s"][name] == pytest.approx(fitted["rms_s"][name], rel=0.01), name


def test_bias_stays_out_of_the_total():
    found = noise.jitter(with_spectra(), 0.19, 1 / 32, 0.2e6)
    rms = found["rms_s"]
    assert rms["bias"] > 0
    assert found["random_s"] == pytest.approx(math.sqrt(sum(rms[name] ** 2 for name in noise.RANDOM_SOURCES)))
    assert "bias" not in noise.RANDOM_SOURCES


def test_ring_flicker_goes_through_gamma_dc():
    # doubling the ring's excess over its white level doubles only the
    # Gamma_dc part: S_phi = n (G_rms^2 W + G_dc^2 (S - W)) / (q (2 pi f))^2
    values = typical()
    p = with_spectra()
    more = with_spectra(ring_current_spectrum_a2_hz=(values["ring_current_noise_a2_hz"]
                                                      * (1 + 2 * values["ring_current_flicker_corner_hz"]
                                                         / NOISE_HZ)).tolist())
    f = np.array([1e5])
    q = values["node_capacitance_f"] * values["swing_v"]
    flicker = values["ring_current_noise_a2_hz"] * values["ring_current_flicker_corner_hz"] / 1e5
    step = 3 * values["isf_dc"] ** 2 * flicker / (q * 2 * math.pi * 1e5) ** 2
    assert (noise.ring_phase_density(more, f) - noise.ring_phase_density(p, f))[0] == pytest.approx(step,
                                                                                                     rel=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_recorded_mirror_spectrum_exceeds_its_fit(corner):
    # The filtered mirror lies far above W (1 + fc / f) at 10 to 100 kHz.
    found = json.loads((RECORDED / f"model_parameters_{corner}.json").read_text())
    values = measured.model_parameters(found)
    spectra = Parameters.from_dict({**values, **measured.noise_spectra(found)})
    fit = Parameters.from_dict(values)
    assert mirror_line(spectra) > 1.2 * mirror_line(fit)


def test_spectra_given_in_part_fail():
    values = with_spectra().to_dict()
    values.pop("bias_spectrum_rel2_hz")
    with pytest.raises(ParameterError):
        Parameters.from_dict(values)

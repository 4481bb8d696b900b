#-------------------------------------------------------------------------------
# noise.py  Phase noise by source and integrated jitter
#-------------------------------------------------------------------------------
import math

import numpy as np
from scipy import integrate, signal

from . import analysis

Q_ELECTRON = 1.602176634e-19
RING_NOISE_HZ = 600e6           # the ring noise is characterised at this frequency
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 20e6

RANDOM_SOURCES = ("ring", "vdco", "mirror", "floor")
ESTIMATES = ("tdc", "dac")


#-------------------------------------------------------------------------------
# free-running DCO noise
#-------------------------------------------------------------------------------
def ring_coefficients(parameters):
    """b and fc3 of the ring's L(f) = b / f^2 (1 + fc3 / f), at 600 MHz.

    From the impulse sensitivity function, summed over the ring's nodes,
    L(f) = n Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) and the flicker
    of the devices comes up through Gamma_dc with the corner scaled by
    (Gamma_dc / Gamma_rms)^2.
    """
    p = parameters
    if p.ring_phase_noise_dbc_hz is not None:
        return 10 ** (p.ring_phase_noise_dbc_hz / 10) * 1e12, p.ring_flicker3_corner_hz
    q_max = p.node_capacitance_f * p.swing_v
    b = p.ring_stages * p.isf_rms ** 2 * p.ring_current_noise_a2_hz / (2 * q_max ** 2 * (2 * math.pi) ** 2)
    return b, p.ring_current_flicker_corner_hz * (p.isf_dc / p.isf_rms) ** 2


def ring_phase_noise_dbc_hz(parameters, offset_hz):
    b, corner = ring_coefficients(parameters)
    offset_hz = np.asarray(offset_hz, dtype=float)
    return 10 * np.log10(b / offset_hz ** 2 * (1 + corner / offset_hz))


def frequency_noise_coefficients(parameters):
    """White W (Hz^2/Hz) and flicker K (Hz^2, density K/f) of the DCO frequency at 600 MHz."""
    p = parameters
    b, corner = ring_coefficients(p)
    vdco = p.kv_hz_per_v ** 2 * p.vdco_noise_v2_hz
    iref = p.ki_hz_per_rel ** 2 * p.iref_noise_rel2_hz
    white = 2 * b + vdco + iref
    flicker = 2 * b * corner + vdco * p.vdco_flicker_corner_hz + iref * p.iref_flicker_corner_hz
    return white, flicker


#-------------------------------------------------------------------------------
# measured spectra
#-------------------------------------------------------------------------------
def loglog(frequency_hz, density, offset_hz):
    """Density at offset_hz, interpolated in log-log between measured points."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    offset_hz = np.asarray(offset_hz, dtype=float)
    if frequency_hz.shape != density.shape or frequency_hz.size < 2 or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("a spectrum needs one density for each of two or more rising frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency_hz > 0)):
        raise ValueError("a spectrum holds a density or frequency that is not positive and finite")
    if np.any(offset_hz < frequency_hz[0]) or np.any(offset_hz > frequency_hz[-1]):
        raise ValueError(f"offsets outside the measured {frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz")
    return np.exp(np.interp(np.log(offset_hz), np.log(frequency_hz), np.log(density)))


def ring_phase_density(parameters, offset_hz):
    """Free-running phase noise S_phi (rad^2/Hz) of the ring at 600 MHz.

    From the measured current spectrum S_i, S_phi = n (Gamma_rms^2 W +
    Gamma_dc^2 (S_i - W)) / (q_max^2 (2 pi f)^2), where the fitted white
    level W only divides the white part from the flicker that Gamma_dc
    brings up. Without a spectrum, S_phi = 2 L(f) of ring_coefficients.
    """
    p = parameters
    f = np.asarray(offset_hz, dtype=float)
    if not p.measured_spectra:
        b, corner = ring_coefficients(p)
        return 2 * b / f ** 2 * (1 + corner / f)
    q_max = p.node_capacitance_f * p.swing_v
    white = p.ring_current_noise_a2_hz
    current = loglog(p.noise_frequencies_hz, p.ring_current_spectrum_a2_hz, f)
    weighted = p.isf_rms ** 2 * white + p.isf_dc ** 2 * np.maximum(current - white, 0)
    return p.ring_stages * weighted / (q_max * 2 * math.pi * f) ** 2


def frequency_densities(parameters, offset_hz):
    """Frequency noise (Hz^2/Hz at 600 MHz) of vdco, the mirror and, with spectra, the bias.

    The bias line is iref_dco's noise at the mirror's input. The mirror's
    spectrum already holds it after the gate filter, so it is printed beside
    the mirror line and stays out of the total.
    """
    p = parameters
    f = np.asarray(offset_hz, dtype=float)
    if not p.measured_spectra:
        return {"vdco":   p.kv_hz_per_v ** 2 * p.vdco_noise_v2_hz * (1 + p.vdco_flicker_corner_hz / f),
                "mirror": p.ki_hz_per_rel ** 2 * p.iref_noise_rel2_hz * (1 + p.iref_flicker_corner_hz / f)}
    measured = p.noise_frequencies_hz
    return {"vdco":   p.kv_hz_per_v ** 2 * loglog(measured, p.vdco_spectrum_v2_hz, f),
            "mirror": p.ki_hz_per_rel ** 2 * loglog(measured, p.mirror_spectrum_rel2_hz, f),
            "bias":   p.ki_hz_per_rel ** 2 * loglog(measured, p.bias_spectrum_rel2_hz, f)}


#-------------------------------------------------------------------------------
# sources through the loop
#-------------------------------------------------------------------------------
def offsets_grid(points=2000):
    return np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, points)


def sources(parameters, a, ratio, kdco_hz, f0_hz=RING_NOISE_HZ, offset_hz=None):
    """One-sided time-jitter density (s^2/Hz) of each source at the DCO, after the loop.

    DCO-side sources go through 1 - H and reference-side ones through H. A
    frequency noise S_f gives a phase noise S_f / f^2. tdc and dac are white
    estimates of the quantisation and are kept out of the random total, which
    the time-step run's deterministic part covers.
    """
    p = parameters
    f = offsets_grid() if offset_hz is None else np.asarray(offset_hz, dtype=float)
    fref = p.fref_hz
    h = np.abs(analysis.closed_loop(f, a, ratio, fref)) ** 2
    e = np.abs(analysis.error_transfer(f, a, ratio, fref)) ** 2
    radians = (2 * math.pi * f0_hz) ** 2

    ring = ring_phase_density(p, f) / radians
    supply = {name: value / f ** 2 / radians for name, value in frequency_densities(p, f).items()}
    reference = 2 * 10 ** (p.reference_floor_dbc_hz / 10) / (2 * math.pi * fref) ** 2
    divider = 2 * p.divider_jitter_s ** 2 / fref
    tdc = 2 * p.tau_s ** 2 / 12 / fref
    dac = 2 * (kdco_hz / (f0_hz * fref)) ** 2 / 12 / fref

    return f, {"ring": ring * e, **{name: value * e for name, value in supply.items()},
               "floor": (reference + divider) * h,
               "tdc": tdc * h, "dac": dac * e}


def integrated_rms(offset_hz, density):
    """rms of a one-sided density over the offsets given, by trapezoids in log f."""
    return math.sqrt(integrate.trapezoid(density * offset_hz, np.log(offset_hz)))


def deterministic_rms(offsets_s, fref_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """rms of a divided-edge offset record inside the jitter band.

    A timing deviation of the divided edge in seconds is the DCO's own at
    that edge, so no scaling is needed.
    """
    offsets_s = np.asarray(offsets_s, dtype=float)
    if offsets_s.size < 64 or not np.all(np.isfinite(offsets_s)):
        raise ValueError("a deterministic jitter needs 64 finite offsets at least")
    f, density = signal.periodogram(offsets_s, fs=fref_hz, window="hann", detrend="linear",
                                    scaling="density")
    inside = (f >= low_hz) & (f <= high_hz)
    return math.sqrt(np.sum(density[inside]) * (f[1] - f[0]))


def jitter(parameters, a, ratio, kdco_hz, f0_hz=RING_NOISE_HZ):
    """Per-source rms (s) and densities, and the random total as root sum of squares.

    Every figure is an estimate from .noise and the impulse sensitivity.
    """
    f, densities = sources(parameters, a, ratio, kdco_hz, f0_hz)
    rms = {name: integrated_rms(f, value) for name, value in densities.items()}
    for name, value in rms.items():
        if not math.isfinite(value):
            raise ValueError(f"the {name} line integrates to {value}")
    random_total = math.sqrt(sum(rms[name] ** 2 for name in RANDOM_SOURCES))
    return {"offset_hz": f, "densities": densities, "rms_s": rms, "random_s": random_total,
            "from_spectra": parameters.measured_spectra}

#-------------------------------------------------------------------------------
# parameters.py  Block figures of one corner for the loop model
#-------------------------------------------------------------------------------
import math
from dataclasses import MISSING, dataclass, field, fields

import numpy as np

BANDS = 32
CODES = 12
FINE_TOP = 255
LOCK_CODE = 6


class ParameterError(ValueError):
    """A block figure is missing, garbled or out of its physical range."""


#-------------------------------------------------------------------------------
# fields
#-------------------------------------------------------------------------------
# Ring noise comes either from the impulse sensitivity function and the device
# current noise at the ring nodes, or directly as phase-noise coefficients.
RING_FROM_ISF = ("isf_rms", "isf_dc", "node_capacitance_f", "swing_v",
                 "ring_current_noise_a2_hz", "ring_current_flicker_corner_hz")
RING_FROM_PHASE_NOISE = ("ring_phase_noise_dbc_hz", "ring_flicker3_corner_hz")

ARRAYS = {"band_low_hz": BANDS, "band_high_hz": BANDS, "kdco_hz": BANDS, "tdc_thresholds_s": CODES}

# Measured noise spectra, all on the offsets of noise_frequencies_hz. The
# mirror's relative current noise holds iref_dco's after the gate filter.
SPECTRA = ("ring_current_spectrum_a2_hz", "vdco_spectrum_v2_hz", "bias_spectrum_rel2_hz",
           "mirror_spectrum_rel2_hz")
SPECTRUM_BAND_HZ = (10e3, 20e6)


@dataclass
class Parameters:
    corner:                 str
    band_low_hz:            np.ndarray
    band_high_hz:           np.ndarray
    kdco_hz:                np.ndarray
    tdc_thresholds_s:       np.ndarray
    lock_lead_s:            float
    sign_flip_s:            float
    reload_latency_s:       float
    kv_hz_per_v:            float
    ki_hz_per_rel:          float
    vdco_noise_v2_hz:       float
    vdco_flicker_corner_hz: float
    iref_noise_rel2_hz:     float
    iref_flicker_corner_hz: float
    divider_jitter_s:       float
    reference_floor_dbc_hz: float
    fref_hz:                float = 40e6
    ring_stages:            int = 3

    # DCO response to a code change
    response_up:            float = 0.0
    response_down:          float = 0.0
    response_tau_s:         float = 0.0
    code_delay_s:           float = 0.0

    # measured noise spectra
    noise_frequencies_hz:        np.ndarray | None = None
    ring_current_spectrum_a2_hz: np.ndarray | None = None
    vdco_spectrum_v2_hz:         np.ndarray | None = None
    bias_spectrum_rel2_hz:       np.ndarray | None = None
    mirror_spectrum_rel2_hz:     np.ndarray | None = None

    # ring, from the impulse sensitivity function
    isf_rms:                        float | None = None
    isf_dc:                         float | None = None
    node_capacitance_f:             float | None = None
    swing_v:                        float | None = None
    ring_current_noise_a2_hz:       float | None = None
    ring_current_flicker_corner_hz: float | None = None

    # ring, as phase noise at 600 MHz: the 1/f^2 part at 1 MHz and its 1/f^3 corner
    ring_phase_noise_dbc_hz: float | None = None
    ring_flicker3_corner_hz: float | None = None

    extra: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        if self.extra:
            raise ParameterError(f"unknown fields: {', '.join(sorted(self.extra))}")
        for name, size in ARRAYS.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (size,):
                raise ParameterError(f"{name} must hold {size} values, got shape {value.shape}")
            if not np.all(np.isfinite(value)):
                raise ParameterError(f"{name} holds a value that is not finite")
            setattr(self, name, value)
        self._read_spectra()
        for item in fields(self):
            if item.name in ARRAYS or item.name in SPECTRA or item.name in ("corner", "extra",
                                                                             "noise_frequencies_hz"):
                continue
            value = getattr(self, item.name)
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ParameterError(f"{item.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ParameterError(f"{item.name} is not finite")
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        self._check()

    def _read_spectra(self):
        names = ("noise_frequencies_hz",) + SPECTRA
        given = [getattr(self, name) is not None for name in names]
        if not any(given):
            return
        if not all(given):
            raise ParameterError("give all of " + ", ".join(names) + " or none")
        frequency = np.asarray(self.noise_frequencies_hz, dtype=float)
        if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)) \
                or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ParameterError("noise_frequencies_hz must be positive, finite and rising")
        low, high = SPECTRUM_BAND_HZ
        if frequency[0] > low or frequency[-1] < high:
            raise ParameterError(f"the noise spectra must cover {low:g} to {high:g} Hz, "
                                 f"they cover {frequency[0]:g} to {frequency[-1]:g} Hz")
        self.noise_frequencies_hz = frequency
        for name in SPECTRA:
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != frequency.shape:
                raise ParameterError(f"{name} must hold one density for each of the {frequency.size} frequencies")
            if not np.all(np.isfinite(value)) or np.any(value <= 0):
                raise ParameterError(f"{name} must hold positive finite densities")
            setattr(self, name, value)

    @property
    def measured_spectra(self):
        return self.noise_frequencies_hz is not None

    #---------------------------------------------------------------------------
    # physical ranges
    #---------------------------------------------------------------------------
    def _check(self):
        positive = ["fref_hz", "kv_hz_per_v", "ki_hz_per_rel", "reload_latency_s", "lock_lead_s"]
        not_negative = ["vdco_noise_v2_hz", "vdco_flicker_corner_hz", "iref_noise_rel2_hz",
                        "iref_flicker_corner_hz", "divider_jitter_s"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)}")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, got {getattr(self, name)}")
        if self.ring_stages < 1 or int(self.ring_stages) != self.ring_stages:
            raise ParameterError(f"ring_stages must be a whole number, got {self.ring_stages}")
        if not 0 <= self.code_delay_s < self.period_s:
            raise ParameterError(f"code_delay_s must lie from 0 up to one reference period, got {self.code_delay_s}")
        if self.response_tau_s < 0:
            raise ParameterError(f"response_tau_s must not be negative, got {self.response_tau_s}")
        for name in ("response_up", "response_down"):
            if not abs(getattr(self, name)) < 1:
                raise ParameterError(f"{name} must lie between -1 and 1, got {getattr(self, name)}")
            if getattr(self, name) != 0 and self.response_tau_s == 0:
                raise ParameterError(f"{name} needs a positive response_tau_s")
        if self.reference_floor_dbc_hz > -60:
            raise ParameterError(f"reference_floor_dbc_hz of {self.reference_floor_dbc_hz} is not a noise floor")

        if np.any(self.band_low_hz <= 0) or np.any(self.band_high_hz <= self.band_low_hz):
            raise ParameterError("each band must run from a positive band_low_hz up to a higher band_high_hz")
        if np.any(np.diff(self.band_low_hz + self.band_high_hz) <= 0):
            raise ParameterError("band frequencies must rise with the band code")

        # The fine curve is a cubic through both ends with slope kdco at mid
        # code, and it stays monotonic only inside these bounds.
        chord = (self.band_high_hz - self.band_low_hz) / FINE_TOP
        if np.any(self.kdco_hz <= 0) or np.any(self.kdco_hz >= 1.5 * chord):
            raise ParameterError("kdco_hz must lie between 0 and 1.5 times each band's mean fine step")

        thresholds = self.tdc_thresholds_s
        if np.any(np.diff(thresholds) <= 0):
            raise ParameterError("tdc_thresholds_s must rise strictly")
        if not thresholds[LOCK_CODE - 1] < self.lock_lead_s < thresholds[LOCK_CODE]:
            raise ParameterError(f"lock_lead_s must lie inside code {LOCK_CODE}, between thresholds "
                                 f"{thresholds[LOCK_CODE - 1]:.4g} and {thresholds[LOCK_CODE]:.4g} s")
        if not thresholds[0] < self.sign_flip_s < thresholds[-1]:
            raise ParameterError("sign_flip_s must lie inside the delay line")
        # The counters take S a whole count before the edge that the count
        # makes, up to one reference period in lock.
        if not self.lock_lead_s <= self.reload_latency_s < 1 / self.fref_hz:
            raise ParameterError("reload_latency_s must lie between lock_lead_s, since the reload makes the "
                                 "divided edge, and one reference period")

        from_isf = [getattr(self, name) is not None for name in RING_FROM_ISF]
        from_phase = [getattr(self, name) is not None for name in RING_FROM_PHASE_NOISE]
        if all(from_isf) == all(from_phase) or (any(from_isf) and not all(from_isf)) \
                or (any(from_phase) and not all(from_phase)):
            raise ParameterError("give the ring noise either as all of " + ", ".join(RING_FROM_ISF)
                                 + " or as all of " + ", ".join(RING_FROM_PHASE_NOISE))
        if all(from_isf):
            for name in RING_FROM_ISF:
                if name != "isf_dc" and getattr(self, name) <= 0:
                    raise ParameterError(f"{name} must be positive")
            if not abs(self.isf_dc) < self.isf_rms:
                raise ParameterError("isf_dc must be smaller than isf_rms")
        else:
            if self.ring_flicker3_corner_hz < 0:
                raise ParameterError("ring_flicker3_corner_hz must not be negative")
            if self.measured_spectra:
                raise ParameterError("a measured ring current spectrum needs the ring's impulse sensitivity, "
                                     "not its phase noise")

    #---------------------------------------------------------------------------
    # derived figures
    #---------------------------------------------------------------------------
    @property
    def period_s(self):
        return 1 / self.fref_hz

    @property
    def tau_s(self):
        """Mean TDC step over the line."""
        thresholds = self.tdc_thresholds_s
        return (thresholds[-1] - thresholds[0]) / (CODES - 1)

    def to_dict(self):
        out = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "extra" or value is None:
                continue
            listed = item.name in ARRAYS or item.name in SPECTRA or item.name == "noise_frequencies_hz"
            out[item.name] = [float(v) for v in value] if listed else value
        return out

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise ParameterError(f"parameters must be a dict, got {type(values).__name__}")
        names = {item.name for item in fields(cls)} - {"extra"}
        known = {key: value for key, value in values.items() if key in names}
        unknown = {key: value for key, value in values.items() if key not in names}
        required = [item.name for item in fields(cls)
                    if item.default is MISSING and item.default_factory is MISSING]
        missing = [name for name in required if name not in known]
        if missing:
            raise ParameterError(f"missing fields: {', '.join(missing)}")
        try:
            return cls(**known, extra=unknown)
        except (TypeError, ValueError) as error:
            if isinstance(error, ParameterError):
                raise
            raise ParameterError(str(error)) from error


def fine_gain_scaled(parameters, factor):
    """The same parameters with every band's fine span and Kdco scaled about mid code."""
    values = parameters.to_dict()
    low, high = parameters.band_low_hz, parameters.band_high_hz
    middle, span = (low + high) / 2, (high - low) * factor
    values.update(band_low_hz=(middle - span / 2).tolist(), band_high_hz=(middle + span / 2).tolist(),
                  kdco_hz=(parameters.kdco_hz * factor).tolist())
    return Parameters.from_dict(values)


#-------------------------------------------------------------------------------
# DCO tuning curve
#-------------------------------------------------------------------------------
def dco_frequency(parameters, band, fine):
    """DCO frequency at a band and a (possibly fractional) fine code.

    A cubic through the band's two ends whose slope at mid code is kdco.
    """
    low = parameters.band_low_hz[band]
    span = parameters.band_high_hz[band] - low
    bow = 2 * (span - FINE_TOP * parameters.kdco_hz[band])
    u = fine / FINE_TOP
    return low + span * u + bow * u * (1 - u) * (1 - 2 * u)


def dco_slope(parameters, band, fine):
    """Hz per fine LSB at a code."""
    low = parameters.band_low_hz[band]
    span = parameters.band_high_hz[band] - low
    bow = 2 * (span - FINE_TOP * parameters.kdco_hz[band])
    u = fine / FINE_TOP
    return (span + bow * (1 - 6 * u + 6 * u * u)) / FINE_TOP


def ideal_code(parameters, band, target_hz):
    """Fractional fine code at which a band runs at target_hz, None outside the band."""
    low, high = dco_frequency(parameters, band, 0.0), dco_frequency(parameters, band, float(FINE_TOP))
    if not low <= target_hz <= high:
        return None
    lower, upper = 0.0, float(FINE_TOP)
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if dco_frequency(parameters, band, middle) < target_hz:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


def preset_codes(parameters, n):
    """Band whose code for n times fref lies nearest mid code, with that code."""
    target = n * parameters.fref_hz
    best = None
    for band in range(BANDS):
        code = ideal_code(parameters, band, target)
        if code is not None and (best is None or abs(code - 127.5) < abs(best[1] - 127.5)):
            best = (band, code)
    if best is None:
        raise ParameterError(f"no band reaches {target / 1e6:.1f} MHz")
    return best


def loop_gain_g(parameters, n, band=None, code=None):
    """Change of e per reference cycle for one fine LSB, at n times fref."""
    if band is None:
        band, code = preset_codes(parameters, n)
    target = n * parameters.fref_hz
    return dco_slope(parameters, band, code) / (target * parameters.fref_hz * parameters.tau_s)

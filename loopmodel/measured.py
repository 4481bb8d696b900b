#-------------------------------------------------------------------------------
# measured.py  Loop model parameters from the model bench's figures
#-------------------------------------------------------------------------------
import math

from .parameters import ParameterError

# Neither figure is measured by the model bench. Both keep the example set's
# values, and every document that quotes a jitter names them as assumed.
ASSUMED = {
    "divider_jitter_s":       0.3e-12,
    "reference_floor_dbc_hz": -150.0,
}

# model field, bench key
COPIED = (
    ("corner",                         "corner"),
    ("fref_hz",                        "fref_hz"),
    ("band_low_hz",                    "band_low_hz"),
    ("band_high_hz",                   "band_high_hz"),
    ("kdco_hz",                        "kdco_hz"),
    ("tdc_thresholds_s",               "tdc_thresholds_s"),
    ("lock_lead_s",                    "lock_lead_s"),
    ("sign_flip_s",                    "sign_flip_s"),
    ("reload_to_div_s",                "reload_to_div_s"),
    ("isf_rms",                        "isf_rms"),
    ("isf_dc",                         "isf_dc"),
    ("node_capacitance_f",             "node_capacitance_f"),
    ("swing_v",                        "swing_v"),
    ("ring_current_noise_a2_hz",       "ring_current_noise_a2_per_hz"),
    ("ring_current_flicker_corner_hz", "ring_flicker_corner_hz"),
    ("ring_stages",                    "ring_nodes"),
    ("kv_hz_per_v",                    "kv_hz_per_v"),
    ("ki_hz_per_rel",                  "ki_hz_per_rel"),
    ("vdco_noise_v2_hz",               "vdco_noise_v2_per_hz"),
    ("vdco_flicker_corner_hz",         "vdco_flicker_corner_hz"),
    # The sink replica carries iref_dco's noise after the gate filter, and ki
    # is the gain to a relative change of that same current, so the mirror
    # figures stand for iref_dco here and iref's own are not added again.
    ("iref_noise_rel2_hz",             "mirror_noise_rel2_per_hz"),
    ("iref_flicker_corner_hz",         "mirror_flicker_corner_hz"),
)

# model field, bench key of the measured spectra, which the jitter integrates
SPECTRA = (
    ("noise_frequencies_hz",           "noise_spectrum_hz"),
    ("ring_current_spectrum_a2_hz",    "ring_current_noise_spectrum_a2_per_hz"),
    ("vdco_spectrum_v2_hz",            "vdco_noise_spectrum_v2_per_hz"),
    ("bias_spectrum_rel2_hz",          "iref_noise_spectrum_rel2_per_hz"),
    ("mirror_spectrum_rel2_hz",        "mirror_noise_spectrum_rel2_per_hz"),
)

# model field, key of the hop bench's response
RESPONSE = (
    ("response_up",    "up"),
    ("response_down",  "down"),
    ("response_tau_s", "tau_s"),
    ("code_delay_s",   "code_delay_s"),
)


def reload_latency(reload_to_div_s, lock_lead_s):
    """Reload to the reference edge: the reload raises the div edge that leads
    the reference edge by the lock lead."""
    return reload_to_div_s + lock_lead_s


def finite(what, value):
    """value as a float, refusing anything but a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{what} is not a finite number: {value!r}")
    return float(value)


def model_parameters(found):
    """Parameter dict of the loop model from one corner's model_parameters.json."""
    if not isinstance(found, dict):
        raise ParameterError(f"bench figures must be a dict, got {type(found).__name__}")
    missing = [key for _, key in COPIED if key not in found]
    if missing:
        raise ParameterError(f"bench figures lack {', '.join(missing)}")

    values = {}
    for name, key in COPIED:
        value = found[key]
        if isinstance(value, list):
            value = [float(v) for v in value]
        elif name == "ring_stages":
            value = int(value)
        elif name != "corner":
            value = finite(key, value)
        values[name] = value
    # The counters' interval rule, which the bench checks on every div edge
    if found.get("div_interval_rule_holds") is not True:
        raise ParameterError("the bench did not confirm the counters' div interval rule")
    values["reload_latency_s"] = reload_latency(values.pop("reload_to_div_s"), values["lock_lead_s"])
    values.update(ASSUMED)
    return values


def noise_spectra(found):
    """Spectrum fields of the loop model from one corner's model_parameters.json.

    The fits that model_parameters copies stay table figures, and the jitter
    integrates these.
    """
    if not isinstance(found, dict):
        raise ParameterError(f"bench figures must be a dict, got {type(found).__name__}")
    missing = [key for _, key in SPECTRA if key not in found]
    if missing:
        raise ParameterError(f"bench figures lack {', '.join(missing)}")
    values = {}
    for name, key in SPECTRA:
        try:
            values[name] = [float(v) for v in found[key]]
        except (TypeError, ValueError) as error:
            raise ParameterError(f"{key} is not a list of numbers") from error
    return values


def dco_response(figures):
    """Parameter fields of the DCO's code-change response from the hop bench's figures at the corner."""
    if not isinstance(figures, dict):
        raise ParameterError(f"the DCO response must be a dict, got {type(figures).__name__}")
    missing = [key for _, key in RESPONSE if key not in figures]
    if missing:
        raise ParameterError(f"the DCO response lacks {', '.join(missing)}")
    values = {}
    for name, key in RESPONSE:
        values[name] = finite(f"DCO response {key}", figures[key])
    return values


def peak_response(peak, old_n=12, new_n=15):
    """response_up and response_down that give a relative deviation of peak after a hop each way.

    A hop from old_n to new_n changes the settled frequency by
    (new_n - old_n) / new_n relative to the new one, and the hop back by
    (old_n - new_n) / old_n, so one peak takes two responses.
    """
    return {"response_up": peak * new_n / (new_n - old_n), "response_down": peak * old_n / (new_n - old_n)}


#-------------------------------------------------------------------------------
# one band, for a phase step in direct mode
#-------------------------------------------------------------------------------
BAND_RATIO = 1.04       # spacing of the bands that the step never visits

# Noise figures that a noiseless step never reads
SILENT = {
    "vdco_noise_v2_hz":        0.0,
    "vdco_flicker_corner_hz":  0.0,
    "iref_noise_rel2_hz":      0.0,
    "iref_flicker_corner_hz":  0.0,
    "divider_jitter_s":        0.0,
    "reference_floor_dbc_hz":  -200.0,
    "ring_phase_noise_dbc_hz": -200.0,
    "ring_flicker3_corner_hz": 0.0,
    "kv_hz_per_v":             1.0,
    "ki_hz_per_rel":           1.0,
}


def step_parameters(corner, band, fine, frequency_hz, kdco_hz, thresholds_s, lock_lead_s, sign_flip_s,
                    reload_latency_s, fref_hz):
    """Parameter dict of the loop model around one settled code, for step_response.

    The preset band runs linearly through frequency_hz at fine with slope
    kdco_hz, which is all that direct mode uses, since the band never
    changes. The other bands only satisfy the model's checks: each one is the
    preset band scaled by BAND_RATIO a band.
    """
    figures = {"frequency_hz": frequency_hz, "kdco_hz": kdco_hz, "lock_lead_s": lock_lead_s,
               "sign_flip_s": sign_flip_s, "reload_latency_s": reload_latency_s, "fref_hz": fref_hz}
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0 \
                and key != "sign_flip_s":
            raise ParameterError(f"{key} is not a finite positive number: {value!r}")
    if not (isinstance(band, int) and 0 <= band < 32 and isinstance(fine, int) and 0 <= fine <= 255):
        raise ParameterError(f"code ({band!r}, {fine!r}) is not a band and fine code")
    low = frequency_hz - kdco_hz * fine
    high = low + kdco_hz * 255
    if low <= 0:
        raise ParameterError("the band's fine-code 0 end would not be a positive frequency")
    scale = [BAND_RATIO ** (k - band) for k in range(32)]
    values = {
        "corner":                   corner,
        "fref_hz":                  float(fref_hz),
        "band_low_hz":              [low * x for x in scale],
        "band_high_hz":             [high * x for x in scale],
        "kdco_hz":                  [kdco_hz * x for x in scale],
        "tdc_thresholds_s":         [float(x) for x in thresholds_s],
        "lock_lead_s":              float(lock_lead_s),
        "sign_flip_s":              float(sign_flip_s),
        "reload_latency_s":         float(reload_latency_s),
    }
    values.update(SILENT)
    return values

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
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{key} is not a finite number: {value!r}")
            value = float(value)
        values[name] = value
    # The counters' interval rule, which the bench checks on every div edge
    if found.get("div_interval_rule_holds") is not True:
        raise ParameterError("the bench did not confirm the counters' div interval rule")
    # The reload raises the div edge that leads the reference edge by the lock
    # lead, so it lies the sum of the two before that reference edge.
    values["reload_latency_s"] = values.pop("reload_to_div_s") + values["lock_lead_s"]
    values.update(ASSUMED)
    return values

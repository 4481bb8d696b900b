#-------------------------------------------------------------------------------
# model_typical.py  Typical block figures for the loop model
#-------------------------------------------------------------------------------
import numpy as np

# band table: 350 to 930 MHz at mid code over 32 bands, binary bank
BAND_TOP_HZ    = 930e6
BAND_BOTTOM_HZ = 350e6
FINE_STEP_REL  = 3.48e-4        # one fine LSB in parts of band_low, 0.2 MHz near 600 MHz

# TDC: 27.5 ps stages with a small fixed DNL
TAU_S = 27.5e-12
OFFSET_S = 10e-12
DNL_S = 1e-12 * np.array([0.0, 1.5, -1.0, 0.5, -1.5, 1.0, 0.0, -0.5, 1.5, -1.0, 0.5, 0.0])


def typical():
    """Figures near the architecture's budgets, as a dict for Parameters.from_dict."""
    bands = np.arange(32)
    spread = (BAND_TOP_HZ / BAND_BOTTOM_HZ - 1) / 31
    middle = BAND_TOP_HZ / (1 + (31 - bands) * spread)
    low = middle / (1 + 127.5 * FINE_STEP_REL)
    high = low * (1 + 255 * FINE_STEP_REL)
    thresholds = OFFSET_S + (np.arange(12) + 0.5) * TAU_S + DNL_S
    return {
        "corner":                         "tt",
        "fref_hz":                        40e6,
        "band_low_hz":                    low.tolist(),
        "band_high_hz":                   high.tolist(),
        "kdco_hz":                        (low * FINE_STEP_REL).tolist(),
        "tdc_thresholds_s":               thresholds.tolist(),
        "lock_lead_s":                    float(0.5 * (thresholds[5] + thresholds[6])),
        "sign_flip_s":                    float(0.5 * (thresholds[5] + thresholds[6])) + 0.5e-12,
        "reload_latency_s":               0.24e-9,
        "isf_rms":                        0.45,
        "isf_dc":                         0.09,
        "node_capacitance_f":             60e-15,
        "swing_v":                        1.5,
        "ring_current_noise_a2_hz":       1.55e-22,
        "ring_current_flicker_corner_hz": 2e6,
        "kv_hz_per_v":                    90e6,
        "ki_hz_per_rel":                  480e6,
        "vdco_noise_v2_hz":               (60e-9) ** 2,
        "vdco_flicker_corner_hz":         20e3,
        "iref_noise_rel2_hz":             (1.5e-8) ** 2,
        "iref_flicker_corner_hz":         5e3,
        "divider_jitter_s":               0.3e-12,
        "reference_floor_dbc_hz":         -150.0,
    }

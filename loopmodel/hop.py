#-------------------------------------------------------------------------------
# hop.py  Settling of the DCO frequency after a hop
#-------------------------------------------------------------------------------
import numpy as np

TOLERANCE = 1e-3
AFTER_SETTLED = 200             # cycles the record must run on past the settling point


def settle_time(frequency_hz, target_hz, start, period_s, tolerance=TOLERANCE):
    """Time from reference edge start until the per-cycle frequency stays within tolerance.

    frequency_hz holds the DCO frequency averaged over each reference cycle,
    cycle j running from edge j to edge j+1.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if not 0 <= start < frequency_hz.size:
        raise ValueError(f"start edge {start} outside a record of {frequency_hz.size} cycles")
    if not np.all(np.isfinite(frequency_hz)) or not target_hz > 0:
        raise ValueError("frequency record or target is not usable")
    outside = np.nonzero(np.abs(frequency_hz[start:] / target_hz - 1) > tolerance)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if frequency_hz.size - start - settled < AFTER_SETTLED:
        raise ValueError(f"the record ends {frequency_hz.size - start - settled} cycles after settling, "
                         f"{AFTER_SETTLED} needed to show that it stays")
    return settled * period_s


def hop_edge(s_record, start=0):
    """First edge at or after start where S changes."""
    s_record = np.asarray(s_record)
    changes = np.nonzero(s_record[start + 1:] != s_record[start:-1])[0]
    if changes.size == 0:
        raise ValueError("no change of S in the record")
    return start + 1 + int(changes[0])

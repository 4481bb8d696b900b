#-------------------------------------------------------------------------------
# bands.py  Coverage and overlap of the DCO band table
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import MeasureError


def _table(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError(f"band ends must be equal 1-D arrays of two or more, got {low.shape} and {high.shape}")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band end is not finite")
    return low, high


def covered(low, high, centre):
    """Connected union of the [low, high] intervals that holds centre."""
    low, high = _table(low, high)
    order = np.argsort(low)
    spans = []
    for lo, hi in zip(low[order], high[order]):
        if spans and lo <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], hi)
        else:
            spans.append([lo, hi])
    for lo, hi in spans:
        if lo <= centre <= hi:
            return lo, hi
    raise MeasureError(f"no band covers {centre / 1e6:.0f} MHz")


def overlap_min(low, high, span):
    """Least overlap of adjacent bands inside span, in % of the narrower width."""
    low, high = _table(low, high)
    worst = None
    for band in range(len(low) - 1):
        upper = band + 1
        if not all(low[b] <= span[1] and high[b] >= span[0] for b in (band, upper)):
            continue
        width = min(high[band] - low[band], high[upper] - low[upper])
        if width <= 0:
            raise MeasureError(f"band {band} or {upper} does not rise with the fine code")
        share = 100 * (high[band] - low[upper]) / width
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise MeasureError("no adjacent bands reach the range")
    return worst

#-------------------------------------------------------------------------------
# settle.py  Settled supply level over code windows
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import MeasureError, _trace


def segments(starts, stop, settling, warm=0.0):
    """Measured part of each code segment: from settling after its start (plus
    warm for the first) to the next start or stop."""
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or np.any(np.diff(starts) <= 0) or stop <= starts[-1]:
        raise MeasureError("segment starts must rise and end before the stop")
    begins = starts + settling
    begins[0] += warm
    ends = np.append(starts[1:], stop)
    if np.any(begins >= ends):
        raise MeasureError("a segment is shorter than its settling time")
    return list(zip(begins, ends))


def window_means(t, v, windows):
    """Time average of v over each (begin, end) window, by the trapezoid rule."""
    t, v = _trace(t, v)
    if len(windows) == 0:
        raise MeasureError("no windows to average")
    means = []
    for begin, end in windows:
        if not (np.isfinite(begin) and np.isfinite(end)) or end <= begin:
            raise MeasureError(f"window {begin:g} to {end:g} s is empty")
        if begin < t[0] or end > t[-1]:
            raise MeasureError(f"window {begin:g} to {end:g} s lies outside the trace")
        inside = (t > begin) & (t < end)
        times = np.concatenate([[begin], t[inside], [end]])
        values = np.interp(times, t, v)
        area = np.sum(np.diff(times) * 0.5 * (values[1:] + values[:-1]))
        means.append(area / (end - begin))
    return np.array(means)


def furthest(t, v, windows, nominal, after):
    """Window mean furthest from nominal among the windows that begin at after or later.

    Windows that begin sooner hold the start-up transient and are skipped.
    """
    kept = [(begin, end) for begin, end in windows if begin >= after]
    if not kept:
        raise MeasureError(f"no window begins after {after:g} s")
    means = window_means(t, v, kept)
    return float(means[np.argmax(np.abs(means - nominal))])

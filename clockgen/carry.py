#-------------------------------------------------------------------------------
# carry.py  Charge and phase left by a fine DAC code change
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import MeasureError, trace

LEAST_EDGES = 3                 # in each fitted span


def step_charge(t, current, at, before, after):
    """Charge that a current step delivers beyond an ideal step at time at.

    The levels are the means over before = (start, end) and after = (start,
    end); the charge is counted from the end of before to the start of after.
    A positive figure is charge delivered early or in excess.
    """
    t, current = trace(t, current)
    (first, last), (begin, end) = before, after
    if not first < last <= at <= begin < end:
        raise MeasureError(f"spans {before} and {after} do not lie either side of {at:g} s")
    if t[0] > first or t[-1] < end:
        raise MeasureError(f"trace from {t[0]:g} to {t[-1]:g} s misses the spans")

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples from {start:g} to {stop:g} s")
        return float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    old, new = mean(first, last), mean(begin, end)
    span = (t >= last) & (t <= begin)
    if np.count_nonzero(span) < 2:
        raise MeasureError("no samples between the spans")
    total = float(np.trapezoid(current[span], t[span]))
    return total - old * (at - last) - new * (begin - at)


def edge_lead(held, moved):
    """Lead of each edge of the changed run over the held run's, in seconds.

    Both runs start alike, so their edges pair one for one.
    """
    held, moved = np.asarray(held, dtype=float), np.asarray(moved, dtype=float)
    if held.ndim != 1 or moved.ndim != 1 or held.size < 2 or moved.size < 2:
        raise MeasureError("edge lists must be 1-D with two edges or more")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(moved))):
        raise MeasureError("edge list holds a value that is not finite")
    if np.any(np.diff(held) <= 0) or np.any(np.diff(moved) <= 0):
        raise MeasureError("edges must rise in time")
    count = min(held.size, moved.size)
    return held[:count], held[:count] - moved[:count]


def phase_jump(held, moved, at, before, after):
    """Step in the changed run's lead at time at, from straight fits either side.

    before and after are the spans, in seconds from at, that the two lines
    are fitted over: before = (start, end) with end <= 0 and after = (start,
    end) with start >= 0. Returns the jump in seconds (positive: the changed
    run gained phase, so it ran fast) and the change of slope (relative
    frequency step).
    """
    times, lead = edge_lead(held, moved)
    (first, last), (begin, end) = before, after
    if not first < last <= 0 <= begin < end:
        raise MeasureError(f"spans {before} and {after} do not lie either side of the change")
    fits = []
    for start, stop in ((first, last), (begin, end)):
        inside = (times >= at + start) & (times <= at + stop)
        if np.count_nonzero(inside) < LEAST_EDGES:
            raise MeasureError(f"{np.count_nonzero(inside)} edges from {start:g} to {stop:g} s after the change")
        fits.append(np.polyfit(times[inside] - at, lead[inside], 1))
    (slope_old, lead_old), (slope_new, lead_new) = fits
    return lead_new - lead_old, slope_new - slope_old

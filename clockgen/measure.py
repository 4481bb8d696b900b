#-------------------------------------------------------------------------------
# measure.py  Edge, frequency, spur, power and linearity measurements
#-------------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def trace(t, v):
    """Time and value as float arrays, refused when they are not a usable trace."""
    return _trace(t, v)


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    above = v >= level
    step = np.diff(above.astype(int))
    picks = {"rise": step > 0, "fall": step < 0, "both": step != 0}[edge]
    index = np.nonzero(picks)[0]
    v0, v1 = v[index], v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, skip=0, least=3):
    """Mean frequency from rising crossings, after the first skip edges."""
    edges = crossings(t, v, level)[skip:]
    if edges.size < least:
        raise MeasureError(f"{edges.size} rising edges after {skip} skipped, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


GAP = 1.5                       # longest gap between edges, in median periods


def cycle_frequency(t, v, level, cycle=1, least=3):
    """Mean frequency over whole cycles of cycle periods in a window, least periods at least.

    The window is the trace from its first to its last sample. A ring that
    stops, starts late or drops an edge inside it leaves a gap of well over
    one period, so any gap between rising edges, or from either end of the
    window to the nearest edge, longer than GAP median periods is refused
    rather than averaged.
    """
    t, v = _trace(t, v)
    if cycle < 1 or least < 1:
        raise MeasureError(f"cycle {cycle} and least {least} must be 1 or more")
    edges = crossings(t, v, level)
    periods = (edges.size - 1) // cycle * cycle
    needed = -(-least // cycle) * cycle
    if periods < needed:
        raise MeasureError(f"{edges.size} rising edges in {t[-1] - t[0]:.3e} s, {needed + 1} needed "
                           f"for {cycle}-period cycles")
    typical = np.median(np.diff(edges))
    gaps = np.concatenate([[edges[0] - t[0]], np.diff(edges), [t[-1] - edges[-1]]])
    if gaps.max() > GAP * typical:
        raise MeasureError(f"a gap of {gaps.max():.3e} s between edges {typical:.3e} s apart: "
                           "an edge is missing or the ring stopped")
    return periods / (edges[periods] - edges[0])


def edge_offsets(reference, divided):
    """For each reference edge, the nearest divided edge time minus the reference edge.

    Negative values mean that the divided edge leads.
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise MeasureError("no edges to compare")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(divided))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasureError("edge times must rise strictly")
    after = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1) if divided.size > 1 else np.zeros(reference.size, int)
    before = np.maximum(after - 1, 0)
    nearer = np.where(np.abs(divided[before] - reference) <= np.abs(divided[after] - reference), before, after)
    return divided[nearer] - reference


def peak_to_peak(values, last):
    """Peak-to-peak of the last entries of values."""
    values = np.asarray(values, dtype=float)
    if values.size < last or last < 2:
        raise MeasureError(f"{values.size} values, the last {last} asked for")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    tail = values[-last:]
    return float(tail.max() - tail.min())


def spur_dbc(t, v, carrier, offset):
    """Level of the sidebands at carrier +- offset against the carrier, in dBc.

    The trace's last whole offset periods are weighted by a periodic Blackman
    window, and the transform of the weighted trace, taken as linear between
    its samples, is integrated in closed form at the carrier and at both
    sidebands. The trace's own mean frequency must lie within one bin (the
    offset over the periods) of the carrier.
    """
    t, v = _trace(t, v)
    if not (np.isfinite(carrier) and np.isfinite(offset) and carrier > 0 and offset > 0):
        raise MeasureError(f"carrier {carrier} and offset {offset} must be finite and positive")

    # The window's transform is zero at every whole bin from three bins out,
    # so tones on the bins of the offset's harmonics (the carrier, and the
    # sidebands at half the offset that a code toggling every cycle makes)
    # add nothing to a reading taken at another such bin. Resampling would
    # clip each fast edge differently and add a floor near -60 dBc.
    periods = int((t[-1] - t[0]) * offset * (1 + 1e-9))
    if periods < 6:
        raise MeasureError(f"trace spans {periods} periods of the offset, 6 needed")
    span = periods / offset
    begin = t[-1] - span
    inside = t > begin
    times = np.concatenate([[0.0], t[inside] - begin])
    values = np.concatenate([[np.interp(begin, t, v)], v[inside]])

    # carrier of the trace
    level = np.trapezoid(values, times) / span
    edges = crossings(times, values, level)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of the mean in the window")
    found = (edges.size - 1) / (edges[-1] - edges[0])
    if abs(found - carrier) > 1 / span:
        raise MeasureError(f"the trace runs at {found:.6g} Hz, more than a bin from {carrier:.6g} Hz")

    # windowed transform, exact for a trace linear between samples
    phase = 2 * np.pi * times / span
    weighted = (values - level) * (0.42 - 0.5 * np.cos(phase) + 0.08 * np.cos(2 * phase))
    steps = np.diff(times)
    used = steps > 0
    slopes = np.diff(weighted)[used] / steps[used]

    def tone(frequency):
        omega = 2 * np.pi * frequency
        turn = np.exp(-1j * omega * times)
        ends = 1j * (weighted[-1] * turn[-1] - weighted[0] * turn[0]) / omega
        return np.abs(ends + np.sum(slopes * np.diff(turn)[used]) / omega ** 2)

    main = tone(carrier)
    side = max(tone(carrier - offset), tone(carrier + offset))
    if main <= 0 or side <= 0:
        raise MeasureError("the carrier or both sidebands read zero")
    return float(20 * np.log10(side / main))


def average_power(t, current, volts):
    """Mean power drawn from a supply, current taken as flowing out of it."""
    t, current = _trace(t, current)
    if t[-1] <= t[0]:
        raise MeasureError("trace spans no time")
    return float(volts * np.trapezoid(current, t) / (t[-1] - t[0]))


def dnl_from_carries(codes, bits=8):
    """Largest step error of a binary DAC, from the codes beside each carry.

    codes maps each code 2**k - 1 and 2**k (k = 0 .. bits-1) to its measured
    output. Bit weights follow by superposition, and every step of the DAC is
    one of the carry steps, so the largest DNL is the worst carry's.
    """
    wanted = sorted({c for k in range(bits) for c in (2 ** k - 1, 2 ** k)})
    if missing := [c for c in wanted if c not in codes]:
        raise MeasureError(f"codes {missing} are missing")
    values = {c: float(codes[c]) for c in wanted}
    if not all(np.isfinite(list(values.values()))):
        raise MeasureError("a code's output is not finite")
    steps = np.array([values[2 ** k] - values[2 ** k - 1] for k in range(bits)])
    weights = np.zeros(bits)
    for k in range(bits):
        weights[k] = steps[k] + weights[:k].sum()
    lsb = weights.sum() / (2 ** bits - 1)
    if lsb <= 0:
        raise MeasureError("output does not rise with code")
    return float(np.max(np.abs(steps / lsb - 1)))


def tdc_dnl(thresholds):
    """Largest code width error from the thresholds of a thermometer TDC.

    thresholds[k] is the lead of the divided edge at which the code first
    reaches k + 1. They must rise with k; a swapped edge makes them fall.
    """
    levels = np.asarray(thresholds, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise MeasureError("three or more finite thresholds are needed")
    widths = np.diff(levels)
    if np.any(widths <= 0):
        raise MeasureError("thresholds do not rise with code: ref and div may be swapped")
    return float(np.max(np.abs(widths / widths.mean() - 1)))


def bisect(works, low, high, count):
    """Boundary between a working low end and a failing high end, after count halvings.

    works(x) is called count times. Returns the last value that worked, and
    fails when none did, because the low end itself is never tried.
    """
    if count < 1:
        raise MeasureError("bisection needs at least one step")
    good, bad = low, high
    worked = False
    for _ in range(count):
        middle = 0.5 * (good + bad)
        if works(middle):
            good = middle
            worked = True
        else:
            bad = middle
    if not worked:
        raise MeasureError(f"no step between {low:g} and {high:g} worked")
    return good

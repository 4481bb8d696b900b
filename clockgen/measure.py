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


def spur_dbc(t, v, carrier, offset, points_per_period=16):
    """Level of the sidebands at carrier +- offset against the carrier, in dBc.

    The trace is resampled uniformly over a whole number of offset periods and
    windowed (Blackman), and each tone is read as the peak of its bins.
    """
    t, v = _trace(t, v)

    # The carrier's main lobe reaches 3 bins out and each tone is searched 2.5
    # bins either side, so a shorter trace reads the carrier's skirt as the spur.
    periods = int((t[-1] - t[0]) * offset)
    if periods < 6:
        raise MeasureError(f"trace spans {periods} periods of the offset, 6 needed")
    span = periods / offset
    count = int(2 ** np.ceil(np.log2(span * carrier * points_per_period)))
    grid = t[-1] - span + np.arange(count) * span / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    window = np.blackman(count)
    spectrum = np.abs(np.fft.rfft(samples * window))
    bins = np.fft.rfftfreq(count, span / count)

    def tone(frequency):
        near = np.abs(bins - frequency) <= 2.5 / span
        if not np.any(near):
            raise MeasureError(f"no bin near {frequency:.4g} Hz")
        return spectrum[near].max()

    main = tone(carrier)
    side = max(tone(carrier - offset), tone(carrier + offset))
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

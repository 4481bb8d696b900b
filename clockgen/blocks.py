#-------------------------------------------------------------------------------
# blocks.py  Sign flip, lock point and divider reload readings
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import MeasureError


def sign_flip(seen):
    """Div lead above which the sign detector always reads lead.

    seen holds (lead, code, lead bit) readings at any offsets. The flip lies
    halfway between the highest lead that read lag and the next one above it.
    """
    if len(seen) < 2:
        raise MeasureError("two or more sign readings are needed")
    readings = sorted((float(lead), int(bit)) for lead, _, bit in seen)
    leads = np.array([lead for lead, _ in readings])
    bits = np.array([bit for _, bit in readings])
    if not np.all(np.isfinite(leads)) or not set(bits.tolist()) <= {0, 1}:
        raise MeasureError("a sign reading is not a finite lead with a bit of 0 or 1")
    lag = np.nonzero(bits == 0)[0]
    if lag.size == 0 or lag[-1] == bits.size - 1:
        raise MeasureError("the readings do not hold a flip from lag to lead")
    return 0.5 * (leads[lag[-1]] + leads[lag[-1] + 1])


def lock_lead(thresholds, code=6):
    """Div lead at the middle of the given code's bin."""
    levels = np.asarray(thresholds, dtype=float)
    if levels.ndim != 1 or levels.size < code + 1 or not np.all(np.isfinite(levels)):
        raise MeasureError(f"thresholds up to code {code + 1} are needed")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("thresholds do not rise with code")
    return 0.5 * (levels[code - 1] + levels[code])


def reloads(div, pulses, changes, period):
    """Timing of each counter reload against the div edges and the S changes.

    div holds the rising edges of div, pulses the rising edges of the
    prescaler output and changes the times at which S moved. The counters
    reload on the prescaler edge that raises div, the last one before each div
    edge. For each div edge that has a next one, the result holds the reload's
    time, its lead on the div edge that it raises, the time from the last S
    change to it and from it to the next S change, and the div interval and
    reload interval in input cycles.
    """
    div = np.asarray(div, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    changes = np.asarray(changes, dtype=float)
    for name, values in (("div", div), ("prescaler", pulses)):
        if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise MeasureError(f"{name} edges must be three or more finite rising times")
    if not np.all(np.isfinite(changes)) or period <= 0:
        raise MeasureError("S changes and the input period must be finite")
    index = np.searchsorted(pulses, div, side="right") - 1
    valid = index >= 0
    div, index = div[valid], index[valid]
    if div.size < 3:
        raise MeasureError("fewer than three div edges have a reload before them")
    reload = pulses[index]
    rows = []
    for k in range(div.size - 1):
        before = changes[changes <= reload[k]]
        after = changes[changes > reload[k]]
        rows.append(dict(reload=reload[k], to_div=div[k] - reload[k],
                         setup=reload[k] - before[-1] if before.size else np.inf,
                         hold=after[0] - reload[k] if after.size else np.inf,
                         div_cycles=(div[k + 1] - div[k]) / period,
                         reload_cycles=(reload[k + 1] - reload[k]) / period))
    return rows


def held_codes(t, s1, s0, vdd, times):
    """S held on s1 and s0 at each of the given times, from the middle of the swing."""
    t = np.asarray(t, dtype=float)
    levels = []
    for trace in (s1, s0):
        trace = np.asarray(trace, dtype=float)
        if trace.shape != t.shape or not np.all(np.isfinite(trace)):
            raise MeasureError("S traces must be finite and match the time axis")
        levels.append(np.interp(times, t, trace) > vdd / 2)
    if np.any(np.asarray(times) < t[0]) or np.any(np.asarray(times) > t[-1]):
        raise MeasureError("S is read outside its trace")
    return [int(2 * high + low) for high, low in zip(*levels)]

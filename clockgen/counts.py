#-------------------------------------------------------------------------------
# counts.py  Prescaler and counter division, edges and modulus timing
#-------------------------------------------------------------------------------
import numpy as np

from clockgen import measure
from clockgen.measure import MeasureError


def reload_intervals(data, vdd, tolerance):
    """Input cycles between successive counter reloads, None when the division is wrong.

    data holds time, v(psc_out), v(div), the input period and the release
    time of reset; tolerance is the allowed error of every interval, in input
    cycles. Also returns the div and prescaler edges counted. A wrong
    interval stays wrong in a longer run of the same deck.
    """
    if missing := [key for key in ("time", "v(psc_out)", "v(div)", "period", "release") if key not in data]:
        raise MeasureError(f"the run gave no {', '.join(missing)}")
    period, t = data["period"], data["time"]
    pulses = measure.crossings(t, data["v(psc_out)"], vdd / 2)
    divs = measure.crossings(t, data["v(div)"], vdd / 2)
    divs = divs[divs > data["release"]]
    if pulses.size:
        divs = divs[divs < pulses[-1]]
    if divs.size < 2:
        return np.zeros(0, dtype=int), divs.size, pulses.size

    # The reload is the prescaler edge that raises div, the last one before
    # each div edge. S steps every div period and each count runs from its
    # reload to the next, so a reload-to-reload interval holds exactly one S.
    index = np.searchsorted(pulses, divs, side="right") - 1
    if np.any(index < 0):
        return None, divs.size, pulses.size
    found = pulses[index]
    if np.any(np.diff(index) != 3):
        return None, divs.size, pulses.size

    # every prescaler cycle is 4 or 5 input cycles
    window = pulses[(pulses >= found[0]) & (pulses <= found[-1])]
    cycles = np.diff(window) / period
    if np.any(np.minimum(np.abs(cycles - 4), np.abs(cycles - 5)) > tolerance):
        return None, divs.size, pulses.size

    ratios = np.diff(found) / period
    nearest = np.round(ratios)
    if np.any(np.abs(ratios - nearest) > tolerance):
        return None, divs.size, pulses.size
    return nearest.astype(int), divs.size, pulses.size


def counts(data, vdd, reloads, tolerance):
    """Input cycles between successive counter reloads, or None when the count is wrong.

    reloads is the least number of div edges to judge.
    """
    found, edges, pulses = reload_intervals(data, vdd, tolerance)
    if edges < reloads or pulses < 3 * reloads:
        return None
    return found


def verdict(data, vdd, reloads, tolerance):
    """True when a run divides, False when it does not, None when a longer run must tell.

    The longer run is taken to hold every interval of this one and at most
    one more. A wrong interval then decides at once, and so does a count
    whose last three intervals can't lead the four in order that divides()
    asks for.
    """
    found, edges, pulses = reload_intervals(data, vdd, tolerance)
    if found is None:
        return False
    if edges >= reloads and pulses >= 3 * reloads and divides(found):
        return True
    return None if found.size >= 3 and in_order(found[-3:]) else False


def in_order(counted):
    """True when each N is the one after its predecessor in the cycle 12, 13, 14, 15."""
    return all((b - 12) == (a - 12 + 1) % 4 for a, b in zip(counted[:-1], counted[1:]))


def divides(counted):
    """True when the last four reloads count N = 12, 13, 14, 15 in cyclic order."""
    if counted is None or counted.size < 4:
        return False
    last = counted[-4:]
    if sorted(last) != [12, 13, 14, 15]:
        return False
    return in_order(last)


def edge_time(t, v, vdd, edge):
    """Edge time from 0 to 70 % of the swing, extrapolated from 10-70 %."""
    if edge == "rise":
        start = measure.crossings(t, v, 0.1 * vdd, "rise")
        end = measure.crossings(t, v, 0.7 * vdd, "rise")
    else:
        start = measure.crossings(t, v, 0.9 * vdd, "fall")
        end = measure.crossings(t, v, 0.3 * vdd, "fall")
    times = [e - start[start < e][-1] for e in end if np.any(start < e)]
    if len(times) < 3:
        raise MeasureError(f"{len(times)} {edge} edges found")
    return float(np.median(times)) * 70 / 60


def modulus_margin(t, clock, g1, mod, vdd, release):
    """Least time from a settled mod to the input edge that opens the next modulus phase.

    The modulus phase is the input-high half in which g1 falls; mod must not
    move inside it. A move inside it counts as a negative margin.
    """
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    falls = measure.crossings(t, clock, vdd / 2, "fall")
    g1_falls = measure.crossings(t, g1, vdd / 2, "fall")
    starts = np.array([rises[rises < x][-1] for x in g1_falls if np.any(rises < x)])
    ends = np.array([falls[falls > s][0] for s in starts if np.any(falls > s)])
    starts = starts[:ends.size]
    moves = np.concatenate([measure.crossings(t, mod, level * vdd, "both") for level in (0.1, 0.9)])
    moves = np.sort(moves[moves > release])
    if moves.size == 0 or starts.size == 0:
        raise MeasureError("no modulus change or modulus phase found")
    margins = []
    for move in moves:
        inside = (starts <= move) & (move <= ends)
        if np.any(inside):
            margins.append(-(move - starts[inside][0]))
        elif np.any(starts > move):
            margins.append(starts[starts > move][0] - move)
    return float(min(margins))


def bracket(works, window, steps):
    """Last working and first failing step either side of a limit.

    Steps run from 0, known to work, to the far end of the search (steps),
    which is never tried. The window is a guess of where the limit lies and
    is halved first. When every trial in it falls on one side, the halving
    goes on between the nearest trial and step 0 or the far end. Returns the
    highest step that worked (0 when no trial did) and the lowest that
    failed (None when no trial did).
    """
    if steps < 1:
        raise MeasureError("a search needs at least one step")
    worked, failed = 0, None

    def halve(left, right):
        nonlocal worked, failed
        while right - left > 1:
            middle = (left + right) // 2
            if works(middle):
                worked = max(worked, middle)
                left = middle
            else:
                failed = middle if failed is None else min(failed, middle)
                right = middle

    # guessed window
    low, high = (min(max(int(end), 0), steps) for end in sorted(window))
    halve(low, high)

    # widened search
    halve(worked, steps if failed is None else failed)
    return worked, failed

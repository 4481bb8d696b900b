#-------------------------------------------------------------------------------
# hop.py  DCO frequency record and response after a code change
#-------------------------------------------------------------------------------
import numpy as np
from scipy.optimize import minimize_scalar

from clockgen.measure import MeasureError, _trace, crossings

TAU_BOUNDS = (10e-9, 1e-3)      # fitted time constants outside are refused
MATCH = 0.25                    # of the code's step, for the start and end levels


def windows(t, v, level, begin, span, cycle=4):
    """Centre time and frequency of consecutive windows of about span from begin on.

    Each window holds whole cycles of cycle periods, so the prescaler's
    uneven load cancels inside it, and the next one starts at its last edge.
    """
    t, v = _trace(t, v)
    if span <= 0 or cycle < 1:
        raise MeasureError(f"span {span:g} s and cycle {cycle} must be positive")
    edges = crossings(t, v, level)
    edges = edges[edges >= begin]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising edges after {begin:.3e} s")
    period = np.median(np.diff(edges))
    if np.diff(edges).max() > 1.5 * period or t[-1] - edges[-1] > 1.5 * period:
        raise MeasureError("an edge is missing or the ring stopped")
    count = max(cycle, int(round(span / period / cycle)) * cycle)
    centres, found = [], []
    for first in range(0, edges.size - count, count):
        last = first + count
        centres.append(0.5 * (edges[first] + edges[last]))
        found.append(count / (edges[last] - edges[first]))
    if len(found) < 2:
        raise MeasureError(f"{edges.size} rising edges make fewer than two windows of {count} periods")
    return np.array(centres), np.array(found)


def deviations(centres, found, change, settled):
    """Relative deviation from settled at each window, with time from the change."""
    centres, found = _trace(centres, found)
    if not (np.isfinite(settled) and settled > 0):
        raise MeasureError(f"settled frequency {settled!r}")
    after = centres >= change
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"fewer than two windows after the change at {change:.3e} s")
    return centres[after] - change, found[after] / settled - 1


def worst(times, deviation, after):
    """Largest |deviation| among the windows from after on."""
    times, deviation = _trace(times, deviation)
    kept = times >= after
    if not np.any(kept):
        raise MeasureError(f"no window from {after:.3e} s on")
    return float(np.max(np.abs(deviation[kept])))


def _amplitudes(records, tau):
    amplitudes, residue = [], 0.0
    for times, deviation in records:
        shape = np.exp(-times / tau)
        amplitude = float(np.dot(shape, deviation) / np.dot(shape, shape))
        residue += float(np.sum((deviation - amplitude * shape) ** 2))
        amplitudes.append(amplitude)
    return amplitudes, residue


def fit(records, after=0.0):
    """First-order fit a * exp(-t / tau) to each (times, deviation) record, tau shared.

    Only windows from after on are fitted, and a is the fitted deviation
    extrapolated to the change. Returns the amplitudes in record order and
    tau. A tau at either bound means the records hold no first-order decay.
    """
    kept = []
    for times, deviation in records:
        times, deviation = _trace(times, deviation)
        inside = times >= after
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"fewer than four windows from {after:.3e} s on")
        kept.append((times[inside], deviation[inside]))
    if not kept:
        raise MeasureError("no records to fit")

    low, high = np.log(TAU_BOUNDS)
    best = minimize_scalar(lambda log_tau: _amplitudes(kept, np.exp(log_tau))[1], bounds=(low, high),
                           method="bounded", options={"xatol": 1e-4})
    tau = float(np.exp(best.x))
    if not best.success or min(best.x - low, high - best.x) < 1e-2:
        raise MeasureError(f"no first-order decay: tau {tau:.3e} s at its bound")
    return _amplitudes(kept, tau)[0], tau


def normalised(amplitude, f_old, f_new):
    """Fitted deviation at the change over the relative settled change (f_new - f_old) / f_new."""
    relative = (f_new - f_old) / f_new
    if not (np.isfinite(relative) and abs(relative) > 1e-6):
        raise MeasureError(f"settled change {f_old:g} to {f_new:g} Hz is too small to normalise by")
    return float(amplitude / relative)


def check_levels(before, after_end, f_old, f_new):
    """Refuse a record whose levels before the change and at its end are not those of its codes.

    before is the frequency just before the change and after_end the frequency
    at the record's end. Both must lie within MATCH of the code step from the
    settled frequency of their code, so that a record with its codes swapped
    or its change missing is never read.
    """
    step = abs(f_new - f_old)
    if not step > 0:
        raise MeasureError("the two codes have one settled frequency")
    if abs(before - f_old) > MATCH * step:
        raise MeasureError(f"{before / 1e6:.3f} MHz before the change, {f_old / 1e6:.3f} MHz expected")
    if abs(after_end - f_new) > MATCH * step:
        raise MeasureError(f"{after_end / 1e6:.3f} MHz at the end, {f_new / 1e6:.3f} MHz expected")


def code_delay(reference, arrivals):
    """Delay from the reference edge to the last changed code bit."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size == 0 or not np.all(np.isfinite(arrivals)) or not np.isfinite(reference):
        raise MeasureError("no code bit changed after the reference edge")
    delay = float(arrivals.max() - reference)
    if np.any(arrivals <= reference):
        raise MeasureError("a code bit changed before the reference edge")
    return delay


def gate_settled(found, gate, gate_before):
    """Frequency at the mirror gate's value before the change, and the relative gain to it.

    The gate's DC value is the diode's and does not depend on the code, so
    the frequency that each window would have with the kick gone follows
    from a straight line of frequency against gate voltage.
    """
    found, gate = np.asarray(found, dtype=float), np.asarray(gate, dtype=float)
    if found.ndim != 1 or found.shape != gate.shape or not (np.all(np.isfinite(found)) and np.all(np.isfinite(gate))):
        raise MeasureError("frequency and gate windows must be equal 1-D finite arrays")
    if found.size < 4 or not np.isfinite(gate_before):
        raise MeasureError(f"{found.size} windows for the gate fit, four at least")
    swing = gate - gate_before
    if np.ptp(swing) < 1e-7:
        return float(np.mean(found)), 0.0
    design = np.vstack([np.ones(found.size), swing]).T
    (level, slope), *_ = np.linalg.lstsq(design, found, rcond=None)
    if not level > 0:
        raise MeasureError(f"gate fit gives {level:g} Hz")
    return float(level), float(slope / level)

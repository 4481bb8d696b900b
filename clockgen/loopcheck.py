#-------------------------------------------------------------------------------
# loopcheck.py  Count, sign and lock checks of the closed loop
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import MeasureError

LOCK_CODE   = 6     # TDC code at which e is zero
TDC_BITS    = 12
LINE        = 2     # |e| inside the lock line
JUDGED_STEP = 2.0   # fine LSBs of proportional correction for a judged sign


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"a {name} edge time is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} edge times must rise strictly")
    return times


#-------------------------------------------------------------------------------
# divider count
#-------------------------------------------------------------------------------
def cycle_counts(dco, div):
    """DCO rising edges after each divided edge, up to and with the next one."""
    dco, div = _edges(dco, "DCO"), _edges(div, "divided")
    if div.size < 2:
        raise MeasureError(f"{div.size} divided edges, 2 needed for one cycle")
    if dco.size == 0 or dco[0] > div[0] or dco[-1] < div[-1]:
        raise MeasureError("the DCO edges do not span the divided cycles")
    return np.diff(np.searchsorted(dco, div, side="right"))


def count_errors(dco, div, ratio):
    """Divided cycles whose count of DCO periods is not ratio."""
    return int(np.count_nonzero(cycle_counts(dco, div) != ratio))


#-------------------------------------------------------------------------------
# TDC readings
#-------------------------------------------------------------------------------
def readings(q, lead, lock_code=LOCK_CODE):
    """Signed phase errors e as the logic forms them from q and the sign detector.

    q holds one row a cycle of the twelve outputs as 0 or 1, in any bit
    order, since the code is their count. A full or empty line gives
    +-lock_code with the sign detector's sign; positive e means div leads.
    """
    q = np.asarray(q)
    lead = np.asarray(lead)
    if q.ndim != 2 or q.shape[1] != TDC_BITS or lead.shape != (q.shape[0],):
        raise MeasureError(f"q must be cycles x {TDC_BITS} and lead one a cycle, got {q.shape} and {lead.shape}")
    if not (np.isin(q, (0, 1)).all() and np.isin(lead, (0, 1)).all()):
        raise MeasureError("q and lead must hold 0 and 1 only")
    ones = q.sum(axis=1).astype(int)
    saturated = (ones == 0) | (ones == TDC_BITS)
    return np.where(saturated, np.where(lead == 1, lock_code, -lock_code), ones - lock_code)


def bits(voltages, vdd):
    """Logic levels of sampled outputs, refusing a level near the threshold."""
    voltages = np.asarray(voltages, dtype=float)
    if not np.all(np.isfinite(voltages)):
        raise MeasureError("a sampled level is not finite")
    unsure = (voltages > 0.3 * vdd) & (voltages < 0.7 * vdd)
    if np.any(unsure):
        raise MeasureError(f"{np.count_nonzero(unsure)} sampled levels lie between 0.3 and 0.7 of vdd")
    return (voltages > vdd / 2).astype(int)


#-------------------------------------------------------------------------------
# correction sign
#-------------------------------------------------------------------------------
def sign_errors(errors, fines, locked, kp, start):
    """Cycles of the pull-in after a phase step whose fine code moves the wrong way.

    errors[k] is the reading of cycle k and fines[k + 1] the fine code that it
    sets. From start until the first reading inside the lock line, the
    integrator has moved only toward the correction, so the fine code must lie
    on the correcting side of the locked code: below it for e > 0 (div leads,
    the DCO slows) and above it for e < 0. The sigma-delta adds up to one LSB
    either way, and the integrator wanders about a tenth of an LSB a cycle in
    lock, so a cycle is judged only where kp |e| reaches JUDGED_STEP LSBs.
    After the crossing the integrator still holds the step's frequency
    excursion, and the fine code's side no longer tells the sign of the
    correction, so those cycles are left to the lock check.

    Returns the count of wrong cycles and the count judged.
    """
    errors = np.asarray(errors)
    fines = np.asarray(fines, dtype=float)
    if errors.ndim != 1 or fines.shape != errors.shape:
        raise MeasureError(f"errors and fines must be equal 1-D arrays, got {errors.shape} and {fines.shape}")
    if not (np.all(np.isfinite(fines)) and np.isfinite(locked) and np.isfinite(kp)) or kp <= 0:
        raise MeasureError("fine codes, locked code and kp must be finite, kp positive")
    if not 0 <= start < errors.size - 1:
        raise MeasureError(f"step at cycle {start} of {errors.size}")
    if abs(errors[start]) <= LINE:
        raise MeasureError(f"the reading after the step is {errors[start]}, inside the lock line")
    wrong = judged = 0
    for k in range(start, errors.size - 1):
        if abs(errors[k]) <= LINE:
            break
        if kp * abs(errors[k]) < JUDGED_STEP:
            continue
        judged += 1
        if np.sign(fines[k + 1] - locked) != -np.sign(errors[k]):
            wrong += 1
    if judged == 0:
        raise MeasureError("no cycle of the pull-in has a correction large enough to judge")
    return wrong, judged


#-------------------------------------------------------------------------------
# lock
#-------------------------------------------------------------------------------
def drift(offsets):
    """Least-squares slope of the offsets times their count: the trend across them."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or not np.all(np.isfinite(offsets)):
        raise MeasureError("a trend needs three finite offsets at least")
    slope = np.polyfit(np.arange(offsets.size), offsets, 1)[0]
    return float(slope * offsets.size)


def lock_faults(errors, offsets, tau):
    """Reasons why a run of cycles is not in lock; an empty list means locked.

    Every reading must lie inside the lock line, and the offset's trend over
    the cycles must stay within two TDC steps: a loop that drifts that far in
    one window leaves the line within the next, whatever its peak-to-peak.
    """
    errors = np.asarray(errors)
    offsets = np.asarray(offsets, dtype=float)
    if errors.ndim != 1 or errors.shape != offsets.shape or errors.size < 3:
        raise MeasureError(f"errors and offsets must be equal 1-D arrays of 3 or more, got {errors.shape} and {offsets.shape}")
    if not (np.isfinite(tau) and tau > 0):
        raise MeasureError("tau must be finite and positive")
    faults = []
    worst = int(np.max(np.abs(errors)))
    if worst > LINE:
        outside = np.count_nonzero(np.abs(errors) > LINE)
        faults.append(f"{outside} readings outside |e| <= {LINE}, the worst {worst}")
    trend = drift(offsets)
    if abs(trend) > LINE * tau:
        faults.append(f"the offset drifts {trend * 1e12:.0f} ps over {offsets.size} cycles, "
                      f"more than {LINE * tau * 1e12:.0f} ps")
    return faults


#-------------------------------------------------------------------------------
# edges
#-------------------------------------------------------------------------------
def paired_offsets(reference, divided, period):
    """Divided edge minus reference edge for each reference edge, one divided edge each.

    A reference edge with no divided edge within half a period fails.
    """
    reference, divided = _edges(reference, "reference"), _edges(divided, "divided")
    if reference.size == 0 or divided.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(divided, reference), 1, max(divided.size - 1, 1)) if divided.size > 1 \
        else np.zeros(reference.size, int)
    before = np.maximum(index - 1, 0)
    nearer = np.where(np.abs(divided[before] - reference) <= np.abs(divided[index] - reference), before, index)
    found = divided[nearer] - reference
    if np.any(np.abs(found) >= period / 2) or np.unique(nearer).size != nearer.size:
        raise MeasureError("a reference edge has no divided edge of its own within half a period")
    return found


#-------------------------------------------------------------------------------
# model agreement
#-------------------------------------------------------------------------------
AGREEMENT_CYCLES = 40


def run_state(reference, divided, errors, ratio, kdco, kp):
    """Edge offset at the last reference edge, and the DCO frequency at the preset code
    that continues the run from it with the integrator cleared.

    reference holds consecutive reference edges and errors the reading at
    each. The frequency is the mean over the divided cycles from the second
    edge to the last. The logic reads an edge's sample at the next edge, so
    the fine code of each of those cycles is the integrator's less kp times
    the reading two edges before its end (twice that when saturated), and
    that part, kdco a code, is taken back out of the mean.
    """
    reference = _edges(reference, "reference")
    errors = np.asarray(errors)
    if reference.size < 3 or errors.shape != reference.shape:
        raise MeasureError(f"3 or more reference edges with a reading each needed, got {reference.shape} "
                           f"and {errors.shape}")
    if not np.isin(errors, np.arange(-LOCK_CODE, LOCK_CODE + 1)).all():
        raise MeasureError(f"readings must be whole numbers within +-{LOCK_CODE}")
    if not all(np.isfinite(value) and value > 0 for value in (ratio, kdco, kp)):
        raise MeasureError("ratio, kdco and kp must be finite and positive")
    offsets = paired_offsets(reference, divided, np.mean(np.diff(reference)))
    paired = reference + offsets
    mean = ratio * (paired.size - 2) / (paired[-1] - paired[1])
    acting = errors[:-2].astype(float)
    acting = np.where(np.abs(acting) == LOCK_CODE, 2 * acting, acting)
    return float(offsets[-1]), float(mean + kdco * kp * acting.mean())


def model_error_pct(model, run, step, cycles=AGREEMENT_CYCLES):
    """Largest difference of the model's offsets from the run's, in % of the step.

    model and run hold the divided-edge offset (s) at the reference edges
    from the first edge after the step on, each at least cycles long; only
    the first cycles are compared.
    """
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.ndim != 1 or run.ndim != 1:
        raise MeasureError("model and run offsets must be 1-D arrays")
    if model.size < cycles or run.size < cycles:
        raise MeasureError(f"{cycles} cycles after the step needed, model has {model.size} and run {run.size}")
    if not (np.all(np.isfinite(model[:cycles])) and np.all(np.isfinite(run[:cycles]))):
        raise MeasureError("an offset is not finite")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError("the step must be finite and non-zero")
    return float(np.max(np.abs(model[:cycles] - run[:cycles])) / abs(step) * 100)


#-------------------------------------------------------------------------------
# hop
#-------------------------------------------------------------------------------
def _hop_readings(errors, hop):
    errors = np.asarray(errors)
    if errors.ndim != 1 or not np.isin(errors, np.arange(-LOCK_CODE, LOCK_CODE + 1)).all():
        raise MeasureError(f"readings must be a 1-D record of whole numbers within +-{LOCK_CODE}")
    if int(hop) != hop or not 0 <= hop < errors.size:
        raise MeasureError(f"the hop's edge {hop} lies outside the record of {errors.size} readings")
    return errors.astype(int), int(hop)


def hop_e_max(errors, hop, first=2):
    """Largest |e| from the reading first edges after the hop's edge on."""
    errors, hop = _hop_readings(errors, hop)
    window = errors[hop + first:]
    if window.size == 0:
        raise MeasureError(f"no reading {first} edges or more after the hop's edge {hop}")
    return int(np.max(np.abs(window)))


def hop_cycles(errors, hop, line=LINE):
    """Cycles from the hop's edge to the reading from which every |e| stays within line.

    None when the last reading is still outside the line.
    """
    errors, hop = _hop_readings(errors, hop)
    after = np.abs(errors[hop + 1:])
    if after.size == 0:
        raise MeasureError(f"no reading after the hop's edge {hop}")
    outside = np.nonzero(after > line)[0]
    if not outside.size:
        return 1
    if outside[-1] == after.size - 1:
        return None
    return int(outside[-1]) + 2


def vdco_dip(time, vdco, change, before, average=2e-9, band=1e-3):
    """Dip of vdco below its level before a band change, and the time to recover.

    The level is the mean of vdco over the interval before, a (start, end)
    pair ending at or before the change. vdco is averaged over a sliding
    window of length average, about one DCO period, so that the ring's own
    ripple is left out. The dip is the level less the lowest average after
    the change; the recovery is the time from the change to the average's
    last exit from level +- band, None when it is outside at the end.
    Returns (dip, recovery) in V and s.
    """
    time, vdco = np.asarray(time, dtype=float), np.asarray(vdco, dtype=float)
    if time.ndim != 1 or time.shape != vdco.shape or time.size < 3:
        raise MeasureError("time and vdco must be 1-D arrays of one length, 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdco))):
        raise MeasureError("a time or vdco value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("times must rise strictly")
    start, end = before
    if not (time[0] <= start < end <= change < time[-1] - average):
        raise MeasureError(f"the level's interval {start:.4g} to {end:.4g} s and the change at {change:.4g} s "
                           f"do not fit the wave's {time[0]:.4g} to {time[-1]:.4g} s")

    # running mean on a uniform grid
    step = float(np.min(np.diff(time)))
    grid = np.arange(time[0], time[-1], max(step, average / 200))
    wave = np.interp(grid, time, vdco)
    width = int(round(average / (grid[1] - grid[0])))
    if width < 2:
        raise MeasureError("the averaging window holds fewer than two points")
    sums = np.concatenate([[0.0], np.cumsum(wave)])
    mean = (sums[width:] - sums[:-width]) / width
    centre = grid[:mean.size] + (grid[1] - grid[0]) * (width - 1) / 2

    held = (centre >= start + average / 2) & (centre <= end - average / 2)
    if not held.any():
        raise MeasureError("the level's interval is shorter than the averaging window")
    level = float(np.mean(mean[held]))
    after = centre >= change
    dip = level - float(np.min(mean[after]))
    outside = np.nonzero(np.abs(mean[after] - level) > band)[0]
    if not outside.size:
        return dip, 0.0
    if outside[-1] == np.count_nonzero(after) - 1:
        return dip, None
    return dip, float(centre[after][outside[-1] + 1] - change)

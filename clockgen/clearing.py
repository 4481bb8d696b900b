#-------------------------------------------------------------------------------
# clearing.py  Sign detector cases around the logic's clear
#-------------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from clockgen import measure
from clockgen.measure import MeasureError


@dataclass
class Plan:
    """Div edges, clear pulses and the readings judged in one run.

    Times are at the sources. A pulse is (rise, fall), and a rise of None
    holds the clear high from time zero. stale lists the cycle read just
    before each clear, judged the first cycle read after it, and expected
    the right sign there (1 for lead).
    """
    cycles: int = 0
    edges: list = field(default_factory=list)
    pulses: list = field(default_factory=list)
    stale: list = field(default_factory=list)
    judged: list = field(default_factory=list)
    expected: list = field(default_factory=list)


def _offsets(offsets, period):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not offsets.size or not np.all(np.isfinite(offsets)):
        raise MeasureError("the offsets must be a non-empty list of finite times")
    if np.any(offsets == 0) or np.any(np.abs(offsets) >= period / 2):
        raise MeasureError(f"every offset must be non-zero and inside half of the {period:.3e} s period")
    return offsets


def cleared_plan(offsets, start, period, delay, spacing, zero=0.0, near=1e-9):
    """Cases that put the detector into the wrong pairing, clear it and read it.

    An offset is the div edge minus its ref edge, negative where div leads.
    An offset under near is taken from the detector's zero instead, the div
    lead zero at which its correctly paired reading flips, since the middle
    tap puts that zero inside the line.

    Before a leading case, two ref edges with no div edge between them leave
    the ref-side flop set, which pairs each early div edge with the ref edge
    before it. Before a lagging case, two div edges spacing apart about the
    middle of one period leave the div-side flop set, which pairs each late
    div edge with the ref edge after it. The clear then rises delay after a
    ref falling edge and falls delay after the next one, and the reading at
    the ref edge after that is judged. div keeps running at the offset
    through the clear.
    """
    offsets = _offsets(offsets, period)
    if not 0 <= delay < period / 2 or not 0 < spacing < period / 2:
        raise MeasureError(f"delay {delay:.3e} s and spacing {spacing:.3e} s do not fit the period")
    if not abs(zero) < near:
        raise MeasureError(f"a detector zero of {zero:.3e} s lies outside the near offsets")
    plan = Plan()
    for offset in offsets:
        ref = start + period * (plan.cycles + np.arange(5))
        placed = offset - zero if abs(offset) < near else offset
        if offset < 0:
            stale = 2
            plan.edges += [ref[k] + placed for k in (2, 3, 4)]
        else:
            stale = 1
            setting = ref[0] + period / 2 + np.array([-spacing, spacing]) / 2
            plan.edges += list(setting) + [ref[k] + placed for k in (1, 2, 3)]
        plan.pulses.append((ref[stale] + period / 2 + delay, ref[stale + 1] + period / 2 + delay))
        plan.stale.append(plan.cycles + stale)
        plan.judged.append(plan.cycles + stale + 2)
        plan.expected.append(int(offset < 0))
        plan.cycles += stale + 3
    return plan


def power_up_plan(offset, start, period, delay, reset, cycles):
    """From the operating point: the clear rises at reset and falls delay after the first ref falling edge.

    div runs at the offset from the first ref edge on wherever its edge
    falls after reset, and the readings of the cycles after the clear are
    judged.
    """
    offset = float(_offsets([offset], period)[0])
    if cycles < 1 or not 0 < reset < start:
        raise MeasureError(f"{cycles} cycles and a reset at {reset:.3e} s do not fit a start at {start:.3e} s")
    ref = start + period * np.arange(cycles + 1)
    edges = [float(time) for time in ref + offset if time > reset]
    judged = list(range(1, cycles + 1))
    return Plan(cycles=cycles + 1, edges=edges, pulses=[(reset, ref[0] + period / 2 + delay)],
                judged=judged, expected=[int(offset < 0)] * cycles)


def clear_source(pulses, edge):
    """PWL points of the clear at its source, as (time, high) pairs, from the pulses."""
    points = [(0.0, pulses[0][0] is None if pulses else False)]
    last = 0.0
    for rise, fall in pulses:
        if rise is not None:
            if rise <= last:
                raise MeasureError(f"clear pulses overlap or run backwards at {rise:.3e} s")
            points += [(rise, False), (rise + edge, True)]
        if fall <= (rise if rise is not None else 0.0) + edge:
            raise MeasureError(f"a clear pulse falls at {fall:.3e} s, before it has risen")
        points += [(fall, True), (fall + edge, False)]
        last = fall + edge
    return points


def wrong_readings(lead, judged, expected):
    """Count of judged sign readings that differ from the expected ones.

    lead holds one reading a ref edge (1 for lead), judged the cycles and
    expected their right signs.
    """
    lead = np.asarray(lead)
    judged = np.asarray(judged, dtype=int)
    expected = np.asarray(expected)
    if lead.ndim != 1 or not np.isin(lead, (0, 1)).all():
        raise MeasureError("the sign readings must be a list of 0 and 1")
    if judged.shape != expected.shape or not judged.size:
        raise MeasureError(f"{judged.size} judged cycles for {expected.size} expected signs")
    if not np.isin(expected, (0, 1)).all():
        raise MeasureError("the expected signs must be 0 or 1")
    if judged.min() < 0 or judged.max() >= lead.size:
        raise MeasureError(f"cycle {judged.max()} judged, {lead.size} read")
    return int(np.count_nonzero(lead[judged] != expected))


def clear_releases(t, clear, ref, level, period):
    """Time from each ref falling edge to the clear's fall that follows it within half a period.

    Every fall of the clear must have a ref falling edge before it within
    half a period and must come before the next ref rising edge.
    """
    falls = measure.crossings(t, clear, level, "fall")
    ref_falls = measure.crossings(t, ref, level, "fall")
    ref_rises = measure.crossings(t, ref, level, "rise")
    if not falls.size:
        raise MeasureError("the clear never falls")
    releases = []
    for time in falls:
        before = ref_falls[ref_falls <= time]
        if not before.size or time - before[-1] >= period / 2:
            raise MeasureError(f"the clear falls at {time:.3e} s with no ref falling edge in the half period before")
        if np.any((ref_rises > before[-1]) & (ref_rises <= time)):
            raise MeasureError(f"the clear falls at {time:.3e} s after the ref rising edge that follows")
        releases.append(time - before[-1])
    return np.array(releases)

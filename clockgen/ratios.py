#-------------------------------------------------------------------------------
# ratios.py  Post-divider select changes and edge errors
#-------------------------------------------------------------------------------
import numpy as np

from clockgen import measure
from clockgen.measure import MeasureError


def _edges(*groups):
    for group in groups:
        group = np.asarray(group, dtype=float)
        if group.ndim != 1 or not np.all(np.isfinite(group)) or np.any(np.diff(group) <= 0):
            raise MeasureError("edge times must be finite and rise strictly")


def changes(t, level, sel1, sel0, period, applied):
    """Times at which the select reaching the post-divider changes.

    The bits of a two-bit change cross less than a clock period apart and
    count as one change; applied is the number of changes the bench made.
    """
    found = np.sort(np.concatenate([measure.crossings(t, sel1, level, "both"),
                                    measure.crossings(t, sel0, level, "both")]))
    merged = [found[0]] if found.size else []
    for time in found[1:]:
        if time - merged[-1] > period:
            merged.append(time)
    if len(merged) != applied:
        raise MeasureError(f"{len(merged)} select changes seen, {applied} applied")
    return np.array(merged)


def settled_errors(rises, falls, start, stop, ratio, high_inside, period):
    """Edges of a settled interval that differ from the selected ratio.

    ratio 0 is the stop code, under which the tile clock must not move.
    """
    _edges(rises, falls)
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if ratio == 0:
        return rises.size + falls.size + int(high_inside)

    wanted = (stop - start) / (ratio * period)
    errors = 0
    for edges in (rises, falls):
        errors += int(np.sum(np.abs(np.diff(edges) - ratio * period) > period / 4))
        short = np.floor(wanted) - edges.size
        extra = edges.size - np.ceil(wanted)
        errors += int(max(short, extra, 0))
    return errors


def switching_errors(rises, falls, start, stop, old, new, period):
    """Phases of a switching interval that are shorter than the glitch-free rule allows.

    Every high and low phase must last at least half a period of the faster of
    the two clocks, and no period may be shorter than the faster clock's.
    """
    _edges(rises, falls)
    fastest = min(ratio for ratio in (old, new) if ratio)
    edges = np.sort(np.concatenate([rises, falls]))
    inside = (edges >= start) & (edges < stop)
    if not np.any(inside):
        return 0
    first, last = np.nonzero(inside)[0][[0, -1]]
    phases = np.diff(edges[max(first - 1, 0):last + 1])
    periods = np.diff(rises[(rises >= start - fastest * period) & (rises < stop)])
    errors = int(np.sum(phases < fastest * period / 2 - period / 4))
    errors += int(np.sum(periods < fastest * period - period / 4))
    return errors

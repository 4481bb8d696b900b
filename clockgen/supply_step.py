#-------------------------------------------------------------------------------
# supply_step.py  DCO frequency shift through a supply step
#-------------------------------------------------------------------------------
import numpy as np

from clockgen import measure, ngspice
from clockgen.measure import MeasureError

KEYS = ("time", "v(dco)", "v(vdco)", "i(vmeter)")


def cycles(wave, level, average):
    """Rising edges of dco, the mean frequency over each average cycles, and cycle means."""
    if missing := [key for key in KEYS if key not in wave]:
        raise MeasureError(f"the run saved no {', '.join(missing)}")
    time = np.asarray(wave["time"], dtype=float)
    for key in KEYS[1:]:
        measure.trace(time, wave[key])
    edges = measure.crossings(time, wave["v(dco)"], level)
    if edges.size < 4 * average:
        raise MeasureError(f"dco gave {edges.size} rising edges")
    rate = average / (edges[average:] - edges[:-average])
    means = {}
    for key in ("v(vdco)", "i(vmeter)"):
        values = np.asarray(wave[key], dtype=float)
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (values[1:] + values[:-1]))])
        total = np.interp(edges, time, area)
        means[key] = np.diff(total) / np.diff(edges)
    return edges, rate, means


def step_figures(moved, still, step_at, edge, average):
    """Peak frequency shift and the vdco and iref_dco moves, stepped run against flat run.

    moved and still are what cycles() gives for the run with the step and the
    run without it. Both runs are the same circuit up to the step, so cycle k
    of one is compared with cycle k of the other. This removes any slow
    settling of the DCO mirror filter that would otherwise read as a shift.
    """
    count = min(moved[0].size, still[0].size)
    edges = still[0][:count]
    early = edges < step_at
    if not np.allclose(moved[0][:count][early], edges[early], atol=1e-13, rtol=0):
        raise ngspice.SimError("the stepped and the flat run differ before the step")

    ends = edges[average:]
    before = (ends < step_at) & (ends > step_at - 50e-9)
    after = ends > step_at
    if before.sum() < 4 or after.sum() < 20:
        raise MeasureError("too few cycles around the step")
    rate = still[1][:count - average]
    f0 = rate[before].mean()
    shift = np.abs(moved[1][:count - average] - rate)[after].max() / f0

    # cycle means: index k covers edges k to k+1
    spans = edges[1:count]
    during = spans > step_at
    settled = spans > step_at + edge + 2 / f0
    vdco = moved[2]["v(vdco)"][:count - 1] - still[2]["v(vdco)"][:count - 1]
    iref = moved[2]["i(vmeter)"][:count - 1] - still[2]["i(vmeter)"][:count - 1]
    i0 = still[2]["i(vmeter)"][:count - 1][spans < step_at][-10:].mean()
    v0 = still[2]["v(vdco)"][:count - 1][spans < step_at][-10:].mean()
    return dict(f0=f0, shift=shift, v0=v0, vdco=np.abs(vdco[during]).max(),
                i0=i0, iref=np.abs(iref[settled]).max() / abs(i0), iref_edge=np.abs(iref[during]).max() / abs(i0))

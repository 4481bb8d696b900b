#-------------------------------------------------------------------------------
# readings.py  TDC codes, sign, pin skew and clock-to-output
#-------------------------------------------------------------------------------
import numpy as np

from clockgen import measure
from clockgen.measure import MeasureError


def _columns(wave, names):
    if missing := [name for name in names if name not in wave]:
        raise MeasureError(f"the run saved no {', '.join(missing)}")


def readings(wave, level, cycles, period, outputs):
    """Code and sign held half a period after each ref edge, at the pins.

    outputs names the thermometer outputs and then the sign output last.
    """
    columns = ["time", "v(ref)"] + [f"v({out})" for out in outputs]
    _columns(wave, columns)
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], level, "rise")
    if ref.size != cycles:
        raise MeasureError(f"{ref.size} ref edges seen, {cycles} applied")
    sample = ref + period / 2
    bits = np.array([np.interp(sample, t, measure.trace(t, wave[f"v({out})"])[1]) > level for out in outputs])
    return ref, bits[:-1].sum(axis=0), bits[-1].astype(int)


def pin_skew(wave, level, edges, start, period, edge):
    """Lead at the pins minus lead at the sources, from the two driver delays.

    The ref source rises at start + k period, and div's at the given edges;
    both ramps last edge.
    """
    _columns(wave, ["time", "v(ref)", "v(div)"])
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], level, "rise")
    div = measure.crossings(t, wave["v(div)"], level, "rise")[:len(edges)]
    if div.size != len(edges):
        raise MeasureError(f"{div.size} div edges seen, {len(edges)} applied")
    if ref.size < len(edges):
        raise MeasureError(f"{ref.size} ref edges seen, {len(edges)} needed")
    ref_delay = np.mean(ref[:len(edges)] - (start + np.arange(len(edges)) * period + edge / 2))
    div_delay = np.mean(div - (np.asarray(edges) + edge / 2))
    return ref_delay - div_delay


def clock_to_output(wave, level, ref, period, outputs):
    """Delays from the given ref edges to the output changes that follow them within half a period."""
    _columns(wave, ["time"] + [f"v({out})" for out in outputs])
    t = wave["time"]
    delays = []
    for out in outputs:
        for time in measure.crossings(t, wave[f"v({out})"], level, "both"):
            before = ref[ref <= time]
            if before.size and time - before[-1] < period / 2:
                delays.append(time - before[-1])
    return np.array(delays)


def flip_code(seen, codes):
    """Code read where the sign detector first reads lead, offsets rising.

    seen holds (offset, code, lead) readings in any order. The flip is the
    first reading from which every later one reads lead; when the last one
    does not, the detector never flips and the full-scale code is given.
    """
    if not len(seen):
        raise MeasureError("no sign readings")
    if not all(len(entry) == 3 and np.isfinite(entry[0]) for entry in seen):
        raise MeasureError("a sign reading is not an (offset, code, lead) triple with a finite offset")
    seen = sorted(seen)
    for index, (_, code, lead) in enumerate(seen):
        if all(later for _, _, later in seen[index:]):
            return code
    return codes

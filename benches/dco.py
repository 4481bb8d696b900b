#-------------------------------------------------------------------------------
# dco.py  Band table, coverage and gain of the DCO core
#-------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice, settle
from clockgen.bands import covered, overlap_min

DECK = Path(__file__).with_suffix(".sp")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

#-------------------------------------------------------------------------------
# sweep
#-------------------------------------------------------------------------------
BANDS = 32
FINE_TOP = 255
FINE_MID = 128
KDCO_SPAN = 16                  # fine codes either side of mid for the gain
CENTRE = 540e6                  # the covered interval must hold this
RANGE = (480e6, 600e6)          # bands judged for overlap
STEP_RANGE = (440e6, 660e6)     # bands judged for step and fine range
TARGET = 600e6                  # band used for the gain

SPLIT = 16                      # bands below run with a longer time step
F_LOW = 0.8e9                   # fastest of the lower bands at the fast corner
F_HIGH = 1.4e9                  # fastest band at the fast corner
STEPS = 50                      # time steps per period at the fastest frequency
RAMP = 100e-12
WARM = 20e-9                    # first code held longer while the ring starts
SETTLE = 4e-9                   # after each code change
LOW_WINDOW = 17e-9              # frequency is averaged over this, four periods at least
HIGH_WINDOW = 12e-9
GAIN_WINDOW = 30e-9
CYCLE = 4                       # DCO periods in one prescaler cycle with mod low
PRE_RUN = 15e-9                 # short run that finds the running vn
VDCO_NOMINAL = 1.5
VDCO_FROM = 300e-9              # vdco is within about 1 mV of settled by then


#-------------------------------------------------------------------------------
# deck
#-------------------------------------------------------------------------------
def schedule(codes, window, settle, warm=WARM):
    """Start time of each (band, fine) segment and the stop time."""
    lengths = np.full(len(codes), settle + window)
    lengths[0] += warm
    ends = np.cumsum(lengths)
    return ends - lengths, ends[-1]


def sources(codes, starts, vdd):
    """PWL sources for every band and fine bit, one level per segment."""
    lines = []
    for name, width, pick in (("band", 5, 0), ("fine", 8, 1)):
        for bit in range(width - 1, -1, -1):
            levels = [vdd if code[pick] >> bit & 1 else 0.0 for code in codes]
            points = [(0.0, levels[0])]
            for start, before, after in zip(starts[1:], levels, levels[1:]):
                if before != after:
                    points += [(start, before), (start + RAMP, after)]
            text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
            lines.append(f"v{name}{bit} {name}{bit}_src 0 pwl({text})")
    return lines


def deck(codes, vdd, probe, fastest, window, settle, circuit, warm):
    starts, stop = schedule(codes, window, settle, warm)
    step = 1 / (fastest * STEPS)
    lines = [f'.include "{CELLS}"', circuit.read_text().split("\n", 1)[1], *sources(codes, starts, vdd),
             ".control",
             "set num_threads=1",
             "save v(dco) v(vdco) v(xdco.vn)",
             f"tran {step:.4e} {PRE_RUN:.4e} 0 {step:.4e}",
             f"meas tran vn_running avg v(xdco.vn) from={PRE_RUN / 2:.4e} to={PRE_RUN:.4e}",
             "alterparam vn_start = $&vn_running",
             "reset",
             f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {probe} v(dco) v(vdco) v(xdco.vn)",
             ".endc"]
    return "\n".join(lines), starts, stop


def frequency(t, v, level, cycle=1):
    """Mean frequency over whole cycles of cycle periods, three periods at least.

    The prescaler loads the DCO output differently in each of its states, so
    successive periods differ slightly and a precise figure averages whole
    prescaler cycles (cycle = 4 with mod low).
    """
    edges = measure.crossings(t, v, level)
    periods = (edges.size - 1) // cycle * cycle
    if periods < max(3, cycle):
        raise measure.MeasureError(f"{edges.size} rising edges in a window of {cycle}-period cycles")
    return periods / (edges[periods] - edges[0])


def frequencies(name, codes, corner, fastest, window, settle=SETTLE, circuit=DECK, cycle=1, warm=WARM):
    """Run one sweep and return the DCO frequency of every segment, with the waves."""
    text, starts, stop = deck(codes, corner.vdd, f"{name}.txt", fastest, window, settle, circuit, warm)
    log, values = ngspice.run(text, name, title=circuit.read_text().split("\n", 1)[0])
    if "vn_running" not in values:
        raise ngspice.SimError(f"{name}: the running vn was not measured")
    wave = ngspice.vectors(ngspice.folder() / f"{name}.txt")
    t = wave["time"]
    ends = np.append(starts[1:], stop)
    found = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        begin = start + settle + (warm if index == 0 else 0)
        inside = (t >= begin) & (t <= end)
        found.append(frequency(t[inside], wave["v(dco)"][inside], corner.vdd / 2, cycle))
    return np.array(found), wave


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------
def settled_vdco(runs):
    """vdco furthest from nominal over the code segments of the runs, after the start-up recovery."""
    worst = []
    for run_wave, codes, window in runs:
        starts, stop = schedule(codes, window, SETTLE)
        windows = settle.segments(starts, stop, SETTLE, WARM)
        worst.append(settle.furthest(run_wave["time"], run_wave["v(vdco)"], windows, VDCO_NOMINAL, VDCO_FROM))
    return max(worst, key=lambda level: abs(level - VDCO_NOMINAL))


def main():
    corner = ngspice.corner()

    # every band at both fine ends, band 16 also at mid code
    lower = [(band, fine) for band in range(SPLIT) for fine in (0, FINE_TOP)]
    upper = [(16, FINE_MID)] + [(band, fine) for band in range(SPLIT, BANDS) for fine in (0, FINE_TOP)]
    slow, wave = frequencies("dco_lower", lower, corner, F_LOW, LOW_WINDOW)
    fast, upper_wave = frequencies("dco_upper", upper, corner, F_HIGH, HIGH_WINDOW)
    vdco = settled_vdco([(wave, lower, LOW_WINDOW), (upper_wave, upper, HIGH_WINDOW)])
    found = np.concatenate([slow, fast[1:]])
    middle = fast[0]
    low, high = found[0::2], found[1::2]
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise measure.MeasureError("frequency does not rise with the band code")

    rows = ["band,fine,mhz"] + [f"{b},{fine},{f / 1e6:.3f}" for b in range(BANDS)
                                for fine, f in ((0, low[b]), (FINE_TOP, high[b]))]
    (ngspice.folder() / "dco_bands.csv").write_text("\n".join(rows) + "\n")

    cover_low, cover_high = covered(low, high, CENTRE)
    overlap = overlap_min(low, high, RANGE)
    reach = (high >= STEP_RANGE[0]) & (low <= STEP_RANGE[1])
    judged = np.nonzero(reach)[0]
    steps = [100 * (low[b + 1] / low[b] - 1) for b in judged if b + 1 < BANDS and reach[b + 1]]
    fine_range = 100 * np.min(high[judged] / low[judged] - 1)

    # gain at the band that covers 600 MHz nearest its middle
    holds = np.nonzero((low <= TARGET) & (high >= TARGET))[0]
    if holds.size == 0:
        raise measure.MeasureError("no band covers 600 MHz")
    band = holds[np.argmin(np.abs(0.5 * (low[holds] + high[holds]) - TARGET))]

    # Codes alternate so that the drift of the LDO and the mirror gate cancels.
    below, above = (band, FINE_MID - KDCO_SPAN), (band, FINE_MID + KDCO_SPAN)
    gain, _ = frequencies("dco_gain", [below, above, below, above, below], corner, 1.2 * high[band],
                          GAIN_WINDOW, cycle=CYCLE)
    rises = [gain[k] - 0.5 * (gain[k - 1] + gain[k + 1]) for k in (1, 3)]
    kdco = np.mean(rises) / (2 * KDCO_SPAN)

    ngspice.emit("cover_low_mhz", cover_low / 1e6)
    ngspice.emit("cover_high_mhz", cover_high / 1e6)
    ngspice.emit("overlap_min_pct", overlap)
    ngspice.emit("vdco_v", vdco)
    ngspice.emit("band_step_max_pct", max(steps))
    ngspice.emit("fine_range_pct", fine_range)
    ngspice.emit("kdco_mhz_per_lsb", kdco / 1e6)
    ngspice.emit("f_mid_band16_mhz", middle / 1e6)
    ngspice.emit("band_600", band)
    ngspice.emit("f_band0_mhz", low[0] / 1e6)
    ngspice.emit("f_band31_mhz", high[-1] / 1e6)


if __name__ == "__main__":
    main()

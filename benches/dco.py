#-------------------------------------------------------------------------------
# dco.py  Band table, coverage and gain of the DCO core
#-------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice, shared
from clockgen.bands import covered, overlap_min
from clockgen.settle import segments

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

STEPS = 50                      # time steps per period at the fastest frequency
RAMP = 100e-12
WARM = 20e-9                    # first code held longer while the ring starts
SETTLE = 4e-9                   # after each code change
CYCLE = 4                       # DCO periods in one prescaler cycle with mod low
PRE_RUN = 15e-9                 # short run that finds the running vn

# settled readings, each code from its own running state
STATE = {"vn": "xdco.vn", "vdco": "vdco", "pgate": "xdco.pgate", "ngate": "xdco.ngate",
         "ldo_gate": "xldo.gate", "ldo_out1": "xldo.xamp.out1", "ldo_zc": "xldo.xamp.zc"}
HELD = ("vn", "vdco", "pgate", "ldo_gate", "ldo_out1", "ldo_zc")
GUESS = {"vn": 0.45, "vdco": 1.5}
SETTLE_RUNS = (150e-9,) * 3     # chained runs that find the running state from a guess
SETTLE_MORE = (150e-9,) * 2     # and from the state at another code
STATE_WINDOW = 40e-9            # state averaged over the end of each of them
VN_RUN = 14e-9                  # short run that finds a code's own running vn
VN_WINDOW = 8e-9
POINT_SETTLE = 5e-9
POINT_PERIODS = 4               # one prescaler cycle with mod low
VN_BAND_STEP = 2                # bands between the short runs that find vn
POINT_STEPS = 50                # time steps a period at the code's frequency
F_GUESS = 1.4e9                 # sets the step of the vn runs
RUNNING_CELLS = ("bias", "ldo", "dco_core")     # what the running state depends on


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


def sweep(name, codes, corner, fastest, window, settle=SETTLE, circuit=DECK, warm=WARM):
    """Run one sweep and return its waves, the segment starts and the stop time."""
    text, starts, stop = deck(codes, corner.vdd, f"{name}.txt", fastest, window, settle, circuit, warm)
    log, values = ngspice.run(text, name, title=circuit.read_text().split("\n", 1)[0])
    if "vn_running" not in values:
        raise ngspice.SimError(f"{name}: the running vn was not measured")
    return ngspice.vectors(ngspice.folder() / f"{name}.txt"), starts, stop


def frequencies(name, codes, corner, fastest, window, settle=SETTLE, circuit=DECK, cycle=1, warm=WARM,
                read=frequency):
    """Run one sweep and return the DCO frequency of every segment, with the waves.

    read(t, v, level, cycle) gives one segment's frequency.
    """
    wave, starts, stop = sweep(name, codes, corner, fastest, window, settle, circuit, warm)
    t, v = wave["time"], wave["v(dco)"]
    found = []
    for begin, end in segments(starts, stop, settle, warm):
        inside = (t >= begin) & (t <= end)
        found.append(read(t[inside], v[inside], corner.vdd / 2, cycle))
    return np.array(found), wave


#-------------------------------------------------------------------------------
# settled readings
#-------------------------------------------------------------------------------
# A code change or a start from the operating point moves vn, which couples
# through the sinks' gate-drain capacitance into the filtered mirror gate
# (up to 1.5 % of the step) and takes the filter's 5 us to leave, and it
# steps the LDO's load, which takes 150 ns or more to recover. Each code is
# therefore read in a run of its own, started from the running state: the
# LDO's nodes from chained runs at one code, and vn from a short run at the
# code itself. The mirror gate starts at its operating point, which is its
# settled value, because no current flows in the filter resistor.
def average(t, v, start):
    """Time average of v from start to the end of the trace."""
    inside = t >= start
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"no samples after {start:.3e} s")
    t, v = t[inside], v[inside]
    return float(np.sum(np.diff(t) * 0.5 * (v[1:] + v[:-1])) / (t[-1] - t[0]))


def point_deck(codes, starts, stops, steps, name, held, temp):
    """One deck that runs every code from its own operating point and start state, at temp (C)."""
    lines = [f'.include "{CELLS}"', DECK.read_text().split("\n", 1)[1], f".temp {temp:g}"]
    lines.append(".param " + " ".join(f"{key}_start={starts[0][key]:.6f}" for key in held))
    nodes = [f"v(xdco.n1)={{vdco_start}}" if "vdco" in held else "v(xdco.n1)=1.5"]
    nodes += [f"v({STATE[key]})={{{key}_start}}" for key in held]
    lines += [".ic " + " ".join(nodes), ".option method=trap", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    saved = " ".join(["v(dco)"] + [f"v({node})" for node in STATE.values()])
    for index, ((band, fine), start, stop, step) in enumerate(zip(codes, starts, stops, steps)):
        lines += [f"alterparam band={band}", f"alterparam fine={fine}"]
        lines += [f"alterparam {key}_start={start[key]:.6f}" for key in held]
        lines += ["reset", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}_{index}.txt {saved}"]
    lines.append(".endc")
    return "\n".join(lines)


def points(name, codes, corner, starts, stops, steps, held=HELD):
    """Waves of every code, each run from its own start state."""
    text = point_deck(codes, starts, stops, steps, name, held, corner.temp)
    ngspice.run(text, name, title=DECK.read_text().split("\n", 1)[0], minutes=40)
    waves = []
    for index in range(len(codes)):
        wave = ngspice.vectors(ngspice.folder() / f"{name}_{index}.txt")
        if abs(wave["time"][-1] - stops[index]) > 1e-12:
            raise ngspice.SimError(f"{name}: code {codes[index]} stopped at {wave['time'][-1]:.3e} s")
        waves.append(wave)
    return waves


def state_of(wave, start):
    return {key: average(wave["time"], wave[f"v({node})"], start) for key, node in STATE.items()}


def settling_runs(corner, band, fine, name, start=None, runs=None, period_steps=None):
    """State and wave after each of the chained settling runs at one code.

    With period_steps, every run after the first takes that many time steps
    a period of the frequency that the run before it found.
    """
    state = dict(start or GUESS)
    held = HELD if start else tuple(GUESS)
    runs = runs or (SETTLE_MORE if start else SETTLE_RUNS)
    step = 1 / (F_GUESS * 30)
    for index, stop in enumerate(runs):
        wave = points(f"{name}_{index}", [(band, fine)], corner, [state], [stop], [step], held)[0]
        state = state_of(wave, stop - STATE_WINDOW)
        held = HELD
        if period_steps:
            step = 1 / (1.1 * last_window_frequency(wave, corner.vdd) * period_steps)
        yield state, wave


def last_window_frequency(wave, vdd):
    """Frequency over the state window at the end of a settling run."""
    inside = wave["time"] >= wave["time"][-1] - STATE_WINDOW
    return frequency(wave["time"][inside], wave["v(dco)"][inside], vdd / 2, CYCLE)


def running_state(corner, band, fine, name="dco_state", start=None, runs=None):
    """Node voltages of the running DCO at one code, after chained settling runs.

    Returns vn, vdco, pgate, ngate and the LDO's inner nodes, for starting
    other decks at this code in a running state with .ic, and the frequency
    over the last window.
    """
    for state, wave in settling_runs(corner, band, fine, name, start, runs):
        pass
    state["f"] = last_window_frequency(wave, corner.vdd)
    return state


def on_grid(values, grid, band, fine):
    """Value at (band, fine) from values at fine 0 and FINE_TOP of each grid band, in that order."""
    values = np.asarray(values, dtype=float)
    if values.size != 2 * len(grid) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{values.size} values for {len(grid)} grid bands")
    if np.any(np.diff(grid) <= 0) or not grid[0] <= band <= grid[-1] or not 0 <= fine <= FINE_TOP:
        raise measure.MeasureError(f"code ({band}, {fine}) lies off the grid {list(grid)}")
    low, high = np.interp(band, grid, values[0::2]), np.interp(band, grid, values[1::2])
    return float(low + (high - low) * fine / FINE_TOP)


def running_vn(name, codes, corner, base, exact=False):
    """Running vn and a rough frequency of every code, from short runs.

    exact runs each code. Otherwise the runs cover a grid of every
    VN_BAND_STEP-th band at both fine ends, and the grid's values are
    interpolated to the codes, which leaves up to 1 mV of error in vn at
    the fine ends and more between them.
    """
    if exact:
        waves = points(name, codes, corner, [base] * len(codes), [VN_RUN] * len(codes),
                       [1 / (F_GUESS * 30)] * len(codes))
        found = []
        for wave in waves:
            edges = measure.crossings(wave["time"], wave["v(dco)"], corner.vdd / 2)
            if edges.size < 3:
                raise measure.MeasureError(f"{name}: {edges.size} rising edges in {VN_RUN:.1e} s")
            found.append((average(wave["time"], wave["v(xdco.vn)"], VN_RUN - VN_WINDOW),
                          (edges.size - 1) / (edges[-1] - edges[0])))
        return found

    bands = sorted({code[0] for code in codes})
    grid = sorted(set(range(bands[0], bands[-1] + 1, VN_BAND_STEP)) | {bands[-1]})
    runs = [(band, fine) for band in grid for fine in (0, FINE_TOP)]
    step = 1 / (F_GUESS * 30)
    waves = points(name, runs, corner, [base] * len(runs), [VN_RUN] * len(runs), [step] * len(runs))
    vn, rate = [], []
    for wave in waves:
        vn.append(average(wave["time"], wave["v(xdco.vn)"], VN_RUN - VN_WINDOW))
        edges = measure.crossings(wave["time"], wave["v(dco)"], corner.vdd / 2)
        if edges.size < 3:
            raise measure.MeasureError(f"{name}: {edges.size} rising edges in {VN_RUN:.1e} s")
        rate.append(np.log((edges.size - 1) / (edges[-1] - edges[0])))

    vn, rate = np.array(vn), np.array(rate)
    return [(on_grid(vn, grid, *code), float(np.exp(on_grid(rate, grid, *code)))) for code in codes]


def settled(name, codes, corner, base, exact=False):
    """Settled frequency of every code, each read in a run of its own from its running vn."""
    starts, stops, steps = [], [], []
    for vn, guess in running_vn(f"{name}_vn", codes, corner, base, exact):
        state = dict(base)
        state["vn"] = vn
        starts.append(state)
        stops.append(POINT_SETTLE + (POINT_PERIODS + 1.5) / (0.9 * guess))
        steps.append(1 / (1.1 * guess * POINT_STEPS))
    waves = points(name, codes, corner, starts, stops, steps)
    found = []
    for wave in waves:
        inside = wave["time"] >= POINT_SETTLE
        found.append(frequency(wave["time"][inside], wave["v(dco)"][inside], corner.vdd / 2, CYCLE))
    return np.array(found), starts


def gain_at(corner, band, base, name="dco_gain"):
    """Fine LSB at a band from settled readings either side of mid code."""
    codes = [(band, FINE_MID - KDCO_SPAN), (band, FINE_MID + KDCO_SPAN)]
    found, _ = settled(name, codes, corner, base, exact=True)
    return (found[1] - found[0]) / (2 * KDCO_SPAN)


def preset(corner, target_hz, name="dco_preset"):
    """Band, fine code, fine LSB (Hz) and the band's running state at mid code for target_hz.

    The band is the one whose mid code lies nearest the target, found by
    bisection of the five band bits from the running state at band 16 and
    mid code; fine follows from the gain there.
    """
    base = shared.once(corner, "dco_base", RUNNING_CELLS, lambda: running_state(corner, 16, FINE_MID, f"{name}_state"))
    band = 0
    for bit in (16, 8, 4, 2, 1):
        found, _ = settled(f"{name}_b{band + bit}", [(band + bit, FINE_MID)], corner, base, exact=True)
        if found[0] <= target_hz:
            band += bit
    pair = [(band, FINE_MID)] + ([(band + 1, FINE_MID)] if band < BANDS - 1 else [])
    found, _ = settled(f"{name}_pair", pair, corner, base, exact=True)
    if found.size == 2 and abs(found[1] - target_hz) < abs(found[0] - target_hz):
        band, middle = band + 1, found[1]
    else:
        middle = found[0]
    base = running_state(corner, band, FINE_MID, f"{name}_band", start=base)
    kdco = gain_at(corner, band, base, f"{name}_gain")
    if kdco <= 0:
        raise measure.MeasureError(f"band {band}: frequency does not rise with the fine code")
    fine = int(round(FINE_MID + (target_hz - base["f"]) / kdco))
    if not 0 <= fine <= FINE_TOP:
        raise measure.MeasureError(f"{target_hz / 1e6:.1f} MHz needs fine code {fine} in band {band}")
    return band, fine, kdco, base


def settled_preset(corner, target_hz, name):
    """Band, fine code, fine LSB and running state at the preset for target_hz, once a signoff run.

    The state at the preset chains on from the band's state at mid code, as
    a code is chained from another code's state.
    """
    def simulated():
        band, fine, kdco, base = preset(corner, target_hz, f"{name}_preset")
        return band, fine, kdco, running_state(corner, band, fine, f"{name}_state", start=base)
    return shared.once(corner, f"preset_{target_hz / 1e6:.0f}MHz", RUNNING_CELLS, simulated)


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------
def main():
    corner = ngspice.corner()

    # every band at both fine ends, band 16 also at mid code
    base = shared.once(corner, "dco_base", RUNNING_CELLS, lambda: running_state(corner, 16, FINE_MID))
    codes = [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)] + [(16, FINE_MID)]
    found, starts = settled("dco_bands", codes, corner, base)
    low, high, middle = found[0:-1:2], found[1:-1:2], found[-1]
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise measure.MeasureError("frequency does not rise with the band code")

    rows = ["band,fine,mhz,vn_v"] + [f"{b},{fine},{f / 1e6:.3f},{start['vn']:.4f}"
                                     for (b, fine), f, start in zip(codes, found, starts)]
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
    state = running_state(corner, band, FINE_MID, "dco_state_600", start=base)
    gain_codes = [(band, FINE_MID - KDCO_SPAN), (band, FINE_MID), (band, FINE_MID + KDCO_SPAN)]
    gain, _ = settled("dco_gain", gain_codes, corner, state, exact=True)
    kdco = (gain[2] - gain[0]) / (2 * KDCO_SPAN)
    if kdco <= 0:
        raise measure.MeasureError(f"band {band}: frequency does not rise with the fine code")

    # The mid code is read twice: at the end of the chained runs and in a run of its own.
    repeat = abs(gain[1] - state["f"]) / kdco
    fine = int(round(FINE_MID + (TARGET - gain[1]) / kdco))

    ngspice.emit("cover_low_mhz", cover_low / 1e6)
    ngspice.emit("cover_high_mhz", cover_high / 1e6)
    ngspice.emit("overlap_min_pct", overlap)
    ngspice.emit("vdco_v", base["vdco"])
    ngspice.emit("band_step_max_pct", max(steps))
    ngspice.emit("fine_range_pct", fine_range)
    ngspice.emit("kdco_mhz_per_lsb", kdco / 1e6)
    ngspice.emit("f_mid_band16_mhz", middle / 1e6)
    ngspice.emit("band_600", band)
    ngspice.emit("fine_600", fine)
    ngspice.emit("repeat_error_lsb", repeat)
    ngspice.emit("vn_least_v", min(start["vn"] for start in starts))
    ngspice.emit("f_band0_mhz", low[0] / 1e6)
    ngspice.emit("f_band31_mhz", high[-1] / 1e6)


if __name__ == "__main__":
    main()

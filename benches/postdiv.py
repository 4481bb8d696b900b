#-------------------------------------------------------------------------------
# postdiv.py  Ratio changes of the post-divider at 600 MHz
#-------------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice
from clockgen.ratios import changes as select_changes, settled_errors as ratio_errors
from clockgen.ratios import switching_errors as glitch_errors

DECK = Path(__file__).with_suffix(".sp")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

#-------------------------------------------------------------------------------
# stimulus
#-------------------------------------------------------------------------------
FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY
# The trailing 01 and 10 changes put the one-cycle transient code of a
# two-bit change into every state of the /4 count, whatever its phase.
SEQUENCE = ["00", "01", "10", "00", "10", "01", "00", "11", "01", "11", "10", "11", "00",
            "01", "10", "01", "10", "01", "10", "01", "10"]
RATIO = {"00": 1, "01": 2, "10": 4, "11": 0}
RESET = 5e-9
SETTLE = 12                     # clk periods left to a change before the ratio is counted
CYCLES = 4                      # output cycles counted after each change
SPREAD = 4                      # clk periods over which the change phases are spread
SKEW = 0.9                      # lag of the rising bit in a two-bit change, in clk periods
STEPS = 50                      # time steps per clk period
GOLDEN = (5 ** 0.5 - 1) / 2


def schedule():
    """Select change times and the end of the run.

    Each change is moved by a golden-ratio fraction of SPREAD periods, so the
    changes land at phases spread evenly over a whole cycle of the /4 count
    and not only over one clk cycle. The spacing carries SPREAD extra
    periods, so every settled interval still holds CYCLES output cycles.
    """
    periods = np.cumsum([SETTLE + SPREAD + CYCLES * max(RATIO[code], 1) for code in SEQUENCE])
    times = [RESET + (count + SPREAD * ((k * GOLDEN) % 1)) * PERIOD for k, count in enumerate(periods, 1)]
    return times[:-1], times[-1] + PERIOD


CHANGES, STOP = schedule()


def deck():
    lines = [f'.include "{CELLS}"', DECK.read_text().split("\n", 1)[1], f".param period = {PERIOD:.6e}",
             f".param trst = {RESET:.6e}", f".param skew = {SKEW * PERIOD:.6e}"]
    lines += [f".param t{k} = {time:.6e}" for k, time in enumerate(CHANGES, 1)]
    lines += [".control",
              "set num_threads=1",
              f"tran {PERIOD / STEPS:.4e} {STOP:.6e} 0 {PERIOD / STEPS:.4e}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata postdiv.txt v(clk) v(clk_tile) v(sel1) v(sel0) v(rst_n) i(vdd)",
              ".endc"]
    return "\n".join(lines)


#-------------------------------------------------------------------------------
# edge checks
#-------------------------------------------------------------------------------
def changes(t, level, sel1, sel0):
    return select_changes(t, level, sel1, sel0, PERIOD, len(CHANGES))


def settled_errors(rises, falls, start, stop, ratio, high_inside):
    return ratio_errors(rises, falls, start, stop, ratio, high_inside, PERIOD)


def switching_errors(rises, falls, start, stop, old, new):
    return glitch_errors(rises, falls, start, stop, old, new, PERIOD)


#-------------------------------------------------------------------------------
# run
#-------------------------------------------------------------------------------
def figures(wave, vdd):
    """Miscounts, shortest phase, highest rate and /1 power from the saved vectors."""
    t = wave["time"]
    level = vdd / 2

    clock = measure.frequency(t, wave["v(clk)"], level, skip=2)
    if abs(clock / FREQUENCY - 1) > 0.01:
        raise measure.MeasureError(f"clk runs at {clock / 1e6:.1f} MHz, not 600")
    released = measure.crossings(t, wave["v(rst_n)"], level)
    if released.size != 1:
        raise measure.MeasureError(f"rst_n rises {released.size} times, once expected")
    times = np.concatenate([released, changes(t, level, wave["v(sel1)"], wave["v(sel0)"])])
    bounds = np.append(times, t[-1])

    tile = wave["v(clk_tile)"]
    rises = measure.crossings(t, tile, level, "rise")
    falls = measure.crossings(t, tile, level, "fall")
    if rises.size < 20:
        raise measure.MeasureError(f"clk_tile rises only {rises.size} times")

    # ratio checks, the release of rst_n counting as a change from stopped
    miscounts = 0
    previous = 0
    for k, code in enumerate(SEQUENCE):
        ratio = RATIO[code]
        settled = bounds[k] + SETTLE * PERIOD
        middle = 0.5 * (settled + bounds[k + 1])
        high_inside = np.interp(middle, t, tile) > level
        miscounts += switching_errors(rises, falls, bounds[k], settled, previous, ratio)
        miscounts += settled_errors(rises, falls, settled, bounds[k + 1], ratio, high_inside)
        previous = ratio

    # shortest phase and highest rate after reset
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges > released[0]]
    min_pulse = np.diff(edges).min()
    max_rate = 1 / np.diff(rises[rises > released[0]]).min()

    # power at /1, over whole clk periods of the first settled interval
    start = bounds[0] + SETTLE * PERIOD
    window = (t >= start) & (t <= start + CYCLES * PERIOD)
    power = measure.average_power(t[window], -wave["i(vdd)"][window], vdd)

    return {"miscounts": miscounts, "min_pulse_ps": min_pulse * 1e12, "max_rate_mhz": max_rate / 1e6,
            "power_mw": power * 1e3}


#-------------------------------------------------------------------------------
# run
#-------------------------------------------------------------------------------
def main():
    corner = ngspice.corner()
    ngspice.run(deck(), "postdiv", title=DECK.read_text().split("\n", 1)[0])
    wave = ngspice.vectors(ngspice.folder() / "postdiv.txt")
    for name, value in figures(wave, corner.vdd).items():
        ngspice.emit(name, value)


if __name__ == "__main__":
    main()

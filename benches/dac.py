#-------------------------------------------------------------------------------
# dac.py  Fine DAC linearity from the carry steps
#-------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from benches import dco
from clockgen import measure, ngspice, settle

DECK = Path(__file__).with_suffix(".sp")

BITS = 8
TARGET = 600e6
SEARCH = range(6, 31, 2)        # every other band at mid code, the rest interpolated
SEARCH_SETTLE = 3e-9
LEAST_PERIODS = 3               # in each code window
F_SEARCH = 1.3e9                # fastest searched band at the fast corner
F_SLOWEST = 250e6               # slowest searched band at the slow corner
AGREEMENT = 0.1                 # carries run against the search's estimate of its band

# Band 6 runs at 306 to 334 MHz at ss 125 C over mismatch, so a 12 ns window
# held only three edges at some phases. The window now holds LEAST_PERIODS
# periods at any phase down to F_SLOWEST, about 20% below that band.
SEARCH_WINDOW = (LEAST_PERIODS + 1) / F_SLOWEST

# A binary DAC's step across bit k is the same wherever the bits below k all
# flip, so each carry is measured at the code of that kind nearest mid-scale.
# That keeps the code jumps between carries, and the LDO transients they
# cause, small. Each carry is measured as A, B, A and its step taken against
# the mean of the two A codes, which cancels the remaining drift of the LDO
# and the filtered mirror gate to first order. The mid-scale carry comes last,
# twice, which shows how well a step is resolved.
MID = 128
BELOW = {k: min(((x << k + 1) + (1 << k) - 1 for x in range(2 ** (BITS - k - 1))), key=lambda c: abs(c + 1 - MID))
         for k in range(BITS)}
CARRIES = {k: (below, below + 1) for k, below in BELOW.items()}
ORDER = [6, 5, 4, 3, 2, 1, 0, 7, 7]
OVERSAMPLE = 1.4                # about 77 time steps a period
WARM = 250e-9                   # most of the start-up drift (LDO, mirror gate) passes first
SETTLE = 4e-9
WINDOW = 14e-9
VDCO_NOMINAL = 1.5
VDCO_FROM = 300e-9              # start-up transient over

# From the operating point vdco still creeps back toward nominal after
# VDCO_FROM, by 0 to 8 mV over the next 430 ns in the carries runs of the
# whole run of commit f896acd (schematic). The furthest window after
# VDCO_FROM is then its first, which errs away from nominal.


def steps_and_lsb(values):
    """Carry steps and the LSB that superposition gives, from code -> frequency."""
    steps = np.array([values[2 ** k] - values[2 ** k - 1] for k in range(BITS)])
    weights = np.zeros(BITS)
    for k in range(BITS):
        weights[k] = steps[k] + weights[:k].sum()
    return steps, weights.sum() / (2 ** BITS - 1)


def frequencies(name, codes, corner, fastest, window, settling, cycle=1, warm=dco.WARM):
    """DCO frequency of every code segment over whole cycles, with the waves."""
    def read(t, v, level, periods):
        return measure.cycle_frequency(t, v, level, periods, LEAST_PERIODS)

    return dco.frequencies(name, codes, corner, fastest, window, settling, DECK, cycle, warm, read)


def check_band(band, estimate, ran):
    """Refuse a carries run far from the search's estimate of its band.

    The two runs each solve their own operating point, and one that lands
    off the regulated state sends the carries to the wrong band.
    """
    estimate, ran = float(estimate), float(ran)
    if not (np.isfinite(estimate) and np.isfinite(ran)) or estimate <= 0 or ran <= 0:
        raise measure.MeasureError(f"band {band}: frequencies {estimate:g} and {ran:g} Hz")
    if abs(ran / estimate - 1) > AGREEMENT:
        raise measure.MeasureError(f"band {band} ran at {ran / 1e6:.1f} MHz in the carries run against "
                                   f"{estimate / 1e6:.1f} MHz in the search")


def settled_vdco(wave, codes):
    """vdco furthest from nominal among the segments after the start-up recovery."""
    starts, stop = dco.schedule(codes, WINDOW, SETTLE, WARM)
    windows = settle.segments(starts, stop, SETTLE, WARM)
    return settle.furthest(wave["time"], wave["v(vdco)"], windows, VDCO_NOMINAL, VDCO_FROM)


def main():
    corner = ngspice.corner()

    # band nearest 600 MHz at mid code
    search = [(band, dco.FINE_MID) for band in SEARCH]
    found, _ = frequencies("dac_search", search, corner, F_SEARCH, SEARCH_WINDOW, SEARCH_SETTLE)
    if found[0] > TARGET or found[-1] < TARGET:
        raise measure.MeasureError(f"bands {SEARCH[0]} to {SEARCH[-1]} span {found[0] / 1e6:.0f} "
                                   f"to {found[-1] / 1e6:.0f} MHz, not 600")
    bands = np.arange(SEARCH[0], SEARCH[-1] + 1)
    middle = np.exp(np.interp(bands, list(SEARCH), np.log(found)))
    nearest = int(np.argmin(np.abs(middle - TARGET)))
    band = int(bands[nearest])

    # carries near mid-scale, the last one twice
    codes = [(band, code) for k in ORDER for code in (CARRIES[k][0], CARRIES[k][1], CARRIES[k][0])]
    fastest = OVERSAMPLE * 1.1 * middle[nearest]
    found, wave = frequencies("dac_carries", codes, corner, fastest, WINDOW, SETTLE, dco.CYCLE, WARM)
    found = found.reshape(len(ORDER), 3)
    check_band(band, middle[nearest], found[-1, 1])
    vdco = settled_vdco(wave, codes)
    rises = found[:, 1] - 0.5 * (found[:, 0] + found[:, 2])
    step = dict(zip(ORDER, rises))

    # The codes 2^k - 1 and 2^k take values that carry the measured steps.
    values = {0: 0.0}
    for k in range(BITS):
        values.setdefault(2 ** k - 1, 0.0)
        values[2 ** k] = values[2 ** k - 1] + step[k]
    dnl = measure.dnl_from_carries(values, BITS)
    _, lsb = steps_and_lsb(values)
    repeat = abs(rises[-1] - rises[-2]) / lsb

    ngspice.emit("dnl_max_lsb", dnl)
    ngspice.emit("vdco_v", vdco)
    ngspice.emit("lsb_mhz", lsb / 1e6)
    ngspice.emit("repeat_error_lsb", repeat)
    ngspice.emit("band", band)
    ngspice.emit("f_mid_mhz", found[-1, 1] / 1e6)


if __name__ == "__main__":
    main()

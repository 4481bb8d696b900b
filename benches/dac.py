#-------------------------------------------------------------------------------
# dac.py  Fine DAC linearity from the carry steps
#-------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from benches import dco
from clockgen import measure, ngspice

DECK = Path(__file__).with_suffix(".sp")

BITS = 8
TARGET = 600e6
SEARCH = range(6, 31, 2)        # every other band at mid code, the rest interpolated
SEARCH_SETTLE = 3e-9
SEARCH_WINDOW = 12e-9
F_SEARCH = 1.3e9                # fastest searched band at the fast corner

# Each carry is measured as 2^k - 1, 2^k, 2^k - 1 and its step taken against
# the mean of the two outer codes. The LDO and the filtered mirror gate still
# settle from the start of the run, and this cancels their drift to first
# order, while every code change stays small. The carries run downwards, so
# the small steps come last where the drift is least, and the last carry is
# measured again at the end, which shows how well a step is resolved.
CARRIES = [(2 ** k - 1, 2 ** k) for k in range(BITS - 1, -1, -1)]
REPEATS = CARRIES[:1]
OVERSAMPLE = 1.4                # about 77 time steps a period
WARM = 250e-9                   # most of the start-up drift (LDO, mirror gate) passes first
SETTLE = 4e-9
WINDOW = 14e-9


def steps_and_lsb(values):
    """Carry steps and the LSB that superposition gives, from code -> frequency."""
    steps = np.array([values[2 ** k] - values[2 ** k - 1] for k in range(BITS)])
    weights = np.zeros(BITS)
    for k in range(BITS):
        weights[k] = steps[k] + weights[:k].sum()
    return steps, weights.sum() / (2 ** BITS - 1)


def main():
    corner = ngspice.corner()

    # band nearest 600 MHz at mid code
    search = [(band, dco.FINE_MID) for band in SEARCH]
    found, _ = dco.frequencies("dac_search", search, corner, F_SEARCH, SEARCH_WINDOW, SEARCH_SETTLE,
                               circuit=DECK)
    if found[0] > TARGET or found[-1] < TARGET:
        raise measure.MeasureError(f"bands {SEARCH[0]} to {SEARCH[-1]} span {found[0] / 1e6:.0f} "
                                   f"to {found[-1] / 1e6:.0f} MHz, not 600")
    bands = np.arange(SEARCH[0], SEARCH[-1] + 1)
    middle = np.exp(np.interp(bands, list(SEARCH), np.log(found)))
    nearest = int(np.argmin(np.abs(middle - TARGET)))
    band = int(bands[nearest])

    # carries, then the first carry again
    pairs = CARRIES + REPEATS
    codes = [(band, code) for below, above in pairs for code in (below, above, below)]
    fastest = OVERSAMPLE * 1.1 * middle[nearest]
    found, _ = dco.frequencies("dac_carries", codes, corner, fastest, WINDOW, SETTLE, circuit=DECK,
                               cycle=dco.CYCLE, warm=WARM)
    found = found.reshape(len(pairs), 3)
    rises = found[:, 1] - 0.5 * (found[:, 0] + found[:, 2])

    # Only the step across each carry enters the DNL, so each code takes the
    # value that gives its carry the measured step.
    values = {}
    for (below, above), rise, triple in sorted(zip(CARRIES, rises, found), key=lambda item: item[0]):
        values.setdefault(below, 0.5 * (triple[0] + triple[2]))
        values[above] = values[below] + rise
    dnl = measure.dnl_from_carries(values, BITS)
    _, lsb = steps_and_lsb(values)
    repeat = abs(rises[-1] - rises[0]) / lsb

    ngspice.emit("dnl_max_lsb", dnl)
    ngspice.emit("lsb_mhz", lsb / 1e6)
    ngspice.emit("repeat_error_lsb", repeat)
    ngspice.emit("band", band)
    ngspice.emit("f_mid_mhz", found[0, 1] / 1e6)


if __name__ == "__main__":
    main()

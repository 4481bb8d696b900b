#-------------------------------------------------------------------------------
# drift.py  DCO drift at a held code over the temperature range
#-------------------------------------------------------------------------------
import dataclasses
import os
import sys

from benches import dco
from clockgen import ngspice

TARGET = 600e6
GRID = (-40.0, 0.0, 40.0, 85.0, 125.0)     # the range's ends and points between
SWEEP_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
SWEEP_FINE = 128                            # mid code, near which calibration leaves the entries


def temperatures(corner):
    """The corner's own temperature first, then each point of the grid that differs from it."""
    return [corner.temp] + [temp for temp in GRID if abs(temp - corner.temp) > 0.5]


def changes(readings):
    """Relative change of each reading from the first, in percent."""
    base = readings[0][1]
    if base <= 0:
        raise ValueError(f"reading at {readings[0][0]:g} C is {base}")
    return [(temp, f, 100 * (f / base - 1)) for temp, f in readings]


def main():
    corner = ngspice.corner()
    band, fine, _, _ = dco.settled_preset(corner, TARGET, "drift")

    # The whole of bias, LDO and DCO moves to each temperature, from the same guess.
    readings = []
    for temp in temperatures(corner):
        at = dataclasses.replace(corner, temp=temp)
        state = dco.running_state(at, band, fine, f"drift_{temp:+.0f}C")
        readings.append((temp, state["f"]))

    rows = ["temp_c,mhz,change_pct"] + [f"{temp:g},{f / 1e6:.3f},{change:.3f}" for temp, f, change in changes(readings)]
    (ngspice.folder() / "drift.csv").write_text("\n".join(rows) + "\n")
    ngspice.emit("drift_band", band)
    ngspice.emit("drift_fine", fine)
    for temp, f, change in changes(readings):
        label = "own" if temp == corner.temp else f"{'m' if temp < 0 else ''}{abs(temp):.0f}c"
        ngspice.emit(f"drift_{label}_mhz", f / 1e6)
        if label != "own":
            ngspice.emit(f"drift_{label}_pct", change)


#-------------------------------------------------------------------------------
# band sweep
#-------------------------------------------------------------------------------
# The drift at a held code grows with the band, since each band step adds
# ring current of its own temperature coefficient. The sweep runs bands of
# SWEEP_BANDS at mid code at one temperature, DRIFT_AT (C, the corner's own
# when unset), each chained on from the band before; make_cases.py takes the
# change of each band from the runs at two temperatures.
def bands():
    corner = ngspice.corner()
    temp = float(os.environ.get("DRIFT_AT") or corner.temp)
    at = dataclasses.replace(corner, temp=temp)
    rows, state = ["band,fine,temp_c,mhz"], None
    for band in SWEEP_BANDS:
        state = dco.running_state(at, band, SWEEP_FINE, f"sweep_b{band}_{temp:+.0f}C", start=state)
        rows.append(f"{band},{SWEEP_FINE},{temp:g},{state['f'] / 1e6:.3f}")
        ngspice.emit(f"sweep_b{band}_mhz", state["f"] / 1e6)
    (ngspice.folder() / "drift_bands.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    bands() if sys.argv[1:] == ["bands"] else main()

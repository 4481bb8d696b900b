#-------------------------------------------------------------------------------
# drift.py  DCO drift at a held code over the temperature range
#-------------------------------------------------------------------------------
import dataclasses

from benches import dco
from clockgen import ngspice

TARGET = 600e6
GRID = (-40.0, 0.0, 40.0, 85.0, 125.0)     # the range's ends and points between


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


if __name__ == "__main__":
    main()

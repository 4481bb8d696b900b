#-------------------------------------------------------------------------------
# vdco.py  Settled LDO output under the running DCO
#-------------------------------------------------------------------------------
import numpy as np

from benches import dco
from clockgen import measure, ngspice

# The dco bench reads its vdco figure at this code.
BAND = 16
FINE = dco.FINE_MID

# Three chained runs, as in the dco bench, left vdco up to 6.1 mV from its
# settled level at tt, ss and ff, because the LDO amplifier's zc node keeps
# a fifth to a half of its error from one run to the next. The runs go on
# until vdco moves less than SETTLED_MV over one run. That took three to six
# runs at tt, ss and ff, and where ten runs were made for comparison the
# reading lay within 0.02 mV of theirs.
RUN = dco.SETTLE_RUNS[0]
MOST_RUNS = 10
SETTLED_MV = 0.25

# The runs after the first step at PERIOD_STEPS a period of the running
# frequency, where the dco bench's fixed step gives 57 to 96. At tt sample 1
# the second run's vdco, zc and vn then read within 0.01, 0.01 and 0.3 mV of
# the fixed step's in 3191 time points against 6323.
PERIOD_STEPS = 30


def change_mv(readings):
    """Change of vdco over the last chained run, in mV, from the readings in run order."""
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or readings.size < 2:
        raise measure.MeasureError(f"{readings.size} vdco readings, two at least")
    if not np.all(np.isfinite(readings)) or np.any(readings <= 0):
        raise measure.MeasureError(f"vdco readings {readings.tolist()} V")
    return float(1e3 * (readings[-1] - readings[-2]))


def main():
    corner = ngspice.corner()

    # chained runs from a guess until vdco holds
    readings = []
    for state, wave in dco.settling_runs(corner, BAND, FINE, "vdco_state", runs=(RUN,) * MOST_RUNS,
                                          period_steps=PERIOD_STEPS):
        readings.append(state["vdco"])
        if len(readings) >= 2 and abs(change_mv(readings)) < SETTLED_MV:
            break
    else:
        raise measure.MeasureError(f"vdco still moved {change_mv(readings):.2f} mV over run {MOST_RUNS}")

    ngspice.emit("vdco_v", readings[-1])
    ngspice.emit("f_mhz", dco.last_window_frequency(wave, corner.vdd) / 1e6)
    ngspice.emit("vdco_change_mv", change_mv(readings))
    ngspice.emit("runs", len(readings))


if __name__ == "__main__":
    main()

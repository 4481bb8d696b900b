#-------------------------------------------------------------------------------
# supply.py  DCO shift through a supply step, and supply noise
#-------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice
from clockgen.supply_step import cycles as cycle_figures, step_figures

DECK = Path(__file__).with_suffix(".sp")
NOISE_DECK = Path(__file__).with_name("supply_noise.sp")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# code search
TARGET = 600e6
SEARCH_STOP = 30e-9
SEARCH_FROM = 12e-9
SECANT_STEPS = 2

# step, run at 1.80 and 1.75 V whatever the corner's own supply
VHIGH = 1.80
VLOW = 1.75
EDGE = 10e-9
STEP_AT = 200e-9
STEP_STOP = 400e-9
LEVEL = 0.5 * VLOW
MAXSTEP = 30e-12                # 55 steps a cycle at 600 MHz
AVERAGE = 4                     # cycles in each frequency reading

# noise
SPOT = 1e6
LOAD = 2.5e-3


def deck(path, **params):
    lines = [path.read_text().split("\n", 1)[1], f'.include "{CELLS}"']
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines)


def transient(name, stop, save, **params):
    control = f"""
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 {MAXSTEP}
wrdata {name}.txt {' '.join(save)}
.endc
"""
    ngspice.run(deck(DECK, **params) + control, name)
    return ngspice.vectors(ngspice.folder() / f"{name}.txt")


#-------------------------------------------------------------------------------
# code search
#-------------------------------------------------------------------------------
def frequency(band, fine, found):
    if (band, fine) not in found:
        wave = transient(f"supply_search_b{band}_f{fine}", SEARCH_STOP, ["v(dco)"],
                         band=band, fine=fine, tstep=1)
        late = wave["time"] >= SEARCH_FROM
        found[band, fine] = measure.frequency(wave["time"][late], wave["v(dco)"][late], LEVEL, least=6)
    return found[band, fine]


def search():
    """Band by successive approximation at mid code, then fine by secant steps from mid code."""
    found = {}
    band = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency(band + bit, 128, found) <= TARGET:
            band += bit
    if band < 31 and abs(frequency(band + 1, 128, found) - TARGET) < abs(frequency(band, 128, found) - TARGET):
        band += 1

    if frequency(band, 128, found) > TARGET:
        low, high = 0, 128
    else:
        low, high = 128, 255
    for _ in range(SECANT_STEPS):
        f_low, f_high = frequency(band, low, found), frequency(band, high, found)
        if high - low <= 1 or not f_low < TARGET < f_high:
            break
        guess = int(round(low + (TARGET - f_low) * (high - low) / (f_high - f_low)))
        guess = min(max(guess, low + 1), high - 1)
        if frequency(band, guess, found) <= TARGET:
            low = guess
        else:
            high = guess
    fine = min((code for (b, code) in found if b == band), key=lambda code: abs(found[band, code] - TARGET))
    return band, fine, found[band, fine]


#-------------------------------------------------------------------------------
# step
#-------------------------------------------------------------------------------
def cycles(wave):
    return cycle_figures(wave, LEVEL, AVERAGE)


def step(band, fine):
    save = ["v(dco)", "v(vdco)", "i(vmeter)"]
    common = dict(band=band, fine=fine, tstep=STEP_AT, tedge=EDGE, vhigh=VHIGH)
    moved = cycles(transient("supply_step", STEP_STOP, save, vlow=VLOW, **common))
    still = cycles(transient("supply_flat", STEP_STOP, save, vlow=VHIGH, **common))

    return step_figures(moved, still, STEP_AT, EDGE, AVERAGE)


#-------------------------------------------------------------------------------
# noise
#-------------------------------------------------------------------------------
def noise():
    control = f"""
.option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "supply bias_a = $&i(vsupb) ldo_a = $&i(vsupl) iref_a = $&i(vmeter)"
noise v(vref) vsupl dec 20 1k 100meg
setplot noise1
wrdata supply_noise_vref.txt onoise_spectrum
noise v(vdco) vsupl dec 20 1k 100meg
setplot noise3
wrdata supply_noise_vdco.txt onoise_spectrum
noise v(isense) vsupl dec 20 1k 100meg
setplot noise5
wrdata supply_noise_iref.txt onoise_spectrum
.endc
"""
    text, _ = ngspice.run(deck(NOISE_DECK, iload=LOAD) + control, "supply_noise")
    op = {key: float(value) for key, value in re.findall(r"(\w+_a) = (\S+)", text)}
    if set(op) != {"bias_a", "ldo_a", "iref_a"}:
        raise ngspice.SimError("the noise run printed no operating point")

    def spot(kind):
        wave = ngspice.vectors(ngspice.folder() / f"supply_noise_{kind}.txt")
        return float(np.exp(np.interp(np.log(SPOT), np.log(wave["frequency"]), np.log(wave["onoise_spectrum"]))))

    spots = spot("vref"), spot("vdco"), spot("iref")
    if len(set(spots)) < 3:
        raise ngspice.SimError("two noise spectra are the same: a plot was not selected")
    return (op, *spots)


def main():
    ngspice.corner()
    band, fine, _ = search()
    result = step(band, fine)
    op, vref_noise, vdco_noise, iref_noise = noise()

    ngspice.emit("band_code", band)
    ngspice.emit("fine_code", fine)
    ngspice.emit("dco_mhz", result["f0"] / 1e6)
    ngspice.emit("dco_shift_pct", 100 * result["shift"])
    ngspice.emit("vdco_v", result["v0"])
    ngspice.emit("vdco_shift_mv", 1e3 * result["vdco"])
    ngspice.emit("iref_shift_pct", 100 * result["iref"])
    ngspice.emit("iref_edge_pct", 100 * result["iref_edge"])
    ngspice.emit("vref_noise_nv_rthz", 1e9 * vref_noise)
    ngspice.emit("vdco_noise_nv_rthz", 1e9 * vdco_noise)
    ngspice.emit("iref_noise_rel_rthz", iref_noise / abs(op["iref_a"]))
    ngspice.emit("bias_supply_ua", -1e6 * op["bias_a"])
    ngspice.emit("ldo_quiescent_ua", -1e6 * op["ldo_a"] - 1e6 * LOAD)


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# make_cases.py  Writes the logic bench's corner parameter sets
#-------------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from loopmodel.measured import model_parameters  # noqa: E402
from loopmodel.parameters import Parameters  # noqa: E402
from model_typical import typical  # noqa: E402

CORNERS = ("tt", "ss", "ff")

#-------------------------------------------------------------------------------
# corner spreads on the example set
#-------------------------------------------------------------------------------
# The band table is scaled so that its ends meet the worst covers of the
# results table (dco bench, schematic): band 0 at fine 0 runs at 405.3 MHz at
# ff and band 31 at fine 255 at 758.4 MHz at ss. The loop gain g spans about
# 3:1 over the corners (architecture, section 3), split evenly between the TDC
# stage delay and the fine DAC's span and Kdco.
COVER_LOW_FF_HZ  = 405.3e6
COVER_HIGH_SS_HZ = 758.4e6
GAIN_SPREAD      = 3.0 ** 0.25

SOURCE_EXAMPLE = ("the loop model's example set (tests/model_typical.py), ss and ff scaled by the corner "
                  "spreads of the results table's band covers and the architecture's 3:1 loop gain range")


def example_corner(corner):
    values = typical()
    low, high = np.array(values["band_low_hz"]), np.array(values["band_high_hz"])
    kdco = np.array(values["kdco_hz"])
    thresholds = np.array(values["tdc_thresholds_s"])
    middle, half = (low + high) / 2, (high - low) / 2
    if corner == "tt":
        band_scale, gain_scale, tau_scale = 1.0, 1.0, 1.0
    elif corner == "ss":
        gain_scale, tau_scale = 1 / GAIN_SPREAD, GAIN_SPREAD
        band_scale = COVER_HIGH_SS_HZ / (middle[-1] + gain_scale * half[-1])
    else:
        gain_scale, tau_scale = GAIN_SPREAD, 1 / GAIN_SPREAD
        band_scale = COVER_LOW_FF_HZ / (middle[0] - gain_scale * half[0])

    # bands about their mid code, fine span and Kdco together
    middle = middle * band_scale
    span = 2 * half * band_scale * gain_scale
    thresholds = thresholds * tau_scale
    lock_lead = float(0.5 * (thresholds[5] + thresholds[6]))
    values.update(corner=corner,
                  band_low_hz=(middle - span / 2).tolist(),
                  band_high_hz=(middle + span / 2).tolist(),
                  kdco_hz=(kdco * band_scale * gain_scale).tolist(),
                  tdc_thresholds_s=thresholds.tolist(),
                  lock_lead_s=lock_lead,
                  sign_flip_s=lock_lead + 0.5e-12)
    return values


def recorded_corner(path, corner):
    values = json.loads(Path(path).read_text())
    if values.get("corner") != corner:
        raise SystemExit(f"{path} holds corner {values.get('corner')!r}, not {corner}")
    return model_parameters(values)


#-------------------------------------------------------------------------------
# band table of the drawn cell
#-------------------------------------------------------------------------------
def drawn_bands(path, values):
    """values with every band's ends from a dco_bands.csv of the dco bench.

    The dco bench reads each band settled at fine codes 0 and 255 on the
    extracted dco_core; Kdco of each band keeps its ratio to the band's mean
    fine step, so the fine curve keeps the model bench's bow.
    """
    lines = [line.strip() for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    if not lines or lines[0] != "band,fine,mhz,vn_v":
        raise SystemExit(f"{path} is not a dco_bands.csv of benches/dco.py")
    ends = {}
    for line in lines[1:]:
        row = line.split(",")
        if len(row) != 4:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        if int(row[1]) in (0, 255):
            ends[int(row[0]), int(row[1])] = float(row[2]) * 1e6
    if sorted(ends) != [(band, fine) for band in range(32) for fine in (0, 255)]:
        raise SystemExit(f"{path} does not hold every band at fine codes 0 and 255")
    low = np.array([ends[band, 0] for band in range(32)])
    high = np.array([ends[band, 255] for band in range(32)])
    ratio = np.array(values["kdco_hz"]) / (np.array(values["band_high_hz"]) - np.array(values["band_low_hz"]))
    values = dict(values, band_low_hz=low.tolist(), band_high_hz=high.tolist(),
                  kdco_hz=(ratio * (high - low)).tolist())
    Parameters.from_dict(values)
    return values


#-------------------------------------------------------------------------------
# DCO drift over temperature
#-------------------------------------------------------------------------------
def drift_corner(path):
    """Own temperature and the rising temperature list of one drift.csv, own temperature first in the file."""
    lines = Path(path).read_text().split()
    if not lines or lines[0] != "temp_c,mhz,change_pct":
        raise SystemExit(f"{path} is not a drift.csv of benches/drift.py")
    rows = [tuple(float(value) for value in line.split(",")) for line in lines[1:]]
    if len(rows) < 2 or rows[0][2] != 0:
        raise SystemExit(f"{path} holds no reading at its own temperature and another")
    rows = sorted(rows)
    return {"own_c": float(Path(path).read_text().split()[1].split(",")[0]),
            "temp_c": [row[0] for row in rows], "mhz": [row[1] for row in rows],
            "change_pct": [row[2] for row in rows]}


def band_runs(paths, own):
    """Bands, and each band's change from own (C) at each other temperature, from drift_bands.csv files."""
    runs = {}
    for path in paths:
        lines = Path(path).read_text().split()
        if not lines or lines[0] != "band,fine,temp_c,mhz":
            raise SystemExit(f"{path} is not a drift_bands.csv of benches/drift.py")
        rows = [line.split(",") for line in lines[1:]]
        temps = {float(row[2]) for row in rows}
        if len(temps) != 1 or any(len(row) != 4 for row in rows):
            raise SystemExit(f"{path} holds no single temperature")
        runs[temps.pop()] = {int(row[0]): float(row[3]) for row in rows}
    if own not in runs or len(runs) < 2:
        raise SystemExit(f"band runs at {sorted(runs)} C hold none at the own {own:g} C and another")
    bands = sorted(runs[own])
    if any(sorted(run) != bands for run in runs.values()):
        raise SystemExit("band runs cover different bands")
    others = sorted(temp for temp in runs if temp != own)
    return {"band": bands, "temp_c": others,
            "change_pct": [[round(100 * (runs[temp][band] / runs[own][band] - 1), 3) for band in bands]
                           for temp in others]}


def write_drift(drifts, source, folder):
    text = {"generated": f"generated by tb/cocotb/make_cases.py from {source}", "corners": drifts}
    path = Path(folder) / "logic_drift.json"
    path.write_text(json.dumps(text, indent=1) + "\n")
    return path


#-------------------------------------------------------------------------------
# files
#-------------------------------------------------------------------------------
def write(corner, values, source, folder):
    Parameters.from_dict(values)
    text = {"generated": f"generated by tb/cocotb/make_cases.py from {source}", "parameters": values}
    path = Path(folder) / f"logic_{corner}.json"
    path.write_text(json.dumps(text, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="corner parameter sets of the logic bench")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", metavar="JSON",
                            help=f"model_parameters.json of a recorded model bench run at {corner}")
        parser.add_argument(f"--drift-{corner}", metavar="CSV", help=f"drift.csv of a drift run at {corner}")
        parser.add_argument(f"--bands-{corner}", metavar="CSV", nargs="+",
                            help=f"drift_bands.csv of band runs at {corner}, one at its own temperature")
    for corner in CORNERS:
        parser.add_argument(f"--dco-{corner}", metavar="CSV",
                            help=f"dco_bands.csv of a dco bench run at {corner}, dco_core extracted")
    parser.add_argument("--dco-run", default="", help="the runs that wrote the dco_bands.csv files")
    parser.add_argument("--drift-run", default="", help="the runs that wrote the drift files")
    parser.add_argument("--bands-run", default="", help="the runs that wrote the band files")
    parser.add_argument("--folder", default=str(ROOT / "tests/cases"))
    args = parser.parse_args(argv)
    drifts = {corner: getattr(args, f"drift_{corner}") for corner in CORNERS}
    sweeps = {corner: getattr(args, f"bands_{corner}") for corner in CORNERS}
    if any(sweeps.values()):
        # The band runs join the held-code drift already in logic_drift.json;
        # a corner without runs keeps its bands, and --bands-run names them all.
        if not args.bands_run:
            raise SystemExit("give --bands-run, naming the runs of every corner's bands")
        path = Path(args.folder) / "logic_drift.json"
        text = json.loads(path.read_text())
        source = str(text["generated"]).removeprefix("generated by tb/cocotb/make_cases.py from ").split("; bands from ")[0]
        for corner, paths in sweeps.items():
            if paths:
                text["corners"][corner]["bands"] = band_runs(paths, text["corners"][corner]["own_c"])
            elif "bands" not in text["corners"][corner]:
                raise SystemExit(f"logic_drift.json holds no band runs at {corner}")
        print(write_drift(text["corners"], f"{source}; bands from the drift_bands.csv of {args.bands_run}",
                          args.folder))
        return
    if any(drifts.values()):
        if not all(drifts.values()) or not args.drift_run:
            raise SystemExit("give a drift.csv for every corner and --drift-run")
        print(write_drift({corner: drift_corner(path) for corner, path in drifts.items()},
                          f"the drift.csv of {args.drift_run}", args.folder))
        return
    tables = {corner: getattr(args, f"dco_{corner}") for corner in CORNERS}
    if any(tables.values()) and not args.dco_run:
        raise SystemExit("give --dco-run with the dco_bands.csv files")
    for corner in CORNERS:
        recorded = getattr(args, corner)
        if recorded:
            values, source = recorded_corner(recorded, corner), f"the model bench's {recorded}"
        else:
            values, source = example_corner(corner), SOURCE_EXAMPLE
        if tables[corner]:
            values = drawn_bands(tables[corner], values)
            source += f", with the band table of the dco_bands.csv of {args.dco_run}"
        print(write(corner, values, source, args.folder))


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# gmid.py  gm/ID tables of the kit's core MOSFETs
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.ngspice import SimError
from sizing import Spice, fet, header, isolated, summarize, write_csv

DEVICES  = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS  = (0.15, 0.3, 0.5, 1.0)
WIDTH    = 5.0
VDS      = (0.2, 0.45, 0.9)
VGS_STEP = 0.01
VGS_TOP  = 1.8
PROCESS  = ("tt", "ss", "ff")
TEMP     = 27
TARGETS  = (5, 10, 15, 20)
COLUMNS  = ("vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft", "vth")


def instance(device, length):
    return f"x{device}_{round(length * 1000)}"


def parameter(device, length, name):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{name}]"


def deck(process):
    lines = [header(f"gm/ID sweep at {process}", process, TEMP),
             "",
             "* gate and drain drive",
             "vg   g  0 0",
             "vd   d  0 0",
             "* The PMOS terminals mirror the NMOS ones, so one sweep serves all devices.",
             "egp  gp 0 g 0 -1",
             "edp  dp 0 d 0 -1",
             ""]
    for device in DEVICES:
        lines.append(f"* {device}")
        gate, drain = ("gp", "dp") if device.startswith("p") else ("g", "d")
        for length in LENGTHS:
            lines.append(fet(instance(device, length), device, drain, gate, "0", "0", WIDTH, length))
    lines += ["", ".save g"]
    for device in DEVICES:
        for length in LENGTHS:
            for name in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth"):
                lines.append(f".save {parameter(device, length, name)}")
    return "\n".join(lines)


#-------------------------------------------------------------------------------
# sweep
#-------------------------------------------------------------------------------
def sweep(process):
    """Table rows per device and length, VGS swept at each VDS."""
    spice = Spice()
    spice.load(deck(process), f"gmid_{process}")
    tables = {(device, length): [] for device in DEVICES for length in LENGTHS}
    for vds in VDS:
        spice.command(f"alter vd dc={vds}")
        spice.command(f"dc vg 0 {VGS_TOP} {VGS_STEP}")
        vgs = spice.vector("g")
        for device in DEVICES:
            for length in LENGTHS:
                value = {name: spice.vector(parameter(device, length, name))
                         for name in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "vth")}
                current = np.abs(value["id"])
                # overlap capacitance is kept apart from cgg in BSIM4, so it is added back for fT
                gate_cap = value["cgg"] + value["cgso"] + value["cgdo"]
                if np.any(current <= 0) or np.any(gate_cap <= 0):
                    raise SimError(f"{device} L {length}: zero current or gate capacitance at {process}")
                columns = (vgs, np.full_like(vgs, vds), current / WIDTH * 1e6, value["gm"] / current,
                           value["gm"] / value["gds"], value["gm"] / (2 * np.pi * gate_cap) / 1e9,
                           np.abs(value["vth"]))
                tables[device, length] += list(zip(*columns))
    spice.close()
    return {key: np.array(rows) for key, rows in tables.items()}


def at_gm_id(table, vds, target):
    """Row at a given gm/ID, or None when gm/ID never reaches it.

    The search walks down from the highest VGS and stops at the first peak of
    gm/ID, because the short PMOS shows a second rise deep in weak inversion
    that no bias point should be read from.
    """
    rows = table[np.isclose(table[:, 1], vds)]
    gm_id = rows[:, 3]
    for index in range(len(rows) - 1, 0, -1):
        if gm_id[index - 1] < gm_id[index]:
            return None
        if gm_id[index] < target <= gm_id[index - 1]:
            share = (target - gm_id[index]) / (gm_id[index - 1] - gm_id[index])
            return rows[index] + share * (rows[index - 1] - rows[index])
    return None


#-------------------------------------------------------------------------------
# tables and summary
#-------------------------------------------------------------------------------
def main():
    results = {process: isolated(sweep, process) for process in PROCESS}

    for process, tables in results.items():
        for (device, length), table in tables.items():
            write_csv(f"gmid_{device}_l{length:.2f}_{process}.csv", COLUMNS, table)

    lines = [f"# gm/ID at W {WIDTH:g} um, {TEMP} C, |VDS| {VDS[-1]} V, tt unless named "
             "(id uA/um, fT GHz from cgg plus overlap)"]
    for device in DEVICES:
        for length in LENGTHS:
            for target in TARGETS:
                row = at_gm_id(results["tt"][device, length], VDS[-1], target)
                if row is None:
                    lines.append(f"{device:<14} L{length:.2f} gm/ID {target:>2}: not reached above the gm/ID peak")
                    continue
                lines.append(f"{device:<14} L{length:.2f} gm/ID {target:>2}: {row[2]:7.3g} uA/um, "
                             f"gm/gds {row[4]:5.3g}, fT {row[5]:5.3g} GHz, |VGS| {row[0]:.3f} V")
            threshold = {process: at_gm_id(results[process][device, length], VDS[-1], 10)
                         for process in PROCESS}
            if any(row is None for row in threshold.values()):
                raise SimError(f"{device} L {length}: gm/ID 10 not reached at every corner")
            lines.append(f"{device:<14} L{length:.2f} |vth| at gm/ID 10: " +
                         ", ".join(f"{process} {row[6]:.3f} V" for process, row in threshold.items()))
    summarize("gmid", lines)
    print("\n".join(lines))


if __name__ == "__main__":
    main()

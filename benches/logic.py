#-------------------------------------------------------------------------------
# logic.py  Reset test in Icarus and closed-loop bench in Verilator
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

from clockgen import logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/pll_ctrl.sv", ROOT / "tb/logic/reset_tb.sv"]
CLOSED_LOOP = ROOT / "tb/cocotb/run.py"


def main():
    try:
        output = logic.simulate(SOURCES, ngspice.folder(), "reset")
        unknown = logic.figure(output, "reset_unknown")
        output = logic.closed_loop(CLOSED_LOOP, ngspice.folder(), minutes=15)
        failures = logic.figure(output, "failures")
        drift_failures = logic.figure(output, "drift_failures")
    except logic.LogicError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("pass  ", "FAIL  ", "failing cases:", "failing drift cases:")):
            print(line)
    ngspice.emit("reset_unknown", unknown)
    ngspice.emit("failures", failures)
    ngspice.emit("drift_failures", drift_failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

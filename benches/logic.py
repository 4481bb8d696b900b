#-------------------------------------------------------------------------------
# logic.py  Reset test of pll_ctrl in Icarus
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

from clockgen import logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/pll_ctrl.sv", ROOT / "tb/logic/reset_tb.sv"]


def main():
    try:
        output = logic.simulate(SOURCES, ngspice.folder(), "reset")
        unknown = logic.figure(output, "reset_unknown")
    except logic.LogicError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    ngspice.emit("reset_unknown", unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())

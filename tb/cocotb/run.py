#-------------------------------------------------------------------------------
# run.py  Builds pll_ctrl in Verilator and runs the closed-loop bench
#-------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop bench of pll_ctrl")
    parser.add_argument("folder", help="build and run folder")
    parser.add_argument("--rtl", default=str(ROOT / "rtl/pll_ctrl.sv"))
    parser.add_argument("--scenarios", default="", help="comma-separated scenario names, all by default")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    sys.path[:0] = [str(ROOT), str(HERE)]
    runner = get_runner("verilator")
    runner.build(verilog_sources=[Path(args.rtl)], hdl_toplevel="pll_ctrl", build_dir=folder / "verilator",
                 timescale=("1ns", "1ps"), always=True)
    environment = {"LOGIC_CASES": str(ROOT / "tests/cases"), "LOGIC_SCENARIOS": args.scenarios}
    results = runner.test(test_module="pll_ctrl_bench", hdl_toplevel="pll_ctrl", build_dir=folder / "verilator",
                          test_dir=folder, extra_env=environment, seed=1)
    tests, failed = get_results(results)
    return 0 if tests == 1 and failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

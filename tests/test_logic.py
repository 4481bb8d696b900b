#-------------------------------------------------------------------------------
# test_logic.py  Loop latency of pll_ctrl in Icarus
#-------------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, bench):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/pll_ctrl.sv"), str(ROOT / bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return done.stdout


def test_fine_answers_tdc_step_one_cycle_later(tmp_path):
    out = run_bench(tmp_path, "tb/logic/tdc_latency_tb.sv")
    assert "PASS latency 1 cycle" in out, out

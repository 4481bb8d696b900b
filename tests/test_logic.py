#-------------------------------------------------------------------------------
# test_logic.py  pll_ctrl in Icarus and the logic bench's reader
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from clockgen import logic
from clockgen.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/pll_ctrl.sv"
FIRST = ROOT / "tests/cases/pll_ctrl_first.sv"


def run_bench(tmp_path, bench, *sources, plusargs=()):
    return logic.simulate([RTL, *sources, ROOT / bench], tmp_path, Path(bench).stem, plusargs)


#-------------------------------------------------------------------------------
# loop latency
#-------------------------------------------------------------------------------
def test_fine_answers_tdc_step_one_cycle_later(tmp_path):
    out = run_bench(tmp_path, "tb/logic/tdc_latency_tb.sv")
    assert "PASS latency 1 cycle" in out, out


#-------------------------------------------------------------------------------
# direct mode against the first pll_ctrl
#-------------------------------------------------------------------------------
def test_direct_mode_matches_first_pll_ctrl(tmp_path):
    out = run_bench(tmp_path, "tb/logic/direct_mode_tb.sv", FIRST)
    assert logic.figure(out, "saturated_cycles") == 0, out
    assert logic.figure(out, "compared") >= 4000, out
    assert logic.figure(out, "fine_changes") >= 2000, out
    assert logic.figure(out, "mismatches") == 0, out


def test_direct_mode_differs_only_by_saturated_weighting(tmp_path):
    # Saturated readings in the stimulus must part the two, which shows that
    # the comparison sees fine at all.
    out = run_bench(tmp_path, "tb/logic/direct_mode_tb.sv", FIRST, plusargs=["saturated"])
    assert logic.figure(out, "saturated_cycles") > 100, out
    assert logic.figure(out, "mismatches") > 0, out


def test_direct_mode_check_catches_a_changed_filter(tmp_path):
    planted = tmp_path / "pll_ctrl.sv"
    text = RTL.read_text()
    assert "else                integral_step = product >>> 5;" in text
    planted.write_text(text.replace("else                integral_step = product >>> 5;",
                                    "else                integral_step = product >>> 4;"))
    out = logic.simulate([planted, FIRST, ROOT / "tb/logic/direct_mode_tb.sv"], tmp_path, "planted")
    assert logic.figure(out, "mismatches") > 0, out


#-------------------------------------------------------------------------------
# reset
#-------------------------------------------------------------------------------
def test_reset_leaves_no_output_unknown(tmp_path):
    out = run_bench(tmp_path, "tb/logic/reset_tb.sv")
    assert logic.figure(out, "reset_unknown") == 0, out


def test_reset_check_catches_a_flop_without_reset(tmp_path):
    planted = tmp_path / "pll_ctrl.sv"
    text = RTL.read_text()
    line = "      vtrim_code         <= 4'b1000;\n"
    assert text.count(line) == 1
    planted.write_text(text.replace(line, ""))
    out = logic.simulate([planted, ROOT / "tb/logic/reset_tb.sv"], tmp_path, "planted")
    # four vtrim outputs and the four bits that VTRIM reads
    assert logic.figure(out, "reset_unknown") == 8, out


#-------------------------------------------------------------------------------
# calibration on a crude loop
#-------------------------------------------------------------------------------
def test_calibration_wait_search_trim_lock_and_hop(tmp_path):
    out = run_bench(tmp_path, "tb/logic/calibration_tb.sv")
    assert "wait_cycles = 4096" in out, out
    for n in (12, 13, 14, 15):
        assert f"N = {n}: searches 1, pull-ins 1, trims 1, lock steps 1" in out, out
    assert "hop: S at edge 0, band at edge 1" in out, out
    assert logic.figure(out, "failures") == 0, out


def stored_entries(out):
    return [line for line in out.splitlines() if line.startswith("TABLE") and "band" in line]


def test_freq_writes_during_calibration_leave_the_tables(tmp_path):
    # writes at random through every step, some one or two cycles apart
    calm = run_bench(tmp_path / "calm", "tb/logic/calibration_tb.sv")
    storm = run_bench(tmp_path / "storm", "tb/logic/calibration_tb.sv", plusargs=["freq_storm"])
    assert logic.figure(storm, "storm_writes") >= 50, storm
    assert logic.figure(storm, "failures") == 0, storm
    assert len(stored_entries(calm)) == 4
    assert stored_entries(storm) == stored_entries(calm), storm


def test_hop_to_stale_entry_searches_first(tmp_path):
    out = run_bench(tmp_path, "tb/logic/calibration_tb.sv", plusargs=["stale"])
    assert "stale: TABLE" in out, out
    assert logic.figure(out, "failures") == 0, out


@pytest.mark.parametrize("scale", [0.57735, 1.73205])
def test_trim_follows_fine_gain(tmp_path, scale):
    # g / sqrt(3) and g sqrt(3): the trim sum stays within 15 % of 6144 g
    out = run_bench(tmp_path, "tb/logic/calibration_tb.sv", plusargs=[f"fine_scale={scale}"])
    assert logic.figure(out, "failures") == 0, out


def test_pull_in_time_limit_fails_calibration(tmp_path):
    out = run_bench(tmp_path, "tb/logic/calibration_tb.sv", plusargs=["timeout"])
    assert logic.figure(out, "failures") == 0, out


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------
def test_figure_reads_its_count():
    assert logic.figure("compared = 12\nreset_unknown = 3\n", "reset_unknown") == 3
    assert logic.figure("reset_unknown = 0", "reset_unknown") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown =\n", "reset_unknown = x\n", "reset_unknown = -1\n",
                                  "reset_unknown = 1.5\n", "reset_unknown = 0\nreset_unknown = 0\n",
                                  "unknown = 0\n", "reset_unknown = 0 bits\n"])
def test_figure_refuses_garbled_output(text):
    with pytest.raises(LogicError):
        logic.figure(text, "reset_unknown")


def test_simulate_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"reset_unknown = 0\") end\n")
    with pytest.raises(LogicError):
        logic.simulate([broken], tmp_path, "broken")


def test_simulate_fails_when_the_tool_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError):
        logic.simulate([RTL], tmp_path, "missing")


#-------------------------------------------------------------------------------
# closed-loop bench runner
#-------------------------------------------------------------------------------
def test_closed_loop_fails_when_the_script_fails(tmp_path):
    script = tmp_path / "broken.py"
    script.write_text("import sys\nprint('failures = 0')\nsys.exit(1)\n")
    with pytest.raises(LogicError):
        logic.closed_loop(script, tmp_path)


def test_closed_loop_returns_the_script_output(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("print('failures = 3')\n")
    assert logic.figure(logic.closed_loop(script, tmp_path), "failures") == 3


#-------------------------------------------------------------------------------
# hop offset
#-------------------------------------------------------------------------------
def test_hop_coefficients_count_the_reload_lead_and_the_code_delay():
    from loopmodel import control

    lead = (control.RELOAD_LEAD + control.CODE_DELAY) / 10
    # the code delay is the one measured at ff, 0.70 ns over tau = 19.46 ps
    assert control.HOP_LEAD / 10 == pytest.approx(25.4 + 0.70e-9 / 19.46e-12, abs=0.05)
    assert control.HOP_COEFFICIENT == tuple(round(2 ** 16 * lead / (0.19 * 1024 * n)) for n in range(12, 16))
    assert control.hop_step_offset(0, 3, 696) == round(lead * 3 / 15 * 696 / (0.19 * 1024))
    assert control.hop_step_offset(3, 0, 696) == round(-lead * 3 / 12 * 696 / (0.19 * 1024))


#-------------------------------------------------------------------------------
# hop build for the transistor loop
#-------------------------------------------------------------------------------
def test_hop_build_loads_the_entries_and_hops(tmp_path):
    out = logic.simulate([RTL, ROOT / "tb/cosim/pll_ctrl_cosim.v", ROOT / "tb/cosim/pll_ctrl_hop_cosim.v",
                          ROOT / "tb/logic/hop_load_tb.sv"],
                         tmp_path, "hop_load_tb")
    assert logic.figure(out, "failures") == 0, out
    assert logic.figure(out, "hop_offset") == 44, out

#-------------------------------------------------------------------------------
# test_ngspice.py  Tests of the ngspice runner and readers
#-------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from clockgen import measure, ngspice
from clockgen.ngspice import SimError

CASES = Path(__file__).parent / "cases"


#-------------------------------------------------------------------------------
# wrdata files
#-------------------------------------------------------------------------------
def test_vectors_of_divider_file():
    columns = ngspice.vectors(CASES / "wrdata_divider.txt")
    assert list(columns) == ["time", "v(out)", "i(vdd)"]
    np.testing.assert_array_equal(columns["time"], [0.0, 0.25e-9, 0.5e-9, 0.75e-9])
    np.testing.assert_array_equal(columns["v(out)"], [0.0, 0.45, 0.9, 0.9])

    # the supply current is negative in ngspice, 1.2 mA on average
    power = measure.average_power(columns["time"], -columns["i(vdd)"], 1.8)
    assert power == pytest.approx(2.16e-3, rel=1e-12)


def test_vectors_names_are_lower_case(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" TIME  V(OUT)\n 0 0\n 1e-9 1.8\n")
    assert list(ngspice.vectors(path)) == ["time", "v(out)"]


@pytest.mark.parametrize("name", ["wrdata_missing_column.txt", "wrdata_unnamed_column.txt",
                                  "wrdata_non_numeric.txt", "wrdata_nan.txt",
                                  "wrdata_one_row.txt", "wrdata_absent.txt"])
def test_vectors_garbled_file_fails(name):
    with pytest.raises(SimError):
        ngspice.vectors(CASES / name)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_vectors_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SimError):
        ngspice.vectors(path)


#-------------------------------------------------------------------------------
# figures and corner
#-------------------------------------------------------------------------------
def test_emit_prints_name_and_value(capsys):
    ngspice.emit("dnl_max_lsb", 0.8)
    ngspice.emit("jitter_ps", np.float64(-1.25e-12))
    ngspice.emit("highest_mhz", 543.21087)
    assert capsys.readouterr().out == "dnl_max_lsb = 0.8\njitter_ps = -1.25e-12\nhighest_mhz = 543.211\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, np.nan])
def test_emit_refuses_non_finite(value, capsys):
    with pytest.raises(SimError):
        ngspice.emit("power_mw", value)
    assert capsys.readouterr().out == ""


def test_emit_refuses_text():
    with pytest.raises(ValueError):
        ngspice.emit("power_mw", "high")


CORNER = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71",
          "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "7"}


def test_corner_from_environment(monkeypatch):
    for key, value in CORNER.items():
        monkeypatch.setenv(key, value)
    assert ngspice.corner() == ngspice.Corner("ss", "ss", 1.71, -40.0, "7")


@pytest.mark.parametrize("unset", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_missing_variable_fails(monkeypatch, unset):
    for key, value in CORNER.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(unset)
    with pytest.raises(SimError, match=unset):
        ngspice.corner()


#-------------------------------------------------------------------------------
# run without ngspice
#-------------------------------------------------------------------------------
DIVIDER_BODY = """
vdd  vdd 0 {vdd}
xdiv vdd out 0 divider
.control
set num_threads=1
op
let half = v(out)
print half
.endc
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "corner.lib"
    header.write_text("* corner header for tests\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt divider top mid bottom\nrtop top mid 1k\nrbottom mid bottom 1k\n.ends divider\n")
    work = tmp_path / "run"
    work.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    return work


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_run_without_signoff_environment_fails(run_folder, monkeypatch, unset):
    monkeypatch.delenv(unset)
    with pytest.raises(SimError, match="not set"):
        ngspice.run(DIVIDER_BODY, "divider")
    assert not any(run_folder.iterdir())


def fake_ngspice(folder, monkeypatch, text, status):
    """Puts an ngspice on PATH that prints text and exits with status."""
    tools = folder / "tools"
    tools.mkdir()
    (tools / "reply.txt").write_text(text)
    program = tools / "ngspice"
    program.write_text(f'#!/bin/sh\ncat "$(dirname "$0")/reply.txt"\nexit {status}\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_run_returns_printed_figures(run_folder, monkeypatch):
    fake_ngspice(run_folder.parent, monkeypatch, "Circuit: divider\nhalf = 9.000000e-01\nlow = -2.5e-3\n", 0)
    log, figures = ngspice.run(DIVIDER_BODY, "divider", title="divider check")
    assert figures == {"half": 0.9, "low": -2.5e-3}
    assert "half" in (run_folder / "divider.log").read_text()

    deck = (run_folder / "divider.sp").read_text().splitlines()
    assert deck[0] == "divider check"
    assert deck[1] == f'.include "{run_folder.parent / "corner.lib"}"'
    assert deck[2] == f'.include "{run_folder.parent / "cells.sp"}"'
    assert deck[-1] == ".end"


@pytest.mark.parametrize("text, status", [
    ("half = 9.000000e-01\n", 1),
    ("Error: unknown subckt: xdiv vdd out 0 divider\nhalf = 9.000000e-01\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0),
    ("Error: no such vector v(nowhere)\n", 0),
    ("Error: measure  tdly  failed!\n", 0),
], ids=["exit status", "error line", "timestep", "vector", "measure"])
def test_run_failure_raises(run_folder, monkeypatch, text, status):
    fake_ngspice(run_folder.parent, monkeypatch, text, status)
    with pytest.raises(SimError):
        ngspice.run(DIVIDER_BODY, "divider")


# A dynamic gmin attempt that overflowed, was dropped, and was followed by
# true gmin stepping that completed (as printed at ss sample 7 of the dac bench)
DROPPED_ATTEMPT = """Note: Starting dynamic gmin stepping

Error: 3.37386e+277, 2 out of range for ^
    in line b.xldo.xrf.brbody

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
half = 9.000000e-01
"""


def test_run_passes_dropped_gmin_attempt(run_folder, monkeypatch):
    fake_ngspice(run_folder.parent, monkeypatch, DROPPED_ATTEMPT, 0)
    _, figures = ngspice.run(DIVIDER_BODY, "divider")
    assert figures == {"half": 0.9}
    assert "out of range" in (run_folder / "divider.log").read_text()


@pytest.mark.parametrize("text", [
    DROPPED_ATTEMPT.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed"),
    DROPPED_ATTEMPT.replace("Warning: Dynamic gmin stepping failed\n", ""),
    DROPPED_ATTEMPT.replace("in line b.xldo.xrf.brbody", "in line b.xldo.xrf.brbody\nError: no convergence"),
    DROPPED_ATTEMPT.replace("2 out of range for ^", "2 out of range for log"),
    DROPPED_ATTEMPT + "Error: 1e+300, 2 out of range for ^\n",
], ids=["stepping failed", "attempt not dropped", "second error", "other function", "error after"])
def test_run_other_gmin_errors_fail(run_folder, monkeypatch, text):
    fake_ngspice(run_folder.parent, monkeypatch, text, 0)
    with pytest.raises(SimError):
        ngspice.run(DIVIDER_BODY, "divider")


#-------------------------------------------------------------------------------
# run with ngspice
#-------------------------------------------------------------------------------
def test_run_divider_deck_in_ngspice(run_folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    log, figures = ngspice.run(DIVIDER_BODY, "divider")
    assert figures["half"] == pytest.approx(0.9, rel=1e-9)

    with pytest.raises(SimError):
        ngspice.run(DIVIDER_BODY.replace("divider", "no_such_cell"), "broken")


#-------------------------------------------------------------------------------
# nets inside a cell
#-------------------------------------------------------------------------------
NESTED = Path(__file__).parent / "cases" / "netlist_nested.spice"
FLAT   = Path(__file__).parent / "cases" / "netlist_flat.spice"


def test_net_stays_nested_in_the_schematic():
    assert ngspice.net("xcore.xpsc.g1", NESTED) == "xcore.xpsc.g1"


def test_net_is_flat_in_the_extracted_cell():
    assert ngspice.net("xcore.xpsc.g1", FLAT) == "xcore.xpsc_g1"
    assert ngspice.net("xdco.xbank.xbank1.b2", FLAT) == "xdco.xbank_xbank1_b2"


def test_net_at_the_cell_s_own_level_is_kept():
    assert ngspice.net("xdco.vn", FLAT) == "xdco.vn"


def test_net_needs_the_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ngspice.SimError):
        ngspice.net("xcore.xpsc.g1")


def test_prescaler_nested_reads_the_netlist(monkeypatch):
    from benches import prescaler
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NESTED))
    assert prescaler.nested() and prescaler.node("g1") == "xcore.xpsc.g1"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FLAT))
    assert not prescaler.nested() and prescaler.node("g1") == "xcore.xpsc_g1"

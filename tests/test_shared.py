#-------------------------------------------------------------------------------
# test_shared.py  Block figures shared by the benches of one signoff run
#-------------------------------------------------------------------------------
import threading
import time

import pytest

from clockgen import shared
from clockgen.ngspice import Corner

TT = Corner("tt", "tt", 1.8, 27, "")
CELLS = ("tdc",)
NETLIST = """* cells
.subckt tdc_stage vdd vss in out wn=4.0 wp=12.0
xa in out vdd vss tdc_inv
.ends tdc_stage
.subckt tdc_inv in out vdd vss
m1 out in vss vss nfet w=1
.ends tdc_inv
.subckt tdc vdd vss ref div
+ q0 lead
x1 vdd vss ref q0 tdc_stage wn=2
.ends tdc
.subckt counters vdd vss clk
.ends counters
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    def enter(bench):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        netlist = folder / "cells.spice"
        netlist.write_text(NETLIST)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return enter


def test_two_benches_side_by_side_simulate_once(run_folder):
    calls = []

    def slow():
        calls.append(1)
        time.sleep(0.2)
        return {"tau": 24.7e-12}

    run_folder("loop")
    found = []
    threads = [threading.Thread(target=lambda: found.append(shared.once(TT, "tdc", CELLS, slow))) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    run_folder("settle")
    found.append(shared.once(TT, "tdc", CELLS, slow))
    assert len(calls) == 1
    assert found == [{"tau": 24.7e-12}] * 4


def test_another_corner_or_key_simulates_again(run_folder):
    run_folder("loop")
    assert shared.once(TT, "tdc", CELLS, lambda: 1) == 1
    assert shared.once(TT, "reload", CELLS, lambda: 2) == 2
    assert shared.once(Corner("ss", "ss", 1.71, 125, ""), "tdc", CELLS, lambda: 3) == 3
    assert shared.once(Corner("tt", "tt", 1.8, 27, "4"), "tdc", CELLS, lambda: 4) == 4
    assert shared.once(TT, "tdc", CELLS, lambda: 5) == 1


def test_a_failed_simulation_leaves_nothing_to_read(run_folder):
    run_folder("loop")

    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared.once(TT, "tdc", CELLS, broken)
    assert shared.once(TT, "tdc", CELLS, lambda: 7) == 7


def test_changed_sources_are_not_served_old_figures(run_folder, monkeypatch):
    run_folder("loop")
    assert shared.once(TT, "tdc", CELLS, lambda: 1) == 1
    monkeypatch.setattr(shared, "digest", lambda: "changed")
    assert shared.once(TT, "tdc", CELLS, lambda: 2) == 2


def test_outside_signoff_every_call_simulates(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    calls = []
    for _ in range(2):
        shared.once(TT, "tdc", CELLS, lambda: calls.append(1))
    assert len(calls) == 2


def test_a_changed_cell_beneath_is_not_served_old_figures(run_folder, tmp_path, monkeypatch):
    run_folder("loop")
    assert shared.once(TT, "tdc", CELLS, lambda: 1) == 1
    run_folder("settle")
    assert shared.once(TT, "tdc", CELLS, lambda: 2) == 1
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(NETLIST.replace("w=1", "w=1.1"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    assert shared.once(TT, "tdc", CELLS, lambda: 3) == 3


def test_another_cell_outside_the_figures_shares_them(run_folder, tmp_path, monkeypatch):
    run_folder("loop")
    assert shared.once(TT, "tdc", CELLS, lambda: 1) == 1
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.replace(".subckt counters vdd vss clk", ".subckt counters vdd vss clk rst_n"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(other))
    assert shared.once(TT, "tdc", CELLS, lambda: 2) == 1


def test_cells_beneath_are_followed_through_continuations():
    text = shared.cells_text(NETLIST, ["tdc"])
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == [
        "tdc", "tdc_inv", "tdc_stage"]


@pytest.mark.parametrize("cells", [("postdiv",), ("tdc", "ldo")])
def test_a_cell_missing_from_the_netlist_fails(run_folder, cells):
    run_folder("loop")
    with pytest.raises(shared.ngspice.SimError):
        shared.once(TT, "tdc", cells, lambda: 1)

#-------------------------------------------------------------------------------
# test_shared.py  Block figures shared by the benches of one signoff run
#-------------------------------------------------------------------------------
import threading
import time

import pytest

from clockgen import shared
from clockgen.ngspice import Corner

TT = Corner("tt", "tt", 1.8, 27, "")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    def enter(bench):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return enter


def test_two_benches_side_by_side_simulate_once(run_folder):
    calls = []

    def slow():
        calls.append(1)
        time.sleep(0.2)
        return {"tau": 24.7e-12}

    run_folder("loop")
    found = []
    threads = [threading.Thread(target=lambda: found.append(shared.once(TT, "tdc", slow))) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    run_folder("settle")
    found.append(shared.once(TT, "tdc", slow))
    assert len(calls) == 1
    assert found == [{"tau": 24.7e-12}] * 4


def test_another_corner_or_key_simulates_again(run_folder):
    run_folder("loop")
    assert shared.once(TT, "tdc", lambda: 1) == 1
    assert shared.once(TT, "reload", lambda: 2) == 2
    assert shared.once(Corner("ss", "ss", 1.71, 125, ""), "tdc", lambda: 3) == 3
    assert shared.once(Corner("tt", "tt", 1.8, 27, "4"), "tdc", lambda: 4) == 4
    assert shared.once(TT, "tdc", lambda: 5) == 1


def test_a_failed_simulation_leaves_nothing_to_read(run_folder):
    run_folder("loop")

    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared.once(TT, "tdc", broken)
    assert shared.once(TT, "tdc", lambda: 7) == 7


def test_changed_sources_are_not_served_old_figures(run_folder, monkeypatch):
    run_folder("loop")
    assert shared.once(TT, "tdc", lambda: 1) == 1
    monkeypatch.setattr(shared, "digest", lambda: "changed")
    assert shared.once(TT, "tdc", lambda: 2) == 2


def test_outside_signoff_every_call_simulates(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    calls = []
    for _ in range(2):
        shared.once(TT, "tdc", lambda: calls.append(1))
    assert len(calls) == 2

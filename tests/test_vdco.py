#-------------------------------------------------------------------------------
# test_vdco.py  Known answers of the vdco bench's settling figure
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import vdco
from clockgen import ngspice
from clockgen.measure import MeasureError
from clockgen.ngspice import Corner


def test_change_over_the_last_run_falling():
    assert vdco.change_mv([1.5272, 1.5107, 1.5064]) == pytest.approx(-4.3, abs=1e-9)


def test_change_over_the_last_run_rising():
    assert vdco.change_mv([1.4900, 1.4951, 1.4958]) == pytest.approx(0.7, abs=1e-9)


def test_change_reads_the_last_two_in_run_order():
    readings = [1.5608, 1.5292, 1.5157]
    assert vdco.change_mv(readings) == pytest.approx(-13.5, abs=1e-9)
    assert vdco.change_mv(readings[::-1]) == pytest.approx(31.6, abs=1e-9)


def test_change_of_two_equal_readings_is_zero():
    assert vdco.change_mv([1.5, 1.5]) == 0.0


@pytest.mark.parametrize("readings", [[], [1.5], [[1.5, 1.51]], [1.5, np.nan], [np.inf, 1.5], [1.5, 0.0],
                                      [1.5, -1.5], ["1.5", "low"]])
def test_garbled_readings_fail(readings):
    with pytest.raises((MeasureError, ValueError)):
        vdco.change_mv(readings)


#-------------------------------------------------------------------------------
# chained runs
#-------------------------------------------------------------------------------
def run_main(monkeypatch, readings, rate=500e6):
    """Run vdco.main on stand-in settling runs; returns the runs taken."""
    taken = []

    def settling_runs(corner, band, fine, name, start=None, runs=None, period_steps=None):
        assert (band, fine, period_steps) == (16, 128, vdco.PERIOD_STEPS)
        for stop, level in zip(runs, readings):
            taken.append(stop)
            t = np.linspace(0, stop, 20001)
            wave = {"time": t, "v(dco)": 1.8 * (np.sin(2 * np.pi * rate * t + 0.3) > 0)}
            yield {"vdco": level}, wave

    monkeypatch.setattr(ngspice, "corner", lambda: Corner("ss", "ss", 1.71, 125.0, "4"))
    monkeypatch.setattr(vdco.dco, "settling_runs", settling_runs)
    vdco.main()
    return taken


def test_runs_stop_once_vdco_holds(monkeypatch, capsys):
    taken = run_main(monkeypatch, [1.5608, 1.5292, 1.5157, 1.5122, 1.5114, 1.5113, 1.5113])
    assert len(taken) == 6
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "vdco_v = 1.5113"
    assert lines[1].startswith("f_mhz = ")
    assert float(lines[1].split("=")[1]) == pytest.approx(500, rel=1e-3)
    assert lines[2:] == ["vdco_change_mv = -0.1", "runs = 6"]


def test_a_rising_vdco_stops_the_same_way(monkeypatch, capsys):
    taken = run_main(monkeypatch, [1.4400, 1.4700, 1.4790, 1.4792])
    assert len(taken) == 4
    assert "vdco_change_mv = 0.2" in capsys.readouterr().out


def test_vdco_that_never_holds_fails_without_a_figure(monkeypatch, capsys):
    with pytest.raises(MeasureError, match="still moved"):
        run_main(monkeypatch, 1.5 + 0.001 * np.arange(vdco.MOST_RUNS + 2))
    assert "vdco_v" not in capsys.readouterr().out


def test_a_lone_run_is_never_taken_as_settled(monkeypatch):
    assert len(run_main(monkeypatch, [1.5, 1.5, 1.5])) == 2

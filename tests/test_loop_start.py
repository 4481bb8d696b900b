#-------------------------------------------------------------------------------
# test_loop_start.py  Known answers of the loop bench's start-up helpers
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loop
from clockgen import ngspice
from clockgen.measure import MeasureError
from clockgen.ngspice import SimError

NAMES = ["time", "v(vdco)", "v(xdco.ngate)", "v(iref_dco)", "v(xdco.n1)", "i(vdd)", "v(band4)",
         "v(xdco.xmp1#dbody)", "v(xload.x1)", "v(xbias.vbp)"]


def raw_file(path, names, rows, points=None, marker=b"Binary:\n"):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"] + [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\n").encode() + marker + np.asarray(rows, "<f8").tobytes())
    return path


ROWS = [[0.0, 1.40, 0.801, 0.803, 0.7, -1e-3, 0.0, 0.1, 0.9, 1.2],
        [1e-9, 1.50, 0.802, 0.803, 1.5, -2e-3, 0.0, 0.1, 0.9, 1.21]]


#-------------------------------------------------------------------------------
# raw files
#-------------------------------------------------------------------------------
def test_raw_points_reads_names_and_rows(tmp_path):
    names, rows = ngspice.raw_points(raw_file(tmp_path / "a.raw", NAMES, ROWS))
    assert names == NAMES
    np.testing.assert_array_equal(rows, ROWS)


@pytest.mark.parametrize("points, marker, cut", [(3, b"Binary:\n", 0), (2, b"Values:\n", 0), (2, b"Binary:\n", 8)])
def test_raw_points_garbled_file_fails(tmp_path, points, marker, cut):
    path = raw_file(tmp_path / "b.raw", NAMES, ROWS, points, marker)
    if cut:
        path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(SimError):
        ngspice.raw_points(path)


def test_raw_points_missing_or_nan_fails(tmp_path):
    with pytest.raises(SimError):
        ngspice.raw_points(tmp_path / "absent.raw")
    rows = [list(ROWS[0]), list(ROWS[1])]
    rows[1][2] = np.nan
    with pytest.raises(SimError):
        ngspice.raw_points(raw_file(tmp_path / "c.raw", NAMES, rows))


#-------------------------------------------------------------------------------
# running state
#-------------------------------------------------------------------------------
def test_running_state_keeps_block_nodes_and_sets_the_mirror_gate():
    state = loop.running_state(NAMES, ROWS[1])
    assert set(state) == {"vdco", "xdco.ngate", "iref_dco", "xdco.n1", "xbias.vbp"}
    assert state["xdco.ngate"] == 0.803
    assert state["vdco"] == 1.50


def test_running_state_without_vdco_fails():
    with pytest.raises(SimError):
        loop.running_state(NAMES[:1] + NAMES[2:], ROWS[1][:1] + ROWS[1][2:])


def test_ic_lines_name_the_nodes_under_the_top():
    text = loop.ic_lines({"vdco": 1.5, "xdco.n1": 0.25}, "xtop.")
    assert text == ".ic v(xtop.vdco)=1.5 v(xtop.xdco.n1)=0.25"
    many = loop.ic_lines({f"n{k:02d}": 0.1 * k for k in range(10)}, "")
    assert [line.count("v(") for line in many.splitlines()] == [8, 2]


#-------------------------------------------------------------------------------
# reference and frequency
#-------------------------------------------------------------------------------
def test_reference_edges_step_later_from_the_step_edge():
    edges = loop.reference_edges(20e-9, 6, 4)
    np.testing.assert_allclose(np.diff(edges), [25e-9, 25e-9, 25e-9, 26e-9, 25e-9])
    np.testing.assert_allclose(loop.reference_edges(20e-9, 3), [20e-9, 45e-9, 70e-9])


def test_reference_source_rises_at_each_edge():
    text = loop.reference_source([20e-9, 45e-9], 1.8)
    values = [float(word) for word in text[text.index("(") + 1:-1].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) > 0)
    rising = time[1:][(level[:-1] < 0.9) & (level[1:] > 0.9)]
    np.testing.assert_allclose(rising, [20.05e-9, 45.05e-9])


def test_whole_cycles_averages_whole_prescaler_cycles():
    periods = np.tile([1.6e-9, 1.7e-9, 1.6e-9, 1.7e-9], 3)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.whole_cycles(edges) == pytest.approx(1 / 1.65e-9)
    assert loop.whole_cycles(edges[:10]) == pytest.approx(1 / 1.65e-9)
    with pytest.raises(MeasureError):
        loop.whole_cycles(edges[:4])


#-------------------------------------------------------------------------------
# preset search
#-------------------------------------------------------------------------------
def fake_dco(monkeypatch, scatter):
    """A DCO of 20 MHz a band and 0.2 MHz a fine LSB, whose settled reads add scatter."""
    def frequency(band, fine):
        return 240e6 + 20e6 * band + 0.2e6 * (fine - 128)

    monkeypatch.setattr(loop, "early_frequency", lambda band, fine, vdd, kick: 0.98 * frequency(band, fine))
    monkeypatch.setattr(loop, "settled", lambda band, fine, vdd, kick, state=None:
                        (frequency(band, fine) + scatter.get(fine, 0.0), 0.0, {"fine": fine}))


@pytest.mark.parametrize("scatter, best", [({128: 0.12e6, 127: -0.06e6}, 128),
                                            ({128: 0.16e6, 127: 0.14e6}, 127)])
def test_preset_takes_the_nearest_code_tried_with_its_own_state(monkeypatch, scatter, best):
    # Fine 128 reads 0.6 or 0.8 LSB high; 127 then reads 1.3 LSB low or 0.3 LSB high.
    fake_dco(monkeypatch, scatter)
    band, fine, kdco, f_preset, drift, state = loop.preset_codes(1.8, lambda top: "")
    assert (band, fine) == (18, best)
    assert kdco == pytest.approx(0.2e6)
    assert state == {"fine": best}
    assert f_preset == pytest.approx(600e6 + 0.2e6 * (best - 128) + scatter[best])

#-------------------------------------------------------------------------------
# test_fingers.py  Known answers for the finger merge of an extracted netlist
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from layout.fingers import merge, number

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices():
    out, before, after = merge(CASE.read_text().splitlines(keepends=True))
    return {line.split()[0]: line.split() for line in out if line.startswith("X")}, out, before, after


def values(words):
    return {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def test_parallel_fingers_become_one_device():
    found, out, before, after = devices()
    assert (before, after) == (6, 3)
    merged = values(found["X0"])
    assert found["X0"][1:5] == ["a", "g", "s", "vss"]
    assert merged["m"] == merged["mult"] == "3"
    # junction totals on each net are kept
    assert 3 * float(merged["ad"]) == pytest.approx(0.29 + 0.29 + 0.29)
    assert 3 * float(merged["as"]) == pytest.approx(0.2 + 0.2 + 0.2)
    assert 3 * float(merged["pd"]) == pytest.approx(3 * 2.58)


def test_shorted_device_splits_its_area_between_its_ends():
    found, *_ = devices()
    merged = values(found["X5"])
    total = 1.45 + 1095.98 + 1.45 + 0.55
    assert merged["m"] == "2"
    assert 2 * (float(merged["ad"]) + float(merged["as"])) == pytest.approx(total, rel=1e-5)


def test_other_lines_are_copied():
    found, out, *_ = devices()
    assert found["X3"] is not None and values(found["X3"])["m"] == "1"
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n" in out
    assert "Cw0 a b 1.5e-16\n" in out
    assert ".ends cell\n" in out


def test_numbers_with_suffixes():
    assert number("1.09598k") == pytest.approx(1095.98)
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("3meg") == pytest.approx(3e6)
    with pytest.raises(SystemExit):
        number("1.2x")


def test_multiplied_device_is_refused():
    with pytest.raises(SystemExit):
        merge(["X0 a g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n"])

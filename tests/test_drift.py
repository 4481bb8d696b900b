#-------------------------------------------------------------------------------
# test_drift.py  Temperature list and changes of the drift bench
#-------------------------------------------------------------------------------
from dataclasses import dataclass

import pytest

from benches import drift


@dataclass
class Corner:
    temp: float


def test_own_temperature_first_and_not_repeated():
    assert drift.temperatures(Corner(27.0)) == [27.0, -40.0, 0.0, 40.0, 85.0, 125.0]
    assert drift.temperatures(Corner(125.0)) == [125.0, -40.0, 0.0, 40.0, 85.0]
    assert drift.temperatures(Corner(-40.0))[0] == -40.0
    assert drift.temperatures(Corner(-40.0)).count(-40.0) == 1


def test_changes_from_the_first_reading():
    found = drift.changes([(27.0, 600e6), (-40.0, 621e6), (125.0, 533e6)])
    assert [round(change, 3) for _, _, change in found] == [0.0, 3.5, -11.167]


def test_changes_keep_the_order_given():
    found = drift.changes([(125.0, 450e6), (-40.0, 600e6)])
    assert found[1][2] == pytest.approx(100 * (600 / 450 - 1))


def test_unusable_first_reading_fails():
    with pytest.raises(ValueError):
        drift.changes([(27.0, 0.0), (125.0, 533e6)])

#-------------------------------------------------------------------------------
# test_trim.py  Gain trim inside the TDC's line at every corner
#-------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from loopmodel import control, run
from loopmodel.control import Controller, TrimRecorder
from loopmodel.measured import model_parameters
from loopmodel.parameters import fine_gain_scaled as scaled
from loopmodel.timestep import Loop

CASES = Path(__file__).parent / "cases"
TARGET = 0.19
TOLERANCE = 0.10


def corner(name):
    return run.as_parameters(model_parameters(json.loads((CASES / f"model_parameters_{name}.json").read_text())))


def trimmed(parameters):
    controller = TrimRecorder()
    loop = Loop(parameters, controller)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_CALIBRATE)
    loop.run(1)
    controller.write(control.FREQ, run.freq_word(12))
    loop.run(run.CALIBRATION_LIMIT, until=lambda _: controller.state == control.FAILED
             or (controller.state == control.TRACK and controller.current == 0))
    assert controller.state == control.TRACK, control.STATE_NAMES[controller.state]
    gains = [controller.table_kp[n - 12] / 1024 * run.true_gain(parameters, controller, n) for n in range(12, 16)]
    return controller, gains


#-------------------------------------------------------------------------------
# known answers
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("name, factor", [("ff", 1.0), ("ff", 1.3), ("ff", 1.5), ("tt", 1.0), ("ss", 1.0)])
def test_trim_uses_no_saturated_reading_and_lands_near_its_target(name, factor):
    controller, gains = trimmed(scaled(corner(name), factor))
    used = [readings for _, readings, taken in controller.pairs if taken]
    assert len(used) == 4 * control.TRIM_PAIRS
    assert not any(any(readings) for readings in used)
    assert all(abs(a / TARGET - 1) <= TOLERANCE for a in gains), gains


def test_saturated_pairs_at_the_highest_gain_are_void_and_repeated():
    controller, _ = trimmed(scaled(corner("ff"), 1.5))
    void = [readings for _, readings, taken in controller.pairs if not taken]
    assert void and all(any(readings) for readings in void)


#-------------------------------------------------------------------------------
# void pairs
#-------------------------------------------------------------------------------
def trim_from_lock(code, lead, pairs):
    """A controller in trim fed one fixed reading for pairs whole pairs."""
    controller = Controller()
    controller.integrator = 128 << control.FRAC
    controller.enter_trim(controller.integrator)
    for _ in range(pairs * control.PAIR_CYCLES):
        controller.step(code, lead, 0)
    return controller


def test_a_void_pair_leaves_the_sum_and_steps_one_rung_down():
    controller = trim_from_lock(12, True, 1)
    assert (controller.pair, controller.trim_accumulator, controller.voids) == (0, 0, 1)
    assert (controller.trim_rung, controller.trim_offset) == (1, -3)
    assert controller.state == control.TRIM_STATE


def test_void_pairs_on_the_last_rung_halve_the_offset():
    rungs = len(control.TRIM_STEPS)
    controller = trim_from_lock(12, True, rungs)
    assert controller.voids == rungs
    assert (controller.trim_rung, controller.trim_offset) == (rungs - 1, -1)


def test_a_forced_code_past_a_rail_voids_its_pair():
    controller = Controller()
    controller.integrator = 20 << control.FRAC
    controller.enter_trim(controller.integrator)
    for _ in range(3 * control.PAIR_CYCLES):
        controller.step(6, True, 0)
    # D = 16 and 12 would force codes below 0; D = 8 stays inside
    assert (controller.voids, controller.trim_rung, controller.pair) == (2, 2, 1)


def test_a_trim_that_saturates_throughout_fails_at_the_void_limit():
    controller = trim_from_lock(0, False, control.VOID_LIMIT)
    assert controller.state == control.FAILED and controller.calibration_failed
    assert controller.voids == control.VOID_LIMIT


def test_first_forced_codes_centre_the_excursion():
    controller = trim_from_lock(6, True, 0)
    codes = []
    for _ in range(6):
        codes.append(controller.step(6, True, 0).fine)
    assert codes == [128 - 16 - 3, 128, 160, 128, 96, 128]

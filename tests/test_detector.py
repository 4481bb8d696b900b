#-------------------------------------------------------------------------------
# test_detector.py  Sign detector clear and start state in the loop model
#-------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from loopmodel import control, run
from loopmodel.control import Controller
from loopmodel.measured import model_parameters
from loopmodel.timestep import Loop, SignDetector

CASES = Path(__file__).parent / "cases"
PERIOD = 25e-9
CLOCK_TO_Q = 0.3e-9
NS = 1e-9


def corner(name):
    return run.as_parameters(model_parameters(json.loads((CASES / f"model_parameters_{name}.json").read_text())))


def first_sign(release, divided):
    """Lead read at the reference edge at zero by a detector cleared until release.

    divided holds the divided edges' times at the detector; a held detector
    loses them.
    """
    detector = SignDetector(True)
    detector.clear()
    for time in sorted(t for t in divided if t < 0):
        if time >= release:
            detector.release()
        detector.divided()
    if release < 0:
        detector.release()
    return detector.reference()


#-------------------------------------------------------------------------------
# clear ending on the falling edge
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_ns", [-12, -1, -0.2, 0.2, 1, 12])
def test_clear_ending_on_the_falling_edge_gives_the_right_first_sign(offset_ns):
    edges = [offset_ns * NS + k * PERIOD for k in (-2, -1, 0)]
    assert first_sign(-PERIOD / 2, edges) == (offset_ns < 0)


def test_clear_ending_on_the_rising_edge_reads_a_lag_as_a_lead():
    # Negative case: released at the last rising edge plus the clock to
    # output, a divided edge 1 ns after that rising edge sets the detector
    # and the next reference edge reads a lead.
    edges = [-PERIOD + 1 * NS, 1 * NS]
    assert first_sign(-PERIOD + CLOCK_TO_Q, edges) is True


def test_held_detector_reads_low_and_loses_edges():
    detector = SignDetector(True)
    detector.divided()
    detector.clear()
    detector.divided()
    assert detector.reference() is False
    detector.release()
    assert detector.reference() is False


#-------------------------------------------------------------------------------
# clear in the loop
#-------------------------------------------------------------------------------
def open_controller(parameters, n=15):
    """A controller three edges into open loop at the preset codes of n."""
    from loopmodel.parameters import preset_codes
    band, code = preset_codes(parameters, n)
    controller = Controller()
    controller.write(control.PRESET, band << 8 | int(round(code)))
    controller.write(control.FREQ, run.freq_word(n))
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_OPEN_LOOP)
    for _ in range(3):
        controller.step(6, True, 0)
    return controller


def direct_controller(parameters, n=15):
    """A controller just past the CTRL write that enters direct mode from open loop."""
    controller = open_controller(parameters, n)
    controller.write(control.CTRL, control.CTRL_ENABLE)
    controller.step(6, True, 0)
    return controller


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("offset_ns", [-12, -1, -0.2, 0.2, 1, 12])
def test_first_reading_after_entering_direct_mode_has_the_right_sign(name, offset_ns):
    # The divided edge is placed offset_ns from the reference edge at the
    # detector, which sees it sign_flip_s after the TDC.
    p = corner(name)
    controller = direct_controller(p)
    loop = Loop(p, controller, start_offset_s=offset_ns * NS - p.sign_flip_s)
    signs, clears = [], []
    for _ in range(3):
        out = loop.cycle()
        clears.append(out.tdc_clear)
        signs.append(loop.captured_lead)
    # The clear covers the edge at zero, and the sample of the next edge,
    # captured in the second cycle, is the first one that the logic uses.
    assert clears == [True, False, False]
    assert signs[0] is False
    assert signs[1] == (offset_ns < 0)


def test_skipped_readings_leave_the_codes_alone():
    p = corner("tt")
    controller = direct_controller(p)
    fine = controller.fine
    assert controller.step(12, False, 0).fine == fine
    assert controller.step(0, True, 0).fine == fine
    assert controller.step(0, True, 0).fine != fine


def test_reset_holds_the_clear_until_the_falling_edge_after_the_first_edge():
    controller = Controller()
    assert controller.outputs().tdc_clear
    assert [controller.step(6, True, 0).tdc_clear for _ in range(3)] == [True, False, False]


#-------------------------------------------------------------------------------
# start state
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_ns, lead", [(-1, True), (-0.3, True), (0.0, True), (0.4, False), (1, False)])
def test_start_state_follows_the_start_offset(offset_ns, lead):
    p = corner("tt")
    loop = Loop(p, open_controller(p), start_offset_s=offset_ns * NS - p.lock_lead_s)
    assert loop.lead is (offset_ns * NS - p.lock_lead_s + p.sign_flip_s < 0)
    loop.cycle()
    assert loop.lead is lead


#-------------------------------------------------------------------------------
# step response of both signs
#-------------------------------------------------------------------------------
# The two recoveries may part by the TDC's own asymmetry, two codes: the lock
# lead sits 5.4 codes below the top threshold and 5.6 above the bottom one,
# the sign flips 1.1 codes from the lock lead and the codes span 22.7 to
# 29.7 ps in the tt set. A detector that pairs the divided edge with the
# wrong reference edge parts them by about 60 ps a cycle instead.
@pytest.mark.parametrize("edge", [1, 4])
def test_step_responses_of_both_signs_mirror_each_other(edge):
    p = corner("tt")
    tau = float(np.mean(np.diff(p.tdc_thresholds_s)))
    start = -p.lock_lead_s
    up = run.step_response(p, start, 0.4 * NS, 60, step_edge=edge)
    down = run.step_response(p, start, -0.4 * NS, 60, step_edge=edge)
    before = up[edge - 1]
    assert down[edge - 1] == before
    assert np.all(np.abs((up - before) + (down - before))[edge:] <= 2 * tau)
    assert abs(up[edge] - before + 0.4 * NS) < tau and abs(down[edge] - before - 0.4 * NS) < tau
    assert np.all(np.abs(up[edge + 20:] - before) <= 2 * tau)
    assert np.all(np.abs(down[edge + 20:] - before) <= 2 * tau)


#-------------------------------------------------------------------------------
# direct start, code for code
#-------------------------------------------------------------------------------
def test_replay_of_a_direct_start_skips_the_two_samples_around_the_clear():
    # Kp = 1 (1024), Ki = Kp/32, integrator from PRESET fine 128. The samples
    # read at the two edges after the CTRL write are skipped, so e = +2 at the
    # third gives control 126 and integrator 127.9375; e = 0 then gives 127
    # with 0.9375 in the sigma-delta, and 128 on its carry.
    thermometer = {0: 0, 6: 0b000000111111, 8: 0b000011111111}
    setup = [(control.PRESET, 16 << 8 | 128), (control.GAIN, 1024), (control.FREQ, 3),
             (control.CTRL, control.CTRL_ENABLE | control.CTRL_OPEN_LOOP)]
    rows = [(thermometer[6], 1, 0, setup),
            (thermometer[6], 1, 0, [(control.CTRL, control.CTRL_ENABLE | control.CTRL_GAIN_OVERRIDE)]),
            (thermometer[0], 1, 0, []),
            (thermometer[8], 1, 0, []),
            (thermometer[8], 1, 0, []),
            (thermometer[6], 1, 0, []),
            (thermometer[6], 1, 0, [])]
    outputs = control.replay(rows)
    assert [out.fine for out in outputs] == [128, 128, 128, 128, 126, 127, 128]
    assert [out.tdc_clear for out in outputs] == [True, False, True, False, False, False, False]

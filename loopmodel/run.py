#-------------------------------------------------------------------------------
# run.py  Loop figures of one corner from its block figures
#-------------------------------------------------------------------------------
import argparse
import json

import numpy as np

from . import analysis, control, hop, measured, noise
from .control import Controller
from .parameters import Parameters, dco_slope, loop_gain_g, preset_codes
from .timestep import Loop

CALIBRATION_LIMIT = 120000      # reference cycles, about twice a whole calibration
RELOCK_LIMIT      = 4000
HOP_WATCH         = 800         # cycles recorded after each hop
JITTER_CYCLES     = 8192
JITTER_SETTLE     = 512
BANDWIDTH_CENTRE  = 2e6         # the specification's loop bandwidth


class ModelError(RuntimeError):
    """The model's loop did not reach the state a figure needs."""


def as_parameters(parameters):
    return parameters if isinstance(parameters, Parameters) else Parameters.from_dict(parameters)


#-------------------------------------------------------------------------------
# sequences
#-------------------------------------------------------------------------------
def freq_word(n, sel=0):
    return sel << 2 | (n - 12)


def calibrate(parameters, first_n=12, seed=None):
    """Loop and controller after calibration, locked at first_n."""
    controller = Controller()
    loop = Loop(parameters, controller, seed=seed)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_CALIBRATE)
    loop.run(1)
    controller.write(control.FREQ, freq_word(first_n))
    loop.run(CALIBRATION_LIMIT, until=lambda _: controller.state == control.FAILED
             or (controller.state == control.TRACK and controller.current == first_n - 12))
    if controller.state != control.TRACK or controller.current != first_n - 12:
        raise ModelError(f"calibration ended in state {control.STATE_NAMES[controller.state]}")
    return loop, controller


def hop_to(loop, controller, n):
    """Hop to n and run until lock and HOP_WATCH cycles; the edge of the hop and the record.

    A hop must relock from its stored entry, so one that falls back to a band
    search or is not back in track after RELOCK_LIMIT cycles fails the run.
    """
    loop.forget()
    source = 12 + controller.s
    controller.write(control.FREQ, freq_word(n))
    loop.run(RELOCK_LIMIT, until=lambda _: controller.state in (control.SEARCH, control.FAILED)
             or controller.state == control.TRACK and controller.s == n - 12
             and len(loop.history["s"]) >= HOP_WATCH)
    record = loop.record()
    if np.any(record.state == control.SEARCH) or controller.state in (control.SEARCH, control.FAILED):
        raise ModelError(f"the hop from N = {source} to {n} fell back to a band search "
                         f"(state {control.STATE_NAMES[controller.state]})")
    if controller.state != control.TRACK or controller.s != n - 12:
        raise ModelError(f"the hop from N = {source} to {n} was not back in track after {RELOCK_LIMIT} cycles "
                         f"(state {control.STATE_NAMES[controller.state]})")
    return hop.hop_edge(record.s), record


def hop_settle(record, edge, target_hz, period_s):
    """Time from the hop edge until the DCO's mean frequency stays within 0.1 % of target_hz."""
    return hop.settle_time(record.frequency_hz, target_hz, edge, period_s)


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------
def true_gain(parameters, controller, n):
    """g at the stored band and code of n."""
    band, value = controller.tables[n - 12]
    return loop_gain_g(parameters, n, band, value / 8)


def farthest_from_centre(values, centre=BANDWIDTH_CENTRE):
    """The value farthest from centre; the worst against a window around it."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda value: abs(value - centre))


def run(parameters, jitter_cycles=JITTER_CYCLES):
    """Figures of the model at one corner, as a dict."""
    p = as_parameters(parameters)
    loop, controller = calibrate(p, first_n=12)
    loop.run(1024)

    # bandwidth and peaking after trim
    ratio = 2.0 ** -(6 if controller.gain >> 13 & 1 else 5)
    figures = {}
    for n in range(12, 16):
        a = controller.table_kp[n - 12] / 1024 * true_gain(p, controller, n)
        bandwidth, peaking = analysis.bandwidth_peaking(a, ratio, p.fref_hz)
        figures[n] = {"a": a, "bandwidth_hz": bandwidth, "peaking_db": peaking}

    # hops, with the noiseless locked run at 600 MHz between them
    edge, record = hop_to(loop, controller, 15)
    settle_up = hop_settle(record, edge, 15 * p.fref_hz, p.period_s)
    loop.run(JITTER_SETTLE)
    loop.forget()
    loop.run(jitter_cycles)
    locked = loop.record()
    if np.any(locked.state != control.TRACK):
        raise ModelError("the loop left lock during the jitter run")
    offsets = locked.offsets()
    deterministic = noise.deterministic_rms(offsets, p.fref_hz)
    edge, record = hop_to(loop, controller, 12)
    settle_down = hop_settle(record, edge, 12 * p.fref_hz, p.period_s)

    # random jitter at 600 MHz
    band, value = controller.tables[3]
    kdco = dco_slope(p, band, value / 8)
    random = noise.jitter(p, figures[15]["a"], ratio, kdco)
    total = np.hypot(random["random_s"], deterministic)

    bandwidths = [f["bandwidth_hz"] for f in figures.values()]
    return {
        "bandwidth_mhz":           float(farthest_from_centre(bandwidths)) / 1e6,
        "bandwidth_min_mhz":       float(min(bandwidths)) / 1e6,
        "bandwidth_max_mhz":       float(max(bandwidths)) / 1e6,
        "peaking_db":              float(max(f["peaking_db"] for f in figures.values())),
        "loop_gain_a":             {n: float(f["a"]) for n, f in figures.items()},
        "kp_trimmed":              {n: controller.table_kp[n - 12] for n in range(12, 16)},
        "hop_settle_us":           float(max(settle_up, settle_down)) * 1e6,
        "hop_settle_up_us":        float(settle_up) * 1e6,
        "hop_settle_down_us":      float(settle_down) * 1e6,
        "dco_response_up":         p.response_up,
        "dco_response_down":       p.response_down,
        "dco_response_tau_us":     p.response_tau_s * 1e6,
        "code_delay_ns":           p.code_delay_s * 1e9,
        "jitter_ps":               float(total) * 1e12,
        "jitter_random_ps":        float(random["random_s"]) * 1e12,
        "jitter_deterministic_ps": float(deterministic) * 1e12,
        "jitter_by_source_ps":     {name: float(value) * 1e12 for name, value in random["rms_s"].items()},
        "noise_from_spectra":      random["from_spectra"],
        "noise_offset_hz":         random["offset_hz"],
        "noise_density_s2_hz":     random["densities"],
        "locked_offsets_s":        offsets,
    }


#-------------------------------------------------------------------------------
# phase step, for the transistor loop
#-------------------------------------------------------------------------------
def step_response(parameters, start_offset_s, step_s, cycles, n=15, step_edge=4, kp_code=None,
                  ki_select=0, band=None, fine=None):
    """Divided-edge offset (divided minus reference, s) at each reference edge.

    The loop runs in direct mode from PRESET codes (by default the band and
    rounded code for n times fref) with the divided edge start_offset_s from
    the first reference edge, and every reference edge from step_edge on
    comes step_s later. Kp defaults to 0.19 / g in Q10.
    """
    p = as_parameters(parameters)
    if band is None:
        band, code = preset_codes(p, n)
        fine = int(round(code))
    if kp_code is None:
        kp_code = int(round(0.19 / loop_gain_g(p, n, band, fine) * 1024))
    if not 1 <= step_edge < cycles:
        raise ValueError(f"step edge {step_edge} outside 1 to {cycles - 1}")

    controller = Controller()
    controller.write(control.PRESET, band << 8 | fine)
    controller.write(control.GAIN, ki_select << 13 | kp_code)
    controller.write(control.FREQ, freq_word(n))
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_OPEN_LOOP)
    controller.step(6, True, 0)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_GAIN_OVERRIDE)
    controller.step(6, True, 0)

    loop = Loop(p, controller, start_offset_s=start_offset_s)
    loop.run(step_edge - 1)
    loop.step_reference(step_s)
    loop.run(cycles - step_edge + 1)
    return loop.record().offsets()


#-------------------------------------------------------------------------------
# command line
#-------------------------------------------------------------------------------
PRINTED = ("bandwidth_mhz", "bandwidth_min_mhz", "bandwidth_max_mhz", "peaking_db", "dco_response_up",
           "dco_response_down", "dco_response_tau_us", "code_delay_ns", "hop_settle_up_us", "hop_settle_down_us",
           "hop_settle_us", "jitter_ps", "jitter_random_ps", "jitter_deterministic_ps")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m loopmodel.run",
                                     description="Model figures from a model bench's recorded parameter set")
    parser.add_argument("figures", help="model_parameters.json of one corner")
    parser.add_argument("--peak", type=float, required=True,
                        help="DCO deviation right after a hop's code change, relative, the same both ways")
    parser.add_argument("--tau", type=float, required=True, help="time constant of the response, s")
    parser.add_argument("--code-delay", type=float, required=True, help="reference edge to new code at the DCO, s")
    options = parser.parse_args(arguments)

    found = json.loads(open(options.figures).read())
    values = {**measured.model_parameters(found), **measured.noise_spectra(found),
              **measured.peak_response(options.peak), "response_tau_s": options.tau,
              "code_delay_s": options.code_delay}
    figures = run(values)
    for name in PRINTED:
        print(f"{name} = {figures[name]:.6g}")
    for name, value in figures["jitter_by_source_ps"].items():
        print(f"jitter_{name}_ps = {value:.6g}")
    print("note: random jitter is an estimate from the .noise spectra and the impulse sensitivity; "
          "jitter_bias_ps is iref_dco ahead of the mirror-gate filter and stays out of the total")


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# test_measured.py  Model parameters from the model bench's figures
#-------------------------------------------------------------------------------
import copy
import json
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import benches
from loopmodel import control, measured, run
from loopmodel.parameters import ParameterError, Parameters, dco_frequency
from loopmodel.timestep import Loop
from model_typical import TAU_S, typical

RECORDED = Path(__file__).parent / "cases" / "model_parameters_tt.json"


NOISE_HZ = np.logspace(3, 8, 51)


def white_and_flicker(white, corner):
    return (white * (1 + corner / NOISE_HZ)).tolist()


def bench_figures():
    """The example set written under the model bench's keys, with its notes and spectra."""
    values = typical()
    return {
        "corner": values["corner"],
        "kind": "schematic with wire estimates",
        "fref_hz": values["fref_hz"],
        "band_low_hz": values["band_low_hz"],
        "band_high_hz": values["band_high_hz"],
        "kdco_hz": values["kdco_hz"],
        "tdc_thresholds_s": values["tdc_thresholds_s"],
        "lock_lead_s": values["lock_lead_s"],
        "sign_flip_s": values["sign_flip_s"],
        "reload_to_div_s": 0.2e-9,
        "div_interval_rule_holds": True,
        "isf_rms": values["isf_rms"],
        "isf_dc": values["isf_dc"],
        "node_capacitance_f": values["node_capacitance_f"],
        "swing_v": values["swing_v"],
        "ring_current_noise_a2_per_hz": values["ring_current_noise_a2_hz"],
        "ring_flicker_corner_hz": values["ring_current_flicker_corner_hz"],
        "ring_nodes": 3,
        "kv_hz_per_v": values["kv_hz_per_v"],
        "ki_hz_per_rel": values["ki_hz_per_rel"],
        "vdco_noise_v2_per_hz": values["vdco_noise_v2_hz"],
        "vdco_flicker_corner_hz": values["vdco_flicker_corner_hz"],
        "iref_noise_rel2_per_hz": 7e-15,
        "iref_flicker_corner_hz": 4e5,
        "mirror_noise_rel2_per_hz": values["iref_noise_rel2_hz"],
        "mirror_flicker_corner_hz": values["iref_flicker_corner_hz"],
        "mirror_note": "holds iref_dco's noise after the gate filter",
        "noise_spectrum_hz": NOISE_HZ.tolist(),
        "ring_current_noise_spectrum_a2_per_hz": white_and_flicker(values["ring_current_noise_a2_hz"],
                                                                   values["ring_current_flicker_corner_hz"]),
        "vdco_noise_spectrum_v2_per_hz": white_and_flicker(values["vdco_noise_v2_hz"],
                                                           values["vdco_flicker_corner_hz"]),
        "iref_noise_spectrum_rel2_per_hz": white_and_flicker(7e-15, 4e5),
        "mirror_noise_spectrum_rel2_per_hz": white_and_flicker(values["iref_noise_rel2_hz"],
                                                               values["iref_flicker_corner_hz"]),
    }


#-------------------------------------------------------------------------------
# mapping
#-------------------------------------------------------------------------------
def test_known_answers():
    values = measured.model_parameters(bench_figures())
    assert values["reload_latency_s"] == pytest.approx(0.2e-9 + typical()["lock_lead_s"], rel=1e-12)
    assert "reload_to_div_s" not in values
    assert values["ring_current_noise_a2_hz"] == 1.55e-22
    assert values["ring_current_flicker_corner_hz"] == 2e6
    assert values["vdco_noise_v2_hz"] == pytest.approx(3.6e-15)
    assert values["iref_noise_rel2_hz"] == pytest.approx(2.25e-16)
    assert values["iref_flicker_corner_hz"] == 5e3
    assert values["kv_hz_per_v"] == 90e6 and values["ki_hz_per_rel"] == 480e6
    assert values["ring_stages"] == 3
    assert values["divider_jitter_s"] == 0.3e-12 and values["reference_floor_dbc_hz"] == -150.0
    parameters = Parameters.from_dict(values)
    assert parameters.reload_latency_s == values["reload_latency_s"]


def test_mirror_and_not_iref_stands_for_iref_dco():
    figures = bench_figures()
    figures["iref_noise_rel2_per_hz"] = figures["mirror_noise_rel2_per_hz"]
    figures["mirror_noise_rel2_per_hz"] = 7e-15
    assert measured.model_parameters(figures)["iref_noise_rel2_hz"] == 7e-15


@pytest.mark.parametrize("key", [key for _, key in measured.COPIED])
def test_missing_field_fails(key):
    figures = bench_figures()
    del figures[key]
    with pytest.raises(ParameterError, match=key):
        measured.model_parameters(figures)


@pytest.mark.parametrize("value", ["1e-9", None, float("nan"), True])
def test_garbled_number_fails(value):
    figures = bench_figures()
    figures["kv_hz_per_v"] = value
    with pytest.raises(ParameterError):
        measured.model_parameters(figures)


def test_unconfirmed_interval_rule_fails():
    figures = bench_figures()
    figures["div_interval_rule_holds"] = False
    with pytest.raises(ParameterError, match="interval rule"):
        measured.model_parameters(figures)
    del figures["div_interval_rule_holds"]
    with pytest.raises(ParameterError):
        measured.model_parameters(figures)


def test_not_a_dict_fails():
    with pytest.raises(ParameterError):
        measured.model_parameters([1, 2])


@pytest.mark.parametrize("scale", [2.0, 0.5, 1e3, 1e-3])
def test_scaled_figure_is_seen(scale):
    figures = bench_figures()
    figures["ring_current_noise_a2_per_hz"] *= scale
    assert measured.model_parameters(figures)["ring_current_noise_a2_hz"] != 1.55e-22


def test_spectra_are_copied_in_their_roles():
    figures = bench_figures()
    values = measured.noise_spectra(figures)
    assert values["bias_spectrum_rel2_hz"] == figures["iref_noise_spectrum_rel2_per_hz"]
    assert values["mirror_spectrum_rel2_hz"] == figures["mirror_noise_spectrum_rel2_per_hz"]
    assert values["noise_frequencies_hz"] == figures["noise_spectrum_hz"]
    assert Parameters.from_dict({**measured.model_parameters(figures), **values}).measured_spectra
    assert not Parameters.from_dict(measured.model_parameters(figures)).measured_spectra


@pytest.mark.parametrize("key", [key for _, key in measured.SPECTRA])
def test_missing_spectrum_fails(key):
    figures = bench_figures()
    del figures[key]
    with pytest.raises(ParameterError, match=key):
        measured.noise_spectra(figures)


@pytest.mark.parametrize("key, garble", [("mirror_noise_spectrum_rel2_per_hz", lambda s: s[:-1]),
                                         ("vdco_noise_spectrum_v2_per_hz", lambda s: s[:3] + [float("nan")] + s[4:]),
                                         ("ring_current_noise_spectrum_a2_per_hz", lambda s: ["x"] + s[1:]),
                                         ("iref_noise_spectrum_rel2_per_hz", lambda s: [0.0] + s[1:]),
                                         ("noise_spectrum_hz", lambda s: s[::-1]),
                                         ("noise_spectrum_hz", lambda s: [f * 20 for f in s])])
def test_garbled_spectrum_fails(key, garble):
    figures = bench_figures()
    figures[key] = garble(figures[key])
    with pytest.raises(ParameterError):
        Parameters.from_dict({**measured.model_parameters(figures), **measured.noise_spectra(figures)})


#-------------------------------------------------------------------------------
# DCO response from the hop bench
#-------------------------------------------------------------------------------
RESPONSE = {"up": 0.0025, "down": 0.002, "tau_s": 6e-6, "code_delay_s": 0.67e-9}


def test_response_known_answers():
    values = measured.dco_response(RESPONSE)
    assert values == {"response_up": 0.0025, "response_down": 0.002, "response_tau_s": 6e-6,
                      "code_delay_s": 0.67e-9}
    p = Parameters.from_dict({**measured.model_parameters(bench_figures()), **values})
    assert (p.response_up, p.response_down, p.response_tau_s, p.code_delay_s) == (0.0025, 0.002, 6e-6, 0.67e-9)


@pytest.mark.parametrize("key, value", [("up", None), ("down", "0.2%"), ("tau_s", float("nan")),
                                        ("code_delay_s", True), ("tau_s", [6e-6])])
def test_garbled_response_fails(key, value):
    with pytest.raises(ParameterError, match=key):
        measured.dco_response({**RESPONSE, key: value})


@pytest.mark.parametrize("key", list(RESPONSE))
def test_missing_response_fails(key):
    figures = dict(RESPONSE)
    del figures[key]
    with pytest.raises(ParameterError, match=key):
        measured.dco_response(figures)


def test_peak_response_gives_the_peak_both_ways():
    # 12 to 15: (f_new - f_old) / f_new = 0.2; 15 to 12: -0.25
    values = measured.peak_response(0.002)
    assert values["response_up"] * 0.2 == pytest.approx(0.002)
    assert values["response_down"] * 0.25 == pytest.approx(0.002)


def test_model_bench_fails_without_the_hop_bench(monkeypatch):
    from benches import model

    class Corner:
        name = "tt"

    monkeypatch.setitem(sys.modules, "benches.hop", None)
    with pytest.raises(ImportError):
        model.dco_response(Corner())


def test_model_bench_takes_the_hop_benchs_response(monkeypatch):
    from benches import model

    class Corner:
        name = "ss"

    seen = []
    stand_in = types.ModuleType("benches.hop")
    stand_in.response = lambda corner, prefix: seen.append((corner.name, prefix)) or dict(RESPONSE)
    monkeypatch.setitem(sys.modules, "benches.hop", stand_in)
    monkeypatch.setattr(benches, "hop", stand_in, raising=False)
    figures, values = model.dco_response(Corner())
    assert seen == [("ss", "hop_")] and figures == RESPONSE and values["response_down"] == 0.002
    stand_in.response = lambda corner, prefix: {**RESPONSE, "up": float("nan")}
    with pytest.raises(ParameterError):
        model.dco_response(Corner())


#-------------------------------------------------------------------------------
# reload latency range
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("latency, accepted", [(0.24e-9, True), (15.8e-9, True), (24.9e-9, True),
                                               (25e-9, False), (30e-9, False), (0.1e-9, False)])
def test_reload_latency_up_to_one_period(latency, accepted):
    values = measured.model_parameters(bench_figures())
    values["reload_latency_s"] = latency
    if accepted:
        Parameters.from_dict(values)
    else:
        with pytest.raises(ParameterError, match="reload_latency_s"):
            Parameters.from_dict(values)


@pytest.mark.parametrize("delay", [-0.05e-9, -1e-9, 30e-9])
def test_reload_to_div_out_of_range_fails(delay):
    figures = bench_figures()
    figures["reload_to_div_s"] = delay
    with pytest.raises(ParameterError, match="reload_latency_s"):
        Parameters.from_dict(measured.model_parameters(figures))


#-------------------------------------------------------------------------------
# reload at the divided edge
#-------------------------------------------------------------------------------
class Fixed:
    """Controller stand-in that holds band and fine and follows a list of S."""

    def __init__(self, band, fine, s_values):
        self.s_values = list(s_values)
        self.edge = 0
        self.state = control.TRACK
        self.out = control.Outputs(band=band, fine=fine, s=self.s_values[0], sel=0, locked=True,
                                   en_analog=True)

    def outputs(self):
        return self.out

    def step(self, code, lead, div8):
        self.out = control.Outputs(band=self.out.band, fine=self.out.fine,
                                   s=self.s_values[min(self.edge, len(self.s_values) - 1)],
                                   sel=0, locked=True, en_analog=True)
        self.edge += 1
        return self.out


def divided_intervals(s_values):
    """Div intervals in DCO cycles, and the reference and divided edges."""
    p = Parameters.from_dict(measured.model_parameters(bench_figures()))
    band, fine = 11, 128
    f = float(dco_frequency(p, band, float(fine)))
    loop = Loop(p, Fixed(band, fine, s_values))
    loop.run(len(s_values) + 4)
    record = loop.record()
    return np.round(np.diff(record.divided_s) * f, 6), record, p


@pytest.mark.parametrize("old, new", [(0, 3), (3, 0)])
def test_s_written_at_edge_k_sets_the_interval_from_div_edge_k_plus_1(old, new):
    # S written at edge 6 is taken at the first reload after it, which raises
    # the div edge that starts the first new interval; no interval holds
    # parts of two counts
    intervals, record, p = divided_intervals([old] * 6 + [new] * 6)
    first = int(np.nonzero(intervals != 12 + old)[0][0])
    assert intervals[:first].tolist() == [12.0 + old] * first
    assert set(intervals[first:].tolist()) == {12.0 + new}
    reloads = record.divided_s - (p.reload_latency_s - p.lock_lead_s)
    assert reloads[first - 1] <= record.reference_s[6] < reloads[first]


def test_typical_set_hops_settle():
    # The logic sizes the hop's first-cycle offset for a reload 25.4 TDC codes
    # before the reference edge and a code delay of 36.0 codes after it. With
    # both the hop settles after the offset cycle and one more; with the
    # typical set's own 8.7 codes and no delay the offset overshoots and the
    # loop takes longer.
    values = typical()
    values["reload_latency_s"] = 25.4 * TAU_S
    values["code_delay_s"] = 36.0 * TAU_S
    assert run.run(values, jitter_cycles=2048)["hop_settle_us"] == pytest.approx(0.05)
    assert run.run(typical(), jitter_cycles=2048)["hop_settle_us"] == pytest.approx(0.55)


#-------------------------------------------------------------------------------
# recorded run
#-------------------------------------------------------------------------------
def test_recorded_tt_set_is_accepted():
    found = json.loads(RECORDED.read_text())
    values = measured.model_parameters(copy.deepcopy(found))
    assert values["reload_latency_s"] == found["reload_to_div_s"] + found["lock_lead_s"]
    assert values["iref_noise_rel2_hz"] == found["mirror_noise_rel2_per_hz"]
    Parameters.from_dict(values)


def test_recorded_tt_hops_relock():
    # S taken at the div edge just before the code load: both hops settle
    figures = run.run(measured.model_parameters(json.loads(RECORDED.read_text())), jitter_cycles=2048)
    assert figures["hop_settle_up_us"] < 2.0
    assert figures["hop_settle_down_us"] < 2.0
    assert 1.5 < figures["bandwidth_mhz"] < 2.5


#-------------------------------------------------------------------------------
# one band, for a phase step
#-------------------------------------------------------------------------------
from loopmodel.measured import step_parameters
from loopmodel.parameters import Parameters, dco_frequency, dco_slope

THRESHOLDS = list(25e-12 * np.arange(12) + 80e-12)
STEP_FIGURES = dict(corner="tt", band=18, fine=160, frequency_hz=600.1e6, kdco_hz=0.21e6, thresholds_s=THRESHOLDS,
                    lock_lead_s=218e-12, sign_flip_s=190e-12, reload_latency_s=0.63e-9, fref_hz=40e6)


def test_step_parameters_run_through_the_settled_code():
    p = Parameters.from_dict(step_parameters(**STEP_FIGURES))
    assert dco_frequency(p, 18, 160) == pytest.approx(600.1e6)
    assert dco_frequency(p, 18, 161) - dco_frequency(p, 18, 160) == pytest.approx(0.21e6)
    assert dco_slope(p, 18, 30) == pytest.approx(0.21e6)
    assert p.tau_s == pytest.approx(25e-12)
    assert p.lock_lead_s == 218e-12 and p.reload_latency_s == 0.63e-9


@pytest.mark.parametrize("key, value", [("frequency_hz", float("nan")), ("kdco_hz", 0.0), ("band", 32),
                                        ("fine", 256), ("fine", 12.5), ("reload_latency_s", "16n"),
                                        ("frequency_hz", 30e6)])
def test_step_parameters_garbled_figure_fails(key, value):
    with pytest.raises(ParameterError):
        step_parameters(**{**STEP_FIGURES, key: value})

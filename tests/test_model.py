#-------------------------------------------------------------------------------
# test_model.py  Known answers of the phase-domain loop model
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import signal

from loopmodel import analysis, control, hop, noise, run
from loopmodel.control import Controller
from loopmodel.parameters import (ParameterError, Parameters, dco_frequency, dco_slope, loop_gain_g,
                                  preset_codes)
from loopmodel.timestep import Loop
from model_typical import typical

FREF = 40e6
F0   = 600e6


#-------------------------------------------------------------------------------
# helpers
#-------------------------------------------------------------------------------
def parameters(**changes):
    values = typical()
    values.update(changes)
    return Parameters.from_dict(values)


def linear_band(values, band, target_hz, code, kdco_hz):
    """Make one band linear, running at target_hz at a (fractional) code."""
    low = np.array(values["band_low_hz"])
    high = np.array(values["band_high_hz"])
    kdco = np.array(values["kdco_hz"])
    low[band] = target_hz - code * kdco_hz
    high[band] = low[band] + 255 * kdco_hz
    kdco[band] = kdco_hz
    values.update(band_low_hz=low.tolist(), band_high_hz=high.tolist(), kdco_hz=kdco.tolist())


def scaled_gain(factor):
    """Typical figures with every band's fine span and Kdco scaled about mid code."""
    values = typical()
    low, high = np.array(values["band_low_hz"]), np.array(values["band_high_hz"])
    middle, span = (low + high) / 2, (high - low) * factor
    values.update(band_low_hz=(middle - span / 2).tolist(), band_high_hz=(middle + span / 2).tolist(),
                  kdco_hz=(np.array(values["kdco_hz"]) * factor).tolist())
    return Parameters.from_dict(values)


def direct(p, band, fine, kp_code, n=15, ki_select=0, sigma_delta=True, start_offset_s=None):
    """Loop in direct mode from a preset, as the transistor bench starts it."""
    controller = Controller(sigma_delta=sigma_delta)
    controller.write(control.PRESET, band << 8 | fine)
    controller.write(control.GAIN, ki_select << 13 | kp_code)
    controller.write(control.FREQ, n - 12)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_OPEN_LOOP)
    controller.step(6, True, 0)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_GAIN_OVERRIDE)
    controller.step(6, True, 0)
    return Loop(p, controller, start_offset_s=start_offset_s), controller


def pull_in(p, n, error, seed=None):
    """Controller entering pull-in at n, with the DCO at fine 128 off N fref by error.

    Calibration is marked done, as after a loss of lock, so that the lock
    returns to the locked state and not to the search of the next N.
    """
    controller = Controller()
    controller.ctrl = control.CTRL_ENABLE | control.CTRL_CALIBRATE
    controller.calibration_done = True
    band, _ = preset_codes(p, n)
    controller.current = controller.s = n - 12
    controller.enter_pull_in(band)
    offset = n * FREF * (1 + error) / dco_frequency(p, band, 128.0) - 1
    loop = Loop(p, controller, frequency_offset=offset, seed=seed)
    return loop, controller, offset


#-------------------------------------------------------------------------------
# sampled loop
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("a, ratio, bandwidth_mhz, peaking_db", [
    (0.317, 1 / 16, 4.97, 1.63),
    (0.19, 1 / 64, 1.96, 0.58),
    (0.16, 1 / 32, 1.67, 1.21),
    (0.19, 1 / 32, 2.10, 1.08),
    (0.22, 1 / 64, 2.47, 0.52),
])
def test_integral_in_the_same_cycle(a, ratio, bandwidth_mhz, peaking_db):
    bandwidth, peaking = analysis.bandwidth_peaking(a, ratio, FREF, analysis.SAME_CYCLE)
    assert bandwidth / 1e6 == pytest.approx(bandwidth_mhz, abs=0.006)
    assert peaking == pytest.approx(peaking_db, abs=0.006)


@pytest.mark.parametrize("a, ratio, bandwidth_mhz, peaking_db", [
    (0.317, 1 / 16, 4.55, 1.75),
    (0.19, 1 / 64, 1.92, 0.59),
    (0.19, 1 / 32, 2.02, 1.13),
])
def test_integral_one_cycle_late(a, ratio, bandwidth_mhz, peaking_db):
    bandwidth, peaking = analysis.bandwidth_peaking(a, ratio, FREF, analysis.DELAYED)
    assert bandwidth / 1e6 == pytest.approx(bandwidth_mhz, abs=0.006)
    assert peaking == pytest.approx(peaking_db, abs=0.006)


def test_unstable_loop_is_refused():
    assert not analysis.stable(2.0, 1 / 32)
    with pytest.raises(ValueError):
        analysis.bandwidth_peaking(2.0, 1 / 32)
    with pytest.raises(ValueError):
        analysis.open_loop(1e6, 0.19, 1 / 32, structure="other")


def test_error_transfer_is_high_pass():
    low, high = analysis.error_transfer([1e3, 19e6], 0.19, 1 / 32)
    assert abs(low) < 1e-3
    assert abs(high) == pytest.approx(1, abs=0.3)


#-------------------------------------------------------------------------------
# limit cycles of the quantised loop
#-------------------------------------------------------------------------------
def limit_cycle_parameters(width_s):
    # Band 21 is linear with 0.2 MHz a code and runs at 600 MHz at code 100.5.
    # Code 6 of the TDC is width_s wide, the others 27.5 ps.
    values = typical()
    linear_band(values, 21, F0, 100.5, 0.2e6)
    tau = 27.5e-12
    thresholds = 20e-12 + tau * np.arange(12)
    thresholds[6:] += width_s - tau
    values.update(tdc_thresholds_s=thresholds.tolist(), lock_lead_s=float(thresholds[5] + width_s / 2),
                  sign_flip_s=float(thresholds[5] + width_s / 2))
    return Parameters.from_dict(values)


@pytest.mark.parametrize("start_ps", [-140, -152, -160, -175])
def test_limit_cycle_without_sigma_delta(start_ps):
    # Noiseless DCO, integer fine code, no sigma-delta, ideal code c + 1/2
    # (c = 100), Kp = 1/2 and the integrator at c + 1. Code 6 is 10 fs wide,
    # so the TDC reads e = +1 when the divided edge leads by more than the
    # lock point theta and e = -1 otherwise. fine = floor(I - Kp e) is then c
    # for e = +1 and c + 1 for e = -1, and the integrator, which moves by
    # Ki = Kp/32 a cycle either way, stays inside [c + 1/2, c + 3/2) where
    # that holds. At c the edge drifts back by s = (1/2) Kdco / (f0 fref)
    # a cycle, at c + 1 forward by the same s. With one cycle of latency the
    # lead x (from theta) obeys x[k+2] = x[k+1] - s sign(x[k]), whose only
    # cycle is x = alpha, alpha + s, alpha, alpha - s, alpha - 2s,
    # alpha - s (0 <= alpha < s): period 6 and a peak-to-peak of
    # 3 s = 1.5 * 0.2 MHz / (600 MHz * 40 MHz) = 12.5 ps.
    # The two drifts differ by Kdco/f0 = 3e-4 of s, a negligible asymmetry.
    p = limit_cycle_parameters(0.01e-12)
    loop, controller = direct(p, 21, 101, 512, sigma_delta=False, start_offset_s=start_ps * 1e-12)
    loop.run(2000)
    offsets = loop.record().offsets()[-600:]
    assert offsets.max() - offsets.min() == pytest.approx(12.5e-12, rel=0.01, abs=0)
    assert np.allclose(offsets[6:], offsets[:-6], atol=0.05e-12)
    assert not np.allclose(offsets[3:], offsets[:-3], atol=1e-12)


def test_limit_cycle_of_the_first_design():
    # R7's case: tau = 40 ps, code fraction 0.37, integer 8-bit code, no noise,
    # a = 0.317, which it found to cycle over 19 reference cycles (2.1 MHz)
    # with about 52 ps peak to peak and 14.5 ps rms. R7 had the integral in
    # the same cycle at Ki = Kp/16; the proportional path sets this cycle, and
    # a scratch run of that structure gave the same figures as pll_ctrl's
    # (56 ps, 15.2 ps rms, 19 cycles), so pll_ctrl's structure is run here.
    values = typical()
    linear_band(values, 21, F0, 100.37, 0.2e6)
    thresholds = 10e-12 + 40e-12 * (np.arange(12) + 0.5)
    lock = float(thresholds[5] + thresholds[6]) / 2
    values.update(tdc_thresholds_s=thresholds.tolist(), lock_lead_s=lock, sign_flip_s=lock,
                  reload_latency_s=0.3e-9)
    p = Parameters.from_dict(values)
    kp = round(0.317 / loop_gain_g(p, 15, 21, 100.37) * 1024)
    loop, _ = direct(p, 21, 100, kp, sigma_delta=False)
    loop.run(12000)
    offsets = loop.record().offsets()[-3800:]
    spectrum = np.abs(np.fft.rfft(offsets - offsets.mean()))
    period = offsets.size / np.argmax(spectrum)
    assert period == pytest.approx(19, abs=0.5)
    assert offsets.max() - offsets.min() == pytest.approx(52e-12, rel=0.15, abs=0)
    assert offsets.std() == pytest.approx(14.5e-12, rel=0.15, abs=0)


def test_sigma_delta_averages_the_fraction():
    controller = Controller()
    controller.ctrl = control.CTRL_ENABLE
    controller.state = control.DIRECT
    controller.integrator = 100 << 16 | round(0.37 * 65536)
    codes = []
    for _ in range(1000):
        controller.filter(0, False, 696)
        codes.append(controller.fine)
    assert set(codes) == {100, 101}
    assert np.mean(codes) == pytest.approx(100.37, abs=0.002)


#-------------------------------------------------------------------------------
# fixed-point filter
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("code, lead, error, saturated", [
    (6, False, 0, False), (8, False, 2, False), (3, True, -3, False),
    (0, True, 6, True), (0, False, -6, True), (12, True, 6, True), (12, False, -6, True),
])
def test_phase_error(code, lead, error, saturated):
    assert control.phase_error(code, lead) == (error, saturated)


def test_phase_error_refuses_a_garbled_code():
    with pytest.raises(ValueError):
        control.phase_error(13, True)


def test_filter_steps_in_q16():
    controller = Controller()
    controller.integrator = 128 << 16
    controller.filter(1, False, 696)
    # control = 128 - 696/1024, integrator = 128 - 696/1024/32
    assert controller.integrator == (128 << 16) - (696 << 6 >> 5)
    assert controller.fine == 127
    controller.integrator = 128 << 16
    controller.residue = 0
    controller.filter(6, True, 696)
    # saturated: proportional weight 2, integral weight 1
    assert controller.integrator == (128 << 16) - (6 * 696 << 6 >> 5)
    assert controller.fine == (128 * 65536 - 12 * 696 * 64) >> 16


def test_trimmed_gain_formula():
    assert (control.TRIM_NUMERATOR + 1848 // 2) // 1848 == 647
    assert control.TRIM_NUMERATOR == round(0.19 * 6144 * 1024)


#-------------------------------------------------------------------------------
# noise
#-------------------------------------------------------------------------------
def test_integrated_rms_of_a_white_density():
    f = np.geomspace(10e3, 20e6, 3000)
    assert noise.integrated_rms(f, np.full_like(f, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (20e6 - 10e3)),
                                                                           rel=1e-4, abs=0)
    # 1/f^2 density: integral of c/f^2 is c (1/f1 - 1/f2)
    assert noise.integrated_rms(f, 1e-18 / f ** 2) == pytest.approx(math.sqrt(1e-18 * (1 / 10e3 - 1 / 20e6)),
                                                                   rel=1e-3, abs=0)


def test_ring_phase_noise_from_the_impulse_sensitivity():
    # L(1 MHz) = 3 * 0.45^2 * 1.55e-22 / (2 (60 fF * 1.5 V)^2 (2 pi 1 MHz)^2)
    #            * (1 + 2 MHz * (0.09/0.45)^2 / 1 MHz)
    p = parameters()
    white = 3 * 0.45 ** 2 * 1.55e-22 / (2 * (60e-15 * 1.5) ** 2 * (2 * math.pi * 1e6) ** 2)
    expected = 10 * math.log10(white * (1 + 2e6 * 0.04 / 1e6))
    assert noise.ring_phase_noise_dbc_hz(p, 1e6) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-98.0, abs=0.1)


def test_ring_phase_noise_given_directly():
    values = typical()
    for name in ("isf_rms", "isf_dc", "node_capacitance_f", "swing_v", "ring_current_noise_a2_hz",
                 "ring_current_flicker_corner_hz"):
        del values[name]
    values.update(ring_phase_noise_dbc_hz=-100.0, ring_flicker3_corner_hz=0.0)
    p = Parameters.from_dict(values)
    assert noise.ring_phase_noise_dbc_hz(p, 1e6) == pytest.approx(-100.0)
    assert noise.ring_phase_noise_dbc_hz(p, 2e6) == pytest.approx(-100.0 - 20 * math.log10(2))


def test_source_densities_at_one_megahertz():
    p = parameters()
    a, ratio, kdco, f = 0.19, 1 / 32, 0.2e6, 1e6
    _, found = noise.sources(p, a, ratio, kdco, offset_hz=[f])
    h = abs(analysis.closed_loop(f, a, ratio)) ** 2
    e = abs(analysis.error_transfer(f, a, ratio)) ** 2
    radians = (2 * math.pi * F0) ** 2
    ring = 10 ** (noise.ring_phase_noise_dbc_hz(p, f) / 10)
    expected = {
        "ring":  2 * ring / radians * e,
        "vdco":  90e6 ** 2 * 60e-9 ** 2 * (1 + 20e3 / f) / f ** 2 / radians * e,
        "mirror": 480e6 ** 2 * 1.5e-8 ** 2 * (1 + 5e3 / f) / f ** 2 / radians * e,
        "floor": (2 * 1e-15 / (2 * math.pi * FREF) ** 2 + 2 * 0.3e-12 ** 2 / FREF) * h,
        "tdc":   2 * p.tau_s ** 2 / 12 / FREF * h,
        "dac":   2 * (kdco / (F0 * FREF)) ** 2 / 12 / FREF * e,
    }
    for name, value in expected.items():
        assert found[name][0] == pytest.approx(value, rel=1e-6, abs=0), name


def test_white_tdc_noise_through_the_loop():
    # A white sequence of variance v at the TDC gives v * sum(h_k^2) at the
    # output (Parseval), h being the impulse response of H(z).
    p = parameters()
    a, ratio = 0.19, 1 / 32
    numerator = a * np.array([1, -1 + ratio])           # a (z - 1 + ratio)
    denominator = np.polyadd(np.polymul([1, 0], [1, -2, 1]), numerator)
    _, (response,) = signal.dimpulse((numerator, denominator, 1), n=4000)
    expected = math.sqrt(p.tau_s ** 2 / 12 * np.sum(response ** 2))
    f = np.linspace(1.0, FREF / 2, 400001)
    _, densities = noise.sources(p, a, ratio, 0.2e6, offset_hz=f)
    found = math.sqrt(np.trapezoid(densities["tdc"], f))
    assert found == pytest.approx(expected, rel=0.01, abs=0)


def test_white_frequency_noise_accumulates_in_the_divided_edge():
    # Open loop at exactly 600 MHz with white frequency noise alone, W =
    # 2 b + kv^2 Sv + ki^2 Si (Hz^2/Hz), held over each reference cycle with a
    # variance of W fref / 2. A divided period runs from reload to reload, a
    # share w = reload_latency / T of it in the cycle before, so its variance
    # is (w^2 + (1 - w)^2) T^2 (W fref / 2) / f0^2.
    values = typical()
    linear_band(values, 21, F0, 100, 0.2e6)
    values.update(isf_dc=0.0, vdco_flicker_corner_hz=0.0, iref_flicker_corner_hz=0.0)
    p = Parameters.from_dict(values)
    controller = Controller()
    controller.write(control.PRESET, 21 << 8 | 100)
    controller.write(control.FREQ, 3)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_OPEN_LOOP)
    controller.step(6, True, 0)
    controller.step(6, True, 0)
    loop = Loop(p, controller, seed=7)
    loop.run(20000)
    periods = np.diff(loop.record().divided_s[1:])
    b = 3 * 0.45 ** 2 * 1.55e-22 / (2 * (60e-15 * 1.5) ** 2 * (2 * math.pi) ** 2)
    white = 2 * b + (90e6 * 60e-9) ** 2 + (480e6 * 1.5e-8) ** 2
    share = 0.24e-9 * FREF
    expected = (share ** 2 + (1 - share) ** 2) * white * FREF / 2 / FREF ** 2 / F0 ** 2
    assert np.var(periods) == pytest.approx(expected, rel=0.05, abs=0)


def test_deterministic_rms_inside_the_band():
    t = np.arange(8192) / FREF
    tone = 10e-12 * np.sin(2 * np.pi * 1.2e6 * t)
    slow = 50e-12 * np.sin(2 * np.pi * 2e3 * t)
    assert noise.deterministic_rms(tone, FREF) == pytest.approx(10e-12 / math.sqrt(2), rel=0.02, abs=0)
    assert noise.deterministic_rms(tone + slow, FREF) == pytest.approx(10e-12 / math.sqrt(2), rel=0.05, abs=0)
    with pytest.raises(ValueError):
        noise.deterministic_rms(tone[:10], FREF)
    with pytest.raises(ValueError):
        noise.deterministic_rms(np.r_[tone, np.nan], FREF)


#-------------------------------------------------------------------------------
# calibration
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("factor", [1 / math.sqrt(3), 1.0, math.sqrt(3)])
def test_trim_lands_the_gain(factor):
    p = scaled_gain(factor)
    loop, controller, offset = pull_in(p, 15, 0.0, seed=3)
    loop.run(control.CAPTURE_LIMIT, until=lambda _: controller.state in (control.TRACK, control.FAILED))
    assert controller.state == control.TRACK
    band, value = controller.tables[3]
    g = loop_gain_g(p, 15, band, value / 8) * (1 + offset)
    assert controller.trim_sum == pytest.approx(6144 * g, rel=0.15, abs=0)
    a = controller.table_kp[3] / 1024 * g
    assert a == pytest.approx(0.19, rel=0.15, abs=0)
    bandwidth, peaking = analysis.bandwidth_peaking(a, 1 / 32)
    assert 1.5e6 <= bandwidth <= 2.5e6 and peaking <= 1.5


@pytest.mark.parametrize("n", [12, 13, 14, 15])
@pytest.mark.parametrize("error", [0.026, -0.026])
def test_pull_in_reaches_lock(n, error):
    p = parameters()
    loop, controller, _ = pull_in(p, n, error)
    loop.run(control.CAPTURE_LIMIT + 10, until=lambda _: controller.state in (control.TRACK, control.FAILED))
    assert controller.state == control.TRACK and controller.locked
    assert not controller.lost_lock
    assert 2 * 8 <= controller.tables[n - 12][1] >> 3 <= 255 - 16
    # the code moved the right way, against the error
    assert (controller.tables[n - 12][1] / 8 - 128) * error < 0


def test_calibration_finds_the_nearest_band_at_every_n():
    p = parameters()
    loop, controller = run.calibrate(p, first_n=15)
    assert controller.calibration_done and not controller.calibration_failed
    for n in range(12, 16):
        errors = [abs(dco_frequency(p, band, 128.0) / (n * FREF) - 1) for band in range(32)]
        chosen = controller.tables[n - 12][0]
        assert errors[chosen] <= min(errors) + 0.004
        assert controller.table_kp[n - 12] is not None


def test_calibration_fails_where_no_band_reaches():
    values = typical()
    values.update(band_low_hz=(np.array(values["band_low_hz"]) * 0.6).tolist(),
                  band_high_hz=(np.array(values["band_high_hz"]) * 0.6).tolist(),
                  kdco_hz=(np.array(values["kdco_hz"]) * 0.6).tolist())
    p = Parameters.from_dict(values)
    with pytest.raises(run.ModelError):
        run.calibrate(p)
    controller = Controller()
    loop = Loop(p, controller)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_CALIBRATE)
    loop.run(60000, until=lambda _: controller.state == control.FAILED)
    assert controller.calibration_failed
    assert (controller.band, controller.fine, controller.sel) == (0, 0, 3)


def test_loss_of_lock_searches_again():
    p = parameters()
    loop, controller = run.calibrate(p, first_n=15)
    band = controller.tables[3][0]
    assert controller.sel == 0
    loop.frequency_offset = 0.03
    loop.run(200, until=lambda _: controller.state == control.SEARCH)
    assert controller.lost_lock and controller.sel == 3
    loop.run(40000, until=lambda _: controller.state == control.TRACK)
    assert controller.locked and not controller.calibration_failed
    assert controller.tables[3][0] < band
    assert controller.sel == 0


def test_second_loss_at_one_n_fails():
    # Each band's fine range is a tenth of the example's, so N = 12 falls
    # between bands and every pull-in runs out of time.
    values = typical()
    low, high = np.array(values["band_low_hz"]), np.array(values["band_high_hz"])
    middle, span = (low + high) / 2, (high - low) / 10
    values.update(band_low_hz=(middle - span / 2).tolist(), band_high_hz=(middle + span / 2).tolist(),
                  kdco_hz=(np.array(values["kdco_hz"]) / 10).tolist())
    controller = Controller()
    loop = Loop(Parameters.from_dict(values), controller)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_CALIBRATE)
    loop.run(60000, until=lambda _: controller.state == control.FAILED)
    assert controller.calibration_failed and controller.lost_lock
    assert controller.lost_once and controller.tables[0] == (0, 0)


def test_refresh_moves_every_entry_by_the_drift():
    p = parameters()
    loop, controller = run.calibrate(p, first_n=15)
    loop.run(control.REFRESH_CYCLES)
    before = list(controller.tables)
    loop.frequency_offset = 0.001
    loop.run(control.REFRESH_CYCLES * 2 + 10)
    drifts = [after[1] - start[1] for after, start in zip(controller.tables, before)]
    # 0.1% fast is about 3 LSB low, in 8.3 bits
    assert drifts[3] == pytest.approx(-0.001 * F0 / p.kdco_hz[before[3][0]] * 8, rel=0.2, abs=0)
    # each scaled by N_n / N_current and the band slope of a DCO running faster
    bands = [entry[0] for entry in before]
    slope = control.band_slope(controller.drift_sum)
    assert slope == control.SLOPE_COLD
    for n in range(3):
        assert drifts[n] == pytest.approx(drifts[3] * (12 + n) / 15 * (1 + slope * (bands[n] - bands[3]) / 1024),
                                          abs=1)


def test_drift_scaling_known_answers():
    assert control.n_ratio(2, 2) == 1024
    assert control.n_ratio(3, 0) == 1280                # 15 / 12
    assert control.n_ratio(0, 3) == 819                 # 12 / 15 = 0.8 in 2.10 bits, 819.2 rounded
    assert control.n_ratio(1, 2) == 951                 # 13 / 14, 950.86 rounded
    assert control.kp_ratio(696, 696) == 1024
    assert control.kp_ratio(835, 696) == 1229          # 1.19971 in 2.10 bits, 1228.51 rounded
    assert control.kp_ratio(696, 835) == 854
    assert control.kp_ratio(4 * 696, 696) == control.RATIO_TOP
    assert control.kp_ratio(696, 0) == control.RATIO_TOP
    # a half rounds up, and the fraction is kept for the next refresh
    assert control.scaled_drift(-96, 1228) == (-115, 384)
    assert control.scaled_drift(96, 1228) == (115, 640)
    assert control.scaled_drift(1, 512) == (1, 0)
    assert control.scaled_drift(-1, 512) == (0, 0)
    total, residue = 0, control.HALF_RATIO
    for _ in range(16):
        move, residue = control.scaled_drift(-6, 1100, residue)
        total += move
    assert total == round(-6 * 16 * 1100 / 1024)


def test_hop_offset_known_answers():
    # (25.4 + 36.0) (N_new - N_old) / N_new TDC codes over g = 0.19 / (Kp / 1024):
    # 44.2, -55.2 and 88.4
    assert control.hop_step_offset(0, 3, 700) == 44
    assert control.hop_step_offset(3, 0, 700) == -55
    assert control.hop_step_offset(1, 1, 700) == 0
    assert control.hop_step_offset(0, 3, 1400) == 88
    assert control.hop_step_offset(0, 3, 8191) == 255
    assert control.hop_step_offset(3, 0, 8191) == -255
    for target, n in enumerate(range(12, 16)):
        assert control.HOP_COEFFICIENT[target] == round(2 ** 16 * 61.4 / (control.TRIM_NUMERATOR / 6144) / n)


def test_first_refresh_after_a_relock_carries_nothing():
    p = parameters()
    loop, controller = run.calibrate(p, first_n=15)
    before = list(controller.tables)
    controller.table_integrator[3] += 5 << 3
    loop.run(control.REFRESH_CYCLES + 10)
    assert controller.tables[:3] == before[:3]
    assert abs(controller.tables[3][1] - before[3][1]) <= 4


def test_entry_past_carry_low_takes_the_band_below_and_its_step():
    p = parameters()
    loop, controller = run.calibrate(p, first_n=15)
    loop.run(control.REFRESH_CYCLES)
    band, value = controller.tables[0]
    pair = band - 1
    step = controller.pair_step[pair] if controller.pair_known[pair] else controller.table_step[0]
    controller.table_integrator[0] = (control.CARRY_LOW << 3) + 2
    loop.frequency_offset = 0.001
    loop.run(control.REFRESH_CYCLES + 10)
    moved_band, moved = controller.tables[0]
    assert moved_band == band - 1 and not controller.stale[0]
    # the drift of one refresh, about 3 codes, moves it as well
    assert abs(moved - ((control.CARRY_LOW << 3) + 2 + step)) <= 6 << 3


def test_entry_near_a_rail_goes_stale_and_its_hop_searches():
    # Only an entry at an end band can go stale, as any other takes the
    # next band past CARRY_LOW or CARRY_HIGH. Band 0 lies 21 bands below the
    # current entry, so the band slope leaves it a thirteenth of the drift,
    # and the drift rises by 0.1 % a refresh to 0.8 % here.
    p = parameters()
    loop, controller = run.calibrate(p, first_n=15)
    loop.run(control.REFRESH_CYCLES)
    controller.table_band[0] = 0
    controller.table_integrator[0] = 17 << 3
    for k in range(1, 9):
        loop.frequency_offset = 0.001 * k
        loop.run(control.REFRESH_CYCLES)
    assert controller.state == control.TRACK
    assert controller.stale[0] and 16 << 3 <= controller.tables[0][1] <= 17 << 3
    assert controller.read(control.STATUS) >> 5 & 1
    controller.write(control.FREQ, 0)
    loop.run(control.REFRESH_CYCLES, until=lambda _: controller.state != control.TRACK)
    assert controller.state == control.SEARCH and controller.s == 0


def test_last_pending_freq_wins():
    p = parameters()
    controller = Controller()
    loop = Loop(p, controller)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_CALIBRATE)
    loop.run(10)
    assert controller.read(control.STATUS) >> 2 & 1 == 0
    controller.write(control.FREQ, 1)
    loop.run(10)
    assert controller.read(control.STATUS) >> 2 & 1
    controller.write(control.FREQ, 1 << 2 | 2)
    loop.run(80000, until=lambda _: controller.state == control.TRACK and controller.current == 2)
    assert controller.locked and controller.calibration_done
    assert (controller.s, controller.sel) == (2, 1)


#-------------------------------------------------------------------------------
# hops
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [(12, 15), (15, 12)])
def test_hop_phase_step_from_reload_latency(old, new):
    # Open loop, band A at exactly old * fref and band B at new * fref, each at
    # code 100. S changes at edge k and the band at k+1, and the counters took
    # S at the reload reload_latency_s before edge k+1, so the divided cycle
    # counts new DCO cycles of which those in that interval run at the old
    # frequency: the edge comes later by latency (1 - f_old / f_new).
    values = typical()
    linear_band(values, 10, old * FREF, 100, 0.15e6)
    linear_band(values, 11, new * FREF, 100, 0.15e6)
    low, high = np.array(values["band_low_hz"]), np.array(values["band_high_hz"])
    if old > new:
        values["band_low_hz"], values["band_high_hz"] = low.tolist(), high.tolist()
        for name in ("band_low_hz", "band_high_hz", "kdco_hz"):
            column = list(values[name])
            column[10], column[11] = column[11], column[10]
            values[name] = column
        band_old, band_new = 11, 10
    else:
        band_old, band_new = 10, 11
    for name in ("band_low_hz", "band_high_hz"):
        column = np.array(values[name])
        column[:10] = column[10] * np.linspace(0.6, 0.95, 10)
        column[12:] = column[11] * np.linspace(1.05, 1.5, 20)
        values[name] = column.tolist()
    p = Parameters.from_dict(values)

    controller = Controller()
    controller.write(control.PRESET, band_old << 8 | 100)
    controller.write(control.FREQ, old - 12)
    controller.write(control.CTRL, control.CTRL_ENABLE | control.CTRL_OPEN_LOOP)
    controller.step(6, True, 0)
    controller.step(6, True, 0)
    loop = Loop(p, controller)
    loop.run(5)
    # In open loop S follows a FREQ write at its edge and the band a PRESET
    # write one edge later, so both given at one edge lead S by one edge.
    loop.run(4, writes={1: [(control.FREQ, new - 12), (control.PRESET, band_new << 8 | 100)]})
    loop.run(5)
    record = loop.record()
    edge = hop.hop_edge(record.s)
    assert record.band[edge] == band_old and record.band[edge + 1] == band_new
    offsets = record.offsets()
    jump = offsets[edge + 2] - offsets[edge]
    expected = p.reload_latency_s * (1 - old / new)
    assert jump == pytest.approx(expected, abs=0.05e-12)
    assert np.allclose(offsets[edge + 2:], offsets[edge + 2], atol=1e-15)


def test_settle_time_known_answers():
    target = 600e6
    record = np.full(400, target)
    record[:3] = 480e6
    assert hop.settle_time(record, target, 0, 25e-9) == pytest.approx(75e-9, rel=1e-9, abs=0)
    late = record.copy()
    late[10] = target * 1.0015
    assert hop.settle_time(late, target, 0, 25e-9) == pytest.approx(275e-9, rel=1e-9, abs=0)
    early = record.copy()
    early[5] = target * 0.9985
    assert hop.settle_time(early, target, 0, 25e-9) == pytest.approx(150e-9, rel=1e-9, abs=0)
    inside = record.copy()
    inside[10] = target * 1.0009
    assert hop.settle_time(inside, target, 0, 25e-9) == pytest.approx(75e-9, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        hop.settle_time(record[:100], target, 0, 25e-9)
    with pytest.raises(ValueError):
        hop.settle_time(np.r_[record, np.nan], target, 0, 25e-9)


def test_hop_loads_band_one_cycle_after_s():
    p = parameters()
    loop, controller = run.calibrate(p, first_n=12)
    loop.run(300)
    edge, record = run.hop_to(loop, controller, 15)
    assert record.s[edge] == 3 and record.s[edge - 1] == 0
    assert record.band[edge] == controller.tables[0][0]
    assert record.band[edge + 1] == controller.tables[3][0]
    offset = control.hop_step_offset(0, 3, controller.table_kp[3])
    assert offset > 10
    assert record.fine[edge + 1] == (controller.tables[3][1] >> 3) + offset
    assert not controller.lost_lock


#-------------------------------------------------------------------------------
# phase step and the whole run
#-------------------------------------------------------------------------------
def test_step_response_pulls_back():
    p = parameters()
    lock = -p.lock_lead_s
    offsets = run.step_response(p, lock, 1e-9, 100, step_edge=5)
    assert offsets[0] == pytest.approx(lock, abs=1e-15)
    assert np.all(np.abs(offsets[:5] - lock) < 2.5 * p.tau_s)
    assert offsets[5] == pytest.approx(lock - 1e-9, abs=20e-12)
    # The divided edge now leads by a nanosecond more, so the DCO slows and
    # the offset climbs back, by about 2 * 6 Kp g tau a cycle while saturated.
    climb = np.diff(offsets[7:15])
    g = loop_gain_g(p, 15)
    kp = round(0.19 / g * 1024) / 1024
    assert np.all(climb > 0)
    assert np.median(climb) == pytest.approx(12 * kp * g * p.tau_s, rel=0.15, abs=0)
    assert np.all(np.abs(offsets[-20:] - lock) < 2.5 * p.tau_s)


def test_run_of_the_typical_corner():
    figures = run.run(typical(), jitter_cycles=4096)
    assert 1.5 <= figures["bandwidth_min_mhz"] <= figures["bandwidth_max_mhz"] <= 2.5
    assert figures["bandwidth_mhz"] in (figures["bandwidth_min_mhz"], figures["bandwidth_max_mhz"])
    assert 0 < figures["peaking_db"] <= 1.5
    assert 0.025 - 1e-9 <= figures["hop_settle_us"] <= 2
    assert figures["jitter_ps"] == pytest.approx(math.hypot(figures["jitter_random_ps"],
                                                            figures["jitter_deterministic_ps"]))
    parts = figures["jitter_by_source_ps"]
    assert figures["jitter_random_ps"] == pytest.approx(math.sqrt(sum(parts[name] ** 2
                                                                      for name in noise.RANDOM_SOURCES)))
    assert 0 < figures["jitter_deterministic_ps"] < 15


@pytest.mark.parametrize("values, worst", [([1.9e6, 2.6e6, 2.0e6], 2.6e6), ([2.6e6, 1.9e6], 2.6e6),
                                           ([1.4e6, 2.3e6], 1.4e6), ([2.3e6, 1.4e6], 1.4e6)])
def test_bandwidth_farthest_from_centre(values, worst):
    assert run.farthest_from_centre(values) == worst


#-------------------------------------------------------------------------------
# parameters
#-------------------------------------------------------------------------------
def test_parameters_round_trip():
    p = parameters()
    again = Parameters.from_dict(p.to_dict())
    assert again.to_dict() == p.to_dict()
    assert p.tau_s == pytest.approx(27.5e-12, rel=0.01, abs=0)
    assert dco_slope(p, 21, 127.5) == pytest.approx(p.kdco_hz[21])


def bad(**changes):
    values = typical()
    for key, value in changes.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    return values


@pytest.mark.parametrize("values", [
    bad(kdco_hz=None),
    bad(corner=None),
    bad(band_low_hz=[400e6] * 31),
    bad(tdc_thresholds_s=typical()["tdc_thresholds_s"][::-1]),
    bad(lock_lead_s=1e-9),
    bad(kv_hz_per_v="ninety"),
    bad(kv_hz_per_v=float("nan")),
    bad(ki_hz_per_rel=-1.0, abs=0),
    bad(band_low_hz=[float("inf")] * 32),
    bad(kdco_hz=[10e6] * 32),
    bad(ring_phase_noise_dbc_hz=-98.0, ring_flicker3_corner_hz=1e5),
    bad(isf_rms=None),
    bad(reload_latency_s=0.1e-9),
    bad(spare_figure=1.0),
    bad(band_high_hz=typical()["band_low_hz"]),
])
def test_garbled_parameters_fail(values):
    with pytest.raises(ParameterError):
        Parameters.from_dict(values)


def test_parameters_must_be_a_dict():
    with pytest.raises(ParameterError):
        Parameters.from_dict([("corner", "tt")])


def test_carry_bit_is_the_trailing_ones_of_the_lower_band():
    assert [control.carry_bit(pair) for pair in (0, 1, 3, 7, 15, 14, 22, 23, 30)] == [0, 1, 2, 3, 4, 0, 0, 3, 0]


def test_grown_step_known_answers():
    assert control.grown_step(664, 0) == 664
    assert control.grown_step(664, 2) == 687              # 664 (1 + 36 / 1024), 687.3 floored
    assert control.grown_step(664, -2) == 640             # 640.7 floored
    assert control.grown_step(1500, 10) == 8 * control.STEP_MAX + 7
    assert control.grown_step(200, -30) == 8 * control.STEP_MIN


def test_unmeasured_pair_takes_its_carry_bits_step_and_the_drift_since_calibration():
    c = control.Controller()
    c.measured_pair(14, 664)                               # 83 codes, a carry into bit 0
    assert c.pair_or(14, 999) == 664
    assert c.pair_or(16, 999) == 687                       # bit 0, two bands up
    assert c.pair_or(15, 999) == 999                       # bit 4, never measured
    c.measured_pair(15, 1000)
    assert c.pair_or(15, 999) == 1000 and c.class_pair[4] == 15
    # warmer: every step 8 codes smaller than at calibration, and kept as at calibration
    c.step_drift = 64 << 10
    assert c.pair_or(14, 999) == 600 and c.pair_or(16, 999) == 623
    c.measured_pair(18, 700)
    assert c.pair_step[18] == 764 and c.pair_or(18, 999) == 700
    assert c.pair_or(20, 999) == grown_step_less(764, 2, 64)
    c.enter_wait()
    assert c.pair_or(14, 999) == 999 and c.step_drift == 0


def grown_step_less(step, bands, change):
    return min(max(control.grown_step(step, bands) - change, 8 * control.STEP_MIN), 8 * control.STEP_MAX + 7)


def test_logic_n_ratio_table_is_the_copys():
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "rtl/pll_ctrl.sv").read_text()
    body = text[text.index("function automatic logic [11:0] n_ratio"):]
    body = body[:body.index("endfunction")]
    table = {int(key, 16): int(value) for key, value in re.findall(r"4'h([0-9a-f]): return 12'd(\d+)", body)}
    table[15] = int(re.search(r"default: return 12'd(\d+)", body).group(1))
    assert len(table) == 16
    for n in range(4):
        for m in range(4):
            assert table[n << 2 | m] == control.n_ratio(m, n), (m, n)

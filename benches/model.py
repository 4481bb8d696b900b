#-------------------------------------------------------------------------------
# model.py  Block measurements that feed the phase-domain model
#-------------------------------------------------------------------------------
import json
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import dco, prescaler, tdc
from clockgen import blocks, measure, ngspice, noise, shared
from loopmodel import measured
from loopmodel import run as loop_run

FREF = 40e6
TARGET = 600e6
PARAMETERS = "model_parameters.json"

# impulse sensitivity
KICKS = 24
KICK_SPACING = 5                # DCO periods from one kick to the next
KICK_SETTLE = 2                 # periods from a kick to its window
KICK_SPAN = 2                   # periods in each window
KICK_CHARGE = 10e-15            # about 1 % of the node's charge swing
KICK_WIDTH = 20e-12
KICK_STEPS = 100                # time steps per period
KICK_WARM = 25e-9               # running before the first kick

# bias points over the cycle
POINTS = 6
NOISE_SWEEP = "dec 10 1k 100meg"
RING_OUTPUTS = (("ring", "v(out_n1)"),)
SUPPLY_OUTPUTS = (("vdco", "v(vdco)"), ("mirror", "v(out_replica)"), ("iref", "v(out_iref)"))
RING_FIT = (1e3, 1e8)
WHITE_BAND = (5e6, 2e7)         # the top of the loop's noise band

# sensitivities
VDCO_STEP = 10e-3
IREF_STEP = 0.02
SENSE_STOP = 38e-9
SENSE_FROM = 14e-9
SENSE_STEPS = 100

RELOAD_MHZ = 600.0
RELOAD_CELLS = ("counters", "prescaler45")      # dco_core where it is extracted flat
TDC_CELLS = ("tdc",)

# band table sweep
DECK = Path(__file__).with_suffix(".sp")
SPLIT = 16                      # bands below run with a longer time step
F_LOW = 0.8e9                   # fastest of the lower bands at the fast corner
F_HIGH = 1.4e9                  # fastest band at the fast corner
LOW_WINDOW = 17e-9              # frequency is averaged over this, four periods at least
HIGH_WINDOW = 12e-9
GAIN_WINDOW = 30e-9


#-------------------------------------------------------------------------------
# deck pieces
#-------------------------------------------------------------------------------
def dco_body():
    """The dco bench's circuit, with iref_dco read through an ammeter."""
    body = DECK.read_text().split("\n", 1)[1]
    body, found = re.subn(r"^(xbias\s+vdd\s+0\s+en\s+vref\s+iref_ldo\s+)iref_dco(\s+bias)\s*$",
                          r"\1iref_bias\2\nvmeter iref_bias iref_dco 0", body, flags=re.M)
    if found != 1:
        raise ngspice.SimError("the dco deck's bias instance was not found")
    return f'.include "{dco.CELLS}"\n' + body


def fixed_codes(band, fine, vdd):
    """Code sources held at one band and fine code."""
    return dco.sources([(band, fine)], np.array([0.0]), vdd)


def without_ldo(body, vdco_level, iref_level):
    """vdco from a source at vdco_level + vdco_step, and iref_dco raised by iref_step.

    The LDO stays in, driving only its own output, so the bias carries its
    usual load.
    """
    body, found = re.subn(r"^(xldo\s+vdd\s+0\s+en\s+vref\s+iref_ldo\s+)vdco(\s+ldo)\s*$",
                          r"\1ldo_out\2", body, flags=re.M)
    if found != 1:
        raise ngspice.SimError("the dco deck's LDO instance was not found")
    return body + "\n".join(["",
                             "vforce_vdco vdco 0 {vdco_level + vdco_step}",
                             "iextra 0 iref_dco {iref_level * iref_step}",
                             "cw_ldo_out ldo_out 0 10f",
                             f".param vdco_level = {vdco_level:.6f} iref_level = {iref_level:.6e}",
                             ".param vdco_step = 0 iref_step = 0"])


#-------------------------------------------------------------------------------
# band table and gain
#-------------------------------------------------------------------------------
def band_table(corner):
    """DCO frequency of every band at fine codes 0 and 255.

    The sweep uses the dco bench's code sources and frequency reader on the
    model's own deck, which still changes code every few nanoseconds, so the
    table is not the settled one that the dco bench reads.
    """
    lower = [(band, fine) for band in range(SPLIT) for fine in (0, dco.FINE_TOP)]
    upper = [(band, fine) for band in range(SPLIT, dco.BANDS) for fine in (0, dco.FINE_TOP)]
    slow, _ = dco.frequencies("model_bands_lower", lower, corner, F_LOW, LOW_WINDOW, circuit=DECK)
    fast, _ = dco.frequencies("model_bands_upper", upper, corner, F_HIGH, HIGH_WINDOW, circuit=DECK)
    found = np.concatenate([slow, fast])
    low, high = found[0::2], found[1::2]
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0) or np.any(high <= low):
        raise measure.MeasureError("frequency does not rise with the band and fine codes")
    return low, high


def nearest_band(low, high, target=TARGET):
    holds = np.nonzero((low <= target) & (high >= target))[0]
    if holds.size == 0:
        raise measure.MeasureError(f"no band covers {target / 1e6:.0f} MHz")
    return int(holds[np.argmin(np.abs(0.5 * (low[holds] + high[holds]) - target))])


def gain(band, corner, fastest):
    """Kdco at one band, and its mid-code frequency, from alternating codes."""
    below, above = (band, dco.FINE_MID - dco.KDCO_SPAN), (band, dco.FINE_MID + dco.KDCO_SPAN)
    found, _ = dco.frequencies(f"model_gain_b{band}", [below, above, below, above, below], corner,
                               1.2 * fastest, GAIN_WINDOW, circuit=DECK, cycle=dco.CYCLE)
    rises = [found[k] - 0.5 * (found[k - 1] + found[k + 1]) for k in (1, 3)]
    kdco = np.mean(rises) / (2 * dco.KDCO_SPAN)
    if kdco <= 0:
        raise measure.MeasureError(f"band {band}: frequency does not rise with the fine code")
    return kdco, 0.5 * (np.mean(found[0::2]) + np.mean(found[1::2]))


#-------------------------------------------------------------------------------
# TDC
#-------------------------------------------------------------------------------
def tdc_figures(corner):
    """TDC thresholds, sign flip, lock lead and clock-to-output at the corner, once a signoff run."""
    return shared.once(corner, "tdc_figures", TDC_CELLS, lambda: simulated_tdc_figures(corner))


def simulated_tdc_figures(corner):
    level = corner.vdd / 2
    sign_errors, freq_errors, delays = tdc.sign_run(level)
    coarse, seen, skew = tdc.coarse_run(level)
    levels, trials = tdc.thresholds(coarse, level)
    flip = blocks.sign_flip(seen + trials) + skew
    levels = levels + skew
    return dict(thresholds=levels, flip=flip, lock=blocks.lock_lead(levels), sign_errors=sign_errors,
                freq_errors=freq_errors, clk_to_q=float(delays.max()))


#-------------------------------------------------------------------------------
# counters
#-------------------------------------------------------------------------------
PRESCALER_ONLY = """xcore  vdd vss psc_in mod psc_out prescaler_only
.subckt prescaler_only vdd vss psc_in mod psc_out
xpsc   vdd vss psc_in mod psc_out prescaler45
.ends prescaler_only"""


def reload_transient(vdd, mhz, name):
    """The prescaler bench's deck with the prescaler alone in place of the stopped dco_core.

    The ring, bank, DAC and level shifter sit idle in that deck and take most
    of its time. The wrapper keeps the prescaler's path, xcore.xpsc, so the
    start state is set as the prescaler bench sets it. The extracted cell is
    flat, so there the deck keeps the whole stopped core.
    """
    title, body = prescaler.deck()
    if prescaler.nested():
        body, found = re.subn(r"^xcore\s.*\n\+.*dco_core\s*$", PRESCALER_ONLY, body, flags=re.M)
        if found != 1:
            raise ngspice.SimError("the prescaler deck's dco_core instance was not found")
        # The bias and LDO feed only the stopped core, so they go with it.
        feeds = ("xbias", "xldo", "cw_dco", "cw_iref_dco", "cw_vref", "cw_iref_ldo", "cw_vdco")
        body, dropped = re.subn(rf"^({'|'.join(feeds)})\s.*$", "", body, flags=re.M)
        if dropped != len(feeds):
            raise ngspice.SimError("the prescaler deck's core supplies were not found")
    period = 1e-6 / mhz
    edge = min(0.05 * period, 50e-12)
    release = prescaler.RESET * period
    stop = release + 76 * period
    settled = " ".join(f"v({prescaler.node(f'g{k}')})={vdd if k % 2 else 0}" for k in range(1, 6))
    text = f"""{body}
.ic {settled}
.param vdd     = {vdd}
.param period  = {period:.6e}
.param edge    = {edge:.6e}
.param release = {release:.6e}
.option method=trap
.tran {period / 50:.6e} {stop:.6e} 0 {period / 50:.6e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(psc_out) v(div) v(s0) v(s1)
.endc
"""
    ngspice.run(text, name, title)
    data = ngspice.vectors(ngspice.folder() / f"{name}.dat")
    data["period"] = period
    data["release"] = release
    return data


def reload_figures(corner):
    """Reload timing and division at 600 MHz, with S stepped on every div edge, once a signoff run."""
    cells = RELOAD_CELLS if prescaler.nested() else ("counters", "dco_core")
    return shared.once(corner, "reload_figures", cells, lambda: simulated_reload_figures(corner.vdd))


def simulated_reload_figures(vdd):
    data = reload_transient(vdd, RELOAD_MHZ, "model_reload")
    counted = prescaler.counts(data)
    if not prescaler.divides(counted):
        raise measure.MeasureError(f"the divider does not count N = 12 to 15 (reload counts {counted})")
    t, level = data["time"], vdd / 2
    late = t > data["release"]
    div = measure.crossings(t[late], data["v(div)"][late], level)
    pulses = measure.crossings(t, data["v(psc_out)"], level)
    changes = np.sort(np.concatenate([measure.crossings(t, data[f"v({bit})"], level, "both") for bit in ("s0", "s1")]))
    rows = blocks.reloads(div, pulses, changes, data["period"])

    # Each count runs from its reload to the next and takes the S held at its
    # reload, so the div interval that it makes is 12 + S.
    held = blocks.held_codes(t, data["v(s1)"], data["v(s0)"], vdd, [r["reload"] for r in rows])
    rule = all(round(r["div_cycles"]) == 12 + s and round(r["reload_cycles"]) == 12 + s
               for r, s in zip(rows, held))
    return dict(rule=rule, to_div=float(np.mean([r["to_div"] for r in rows])),
                setup=float(min(r["setup"] for r in rows)),
                hold=float(min(r["hold"] for r in rows)),
                held=held,
                div_cycles=[round(r["div_cycles"], 3) for r in rows],
                reload_cycles=[round(r["reload_cycles"], 3) for r in rows],
                counted=[int(n) for n in counted])


#-------------------------------------------------------------------------------
# impulse sensitivity
#-------------------------------------------------------------------------------
def kick_deck(band, fine, corner, estimate):
    """Reference and kicked runs of the DCO in one session.

    Kick k sits k (KICK_SPACING + 1 / KICKS) periods after the first, so the
    kicks step through the cycle. An error in the period estimate only
    stretches the step, and the phases are read afterwards from the reference
    run.
    """
    period = 1 / estimate
    starts = KICK_WARM + period * np.arange(KICKS) * (KICK_SPACING + 1 / KICKS)
    stop = starts[-1] + (KICK_SETTLE + KICK_SPAN + 1) * period
    step = period / KICK_STEPS
    pulse = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + 0.25 * KICK_WIDTH:.6e} {{kick * {pulse:.6e}}}",
                   f"{start + 0.75 * KICK_WIDTH:.6e} {{kick * {pulse:.6e}}}", f"{start + KICK_WIDTH:.6e} 0"]
    probes = "v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.vn) v(vdco) v(dco) v(xdco.ngate)"
    lines = [dco_body(), *fixed_codes(band, fine, corner.vdd),
             "* test charge into ring node n1",
             "ikick 0 xdco.n1 pwl(" + " ".join(points) + ")",
             ".param kick = 0",
             ".control",
             "set num_threads=1",
             f"save {probes}",
             f"tran {step:.4e} {dco.PRE_RUN:.4e} 0 {step:.4e}",
             f"meas tran vn_running avg v(xdco.vn) from={dco.PRE_RUN / 2:.4e} to={dco.PRE_RUN:.4e}",
             "alterparam vn_start = $&vn_running",
             "reset",
             f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata model_isf_reference.txt {probes}",
             "alterparam kick = 1",
             "reset",
             f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             f"wrdata model_isf_kicked.txt {probes}",
             ".endc"]
    return "\n".join(lines), starts


def kicks(band, fine, corner, estimate):
    text, starts = kick_deck(band, fine, corner, estimate)
    ngspice.run(text, "model_isf", title="model bench: ring impulse sensitivity by charge kicks")
    reference = ngspice.vectors(ngspice.folder() / "model_isf_reference.txt")
    kicked = ngspice.vectors(ngspice.folder() / "model_isf_kicked.txt")
    return reference, kicked, starts


def ring_edges(wave):
    """Rising crossings of n1 at the middle of its swing, after the warm-up."""
    t, v = wave["time"], wave["v(xdco.n1)"]
    late = t > KICK_WARM / 2
    middle = 0.5 * (v[late].max() + v[late].min())
    return measure.crossings(t, v, middle), middle


def bias_points(wave, edges):
    """Ring node voltages at POINTS phases of the last period before the first kick."""
    period = np.median(np.diff(edges))
    first = edges[edges < KICK_WARM - period][-1]
    phases = np.arange(POINTS) / POINTS
    t = wave["time"]
    points = []
    for phase in phases:
        at = first + phase * period
        points.append({node: float(np.interp(at, t, wave[f"v(xdco.{node})"])) for node in ("n1", "n2", "n3", "vn")})
    return phases, points


#-------------------------------------------------------------------------------
# noise at the bias points
#-------------------------------------------------------------------------------
def noise_deck(body, points, outputs, capacitance):
    """Ring nodes and vn forced at each bias point, with .noise of the given outputs.

    Ammeters read the current into each forced node, and current-controlled
    sources turn it into a voltage that .noise can take as its output. vn is
    forced at its running level too, because its decoupling capacitor holds it
    there in the cycle; the sink's noise then goes into vn's source and is read
    from a replica of the sink on the same filtered gate, whose gate adds about
    8 % to the filter's capacitance. The sparse solver is named because KLU
    breaks .noise.
    """
    nodes = ("n1", "n2", "n3", "vn")
    lines = [body,
             ".option sparse",
             "* ring nodes and vn forced through ammeters",
             *[f"vforce_{node} force_{node} 0 dc {{v_{node}}} ac {1 if node == 'n1' else 0}\n"
               f"vsense_{node} force_{node} xdco.{node} 0" for node in nodes],
             "* replica of the ring sink, drain at vn",
             "vsense_replica force_vn replica_drain 0",
             "xreplica replica_drain xdco.ngate 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=80 mult=80 "
             "ad=0.725 as=0.725 pd=5.58 ps=5.58",
             "hsense_n1 out_n1 0 vsense_n1 1",
             "hsense_replica out_replica 0 vsense_replica 1",
             "hsense_iref out_iref 0 vmeter 1",
             ".param " + " ".join(f"v_{node}={points[0][node]:.6f}" for node in nodes),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    plot = 1
    for index, point in enumerate(points):
        if index:
            lines += ["alterparam " + " ".join(f"v_{node}={point[node]:.6f}" for node in nodes), "reset"]
        lines += ["op",
                  "let iref_a = i(vmeter)", "let vdco_v = v(vdco)", "let replica_a = i(vsense_replica)",
                  f"echo \"point{index} iref_a = $&iref_a vdco_v = $&vdco_v replica_a = $&replica_a\""]
        for name, output in outputs:
            lines += [f"noise {output} vforce_n1 {NOISE_SWEEP}",
                      f"setplot noise{plot}",
                      f"wrdata model_noise_{name}{index}.txt onoise_spectrum"]
            plot += 2
        # The node's capacitance is read at 5 GHz, near the rate of its edges.
        # At 10 MHz the conducting devices join it to the vdco decoupling
        # capacitor and read up to 100 pF.
        if capacitance:
            lines += ["ac lin 1 5g 5g",
                      "let node_c = abs(imag(i(vsense_n1))) / (2 * pi * 5e9)",
                      f"echo \"point{index} node_c = $&node_c\""]
    lines.append(".endc")
    return "\n".join(lines)


def noise_run(name, body, points, outputs, capacitance=False):
    """Noise spectra of each output at each bias point, with the operating points."""
    text, _ = ngspice.run(noise_deck(body, points, outputs, capacitance), name,
                          title=f"model bench: {name.replace('_', ' ')} at the ring's bias points")
    op = {}
    for line in re.findall(r"^point\d+ .*$", text, re.M):
        index = int(line.split()[0][5:])
        for key, value in re.findall(r"(\w+) = (\S+)", line):
            op.setdefault(index, {})[key] = float(value)
    wanted = {"iref_a", "vdco_v", "replica_a"} | ({"node_c"} if capacitance else set())
    if len(op) != len(points) or any(set(values) != wanted for values in op.values()):
        raise ngspice.SimError(f"{name}: the run did not print every operating point")

    spectra = {}
    for kind, _ in outputs:
        rows = []
        for index in range(len(points)):
            wave = ngspice.vectors(ngspice.folder() / f"model_noise_{kind}{index}.txt")
            rows.append(wave["onoise_spectrum"] ** 2)
        spectra[kind] = np.array(rows)
    frequency = wave["frequency"]
    names = [kind for kind, _ in outputs]
    for first, second in zip(names, names[1:]):
        if np.allclose(spectra[first], spectra[second], rtol=1e-6, atol=0):
            raise ngspice.SimError(f"{name}: two noise spectra are the same: a plot was not selected")
    if len(points) > 1 and np.allclose(spectra[names[0]][0], spectra[names[0]][1], rtol=1e-6, atol=0):
        raise ngspice.SimError(f"{name}: two bias points gave the same spectrum")
    return frequency, spectra, op


def noise_figures(band, fine, corner, points, vdco_level):
    """Ring device noise with vdco forced, then LDO, mirror and bias noise with the LDO running.

    vdco is forced for the ring's own noise because the LDO's noise would
    otherwise reach n1 through the conducting PMOS and be counted twice. The
    supply noise is read at the two points where n1 crosses the middle of its
    swing, where the forced ring draws about its running current.
    """
    codes = fixed_codes(band, fine, corner.vdd)
    forced = "\n".join([without_ldo(dco_body(), vdco_level, 20e-6), *codes])
    frequency, ring, ring_op = noise_run("ring_noise", forced, points, RING_OUTPUTS, capacitance=True)
    crossing = [points[0], points[POINTS // 2]]
    running = "\n".join([dco_body(), *codes])
    again, supply, supply_op = noise_run("supply_noise", running, crossing, SUPPLY_OUTPUTS)
    if not np.allclose(frequency, again, rtol=1e-9, atol=0):
        raise ngspice.SimError("the two noise runs used different frequencies")
    return frequency, {**ring, **supply}, ring_op, supply_op


#-------------------------------------------------------------------------------
# sensitivities
#-------------------------------------------------------------------------------
def sensitivity(band, fine, corner, vdco_level, iref_level, vn_level, estimate):
    """DCO frequency at the running vdco and iref_dco, and with each raised a little."""
    step = 1 / (estimate * SENSE_STEPS)
    cases = [("base", 0.0, 0.0), ("vdco", VDCO_STEP, 0.0), ("iref", 0.0, IREF_STEP)]
    lines = [without_ldo(dco_body(), vdco_level, iref_level), *fixed_codes(band, fine, corner.vdd),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"alterparam vn_start = {vn_level:.6f}"]
    for name, dv, di in cases:
        lines += [f"alterparam vdco_step = {dv}", f"alterparam iref_step = {di}", "reset",
                  "save v(dco)",
                  f"tran {step:.4e} {SENSE_STOP:.4e} 0 {step:.4e}",
                  f"wrdata model_sense_{name}.txt v(dco)"]
    lines.append(".endc")
    ngspice.run("\n".join(lines), "model_sense", title="model bench: DCO frequency against vdco and iref_dco")
    found = {}
    for name, _, _ in cases:
        wave = ngspice.vectors(ngspice.folder() / f"model_sense_{name}.txt")
        late = wave["time"] >= SENSE_FROM
        found[name] = dco.frequency(wave["time"][late], wave["v(dco)"][late], corner.vdd / 2, dco.CYCLE)
    kv = (found["vdco"] - found["base"]) / VDCO_STEP
    ki = (found["iref"] - found["base"]) / IREF_STEP
    return kv, ki, found["base"]


#-------------------------------------------------------------------------------
# run
#-------------------------------------------------------------------------------
def cpu():
    """CPU seconds of this process and the simulations it has waited for.

    The hop deck's runs, which go beside the block figures, count in the
    laps in which they end.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + usage.ru_utime + usage.ru_stime


def measure_blocks():
    corner = ngspice.corner()
    vdd = corner.vdd
    clock = {}

    def lap(name, since):
        clock[name] = round(cpu() - since, 1)
        return cpu()

    start = cpu()

    # band table and gain
    low, high = band_table(corner)
    band = nearest_band(low, high)
    kdco, middle = gain(band, corner, high[band])
    fine = int(np.clip(round(dco.FINE_MID + (TARGET - middle) / kdco), 0, dco.FINE_TOP))
    # Other bands take their mean slope over the fine range, scaled by the
    # measured band's ratio of mid-code gain to mean slope.
    slope = (high - low) / dco.FINE_TOP
    kdco_bands = slope * kdco / slope[band]
    start = lap("bands_and_gain", start)

    # TDC
    tdc_found = tdc_figures(corner)
    start = lap("tdc", start)

    # counters
    reload = reload_figures(corner)
    start = lap("counters", start)

    # kicked and reference runs
    reference, kicked, starts = kicks(band, fine, corner, middle + (fine - dco.FINE_MID) * kdco)
    edges, _ = ring_edges(reference)
    edges_kicked, _ = ring_edges(kicked)
    running = edges[edges > KICK_WARM / 2]
    period = float(np.median(np.diff(running)))
    f_running = 1 / period
    late = reference["time"] > KICK_WARM / 2
    swing = float(reference["v(xdco.n1)"][late].max() - reference["v(xdco.n1)"][late].min())
    vdco_level = float(np.mean(reference["v(vdco)"][late]))
    vn_level = float(np.mean(reference["v(xdco.vn)"][late]))
    phases, points = bias_points(reference, edges)
    start = lap("kicks", start)

    # noise at the bias points, which also gives the node capacitance
    frequency, spectra, ring_op, op = noise_figures(band, fine, corner, points, vdco_level)
    capacitance = float(np.mean([ring_op[k]["node_c"] for k in ring_op]))
    charge_max = capacitance * swing

    # impulse sensitivity, and the ring's noise seen through it
    kick_phases, shifts, period = noise.kick_shifts(running, edges_kicked[edges_kicked > KICK_WARM / 2],
                                                    starts + KICK_WIDTH / 2,
                                                    KICK_SETTLE * period, KICK_SPAN * period)
    gamma = noise.isf(kick_phases, shifts, period, KICK_CHARGE, charge_max)
    isf_rms, isf_dc = noise.isf_stats(kick_phases, gamma)
    order = np.argsort(kick_phases)
    at_points = np.interp(phases, kick_phases[order], gamma[order], period=1.0)
    ring = noise.weighted_density(at_points, spectra["ring"])
    ring_white, ring_corner, ring_spread = noise.flicker_fit(frequency, ring, *RING_FIT)

    # supply, bias and mirror, relative to their currents
    vdco_psd = spectra["vdco"].mean(axis=0)
    vdco_white, vdco_corner = noise.plateau(frequency, vdco_psd, *WHITE_BAND)
    iref_level = float(np.mean([abs(op[k]["iref_a"]) for k in op]))
    iref_psd = spectra["iref"].mean(axis=0) / iref_level ** 2
    iref_white, iref_corner = noise.plateau(frequency, iref_psd, *WHITE_BAND)
    sink_level = float(np.mean([abs(op[k]["replica_a"]) for k in op]))
    mirror_psd = spectra["mirror"].mean(axis=0) / sink_level ** 2
    mirror_white, mirror_corner = noise.plateau(frequency, mirror_psd, *WHITE_BAND)
    start = lap("noise", start)

    # sensitivities
    kv, ki, f_sense = sensitivity(band, fine, corner, vdco_level, iref_level, vn_level, f_running)
    start = lap("sensitivities", start)

    def spots(psd):
        return [float(x) for x in noise.spot_values(frequency, psd)]

    return {
        "corner": corner.name,
        "kind": "schematic with wire estimates",
        "fref_hz": FREF,
        "band_low_hz": [float(x) for x in low],
        "band_high_hz": [float(x) for x in high],
        "band_fine_codes": [0, dco.FINE_TOP],
        "kdco_hz": [float(x) for x in kdco_bands],
        "kdco_band": band,
        "kdco_measured_bands": [band],
        "kdco_note": ("Kdco measured at mid code (fine 112 against 144) at the band nearest 600 MHz only; "
                      "every other band's entry is its mean slope from fine 0 to 255 times that band's "
                      "ratio of measured gain to mean slope"),
        "band_600": band,
        "fine_600": fine,
        "tdc_thresholds_s": [float(x) for x in tdc_found["thresholds"]],
        "tau_s": float(np.mean(np.diff(tdc_found["thresholds"]))),
        "lock_lead_s": float(tdc_found["lock"]),
        "sign_flip_s": float(tdc_found["flip"]),
        "sign_errors": int(tdc_found["sign_errors"]),
        "sign_frequency_errors": int(tdc_found["freq_errors"]),
        "tdc_clock_to_output_s": tdc_found["clk_to_q"],
        "reload_to_div_s": reload["to_div"],
        "reload_setup_s": reload["setup"],
        "reload_hold_s": reload["hold"],
        "reload_note": ("the counters take S on the prescaler edge that raises div, reload_to_div_s before the div "
                        "edge; S was stepped 0, 1, 2, 3 on every div edge through a flop clocked by div, "
                        "reload_setup_s is the least time from an S change to the reload that took it and "
                        "reload_hold_s the least time from a reload to the next S change"),
        "divider_counts": reload["counted"],
        "div_interval_rule_holds": reload["rule"],
        "div_interval_rule": ("the count from reload k to reload k+1, and the div interval that it makes, last "
                              "12 + S_k input cycles, where S_k is the S held at reload k"),
        "reload_s_held": reload["held"],
        "div_interval_cycles": reload["div_cycles"],
        "reload_interval_cycles": reload["reload_cycles"],
        "dco_frequency_hz": f_running,
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "isf_phases": [float(x) for x in kick_phases],
        "isf_gamma": [float(x) for x in gamma],
        "isf_note": "Gamma at ring node n1, phase 0 at its rising crossing of the middle of its swing",
        "kick_charge_c": KICK_CHARGE,
        "node_capacitance_f": capacitance,
        "swing_v": swing,
        "charge_max_c": charge_max,
        "noise_frequencies_hz": list(noise.SPOTS),
        "ring_current_noise_a2_per_hz": ring_white,
        "ring_flicker_corner_hz": ring_corner,
        "ring_current_noise_spots_a2_per_hz": spots(ring),
        "ring_nodes": 3,
        "ring_noise_note": ("per node, for each of the ring's three nodes: drain current noise into node n1 with n1, n2, n3 and vn forced at the bias "
                            "points, weighted by Gamma squared over the cycle; the sink's noise is in the "
                            "mirror figures"),
        "kv_hz_per_v": float(kv),
        "ki_hz_per_rel": float(ki),
        "sensitivity_frequency_hz": float(f_sense),
        "vdco_v": vdco_level,
        "vdco_noise_v2_per_hz": vdco_white,
        "vdco_flicker_corner_hz": vdco_corner,
        "vdco_noise_spots_v2_per_hz": spots(vdco_psd),
        "iref_a": iref_level,
        "iref_noise_rel2_per_hz": iref_white,
        "iref_flicker_corner_hz": iref_corner,
        "iref_noise_spots_rel2_per_hz": spots(iref_psd),
        "sink_a": sink_level,
        "mirror_noise_rel2_per_hz": mirror_white,
        "mirror_flicker_corner_hz": mirror_corner,
        "mirror_noise_spots_rel2_per_hz": spots(mirror_psd),
        "mirror_note": ("relative noise of the ring sink current, read from a replica of the sink on the "
                        "filtered gate; it holds iref_dco's noise after the gate filter, so iref_noise is not "
                        "to be added to it again"),
        "fit_note": ("the ring's white level W and corner fc are fitted to W (1 + fc / f) in logarithms from "
                     "1 kHz to 100 MHz (ring_fit_log_spread is the rms log error); vdco, iref and the mirror "
                     "rise faster than 1/f below their plateau, so their white level is the median density "
                     "from 5 to 20 MHz and their corner is where the density reaches twice it; the spectra "
                     "hold the measured densities"),
        "ring_fit_log_spread": ring_spread,
        "noise_spectrum_hz": [float(x) for x in frequency],
        "ring_current_noise_spectrum_a2_per_hz": [float(x) for x in ring],
        "vdco_noise_spectrum_v2_per_hz": [float(x) for x in vdco_psd],
        "iref_noise_spectrum_rel2_per_hz": [float(x) for x in iref_psd],
        "mirror_noise_spectrum_rel2_per_hz": [float(x) for x in mirror_psd],
        "cpu_seconds": clock,
        "estimate_note": "random jitter and phase noise built from these figures are estimates",
    }


def emit_figures(found):
    ngspice.emit("band_600", found["band_600"])
    ngspice.emit("fine_600", found["fine_600"])
    ngspice.emit("kdco_mhz_per_lsb", found["kdco_hz"][found["kdco_band"]] / 1e6)
    ngspice.emit("tau_ps", found["tau_s"] * 1e12)
    ngspice.emit("lock_lead_ps", found["lock_lead_s"] * 1e12)
    ngspice.emit("sign_flip_ps", found["sign_flip_s"] * 1e12)
    ngspice.emit("reload_to_div_ns", found["reload_to_div_s"] * 1e9)
    ngspice.emit("reload_setup_ns", found["reload_setup_s"] * 1e9)
    ngspice.emit("reload_hold_ns", found["reload_hold_s"] * 1e9)
    ngspice.emit("isf_rms", found["isf_rms"])
    ngspice.emit("isf_dc", found["isf_dc"])
    ngspice.emit("node_capacitance_ff", found["node_capacitance_f"] * 1e15)
    ngspice.emit("swing_v", found["swing_v"])
    ngspice.emit("ring_noise_pa_rthz", np.sqrt(found["ring_current_noise_a2_per_hz"]) * 1e12)
    ngspice.emit("ring_flicker_corner_khz", found["ring_flicker_corner_hz"] / 1e3)
    ngspice.emit("kv_mhz_per_v", found["kv_hz_per_v"] / 1e6)
    ngspice.emit("ki_mhz_per_pct", found["ki_hz_per_rel"] / 1e8)
    ngspice.emit("vdco_noise_nv", np.sqrt(found["vdco_noise_v2_per_hz"]) * 1e9)
    ngspice.emit("vdco_flicker_corner_khz", found["vdco_flicker_corner_hz"] / 1e3)
    ngspice.emit("iref_noise_rel", np.sqrt(found["iref_noise_rel2_per_hz"]))
    ngspice.emit("iref_flicker_corner_khz", found["iref_flicker_corner_hz"] / 1e3)
    ngspice.emit("mirror_noise_rel", np.sqrt(found["mirror_noise_rel2_per_hz"]))
    ngspice.emit("mirror_flicker_corner_khz", found["mirror_flicker_corner_hz"] / 1e3)


def emit_model(figures):
    ngspice.emit("bandwidth_mhz", figures["bandwidth_mhz"])
    ngspice.emit("bandwidth_min_mhz", figures["bandwidth_min_mhz"])
    ngspice.emit("bandwidth_max_mhz", figures["bandwidth_max_mhz"])
    ngspice.emit("peaking_db", figures["peaking_db"])

    # hops, with the DCO's response that the model used
    ngspice.emit("dco_response_up", figures["dco_response_up"])
    ngspice.emit("dco_response_down", figures["dco_response_down"])
    ngspice.emit("dco_response_tau_us", figures["dco_response_tau_us"])
    ngspice.emit("code_delay_ns", figures["code_delay_ns"])
    ngspice.emit("hop_settle_up_us", figures["hop_settle_up_us"])
    ngspice.emit("hop_settle_down_us", figures["hop_settle_down_us"])
    ngspice.emit("hop_settle_us", figures["hop_settle_us"])

    if not figures["noise_from_spectra"]:
        raise measure.MeasureError("the model's jitter did not integrate the measured spectra")
    print("note: random jitter is an estimate, integrated from the .noise spectra and the impulse sensitivity "
          "through the loop; jitter_bias_ps is iref_dco's noise ahead of the mirror-gate filter, which "
          "jitter_mirror_ps already holds after it, and stays out of the total", flush=True)
    ngspice.emit("jitter_ps", figures["jitter_ps"])
    ngspice.emit("jitter_random_ps", figures["jitter_random_ps"])
    ngspice.emit("jitter_deterministic_ps", figures["jitter_deterministic_ps"])
    for name, value in figures["jitter_by_source_ps"].items():
        ngspice.emit(f"jitter_{name}_ps", value)


def dco_response(corner):
    """The DCO's code-change response and code delay at the corner, from the hop deck."""
    from benches import hop
    figures = hop.response(corner, prefix="hop_")
    values = measured.dco_response(figures)
    print(f"note: DCO response from the hop bench at {corner.name}: up {figures['up']:.4g}, "
          f"down {figures['down']:.4g}, tau {figures['tau_s'] * 1e6:.3g} us, "
          f"code delay {figures['code_delay_s'] * 1e9:.3g} ns", flush=True)
    return figures, values


def main():
    # The DCO's response, two simulations at a time, runs beside the block
    # figures, which run one at a time.
    with ThreadPoolExecutor(1) as pool:
        response_job = pool.submit(dco_response, ngspice.corner())
        found = measure_blocks()
        response, response_fields = response_job.result()
    found["dco_response"] = response
    (ngspice.folder() / PARAMETERS).write_text(json.dumps(found, indent=1) + "\n")
    emit_figures(found)

    # loop model on the measured figures
    start = time.time()
    figures = loop_run.run({**measured.model_parameters(found), **measured.noise_spectra(found), **response_fields})
    figures["model_seconds"] = round(time.time() - start, 1)
    figures["estimate_note"] = "random jitter and phase noise are estimates"
    kept = {key: value for key, value in figures.items() if key not in ("locked_offsets_s", "noise_density_s2_hz")}
    (ngspice.folder() / "model_figures.json").write_text(json.dumps(kept, indent=1, default=str) + "\n")
    print("note: random jitter and phase noise are estimates from .noise and the impulse sensitivity function; "
          "divider jitter and the reference floor are assumed, not measured", flush=True)
    emit_model(figures)


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# loop.py  Closed loop: transistor run in lock and settling run
#-------------------------------------------------------------------------------
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import dco, model, tdc
from clockgen import loopcheck, measure, ngspice
from clockgen.registers import ADDRESS, CTRL_ENABLE, CTRL_GAIN_OVERRIDE, IDLE
from clockgen.registers import cfg_text as register_text, closing_edge, edges_of as edges_of_entry, writes
from loopmodel import measured
from loopmodel.parameters import Parameters
from loopmodel.run import step_response

ROOT = ngspice.ROOT
DECK = Path(__file__).with_suffix(".sp")
SETTLE_DECK = Path(__file__).with_name("loop_settle.sp")
OSCILLATOR = ROOT / "tb/behavioural/dco_divider.sp"

T_REF           = 25e-9
N_RATIO         = 15
F_TARGET        = N_RATIO / T_REF
A_TARGET        = 0.19      # loop gain per reference cycle, Kp * g
KI_SELECT       = 0         # Ki = Kp/32
PRESET_EDGE     = 2         # reference edge at which the open loop takes the preset
T_FIRST         = 20e-9     # first reference edge
PRESET_LINE     = loopcheck.LINE

# transistor run (bench loop)
LOCKED          = 8         # reference cycles in lock before the step
STEP_TAUS       = 16        # reference step in TDC steps, the reference moving later
AFTER           = 10        # reference cycles after the step
DECKS_APART     = 1.0       # fine LSB allowed between the dco deck and the loop deck

# settling run (bench settle)
# make settle-lag sets SETTLE_FROM=lag: the divided edge then starts 1 ns
# behind the lock point, which a cleared sign detector must read as a lag
# (outside CI, run once a change of the detector or its clear).
SETTLE_FROM_LAG = os.environ.get("SETTLE_FROM") == "lag"
SETTLE_ERROR    = -1e-9 if SETTLE_FROM_LAG else 1e-9    # phase error at the closing edge, + leading
WINDOW          = 20        # reference cycles judged at the end of the settling run

# The model's step response at the three corners' block figures (loopmodel
# step_response, a = 0.19, Ki = Kp/32, the recorded model bench figures of
# tt, ss and ff) crosses the lock point 18 to 20 cycles after the step and
# overshoots by 2.6 to 3.6 TDC steps; its offset stays more than two steps
# from the lock point until cycle 40 at tt, 32 at ss and 50 at ff. The
# settling run therefore lasts 75 cycles after the step, so that the judged
# 20 begin five cycles after the slowest corner has settled.
AFTER_STEP      = 75

# make loop-long sets LOOP_RUN=whole: the whole transistor loop, in lock for
# WHOLE_LOCKED cycles, then a 1 ns step and AFTER_STEP cycles (outside CI).
WHOLE           = os.environ.get("LOOP_RUN") == "whole"
WHOLE_LOCKED    = 12
WHOLE_STEP      = 1e-9

# The logic holds band 16 from reset until the preset loads, and the LDO
# takes 150 to 300 ns to recover from that band change. Six idle edges
# before the CTRL write keep the loop open for 225 ns at the preset.
PAUSE           = 6

# Late divided edges for the sign detector's range, from a cleared detector
LATE            = np.array([0.2, 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12]) * 1e-9
POWER_UP        = 4

# hop run (bench hop)
# TABLE0-3 are read only, so the hop build of the logic takes the stored
# entries from a write to LOAD_ADDRESS, which pll_ctrl itself ignores.
HOP_FROM        = 12
HOP_TO          = 15
F_HOP_FROM      = HOP_FROM / T_REF
HOP_AFTER       = 11        # reference cycles after the hop's edge
HOP_FIRST       = 2         # first reading judged for hop_e_max, in edges after the hop's edge
LOAD_ADDRESS    = 15
HOP_LOGIC       = ROOT / "build/cosim_hop/pll_ctrl_hop.vvp"
VDCO_AVERAGE    = 2e-9      # about one DCO period
VDCO_BAND       = 1e-3
VDCO_BEFORE     = 2         # reference periods of vdco's level before the band change

# The FREQ write of N = 12 lands in the open loop, and the counters take its S
# at the first reload after the write's edge plus SWITCH_DELAY. Started in
# lock, that reload would lie the lock lead before a reference edge, so the
# start keeps it SWITCH_MARGIN inside its window, or one run took S a cycle
# late and started 6.25 ns off.
SWITCH_DELAY    = 1.5e-9
SWITCH_MARGIN   = 2e-9

# time steps of the loop deck; its solver settings are in the deck
TRAN_STEP       = 10e-12
TRAN_MAX        = 25e-12
SETTLE_MAX      = 250e-12   # settling run: no ring, and the TDC is idle between edges


#-------------------------------------------------------------------------------
# running state
#-------------------------------------------------------------------------------
# The loop starts from the dco bench's running state at the preset code,
# with the ring's first node at vdco so that it starts at once and the
# prescaler ring with one edge in flight, as in its own bench. The mirror
# gate is left to the operating point, which is its running value, because
# no current flows in its filter resistor.
# The code nodes are held at the preset for the operating point too. The
# logic's outputs are all low until its reset acts, and the bank's first
# switch from band 0 then kicked the mirror gate 2.2 mV up for its 5 us.
def start_lines(state, top, vdd, band, fine):
    nodes = {f"{top}{dco.STATE[key]}": state[key] for key in dco.HELD}
    nodes[f"{top}xdco.n1"] = state["vdco"]
    nodes.update({top + ngspice.net(f"xdco.xpsc.g{k}"): vdd if k % 2 else 0.0 for k in range(1, 6)})
    nodes.update({f"band{k}": vdd if band >> k & 1 else 0.0 for k in range(5)})
    nodes.update({f"fine{k}": vdd if fine >> k & 1 else 0.0 for k in range(8)})
    items = [f"v({node})={value:.9g}" for node, value in sorted(nodes.items())]
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


#-------------------------------------------------------------------------------
# sign detector on late divided edges
#-------------------------------------------------------------------------------
def late_signs(level):
    """Sign readings of late divided edges, from a cleared detector and from power-up.

    The cleared run's first cycle holds no divided edge and leaves the
    detector waiting for one; each later cycle holds one edge, later than
    its reference edge by the next value of LATE, and the reading at that
    reference edge gives its sign. Returns the largest lateness up to which
    every reading is lag, and the count of lead readings in POWER_UP cycles
    of an edge 1 ns late from the operating point, where the detector may
    start with a stale divided-edge state.
    """
    wave, _, cycles = tdc.simulate("sign_late", [None] + [-late for late in LATE], tdc.SHORT, False)
    _, _, lead = tdc.readings(wave, level, cycles)
    wrong = np.nonzero(lead[1:] != 0)[0]
    largest = float(LATE[-1] if not wrong.size else (LATE[wrong[0] - 1] if wrong[0] else 0.0))
    wave, _, cycles = tdc.simulate("sign_power_up", [-1e-9] * POWER_UP, tdc.SHORT, False)
    _, _, lead = tdc.readings(wave, level, cycles)
    return largest, int(np.count_nonzero(lead))


#-------------------------------------------------------------------------------
# loop decks
#-------------------------------------------------------------------------------
FINE_VECTORS = [f"v(fine{k})" for k in range(8)]
BAND_VECTORS = [f"v(band{k})" for k in range(5)]
Q_VECTORS    = [f"v(q{k})" for k in range(12)] + ["v(lead)"]
LOOP_SAVED   = ["v(ref)", "v(xtop.div)", "v(xtop.dco)", "i(vdd)"] + FINE_VECTORS + BAND_VECTORS + Q_VECTORS
SETTLE_SAVED = ["v(ref)", "v(div)"] + FINE_VECTORS + BAND_VECTORS + Q_VECTORS
HOP_SAVED    = LOOP_SAVED + ["v(xtop.vdco)"]


def reference_edges(t_ref, count, step_edge=None, step=0.0):
    """Reference edges every T_REF from t_ref, those from step_edge on later by step."""
    edges = t_ref + T_REF * np.arange(count)
    if step_edge is not None:
        edges[step_edge:] += step
    return edges


def reference_source(edges, vdd):
    """The reference as a PWL clock through the given rising edges, 50 ps ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 50e-12, vdd), (edge + 12.5e-9, vdd), (edge + 12.55e-9, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref_src ref_src 0 pwl({text})"


def deck_body(deck, includes, edges, t_stop, start, vdd, name, saved, most=TRAN_MAX, logic=None):
    text = deck.read_text().split("\n", 1)[1]
    text = text.replace("$ROOT", str(ROOT)).replace('input_file="cfg.txt"', f'input_file="{name}_cfg.txt"')
    if logic is not None:
        verilated = f'simulation="{ROOT}/build/cosim/pll_ctrl_cosim.so"'
        if verilated not in text:
            raise ngspice.SimError(f"{deck.name} names no Verilator build of pll_ctrl to replace")
        text = text.replace(verilated, f'simulation="ivlng" sim_args=["{logic}"]')
    stored = [vector.replace("i(vdd)", "vdd#branch") for vector in saved]
    return "\n".join([f'.include "{path}"' for path in includes] + [
        text, reference_source(edges, vdd), start,
        f".tran {TRAN_STEP:g} {t_stop:.6e} 0 {most:g}",
        ".save " + " ".join(stored),
        ".control", "set num_threads=1", "run", "rusage time totiter traniter tranpoints",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata {name}.dat " + " ".join(saved), ".endc"])


def run_deck(deck, includes, edges, words, t_stop, start, vdd, name, saved, minutes=30, most=TRAN_MAX,
             logic=None):
    folder = ngspice.folder()
    (folder / f"{name}_cfg.txt").write_text(register_text(edges[0], words, T_REF))

    # ngspice lowers the case of the strings in sim_args, so the Icarus build
    # is linked into the run folder under a lower-case name and given from there.
    if logic is not None:
        link = folder / "pll_ctrl_hop.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(Path(logic).resolve())
        logic = f"./{link.name}"
    begin = time.time()
    ngspice.run(deck_body(deck, includes, edges, t_stop, start, vdd, name, saved, most, logic), name,
                title="Tile clock generator closed loop", minutes=minutes)
    print(f"note: {name}: {edges.size} reference edges in {time.time() - begin:.0f} s", flush=True)
    return ngspice.vectors(folder / f"{name}.dat")


def run_loop(edges, words, t_stop, start, vdd, name, minutes=30, saved=LOOP_SAVED, logic=None):
    """The whole loop on transistors."""
    return run_deck(DECK, [ROOT / "circuits/pll_top.sp"], edges, words, t_stop, start, vdd, name, saved,
                    minutes, logic=logic)


def run_settling(edges, words, t_stop, phase, vdd, name, oscillator):
    """The loop with the behavioural DCO and divider, starting at the given phase in DCO cycles."""
    params = " ".join(f"{key}={value:.10g}" for key, value in oscillator.items())
    start = f".param {params}\n.ic v(xosc.phase)={phase:.12g}"
    return run_deck(SETTLE_DECK, [OSCILLATOR], edges, words, t_stop, start, vdd, name, SETTLE_SAVED,
                    most=SETTLE_MAX)


def edges_of(wave, vector, vdd):
    return measure.crossings(wave["time"], wave[vector], vdd / 2)


def levels(wave, vectors, times, vdd):
    """Logic levels of the vectors at the given times, one row a time."""
    return np.stack([loopcheck.bits(np.interp(times, wave["time"], wave[name]), vdd) for name in vectors], axis=1)


# The logic captures q and lead on the reference's falling edge, 12.5 ns
# after the rising edge. They are read 0.5 ns before it: a sense-amplifier
# flop whose divided edge lies at its decision point resolves late, and one
# at ss 125 °C still lay between the rails 10.5 ns after the edge.
CAPTURE         = T_REF / 2 - 0.5e-9


def loop_readings(wave, ref, edge, vdd):
    """TDC readings as the logic forms them, and the fine codes, from the closing edge on."""
    errors = loopcheck.readings(levels(wave, Q_VECTORS[:12], ref[edge:] + CAPTURE, vdd),
                                levels(wave, Q_VECTORS[12:], ref[edge:] + CAPTURE, vdd)[:, 0])
    fines = levels(wave, FINE_VECTORS, ref[edge:] + T_REF / 2, vdd) @ (1 << np.arange(8))
    return errors, fines


def reference_of(wave, edges, vdd):
    ref = edges_of(wave, "v(ref)", vdd)
    if ref.size != edges.size or np.any(np.abs(ref - edges) > 1e-9):
        raise ngspice.SimError(f"{ref.size} reference edges found for {edges.size} driven")
    return ref


def minutes_since(begin):
    return (time.time() - begin) / 60


#-------------------------------------------------------------------------------
# block figures
#-------------------------------------------------------------------------------
# The state at the preset chains on from the band's state at mid code, as
# the dco bench chains a code from another code's state.
def settled_preset(corner):
    return dco.settled_preset(corner, F_TARGET, "loop")


def counter_figures(corner, signs):
    return model.reload_figures(corner), (late_signs(corner.vdd / 2) if signs else None)


def block_figures(corner, signs):
    """TDC, counter and DCO figures at this corner, three simulations at a time.

    They are independent of each other, and running them side by side keeps
    them off the bench's critical path. signs adds the sign detector's runs
    on late divided edges to the counters' share.
    """
    with ThreadPoolExecutor(3) as pool:
        tdc_job = pool.submit(model.tdc_figures, corner)
        counter_job = pool.submit(counter_figures, corner, signs)
        dco_job = pool.submit(settled_preset, corner)
        return tdc_job.result(), counter_job.result(), dco_job.result()


def fitted(corner, signs):
    """Block figures at the corner, printed, with the loop gain's Kp from them."""
    begin = time.time()
    tdc_found, (reload, late), (band, fine, kdco, state) = block_figures(corner, signs)
    thresholds, lock_lead = tdc_found["thresholds"], tdc_found["lock"]
    tau = float(np.mean(np.diff(thresholds)))
    if not reload["rule"]:
        raise ngspice.SimError(f"the counters do not follow their div interval rule: {reload['div_cycles']}")
    reload_latency = measured.reload_latency(reload["to_div"], lock_lead)
    g = kdco / (F_TARGET / T_REF * tau)
    kp_code = int(round(A_TARGET / g * 1024))
    found = dict(band=band, fine=fine, kdco=kdco, state=state, thresholds=thresholds, lock_lead=lock_lead,
                 flip=tdc_found["flip"], tau=tau, to_div=reload["to_div"], reload_latency=reload_latency,
                 kp_code=kp_code, kp=kp_code / 1024)
    figures = [("preset_band", band), ("preset_fine", fine), ("kdco_mhz", kdco / 1e6),
               ("deck_error_lsb", (state["f"] - F_TARGET) / kdco), ("tau_ps", tau * 1e12),
               ("lock_lead_ps", lock_lead * 1e12), ("sign_flip_ps", found["flip"] * 1e12)]
    if signs:
        figures += [("sign_late_ns", late[0] * 1e9), ("sign_power_up_leads", late[1])]
    figures += [("reload_latency_ns", reload_latency * 1e9), ("kp", found["kp"]),
                ("blocks_minutes", minutes_since(begin))]
    for name, value in figures:
        ngspice.emit(name, value)
    return found


#-------------------------------------------------------------------------------
# bench loop: the whole loop on transistors, started in lock
#-------------------------------------------------------------------------------
def loop_bench(corner):
    vdd = corner.vdd
    begin = time.time()
    found = fitted(corner, signs=True)
    band, fine, kdco = found["band"], found["fine"], found["kdco"]
    start = start_lines(found["state"], "xtop.", vdd, band, fine)

    # reference phase for a start in lock, from one run of the whole deck to
    # the closing edge. A run with the TDC and the post-divider cut to their
    # input stages costs 40% of it and agreed within 6 ps at ff, but the
    # counters' dynamic nodes settle at the operating point to a state that
    # depends on the rest of the netlist, and such a run once started 7 ns
    # off at ss (the document Design failures, note 37).
    # Moving the reference by dt moves the preset's load by dt too, so the
    # divided edges move by (1 - f_reset/f_preset) dt and the offset by
    # -f_reset/f_preset dt, where f_reset runs before the load.
    phase_begin = time.time()
    words = writes(band, fine, found["kp_code"], KI_SELECT, N_RATIO - 12, 0, PAUSE)
    edge = closing_edge(words)
    edges = reference_edges(T_FIRST, edge + 2)
    wave = run_loop(edges, words, edges[-1] + 2e-9, start, vdd, "loop_phase")
    t_ref, f_preset, offset = locked_start(wave, edge, found["lock_lead"], N_RATIO, vdd)
    ngspice.emit("preset_error_lsb", (f_preset - F_TARGET) / kdco)
    ngspice.emit("phase_run_offset_ps", offset * 1e12)

    if WHOLE:
        faults = whole_run(corner, found, words, edge, start, t_ref, f_preset)
    else:
        apart = (f_preset - found["state"]["f"]) / kdco
        ngspice.emit("decks_apart_lsb", apart)
        ngspice.emit("phase_minutes", minutes_since(phase_begin))
        faults = [] if abs(apart) <= DECKS_APART else [
            f"the loop deck's DCO runs {apart:+.2f} fine LSB from the dco deck's reading at the preset, "
            f"more than {DECKS_APART:g}"]
        faults += transistor_run(corner, found, words, edge, start, t_ref)
    ngspice.emit("bench_minutes", minutes_since(begin))
    if faults:
        raise ngspice.SimError("; ".join(faults))


def phase_run_edges(wave, edge, ratio, vdd):
    """Edges, divided-edge offsets and the DCO's frequencies before and after the preset, from a phase run."""
    ref, div, ring = (edges_of(wave, name, vdd) for name in ("v(ref)", "v(xtop.div)", "v(xtop.dco)"))
    offsets = measure.edge_offsets(ref, div)
    load = ref[PRESET_EDGE]
    f_reset = 1 / np.mean(np.diff(ring[(ring > load - 10e-9) & (ring < load)]))
    last = ring[(ring > load) & (ring <= ref[edge])]
    if last.size <= ratio:
        raise ngspice.SimError("no whole divided cycle between the preset and the closing edge")
    f_preset = ratio / (last[-1] - last[-1 - ratio])
    return ref, div, ring, offsets, f_reset, f_preset


def locked_start(wave, edge, lock_lead, ratio, vdd):
    """First reference edge that starts the run in lock, from the phase run's wave.

    Returns it with the DCO frequency at the preset and the closing edge's
    divided-edge offset in the phase run.
    """
    _, _, _, offsets, f_reset, f_preset = phase_run_edges(wave, edge, ratio, vdd)
    slope = -f_reset / f_preset
    period = ratio / f_preset
    shifts = [(-lock_lead - offsets[edge] + m * period) / slope for m in range(-4, 5)]
    t_ref = T_FIRST + min((value for value in shifts if T_FIRST + value >= 15e-9), key=abs)
    return t_ref, f_preset, float(offsets[edge])


def transistor_run(corner, found, words, edge, start, t_ref):
    """LOCKED cycles in lock, a step of STEP_TAUS TDC steps, AFTER cycles; returns the faults."""
    vdd, tau, kp = corner.vdd, found["tau"], found["kp"]
    step = STEP_TAUS * tau
    step_edge = edge + 1 + LOCKED
    steps = step_edge - edge
    run_begin = time.time()
    edges = reference_edges(t_ref, step_edge + AFTER + 1, step_edge, step)
    wave = run_loop(edges, words, edges[-1] + 12e-9, start, vdd, "loop_lock", 60)
    ref = reference_of(wave, edges, vdd)
    div, ring = (edges_of(wave, name, vdd) for name in ("v(xtop.div)", "v(xtop.dco)"))
    offsets = loopcheck.paired_offsets(ref[edge:], div, T_REF)
    errors, fines = loop_readings(wave, ref, edge, vdd)
    locked = float(np.mean(fines[1:steps + 1]))
    ngspice.emit("step_ps", step * 1e12)

    # The counters' first cycles after their reset, before the loop closes,
    # need not count N; they are printed apart and not judged.
    ngspice.emit("startup_count_errors", loopcheck.count_errors(ring, div[div <= ref[edge] + T_REF / 2], N_RATIO))
    ngspice.emit("count_errors", loopcheck.count_errors(ring, div[div > ref[edge] - T_REF / 2], N_RATIO))
    wrong, judged = loopcheck.sign_errors(errors, fines, locked, kp, steps)
    ngspice.emit("sign_errors", wrong)
    ngspice.emit("sign_judged", judged)

    # lock over the cycles before the step
    faults = [f"transistor run, cycles in lock: {fault}" for fault in loopcheck.lock_faults(
        errors[:steps], offsets[:steps], tau)]
    ngspice.emit("start_offset_ps", (offsets[0] + found["lock_lead"]) * 1e12)
    ngspice.emit("worst_e_before_step", np.max(np.abs(errors[:steps])))
    ngspice.emit("drift_ps", loopcheck.drift(offsets[:steps]) * 1e12)
    ngspice.emit("phase_pp_ps", measure.peak_to_peak(offsets[:steps], steps) * 1e12)
    ngspice.emit("locked_fine", locked)

    # spur and power over the whole reference periods in lock
    held = (wave["time"] >= ref[edge]) & (wave["time"] <= ref[edge] + LOCKED * T_REF)
    ngspice.emit("ref_spur_dbc", measure.spur_dbc(wave["time"][held], wave["v(xtop.dco)"][held], F_TARGET, 1 / T_REF))
    ngspice.emit("power_mw", measure.average_power(wave["time"][held], -wave["i(vdd)"][held], vdd) * 1e3)

    # model from the run's own state at the last edge before the step
    offset, frequency = loopcheck.run_state(ref[edge:step_edge], div, errors[:steps], N_RATIO, found["kdco"], kp)
    print("note: the model starts at the last reference edge before the step from this run's own state, "
          "its edge offset there and the DCO frequency of its divided edges over the cycles in lock "
          "less the proportional path's share, not from the dco deck's reading", flush=True)
    ngspice.emit("model_start_offset_ps", (offset + found["lock_lead"]) * 1e12)
    ngspice.emit("run_frequency_error_lsb", (frequency - F_TARGET) / found["kdco"])
    parameters = Parameters.from_dict(measured.step_parameters(
        corner.name, found["band"], found["fine"], frequency, found["kdco"], found["thresholds"],
        found["lock_lead"], found["flip"], found["reload_latency"], 1 / T_REF))
    predicted = step_response(parameters, offset, step, AFTER + 2, n=N_RATIO, step_edge=1,
                              kp_code=found["kp_code"], ki_select=KI_SELECT, band=found["band"],
                              fine=found["fine"])[1:AFTER + 2]
    ngspice.emit("model_error_pct", loopcheck.model_error_pct(predicted, offsets[steps:], step, AFTER + 1))
    model_column = np.concatenate([np.full(steps, np.nan), predicted])
    rows = ["edge,ref_ns,offset_ps,model_ps,e,fine"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{model_column[k] * 1e12:.2f},"
        f"{errors[k]},{fines[k]}" for k in range(offsets.size)]
    (ngspice.folder() / "loop_cycles.csv").write_text("\n".join(rows) + "\n")
    ngspice.emit("run_minutes", minutes_since(run_begin))
    return faults


#-------------------------------------------------------------------------------
# make loop-long: the whole transistor loop through the settling
#-------------------------------------------------------------------------------
def whole_run(corner, found, words, edge, start, t_ref, f_preset):
    """WHOLE_LOCKED cycles in lock, a 1 ns step and AFTER_STEP cycles; returns the faults.

    The model starts at the closing edge, at the frequency that the loop's
    own DCO ran at the preset in the phase run.
    """
    vdd = corner.vdd
    print("note: the whole transistor loop through the settling, in place of the two runs", flush=True)
    step_edge = edge + 1 + WHOLE_LOCKED
    parameters = Parameters.from_dict(measured.step_parameters(
        corner.name, found["band"], found["fine"], f_preset, found["kdco"], found["thresholds"],
        found["lock_lead"], found["flip"], found["reload_latency"], 1 / T_REF))
    edges = reference_edges(t_ref, step_edge + AFTER_STEP, step_edge, WHOLE_STEP)
    wave = run_loop(edges, words, edges[-1] + 12e-9, start, vdd, "loop_whole", 150)
    faults = judge_lock(wave, edges, edge, step_edge, found["lock_lead"], found["kp"], vdd)
    return faults + judge_settling(wave, edges, edge, step_edge, found, parameters, vdd)


def judge_lock(wave, edges, edge, step_edge, lock_lead, kp, vdd):
    """Count, correction sign, spur and power of the whole run."""
    ref = reference_of(wave, edges, vdd)
    div, ring = (edges_of(wave, name, vdd) for name in ("v(xtop.div)", "v(xtop.dco)"))
    offsets = loopcheck.paired_offsets(ref[edge:], div, T_REF)
    errors, fines = loop_readings(wave, ref, edge, vdd)
    step = step_edge - edge
    locked = float(np.mean(fines[1:step + 1]))
    rows = ["edge,ref_ns,offset_ps,e,fine"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{errors[k]},{fines[k]}"
        for k in range(offsets.size)]
    (ngspice.folder() / "loop_cycles.csv").write_text("\n".join(rows) + "\n")

    # The counters' first cycles after their reset, before the loop closes,
    # need not count N; they are printed apart and not judged.
    ngspice.emit("startup_count_errors", loopcheck.count_errors(ring, div[div <= ref[edge] + T_REF / 2], N_RATIO))
    ngspice.emit("count_errors", loopcheck.count_errors(ring, div[div > ref[edge] - T_REF / 2], N_RATIO))
    wrong, judged = loopcheck.sign_errors(errors, fines, locked, kp, step)
    ngspice.emit("sign_errors", wrong)
    ngspice.emit("sign_judged", judged)
    ngspice.emit("start_offset_ps", (offsets[0] + lock_lead) * 1e12)
    ngspice.emit("worst_e_before_step", np.max(np.abs(errors[:step])))
    ngspice.emit("locked_fine", locked)

    # spur and power over the cycles in lock before the step
    held = (wave["time"] >= ref[edge]) & (wave["time"] <= ref[step_edge])
    ngspice.emit("ref_spur_dbc", measure.spur_dbc(wave["time"][held], wave["v(xtop.dco)"][held], F_TARGET, 1 / T_REF))
    ngspice.emit("power_mw", measure.average_power(wave["time"][held], -wave["i(vdd)"][held], vdd) * 1e3)

    faults = []
    if np.any(np.abs(errors[:step]) > PRESET_LINE):
        faults.append(f"transistor run before the step: readings {list(errors[:step])} leave |e| <= {PRESET_LINE}")
    return faults


def judge_settling(wave, edges, edge, step_edge, found, parameters, vdd):
    """Lock after the step and agreement with the model over AGREEMENT_CYCLES, whole run."""
    ref = reference_of(wave, edges, vdd)
    offsets, errors, fines = settling_record(wave, ref, "v(xtop.div)", "whole", edge, found["band"], vdd)
    step = step_edge - edge
    predicted = step_response(parameters, offsets[0], WHOLE_STEP, offsets.size, n=N_RATIO, step_edge=step,
                              kp_code=found["kp_code"], ki_select=KI_SELECT, band=found["band"],
                              fine=found["fine"])[:offsets.size]
    error = loopcheck.model_error_pct(predicted[step:], offsets[step:], WHOLE_STEP)
    rows = ["edge,ref_ns,offset_ps,model_ps,e,fine"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{predicted[k] * 1e12:.2f},{errors[k]},{fines[k]}"
        for k in range(offsets.size)]
    (ngspice.folder() / "whole_cycles.csv").write_text("\n".join(rows) + "\n")

    faults, figures = settled_window(errors, offsets, found["tau"])
    faults = [f"whole run, judged window: {fault}" for fault in faults]
    if np.any(np.abs(errors[:step]) > PRESET_LINE):
        faults.insert(0, f"whole run before the step: readings {list(errors[:step])} leave |e| <= {PRESET_LINE}")
    ngspice.emit("whole_start_offset_ps", (offsets[0] + found["lock_lead"]) * 1e12)
    for name, value in figures.items():
        ngspice.emit(name, value)
    ngspice.emit("model_error_pct", error)
    return faults


#-------------------------------------------------------------------------------
# settling runs
#-------------------------------------------------------------------------------
def settling_record(wave, ref, div, run, edge, band, vdd):
    """Offsets, readings and fine codes from the closing edge on; the band must hold."""
    offsets = loopcheck.paired_offsets(ref[edge:], edges_of(wave, div, vdd), T_REF)
    errors, fines = loop_readings(wave, ref, edge, vdd)
    bands = levels(wave, BAND_VECTORS, ref[edge:] + T_REF / 2, vdd) @ (1 << np.arange(5))
    if np.any(bands != band):
        raise ngspice.SimError(f"the {run} run left band {band} for {sorted(set(bands.tolist()) - {band})}")
    return offsets, errors, fines


def settled_window(errors, offsets, tau, window=WINDOW):
    """Faults and figures of the last window cycles of a settling run.

    Every reading there must lie inside the lock line and the offset must
    show no trend (loopcheck.lock_faults); the figures are the mean offset,
    its trend, the worst reading and phase_pp_ps, in ps where timed.
    """
    errors, offsets = np.asarray(errors), np.asarray(offsets, dtype=float)
    if errors.shape != offsets.shape or errors.size < window:
        raise measure.MeasureError(f"{window} cycles judged, the run holds {errors.size} readings "
                                   f"and {offsets.size} offsets")
    tail_errors, tail_offsets = errors[-window:], offsets[-window:]
    faults = loopcheck.lock_faults(tail_errors, tail_offsets, tau)
    return faults, {"lock_offset_ps": np.mean(tail_offsets) * 1e12,
                    "drift_ps": loopcheck.drift(tail_offsets) * 1e12,
                    "worst_e": np.max(np.abs(tail_errors)),
                    "phase_pp_ps": measure.peak_to_peak(offsets, window) * 1e12}


def starting_phase(offset, lock_lead, frequency, ratio):
    """Cycles added to the starting phase that move a divided edge at offset to -lock_lead.

    Each added cycle brings every divided edge 1 / frequency earlier.
    """
    return (offset + lock_lead) * frequency % ratio


#-------------------------------------------------------------------------------
# bench settle: behavioural DCO and divider, transistor TDC
#-------------------------------------------------------------------------------
def settle_bench(corner):
    vdd = corner.vdd
    begin = time.time()
    found = fitted(corner, signs=False)
    band, fine, lock_lead = found["band"], found["fine"], found["lock_lead"]
    oscillator = dict(f_preset=found["state"]["f"], kdco=found["kdco"], fine_preset=fine, ratio=N_RATIO,
                      latency=found["to_div"])
    print("note: settling run: the DCO and the feedback divider are behavioural "
          "(tb/behavioural/dco_divider.sp), fitted at this corner to the dco deck's settled frequency at the "
          "preset code, its fine-code gain and the counters' reload-to-div delay; the TDC, the reference and "
          "code buffers are transistors and pll_ctrl runs in d_cosim", flush=True)

    # A short run finds the closing edge's offset. A whole number of cycles
    # added to the starting phase moves every divided edge earlier by that
    # many periods over f, and nothing before the loop closes depends on
    # the divided edges.
    phase_begin = time.time()
    words = writes(band, fine, found["kp_code"], KI_SELECT, N_RATIO - 12, 0, PAUSE)
    edge = closing_edge(words)
    edges = reference_edges(T_FIRST, edge + 2)
    wave = run_settling(edges, words, edges[-1] + 2e-9, 0.0, vdd, "settle_phase", oscillator)
    offsets = measure.edge_offsets(reference_of(wave, edges, vdd), edges_of(wave, "v(div)", vdd))
    phase = starting_phase(offsets[edge], lock_lead + SETTLE_ERROR, oscillator["f_preset"], N_RATIO)
    ngspice.emit("phase_minutes", minutes_since(phase_begin))

    # from the preset with the divided edge 1 ns ahead of the lock point,
    # or 1 ns behind it for make settle-lag
    print(f"note: the settling run starts with the divided edge {abs(SETTLE_ERROR) * 1e9:g} ns "
          f"{'behind' if SETTLE_ERROR < 0 else 'ahead of'} the lock point", flush=True)
    run_begin = time.time()
    edges = reference_edges(T_FIRST, edge + 1 + AFTER_STEP)
    wave = run_settling(edges, words, edges[-1] + 12e-9, phase, vdd, "settle", oscillator)
    ref = reference_of(wave, edges, vdd)
    offsets, errors, fines = settling_record(wave, ref, "v(div)", "settling", edge, band, vdd)
    rows = ["edge,ref_ns,offset_ps,e,fine"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{errors[k]},{fines[k]}"
        for k in range(offsets.size)]
    (ngspice.folder() / "settle_cycles.csv").write_text("\n".join(rows) + "\n")

    faults, figures = settled_window(errors, offsets, found["tau"])
    ngspice.emit("start_offset_ps", (offsets[0] + lock_lead) * 1e12)
    for name, value in figures.items():
        ngspice.emit(name, value)
    ngspice.emit("run_minutes", minutes_since(run_begin))
    ngspice.emit("bench_minutes", minutes_since(begin))
    if faults:
        raise ngspice.SimError("; ".join(f"settling run, last {WINDOW} cycles: {fault}" for fault in faults))


#-------------------------------------------------------------------------------
# bench hop: a hop from N = 12 to N = 15 on transistors, started in lock
#-------------------------------------------------------------------------------
def hop_blocks(corner):
    """TDC figures and the dco bench's settled presets at both ratios, three simulations at a time."""
    with ThreadPoolExecutor(3) as pool:
        tdc_job = pool.submit(model.tdc_figures, corner)
        from_job = pool.submit(dco.settled_preset, corner, F_HOP_FROM, "hop")
        to_job = pool.submit(settled_preset, corner)
        return tdc_job.result(), from_job.result(), to_job.result()


def hop_words(band, fine, kp_code):
    """Register words to the closing edge in direct mode at N = 12.

    FREQ goes before CTRL here: the reset value holds S for N = 15, and the
    CTRL write takes S from the applied FREQ at the closing edge.
    """
    return [(ADDRESS["PRESET"], band << 8 | fine),
            (ADDRESS["GAIN"], KI_SELECT << 13 | kp_code),
            (ADDRESS["FREQ"], HOP_FROM - 12),
            (IDLE, PAUSE),
            (ADDRESS["CTRL"], CTRL_ENABLE | CTRL_GAIN_OVERRIDE)]


def hop_start(wave, edge, freq_edge, lock_lead, vdd):
    """First reference edge that starts the hop run in lock, from the phase run's wave.

    The reloads up to the one that takes S count N = 15 and the later ones
    N = 12; that reload lies x after the FREQ write's edge, x0 in the phase
    run, and a reference moved by dt moves it by -r dt, r = f_reset / f_preset,
    as locked_start moves the divided edges. Of the x that put the closing
    edge's divided edge at the lock lead, those whose reload keeps
    SWITCH_MARGIN inside its window give the start; the least move wins.
    Returns it with f_preset, the closing edge's offset, x0 and x.
    """
    ref, div, ring, offsets, f_reset, f_preset = phase_run_edges(wave, edge, HOP_FROM, vdd)
    ratio = f_reset / f_preset

    # reload that took S in the phase run
    t_freq = ref[freq_edge]
    taken = np.nonzero(div > t_freq + SWITCH_DELAY)[0]
    if not taken.size or taken[0] == 0:
        raise ngspice.SimError("no reload around the FREQ write in the phase run")
    counts = loopcheck.cycle_counts(ring, div)
    if counts.size <= taken[0] or counts[taken[0] - 1] != HOP_TO or counts[taken[0]] != HOP_FROM:
        raise ngspice.SimError(f"the phase run's counts around the FREQ write are {counts.tolist()}, "
                               f"{HOP_TO} then {HOP_FROM} expected at the first reload after its edge")
    x0 = div[taken[0]] - t_freq

    # reload position that starts in lock
    p_old, p_new, span = HOP_TO / f_preset, HOP_FROM / f_preset, ref[edge] - t_freq
    low, high = SWITCH_DELAY + SWITCH_MARGIN, SWITCH_DELAY + p_old - SWITCH_MARGIN
    moves = []
    for k in range(int(span / p_new) + 2):
        x = span - lock_lead - k * p_new
        if low <= x <= high:
            moves += [((x0 + j * p_old - x) / ratio, x) for j in range(-2, 3)]
    moves = [(dt, x) for dt, x in moves if T_FIRST + dt >= 15e-9]
    if not moves:
        raise ngspice.SimError("no start in lock keeps the reload that takes S clear of the FREQ write")
    dt, x = min(moves, key=lambda move: abs(move[0]))
    return T_FIRST + dt, f_preset, float(offsets[edge]), float(x0), float(x)


def hop_count_errors(ring, div, ref, hop):
    """Divided cycles that do not count their N, with S taken at the reload before edge hop + 1.

    The DCO edges are counted between points half a DCO period after the
    edges that make the divided edges, placed from the cycles before the hop.
    On the extracted cell a divided edge follows its DCO edge by 1.65 ns at
    600 MHz, within 20 ps of the next DCO edge, and the hop's fast cycle
    moved that edge across it, so a count up to the divided edge itself read
    16 and 14 where the counters counted 15 twice.
    """
    loopcheck.cycle_counts(ring, div)
    taken = np.count_nonzero(div <= ref[hop + 1] - T_REF / 2)
    delay = np.median(div[:taken] - ring[np.searchsorted(ring, div[:taken]) - 1])
    period = np.median(np.diff(ring[(ring > div[0]) & (ring <= div[taken - 1])]))
    counts = loopcheck.cycle_counts(ring, div - (delay - period / 2))
    expected = np.where(np.arange(counts.size) < taken, HOP_FROM, HOP_TO)
    return int(np.count_nonzero(counts != expected))


def hop_bench(corner):
    vdd = corner.vdd
    begin = time.time()
    if not HOP_LOGIC.is_file():
        raise ngspice.SimError(f"{HOP_LOGIC} is missing: make cosim builds it")

    # block figures at both ratios
    tdc_found, (band, fine, kdco, state), (band_to, fine_to, kdco_to, _) = hop_blocks(corner)
    tau, lock_lead = float(np.mean(np.diff(tdc_found["thresholds"]))), tdc_found["lock"]
    g_from = kdco / (F_HOP_FROM / T_REF * tau)
    g_to = kdco_to / (F_TARGET / T_REF * tau)
    kp_code = int(round(A_TARGET / g_to * 1024))
    for name, value in [("preset_band", band), ("preset_fine", fine), ("kdco_mhz", kdco / 1e6),
                        ("deck_error_lsb", (state["f"] - F_HOP_FROM) / kdco), ("hop_band", band_to),
                        ("hop_fine", fine_to), ("hop_kdco_mhz", kdco_to / 1e6), ("tau_ps", tau * 1e12),
                        ("lock_lead_ps", lock_lead * 1e12), ("kp", kp_code / 1024),
                        ("a_before", kp_code / 1024 * g_from), ("a_after", kp_code / 1024 * g_to),
                        ("blocks_minutes", minutes_since(begin))]:
        ngspice.emit(name, value)
    print(f"note: GAIN holds the Kp of N = {HOP_TO} for both ratios; the hop offset takes it as the Kp of "
          f"the new N", flush=True)
    start = start_lines(state, "xtop.", vdd, band, fine)

    # reference phase for a start in lock, as the loop bench finds it
    phase_begin = time.time()
    words = hop_words(band, fine, kp_code)
    edge = closing_edge(words)
    edges = reference_edges(T_FIRST, edge + 2)
    wave = run_loop(edges, words, edges[-1] + 2e-9, start, vdd, "hop_phase", logic=HOP_LOGIC)
    freq_edge = sum(edges_of_entry(entry) for entry in words[:words.index((ADDRESS["FREQ"], HOP_FROM - 12))]) + 1
    t_ref, f_preset, offset, switch, planned = hop_start(wave, edge, freq_edge, lock_lead, vdd)
    ngspice.emit("preset_error_lsb", (f_preset - F_HOP_FROM) / kdco)
    ngspice.emit("decks_apart_lsb", (f_preset - state["f"]) / kdco)
    ngspice.emit("phase_run_offset_ps", offset * 1e12)
    ngspice.emit("phase_run_switch_ns", switch * 1e9)
    ngspice.emit("hop_run_switch_ns", planned * 1e9)
    ngspice.emit("phase_minutes", minutes_since(phase_begin))

    # entries, then the hop through FREQ
    print(f"note: the hop build of pll_ctrl (Icarus) loads entry 0 from the running band and integrator and "
          f"entry 3 from band {band_to}, fine {fine_to} at the write to address {LOAD_ADDRESS}, and enters "
          f"the tracking state at N = {HOP_FROM} in calibrated mode; TABLE0-3 have no write", flush=True)
    words = words + [(LOAD_ADDRESS, band_to << 8 | fine_to), (ADDRESS["FREQ"], HOP_TO - 12)]
    hop = sum(edges_of_entry(entry) for entry in words)
    run_begin = time.time()
    edges = reference_edges(t_ref, hop + HOP_AFTER + 1)
    wave = run_loop(edges, words, edges[-1] + 12e-9, start, vdd, "hop_run", 60, HOP_SAVED, HOP_LOGIC)
    faults = judge_hop(wave, edges, edge, hop, band, band_to, lock_lead, vdd)
    ngspice.emit("run_minutes", minutes_since(run_begin))
    ngspice.emit("bench_minutes", minutes_since(begin))
    if faults:
        raise ngspice.SimError("; ".join(faults))


def judge_hop(wave, edges, edge, hop, band, band_to, lock_lead, vdd):
    """Figures of the hop run from the closing edge on; returns the faults."""
    ref = reference_of(wave, edges, vdd)
    div, ring = (edges_of(wave, name, vdd) for name in ("v(xtop.div)", "v(xtop.dco)"))
    offsets = loopcheck.paired_offsets(ref[edge:], div, T_REF)
    errors, fines = loop_readings(wave, ref, edge, vdd)
    bands = levels(wave, BAND_VECTORS, ref[edge:] + T_REF / 2, vdd) @ (1 << np.arange(5))
    at = hop - edge
    faults = []

    # counts and bands
    ngspice.emit("startup_count_errors", loopcheck.count_errors(ring, div[div <= ref[edge] + T_REF / 2], HOP_FROM))
    count_errors = hop_count_errors(ring, div[div > ref[edge] - T_REF / 2], ref, hop)
    ngspice.emit("count_errors", count_errors)
    if count_errors:
        faults.append(f"{count_errors} divided cycles do not count their N")
    held = np.concatenate([np.full(at + 1, band), np.full(bands.size - at - 1, band_to)])
    if np.any(bands != held):
        faults.append(f"bands at the edges from the closing edge: {bands.tolist()}, "
                      f"band {band} to the hop's edge and {band_to} after it expected")

    # readings
    ngspice.emit("start_offset_ps", (offsets[0] + lock_lead) * 1e12)
    ngspice.emit("worst_e_before_hop", np.max(np.abs(errors[:at + 1])))
    ngspice.emit("hop_e_max", loopcheck.hop_e_max(errors, at, HOP_FIRST))
    cycles = loopcheck.hop_cycles(errors, at)
    if cycles is None:
        faults.append(f"|e| is still above {loopcheck.LINE} at the last of {HOP_AFTER} cycles after the hop")
        print(f"note: hop_cycles: |e| is not within {loopcheck.LINE} at the end of the run", flush=True)
    else:
        ngspice.emit("hop_cycles", cycles)
    rows = ["edge,ref_ns,offset_ps,e,fine,band"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{errors[k]},{fines[k]},{bands[k]}"
        for k in range(offsets.size)]
    (ngspice.folder() / "hop_cycles.csv").write_text("\n".join(rows) + "\n")

    # vdco through the band change
    print(f"note: vdco averaged over {VDCO_AVERAGE * 1e9:g} ns; recovery is to within "
          f"{VDCO_BAND * 1e3:g} mV of its mean over the {VDCO_BEFORE} reference periods before the band "
          f"change at edge {hop + 1}", flush=True)
    times, vdco = wave["time"], wave["v(xtop.vdco)"]
    change = ref[hop + 1]
    dip, recovery = loopcheck.vdco_dip(times, vdco, change, (change - VDCO_BEFORE * T_REF, change),
                                       VDCO_AVERAGE, VDCO_BAND)
    ngspice.emit("vdco_dip_mv", dip * 1e3)
    if recovery is None:
        last = (times >= ref[-1] - T_REF) & (times <= ref[-1])
        before = (times >= change - VDCO_BEFORE * T_REF) & (times < change)
        ngspice.emit("vdco_shift_mv", (np.mean(vdco[last]) - np.mean(vdco[before])) * 1e3)
        print(f"note: vdco_recovery_ns: vdco is not within {VDCO_BAND * 1e3:g} mV of its level before the hop "
              f"at the end of the run", flush=True)
    else:
        ngspice.emit("vdco_recovery_ns", recovery * 1e9)
    shown = times >= ref[hop] - 2 * T_REF
    rows = ["time_ns,vdco_v"] + [f"{t * 1e9:.4f},{v:.6f}" for t, v in zip(times[shown], vdco[shown])]
    (ngspice.folder() / "hop_vdco.csv").write_text("\n".join(rows) + "\n")
    return faults


#-------------------------------------------------------------------------------
# main
#-------------------------------------------------------------------------------
def main(arguments):
    corner = ngspice.corner()
    if arguments == ["settle"]:
        settle_bench(corner)
    elif arguments == ["hop"]:
        hop_bench(corner)
    elif not arguments:
        loop_bench(corner)
    else:
        raise SystemExit(f"unknown run {' '.join(arguments)}: give settle, hop or nothing")


if __name__ == "__main__":
    main(sys.argv[1:])

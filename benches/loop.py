#-------------------------------------------------------------------------------
# loop.py  Closed loop on transistors, started in lock, with a phase step
#-------------------------------------------------------------------------------
import time
from pathlib import Path

import numpy as np

from benches import dco, model, tdc
from clockgen import loopcheck, measure, ngspice
from clockgen.registers import cfg_text as register_text, closing_edge, writes
from loopmodel import measured
from loopmodel.parameters import Parameters
from loopmodel.run import step_response

ROOT = ngspice.ROOT
DECK = Path(__file__).with_suffix(".sp")

T_REF           = 25e-9
N_RATIO         = 15
F_TARGET        = N_RATIO / T_REF
A_TARGET        = 0.19      # loop gain per reference cycle, Kp * g
KI_SELECT       = 0         # Ki = Kp/32
STEP            = 1e-9      # reference phase step, the reference moving later
LOCKED          = 4         # reference cycles in lock before the step
WINDOW          = 20        # reference cycles judged at the end
PRESET_EDGE     = 2         # reference edge at which the open loop takes the preset
T_FIRST         = 20e-9     # first reference edge
PRESET_LINE     = loopcheck.LINE

# The model's step response at the three corners' block figures (loopmodel
# step_response, a = 0.19, Ki = Kp/32, the recorded model bench figures of
# tt, ss and ff) crosses the lock point 18 to 20 cycles after the step and
# overshoots by 2.6 to 3.6 TDC steps; its offset stays more than two steps
# from the lock point until cycle 40 at tt, 32 at ss and 50 at ff. The run
# therefore lasts 75 cycles after the step, so that the judged 20 begin five
# cycles after the slowest corner has settled.
AFTER_STEP      = 75

# The logic holds band 16 from reset until the preset loads, and the LDO
# takes 150 to 300 ns to recover from that band change. Six idle edges
# before the CTRL write keep the loop open for 225 ns at the preset.
PAUSE           = 6

# Late divided edges for the sign detector's range, from a cleared detector
LATE            = np.array([0.2, 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12]) * 1e-9
POWER_UP        = 4

# time steps of the loop deck; its solver settings are in the deck
TRAN_STEP       = 10e-12
TRAN_MAX        = 25e-12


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
    nodes.update({f"{top}xdco.xpsc.g{k}": vdd if k % 2 else 0.0 for k in range(1, 6)})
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
# loop deck
#-------------------------------------------------------------------------------
FINE_VECTORS = [f"v(fine{k})" for k in range(8)]
Q_VECTORS    = [f"v(q{k})" for k in range(12)] + ["v(lead)"]
SAVED        = ["v(ref)", "v(xtop.div)", "v(xtop.dco)"] + FINE_VECTORS + Q_VECTORS


def reference_edges(t_ref, count, step_edge=None):
    edges = t_ref + T_REF * np.arange(count)
    if step_edge is not None:
        edges[step_edge:] += STEP
    return edges


def reference_source(edges, vdd):
    """The reference as a PWL clock through the given rising edges, 50 ps ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 50e-12, vdd), (edge + 12.5e-9, vdd), (edge + 12.55e-9, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref_src ref_src 0 pwl({text})"


def loop_body(edges, t_stop, start, vdd):
    text = DECK.read_text().split("\n", 1)[1]
    text = text.replace("$ROOT", str(ROOT))
    return "\n".join([f'.include "{ROOT}/circuits/pll_top.sp"', text, reference_source(edges, vdd), start,
                      f".tran {TRAN_STEP:g} {t_stop:.6e} 0 {TRAN_MAX:g}",
                      ".save " + " ".join(SAVED) + " vdd#branch",
                      ".control", "set num_threads=1", "run", "rusage time totiter traniter tranpoints",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "wrdata loop.dat " + " ".join(SAVED[:3]) + " i(vdd) " + " ".join(SAVED[3:]), ".endc"])


def run_loop(edges, words, t_stop, start, vdd, name, minutes=30):
    folder = ngspice.folder()
    (folder / "cfg.txt").write_text(register_text(edges[0], words, T_REF))
    begin = time.time()
    ngspice.run(loop_body(edges, t_stop, start, vdd), name, title="Tile clock generator closed loop",
                minutes=minutes)
    print(f"note: {name}: {edges.size} reference edges in {time.time() - begin:.0f} s")
    return ngspice.vectors(folder / "loop.dat")


def edges_of(wave, vector, vdd):
    return measure.crossings(wave["time"], wave[vector], vdd / 2)


def levels(wave, vectors, times, vdd):
    """Logic levels of the vectors at the given times, one row a time."""
    return np.stack([loopcheck.bits(np.interp(times, wave["time"], wave[name]), vdd) for name in vectors], axis=1)


#-------------------------------------------------------------------------------
# main
#-------------------------------------------------------------------------------
def main():
    corner = ngspice.corner()
    vdd = corner.vdd
    begin = time.time()

    # TDC thresholds, lock point, sign flip and counters' reload at this corner
    tdc_found = model.tdc_figures(corner)
    thresholds, lock_lead, flip = tdc_found["thresholds"], tdc_found["lock"], tdc_found["flip"]
    tau = float(np.mean(np.diff(thresholds)))
    reload = model.reload_figures(vdd)
    if not reload["rule"]:
        raise ngspice.SimError(f"the counters do not follow their div interval rule: {reload['div_cycles']}")
    late, power_up = late_signs(vdd / 2)

    reload_latency = measured.reload_latency(reload["to_div"], lock_lead)

    # settled preset, its gain and the running state there
    band, fine, kdco = dco.preset(corner, F_TARGET, "loop_preset")
    state = dco.running_state(corner, band, fine, "loop_state")
    g = kdco / (F_TARGET / T_REF * tau)
    kp_code = int(round(A_TARGET / g * 1024))
    kp = kp_code / 1024
    for name, value in (("preset_band", band), ("preset_fine", fine), ("kdco_mhz", kdco / 1e6),
                        ("deck_error_lsb", (state["f"] - F_TARGET) / kdco), ("tau_ps", tau * 1e12),
                        ("lock_lead_ps", lock_lead * 1e12), ("sign_flip_ps", flip * 1e12),
                        ("sign_late_ns", late * 1e9), ("sign_power_up_leads", power_up),
                        ("reload_latency_ns", reload_latency * 1e9),
                        ("kp", kp), ("blocks_minutes", (time.time() - begin) / 60)):
        ngspice.emit(name, value)
    start = start_lines(state, "xtop.", vdd, band, fine)

    # reference phase for a start in lock, from one run to the closing edge
    # Moving the reference by dt moves the preset's load by dt too, so the
    # divided edges move by (1 - f_reset/f_preset) dt and the offset by
    # -f_reset/f_preset dt, where f_reset runs before the load.
    words = writes(band, fine, kp_code, KI_SELECT, N_RATIO - 12, 0, PAUSE)
    edge = closing_edge(words)
    edges = reference_edges(T_FIRST, edge + 2)
    wave = run_loop(edges, words, edges[-1] + 2e-9, start, vdd, "loop_phase")
    ref, div, ring = (edges_of(wave, name, vdd) for name in ("v(ref)", "v(xtop.div)", "v(xtop.dco)"))
    found = measure.edge_offsets(ref, div)
    load = ref[PRESET_EDGE]
    f_reset = 1 / np.mean(np.diff(ring[(ring > load - 10e-9) & (ring < load)]))
    last = ring[(ring > load) & (ring <= ref[edge])]
    if last.size <= N_RATIO:
        raise ngspice.SimError("no whole divided cycle between the preset and the closing edge")
    f_preset = N_RATIO / (last[-1] - last[-1 - N_RATIO])
    ngspice.emit("preset_error_lsb", (f_preset - F_TARGET) / kdco)
    ngspice.emit("phase_run_offset_ps", found[edge] * 1e12)
    slope = -f_reset / f_preset
    period = N_RATIO / f_preset
    shifts = [(-lock_lead - found[edge] + m * period) / slope for m in range(-4, 5)]
    t_ref = T_FIRST + min((value for value in shifts if T_FIRST + value >= 15e-9), key=abs)

    # the whole run: lock, then the reference steps by STEP
    step_edge = edge + 1 + LOCKED
    edges = reference_edges(t_ref, step_edge + AFTER_STEP, step_edge)
    wave = run_loop(edges, words, edges[-1] + 12e-9, start, vdd, "loop", minutes=100)

    # the model from this corner's figures, started where the run closed
    parameters = Parameters.from_dict(measured.step_parameters(
        corner.name, band, fine, state["f"], kdco, thresholds, lock_lead, flip, reload_latency, 1 / T_REF))
    judge(wave, edges, edge, step_edge, tau, lock_lead, kp, kp_code, parameters, band, fine, vdd)
    ngspice.emit("bench_minutes", (time.time() - begin) / 60)


def judge(wave, edges, edge, step_edge, tau, lock_lead, kp, kp_code, parameters, band, fine, vdd):
    """Figures of the whole run, and a failure for each check that it misses."""
    ref, div, ring = (edges_of(wave, name, vdd) for name in ("v(ref)", "v(xtop.div)", "v(xtop.dco)"))
    if ref.size != edges.size or np.any(np.abs(ref - edges) > 1e-9):
        raise ngspice.SimError(f"{ref.size} reference edges found for {edges.size} driven")
    offsets = loopcheck.paired_offsets(ref[edge:], div, T_REF)
    errors = loopcheck.readings(levels(wave, Q_VECTORS[:12], ref[edge:] + 10.5e-9, vdd),
                                levels(wave, Q_VECTORS[12:], ref[edge:] + 10.5e-9, vdd)[:, 0])
    weights = 1 << np.arange(8)
    fines = levels(wave, FINE_VECTORS, ref[edge:] + T_REF / 2, vdd) @ weights
    step = step_edge - edge
    locked = float(np.mean(fines[1:step + 1]))

    # model over the same cycles, from the run's offset at the closing edge
    cycles = offsets.size
    predicted = step_response(parameters, offsets[0], STEP, cycles, n=N_RATIO, step_edge=step,
                              kp_code=kp_code, ki_select=KI_SELECT, band=band, fine=fine)[:cycles]

    rows = ["edge,ref_ns,offset_ps,model_ps,e,fine"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{predicted[k] * 1e12:.2f},{errors[k]},{fines[k]}"
        for k in range(offsets.size)]
    (ngspice.folder() / "loop_cycles.csv").write_text("\n".join(rows) + "\n")

    # The counters' first cycles after their reset, before the loop closes,
    # need not count N; they are printed apart and not judged.
    count = loopcheck.count_errors(ring, div[div > ref[edge] - T_REF / 2], N_RATIO)
    ngspice.emit("startup_count_errors", loopcheck.count_errors(ring, div[div <= ref[edge] + T_REF / 2], N_RATIO))
    wrong, judged = loopcheck.sign_errors(errors, fines, locked, kp, step)
    before = np.abs(errors[:step]) > loopcheck.LINE
    after = loopcheck.lock_faults(errors[-WINDOW:], offsets[-WINDOW:], tau)
    ngspice.emit("start_offset_ps", (offsets[0] + lock_lead) * 1e12)
    ngspice.emit("worst_e_before_step", np.max(np.abs(errors[:step])))
    ngspice.emit("locked_fine", locked)
    ngspice.emit("count_errors", count)
    ngspice.emit("sign_errors", wrong)
    ngspice.emit("sign_judged", judged)
    ngspice.emit("lock_offset_ps", np.mean(offsets[-WINDOW:]) * 1e12)
    ngspice.emit("drift_ps", loopcheck.drift(offsets[-WINDOW:]) * 1e12)
    ngspice.emit("worst_e", np.max(np.abs(errors[-WINDOW:])))
    ngspice.emit("phase_pp_ps", measure.peak_to_peak(offsets, WINDOW) * 1e12)
    ngspice.emit("model_error_pct", loopcheck.model_error_pct(predicted[step:], offsets[step:], STEP))

    last = wave["time"] >= ref[-WINDOW]
    ngspice.emit("ref_spur_dbc", measure.spur_dbc(wave["time"][last], wave["v(xtop.dco)"][last], F_TARGET, 1 / T_REF))
    ngspice.emit("power_mw", measure.average_power(wave["time"][last], -wave["i(vdd)"][last], vdd) * 1e3)

    faults = [f"judged window: {fault}" for fault in after]
    if np.any(before):
        faults.insert(0, f"before the step, readings {list(errors[:step])} leave |e| <= {PRESET_LINE}")
    if faults:
        raise ngspice.SimError("; ".join(faults))


if __name__ == "__main__":
    main()

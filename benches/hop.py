#-------------------------------------------------------------------------------
# hop.py  DCO response to a hop's code change, both directions
#-------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import dco
from clockgen import hop, measure, ngspice

DECK = dco.DECK.with_name("hop.sp")

#-------------------------------------------------------------------------------
# run
#-------------------------------------------------------------------------------
LOW, HIGH = 480e6, 600e6        # the hop's two preset codes
EDGE = 100e-9                   # reference edge that loads the new code
RECORD = 1.0e-6                 # kept after the change in CI
RECORD_LONG = 2.2e-6            # kept by the bench of its own, outside CI
JUDGED = 300e-9                 # deviation judged from here on
WINDOW = 25e-9                  # frequency windows of whole prescaler cycles
BEFORE = 40e-9                  # window before the edge that checks the old code
STEPS = 50                      # time steps a period at the faster code
SAVED = ("v(dco)", "v(vdco)", "v(xdco.vn)", "v(xdco.ngate)")
BITS = [("band", bit) for bit in range(4, -1, -1)] + [("fine", bit) for bit in range(7, -1, -1)]


def levels(code, vdd):
    band, fine = code
    return {f"{name}{bit}": vdd * ((band if name == "band" else fine) >> bit & 1) for name, bit in BITS}


def deck(old, new, state, vdd, step, name, length):
    """The hop deck from the running state at old, loading new at the reference edge."""
    before, after = levels(old, vdd), levels(new, vdd)
    changed = [key for key in before if before[key] != after[key]]
    lines = [f'.include "{dco.CELLS}"', DECK.read_text().split("\n", 1)[1],
             f".param band={new[0]} fine={new[1]} tedge={EDGE:.4e}"]
    nodes = [f"v(xdco.n1)={state['vdco']:.6f}"]
    nodes += [f"v({dco.STATE[key]})={state[key]:.6f}" for key in dco.HELD]

    # An .ic on a flop's output alone let the slave latch settle to either
    # state, so the latch's own two nodes are set as well.
    for key, level in before.items():
        nodes += [f"v({key}_q)={level:g}", f"v(xq_{key}.a_891_413#)={level:g}",
                  f"v(xq_{key}.a_1059_315#)={vdd - level:g}"]
    lines += [".ic " + " ".join(nodes), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {step:.4e} {EDGE + length:.4e} 0 {step:.4e}",
              f"meas tran t_ref when v(ref)={vdd / 2:g} rise=1"]

    # switch gates: the core's code pins, and the band bank's own inverters
    for key in changed:
        edge = "rise" if after[key] > before[key] else "fall"
        lines.append(f"meas tran t_{key} when v({key})={vdd / 2:g} {edge}=1")
        if key.startswith("band"):
            inverted = "fall" if edge == "rise" else "rise"
            switch = ngspice.net("xdco.xbank.on" + key[-1])
            lines.append(f"meas tran t_on{key[-1]} when v({switch})={vdd / 2:g} {inverted}=1")
    lines += [f"wrdata {name}.txt {' '.join(SAVED)}", ".endc"]
    return "\n".join(lines), changed


def change(corner, old, new, state, f_fast, name, length):
    """Wave and code delay of one change from the running state at old."""
    text, changed = deck(old, new, state, corner.vdd, 1 / (1.1 * f_fast * STEPS), name, length)
    log, values = ngspice.run(text, name, title=DECK.read_text().split("\n", 1)[0], minutes=40)
    wave = ngspice.vectors(ngspice.folder() / f"{name}.txt")
    if abs(wave["time"][-1] - EDGE - length) > 1e-12:
        raise ngspice.SimError(f"{name}: stopped at {wave['time'][-1]:.3e} s")
    arrivals = []
    for key in changed:
        arrivals.append(values[f"t_{key}"])
        if key.startswith("band"):
            arrivals.append(values[f"t_on{key[-1]}"])
    return wave, hop.code_delay(values["t_ref"], arrivals), values["t_ref"]


def record(wave, reference, f_old, f_new, vdd):
    """Windows after the change, checked against both codes' levels, with the gate's level."""
    t, v = wave["time"], wave["v(dco)"]
    early = (t >= EDGE - BEFORE) & (t <= EDGE)
    before = dco.frequency(t[early], v[early], vdd / 2, dco.CYCLE)
    centres, found = hop.windows(t, v, vdd / 2, reference, WINDOW, dco.CYCLE)
    hop.check_levels(before, found[-1], f_old, f_new)

    # the gate averaged over each window, and before the edge
    gate = wave["v(xdco.ngate)"]
    means = [dco.average(t[t <= centre + WINDOW / 2], gate[t <= centre + WINDOW / 2], centre - WINDOW / 2)
             for centre in centres]
    return centres, found, np.array(means), dco.average(t[early], gate[early], EDGE - BEFORE)


#-------------------------------------------------------------------------------
# response
#-------------------------------------------------------------------------------
def settled_code(corner, target):
    """Code, running state and settled frequency of the preset nearest target.

    The dco bench's settled reading is the one at the end of its chained
    runs. Its reading 5 ns into a run of its own lay 0.05 % low at tt,
    inside the ring's start, which the record would take for a kick.
    """
    band, fine, _, state = dco.settled_preset(corner, target, f"hop_{target / 1e6:.0f}")
    return (band, fine), state, state["f"]


def one_change(corner, direction, old, new, codes, states, settled, length):
    """Deviation record, code delay and the gate's settled level of one change."""
    wave, delay, reference = change(corner, codes[old], codes[new], states[old], max(settled),
                                    f"hop_{direction}", length)
    centres, found, gate, gate_before = record(wave, reference, settled[old], settled[new], corner.vdd)

    # The chained reading still lay 0.024 % above the level that the
    # record reaches with the gate at its DC value (tt), so the record
    # is judged against both and fitted against the second.
    judged = centres - reference >= JUDGED
    level, gain = hop.gate_settled(found[judged], gate[judged], gate_before)
    times, deviation = hop.deviations(centres, found, reference, level)
    _, chained = hop.deviations(centres, found, reference, settled[new])
    rows = ["time_s,deviation"] + [f"{time:.6e},{value:.6e}" for time, value in zip(times, deviation)]
    (ngspice.folder() / f"hop_{direction}.csv").write_text("\n".join(rows) + "\n")
    return dict(times=times, deviation=deviation, chained=chained, delay=delay, level=level,
                gain=gain, kick=gate[judged][0] - gate_before)


def measured(corner, length=RECORD):
    """Codes, settled frequencies, records and code delays of both changes at the corner.

    The two presets, and then the two changes, run side by side, a
    simulation a thread. The 600 MHz preset is the loop bench's, shared in a
    signoff run.
    """
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda target: settled_code(corner, target), (LOW, HIGH)))
        codes, states, settled = (list(column) for column in zip(*found))
        jobs = {direction: pool.submit(one_change, corner, direction, old, new, codes, states, settled, length)
                for direction, old, new in (("up", 0, 1), ("down", 1, 0))}
        runs = {direction: job.result() for direction, job in jobs.items()}

    # each direction's settled level is the other's old one
    runs["up"]["f_old"], runs["up"]["f_new"] = runs["down"]["level"], runs["up"]["level"]
    runs["down"]["f_old"], runs["down"]["f_new"] = runs["up"]["level"], runs["down"]["level"]
    return codes, settled, runs


def fitted(runs):
    """Normalised fitted response per direction, the shared tau and each direction's own."""
    records = [(runs[key]["times"], runs[key]["deviation"]) for key in ("up", "down")]
    amplitudes, tau = hop.fit(records, JUDGED)
    result = {key: hop.normalised(amplitude, runs[key]["f_old"], runs[key]["f_new"])
              for key, amplitude in zip(("up", "down"), amplitudes)}
    result["tau_s"] = tau
    for key, single in zip(("up", "down"), records):
        try:
            result[f"tau_{key}_s"] = hop.fit([single], JUDGED)[1]
        except measure.MeasureError as missed:
            print(f"tau_{key}: {missed}", flush=True)
    result["code_delay_s"] = max(runs[key]["delay"] for key in ("up", "down"))
    return result


def response(corner, length=RECORD, prefix=""):
    """The DCO's code-change response at the corner, with its figures printed.

    up and down are the fitted deviations at the change over the relative
    settled change, positive for an overshoot. tau_s is shared by both, and
    tau_up_s and tau_down_s are each direction's own.
    """
    codes, settled, runs = measured(corner, length)
    for (band, fine), frequency, tag in zip(codes, settled, ("low", "high")):
        ngspice.emit(f"{prefix}band_{tag}", band)
        ngspice.emit(f"{prefix}fine_{tag}", fine)
        ngspice.emit(f"{prefix}f_{tag}_mhz", frequency / 1e6)
    worst = {key: [hop.worst(runs[key]["times"], runs[key][kind], JUDGED) for kind in ("deviation", "chained")]
             for key in ("up", "down")}
    ngspice.emit(f"{prefix}deviation_pct", 100 * max(max(pair) for pair in worst.values()))
    for key in ("up", "down"):
        ngspice.emit(f"{prefix}deviation_{key}_pct", 100 * worst[key][0])
        ngspice.emit(f"{prefix}deviation_{key}_chained_pct", 100 * worst[key][1])
        ngspice.emit(f"{prefix}f_{key}_gate_mhz", runs[key]["level"] / 1e6)
        ngspice.emit(f"{prefix}gate_kick_{key}_mv", 1e3 * runs[key]["kick"])
        ngspice.emit(f"{prefix}gate_gain_{key}_pct_per_mv", 100 * 1e-3 * runs[key]["gain"])

    # fitted response
    result = fitted(runs)
    for key in ("up", "down"):
        ngspice.emit(f"{prefix}response_{key}", result[key])
        if f"tau_{key}_s" in result:
            ngspice.emit(f"{prefix}tau_{key}_us", 1e6 * result[f"tau_{key}_s"])
        ngspice.emit(f"{prefix}code_delay_{key}_ns", 1e9 * runs[key]["delay"])
    ngspice.emit(f"{prefix}tau_us", 1e6 * result["tau_s"])
    return result


#-------------------------------------------------------------------------------
# figures
#-------------------------------------------------------------------------------
def main():
    result = response(ngspice.corner(), RECORD_LONG)
    ngspice.emit("code_delay_ns", 1e9 * result["code_delay_s"])


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# loop.py  Closed loop on transistors, started in lock, with a phase step
#-------------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

from clockgen import loopcheck, measure, ngspice

ROOT = ngspice.ROOT
DECK = Path(__file__).with_suffix(".sp")

T_REF           = 25e-9
N_RATIO         = 15
F_TARGET        = N_RATIO / T_REF
A_TARGET        = 0.19      # loop gain per reference cycle, Kp * g
LOCK_CODE       = loopcheck.LOCK_CODE
STEP            = 1e-9      # reference phase step, the reference moving later
LOCKED          = 4         # reference cycles in lock before the step
AFTER_STEP      = 75        # reference cycles from the step to the end
WINDOW          = 20        # reference cycles judged at the end
PRESET_EDGE     = 2         # reference edge at which the open loop takes the preset
T_FIRST         = 20e-9     # first reference edge
PRESET_LIMIT    = 1.0       # fine LSBs between the loop's DCO at the preset and the target

# simulation settings shared by the loop and DCO decks
TRAN_STEP       = 10e-12
TRAN_MAX        = 25e-12
OPTIONS         = "klu reltol=2e-3"

# DCO runs: from the operating point until all but the mirror gate has
# settled, then from that state with the gate at its DC value
DCO_EARLY       = 60e-9     # run that only picks the band
DCO_SETTLE      = 300e-9
DCO_HOLD        = 120e-9
DCO_WINDOW      = 40e-9     # stored end of each run
CYCLE           = 4         # DCO periods in one prescaler cycle with mod low
KDCO_SPAN       = 32        # fine codes either side of mid for the gain

# The ring sits at its metastable point at the operating point: hold one node
# at vdco there, so that it starts at once (holding it low would load vdco).
# The prescaler ring starts with one edge in flight, as in its own bench.
def kick_lines(top, vdd):
    prescaler = " ".join(f"v({top}xdco.xpsc.g{k})={vdd if k % 2 else 0}" for k in range(1, 6))
    return f".ic v({top}xdco.n1)=1.5 {prescaler}"

CLOSED_LOOP_CORNERS = ("tt", "ss", "ff")

ADDRESS = {"CTRL": 0, "FREQ": 1, "PRESET": 3, "GAIN": 4}
CTRL_ENABLE, CTRL_OPEN_LOOP, CTRL_GAIN_OVERRIDE = 1, 4, 8


#-------------------------------------------------------------------------------
# register writes
#-------------------------------------------------------------------------------
def writes(band, fine, kp_code, ki_select, s, sel):
    """Register words in order; the third one closes the loop.

    FREQ comes after the loop has closed, so that the loop closes two cycles
    sooner; its reset value already holds S for N = 15, and the post-divider
    change that it makes is glitch-free and outside the loop.
    """
    return [(ADDRESS["PRESET"], band << 8 | fine),
            (ADDRESS["GAIN"], ki_select << 13 | kp_code),
            (ADDRESS["CTRL"], CTRL_ENABLE | CTRL_GAIN_OVERRIDE),
            (ADDRESS["FREQ"], sel << 2 | s)]


def closing_edge(words):
    """Index of the reference edge that takes the high byte of the CTRL write."""
    order = [addr for addr, _ in words]
    return 2 * order.index(ADDRESS["CTRL"]) + 1


def cfg_text(t_ref, words):
    """d_source vectors: rst_n, we, high, data[7:0], addr[3:0]."""
    def line(time, rst_n, we, high, data, addr):
        bits = [rst_n, we, high] + [data >> k & 1 for k in range(7, -1, -1)] + [addr >> k & 1 for k in range(3, -1, -1)]
        return f"{time * 1e9:.4f}n " + " ".join(f"{bit}s" for bit in bits)

    rows = [line(0.0, 1, 0, 0, 0, 0), line(0.1e-9, 0, 0, 0, 0, 0), line(2e-9, 1, 0, 0, 0, 0)]
    edge = 0
    for addr, word in words:
        for high, data in ((0, word & 0xFF), (1, word >> 8)):
            rows.append(line(t_ref + edge * T_REF - T_REF / 2, 1, 1, high, data, addr))
            edge += 1
    rows.append(line(t_ref + edge * T_REF - T_REF / 2, 1, 0, 0, 0, 0))
    return "\n".join(rows) + "\n"


#-------------------------------------------------------------------------------
# running state
#-------------------------------------------------------------------------------
BLOCKS = ("xbias.", "xldo.", "xdco.")
NETS   = ("vref", "iref_ldo", "iref_dco", "vdco", "dco", "psc_out")


def running_state(names, row):
    """Node voltages of the bias, LDO and DCO core in one stored row.

    The mirror gate is set to the voltage of its diode: no current flows in
    its filter resistor at DC, and the gate would otherwise take the filter's
    5 us to shed the kick that the ring's start gave it.
    """
    state = {}
    for name, value in zip(names, row):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" not in node and (node.startswith(BLOCKS) or node in NETS):
            state[node] = float(value)
    if "vdco" not in state:
        raise ngspice.SimError("the stored run holds no vdco")
    if "xdco.ngate" in state:
        state["xdco.ngate"] = state["iref_dco"]
    return state


def ic_lines(state, top):
    items = [f"v({top}{node})={value:.9g}" for node, value in sorted(state.items())]
    return "\n".join(".ic " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8))


#-------------------------------------------------------------------------------
# DCO at this corner
#-------------------------------------------------------------------------------
DCO_DECK = """
* supplies
vdd    vdd       0 {vdd}
vlogic vdd_logic 0 {vdd}

* enable, mod and codes through kit cells, as the loop drives them
ven    en_src  0 {vdd}
xen    en_src  0 0 vdd_logic vdd_logic en  sky130_fd_sc_hd__buf_1
vmod   mod_src 0 0
xmod   mod_src 0 0 vdd_logic vdd_logic mod sky130_fd_sc_hd__buf_1
%(drivers)s

* bias, LDO and DCO core, wired as in pll_top
xbias  vdd 0 en vref iref_ldo iref_dco bias
xldo   vdd 0 en vref iref_ldo vdco ldo
xdco   vdd vdco 0 en iref_dco %(codes)s dco dco mod psc_out dco_core

* next stages, post-divider and counter clock inputs
xpost  dco     0 0 vdd vdd post_in sky130_fd_sc_hd__inv_2
xcnt   psc_out 0 0 vdd vdd cnt_in  sky130_fd_sc_hd__inv_2
cl_post post_in 0 2f
cl_cnt  cnt_in  0 2f

* wires
cw_vref     vref     0 10f
cw_iref_ldo iref_ldo 0 10f
cw_iref_dco iref_dco 0 10f
cw_vdco     vdco     0 10f
cw_dco      dco      0 10f
cw_mod      mod      0 10f
cw_psc_out  psc_out  0 10f
%(wires)s

%(start)s
* the loop deck's settings, so that both decks run the DCO alike
.option method=trap rshunt=1e10 %(options)s
.control
tran %(step)g %(stop)g %(begin)g %(max)g
write %(name)s.raw
.endc
"""

CODE_NAMES = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]


def code_lines(band, fine):
    bits = [band >> k & 1 for k in range(4, -1, -1)] + [fine >> k & 1 for k in range(7, -1, -1)]
    drivers = [f"v{name}_src {name}_src 0 {'{vdd}' if bit else 0}\n"
               f"x{name} {name}_src 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_1"
               for name, bit in zip(CODE_NAMES, bits)]
    wires = [f"cw_{name} {name} 0 10f" for name in CODE_NAMES]
    return "\n".join(drivers), "\n".join(wires)


def whole_cycles(edges, cycle=CYCLE):
    """Mean frequency over whole prescaler cycles of the rising edges given."""
    periods = (edges.size - 1) // cycle * cycle
    if periods < cycle:
        raise measure.MeasureError(f"{edges.size} rising edges, a whole {cycle}-period cycle needed")
    return periods / (edges[periods] - edges[0])


def dco_run(name, band, fine, vdd, stop, start):
    """DCO frequency over the stored end of a run, its drift, and the state at its end.

    The drift is the frequency of the second half of the stored end minus
    that of the first half.
    """
    drivers, wires = code_lines(band, fine)
    ngspice.run(DCO_DECK % {"drivers": drivers, "codes": " ".join(CODE_NAMES), "wires": wires, "start": start,
                            "options": OPTIONS, "step": TRAN_STEP, "stop": stop, "max": TRAN_MAX,
                            "begin": max(stop - DCO_WINDOW, 0.0), "name": name},
                name, title="Tile clock generator DCO at fixed codes")
    names, rows = ngspice.raw_points(ngspice.folder() / f"{name}.raw")
    if "v(dco)" in names:
        column = names.index("v(dco)")
    elif "dco" in names:
        column = names.index("dco")
    else:
        raise ngspice.SimError(f"{name}: no dco vector stored")
    time = rows[:, 0]
    edges = measure.crossings(time, rows[:, column], vdd / 2)
    middle = 0.5 * (time[0] + time[-1])
    first, second = whole_cycles(edges[edges < middle]), whole_cycles(edges[edges >= middle])
    period = 1 / whole_cycles(edges)

    # The state is taken a quarter period after a rising edge, while dco is high.
    index = np.searchsorted(time, edges[-2] + period / 4)
    return whole_cycles(edges), second - first, running_state(names, rows[index])


def early_frequency(band, fine, vdd, kick):
    """Frequency read soon after the operating point: good enough to choose a band."""
    frequency, _, _ = dco_run(f"dco_b{band}_f{fine}", band, fine, vdd, DCO_EARLY, kick(""))
    return frequency


def settled(band, fine, vdd, kick, state=None):
    """Settled frequency, its drift and the running state at band and fine.

    Without a state the DCO first runs from the operating point until the
    LDO and vn have settled.
    """
    if state is None:
        _, _, state = dco_run(f"dco_settle_b{band}_f{fine}", band, fine, vdd, DCO_SETTLE, kick(""))
    return dco_run(f"dco_hold_b{band}_f{fine}", band, fine, vdd, DCO_HOLD, ic_lines(state, ""))


def preset_codes(vdd, kick):
    """Band and fine code for the target from settled runs, with the gain and the running state.

    The band search reads each band early, before the LDO has settled, which
    is enough to order the bands. The settled mid-code frequency of the band
    found scales those reads, and a neighbour whose scaled mid code lies
    nearer the target is taken instead.
    """
    early = {}

    def mid(band):
        if band not in early:
            early[band] = early_frequency(band, 128, vdd, kick)
        return early[band]

    low, high = 0, 31
    while low < high:
        band = (low + high) // 2
        if mid(band) < F_TARGET:
            low = band + 1
        else:
            high = band
    band = min((b for b in (low - 1, low) if 0 <= b <= 31), key=lambda b: abs(mid(b) - F_TARGET))
    f_mid, _, state = settled(band, 128, vdd, kick)
    scale = f_mid / mid(band)
    nearest = min((b for b in (band - 1, band, band + 1) if 0 <= b <= 31),
                  key=lambda b: abs(mid(b) * scale - F_TARGET))
    if nearest != band:
        band = nearest
        f_mid, _, state = settled(band, 128, vdd, kick)

    # gain around mid code, then the preset settled from the operating point
    f_high, _, _ = settled(band, 128 + KDCO_SPAN, vdd, kick, state)
    f_low, _, _ = settled(band, 128 - KDCO_SPAN, vdd, kick, state)
    kdco = (f_high - f_low) / (2 * KDCO_SPAN)
    if kdco <= 0:
        raise ngspice.SimError(f"band {band}: frequency does not rise with the fine code")
    # The code nearest the target of those tried; a settled read scatters by
    # a few tenths of an LSB, so the search stops at a code already tried.
    fine = int(round(128 + (F_TARGET - f_mid) / kdco))
    tried = {}
    while fine not in tried and len(tried) < 3:
        if not 8 <= fine <= 247:
            raise ngspice.SimError(f"band {band} needs fine code {fine} for the target, outside 8 to 247")
        tried[fine] = settled(band, fine, vdd, kick)
        error = (tried[fine][0] - F_TARGET) / kdco
        if abs(error) <= 0.5:
            break
        fine -= int(round(error))
    fine = min(tried, key=lambda code: abs(tried[code][0] - F_TARGET))
    f_preset, drift, seed = tried[fine]
    return band, fine, kdco, f_preset, drift, seed


#-------------------------------------------------------------------------------
# TDC at this corner
#-------------------------------------------------------------------------------
# q and lead are loaded by the logic's input bridge and a wire, as in the loop.
TDC_DECK = """
vdd   vdd 0 {vdd}
vref  ref_src 0 pulse(0 {vdd} 4n 50p 50p 2.45n 5n)
vdiv  div_src 0 pulse(0 {vdd} %(first)g 50p 50p 2.45n %(period)g)
xref  ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdiv  div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cw_ref ref 0 10f
cw_div div 0 10f
xtdc  vdd 0 ref div q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead tdc
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aread [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead]
+ [d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_lead] to_logic
cw_q11 q11 0 10f
cw_q10 q10 0 10f
cw_q9  q9  0 10f
cw_q8  q8  0 10f
cw_q7  q7  0 10f
cw_q6  q6  0 10f
cw_q5  q5  0 10f
cw_q4  q4  0 10f
cw_q3  q3  0 10f
cw_q2  q2  0 10f
cw_q1  q1  0 10f
cw_q0  q0  0 10f
cw_lead lead 0 10f
.option method=trap %(options)s
.tran 5p %(stop)g 0 20p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tdc.dat v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc
"""


def stage_delay(vdd):
    """Mean stage delay and the div lead at lock, from a vernier sweep.

    div slips past ref a little each cycle.
    """
    cycles, slip = 30, 14e-12
    ngspice.run(TDC_DECK % {"first": 4e-9 + 0.05e-9, "period": 5e-9 - slip, "stop": 4e-9 + cycles * 5e-9,
                            "options": OPTIONS},
                "tdc_sweep")
    wave = ngspice.vectors(ngspice.folder() / "tdc.dat")
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref)"], vdd / 2)
    div = measure.crossings(time, wave["v(div)"], vdd / 2)
    lead, codes = [], []
    for edge in ref[1:-1]:
        nearest = div[np.argmin(np.abs(div - edge))]
        index = np.searchsorted(time, edge + 2e-9)
        codes.append(sum(wave[f"v(q{k})"][index] > vdd / 2 for k in range(12)))
        lead.append(edge - nearest)
    lead, codes = np.array(lead), np.array(codes)
    inside = (codes > 0) & (codes < 12)
    if inside.sum() < 10:
        raise ngspice.SimError(f"only {inside.sum()} sweep points inside the TDC range")
    slope, offset = np.polyfit(lead[inside], codes[inside], 1)
    if slope <= 0:
        raise ngspice.SimError("TDC code does not rise with the lead of div")
    # The fitted line passes code k at the middle of code k's range.
    return 1 / slope, (LOCK_CODE - offset) / slope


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
                      f".option {OPTIONS}" if OPTIONS else "",
                      f".tran {TRAN_STEP:g} {t_stop:.6e} 0 {TRAN_MAX:g}",
                      ".save " + " ".join(SAVED) + " vdd#branch",
                      ".control", "run", "rusage time totiter traniter tranpoints",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "wrdata loop.dat " + " ".join(SAVED[:3]) + " i(vdd) " + " ".join(SAVED[3:]), ".endc"])


def run_loop(edges, words, t_stop, start, vdd, name, netlist=None, minutes=30):
    folder = ngspice.folder()
    (folder / "cfg.txt").write_text(cfg_text(edges[0], words))
    log, _ = ngspice.run(loop_body(edges, t_stop, start, vdd), name, title="Tile clock generator closed loop",
                         minutes=minutes, netlist=netlist)
    for key in ("time", "tranpoints"):
        found = [line for line in log.splitlines() if line.strip().lower().startswith(key)]
        if found:
            print(f"note: {name}: {found[-1].strip()}")
    return ngspice.vectors(folder / "loop.dat")


def edges_of(wave, vector, vdd):
    return measure.crossings(wave["time"], wave[vector], vdd / 2)


def levels(wave, vectors, times, vdd):
    """Logic levels of the vectors at the given times, one row a time."""
    return np.stack([loopcheck.bits(np.interp(times, wave["time"], wave[name]), vdd) for name in vectors], axis=1)


#-------------------------------------------------------------------------------
# behavioural stand-ins
#-------------------------------------------------------------------------------
def behavioural_setup():
    """Run folder, typical models and the stand-in cells, as signoff would give them."""
    folder = ROOT / "build" / "behavioural" / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    (folder / "header.spice").write_text("\n".join([
        f".lib {kit}/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8", ""]))
    stand_ins = sorted((ROOT / "tb" / "behavioural").glob("*.sp"))
    (folder / "cells.spice").write_text("\n".join(
        [f'.include "{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"']
        + [path.read_text().replace("$ROOT", str(ROOT)) for path in stand_ins]) + "\n")
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt",
                      SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")


#-------------------------------------------------------------------------------
# main
#-------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true", help="run on the stand-ins of tb/behavioural")
    args = parser.parse_args()
    if args.behavioural:
        behavioural_setup()

    corner = ngspice.corner()
    vdd = corner.vdd
    kick = (lambda top: "") if args.behavioural else (lambda top: kick_lines(top, vdd))

    # codes, gains and running state from this corner's own blocks
    tau, lock_lead = stage_delay(vdd)
    band, fine, kdco, f_deck, dco_drift, state = preset_codes(vdd, kick)
    g = kdco / (F_TARGET / T_REF * tau)
    kp_code = int(round(A_TARGET / g * 1024))
    kp = kp_code / 1024
    for name, value in (("preset_band", band), ("preset_fine", fine), ("kdco_mhz", kdco / 1e6),
                        ("deck_error_lsb", (f_deck - F_TARGET) / kdco), ("deck_drift_lsb", dco_drift / kdco),
                        ("tau_ps", tau * 1e12), ("lock_lead_ps", lock_lead * 1e12), ("kp", kp)):
        ngspice.emit(name, value)
    if corner.name not in CLOSED_LOOP_CORNERS and not args.behavioural:
        print(f"note: the closed loop is not run at {corner.name}; it runs at {', '.join(CLOSED_LOOP_CORNERS)}")
        return
    start = ic_lines(state, "xtop.")

    # reference phase for a start in lock, from one run to the closing edge
    # Moving the reference by dt moves the preset's load by dt too, so the
    # divided edges move by (1 - f_reset/f_preset) dt and the offset by
    # -f_reset/f_preset dt, where f_reset runs before the load.
    # The short run keeps the whole TDC: with the TDC cut to its input stage
    # the operating point left the counters in another state, and the
    # divided edges of the whole run then fell 6.7 ns from the prediction.
    wanted = -lock_lead
    words = writes(band, fine, kp_code, 0, N_RATIO - 12, 0)
    edge = closing_edge(words)
    edges = reference_edges(T_FIRST, edge + 2)
    wave = run_loop(edges, words, edges[-1] + 2e-9, start, vdd, "loop_short")
    ref, div, dco = (edges_of(wave, name, vdd) for name in ("v(ref)", "v(xtop.div)", "v(xtop.dco)"))
    found = measure.edge_offsets(ref, div)
    load = ref[PRESET_EDGE]
    f_reset = 1 / np.mean(np.diff(dco[(dco > load - 10e-9) & (dco < load)]))

    # The loop's DCO is read over the last divided cycle before the loop
    # closes, since the LDO is still recovering from the switch out of the
    # logic's reset band at the preset's load.
    last = dco[(dco > load) & (dco <= ref[edge])]
    if last.size <= N_RATIO:
        raise ngspice.SimError("no whole divided cycle between the preset and the closing edge")
    f_preset = N_RATIO / (last[-1] - last[-1 - N_RATIO])
    error = (f_preset - F_TARGET) / kdco
    ngspice.emit("preset_error_lsb", error)
    ngspice.emit("short_f_mhz", f_preset / 1e6)
    ngspice.emit("short_offset_ps", found[edge] * 1e12)
    ngspice.emit("f_reset_mhz", f_reset / 1e6)

    # A preset off by more than PRESET_LIMIT fails the bench, but the run goes
    # on from a corrected code so that its other figures stand. The new code
    # moves the divided edge by the change of period since the load.
    faults, loop_fine, offset, f_next = [], fine, found[edge], f_preset
    if abs(error) > PRESET_LIMIT:
        faults.append(f"the loop's DCO runs {error:+.2f} fine LSBs from the target at the DCO deck's preset, "
                      f"more than {PRESET_LIMIT:g}")
        loop_fine = int(round(fine - error))
        if not 8 <= loop_fine <= 247:
            raise ngspice.SimError(f"the loop needs fine code {loop_fine}, outside 8 to 247; " + faults[0])
        f_next = f_preset - round(error) * kdco
        offset += (ref[edge] + found[edge] - load) * (f_preset / f_next - 1)
    ngspice.emit("loop_fine", loop_fine)
    slope = -f_reset / f_next
    period = N_RATIO / f_next
    shifts = [(wanted - offset + m * period) / slope for m in range(-4, 5)]
    t_ref = T_FIRST + min((value for value in shifts if T_FIRST + value >= 15e-9), key=lambda value: abs(value))

    # the whole run: lock, then the reference steps by STEP
    words = writes(band, loop_fine, kp_code, 0, N_RATIO - 12, 0)
    step_edge = edge + 1 + LOCKED
    edges = reference_edges(t_ref, step_edge + AFTER_STEP, step_edge)
    wave = run_loop(edges, words, edges[-1] + 12e-9, start, vdd, "loop", minutes=100)
    judge(wave, edges, edge, step_edge, tau, lock_lead, kp, vdd, faults)


def judge(wave, edges, edge, step_edge, tau, lock_lead, kp, vdd, faults):
    """Figures of the whole run, and a failure for each check that it misses."""
    ref, div, dco = (edges_of(wave, name, vdd) for name in ("v(ref)", "v(xtop.div)", "v(xtop.dco)"))
    if ref.size != edges.size or np.any(np.abs(ref - edges) > 1e-9):
        raise ngspice.SimError(f"{ref.size} reference edges found for {edges.size} driven")
    offsets = loopcheck.paired_offsets(ref[edge:], div, T_REF)
    errors = loopcheck.readings(levels(wave, Q_VECTORS[:12], ref[edge:] + 10.5e-9, vdd),
                                levels(wave, Q_VECTORS[12:], ref[edge:] + 10.5e-9, vdd)[:, 0])
    weights = 1 << np.arange(8)
    fines = levels(wave, FINE_VECTORS, ref[edge:] + T_REF / 2, vdd) @ weights
    step = step_edge - edge
    locked = float(np.mean(fines[1:step + 1]))

    rows = ["edge,ref_ns,offset_ps,e,fine"] + [
        f"{edge + k},{ref[edge + k] * 1e9:.4f},{offsets[k] * 1e12:.2f},{errors[k]},{fines[k]}"
        for k in range(offsets.size)]
    (ngspice.folder() / "loop_cycles.csv").write_text("\n".join(rows) + "\n")

    # The counters' first cycles after their reset, before the loop closes,
    # need not count N; they are printed apart and not judged.
    count = loopcheck.count_errors(dco, div[div > ref[edge] - T_REF / 2], N_RATIO)
    ngspice.emit("startup_count_errors", loopcheck.count_errors(dco, div[div <= ref[edge] + T_REF / 2], N_RATIO))
    wrong, judged = loopcheck.sign_errors(errors, fines, locked, kp, step)
    before = np.abs(errors[:step]) > loopcheck.LINE
    after = loopcheck.lock_faults(errors[-WINDOW:], offsets[-WINDOW:], tau)
    ngspice.emit("start_offset_ps", (offsets[0] + lock_lead) * 1e12)
    ngspice.emit("locked_fine", locked)
    ngspice.emit("count_errors", count)
    ngspice.emit("sign_errors", wrong)
    ngspice.emit("sign_judged", judged)
    ngspice.emit("lock_offset_ps", np.mean(offsets[-WINDOW:]) * 1e12)
    ngspice.emit("drift_ps", loopcheck.drift(offsets[-WINDOW:]) * 1e12)
    ngspice.emit("worst_e", np.max(np.abs(errors[-WINDOW:])))
    ngspice.emit("phase_pp_ps", measure.peak_to_peak(offsets, WINDOW) * 1e12)

    last = wave["time"] >= ref[-WINDOW]
    ngspice.emit("ref_spur_dbc", measure.spur_dbc(wave["time"][last], wave["v(xtop.dco)"][last], F_TARGET, 1 / T_REF))
    ngspice.emit("power_mw", measure.average_power(wave["time"][last], -wave["i(vdd)"][last], vdd) * 1e3)

    faults = faults + [f"judged window: {fault}" for fault in after]
    if np.any(before):
        faults.insert(0, f"before the step, readings {list(errors[:step])} leave |e| <= {loopcheck.LINE}")
    if faults:
        raise ngspice.SimError("; ".join(faults))


if __name__ == "__main__":
    main()

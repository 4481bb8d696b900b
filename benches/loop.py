#-------------------------------------------------------------------------------
# loop.py  Closed loop on transistors from preset codes
#-------------------------------------------------------------------------------
import argparse
import os
import re
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice
from clockgen.registers import ADDRESS, CTRL_ENABLE, CTRL_GAIN_OVERRIDE, CTRL_OPEN_LOOP, closing_edge, writes
from clockgen.registers import cfg_text as register_text

ROOT = ngspice.ROOT
DECK = Path(__file__).with_suffix(".sp")

T_REF           = 25e-9
N_RATIO         = 15
F_TARGET        = N_RATIO / T_REF
A_TARGET        = 0.19      # loop gain per reference cycle, Kp * g
STEP            = 1e-9      # starting distance of the divided edge from lock
SETTLE          = 50        # reference cycles after the loop closes
PRESET_EDGE     = 2         # reference edge at which the open loop takes the preset
WINDOW          = 20        # reference cycles judged at the end
LOCK_CODE       = 6         # TDC code at which e is zero
T_FIRST         = 100e-9    # first reference edge; vdco settles from the operating point by then
SHORT_RUNS      = 4         # runs to the closing edge that set the preset and the phase
PHASE_TOLERANCE = 25e-12    # start offset those runs settle for

# The ring sits at its metastable point at the operating point: hold one node
# at vdco there, so that it starts at once (holding it low would load vdco).
# The prescaler ring starts with one edge in flight, as in its own bench.
def kick_lines(top, vdd):
    prescaler = " ".join(f"v({top}xdco.xpsc.g{k})={vdd if k % 2 else 0}" for k in range(1, 6))
    return f".ic v({top}xdco.n1)=1.5 {prescaler}"

# The whole transistor loop takes longer than 30 minutes a corner, so it runs
# at the typical corner alone; elsewhere the bench measures the blocks only.
CLOSED_LOOP_CORNERS = ("tt",)

#-------------------------------------------------------------------------------
# register writes
#-------------------------------------------------------------------------------
def cfg_text(t_ref, words):
    return register_text(t_ref, words, T_REF)


#-------------------------------------------------------------------------------
# decks
#-------------------------------------------------------------------------------
def loop_body(t_ref, t_stop, kick):
    text = DECK.read_text().split("\n", 1)[1]
    text = text.replace("$ROOT", str(ROOT))
    return "\n".join([f'.include "{ROOT}/circuits/pll_top.sp"', text,
                      f".param t_ref={t_ref:.6e} t_stop={t_stop:.6e}", kick,
                      ".tran 10p {t_stop} 0 25p",
                      ".control", "run", "rusage time totiter traniter tranpoints", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "wrdata loop.dat v(ref) v(xtop.div) v(xtop.dco) i(vdd) " + " ".join(f"v(fine{k})" for k in range(8)), ".endc"])


def run_loop(t_ref, words, cycles, kick, name, netlist=None):
    folder = ngspice.folder()
    (folder / "cfg.txt").write_text(cfg_text(t_ref, words))
    t_stop = t_ref + (closing_edge(words) + cycles) * T_REF + 2e-9
    ngspice.run(loop_body(t_ref, t_stop, kick), name, title="Tile clock generator closed loop", minutes=100,
                netlist=netlist)
    return ngspice.vectors(folder / "loop.dat")


def input_stage_netlist():
    """The bench's cells with the tdc cut down to the devices on its div input.

    The TDC does not act before the loop closes, so the run that finds the
    reference phase keeps only what div drives. That run takes half the time.
    """
    source = Path(os.environ["SIGNOFF_NETLIST"])
    lines = source.read_text().split("\n")
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt tdc "))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().split()[:1] == [".ends"])
    body = [line for line in lines[start + 1:end] if line and line[0] not in "*+"]
    if any(line[0] == "+" for line in lines[start + 1:end] if line):
        raise ngspice.SimError("the tdc cell has continued lines, which the input-stage cut can't follow")
    driven = [line for line in body if line[0] in "xXmM" and "div" in line.split()[1:-1]]
    if not driven:
        raise ngspice.SimError("no device of the tdc cell takes div")
    outputs = {node for line in driven for node in line.split()[1:] if "=" not in node} - {"div", "vdd", "vss"}
    loads = [line for line in body if line[0] in "cC" and line.split()[1] in outputs]
    kept = lines[:start + 1] + driven + loads + lines[end:]
    path = ngspice.folder() / "cells_tdc_input.spice"
    path.write_text("\n".join(kept))
    return path


def offsets(wave, vdd):
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    div = measure.crossings(wave["time"], wave["v(xtop.div)"], vdd / 2)
    return ref, measure.edge_offsets(ref, div)


#-------------------------------------------------------------------------------
# DCO and TDC at this corner
#-------------------------------------------------------------------------------
DCO_DECK = """
vdd   vdd 0 {vdd}
ven   en  0 {vdd}
xbias vdd 0 en vref iref_ldo iref_dco bias
xldo  vdd 0 en vref iref_ldo vdco ldo
xdco  vdd vdco 0 en iref_dco %(codes)s dco dco mod psc_out dco_core
vmod  mod 0 0
xload dco 0 0 vdd vdd load sky130_fd_sc_hd__buf_1
cw_vref vref 0 10f
cw_il   iref_ldo 0 10f
cw_id   iref_dco 0 10f
cw_vdco vdco 0 10f
cw_dco  dco 0 10f
cw_load load 0 10f
cw_psc  psc_out 0 10f
%(sources)s
%(kick)s
.option method=trap
.tran 5p 45n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dco.dat v(dco)
.endc
"""


def code_nodes(band, fine):
    names = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(7, -1, -1)]
    bits = [band >> k & 1 for k in range(4, -1, -1)] + [fine >> k & 1 for k in range(7, -1, -1)]
    sources = "\n".join(f"v{name} {name} 0 {'{vdd}' if bit else 0}" for name, bit in zip(names, bits))
    return " ".join(names), sources


def dco_frequency(band, fine, kick, vdd):
    names, sources = code_nodes(band, fine)
    ngspice.run(DCO_DECK % {"codes": names, "sources": sources, "kick": kick("")},
                f"dco_b{band}_f{fine}")
    wave = ngspice.vectors(ngspice.folder() / "dco.dat")
    late = wave["time"] > 20e-9
    return measure.frequency(wave["time"][late], wave["v(dco)"][late], vdd / 2)


TDC_DECK = """
vdd   vdd 0 {vdd}
vref  ref_src 0 pulse(0 {vdd} 4n 50p 50p 2.45n 5n)
vdiv  div_src 0 pulse(0 {vdd} %(first)g 50p 50p 2.45n %(period)g)
xref  ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdiv  div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cw_ref ref 0 10f
cw_div div 0 10f
xtdc  vdd 0 ref div q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 lead tdc
.option method=trap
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
    ngspice.run(TDC_DECK % {"first": 4e-9 + 0.05e-9, "period": 5e-9 - slip, "stop": 4e-9 + cycles * 5e-9},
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


def preset_codes(kick, vdd):
    """Band nearest the target at mid code, then the fine code by interpolation."""
    low, high = 0, 31
    while low < high:
        band = (low + high) // 2
        if dco_frequency(band, 128, kick, vdd) < F_TARGET:
            low = band + 1
        else:
            high = band
    bands = [b for b in (low - 1, low) if 0 <= b <= 31]
    best = None
    for band in bands:
        f_low, f_high = dco_frequency(band, 64, kick, vdd), dco_frequency(band, 192, kick, vdd)
        slope = (f_high - f_low) / 128
        if slope <= 0:
            raise ngspice.SimError(f"band {band}: frequency does not rise with the fine code")
        fine = 64 + (F_TARGET - f_low) / slope
        if 8 <= fine <= 247 and (best is None or abs(fine - 128) < abs(best[1] - 128)):
            best = (band, fine, slope)
    if best is None:
        raise ngspice.SimError("no band reaches the target within the fine range")
    return best


def record_cycles(wave, ref, found, vdd):
    """Offset and fine code at each reference edge, for plots and comparisons."""
    index = np.searchsorted(wave["time"], ref + T_REF / 2)
    index = np.minimum(index, wave["time"].size - 1)
    codes = sum((wave[f"v(fine{k})"][index] > vdd / 2).astype(int) << k for k in range(8))
    rows = ["edge,ref_ns,offset_ps,fine"] + [f"{k},{t * 1e9:.4f},{d * 1e12:.2f},{c}"
                                              for k, (t, d, c) in enumerate(zip(ref, found, codes))]
    (ngspice.folder() / "loop_cycles.csv").write_text("\n".join(rows) + "\n")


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

    # codes and gains from this corner's own blocks
    band, fine, kdco = preset_codes(kick, vdd)
    tau, lock_lead = stage_delay(vdd)
    g = kdco / (F_TARGET / T_REF * tau)
    kp = A_TARGET / g
    kp_code = int(round(kp * 1024))
    for name, value in (("preset_band", band), ("preset_fine", fine), ("kdco_mhz", kdco / 1e6),
                        ("tau_ps", tau * 1e12), ("lock_lead_ps", lock_lead * 1e12), ("kp", kp)):
        ngspice.emit(name, value)
    if corner.name not in CLOSED_LOOP_CORNERS and not args.behavioural:
        print(f"note: the closed loop is not run at {corner.name}; it runs at {', '.join(CLOSED_LOOP_CORNERS)}")
        return

    # preset and reference phase from short runs of the loop itself
    # The DCO runs 1 to 2 % faster in the loop than in its own deck, so the
    # fine code is corrected from the frequency that the loop's DCO shows at
    # the preset. Moving the reference by dt moves the preset's load by dt
    # too, so the divided edges move by (1 - f_reset/f_preset) dt and the
    # offset by -f_reset/f_preset dt, where f_reset runs before the load.
    wanted = -lock_lead + STEP
    short = None if args.behavioural else input_stage_netlist()
    fine_code, t_ref = int(round(fine)), T_FIRST
    seen = []
    for attempt in range(SHORT_RUNS):
        words = writes(band, fine_code, kp_code, 0, N_RATIO - 12, 0)
        edge = closing_edge(words)
        wave = run_loop(t_ref, words, 1, kick("xtop."), f"loop_short{attempt}", netlist=short)
        ref, found = offsets(wave, vdd)
        dco = measure.crossings(wave["time"], wave["v(xtop.dco)"], vdd / 2)
        load = ref[PRESET_EDGE]
        f_reset = 1 / np.mean(np.diff(dco[(dco > load - 10e-9) & (dco < load)]))
        f_preset = 1 / np.mean(np.diff(dco[dco > ref[edge] - 20e-9]))
        ngspice.emit(f"short{attempt}_fine", fine_code)
        ngspice.emit(f"short{attempt}_f_mhz", f_preset / 1e6)
        ngspice.emit(f"short{attempt}_offset_ps", found[edge] * 1e12)
        seen.append((fine_code, f_preset))
        codes = sorted(dict(seen[-2:]).items())
        step = (codes[-1][1] - codes[0][1]) / (codes[-1][0] - codes[0][0]) if len(codes) > 1 else kdco
        error = (F_TARGET - f_preset) / step
        if abs(error) <= 1 and abs(found[edge] - wanted) < PHASE_TOLERANCE:
            break

        # A new fine code moves the divided edge by the change of period
        # since the load, before the reference is moved.
        offset, f_next = found[edge], f_preset
        if abs(error) > 1:
            fine_code = int(round(fine_code + error))
            if not 8 <= fine_code <= 247:
                raise ngspice.SimError(f"the preset needs fine code {fine_code}, outside the band's range")
            f_next = f_preset + round(error) * step
            offset += (ref[edge] + found[edge] - load) * (f_preset / f_next - 1)
        slope = -f_reset / f_next
        period = N_RATIO / f_next
        shifts = [(wanted - offset + m * period) / slope for m in range(-4, 5)]
        t_ref += min((value for value in shifts if t_ref + value >= 15e-9), key=lambda value: abs(value))
    ngspice.emit("f_reset_mhz", f_reset / 1e6)
    ngspice.emit("loop_fine", fine_code)
    words = writes(band, fine_code, kp_code, 0, N_RATIO - 12, 0)

    # the whole run
    wave = run_loop(t_ref, words, SETTLE, kick("xtop."), "loop")
    ref, found = offsets(wave, vdd)
    ngspice.emit("start_offset_ps", found[edge] * 1e12)
    record_cycles(wave, ref, found, vdd)
    if abs(found[edge] - wanted) > 100e-12:
        raise ngspice.SimError(f"the run started {found[edge] * 1e12:.0f} ps from the reference, "
                               f"not {wanted * 1e12:.0f} ps")
    ngspice.emit("lock_offset_ps", np.mean(found[-WINDOW:]) * 1e12)
    ngspice.emit("phase_pp_ps", measure.peak_to_peak(found, WINDOW) * 1e12)

    last = wave["time"] >= ref[-WINDOW]
    ngspice.emit("ref_spur_dbc", measure.spur_dbc(wave["time"][last], wave["v(xtop.dco)"][last], F_TARGET, 1 / T_REF))
    ngspice.emit("power_mw", measure.average_power(wave["time"][last], -wave["i(vdd)"][last], vdd) * 1e3)


if __name__ == "__main__":
    main()

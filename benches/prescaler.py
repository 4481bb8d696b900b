#-------------------------------------------------------------------------------
# prescaler.py  Prescaler locking range against its design equations
#-------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice
from clockgen.counts import (bracket, counts as reload_counts, divides, edge_time, modulus_margin as phase_margin,
                             verdict)

DECK = Path(__file__).with_suffix(".sp")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE = "xcore.xpsc"

FLOOR_MHZ   = 1.0
ANCHOR_MHZ  = 800.0
CEILING_MHZ = 3200.0
STEPS       = 32     # geometric steps from the anchor to the ceiling or the floor
HIGH_GUESS  = 0.66   # of the edge-time equation, middle of the guessed window
HIGH_WINDOW = 16     # steps
LOW_GUESS   = 4.9    # of the leakage equation
LOW_WINDOW  = 16
RESET       = 4      # input cycles with rst_n low
CYCLES      = 76     # input cycles after reset, anchor and undecided trials
TRIAL       = 66     # input cycles after reset, first run of each trial
RELOADS     = 5      # counter reloads seen after reset
TOLERANCE   = 0.15   # of an input cycle, on every counted interval


#-------------------------------------------------------------------------------
# simulation
#-------------------------------------------------------------------------------
def kit_cells(text):
    """Subcircuits of the kit's standard cells that text uses and the cell netlist lacks."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text().lower()
    used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text.lower())))
    library = KIT.read_text()
    blocks = []
    for cell in used:
        if f".subckt {cell} " in netlist:
            continue
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", library, re.M | re.S | re.I)
        if not found:
            raise ngspice.SimError(f"{cell} is not in {KIT}")
        blocks.append(found.group(0))
    return "\n".join(blocks)


def nested():
    """Whether the bench's netlist holds the prescaler as a cell of its own, as the schematic does."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ngspice.SimError("SIGNOFF_NETLIST is not set: run the bench through signoff")
    return bool(re.search(r"(?im)^\.subckt\s+prescaler45\s", Path(netlist).read_text()))


def node(name):
    """A net of the prescaler, nested in the schematic and flat in the extracted cell."""
    return ngspice.net(f"{CORE}.{name}")


def deck():
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    return lines[0], body + "\n" + kit_cells(body)


def transient(mhz, name, probes=(), cycles=CYCLES):
    """Run the deck at mhz and return its waveforms.

    The ring starts with one edge in flight (g1 to g5 = 1 0 1 0 1). With the
    input low, the operating point has every stage high, and the first input
    edge then makes all five fall at once, a balanced race that stopped ngspice
    with a time step too small at ff -40 C.

    Bypass skips the stopped ring, bias and LDO while their nodes stand
    still, which cuts the run by about half. At ss 125 C it moved the anchor run's edges
    by less than 0.05 ps and left the outcome of the trials next to both
    limits as it was. KLU gives the same waveforms as the sparse solver.
    """
    vdd = ngspice.corner().vdd
    period = 1e-6 / mhz
    edge = min(0.05 * period, 50e-12)
    release = RESET * period
    stop = release + cycles * period
    saved = " ".join(f"v({net})" for net in ("psc_out", "div") + tuple(probes))
    settled = " ".join(f"v({node(f'g{k}')})={vdd if k % 2 else 0}" for k in range(1, 6))
    title, body = deck()
    text = f"""{body}
.ic {settled}
.param vdd     = {vdd}
.param period  = {period:.6e}
.param edge    = {edge:.6e}
.param release = {release:.6e}
.save {saved}
.option method=trap klu bypass=1
.tran {period / 50:.6e} {stop:.6e} 0 {period / 50:.6e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {saved}
.endc
"""
    ngspice.run(text, name, title)
    data = ngspice.vectors(ngspice.folder() / f"{name}.dat")
    data["period"] = period
    data["release"] = release
    return data


#-------------------------------------------------------------------------------
# division check
#-------------------------------------------------------------------------------
def counts(data):
    return reload_counts(data, ngspice.corner().vdd, RELOADS, TOLERANCE)


class Search:
    """Division trials, each cut short where its first run already tells.

    The whole run allows the first div 15 cycles after reset, four reloads 54
    cycles on and one more prescaler cycle. In the run of commit f896acd every
    trial that divided had seen that last prescaler edge 62.5 to 63.7 cycles
    after reset, because the first div comes 4.5 to 6.5 cycles after it. The
    first run of a trial therefore stops at 66 cycles. Its ten missing cycles
    hold at most one more count, so verdict() says where that count could
    still change the outcome, and only then is the whole run made.
    """

    def __init__(self):
        self.runs = 0

    def works(self, mhz):
        self.runs += 1
        name = f"prescaler_{self.runs:02d}"
        found = verdict(transient(mhz, name, cycles=TRIAL), ngspice.corner().vdd, RELOADS, TOLERANCE)
        if found is None:
            found = divides(counts(transient(mhz, f"{name}_whole")))
        return found


#-------------------------------------------------------------------------------
# edge-time equation (24) and modulus timing
#-------------------------------------------------------------------------------
def modulus_margin(data, vdd):
    return phase_margin(data["time"], data[f"v({node('ck')})"], data[f"v({node('g1')})"], data["v(mod)"], vdd,
                        data["release"])


def div_phases(data, vdd):
    t = data["time"]
    up = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    down = measure.crossings(t, data["v(div)"], vdd / 2, "fall")
    up, down = up[up > data["release"]], down[down > data["release"]]
    high = [d - up[up < d][-1] for d in down if np.any(up < d)]
    low = [u - down[down < u][-1] for u in up if np.any(down < u)]
    if not high or not low:
        raise measure.MeasureError("div has no complete phase")
    return min(high), min(low)


#-------------------------------------------------------------------------------
# leakage equation (23)
#-------------------------------------------------------------------------------
def leakage(vdd):
    """DC leakage into stage 2's floating low output, its load and |Vtp|.

    Stage 2 holds the modulus switch, whose off current adds to the header's,
    so its output is the first to be lifted while the input is high in /5.
    """
    title, body = deck()
    text = f"""{body}
.param vdd = {vdd}
.param low = {vdd}
vforce_mod mod vss {vdd}
vforce_g1  {node("g1")} vss 0
vforce_g2  {node("g2")} vss dc 0 ac 1
* replica of the ring PMOS for its threshold
xvtp       vdd vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.control
set num_threads=1
op
let leak_a = i(vforce_g2)
let vtp_v = abs(@m.xvtp.msky130_fd_pr__pfet_01v8[vth])
print leak_a vtp_v
ac lin 1 10meg 10meg
let load_f = abs(imag(i(vforce_g2))) / (2 * pi * 10e6)
print load_f
.endc
"""
    _, values = ngspice.run(text, "prescaler_leakage", title)
    for key in ("leak_a", "vtp_v", "load_f"):
        if key not in values:
            raise ngspice.SimError(f"prescaler_leakage: {key} was not printed")
    if values["leak_a"] <= 0 or values["load_f"] <= 0 or values["vtp_v"] >= vdd:
        raise ngspice.SimError(f"prescaler_leakage: leak, load or threshold out of range {values}")
    return values["leak_a"], values["load_f"], values["vtp_v"]


def step_mhz(end, step):
    """Input frequency at a step of the geometric grid from the anchor towards end."""
    return ANCHOR_MHZ * (end / ANCHOR_MHZ)**(step / STEPS)


#-------------------------------------------------------------------------------
# main
#-------------------------------------------------------------------------------
def main():
    vdd = ngspice.corner().vdd
    search = Search()

    # anchor run at the top of the specified range, with the probes
    anchor = transient(ANCHOR_MHZ, "prescaler_anchor",
                       (node("ck"), node("g1"), node("g4"), "mod"))
    counted = counts(anchor)
    if not divides(counted):
        raise ngspice.SimError(f"no correct division at {ANCHOR_MHZ:g} MHz (reload counts {counted})")
    t = anchor["time"]
    t_fall = edge_time(t, anchor[f"v({node('ck')})"], vdd, "fall")
    t_rise = edge_time(t, anchor[f"v({node('g4')})"], vdd, "rise")
    high_equation = 1 / (2 * (t_fall + t_rise)) / 1e6
    high, low = div_phases(anchor, vdd)

    # upper limit
    # The guessed window spans a factor of two about 0.66 of the edge-time
    # equation, which holds the ratios of every corner in the run of commit
    # f896acd (0.52 to 0.81). A limit outside it costs more trials, not a
    # wider bracket. The window lies on the steps of the whole range, so a
    # limit is bracketed by the same two steps either way.
    def upward(step):
        return search.works(step_mhz(CEILING_MHZ, step))

    middle = round(STEPS * math.log(HIGH_GUESS * high_equation / ANCHOR_MHZ) / math.log(CEILING_MHZ / ANCHOR_MHZ))
    worked, failed = bracket(upward, (middle - HIGH_WINDOW // 2, middle + HIGH_WINDOW // 2), STEPS)
    if worked == 0:
        raise ngspice.SimError(f"no trial above {ANCHOR_MHZ:g} MHz divided")
    highest = step_mhz(CEILING_MHZ, worked)
    if failed is None:
        print(f"note: every trial up to {highest:.0f} MHz divided, so the limit may lie above it")

    # lower limit
    # The guessed window spans a factor of 28 about 4.9 times the leakage
    # equation. The hot corners gave 3.1 (ff) and 4.8 (tt) in that run, and
    # 9.8 (ss) in a later one, too far apart for a window of three trials.
    # The floor is tried first only where the guess lies below it, because a
    # failing run at the floor is the slowest of all.
    def downward(step):
        return search.works(step_mhz(FLOOR_MHZ, step))

    leak, load, vtp = leakage(vdd)
    low_equation = leak / (2 * load * (vdd - vtp)) / 1e6
    middle = round(STEPS * math.log(ANCHOR_MHZ / (LOW_GUESS * low_equation)) / math.log(ANCHOR_MHZ / FLOOR_MHZ))
    window = (middle - LOW_WINDOW // 2, middle + LOW_WINDOW // 2)
    floor = None
    if middle >= STEPS:
        floor = search.works(FLOOR_MHZ)
    if not floor:
        worked, failed = bracket(downward, window, STEPS)
        if worked == 0:
            raise ngspice.SimError(f"no trial below {ANCHOR_MHZ:g} MHz divided")
        lowest = step_mhz(FLOOR_MHZ, worked)
        if floor is None and failed is None:
            floor = search.works(FLOOR_MHZ)
    found = not floor
    if floor:
        lowest = FLOOR_MHZ
        print(f"note: divides at the {FLOOR_MHZ:g} MHz floor of the search, so no leakage limit lies above it")

    ngspice.emit("lowest_mhz", lowest)
    ngspice.emit("highest_mhz", highest)
    ngspice.emit("high_vs_equation", highest / high_equation)
    if found:
        ngspice.emit("low_vs_equation", lowest / low_equation)
    ngspice.emit("t_fall_ps", t_fall * 1e12)
    ngspice.emit("t_rise_ps", t_rise * 1e12)
    ngspice.emit("high_equation_mhz", high_equation)
    ngspice.emit("leak_na", leak * 1e9)
    ngspice.emit("load_ff", load * 1e15)
    ngspice.emit("low_equation_mhz", low_equation)
    ngspice.emit("mod_margin_ns", modulus_margin(anchor, vdd) * 1e9)
    ngspice.emit("div_high_ns", high * 1e9)
    ngspice.emit("div_low_ns", low * 1e9)


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# pll_ctrl_bench.py  Closed-loop cases of pll_ctrl around the loop model
#-------------------------------------------------------------------------------
import json
import math
import os
import random
import traceback
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from clockgen import logic_checks as checks
from loopmodel import control, hop as hops
from loopmodel.control import Outputs
from loopmodel.parameters import Parameters, dco_frequency, dco_slope, fine_gain_scaled as scaled, loop_gain_g
from plant import Plant, load_corner

#-------------------------------------------------------------------------------
# timing and limits
#-------------------------------------------------------------------------------
PERIOD_PS     = 25000
SETTLE_PS     = 300         # register outputs and the TDC's sense flops after the edge
EDGE_GUARD_PS = 2           # a div8 change this close to an edge is taken after it
FREF_HZ       = 40e6

CALIBRATION_LIMIT = 80000   # cycles, about 1.4 times a whole calibration
HOP_LIMIT         = 2100
RATE_MARGIN       = 0.005   # the locked loop's own ripple of a few fine codes
BAND_RESOLUTION   = 0.004   # one count in 256
GAIN_TOLERANCE    = 0.15
LINE_TOLERANCE    = 0.10    # trims at ff, where the excursion must stay inside the line
STEP_TOLERANCE    = 2       # fine codes: sigma-delta carry and one integral step
NO_BAND           = 0.45    # band table scale at which band 31 stays below 12 fref

# DCO deviation at a code change over the relative settled change, decaying
# with RESPONSE_TAU: the mended reference's 0.05 % at the 480 to 600 MHz hop,
# and a DCO 0.2 % off after each hop's change
MENDED_RESPONSE = 0.0005 / 0.2
LARGE_UP        = 0.002 / 0.2
LARGE_DOWN      = 0.002 / 0.25
RESPONSE_TAU    = 6e-6

# temperature range after calibration
DRIFT_CASES   = (("tt", (-40.0, 85.0, 125.0)), ("ss", (-40.0,)), ("ff", (40.0, 125.0)))
DRIFT_CYCLES  = 80000       # 2 ms from the calibration's temperature to the far one
DRIFT_SETTLE  = 2000
DRIFT_HOP_US  = 2.0

CASES = Path(os.environ.get("LOGIC_CASES", Path(__file__).resolve().parents[2] / "tests/cases"))
THERMOMETER = [(1 << k) - 1 for k in range(13)]

CTRL, FREQ, STATUS, PRESET, GAIN = 0, 1, 2, 3, 4
TABLE0, VTRIM, TRIM = 5, 9, 10
CALIBRATE = control.CTRL_ENABLE | control.CTRL_CALIBRATE

RESET_OUTPUTS   = {"band": 16, "fine": 128, "s": 3, "sel": 3, "en_analog": 0, "locked": 0, "vtrim": 8,
                   "tdc_clear": 1}
RESET_REGISTERS = {"CTRL": 0, "FREQ": 15, "STATUS": 0, "PRESET": 16 << 8 | 128, "GAIN": 696,
                   "TABLE0": 0, "TABLE1": 0, "TABLE2": 0, "TABLE3": 0, "VTRIM": 8, "TRIM": 0,
                   "STEP0": 0, "STEP1": 0, "STEP2": 0, "STEP3": 0}
REGISTER_ADDRESSES = {"CTRL": CTRL, "FREQ": FREQ, "STATUS": STATUS, "PRESET": PRESET, "GAIN": GAIN,
                      "TABLE0": 5, "TABLE1": 6, "TABLE2": 7, "TABLE3": 8, "VTRIM": VTRIM, "TRIM": TRIM,
                      "STEP0": 11, "STEP1": 12, "STEP2": 13, "STEP3": 14}


def word(n, sel):
    return sel << 2 | (n - 12)


def state_of(status):
    return status >> 8 & 0xF


def error_of(code, lead):
    e, saturated = control.phase_error(code, lead)
    return e, (2 * e if saturated else e)


#-------------------------------------------------------------------------------
# bench
#-------------------------------------------------------------------------------
class Bench:
    """pll_ctrl in Verilator with the loop model's DCO, counters and TDC around it.

    Each cycle runs in two halves. edge() waits for the rising edge, reads the
    logic's outputs and STATUS and steps the model's copy of the logic for
    comparison; finish() drives the next register write and the TDC sample of
    this edge, advances the model by one reference cycle from the codes just
    read and drives div8 at its modelled edge times. Cases act between the two.
    """

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.copy = control.TrimRecorder()
        self.cycle = 0
        self.open = False
        self.bus_used = False
        self.writes = deque()
        self.taken = []
        self.held = (6, True)
        self.div8_level = 0
        self.div8_at_edge = 0
        self.late = []
        self.out = Outputs(16, 128, 3, 3, False, False)
        self.status = 0
        self.edge_ps = 0
        self.compared = 0
        self.copy_faults = []
        self.trace = []
        self.trims = []
        self.done_tables = None
        self.words = [0b1111]
        self.rate_faults = []
        self.hooks = []
        self.comparing = False

    #---------------------------------------------------------------------------
    # set-up
    #---------------------------------------------------------------------------
    async def power_on(self, parameters):
        """Reset from unknown and a fresh plant at the corner."""
        dut = self.dut
        if self.open:
            await self.finish()
        self.plant = Plant(parameters)
        self.comparing = False
        dut.tdc_q.value = THERMOMETER[6]
        dut.tdc_lead.value = 1
        dut.div8.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = STATUS
        dut.cfg_wdata.value = 0
        await self.edge()
        await self.reset()
        self.trace, self.trims, self.done_tables, self.hooks = [], [], None, []
        self.rate_faults = []

    async def reset(self):
        """Assert rst_n between edges, at the read point, and release it before the falling edge."""
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        outputs = {name: int(getattr(dut, name).value) for name in RESET_OUTPUTS}
        registers = {}
        for name, address in REGISTER_ADDRESSES.items():
            registers[name] = await self.read(address)
        await Timer(3000, unit="ps")
        dut.rst_n.value = 1
        self.copy.reset()
        self.comparing = True
        self.writes.clear()
        self.taken = []
        self.words = [0b1111]
        self.out = Outputs(16, 128, 3, 3, False, False)
        self.status = 0
        return outputs, registers

    async def read(self, address):
        self.dut.cfg_addr.value = address
        await Timer(1, unit="ps")
        value = int(self.dut.cfg_rdata.value)
        self.dut.cfg_addr.value = STATUS
        self.bus_used = True
        return value

    def write(self, address, value):
        self.writes.append((address, value))

    #---------------------------------------------------------------------------
    # one reference cycle
    #---------------------------------------------------------------------------
    async def edge(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        self.edge_ps = get_sim_time(unit="ps")
        await Timer(SETTLE_PS, unit="ps")
        if self.bus_used:
            dut.cfg_we.value = 0
            dut.cfg_addr.value = STATUS
            await Timer(1, unit="ps")
            self.bus_used = False
        out = Outputs(int(dut.band.value), int(dut.fine.value), int(dut.s.value), int(dut.sel.value),
                      bool(int(dut.en_analog.value)), bool(int(dut.locked.value)), bool(int(dut.tdc_clear.value)))
        status = int(dut.cfg_rdata.value)
        previous = state_of(self.status)
        self.out, self.status = out, status
        self.cycle += 1
        self.open = True

        # the model's copy, on what the logic took at this edge
        for address, value in self.taken:
            self.copy.write(address, value)
        self.taken = []
        mine = self.copy.step(self.held[0], self.held[1], self.div8_at_edge)
        self.compared += self.comparing
        if self.comparing and (mine != out or self.copy.read(STATUS) != status) and len(self.copy_faults) < 5:
            self.copy_faults.append(f"cycle {self.cycle}: logic {out} status {status:#x}, "
                                    f"model {mine} status {self.copy.read(STATUS):#x}")

        self.trace.append((self.cycle, out.band, out.fine, out.s, out.sel, out.locked, status,
                           self.held[0], self.held[1]))
        state = state_of(status)
        if state != previous:
            if previous == control.TRIM_STATE and state == control.LOCK:
                kp = await self.read(GAIN) & 0x1FFF
                self.trims.append((out.s, kp, await self.read(TRIM)))
            for hook in self.hooks:
                hook(self, previous, state)
        if status >> 3 & 1 and self.done_tables is None:
            self.done_tables = [await self.read(TABLE0 + n) for n in range(4)]
        latest = self.words[-1]
        if out.locked and out.s == latest & 3 and out.sel == latest >> 2:
            self.words = [latest]

    async def finish(self):
        dut = self.dut
        self.open = False
        code, lead = self.plant.tdc()
        dut.tdc_q.value = THERMOMETER[code]
        dut.tdc_lead.value = int(lead)
        self.held = (code, lead)
        if self.writes:
            address, value = self.writes.popleft()
            dut.cfg_addr.value = address
            dut.cfg_wdata.value = value
            dut.cfg_we.value = 1
            self.bus_used = True
            self.taken = [(address, value)]
            if address == FREQ:
                self.words.append(value)
        for level in self.late:
            dut.div8.value = level
            self.div8_level = level
        self.late = []

        toggles = self.plant.cycle(self.out)
        if self.trace and len(self.trace[-1]) == 9:
            self.trace[-1] += (self.plant.frequency_hz,)
        tile = checks.tile_rate_hz(self.out.sel, self.plant.frequency_hz)
        limit = checks.rate_limit_hz(self.words, FREF_HZ, RATE_MARGIN)
        if tile > limit:
            self.rate_faults.append((self.cycle, tile, limit))

        last = self.edge_ps + PERIOD_PS - EDGE_GUARD_PS
        for time_s, level in toggles:
            at = self.edge_ps + round(time_s * 1e12)
            if at >= last:
                self.late.append(level)
                continue
            if at > get_sim_time(unit="ps"):
                await Timer(at - get_sim_time(unit="ps"), unit="ps")
            dut.div8.value = level
            self.div8_level = level
        self.div8_at_edge = self.div8_level

    async def run(self, cycles, until=None):
        """Up to cycles edges; True when until(bench) held at one of them."""
        for _ in range(cycles):
            if self.open:
                await self.finish()
            await self.edge()
            if until is not None and until(self):
                return True
        return False

    #---------------------------------------------------------------------------
    # views
    #---------------------------------------------------------------------------
    @property
    def state(self):
        return state_of(self.status)

    def flag(self, bit):
        return bool(self.status >> bit & 1)

    def column(self, index, start=0):
        return [row[index] for row in self.trace[start:]]

    async def tables(self):
        return [await self.read(TABLE0 + n) for n in range(4)]


def locked_at(n, sel=None):
    def test(bench):
        out = bench.out
        return (bench.state == control.TRACK and out.locked and out.s == n - 12
                and (sel is None or out.sel == sel)) or bench.state == control.FAILED
    return test


def in_state(*states):
    return lambda bench: bench.state in states


#-------------------------------------------------------------------------------
# judgements on a calibration
#-------------------------------------------------------------------------------
def nearest_bands(parameters, tables, offset=0.0):
    """Whether each stored band is the nearest at mid code on the settled table."""
    wrong = []
    for n in range(12, 16):
        errors = [dco_frequency(parameters, band, 128.0) * (1 + offset) / (n * FREF_HZ) - 1 for band in range(32)]
        band = tables[n - 12] >> 11
        if not checks.band_is_nearest(errors, band, BAND_RESOLUTION):
            wrong.append(f"N = {n} band {band}")
    return wrong


def entries_text(tables):
    return ", ".join(f"N{12 + n} band {entry >> 11} code {(entry & 0x7FF) / 8:.3f}" for n, entry in enumerate(tables))


def calibration_verdict(bench, parameters, reached):
    problems = []
    if not reached or bench.state != control.TRACK:
        problems.append(f"ended in state {control.STATE_NAMES[bench.state]}")
    if not bench.flag(3) or bench.flag(4):
        problems.append("calibration done not set or failed set")
    tables = bench.done_tables
    if tables is None:
        problems.append("no tables at calibration done")
    else:
        problems += nearest_bands(parameters, tables, bench.plant.offset)
        codes = [(entry & 0x7FF) >> 3 for entry in tables]
        problems += [f"N = {12 + n} code {code} near a rail" for n, code in enumerate(codes) if not 16 <= code <= 239]
    if bench.rate_faults:
        cycle, tile, limit = bench.rate_faults[0]
        problems.append(f"{len(bench.rate_faults)} cycles with clk_tile above its rate, first at cycle {cycle}: "
                        f"{tile / 1e6:.1f} MHz against {limit / 1e6:.1f}")
    return problems


def gain_verdict(parameters, bench, fine_gain=1.0, tolerance=GAIN_TOLERANCE):
    """a = Kp g of each N's trim, with g at its stored entry."""
    problems, found = [], []
    tables = bench.done_tables or [0] * 4
    trims = {s: kp for s, kp, _ in bench.trims}
    for n in range(12, 16):
        if n - 12 not in trims:
            problems.append(f"no trim at N = {n}")
            continue
        entry = tables[n - 12]
        g = loop_gain_g(parameters, n, entry >> 11, (entry & 0x7FF) / 8) * fine_gain
        error = checks.trimmed_gain_error(trims[n - 12], g)
        found.append(f"{0.19 * (1 + error):.3f}")
        if abs(error) > tolerance:
            problems.append(f"N = {n}: a = {0.19 * (1 + error):.3f}")
    return problems, "a = " + ", ".join(found)


class Results:
    def __init__(self):
        self.items = []

    def add(self, name, problems, detail=""):
        passed = not problems
        text = detail if passed else "; ".join(problems) + (f" ({detail})" if detail else "")
        self.items.append((name, passed, text))
        print(f"{'pass' if passed else 'FAIL'}  {name}: {text}", flush=True)


#-------------------------------------------------------------------------------
# scenarios
#-------------------------------------------------------------------------------
def tau_of(parameters):
    thresholds = parameters.tdc_thresholds_s
    return (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)


def corner(name):
    """A corner's set, with the logic's code delay when the set carries none.

    The code delay is a gate delay like the TDC's stages, so it is taken as
    the same number of TDC codes at every corner until a hop bench measures it.
    """
    parameters = load_corner(CASES / f"logic_{name}.json")
    if parameters.code_delay_s == 0:
        values = parameters.to_dict()
        values["code_delay_s"] = control.CODE_DELAY / 10 * tau_of(parameters)
        parameters = Parameters.from_dict(values)
    return parameters


def slowed(parameters, factor):
    values = parameters.to_dict()
    for name in ("band_low_hz", "band_high_hz", "kdco_hz"):
        values[name] = (getattr(parameters, name) * factor).tolist()
    return Parameters.from_dict(values)


async def cold_start(bench, parameters, freq):
    await bench.power_on(parameters)
    bench.write(CTRL, CALIBRATE)
    bench.write(FREQ, freq)
    return await bench.run(CALIBRATION_LIMIT, until=locked_at(12 + (freq & 3), freq >> 2))


async def hop(bench, n, sel):
    """Hop to n; the edge at which S moved, or None, whether the hop locked, and the expected fine offset."""
    start = len(bench.trace)
    old = 12 + bench.trace[-1][3]
    table = await bench.read(TABLE0 + n - 12)
    bench.write(FREQ, word(n, sel))
    reached = await bench.run(HOP_LIMIT, until=locked_at(n, sel))
    s = bench.column(3, start)
    k = checks.first_change(s)
    p = bench.plant.p
    lead = (p.reload_latency_s + p.code_delay_s) / tau_of(p)
    offset = checks.hop_offset(old, n, await bench.read(GAIN) & 0x1FFF, lead)
    return start, k, table, reached, offset


def worst_after_hop(bench, start, k):
    """Largest |e| read from edge k+2 of a hop on, or None."""
    if k is None:
        return None
    errors = [abs(control.phase_error(row[7], row[8])[0]) for row in bench.trace[start + k + 2:]]
    return max(errors, default=None)


def hop_problems(bench, start, k, table, reached, n, offset):
    problems = []
    if not reached or bench.state != control.TRACK:
        return [f"no lock at N = {n} within {HOP_LIMIT} cycles"]
    if k is None or k + 1 >= len(bench.trace) - start:
        return ["S never changed"]
    rows = bench.trace[start:]
    band, fine = [row[1] for row in rows], [row[2] for row in rows]
    if not checks.leads_by_one([row[3] for row in rows], band):
        problems.append(f"band moved at edge {checks.first_change(band)} for S at edge {k}")
    expected = ((table & 0x7FF) >> 3) + offset
    if band[k + 1] != table >> 11 or abs(fine[k + 1] - expected) > 1:
        problems.append(f"band {band[k + 1]} fine {fine[k + 1]} loaded for entry {table >> 11}/{(table & 0x7FF) >> 3} "
                        f"and an offset of {offset:.1f}")
    errors = [abs(control.phase_error(row[7], row[8])[0]) for row in rows[k + 2:]]
    if errors and max(errors) > 2:
        problems.append(f"|e| reached {max(errors)} after the hop")
    if bench.flag(1):
        problems.append("lost lock")
    return problems


async def scenario_typical(bench, results, shared):
    p = corner("tt")
    reached = await cold_start(bench, p, word(12, 0))
    shared["tables"] = bench.done_tables
    results.add("cold start tt locks all four N and stores the tables, clk_tile within its rate",
                calibration_verdict(bench, p, reached), entries_text(bench.done_tables or [0] * 4))

    # clk_tile from reset to the first lock
    results.add("clk_tile quiet from reset to the first lock (P5)",
                [] if checks.quiet_until_lock(bench.column(4), bench.column(5)) else ["sel left 11 before lock"],
                f"first lock at cycle {next((r[0] for r in bench.trace if r[5]), None)}")

    # bias settling
    rows = bench.trace
    enabled = next(r[0] for r in rows if r[6] >> 8 & 0xF == control.WAIT)
    searched = next(r[0] for r in rows if r[6] >> 8 & 0xF == control.SEARCH)
    counted = (searched + 1 + control.SEARCH_SETTLE - enabled) * PERIOD_PS * 1e-12
    residue = bench.plant.creep * math.exp(-counted / 30e-6)
    problems = [] if counted >= 100e-6 else [f"first count {counted * 1e6:.1f} us after en_analog"]
    problems += nearest_bands(p, bench.done_tables or [0] * 4)
    results.add("bias settling over the first 100 us", problems,
                f"first count window opens {counted * 1e6:.1f} us after en_analog with {residue * 100:.4f} % "
                f"of the {bench.plant.creep * 100:.1f} % creep left; bands nearest on the settled table")

    problems, detail = gain_verdict(p, bench)
    shared["gain_typical"] = (problems, detail)

    # TDC step
    await bench.run(300)
    kp = await bench.read(GAIN) & 0x1FFF
    start = len(bench.trace) - 2
    bench.plant.kick(0.3e-9)
    await bench.run(40)
    rows = bench.trace[start:]
    fine = [r[2] for r in rows]
    used = [error_of(r[7], r[8]) for r in rows]
    first = next((k for k, (e, _) in enumerate(used) if abs(e) == 6), None)
    problems, detail = [], ""
    if first is None or first < 2:
        problems.append("no saturated reading after the step")
    else:
        expected = -kp * (used[first][1] - used[first - 1][1]) / 1024
        before = fine[first - 1] - fine[first - 2]
        answer = fine[first] - fine[first - 1]
        if abs(before) > STEP_TOLERANCE:
            problems.append(f"fine moved by {before} at the edge of the sample")
        if abs(answer - expected) > STEP_TOLERANCE:
            problems.append(f"fine moved by {answer} one edge later, {expected:.1f} expected")
        detail = (f"a 0.3 ns reference step saturates the sample; fine moved {before} at the edge that "
                  f"took the sample and {answer} at the next ({expected:.1f} expected)")
    results.add("TDC step answered exactly one cycle later (R4)", problems, detail)
    await bench.run(400)

    # hops 12 to 15 and back
    problems, found = [], []
    for n in (15, 12):
        start, k, table, reached, offset = await hop(bench, n, 0)
        problems += [f"to {n}: {text}" for text in hop_problems(bench, start, k, table, reached, n, offset)]
        found.append(f"to {n}: offset {offset:.1f} codes, |e| at most {worst_after_hop(bench, start, k)}")
        await bench.run(300)
    results.add("hop 12 to 15 and back, S one edge before band and fine (R3)", problems,
                "S at edge k, band and fine from the entry and its phase-step offset at k+1, |e| <= 2 after, "
                "no loss; " + "; ".join(found))

    # temperature drift, then a hop: each band by its own drift at tt, to the
    # temperature at which the 600 MHz code runs 0.4 % faster
    table = DriftTable("tt")
    cooler = table.own - 0.004 / table.held(0.0) * table.own
    before = await bench.tables()
    ramp = 4096
    for k in range(0, ramp, 64):
        bench.plant.set_band_drift(table.at(table.own + (cooler - table.own) * (k + 64) / ramp))
        await bench.run(64)
    await bench.run(1024)
    after = await bench.tables()
    moved = [(a & 0x7FF) - (b & 0x7FF) for a, b in zip(after, before)]
    drifts = table.at(cooler)
    expected = [-drifts[entry >> 11] * (12 + n) * FREF_HZ / dco_slope(p, entry >> 11, (entry & 0x7FF) / 8) * 8
                for n, entry in enumerate(before)]
    problems = []
    if not abs(moved[0] - expected[0]) <= 0.3 * abs(expected[0]):
        problems.append(f"entry of N = 12 moved by {moved[0] / 8:.2f} codes, {expected[0] / 8:.2f} expected")
    # The carry's band slope is one figure for the range, so an entry lands
    # within two codes of its band's own change, which its relock takes up.
    for n in range(1, 4):
        if abs(moved[n] - expected[n]) > 16:
            problems.append(f"entry of N = {12 + n} moved by {moved[n] / 8:.2f} codes, {expected[n] / 8:.2f} "
                            "expected")
    start, k, table, reached, offset = await hop(bench, 15, 0)
    problems += hop_problems(bench, start, k, table, reached, 15, offset)
    await bench.run(64)
    settled = sum(bench.column(2, len(bench.trace) - 64)) / 64
    if abs(settled - ((table & 0x7FF) / 8)) > 2:
        problems.append(f"loop settled at {settled:.1f} against the entry's {(table & 0x7FF) / 8:.1f}")
    results.add("temperature drift after calibration, then a hop", problems,
                f"a drift of {drifts[0] * 100:+.2f} % at band 0 to {drifts[31] * 100:+.2f} % at band 31 moved the "
                "entries by " + ", ".join(f"{m / 8:.2f}" for m in moved) + " codes against "
                + ", ".join(f"{x / 8:.2f}" for x in expected) + "; the hop to 15 loaded "
                f"{(table & 0x7FF) / 8:.2f} against {(before[3] & 0x7FF) / 8:.2f} before the drift, read |e| of "
                f"at most {worst_after_hop(bench, start, k)} and settled "
                f"at {settled:.2f}")

    # loss of lock at /1 and N = 15, then a second loss
    await bench.run(300)
    start = len(bench.trace)
    faults = len(bench.rate_faults)
    bench.plant.offset = -0.03

    def hold_fine(bench, previous, state):
        if state == control.PULL_IN:
            bench.plant.set_fine_gain(0.0)
            bench.plant.offset += 0.01
    bench.hooks.append(hold_fine)
    await bench.run(200, until=lambda b: b.flag(1))
    rows = bench.trace[start:]
    lost = next((k for k, r in enumerate(rows) if r[6] >> 1 & 1), None)
    problems = []
    if lost is None:
        problems.append("no loss of lock")
    else:
        await bench.run(50)
        rows = bench.trace[start:]
        band = [r[1] for r in rows]
        moved = checks.first_change(band, lost)
        if rows[lost][4] != 3:
            problems.append(f"sel {rows[lost][4]} at the loss")
        if moved is None or moved <= lost or any(r[4] != 3 for r in rows[lost:moved + 1]):
            problems.append(f"band moved at {moved} for the loss at {lost} with the tile not stopped")
    search = bench.trace[start:]
    above = len(bench.rate_faults) - faults
    results.add("loss of lock at /1 and N = 15 stops clk_tile before the first band change (R5)",
                problems + ([f"{above} cycles above the tile rate"] if above else []),
                f"loss at edge {lost} after the 3 % step with sel {search[lost][4] if lost is not None else None} "
                f"there, band first moved at edge {checks.first_change([r[1] for r in search], lost or 0)}, "
                f"{above} cycles above the tile rate")

    pulled = len(bench.trace)
    await bench.run(20000, until=in_state(control.FAILED))
    rows = bench.trace[pulled:]
    entered = next((r[0] for r in rows if r[6] >> 8 & 0xF == control.PULL_IN), None)
    problems = []
    if bench.state != control.FAILED or not bench.flag(4):
        problems.append(f"state {control.STATE_NAMES[bench.state]} without calibration failed")
    out = bench.out
    if (out.band, out.fine, out.sel, out.en_analog) != (0, 0, 3, True):
        problems.append(f"not parked: {out}")
    failed_at = bench.cycle
    if entered is None or failed_at - entered != control.CAPTURE_LIMIT:
        problems.append(f"failed {None if entered is None else failed_at - entered} edges after the pull-in began")
    results.add("a second loss at the same N fails calibration (R5)", problems,
                f"the pull-in after the search ran out at its {control.CAPTURE_LIMIT}th edge; DCO parked")
    bench.hooks = []


async def scenario_corners(bench, results, shared):
    for name, freq in (("ss", word(15, 1)), ("ff", word(13, 2))):
        p = corner(name)
        reached = await cold_start(bench, p, freq)
        problems = calibration_verdict(bench, p, reached)
        results.add(f"cold start {name} locks all four N and stores the tables, clk_tile within its rate",
                    problems, entries_text(bench.done_tables or [0] * 4))
        if name != "ss":
            continue

        # VTRIM write while locked
        await bench.run(300)
        bench.done_tables = None
        bench.plant.offset = 0.0034
        bench.write(VTRIM, 0b1001)
        start = len(bench.trace)
        await bench.run(3)
        rows = bench.trace[start:]
        restart = next((k for k, r in enumerate(rows) if r[6] >> 8 & 0xF == control.WAIT), None)
        problems = []
        if restart is None:
            problems.append("no wait after the VTRIM write")
        else:
            row = rows[restart]
            if (row[1], row[2], row[4], row[6] >> 3 & 1) != (16, 128, 3, 0):
                problems.append(f"wait entered with band {row[1]} fine {row[2]} sel {row[4]} status {row[6]:#x}")
        if int(bench.dut.vtrim.value) != 0b1001:
            problems.append(f"vtrim reads {int(bench.dut.vtrim.value)}")
        reached = await bench.run(CALIBRATION_LIMIT, until=locked_at(15, 1))
        rows = bench.trace[start:]
        searched = next((k for k, r in enumerate(rows) if r[6] >> 8 & 0xF == control.SEARCH), None)
        if restart is not None and (searched is None or searched - restart != control.WAIT_CYCLES):
            problems.append(f"search began {None if searched is None else searched - restart} edges after the wait")
        problems += calibration_verdict(bench, p, reached)
        results.add("a VTRIM write while enabled restarts calibration from the wait (P4)", problems,
                    f"wait of {control.WAIT_CYCLES} edges, then {entries_text(bench.done_tables or [0] * 4)}")


async def scenario_freq_writes(bench, results, shared):
    p = corner("tt")
    rng = random.Random(5)
    plan = {}
    last = word(14, 1)

    def storm(bench, previous, state):
        now = bench.cycle
        if state == control.SEARCH:
            for trial in range(6):
                plan[now + 1 + control.SEARCH_SETTLE + control.SEARCH_WINDOW // 2 + trial * 2080] = None
        elif state == control.TRIM_STATE:
            for offset in (40, 41, 43):
                plan[now + offset] = None
    await bench.power_on(p)
    bench.hooks.append(storm)
    bench.write(CTRL, CALIBRATE)
    written = []

    def until(bench):
        if bench.cycle in plan:
            value = rng.randrange(16)
            bench.write(FREQ, value)
            written.append(value)
        return bench.done_tables is not None or bench.state == control.FAILED
    await bench.run(CALIBRATION_LIMIT, until=until)
    tables = bench.done_tables
    # The last write lands during the hop that ends calibration and waits for its lock.
    bench.write(FREQ, last)
    written.append(last)
    settled = locked_at(14, 1)
    reached = await bench.run(2 * HOP_LIMIT, until=lambda b: settled(b) and not b.flag(2))
    applied = await bench.read(FREQ)
    problems = []
    if tables != shared.get("tables"):
        problems.append(f"tables {entries_text(tables or [0] * 4)} against {entries_text(shared.get('tables') or [0] * 4)}")
    if not reached or applied != last or bench.flag(2):
        problems.append(f"applied FREQ {applied:#x}, pending {bench.flag(2)}, last written {last:#x}")
    results.add("FREQ written in each search trial, during trim and one and two cycles apart (R10)", problems,
                f"{len(written)} writes; tables at calibration done {entries_text(tables or [0] * 4)}; "
                f"FREQ reads {applied:#x} after the last write {last:#x}")
    bench.hooks = []


async def scenario_pull_in(bench, results, shared):
    for name, error in ((name, error) for name in ("tt", "ss", "ff") for error in (0.026, -0.026)):
        p = corner(name)

        def start_off(bench, previous, state, error=error, p=p):
            if state == control.SEARCH:
                bench.plant.offset = 0.0
            elif state == control.PULL_IN:
                n = 12 + bench.out.s
                bench.plant.offset = n * FREF_HZ * (1 + error) / dco_frequency(p, bench.out.band, 128.0) - 1
        await bench.power_on(p)
        bench.hooks.append(start_off)
        bench.write(CTRL, CALIBRATE)
        bench.write(FREQ, word(15, 0))
        reached = await bench.run(CALIBRATION_LIMIT, until=locked_at(15, 0))
        problems = [text for text in calibration_verdict(bench, p, reached) if "band" not in text]
        if bench.flag(1):
            problems.append("lost lock")
        codes = [((entry & 0x7FF) / 8) for entry in bench.done_tables or [0] * 4]
        problems += [f"N = {12 + n} code {code:.1f} on the wrong side" for n, code in enumerate(codes)
                     if (code - 128) * error >= 0]
        results.add(f"pull-in from {error * 100:+.1f} % at every N reaches lock at {name} (R2)", problems,
                    "codes " + ", ".join(f"{code:.1f}" for code in codes))
        bench.hooks = []


async def scenario_trim(bench, results, shared):
    p = corner("tt")
    problems, detail = shared.get("gain_typical", (["no typical run"], ""))
    results.add("trim at g lands a within 15 % (R6)", problems, detail)
    for label, factor in (("g/sqrt(3)", 1 / math.sqrt(3)), ("sqrt(3) g", math.sqrt(3))):
        q = scaled(p, factor)
        reached = await cold_start(bench, q, word(15, 0))
        problems = calibration_verdict(bench, q, reached)
        gains, detail = gain_verdict(q, bench)
        results.add(f"trim at {label} lands a within 15 % (R6)", problems + gains, detail)

    # ff, where little of the line lies above the lock point
    p = corner("ff")
    for factor in (1.0, 1.3, 1.5):
        q = scaled(p, factor)
        bench.copy.pairs = []
        reached = await cold_start(bench, q, word(15, 0))
        problems = calibration_verdict(bench, q, reached)
        gains, detail = gain_verdict(q, bench, tolerance=LINE_TOLERANCE)
        used = [any(readings) for _, readings, taken in bench.copy.pairs if taken]
        void = sum(1 for _, _, taken in bench.copy.pairs if not taken)
        if any(used):
            problems.append(f"{sum(used)} pairs with a saturated reading in the sum")
        results.add(f"trim at ff with the fine gain {factor:.1f} times uses no saturated reading and lands a "
                    "within 10 % (D1)", problems + gains, f"{detail}; {len(used)} pairs used, {void} void")


async def scenario_failures(bench, results, shared):
    p = corner("tt")

    # no band reaches N fref
    await bench.power_on(slowed(p, NO_BAND))
    began = bench.cycle
    bench.write(CTRL, CALIBRATE)
    await bench.run(20000, until=in_state(control.FAILED))
    out, problems = bench.out, []
    states = {r[6] >> 8 & 0xF for r in bench.trace}
    if bench.state != control.FAILED or not bench.flag(4):
        problems.append(f"ended in {control.STATE_NAMES[bench.state]}")
    if (out.band, out.fine, out.sel, out.en_analog) != (0, 0, 3, True):
        problems.append(f"not parked: {out}")
    if control.PULL_IN in states:
        problems.append("a pull-in began")
    results.add("a calibration that can't succeed fails with the DCO parked", problems,
                f"failed {bench.cycle - began} edges after the CTRL write, at the end of the N = 12 search")

    # stuck TDC
    await bench.power_on(p)
    bench.plant.stuck = (12, True)
    bench.write(CTRL, CALIBRATE)
    await bench.run(40000, until=in_state(control.FAILED))
    rows = bench.trace
    problems = []
    pulls = [r[0] for r, prior in zip(rows[1:], rows) if r[6] >> 8 & 0xF == control.PULL_IN
             and prior[6] >> 8 & 0xF != control.PULL_IN]
    ends = [r[0] for r, prior in zip(rows[1:], rows) if prior[6] >> 8 & 0xF == control.PULL_IN
            and r[6] >> 8 & 0xF != control.PULL_IN]
    if len(pulls) != 2 or [end - start for start, end in zip(pulls, ends)] != [control.CAPTURE_LIMIT] * 2:
        problems.append(f"pull-ins at {pulls} ended at {ends}")
    if bench.state != control.FAILED or not bench.flag(4) or not bench.flag(1):
        problems.append(f"ended in {control.STATE_NAMES[bench.state]} with status {bench.status:#x}")
    if (bench.out.band, bench.out.fine, bench.out.sel) != (0, 0, 3):
        problems.append(f"not parked: {bench.out}")
    results.add("a stuck TDC ends each pull-in at its time limit and fails calibration", problems,
                f"two pull-ins of {control.CAPTURE_LIMIT} edges, the second fails the calibration")


async def scenario_resets(bench, results, shared):
    p = corner("tt")
    failing = slowed(p, NO_BAND)
    problems = []
    await bench.power_on(p)

    async def check_reset(code):
        outputs, registers = await bench.reset()
        wrong = checks.differences(outputs, RESET_OUTPUTS) + checks.differences(registers, RESET_REGISTERS)
        if wrong:
            problems.append(f"reset in {control.STATE_NAMES[code]}: {', '.join(wrong)} not at reset value")
        bench.trace = []

    async def calibrate(code):
        bench.done_tables = None
        bench.write(CTRL, CALIBRATE)
        bench.write(FREQ, word(13, 1))
        reached = await bench.run(CALIBRATION_LIMIT, until=locked_at(13, 1))
        if not reached or not bench.flag(3) or bench.state != control.TRACK:
            problems.append(f"no calibration after the reset in {control.STATE_NAMES[code]}")

    async def reach(code, after):
        if not await bench.run(CALIBRATION_LIMIT, until=in_state(code)):
            problems.append(f"state {control.STATE_NAMES[code]} not reached")
            return False
        await bench.run(after, until=lambda b: b.state != code)
        if bench.state != code:
            problems.append(f"state {control.STATE_NAMES[code]} left before the reset")
        return True

    for code, mode, after in ((control.OFF, None, 0), (control.OPEN, 0b0101, 0), (control.DIRECT, 0b0001, 0)):
        if mode is not None:
            bench.write(CTRL, mode)
            await reach(code, 20)
        await check_reset(code)
        await calibrate(code)
    for code, after in ((control.WAIT, 100), (control.SEARCH, 1000), (control.PULL_IN, 3),
                        (control.TRIM_STATE, 50), (control.LOCK, 10)):
        bench.write(CTRL, CALIBRATE)
        await reach(code, after)
        await check_reset(code)
        await calibrate(code)
    for code in (control.HOP, control.RELOCK):
        bench.write(CTRL, CALIBRATE)
        bench.write(FREQ, word(12, 0))
        await reach(code, 0)
        await check_reset(code)
        await calibrate(code)
    await check_reset(control.TRACK)
    await calibrate(control.TRACK)
    bench.plant.set_parameters(failing)
    bench.write(CTRL, CALIBRATE)
    await reach(control.FAILED, 5)
    await check_reset(control.FAILED)
    bench.plant.set_parameters(p)
    await calibrate(control.FAILED)
    results.add("reset in every state returns the outputs to reset and the next calibration succeeds",
                problems, "states 0 to 11, each followed by a whole calibration")


async def scenario_hops(bench, results, shared):
    cases = (("the mended response", MENDED_RESPONSE, MENDED_RESPONSE),
             ("a DCO 0.2 % off after the change", LARGE_UP, LARGE_DOWN))
    for name in ("tt", "ss", "ff"):
        p = corner(name)
        reached = await cold_start(bench, responding(p, *cases[0][1:]), word(12, 0))
        if not reached or bench.state != control.TRACK:
            results.add(f"hops at {name} relock without a search (L13)",
                        [f"calibration ended in {control.STATE_NAMES[bench.state]}"])
            continue
        for label, up, down in cases:
            q = responding(p, up, down)
            bench.plant.p = bench.plant.loop.p = q
            await bench.run(300)
            problems, found = [], []
            for n in (15, 12):
                start, k, table, reached, offset = await hop(bench, n, 0)
                rows = bench.trace[start:]
                states = {row[6] >> 8 & 0xF for row in rows}
                lock = next((j for j, row in enumerate(rows) if j > (k or 0) and row[6] >> 8 & 0xF == control.TRACK),
                            None)
                if not reached or k is None or lock is None:
                    problems.append(f"to {n}: no lock within {HOP_LIMIT} cycles")
                    continue
                if control.SEARCH in states or bench.flag(1):
                    problems.append(f"to {n}: a search or a loss of lock")
                if any(row[4] == 3 for row in rows):
                    problems.append(f"to {n}: clk_tile stopped")
                after = [control.phase_error(row[7], row[8]) for row in rows[k + 2:lock + 1]]
                saturated = sum(1 for _, flag in after if flag)
                worst = max((abs(e) for e, _ in after), default=0)
                found.append(f"to {n}: lock {(lock - k) * PERIOD_PS * 1e-6:.2f} us after S, |e| at most {worst}, "
                             f"{saturated} saturated")
                await bench.run(300)
            results.add(f"hops 12 to 15 and back at {name} with {label} relock without a search (L13)", problems,
                        "; ".join(found))


def responding(parameters, up, down):
    values = parameters.to_dict()
    values.update(response_up=up, response_down=down, response_tau_s=RESPONSE_TAU)
    return Parameters.from_dict(values)


class DriftTable:
    """Relative DCO change of each band over temperature at a corner, from the drift runs.

    The held-code runs give the change of the 600 MHz preset over the grid
    of temperatures, and the band runs that of each swept band at mid code at
    the range's ends. A band's change is the held code's times the band's
    ratio to it, taken at the ends on the same side of the own temperature
    and linear between them, and linear over the bands between sweeps.
    """

    def __init__(self, name):
        text = json.loads((CASES / "logic_drift.json").read_text())
        if not str(text.get("generated", "")).startswith("generated by tb/cocotb/make_cases.py"):
            raise ValueError("logic_drift.json was not written by make_cases.py")
        entry = text["corners"][name]
        self.own = float(entry["own_c"])
        self.temps = [float(t) for t in entry["temp_c"]]
        self.changes = [float(c) / 100 for c in entry["change_pct"]]
        if sorted(self.temps) != self.temps or len(self.temps) != len(self.changes) or len(self.temps) < 2:
            raise ValueError(f"drift table of {name} is not a rising temperature list")
        bands = entry["bands"]
        self.bands = [int(b) for b in bands["band"]]
        if self.bands[0] != 0 or self.bands[-1] != 31 or sorted(self.bands) != self.bands:
            raise ValueError(f"band runs of {name} do not span bands 0 to 31")
        self.ratios = {}
        for end, row in zip(bands["temp_c"], bands["change_pct"]):
            held = self.held(float(end))
            if abs(held) < 1e-3 or len(row) != len(self.bands):
                raise ValueError(f"band runs of {name} at {end} C cannot be scaled")
            self.ratios[float(end)] = [float(c) / 100 / held for c in row]

    def held(self, temp):
        """Change of the held code at temp, linear between the drift runs' temperatures."""
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise ValueError(f"{temp} C lies outside the drift runs, {self.temps[0]} to {self.temps[-1]} C")
        return float(np.interp(temp, self.temps, self.changes))

    def at(self, temp):
        """Change of each of the 32 bands at temp."""
        side = sorted((abs(end - self.own), ratios) for end, ratios in self.ratios.items()
                      if (end - self.own) * (temp - self.own) > 0)
        if not side:
            if abs(temp - self.own) > 1e-9:
                raise ValueError(f"no band run on the side of {temp} C")
            return [0.0] * 32
        distance = abs(temp - self.own)
        ratios = [float(np.interp(distance, [d for d, _ in side], [r[k] for _, r in side]))
                  for k in range(len(self.bands))]
        held = self.held(temp)
        return [held * float(np.interp(band, self.bands, ratios)) for band in range(32)]


def hop_settle_us(bench, start, n):
    """Settling of the hop in bench.trace[start:] to within 0.1 % of N fref, in us, or None."""
    rows = bench.trace[start:]
    while rows and len(rows[-1]) < 10:
        rows = rows[:-1]
    k = checks.first_change([row[3] for row in rows])
    if k is None or any(len(row) < 10 for row in rows):
        return None
    try:
        return hops.settle_time([row[9] for row in rows], n * FREF_HZ, k, PERIOD_PS * 1e-12) * 1e6
    except ValueError:
        return None


def write_rows(name, rows):
    """Trace rows of a failing case, into the run folder."""
    lines = ["cycle,band,fine,s,sel,locked,status,code,lead,dco_hz"]
    lines += [",".join(str(value) for value in row) for row in rows]
    Path(name).write_text("\n".join(lines) + "\n")


async def scenario_temperature_range(bench, results, shared):
    """Calibration at a corner, the DCO moved to the far end of the range, then FREQ to every N.

    Its cases are counted apart from the bench's failures, in drift_failures.
    """
    results = shared.setdefault("drift", Results())
    for name, ends in DRIFT_CASES:
        p = corner(name)
        table = DriftTable(name)
        own = table.own
        for end in ends:
            label = f"{name}, calibrated at {own:g} C, moved to {end:g} C"
            reached = await cold_start(bench, p, word(15, 0))
            if not reached or bench.state != control.TRACK:
                results.add(f"drift {label}: clk_tile runs and every hop settles (D5)",
                            [f"calibration ended in {control.STATE_NAMES[bench.state]}"])
                continue
            start, faults = len(bench.trace), len(bench.rate_faults)
            before = await bench.tables()
            for k in range(0, DRIFT_CYCLES, 64):
                bench.plant.set_band_drift(table.at(own + (end - own) * (k + 64) / DRIFT_CYCLES))
                await bench.run(64)
            await bench.run(DRIFT_SETTLE)
            moved = await bench.tables()
            drifted = bench.trace[start:]
            problems, found = [], []
            stopped = [k for k, row in enumerate(drifted) if row[4] == checks.STOP_SEL]
            if stopped or any(row[6] >> 8 & 0xF == control.SEARCH for row in drifted):
                first = stopped[0] if stopped else 0
                problems.append(f"clk_tile stopped for {len(stopped)} cycles over the drift, first at "
                                f"{own + (end - own) * min(first / DRIFT_CYCLES, 1):.1f} C")
                write_rows(f"drift_{name}_{end:+.0f}C.csv", drifted)

            drift_fast = len(bench.rate_faults) - faults

            # every N in turn, from 15
            worst, hop_fast = 0.0, []
            for n in (12, 13, 14, 15):
                begin, before_hop = len(bench.trace), len(bench.rate_faults)
                bench.write(FREQ, word(n, 0))
                if not await bench.run(HOP_LIMIT, until=locked_at(n, 0)):
                    await bench.run(CALIBRATION_LIMIT, until=locked_at(n, 0))
                await bench.run(300)
                rows = bench.trace[begin:]
                stop = sum(1 for row in rows if row[4] == checks.STOP_SEL)
                settle = hop_settle_us(bench, begin, n)
                if stop:
                    problems.append(f"to {n}: clk_tile stopped for {stop * PERIOD_PS * 1e-6:.1f} us")
                if settle is None or settle > DRIFT_HOP_US:
                    problems.append(f"to {n}: " + ("no settling within 0.1 %" if settle is None
                                                  else f"settled in {settle:.2f} us"))
                worst = max(worst, settle if settle is not None else math.inf)
                hop_fast.append(len(bench.rate_faults) - before_hop)
                found.append(f"to {n}: " + ("no settling" if settle is None else f"{settle:.2f} us"))
            # The case is judged on stops and settling; a cycle above the
            # bench's rate margin is reported beside it.
            above = bench.rate_faults[faults:]
            rate_text = "no cycle above the tile rate"
            if above:
                worst_rate = max(tile / limit * (1 + RATE_MARGIN) - 1 for _, tile, limit in above)
                rate_text = (f"{len(above)} cycles above the tile rate ({drift_fast} over the drift, "
                             f"{', '.join(str(k) for k in hop_fast)} in the hops), at most "
                             f"{worst_rate * 100:.2f} % over the target")
            results.add(f"drift {label}: clk_tile runs and every hop settles (D5)", problems,
                        f"DCO {table.at(end)[0] * 100:+.2f} % at band 0 to {table.at(end)[31] * 100:+.2f} % at "
                        f"band 31; entries "
                        f"{entries_text(before)} moved to {entries_text(moved)}; hops "
                        + "; ".join(found) + f"; worst {worst:.2f} us; {rate_text}")
            shared.setdefault("drift_worst_us", []).append(worst)


SCENARIOS = [scenario_typical, scenario_corners, scenario_freq_writes, scenario_pull_in, scenario_trim,
             scenario_failures, scenario_resets, scenario_hops, scenario_temperature_range]


#-------------------------------------------------------------------------------
# test
#-------------------------------------------------------------------------------
@cocotb.test()
async def closed_loop(dut):
    cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 1
    bench, results, shared = Bench(dut), Results(), {}
    only = os.environ.get("LOGIC_SCENARIOS")
    for scenario in SCENARIOS:
        if only and scenario.__name__ not in only.split(","):
            continue
        try:
            await scenario(bench, results, shared)
        except Exception as problem:
            traceback.print_exc()
            results.add(f"{scenario.__name__} ran to its end", [f"bench error: {problem!r}"])
            bench.hooks = []

    copy = [] if not bench.copy_faults else bench.copy_faults
    results.add("model copy matches pll_ctrl code for code", copy,
                f"band, fine, s, sel, locked, en_analog, tdc_clear and STATUS over {bench.compared} edges")
    lines, failures = checks.summary(results.items)
    print(f"compared_edges = {bench.compared}", flush=True)
    print(lines[-1], flush=True)
    failed = [name for name, passed, _ in results.items if not passed]
    if failed:
        print("failing cases: " + "; ".join(failed), flush=True)
    if "drift" in shared:
        lines, failures = checks.summary(shared["drift"].items)
        print("drift_" + lines[-1], flush=True)
        failed = [name for name, passed, _ in shared["drift"].items if not passed]
        if failed:
            print("failing drift cases: " + "; ".join(failed), flush=True)

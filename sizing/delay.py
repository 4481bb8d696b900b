#-------------------------------------------------------------------------------
# delay.py  Inverter and TSPC flip-flop delay tables
#-------------------------------------------------------------------------------
import numpy as np

from clockgen.measure import crossings
from clockgen.ngspice import SimError
from sizing import Spice, corners, fet, header, isolated, summarize, write_csv

PROCESS   = ("tt", "ss", "ff")
LENGTH    = 0.15
WIRE      = "2f"
SUPPLIES  = (1.8, 1.5)
WN        = (0.42, 0.84, 1.26, 2.0, 4.0)
RATIOS    = (1.0, 1.5, 2.0, 3.0)
RATIO     = 2.0
FANOUT    = 4
CHAIN     = 7
PERIOD    = 2.0e-9

FLOPS     = ((0.42, 0.84), (0.84, 1.68), (1.26, 2.52))
C2Q_CLOCK = 500e6
LOWEST    = 0.5e9
HIGHEST   = 10e9
STEPS     = 10
SETTLE    = 4
WINDOW    = 8
POINTS    = 50


def inverter(name, source, sink, supply, wn, wp):
    return [fet(f"xn_{name}", "nfet_01v8", sink, source, "0", "0", wn, LENGTH),
            fet(f"xp_{name}", "pfet_01v8", sink, source, supply, supply, wp, LENGTH)]


def wire(node):
    return f"cw_{node} {node} 0 {WIRE}"


#-------------------------------------------------------------------------------
# inverter deck
#-------------------------------------------------------------------------------
def inverter_cases(supply_corner):
    """Every ratio at the first supply, the usual ratio at the others and the corner supply."""
    cases = [(SUPPLIES[0], wn, ratio) for wn in WN for ratio in RATIOS]
    others = sorted(set(SUPPLIES[1:]) | {supply_corner} - {SUPPLIES[0]}, reverse=True)
    return cases + [(vdd, wn, RATIO) for vdd in others for wn in WN]


def tag(vdd, wn, ratio):
    return f"v{round(vdd * 100)}w{round(wn * 100)}r{round(ratio * 10)}"


def inverter_deck(process, temp, cases):
    lines = [header(f"inverter delay at {process}", process, temp), ""]
    for vdd in sorted({case[0] for case in cases}):
        name = f"{round(vdd * 100)}"
        lines += [f"* supply and edge at {vdd} V",
                  f"vdd{name} vdd{name} 0 {vdd}",
                  f"vin{name} in{name} 0 pulse(0 {vdd} 100p 30p 30p {PERIOD / 2:.4g} {PERIOD:.4g})", ""]
    saved = []
    for vdd, wn, ratio in cases:
        supply, wp, key = f"vdd{round(vdd * 100)}", wn * ratio, tag(vdd, wn, ratio)
        source = f"in{round(vdd * 100)}"

        # chain of equal stages, two shaping stages ahead
        lines.append(f"* {key}: chain")
        nodes = [f"{key}_s1", f"{key}_s2"] + [f"{key}_c{index}" for index in range(1, CHAIN + 1)]
        for index, node in enumerate(nodes):
            lines += inverter(f"{node}", nodes[index - 1] if index else source, node, supply, wn, wp)
            lines.append(wire(node))
        saved += nodes[1:]

        # fan-out of four, input edge from a stage with the same load
        lines.append(f"* {key}: fan-out of {FANOUT}")
        nodes = [f"{key}_f1", f"{key}_f2", f"{key}_fo", f"{key}_fl"]
        widths = [1, 1, 1, FANOUT]
        for index, node in enumerate(nodes):
            scale = widths[index]
            lines += inverter(node, nodes[index - 1] if index else source, node, supply, wn * scale, wp * scale)
            lines.append(wire(node))
        lines += inverter(f"{key}_fd", f"{key}_f2", f"{key}_fd", supply, wn * (FANOUT - 1), wp * (FANOUT - 1))
        lines.append(wire(f"{key}_fd"))
        saved += [f"{key}_f2", f"{key}_fo"]
        lines.append("")
    lines += [".save " + " ".join(saved)]
    return "\n".join(lines)


def edge(time, trace, level, direction):
    """The one crossing in a direction that a node makes in the run."""
    found = crossings(time, trace, level, direction)
    if found.size != 1:
        raise SimError(f"{found.size} {direction} crossings where one was expected")
    return found[0]


def delays(time, trace_in, trace_out, vdd):
    """tpHL and tpLH from one input rise and fall through an inverting stage."""
    level = vdd / 2
    high_to_low = edge(time, trace_out, level, "fall") - edge(time, trace_in, level, "rise")
    low_to_high = edge(time, trace_out, level, "rise") - edge(time, trace_in, level, "fall")
    return high_to_low, low_to_high


def inverter_table(process):
    """Rows of vdd, wn, ratio, FO1 tpHL and tpLH, FO4 tpHL and tpLH, chain stage delay (s)."""
    corner = corners()[process]
    cases = inverter_cases(corner["vdd"])
    spice = Spice()
    spice.load(inverter_deck(process, corner["temp"], cases), f"inverter_{process}")
    spice.command(f"tran 1p {PERIOD + 100e-12:.4g} 0 4p")
    time = spice.vector("time")
    rows = []
    for vdd, wn, ratio in cases:
        key = tag(vdd, wn, ratio)
        trace = lambda node: spice.vector(f"{key}_{node}")
        middle = CHAIN // 2
        fan_out_one = delays(time, trace(f"c{middle - 1}"), trace(f"c{middle}"), vdd)
        fan_out_four = delays(time, trace("f2"), trace("fo"), vdd)
        first, last = "c2", f"c{CHAIN - 1}"
        stages = CHAIN - 3
        rise = edge(time, trace(last), vdd / 2, "rise") - edge(time, trace(first), vdd / 2, "rise")
        fall = edge(time, trace(last), vdd / 2, "fall") - edge(time, trace(first), vdd / 2, "fall")
        rows.append((vdd, wn, ratio, *fan_out_one, *fan_out_four, (rise + fall) / 2 / stages))
    spice.close()
    return rows


#-------------------------------------------------------------------------------
# TSPC flip-flop deck
#-------------------------------------------------------------------------------
def flop(key, clock, wn, wp):
    """Nine-transistor TSPC flop, positive edge, wired as a toggle (D from its own qb)."""
    node = lambda name: f"{key}_{name}"
    lines = [f"* {key}: TSPC toggle flop",
             fet(f"xp1_{key}", "pfet_01v8", node("a"), node("qb"), "vdd", "vdd", wp, LENGTH),
             fet(f"xp2_{key}", "pfet_01v8", node("n1"), clock, node("a"), "vdd", wp, LENGTH),
             fet(f"xn1_{key}", "nfet_01v8", node("n1"), node("qb"), "0", "0", wn, LENGTH),
             fet(f"xp3_{key}", "pfet_01v8", node("n2"), clock, "vdd", "vdd", wp, LENGTH),
             fet(f"xn2_{key}", "nfet_01v8", node("n2"), node("n1"), node("b"), "0", wn, LENGTH),
             fet(f"xn3_{key}", "nfet_01v8", node("b"), clock, "0", "0", wn, LENGTH),
             fet(f"xp4_{key}", "pfet_01v8", node("qb"), node("n2"), "vdd", "vdd", wp, LENGTH),
             fet(f"xn4_{key}", "nfet_01v8", node("qb"), clock, node("c"), "0", wn, LENGTH),
             fet(f"xn5_{key}", "nfet_01v8", node("c"), node("n2"), "0", "0", wn, LENGTH)]
    lines += [wire(node(name)) for name in ("a", "n1", "n2", "b", "qb", "c")]
    return lines


def flop_deck(process, corner):
    vdd = corner["vdd"]
    lines = [header(f"TSPC toggle flop at {process}", process, corner["temp"]), "",
             f"vdd vdd 0 {vdd}", ""]
    saved = []
    for index, (wn, wp) in enumerate(FLOPS):
        key = f"f{index}"
        period = 1 / C2Q_CLOCK
        lines += [f"* {key}: clock edge through two inverters of twice the flop width",
                  f"vclk{index} {key}_src 0 pulse(0 {vdd} 0 20p 20p {period / 2:.4g} {period:.4g})"]
        lines += inverter(f"{key}_k1", f"{key}_src", f"{key}_k1", "vdd", 2 * wn, 2 * wp)
        lines += inverter(f"{key}_clk", f"{key}_k1", f"{key}_clk", "vdd", 2 * wn, 2 * wp)
        lines += [wire(f"{key}_k1"), wire(f"{key}_clk")]
        lines += flop(key, f"{key}_clk", wn, wp)
        lines += ["* output buffer and its next stage"]
        lines += inverter(f"{key}_q", f"{key}_qb", f"{key}_q", "vdd", wn, wp)
        lines += inverter(f"{key}_ql", f"{key}_q", f"{key}_ql", "vdd", wn, wp)
        lines += [wire(f"{key}_q"), wire(f"{key}_ql"), ""]
        saved += [f"{key}_clk", f"{key}_q"]
    lines += [".save " + " ".join(saved)]
    return "\n".join(lines)


def run_clocks(spice, frequencies, vdd):
    """Clock each flop at its own frequency and run until the slowest has its cycles."""
    periods = [1 / frequency for frequency in frequencies]
    for index, period in enumerate(periods):
        edge = period / 50
        spice.command(f"alter @vclk{index}[pulse] = [ 0 {vdd} 0 {edge:.4g} {edge:.4g} "
                      f"{period / 2 - edge:.4g} {period:.4g} ]")
    step = min(periods) / POINTS
    spice.command(f"tran {step:.4g} {(SETTLE + WINDOW + 1) * max(periods):.4g} 0 {step:.4g}")
    return spice.vector("time"), periods


def toggles(spice, frequencies, vdd):
    """For each flop, whether q divides its clock by two at full swing.

    An output at half the clock crosses any level exactly WINDOW times in
    WINDOW clock periods, wherever the window starts.
    """
    time, periods = run_clocks(spice, frequencies, vdd)
    passed = []
    for index, period in enumerate(periods):
        start, stop = SETTLE * period, (SETTLE + WINDOW) * period
        counts = {}
        for node in ("clk", "q"):
            trace = spice.vector(f"f{index}_{node}")
            counts[node] = [np.count_nonzero((found > start) & (found < stop))
                            for found in (crossings(time, trace, level * vdd, "both") for level in (0.2, 0.8))]
        if counts["clk"] != [2 * WINDOW] * 2:
            raise SimError(f"clock of flop {index} made {counts['clk']} crossings at {frequencies[index]:.4g} Hz, "
                           f"{2 * WINDOW} expected, so the clock drive is the limit")
        passed.append(counts["q"] == [WINDOW] * 2)
    return passed


def highest_toggle(spice, vdd):
    """Bisection of the toggle frequency of every flop at once, one transient a step."""
    good = [LOWEST] * len(FLOPS)
    bad = [HIGHEST] * len(FLOPS)
    worked = [False] * len(FLOPS)
    for _ in range(STEPS):
        middle = [(low + high) / 2 for low, high in zip(good, bad)]
        for index, passed in enumerate(toggles(spice, middle, vdd)):
            if passed:
                good[index], worked[index] = middle[index], True
            else:
                bad[index] = middle[index]
    if not all(worked):
        raise SimError(f"a flop failed at every step above {LOWEST:.3g} Hz")
    return good


def clock_to_q(spice, vdd):
    """Mean clock-to-q of every flop for a rising and for a falling q."""
    time, periods = run_clocks(spice, [C2Q_CLOCK] * len(FLOPS), vdd)
    level = vdd / 2
    result = []
    for index, period in enumerate(periods):
        start, stop = SETTLE * period, (SETTLE + WINDOW) * period
        edges = crossings(time, spice.vector(f"f{index}_clk"), level, "rise")
        edges = edges[(edges > start) & (edges < stop)]
        trace = spice.vector(f"f{index}_q")
        means = []
        for direction in ("rise", "fall"):
            outputs = crossings(time, trace, level, direction)
            delays = []
            for clock_edge in edges:
                later = outputs[(outputs > clock_edge) & (outputs < clock_edge + period)]
                if later.size:
                    delays.append(later[0] - clock_edge)
            if len(delays) != WINDOW // 2:
                raise SimError(f"flop {index}: {len(delays)} q {direction} edges in the window, "
                               f"{WINDOW // 2} expected")
            means.append(float(np.mean(delays)))
        result.append(means)
    return result


def flop_table(process):
    """Rows of wn, wp, vdd, clock-to-q rise and fall (s) and highest toggle frequency (Hz)."""
    corner = corners()[process]
    vdd = corner["vdd"]
    spice = Spice()
    spice.load(flop_deck(process, corner), f"flop_{process}")
    delays = clock_to_q(spice, vdd)
    highest = highest_toggle(spice, vdd)
    spice.close()
    return [(wn, wp, vdd, *delays[index], highest[index]) for index, (wn, wp) in enumerate(FLOPS)]


#-------------------------------------------------------------------------------
# tables and summary
#-------------------------------------------------------------------------------
def main():
    inverters = {process: isolated(inverter_table, process) for process in PROCESS}
    flops = {process: isolated(flop_table, process) for process in PROCESS}

    write_csv("delay_inverter.csv",
              ("corner", "vdd", "wn", "wp_wn", "fo1_tphl_ps", "fo1_tplh_ps", "fo4_tphl_ps", "fo4_tplh_ps",
               "stage_ps"),
              [(process, vdd, wn, ratio, *(value * 1e12 for value in times))
               for process, rows in inverters.items() for vdd, wn, ratio, *times in rows])
    write_csv("delay_tspc.csv",
              ("corner", "vdd", "wn", "wp", "clk_q_rise_ps", "clk_q_fall_ps", "toggle_ghz"),
              [(process, vdd, wn, wp, rise * 1e12, fall * 1e12, highest / 1e9)
               for process, rows in flops.items() for wn, wp, vdd, rise, fall, highest in rows])

    lookup = {(process, row[0], row[1], row[2]): row[3:] for process, rows in inverters.items() for row in rows}
    temps = ", ".join(f"{name} {corners()[name]['temp']} C" for name in PROCESS)
    lines = [f"# inverter, L {LENGTH} um, {WIRE}F wire on every net ({temps})"]
    for vdd in SUPPLIES:
        for wn in WN:
            for ratio in RATIOS:
                if vdd != SUPPLIES[0] and ratio != RATIO:
                    continue
                stage = ", ".join(f"{process} {lookup[process, vdd, wn, ratio][4] * 1e12:4.1f}" for process in PROCESS)
                lines.append(f"inverter Wn {wn:4.2f} Wp/Wn {ratio:3.1f} {vdd} V: chain stage delay {stage} ps")
    for process in ("ss", "ff"):
        vdd = corners()[process]["vdd"]
        for wn in WN:
            stage = lookup[process, vdd, wn, RATIO][4] * 1e12
            lines.append(f"inverter Wn {wn:4.2f} Wp/Wn {RATIO:.1f} {vdd} V: chain stage delay {process} {stage:4.1f} ps")
    for wn in WN:
        values = lookup["tt", SUPPLIES[0], wn, RATIO]
        lines.append(f"inverter Wn {wn:4.2f} Wp/Wn {RATIO:.1f} {SUPPLIES[0]} V tt: FO1 tpHL {values[0] * 1e12:4.1f} "
                     f"tpLH {values[1] * 1e12:4.1f} ps, FO{FANOUT} tpHL {values[2] * 1e12:4.1f} "
                     f"tpLH {values[3] * 1e12:4.1f} ps")
    lines.append(f"# TSPC toggle flop, L {LENGTH} um, corner supply, clock-to-q at {C2Q_CLOCK / 1e6:g} MHz, "
                 f"highest toggle by {STEPS} bisection steps")
    for process, rows in flops.items():
        for wn, wp, vdd, rise, fall, highest in rows:
            lines.append(f"tspc Wn {wn:4.2f} Wp {wp:4.2f} {process} {vdd} V: clk-q rise {rise * 1e12:4.0f} "
                         f"fall {fall * 1e12:4.0f} ps, toggles to {highest / 1e9:.2f} GHz")
    summarize("delay", lines)
    print("\n".join(lines))


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# core.py  Prescaler miscounts of dco_core alone
#-------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy as np

from clockgen import measure, ngspice
from clockgen.measure import MeasureError

DECK = Path(__file__).with_suffix(".sp")
CORE = "xcore.xpsc"

INPUTS_MHZ = (300.0, 800.0)
MODULI     = (4, 5)
SETTLE     = 40      # input cycles before the first counted output edge
COUNT      = 32      # output cycles counted
SPARE      = 4       # output cycles simulated past the count
STEPS      = 50      # time steps an input cycle
TOLERANCE  = 0.15    # of an input cycle, on every counted cycle
RAIL       = 0.1     # of vdd, how near each rail psc_out must come every cycle


#-------------------------------------------------------------------------------
# simulation
#-------------------------------------------------------------------------------
def ring_node(stage):
    """Node of a prescaler stage output, in the schematic or in the extracted cell.

    The extracted cell is flat, so the schematic's xpsc/g1 is its xpsc_g1, and
    a command bench gets no renaming from signoff.
    """
    if "SIGNOFF_NETLIST" not in os.environ:
        raise ngspice.SimError("SIGNOFF_NETLIST is not set: run the bench through signoff")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    nested = re.search(r"(?im)^\.subckt\s+prescaler45\s", netlist)
    return f"{CORE}.g{stage}" if nested else f"{CORE}_g{stage}"


def transient(mhz, modulus, name):
    """Run the deck at mhz with mod held for modulus and return its waveforms.

    The run is long enough for COUNT cycles of modulus + 1, so a prescaler
    that divides by the other modulus is counted and not refused. The ring
    starts with one edge in flight (g1 to g5 = 1 0 1 0 1), as in the
    prescaler bench: from the all-high operating point the first input edge
    makes all five stages fall at once, a balanced race that stopped ngspice
    at ff -40 C.
    """
    vdd = ngspice.corner().vdd
    period = 1e-6 / mhz
    edge = min(0.05 * period, 50e-12)
    stop = (SETTLE + (COUNT + SPARE) * (modulus + 1)) * period
    saved = "v(psc_in) v(psc_out) v(mod)"
    settled = " ".join(f"v({ring_node(k)})={vdd if k % 2 else 0}" for k in range(1, 6))
    title, body = DECK.read_text().split("\n", 1)
    text = f"""{body}
.ic {settled}
.param vdd    = {vdd}
.param period = {period:.6e}
.param edge   = {edge:.6e}
.param modv   = {vdd if modulus == 5 else 0}
.save {saved}
.option method=trap klu bypass=1
.tran {period / STEPS:.6e} {stop:.6e} 0 {period / STEPS:.6e}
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
    return data


#-------------------------------------------------------------------------------
# counting
#-------------------------------------------------------------------------------
def cycle_lengths(data, modulus, vdd):
    """Lengths of up to COUNT output cycles after SETTLE input cycles, in input cycles.

    A prescaler that divides by more than modulus + 1, or stops, gives fewer
    than COUNT cycles, and misses() counts each one not given. Refuses a
    record that can't be read: a missing or garbled trace, one that ends
    before COUNT cycles of modulus + 1, mod off its rail, an irregular input,
    or a psc_out that misses a rail inside a counted cycle. Such a record
    says nothing about the division, so it never counts as zero.
    """
    if missing := [key for key in ("time", "v(psc_in)", "v(psc_out)", "v(mod)", "period") if key not in data]:
        raise MeasureError(f"the run gave no {', '.join(missing)}")
    period = float(data["period"])
    if not period > 0:
        raise MeasureError(f"input period {period} is not positive")
    t, clock = measure.trace(data["time"], data["v(psc_in)"])
    _, out = measure.trace(t, data["v(psc_out)"])
    _, mod = measure.trace(t, data["v(mod)"])
    start = SETTLE * period
    end = start + COUNT * (modulus + 1) * period
    if t[-1] < end:
        raise MeasureError(f"the record ends at {t[-1]:.4e} s, before {end:.4e} s")

    # output edges
    rises = measure.crossings(t, out, vdd / 2, "rise")
    rises = rises[rises >= start][:COUNT + 1]
    if rises.size == COUNT + 1:
        end = rises[-1]
    window = (t >= start) & (t <= end)

    # modulus held
    level = vdd if modulus == 5 else 0.0
    if np.max(np.abs(mod[window] - level)) > RAIL * vdd:
        raise MeasureError(f"mod leaves {level:g} V inside the counted cycles")

    # input regular over the count
    inputs = measure.crossings(t, clock, vdd / 2, "rise")
    inputs = inputs[(inputs >= start - period) & (inputs <= end + period)]
    steps = np.diff(inputs) / period
    if inputs.size < (end - start) / period or np.any(np.abs(steps - 1) > TOLERANCE):
        raise MeasureError("psc_in is not a regular clock over the counted cycles")

    # full swing in every cycle
    for begin, finish in zip(rises[:-1], rises[1:]):
        inside = out[(t >= begin) & (t <= finish)]
        if inside.max() < (1 - RAIL) * vdd or inside.min() > RAIL * vdd:
            raise MeasureError(f"psc_out misses a rail in the cycle from {begin:.4e} s")
    return np.diff(rises) / period


def misses(lengths, modulus):
    """Cycles of the wrong length, and each of the COUNT that the record did not give."""
    return int(np.count_nonzero(np.abs(lengths - modulus) > TOLERANCE)) + COUNT - lengths.size


def miscounts(data, modulus, vdd):
    """Counted output cycles whose length is not modulus input cycles."""
    return misses(cycle_lengths(data, modulus, vdd), modulus)


#-------------------------------------------------------------------------------
# main
#-------------------------------------------------------------------------------
def main():
    vdd = ngspice.corner().vdd
    total = 0
    for modulus in MODULI:
        for mhz in INPUTS_MHZ:
            name = f"core_div{modulus}_{mhz:.0f}mhz"
            data = transient(mhz, modulus, name)
            lengths = cycle_lengths(data, modulus, vdd)
            missed = misses(lengths, modulus)
            total += missed
            ngspice.emit(f"div{modulus}_{mhz:.0f}mhz_miscounts", missed)
            if lengths.size:
                ngspice.emit(f"div{modulus}_{mhz:.0f}mhz_shortest", lengths.min())
                ngspice.emit(f"div{modulus}_{mhz:.0f}mhz_longest", lengths.max())
    ngspice.emit("psc_cycles", COUNT * len(MODULI) * len(INPUTS_MHZ))
    ngspice.emit("psc_miscounts", total)


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# ngspice.py  Runs bench decks and reads their results
#-------------------------------------------------------------------------------
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|could not find a valid modelname|unable to open|"
                   r"undefined parameter|too (few|many) parameters|measure .* failed|ic on non-existent node|"
                   r"\bfailed!", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\b", re.M)

# An operating point that Newton's method misses is tried again by dynamic
# gmin stepping, then by true gmin or source stepping. Inside a dynamic gmin
# attempt the nodes can stray far enough that a kit resistor's body-effect
# expression overflows; ngspice prints that as an error, drops the attempt
# and goes on. Such a line is set aside only where that attempt is reported
# failed and a later stepping is reported completed; any other error stands.
DROPPED = re.compile(r"^Note: Starting dynamic gmin stepping\n"
                     r"(?P<inside>(?:(?!Note: |Warning: ).*\n)*?)"
                     r"Warning: Dynamic gmin stepping failed\n"
                     r"Note: Starting (?:true gmin|source) stepping\n"
                     r"Note: (?:True gmin|Source) stepping completed$", re.M)
OVERFLOW = re.compile(r"^\s*$|^Error: \S+, \d+ out of range for \^$|^\s+in line b\.\S+$")


def screened(text):
    """The log without the overflow lines of dynamic gmin attempts that ngspice dropped."""
    def drop(found):
        whole, begin, end = found.group(0), found.start("inside") - found.start(), found.end("inside") - found.start()
        if all(OVERFLOW.match(line) for line in found.group("inside").splitlines()):
            return whole[:begin] + whole[end:]
        return whole
    return DROPPED.sub(drop, text)


class SimError(RuntimeError):
    """ngspice failed or printed an error, so none of its figures stand."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str


def corner():
    """The corner that signoff set for this run."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as missing:
        raise SimError(f"{missing} is not set: run the bench through signoff") from None


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def net(path, netlist=None):
    """A net inside a cell, as the bench's netlist names it.

    An extracted cell is flat, so the schematic's xcore.xpsc.g1 is its
    xcore.xpsc_g1. The path stays nested where the netlist holds an instance
    of the first level below the deck's own, here xpsc.
    """
    top, *inside = path.split(".")
    if len(inside) < 2:
        return path
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SimError("SIGNOFF_NETLIST is not set: run the bench through signoff")
    text = Path(netlist).read_text()
    if re.search(rf"(?im)^{re.escape(inside[0])}\s", text):
        return path
    return top + "." + "_".join(inside)


def run(body, name, title=None, minutes=30, netlist=None):
    """Run one deck in the run folder with the corner's models and the bench's cells.

    body holds the circuit and its analysis; netlist replaces the bench's
    cells. Returns the log text and the 'name = value' figures that ngspice
    printed.
    """
    work = folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run the bench through signoff")
    deck = work / f"{name}.sp"
    deck.write_text("\n".join([title or f"{name} bench", f'.include "{header}"', f'.include "{netlist}"',
                               body.strip(), ".end", ""]))
    log = work / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = ERROR.search(screened(text))
    if done.returncode or bad:
        line = bad.group(0) if bad else f"exit {done.returncode}"
        raise SimError(f"{name}: ngspice: {line.strip()} (see {log})")
    return text, {key: float(value) for key, value, *_ in VALUE.findall(text)}


def vectors(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} was not written")
    with path.open() as stream:
        names = stream.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as garbled:
        raise SimError(f"{path}: {garbled}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimError(f"{path} holds {data.shape} values for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path} holds a value that is not finite")
    return {key.lower(): data[:, column] for column, key in enumerate(names)}


def emit(name, value):
    """Print a figure for signoff, refusing one that is not a finite number."""
    value = float(value)
    if not np.isfinite(value):
        raise SimError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)

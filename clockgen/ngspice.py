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
    bad = ERROR.search(text)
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


def raw_points(path):
    """Names and rows of a binary ngspice raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} was not written")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimError(f"{path} is not a binary raw file")
    header = data[:mark].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
        start = next(k for k, line in enumerate(header) if line.lower().startswith("variables:"))
    except (KeyError, ValueError, StopIteration):
        raise SimError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("flags", ""):
        raise SimError(f"{path} holds complex vectors")
    names = [line.split()[1].lower() for line in header[start + 1:start + 1 + count]]
    body = np.frombuffer(data[mark + len(b"Binary:\n"):], dtype="<f8")
    if len(names) != count or points < 1 or body.size != count * points:
        raise SimError(f"{path} holds {body.size} values for {count} vectors of {points} points")
    rows = body.reshape(points, count)
    if not np.all(np.isfinite(rows)):
        raise SimError(f"{path} holds a value that is not finite")
    return names, rows

#-------------------------------------------------------------------------------
# __init__.py  Sizing tables: ngspice session and kit access
#-------------------------------------------------------------------------------
import csv
import ctypes
import multiprocessing
import os
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from clockgen.ngspice import ERROR, SimError

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
WORK   = TABLES / "work"
LIMITS = ROOT / "signoff" / "pll.limits.toml"


def models():
    """The kit's combined model library, loaded by .lib with a corner."""
    try:
        path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    except KeyError:
        raise SimError("PDK_ROOT is not set") from None
    if not path.is_file():
        raise SimError(f"{path} is missing")
    return path


def corners():
    """Process, supply and temperature of each sign-off corner, by name."""
    with LIMITS.open("rb") as stream:
        rows = tomllib.load(stream)["corner"]
    return {row["name"]: row for row in rows}


#-------------------------------------------------------------------------------
# device lines
#-------------------------------------------------------------------------------
def fet(name, model, drain, gate, source, bulk, width, length):
    """One kit MOSFET with single-finger junction areas and perimeters."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={width:.4g} l={length:.4g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def header(title, process, temp):
    return "\n".join([title, f'.lib "{models()}" {process}', f".temp {temp:g}", ".option method=trap"])


#-------------------------------------------------------------------------------
# shared-library session
#-------------------------------------------------------------------------------
class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class Spice:
    """One ngspice, loaded as a library, so that a deck is parsed once and run many times.

    The library is global to the process, so only one Spice may exist, and
    each deck should be parsed in a process of its own (see isolated).
    """

    def __init__(self):
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL("libngspice.so.0")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._text = _TEXT(self._print)
        self._status = _TEXT(lambda *_: 0)
        self._exit = _EXIT(self._quit)
        self.library.ngSpice_Init(self._text, self._status, self._exit, None, None, None, None)
        self.folder = None
        WORK.mkdir(parents=True, exist_ok=True)

    def _print(self, text, *_):
        line = text.decode(errors="replace")
        self.lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _quit(self, status, *_):
        self.exited = status
        return 0

    def load(self, deck, name):
        """Write deck into a fresh folder under build/tables/work and parse it."""
        self.close()
        self.folder = tempfile.TemporaryDirectory(prefix=f"{name}_", dir=WORK)
        path = Path(self.folder.name) / f"{name}.sp"
        path.write_text(deck.strip() + "\n.end\n")
        self.name = name
        self.command("set num_threads=1")
        self.command(f"cd {self.folder.name}")
        self.command(f"source {path}")

    def command(self, text):
        """Run one control command and fail on any error that ngspice printed."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        printed = "\n".join(self.lines[start:])
        bad = ERROR.search(printed)
        if status or bad or self.exited is not None:
            failure = WORK / f"{self.name}.log"
            failure.write_text("\n".join(self.lines))
            line = bad.group(0) if bad else f"status {status}"
            raise SimError(f"{self.name}: '{text}': {line.strip()} (see {failure})")
        return printed

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimError(f"{self.name}: no vector {name}")
        vector = info.contents
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def close(self):
        if self.folder is not None:
            self.library.ngSpice_Command(b"remcirc")
            self.library.ngSpice_Command(b"destroy all")
            self.folder.cleanup()
            self.folder = None
            self.lines = []


def isolated(function, *arguments):
    """Call function in a fresh process and return its result.

    libngspice parses every further deck more slowly than the one before (8 s,
    then 22 s, then 42 s for the same deck), so each deck gets a new process.
    """
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


#-------------------------------------------------------------------------------
# output
#-------------------------------------------------------------------------------
def write_csv(name, columns, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / name
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.5g}" for value in row])
    return path


SECTIONS = ("gmid", "delay")


def summarize(section, lines):
    """Replace one section of summary.txt, keeping the other."""
    TABLES.mkdir(parents=True, exist_ok=True)
    (TABLES / f"summary_{section}.txt").write_text("\n".join(lines) + "\n")
    parts = [TABLES / f"summary_{name}.txt" for name in SECTIONS]
    text = "\n".join(part.read_text() for part in parts if part.is_file())
    (TABLES / "summary.txt").write_text(text)

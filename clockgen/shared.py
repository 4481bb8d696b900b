#-------------------------------------------------------------------------------
# shared.py  Block figures computed once a corner and shared by the benches
#-------------------------------------------------------------------------------
# The loop, settle and model benches start side by side at each corner and
# need the same block figures: the TDC's thresholds, the counters' reload
# timing and the DCO's settled preset, whose running state at band 16 the
# dco bench starts from as well. The first bench to ask for one takes
# its lock and simulates it; the others wait on the lock and read its file.
# The files lie beside the benches' run folders, in the tree of one signoff
# run, which signoff empties before each run; their names carry the corner
# and a digest of the sources that make them, so that a folder reused by
# signoff sim never serves figures of other sources. They carry the text of
# the cells that the figures simulate as well, from the asking bench's own
# netlist, so that a bench on an extracted cell never reads the figures of
# its schematic. Outside signoff every call simulates its own.
import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path

from clockgen import ngspice

SOURCES = ("circuits", "benches", "clockgen", "tb/behavioural")


def digest():
    """Digest of every source file that the shared figures follow from."""
    sha = hashlib.sha256()
    for folder in SOURCES:
        for path in sorted((ngspice.ROOT / folder).rglob("*")):
            if path.is_file() and path.suffix in (".sp", ".py"):
                sha.update(str(path.relative_to(ngspice.ROOT)).encode())
                sha.update(path.read_bytes())
    return sha.hexdigest()[:16]


def subcircuits(text):
    """Each .subckt of a netlist by its name in lower case, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def cells_text(netlist, cells):
    """Text of the named cells and of every cell beneath them, in a fixed order."""
    found = subcircuits(netlist)
    missing = [cell for cell in cells if cell.lower() not in found]
    if missing:
        raise ngspice.SimError(f"the bench's netlist holds no cell {', '.join(missing)}")
    taken, waiting = set(), [cell.lower() for cell in cells]
    while waiting:
        name = waiting.pop()
        if name in taken:
            continue
        taken.add(name)
        for line in found[name].splitlines()[1:]:
            words = [word for word in line.split() if "=" not in word]
            if line[:1].lower() == "x" and words and words[-1].lower() in found:
                waiting.append(words[-1].lower())
    return "\n".join(found[name] for name in sorted(taken))


def folder():
    """The shared folder of this signoff run, or None outside signoff."""
    run = os.environ.get("SIGNOFF_DIR")
    return Path(run).resolve().parent.parent / "shared" if run else None


def once(corner, key, cells, compute):
    """compute() for this corner and key, on the named cells, simulated once a signoff run.

    A bench that fails while it holds the lock leaves no file, and the next
    bench to ask simulates the figures itself.
    """
    place = folder()
    if place is None:
        return compute()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise ngspice.SimError("SIGNOFF_NETLIST is not set or missing: run the bench through signoff")
    cells_digest = hashlib.sha256(cells_text(Path(netlist).read_text(), cells).encode()).hexdigest()[:12]
    place.mkdir(parents=True, exist_ok=True)
    name = (f"{corner.name}_{corner.seed or 'nominal'}_{corner.vdd:g}V_{corner.temp:g}C_{key}_{digest()}"
            f"_{cells_digest}")
    data, lock = place / f"{name}.pickle", place / f"{name}.lock"
    with lock.open("w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        if data.is_file():
            print(f"note: {key} at {corner.name} read from the run's shared figures ({data.name})", flush=True)
            return pickle.loads(data.read_bytes())
        value = compute()
        part = data.with_suffix(".part")
        part.write_bytes(pickle.dumps(value))
        part.replace(data)
        return value

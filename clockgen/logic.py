#-------------------------------------------------------------------------------
# logic.py  Icarus runs of the logic benches and their figures
#-------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path


class LogicError(RuntimeError):
    """A logic simulation failed or printed no figure that can be read."""


def simulate(sources, folder, name, plusargs=(), minutes=10):
    """Compile sources with iverilog and run them in vvp; returns the output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    steps = [["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
             ["vvp", "-n", str(binary)] + [f"+{arg}" for arg in plusargs]]
    output = ""
    for command in steps:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes)
        except (OSError, subprocess.TimeoutExpired) as problem:
            raise LogicError(f"{command[0]} did not run: {problem}") from problem
        (folder / f"{name}.{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogicError(f"{command[0]} exited with {done.returncode}: {done.stderr.strip()[-400:]}")
        output = done.stdout
    return output


def closed_loop(script, folder, minutes=10):
    """Run the Verilator and cocotb bench script in folder; returns its output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(script), str(folder / "closed_loop")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise LogicError(f"the closed-loop bench did not run: {problem}") from problem
    (folder / "closed_loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"the closed-loop bench exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def figure(text, name):
    """The one count that a bench printed as 'name = N'.

    A missing line, a second line or a value that is not a whole number
    fails, so that an unread figure is never taken for zero.
    """
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines give {name}, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name} reads '{found[0]}', not a count")
    return int(found[0])

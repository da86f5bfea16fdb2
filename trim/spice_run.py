# ------------------------------------------------------------------------
# spice_run.py   run ngspice and read its printed figures
# ------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"could not find a valid modelname|unable to open|no such vector", re.I | re.M)


class SimulationError(Exception):
    pass


def figures(text, names):
    """The named figures printed as 'name = number'. Each must be there once and be finite."""
    if not text.strip():
        raise SimulationError("ngspice printed nothing")
    if match := FAILURE.search(text):
        raise SimulationError(f"ngspice reported: {match.group(0).strip()}")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise SimulationError(f"{name} printed twice")
            try:
                number = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(number):
                raise SimulationError(f"{name} is not finite: {match.group(2)!r}")
            found[name] = number
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run(deck_text, folder, name, names, timeout=600):
    """Write the deck, run ngspice in batch mode and return its figures."""
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {timeout} s on {deck.name}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    try:
        return figures(done.stdout + "\n" + done.stderr, [entry.lower() for entry in names])
    except SimulationError as error:
        raise SimulationError(f"{error} ({deck.name}; see {log})") from None

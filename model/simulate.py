"""ngspice runs of the project's own decks inside a command bench, on the sign-off header and netlist."""

import subprocess
from pathlib import Path

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

FAILURES = ("timestep too small", "simulation interrupted", "aborted", "no such vector", "singular matrix")


def write_deck(name, folder, header, netlist, changes=None):
    """The bench's deck with the sign-off header and netlist after its title line, and each change made once."""
    lines = (ROOT / "bench" / name).read_text().splitlines()
    lines = [line.replace(".include ../ip/", f".include {ROOT}/ip/") for line in lines]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    for old, new in (changes or {}).items():
        if text.count(old) != 1:
            raise MeasureError(f"{name}: '{old}' must occur exactly once, found {text.count(old)} times")
        text = text.replace(old, new)
    (folder / name).write_text(text)


def simulate(name, folder, outputs):
    log = folder / f"{Path(name).stem}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    trouble = [failure for failure in FAILURES if failure in text]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if result.returncode != 0 or trouble or missing:
        raise MeasureError(f"{name}: exit {result.returncode}, {trouble or 'no failure message'}, missing {missing}")

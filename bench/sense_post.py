import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, edge_phases, edge_spread, rising_edges  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

window = (folder / "sense_window.txt").read_text().split()
if len(window) != 2:
    sys.exit("sense_window.txt must hold the start and stop of the rest window")
start, stop = (float(value) for value in window)

table = np.loadtxt(folder / "sense.dat", skiprows=1)
if table.ndim != 2 or table.shape[1] != 6:
    sys.exit(f"sense.dat has {table.shape} values, 6 columns expected")
time = table[:, 0]
inside = (time >= start) & (time <= stop)
edges = [rising_edges(time[inside], table[inside, column], vdd / 2) for column in range(1, 6)]

try:
    phases = edge_phases(edges[0], edges[1:])
    spread = edge_spread(phases)
except MeasureError as error:
    sys.exit(f"edge spacing: {error}")

for number, phase in enumerate(phases, start=1):
    print(f"edge{number}_cycle = {phase:.5f}")
print(f"edge_cycles = {edges[0].size - 1}")
print(f"edge_spread = {spread:.5f}")

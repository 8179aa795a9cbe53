import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, edge_phases, edge_spread, read_waves, read_window, rising_edges  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

try:
    start, stop = read_window(folder / "sense_window.txt")
    time, clocks = read_waves(folder / "sense.dat", 5)
except MeasureError as error:
    sys.exit(str(error))
inside = (time >= start) & (time <= stop)
edges = [rising_edges(time[inside], clock[inside], vdd / 2) for clock in clocks]

try:
    phases = edge_phases(edges[0], edges[1:])
    spread = edge_spread(phases)
except MeasureError as error:
    sys.exit(f"edge spacing: {error}")

for number, phase in enumerate(phases, start=1):
    print(f"edge{number}_cycle = {phase:.5f}")
print(f"edge_cycles = {edges[0].size - 1}")
print(f"edge_spread = {spread:.5f}")

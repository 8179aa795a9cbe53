import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import counter, ring, spectrum  # noqa: E402
from model.measure import MeasureError, edge_lines, read_values, read_waves, read_windows, window_edges  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# windows: rest, +9 fF, -9 fF, +9 fF
try:
    windows = read_windows(folder / "sense_windows.txt", 4)
    (step,) = read_values(folder / "sense_step.txt", 1)
    time, clocks = read_waves(folder / "sense.dat", 5)
except MeasureError as error:
    sys.exit(str(error))

try:
    edges, spread, spread_ten = window_edges(time, clocks, vdd / 2, *windows[0])
    edges = counter.quantizer_levels(edges)
    cycles = ring.window_frequency(time, clocks[0], vdd / 2, *windows[0])[2].size - 1
except MeasureError as error:
    sys.exit(f"edge spacing: {error}")

# f0 and k from whole cycles of both edges of every clock, the two +9 fF windows averaged by period
try:
    f0, f_up, down, k, drift = ring.step_figures(time, clocks, vdd / 2, windows, step)
except MeasureError as error:
    sys.exit(f"frequency: {error}")

print("\n".join(edge_lines(edges)))
print(f"edge_cycles = {cycles}")
print(f"edge_spread = {spread:.5f}")
print(f"edge_spread_ten = {spread_ten:.5f}")
print(f"edge_order_errors = {counter.order_errors(edges)}")
print(f"f0_mhz = {f0 / 1e6:.6g}")
print(f"f_up_mhz = {f_up / 1e6:.6g}")
print(f"f_down_mhz = {down / 1e6:.6g}")
print(f"k_khz_per_ff = {k * 1e-18:.6g}")
print(f"drift_pct = {100 * drift:.6g}")

# the scan needs a ring that a larger capsule slows; without it sqnr_any_f0_db is left unprinted,
# so its row reads no value and fails
if k <= 0:
    print(f"sqnr scan not run: a larger capsule must slow the ring, k is {k * 1e-18:.3g} kHz/fF", file=sys.stderr)
    sys.exit(0)
try:
    placements, scan = spectrum.sqnr_scan(f0, k, edges)
    worst_f0, worst_sqnr = spectrum.least(placements, scan)
except MeasureError as error:
    sys.exit(f"sqnr scan: {error}")
print(f"sqnr_any_f0_db = {worst_sqnr:.6g}")
print(f"sqnr_worst_f0_mhz = {worst_f0 / 1e6:.6g}")

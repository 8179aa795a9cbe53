"""Grounded bench: sensitivity of the cross-connected capsule over that of the grounded one, same ring and current.

Run from the project's root by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set. The two
copies are simulated one after the other, because in one deck their unrelated edges would set the time step together.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ring  # noqa: E402
from model.measure import MeasureError, read_values, read_waves, read_windows  # noqa: E402
from model.simulate import simulate, write_deck  # noqa: E402

DECK = "grounded.sp"
OUTPUTS = ["grounded.dat", "grounded_windows.txt", "grounded_step.txt"]


def copy_figures(folder, vdd):
    """Rest frequency, signed sensitivity, drift and rest supply current of one copy's run."""
    windows = read_windows(folder / "grounded_windows.txt", 4)
    (step,) = read_values(folder / "grounded_step.txt", 1)
    time, waves = read_waves(folder / "grounded.dat", 6)
    clocks, supply = waves[:5], waves[5]
    f0, _, _, k, drift = ring.step_figures(time, clocks, vdd / 2, windows, step)
    return {
        "f0_mhz": f0 / 1e6,
        "k_khz_per_ff": k * 1e-18,
        "drift_pct": 100 * drift,
        "idd_ua": -ring.window_mean(time, supply, *windows[0]) * 1e6,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    figures = {}
    for copy, capsule in (("ccs", "capsule_cross"), ("gs", "capsule_grounded")):
        run = folder / copy
        run.mkdir(exist_ok=True)
        write_deck(DECK, run, header, netlist, {"sw1 sw2 capsule_cross": f"sw1 sw2 {capsule}"})
        simulate(DECK, run, OUTPUTS)
        for name, value in copy_figures(run, vdd).items():
            figures[name.replace("_", f"_{copy}_", 1)] = value

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ratio = {figures['k_ccs_khz_per_ff'] / figures['k_gs_khz_per_ff']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"grounded: {error}")

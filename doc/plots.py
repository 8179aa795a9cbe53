"""Generates the datasheet's plots (doc/plot_*.png) from the runs of `make plots`; do not edit the PNGs by hand."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import counter, decimator, spectrum  # noqa: E402
from model.measure import read_waves, rising_edges  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
VDD = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
SIZE = (6.0, 3.4)


def run_folder(runs, bench, corner):
    folders = sorted(runs.glob(f"**/spec/{bench}/{corner}"))
    if not folders:
        sys.exit(f"no {bench} run at {corner} under {runs}")
    return folders[-1]


def model_record(runs, corner):
    return json.loads((run_folder(runs, "model", corner) / "model.json").read_text())


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def f0_against_capsule(records, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        capsule = np.array(record["capsule_pf"][:5])
        frequency = np.array(record["frequency_mhz"][:5])
        order = np.argsort(capsule)
        slope, intercept = np.polyfit(capsule[[4, 0, 3]], 1 / frequency[[4, 0, 3]], 1)
        line = np.linspace(0.55, 1.05, 50)
        axes.plot(line, 1 / (intercept + slope * line), color=COLOURS[corner], linewidth=0.8)
        axes.plot(capsule[order], frequency[order], "o", color=COLOURS[corner], markersize=3, label=corner)
    axes.set_xlabel("capsule Cm (pF)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, path)


def k_over_corners(records, path):
    figure, axes = plt.subplots(figsize=SIZE)
    place = np.arange(len(records))
    bars = (("k_transistor_khz_per_ff", "transistors, +9 and -9 fF"), ("k_charge_khz_per_ff", "charge balance"),
            ("k_fit_khz_per_ff", "1/f fit"))
    for number, (name, label) in enumerate(bars):
        values = [record["figures"][name] for record in records.values()]
        axes.bar(place + (number - 1) * 0.26, values, 0.26, label=label)
    axes.axhline(6, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xticks(place, list(records))
    axes.set_ylabel("rest sensitivity (kHz/fF)")
    axes.legend(loc="lower right")
    save(figure, path)


def frame_spectrum(record, path):
    frequency = np.array(record["spectrum_hz"])
    power = np.array(record["spectrum_counts2"])
    top = power.max()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / top + 1e-30), linewidth=0.7)
    axes.axvspan(20, 6.8e3, color="tab:green", alpha=0.08)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dB below the tone)")
    axes.set_title(f"tt, f0 {record['figures']['f0_mhz']:.2f} MHz, SQNR {record['figures']['sqnr_db']:.1f} dB in 6.8 kHz",
                   fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path)


def sqnr_scan(records, path):
    figure, panels = plt.subplots(2, 1, figsize=(SIZE[0], 2 * SIZE[1]), sharex=True)
    for axes, (name, mode) in zip(panels, (("scan_sqnr_db", "both edges"), ("scan_rising_sqnr_db", "rising edges"))):
        for corner, record in records.items():
            placement = np.array(record["scan_f0_mhz"])
            axes.plot(placement - placement[0], record[name], color=COLOURS[corner], linewidth=0.5,
                      label=f"{corner}, least {min(record[name]):.1f} dB")
        axes.axhline(50, color="black", linestyle="--", linewidth=0.8)
        axes.set_title(mode, fontsize=9)
        axes.set_ylabel("SQNR in 6.8 kHz (dB)")
        axes.legend(fontsize=8)
    panels[-1].set_xlabel("f0 above the corner's own (MHz)")
    save(figure, path)


def settling(runs, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, waves = read_waves(run_folder(runs, "whole", corner) / "whole.dat", 11)
        edges = rising_edges(time, waves[0], VDD[corner] / 2)
        axes.plot(edges[1:] * 1e6, np.diff(edges) * 1e9, color=COLOURS[corner], linewidth=0.8, label=corner)
    axes.axvline(0.3, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us), en rises at 0.3 us")
    axes.set_ylabel("ring period (ns)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, path)


def edge_spacing(records, path):
    figure, axes = plt.subplots(figsize=(SIZE[0], 2.4))
    for row, (corner, record) in enumerate(records.items()):
        edges = np.array(record["edges"])
        rising, falling = edges[:counter.PHASES], edges[counter.PHASES:]
        axes.plot(rising, [row] * rising.size, "o", color=COLOURS[corner])
        axes.plot(falling, [row] * falling.size, "o", color=COLOURS[corner], markerfacecolor="none")
        for phase, edge in enumerate(rising, start=1):
            axes.annotate(f"clk{phase}", (edge, row), textcoords="offset points", xytext=(0, 6), fontsize=7,
                          ha="center")
    for slot in range(2 * counter.PHASES):
        axes.axvline(slot / (2 * counter.PHASES), color="grey", linewidth=0.6, linestyle="--")
    axes.set_yticks(range(len(records)), list(records))
    axes.set_ylim(-0.6, len(records) - 0.2)
    axes.set_xlim(-0.05, 1.05)
    axes.set_xlabel("restored edges (cycles after clk1 rises), open: falling, dashed: evenly spaced")
    save(figure, path)


def decimator_response(path):
    frequency = np.geomspace(10, counter.FRAME_RATE / 2, 4000)
    gain = np.abs(decimator.response(frequency))
    gain_db = 20 * np.log10(gain / np.abs(decimator.response(1e3)) + 1e-12)
    figure, panels = plt.subplots(2, 1, figsize=(SIZE[0], 2 * SIZE[1]))
    panels[0].semilogx(frequency, gain_db, linewidth=0.7)
    panels[0].axhline(-50, color="black", linestyle="--", linewidth=0.8)
    panels[0].axvspan(100, 6.8e3, color="tab:green", alpha=0.08)
    panels[0].set_ylim(-140, 5)
    panels[0].set_ylabel("gain against 1 kHz (dB)")
    panels[0].set_title("frame count to pcm, with the DC blocker", fontsize=9)
    inside = (frequency >= 100) & (frequency <= 6.8e3)
    panels[1].semilogx(frequency[inside], gain_db[inside], linewidth=0.8)
    panels[1].set_ylim(-0.6, 0.6)
    panels[1].set_ylabel("passband, 100 Hz to 6.8 kHz (dB)")
    panels[1].set_xlabel("frequency (Hz)")
    for axes in panels:
        axes.grid(alpha=0.3)
    save(figure, path)


def pcm_spectrum(record, path):
    figures = record["figures"]
    pcm, tone = decimator.pcm_record(figures["f0_mhz"] * 1e6, figures["k_transistor_khz_per_ff"] * 1e18,
                                     np.array(record["edges"]))
    frequency, power = spectrum.power_spectrum(pcm, decimator.OUTPUT_RATE)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / (2 ** 15) ** 2 * 2 + 1e-30), linewidth=0.7)
    axes.axvspan(20, 6.8e3, color="tab:green", alpha=0.08)
    axes.set_ylim(-150, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"pcm at tt, 9 fF peak at {tone:.0f} Hz, SQNR {figures['sqnr_pcm_db']:.1f} dB in 6.8 kHz",
                   fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, path)


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    records = {corner: model_record(runs, corner) for corner in CORNERS}
    f0_against_capsule(records, out / "plot_f0_capsule.png")
    k_over_corners(records, out / "plot_k_corners.png")
    frame_spectrum(records["tt"], out / "plot_spectrum.png")
    sqnr_scan(records, out / "plot_sqnr_scan.png")
    settling(runs, out / "plot_settling.png")
    edge_spacing(records, out / "plot_edges.png")
    decimator_response(out / "plot_decimator_response.png")
    pcm_spectrum(records["tt"], out / "plot_pcm_spectrum.png")


if __name__ == "__main__":
    main()

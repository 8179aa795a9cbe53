"""Model bench: ring runs through the sign-off netlist, then the counter model and the noise estimate.

Run from the project's root by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import counter, decimator, noise, ring, spectrum  # noqa: E402
from model.measure import MeasureError, edge_spread, read_waves, restored_edges  # noqa: E402
from model.simulate import simulate, write_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CAPSULE = 0.8e-12
STEP = 9e-15
FIT_CAPSULES = (0.6e-12, 0.8e-12, 1.0e-12)
SCAN_TARGET_DB = 50.0

# states of the ring run, in the order of its windows
REST, UP, DOWN, HIGH, LOW, MORE_CURRENT = range(6)
STATE_CAPSULE = (CAPSULE, CAPSULE + STEP, CAPSULE - STEP, 1.0e-12, 0.6e-12, CAPSULE)

def read_sweep(path):
    """Rail voltage and header current of a DC sweep."""
    voltage, (current,) = read_waves(path, 1)
    return voltage, current


def measure_ring(folder, vdd):
    windows = [float(value) for value in (folder / "model_windows.txt").read_text().split()]
    if len(windows) != 7:
        raise MeasureError("model_windows.txt must hold six window starts and the window length")
    starts, length = windows[:6], windows[6]
    time, waves = read_waves(folder / "model_ring.dat", 11)
    clocks, phases, rail = waves[:5], waves[5:10], waves[10]

    states = []
    for start in starts:
        _, drift, edges = ring.window_frequency(time, clocks[0], vdd / 2, start, start + length)
        states.append({
            "frequency": ring.edges_frequency(time, clocks, vdd / 2, start, start + length),
            "drift": drift,
            "rail": ring.window_mean(time, rail, edges[0], edges[-1]),
            "edges": edges,
        })

    rest = states[REST]
    inside = (time >= starts[REST]) & (time <= starts[REST] + length)
    edges = counter.quantizer_levels(restored_edges(time[inside], clocks[:, inside], vdd / 2))
    delays = ring.stage_delays(time[inside], phases[:, inside], rest["rail"] / 2)
    return states, edges, delays


def header_currents(folder, states):
    voltage, current = read_sweep(folder / "model_header_iref.dat")
    voltage_step, current_step = read_sweep(folder / "model_header_iref_step.dat")
    for number, state in enumerate(states):
        sweep = (voltage_step, current_step) if number == MORE_CURRENT else (voltage, current)
        if not sweep[0][0] <= state["rail"] <= sweep[0][-1]:
            raise MeasureError(f"rail of {state['rail']:.3f} V lies outside the header sweep")
        state["current"] = float(np.interp(state["rail"], *sweep))


def quantization_parts(f0, k, edges):
    """In-band quantization power in Hz^2, plain and A-weighted, and the spectrum in counts^2 a bin."""
    counts, tone = spectrum.frame_record(f0, k, edges)
    frequency, power = spectrum.power_spectrum(counts, counter.FRAME_RATE)
    _, inside = spectrum.band_bins(frequency, tone, spectrum.BAND)
    to_hertz = (counter.FRAME_RATE / len(edges)) ** 2
    plain = power[inside].sum() * to_hertz
    weighted = (power[inside] * noise.a_weighting(frequency[inside]) ** 2).sum() * to_hertz
    return plain, weighted, frequency, power


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ring run
    write_deck("model_ring.sp", folder, header, netlist)
    simulate("model_ring.sp", folder, ["model_ring.dat", "model_windows.txt"])
    states, edges, delays = measure_ring(folder, vdd)
    rest = states[REST]

    # header and ring noise, rail held at its rest value
    weights = delays / delays.sum()
    gains = " ".join(f"gain{number}={np.sqrt(weight):.6f}" for number, weight in enumerate(weights, start=1))
    (folder / "model_rail.sp").write_text(f".param vrail={rest['rail']:.6f} {gains}\n")
    for name, outputs in (("model_header.sp", ["model_header_iref.dat", "model_header_iref_step.dat",
                                               "model_header_noise.raw"]),
                          ("model_ring_noise.sp", ["model_ring_noise.raw"])):
        write_deck(name, folder, header, netlist)
        simulate(name, folder, outputs)
    header_currents(folder, states)

    # charge balance and the 1/f fit
    fit_states = [states[LOW], states[REST], states[HIGH]]
    fit_frequency = [state["frequency"] for state in fit_states]
    c0, alpha = ring.charge_fit(FIT_CAPSULES, [state["current"] for state in fit_states], fit_frequency,
                                [state["rail"] for state in fit_states])
    f0 = rest["frequency"]
    current = rest["current"]
    weak_share = delays[2:].sum() / delays.sum()
    drive_exponent = ring.log_ratio(states[MORE_CURRENT]["current"], current, states[MORE_CURRENT]["rail"],
                                    rest["rail"])
    current_gain = ring.log_ratio(states[MORE_CURRENT]["frequency"], f0, states[MORE_CURRENT]["current"], current)
    k_charge = ring.charge_sensitivity(f0, c0, alpha, CAPSULE, weak_share, drive_exponent)
    k_fit = ring.inverse_frequency_slope(FIT_CAPSULES, fit_frequency) * f0 ** 2
    k_transistor = ring.step_sensitivity(states[UP]["frequency"], states[DOWN]["frequency"], STEP)
    k_error = abs(k_charge / k_transistor - 1)

    # counter model, both edges and rising edges alone
    modes = {}
    for mode, levels in (("both", edges), ("rising", counter.rising(edges))):
        placements, scan = spectrum.sqnr_scan(f0, k_transistor, levels)
        modes[mode] = (spectrum.sqnr_at(f0, k_transistor, levels), placements, scan,
                       *spectrum.least(placements, scan))
    sqnr, placements, scan, worst_f0, worst_sqnr = modes["both"]
    sqnr_rising, _, scan_rising, worst_f0_rising, worst_sqnr_rising = modes["rising"]

    # decimator against the ideal filter, at f0 and over a coarse scan
    sqnr_pcm = decimator.sqnr_pcm_db(f0, k_transistor, edges)
    coarse, scan_pcm = decimator.sqnr_pcm_scan(f0, k_transistor, edges)
    scan_ideal = np.array([spectrum.sqnr_at(placement, k_transistor, edges) for placement in coarse])

    # noise budget
    signal = (k_transistor * spectrum.PEAK) ** 2 / 2
    quantization, quantization_weighted, frequency, power = quantization_parts(f0, k_transistor, edges)
    names, table = noise.read_raw(folder / "model_ring_noise.raw")
    grid, _, ring_parts = noise.split_densities(names, table, {"ring": "xring."})
    names, table = noise.read_raw(folder / "model_header_noise.raw")
    header_grid, _, header_parts = noise.split_densities(names, table, {"header": "xheader.", "mirror": "xbias."})
    parts = {"quantization": (quantization, quantization_weighted)}
    for label, (flicker, thermal) in ring_parts.items():
        for kind, density in (("flicker", flicker), ("thermal", thermal)):
            hertz = noise.ring_frequency_density(f0, density, current)
            parts[f"{label}_{kind}"] = (noise.band_power(grid, hertz, spectrum.BAND),
                                        noise.band_power(grid, hertz, spectrum.BAND, weighted=True))
    for label, (flicker, thermal) in header_parts.items():
        for kind, density in (("flicker", flicker), ("thermal", thermal)):
            hertz = noise.header_frequency_density(f0, density, current, current_gain)
            parts[f"{label}_{kind}"] = (noise.band_power(header_grid, hertz, spectrum.BAND),
                                        noise.band_power(header_grid, hertz, spectrum.BAND, weighted=True))
    total = sum(plain for plain, _ in parts.values())
    total_weighted = sum(weighted for _, weighted in parts.values())
    signal_weighted = signal * noise.a_weighting(spectrum.TONE) ** 2

    figures = {
        "f0_mhz": f0 / 1e6,
        "k_transistor_khz_per_ff": k_transistor * 1e-18,
        "k_fit_khz_per_ff": k_fit * 1e-18,
        "k_charge_khz_per_ff": k_charge * 1e-18,
        "k_error_pct": 100 * k_error,
        "c0_pf": c0 * 1e12,
        "alpha": alpha,
        "capsule_share": alpha * CAPSULE / (c0 + alpha * CAPSULE),
        "weak_share": weak_share,
        "drive_exponent": drive_exponent,
        "current_gain": current_gain,
        "vring_v": rest["rail"],
        "iring_ua": current * 1e6,
        "window_drift_pct": 100 * max(state["drift"] for state in states),
        "edge_spread": edge_spread(counter.rising(edges)),
        "edge_spread_ten": edge_spread(edges),
        "edge_order_errors": counter.order_errors(edges),
        "edge_order_errors_rising": counter.order_errors(counter.rising(edges)),
        "sqnr_db": sqnr,
        "sqnr_any_f0_db": worst_sqnr,
        "sqnr_worst_f0_mhz": worst_f0 / 1e6,
        "scan_below_target_pct": 100 * np.mean(scan < SCAN_TARGET_DB),
        "sqnr_pcm_db": sqnr_pcm,
        "sqnr_pcm_error_db": abs(sqnr_pcm - sqnr),
        "sqnr_pcm_scan_error_db": np.max(np.abs(scan_pcm - scan_ideal)),
        "sqnr_rising_db": sqnr_rising,
        "sqnr_any_f0_rising_db": worst_sqnr_rising,
        "sqnr_worst_f0_rising_mhz": worst_f0_rising / 1e6,
        "snr_db": 10 * np.log10(signal / total),
        "snr_a_dba": 10 * np.log10(signal_weighted / total_weighted),
    }
    for label, (plain, weighted) in parts.items():
        figures[f"snr_{label}_db"] = 10 * np.log10(signal / plain)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: snr_a_dba and the snr_* parts other than quantization are estimates from .noise, "
          "because ngspice has no periodic noise analysis")

    band = frequency <= 3 * spectrum.BAND[1]
    record = {
        "figures": figures,
        "capsule_pf": [value * 1e12 for value in STATE_CAPSULE],
        "frequency_mhz": [state["frequency"] / 1e6 for state in states],
        "rail_v": [state["rail"] for state in states],
        "current_ua": [state["current"] * 1e6 for state in states],
        "edges": edges.tolist(),
        "stage_delay_ns": (delays * 1e9).tolist(),
        "scan_f0_mhz": (placements / 1e6).tolist(),
        "scan_sqnr_db": scan.tolist(),
        "scan_rising_sqnr_db": scan_rising.tolist(),
        "coarse_f0_mhz": (coarse / 1e6).tolist(),
        "coarse_sqnr_pcm_db": scan_pcm.tolist(),
        "coarse_sqnr_db": scan_ideal.tolist(),
        "spectrum_hz": frequency[band].tolist(),
        "spectrum_counts2": power[band].tolist(),
    }
    (folder / "model.json").write_text(json.dumps(record))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")

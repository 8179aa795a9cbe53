import numpy as np
import pytest

from model import counter, noise, ring, run, spectrum
from model.measure import MeasureError

RATE = counter.FRAME_RATE
BAND = (20.0, 6.8e3)

# rising edges of five equal stages with the capsule, in the ring's order
CLUSTERED = np.array([0.0, 0.878, 0.465, 0.944, 0.484])

# a two-point noise table in the form that ngspice writes, flicker 3 and 4 on a device total of 5
NOISE_TABLE = """Title: noise of two devices
Date: Tue Dec 22 12:00:00  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xa.m1\tvoltage-density
\t3\tonoise_n.xa.m1_flicker\tvoltage-density
\t4\tonoise_n.xa.m1_idid\tvoltage-density
\t5\tonoise_r.xb.r1\tvoltage-density
Values:
 0\t1.000000000000000e+01
\t1.300000000000000e+01
\t5.000000000000000e+00
\t3.000000000000000e+00
\t4.000000000000000e+00
\t1.200000000000000e+01

 1\t1.000000000000000e+03
\t1.300000000000000e+00
\t5.000000000000000e-01
\t3.000000000000000e-01
\t4.000000000000000e-01
\t1.200000000000000e+00

"""


def noise_table(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_tone_of_known_amplitude_reads_back():
    frames = 2 ** 14
    tone = spectrum.coherent_tone(1e3, frames, RATE)
    time = np.arange(frames) / RATE
    amplitude = 0.37
    frequency, power = spectrum.power_spectrum(3 + amplitude * np.sin(2 * np.pi * tone * time + 0.3), RATE)
    signal, _ = spectrum.tone_and_noise(frequency, power, tone, BAND)
    assert 10 * np.log10(signal / (amplitude ** 2 / 2)) == pytest.approx(0, abs=0.1)


def test_tone_between_bins_reads_back():
    frames = 2 ** 14
    step = RATE / frames
    tone = (round(1e3 / step) + 0.5) * step
    time = np.arange(frames) / RATE
    frequency, power = spectrum.power_spectrum(0.2 * np.sin(2 * np.pi * tone * time), RATE)
    signal, _ = spectrum.tone_and_noise(frequency, power, tone, BAND)
    assert 10 * np.log10(signal / 0.02) == pytest.approx(0, abs=0.1)


def test_white_noise_of_known_power_reads_back():
    frames = 2 ** 16
    generator = np.random.default_rng(7)
    tone = spectrum.coherent_tone(1e3, frames, RATE)
    time = np.arange(frames) / RATE
    record = np.sin(2 * np.pi * tone * time) + generator.normal(0, 0.01, frames)
    frequency, power = spectrum.power_spectrum(record, RATE)
    _, band_noise = spectrum.tone_and_noise(frequency, power, tone, BAND)
    expected = 1e-4 * (BAND[1] - BAND[0]) / (RATE / 2)
    # about 320 bins, so the estimate holds to about 6%
    assert band_noise / expected == pytest.approx(1, abs=0.2)
    assert spectrum.sqnr_db(record, RATE, tone, BAND) == pytest.approx(10 * np.log10(0.5 / expected), abs=1)


def test_counts_follow_the_ring_frequency():
    time = counter.frame_times(2000)
    counts = counter.frame_counts(counter.ring_phase(time, 20.17e6, 0, 0, 1e3), counter.even_edges())
    assert counts.mean() == pytest.approx(5 * 20.17e6 / RATE, abs=0.01)
    assert set(np.unique(counts)) <= {36, 37}


def test_larger_capsule_slows_the_ring():
    time = counter.frame_times(1000)
    tone = RATE / 1000
    phase = counter.ring_phase(time, 20e6, 15e18, 9e-15, tone)
    counts = counter.frame_counts(phase, counter.even_edges())
    # the capsule is above rest in the first half of the tone's cycle
    assert counts[:500].mean() < counts[500:].mean()
    rest = 5 * 20e6 / RATE
    assert counts[:500].mean() - rest == pytest.approx(-5 * 15e18 * 9e-15 * 2 / np.pi / RATE, rel=0.05)


def test_even_edges_beat_clustered_edges():
    frames = 2 ** 14
    time = counter.frame_times(frames)
    tone = spectrum.coherent_tone(1e3, frames, RATE)
    placements = 20e6 + np.arange(0, 550e3, 5e3)

    def least(edges):
        return min(spectrum.sqnr_db(counter.frame_counts(counter.ring_phase(time, f0, 14e18, 9e-15, tone), edges),
                                    RATE, tone, BAND) for f0 in placements)

    assert least(counter.even_edges()) > least(CLUSTERED) + 6


def test_edges_out_of_ring_order_fail():
    even = counter.even_edges()
    counter.checked_edges(even)
    reversed_order = np.array([0.0, 0.4, 0.8, 0.2, 0.6])
    with pytest.raises(MeasureError):
        counter.checked_edges(reversed_order)
    with pytest.raises(MeasureError):
        counter.checked_edges(even[:4])
    with pytest.raises(MeasureError):
        counter.checked_edges(even + 0.05)


def test_order_errors_count_misplaced_phases():
    even = counter.even_edges()
    assert counter.order_errors(even) == 0
    assert counter.order_errors([0.0, 0.4, 0.8, 0.2, 0.6]) == 4
    # clk2 and clk3 exchanged, as with the membrane on ph3
    assert counter.order_errors(even[[0, 2, 1, 3, 4]]) == 2
    # the quantizer itself takes the levels in any order
    time = counter.frame_times(500)
    phase = counter.ring_phase(time, 20.17e6, 0, 0, 1e3)
    assert np.array_equal(counter.frame_counts(phase, even), counter.frame_counts(phase, even[[0, 2, 1, 3, 4]]))


def test_step_sensitivity_sign_and_size():
    assert ring.step_sensitivity(20.0e6 - 132e3, 20.0e6 + 132e3, 9e-15) == pytest.approx(14.667e18, rel=1e-3)
    assert ring.step_sensitivity(20.0e6 + 132e3, 20.0e6 - 132e3, 9e-15) < 0


def test_charge_balance_known_answer():
    capsule = np.array(run.FIT_CAPSULES)
    c0, alpha, current = 1.1e-12, 3.2, 49e-6
    rail = np.array([0.64, 0.66, 0.68])
    frequency = ring.charge_frequency(current, rail, c0, alpha, capsule)
    fitted = ring.charge_fit(capsule, [current] * 3, frequency, rail)
    assert fitted == pytest.approx((c0, alpha), rel=1e-6)
    share = alpha * 0.8e-12 / (c0 + alpha * 0.8e-12)
    k = ring.charge_sensitivity(20e6, c0, alpha, 0.8e-12, 0.6, 4.0)
    assert k == pytest.approx(20e6 * share / 0.8e-12 * 0.85, rel=1e-9)


def test_inverse_frequency_slope_known_answer():
    capsule = np.array(run.FIT_CAPSULES)
    frequency = 1 / (2e-8 + 3.5e4 * capsule)
    slope = ring.inverse_frequency_slope(capsule, frequency)
    assert slope == pytest.approx(3.5e4, rel=1e-9)
    f0 = frequency[1]
    # k from the fit equals -df/dCm at rest
    assert slope * f0 ** 2 == pytest.approx(3.5e4 * f0 ** 2, rel=1e-9)


def test_drive_exponent_both_ways():
    assert ring.log_ratio(2.0, 1.0, 2 ** 0.25, 1.0) == pytest.approx(4.0)
    assert ring.log_ratio(1.0, 2.0, 1.0, 2 ** 0.25) == pytest.approx(4.0)


def square_phases(delays, period=50e-9, cycles=6, points=60001):
    """Five ring phases with known stage delays, each an inversion of the one before."""
    time = np.linspace(0, cycles * period, points)
    half = period / 2
    assert np.isclose(sum(delays), half)
    phases = []
    shift = 0.0
    for stage, delay in enumerate(delays):
        shift += delay
        # stage k output inverts its input, so phase k is ph1's wave shifted and inverted k - 1 times
        wave = np.where(((time - shift) % period) < half, 1.0, 0.0)
        phases.append(wave if stage % 2 == 0 else 1 - wave)
    # ph1 is driven from ph5: the ring closes on itself
    return time, np.array(phases)


def test_stage_delays_known_answer():
    delays = np.array([6e-9, 5e-9, 4.5e-9, 4.5e-9, 5e-9])
    time, phases = square_phases(delays)
    measured = ring.stage_delays(time, phases, 0.5)
    assert measured == pytest.approx(delays, abs=0.01e-9)


def test_window_frequency_and_drift():
    time = np.linspace(0, 2e-6, 400001)
    clock = np.sin(2 * np.pi * 20e6 * time)
    frequency, drift, edges = ring.window_frequency(time, clock, 0.0, 0.5e-6, 1.5e-6)
    assert frequency == pytest.approx(20e6, rel=1e-6)
    assert drift < 1e-6
    with pytest.raises(MeasureError):
        ring.window_frequency(time, clock, 0.0, 0.5e-6, 0.6e-6)


def test_edges_frequency_reads_every_edge():
    time = np.linspace(0, 1e-6, 200001)
    # five phases a fifth of a cycle apart, duty cycles off a half, so a rising-only or halved count shows
    clocks = np.array([np.sin(2 * np.pi * 22e6 * time - 2 * np.pi * phase / 5) + 0.1 for phase in range(5)])
    assert ring.edges_frequency(time, clocks, 0.0, 0.2e-6, 0.5e-6) == pytest.approx(22e6, rel=1e-5)
    slower = np.array([np.sin(2 * np.pi * 11e6 * time) for _ in range(5)])
    assert ring.edges_frequency(time, slower, 0.0, 0.0, 1e-6) == pytest.approx(11e6, rel=1e-5)


def test_edges_frequency_needs_five_edges_of_each_kind():
    time = np.linspace(0, 1e-6, 200001)
    clocks = np.array([np.sin(2 * np.pi * 22e6 * time) for _ in range(5)])
    # a stuck clock among the five
    clocks[3] = 1.0
    with pytest.raises(MeasureError):
        ring.edges_frequency(time, clocks, 0.0, 0.2e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        ring.edges_frequency(time, clocks[0], 0.0, 0.2e-6, 0.5e-6)


def test_step_figures_of_known_windows():
    # rest 20 MHz, +step 19.8 and 19.82 MHz, -step 20.2 MHz, step 10 fF
    time = np.linspace(0, 4e-6, 800001)
    rates = (20e6, 19.8e6, 20.2e6, 19.82e6)
    phase = np.cumsum(np.select([time < 1e-6, time < 2e-6, time < 3e-6], rates[:3], rates[3])) * (time[1] - time[0])
    clocks = np.array([np.sin(2 * np.pi * (phase - shift / 5)) for shift in range(5)])
    windows = [(start + 0.1e-6, start + 0.9e-6) for start in (0, 1e-6, 2e-6, 3e-6)]
    f0, f_up, f_down, k, drift = ring.step_figures(time, clocks, 0.0, windows, 10e-15)
    f_mean = 2 / (1 / 19.8e6 + 1 / 19.82e6)
    assert f0 == pytest.approx(20e6, rel=1e-5)
    assert f_up == pytest.approx(f_mean, rel=1e-5)
    assert f_down == pytest.approx(20.2e6, rel=1e-5)
    assert k == pytest.approx((20.2e6 - f_mean) / 20e-15, rel=1e-3)
    assert drift == pytest.approx(0.02 / 19.8, rel=1e-2)
    with pytest.raises(MeasureError):
        ring.step_figures(time, clocks, 0.0, windows[:3], 10e-15)


def test_least_picks_the_lowest_in_both_orders():
    placements = np.array([1.0, 2.0, 3.0])
    assert spectrum.least(placements, [52.0, 51.0, 49.0]) == (3.0, 49.0)
    assert spectrum.least(placements, [49.0, 51.0, 52.0]) == (1.0, 49.0)
    with pytest.raises(MeasureError):
        spectrum.least(placements[:0], [])
    with pytest.raises(MeasureError):
        spectrum.least(placements, [52.0, np.nan, 49.0])
    with pytest.raises(MeasureError):
        spectrum.least(placements, [52.0, 49.0])


def test_ten_even_levels_count_both_edges():
    time = counter.frame_times(2000)
    phase = counter.ring_phase(time, 20.17e6, 0, 0, 1e3)
    ten = counter.frame_counts(phase, counter.even_edges(both=True))
    five = counter.frame_counts(phase, counter.even_edges())
    assert ten.mean() == pytest.approx(10 * 20.17e6 / RATE, abs=0.01)
    assert set(np.unique(ten)) <= {73, 74}
    assert np.abs(ten - 2 * five).max() <= 1
    assert np.array_equal(counter.frame_counts(phase, counter.rising(counter.even_edges(both=True))), five)


def test_level_totals_equal_the_edge_counts():
    time = counter.frame_times(3000)
    phase = counter.ring_phase(time, 23.3e6, 19e18, 9e-15, 1e3, start=-2.7123)
    uneven = np.array([0.0, 0.61, 0.2, 0.83, 0.41, 0.55, 0.12, 0.74, 0.33, 0.97])
    for edges in (counter.even_edges(), counter.even_edges(both=True), uneven, uneven[:5]):
        expected = counter.edge_counts(phase, edges).sum(axis=0)
        assert np.array_equal(counter.level_totals(phase, edges), expected)
        assert np.array_equal(counter.level_totals(np.vstack([phase, phase]), edges)[1], expected)


def test_ten_edges_in_the_ring_order():
    ten = counter.even_edges(both=True)
    assert ten == pytest.approx([0.0, 0.6, 0.2, 0.8, 0.4, 0.5, 0.1, 0.7, 0.3, 0.9])
    assert counter.order_errors(ten) == 0
    # clk3 rising and falling exchanged, as with an inverting restorer
    assert counter.order_errors(ten[[0, 1, 7, 3, 4, 5, 6, 2, 8, 9]]) == 2
    # falling edges a common 0.12 late pass the rising edges after them
    late = ten.copy()
    late[5:] = (late[5:] + 0.12) % 1
    assert counter.order_errors(late) > 0
    with pytest.raises(MeasureError):
        counter.quantizer_levels(2 * ten)


def test_scan_matches_single_placements():
    edges = np.array([0.0, 0.61, 0.2, 0.83, 0.41, 0.55, 0.12, 0.74, 0.33, 0.97])
    frames = 2 ** 14
    placements, scan = spectrum.sqnr_scan(21.3e6, 15e18, edges, span=70e3, step=1e3, frames=frames)
    assert placements.size == 70
    single = [spectrum.sqnr_at(value, 15e18, edges, frames) for value in placements[[0, 33, 69]]]
    assert scan[[0, 33, 69]] == pytest.approx(single, abs=1e-6)
    assert np.ptp(scan) > 3
    worst, value = spectrum.least(placements, scan)
    assert value == scan.min() and worst == placements[np.argmin(scan)]
    with pytest.raises(MeasureError):
        spectrum.sqnr_scan(21.3e6, 15e18, edges[:9], span=10e3, frames=frames)


def test_ten_levels_lift_the_least_sqnr():
    ten = counter.even_edges(both=True)
    frames = 2 ** 14
    least = {}
    for name, edges in (("ten", ten), ("five", counter.rising(ten))):
        placements, scan = spectrum.sqnr_scan(20e6, 13e18, edges, span=550e3, step=5e3, frames=frames)
        least[name] = scan.min()
    assert least["ten"] > least["five"] + 4


def test_quantization_parts_take_the_level_count():
    signal = (15e18 * spectrum.PEAK) ** 2 / 2
    for edges in (counter.even_edges(both=True), counter.even_edges()):
        plain, weighted, _, _ = run.quantization_parts(21.3e6, 15e18, edges)
        assert 10 * np.log10(signal / plain) == pytest.approx(spectrum.sqnr_at(21.3e6, 15e18, edges), abs=0.2)
        assert weighted > 0


def test_noise_table_splits_flicker_from_the_rest(tmp_path):
    names, table = noise.read_raw(noise_table(tmp_path, "noise.raw", NOISE_TABLE))
    frequency, total, parts = noise.split_densities(names, table, {"transistor": "xa.", "resistor": "xb."})
    assert frequency == pytest.approx([10, 1e3])
    flicker, thermal = parts["transistor"]
    assert flicker == pytest.approx([9, 0.09])
    assert thermal == pytest.approx([16, 0.16])
    assert parts["resistor"][0] == pytest.approx([0, 0])
    assert parts["resistor"][1] == pytest.approx([144, 1.44])
    assert total == pytest.approx(flicker + thermal + parts["resistor"][1])
    with pytest.raises(MeasureError):
        noise.split_densities(names, table, {"absent": "xc."})


@pytest.mark.parametrize("text", [
    NOISE_TABLE[:NOISE_TABLE.rindex("\t4.0000")],
    NOISE_TABLE.replace("\t3.000000000000000e-01", "\tnan_value"),
    "",
], ids=["truncated", "not_a_number", "empty"])
def test_garbled_noise_tables_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        noise.read_raw(noise_table(tmp_path, "noise.raw", text))
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "missing.raw")


def test_a_weighting_known_points():
    assert 20 * np.log10(noise.a_weighting(1e3)) == pytest.approx(0, abs=0.01)
    assert 20 * np.log10(noise.a_weighting(100.0)) == pytest.approx(-19.1, abs=0.1)
    assert 20 * np.log10(noise.a_weighting(10e3)) == pytest.approx(-2.5, abs=0.1)


def test_band_power_of_known_densities():
    frequency = np.geomspace(1, 1e8, 81)
    assert noise.band_power(frequency, np.ones(81), BAND) == pytest.approx(BAND[1] - BAND[0], rel=1e-3)
    flicker = 1 / frequency
    assert noise.band_power(frequency, flicker, BAND) == pytest.approx(np.log(BAND[1] / BAND[0]), rel=1e-3)
    with pytest.raises(MeasureError):
        noise.band_power(frequency[20:], np.ones(61), BAND)
    with pytest.raises(MeasureError):
        noise.band_power(frequency, np.zeros(81), BAND)


def test_current_noise_becomes_frequency_noise():
    # 1% of the current moves f0 by current_gain percent
    assert noise.header_frequency_density(20e6, (0.01 * 50e-6) ** 2, 50e-6, 0.7) == pytest.approx((0.007 * 20e6) ** 2)
    assert noise.ring_frequency_density(20e6, (0.01 * 100e-6) ** 2, 50e-6) == pytest.approx((0.01 * 20e6) ** 2)


def test_empty_ring_run_fails(tmp_path):
    (tmp_path / "model_windows.txt").write_text("3.2e-06 4.8e-06 6.4e-06 8e-06 9.6e-06 1.12e-05 6e-07\n")
    (tmp_path / "model_ring.dat").write_text("")
    with pytest.raises(MeasureError):
        run.measure_ring(tmp_path, 1.2)
    (tmp_path / "model_windows.txt").write_text("3.2e-06 4.8e-06\n")
    with pytest.raises(MeasureError):
        run.measure_ring(tmp_path, 1.2)

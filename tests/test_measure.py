import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import counter
from model.measure import (
    MeasureError, count_error, decode, edge_lines, edge_phases, edge_positions, edge_spread, falling_edges,
    read_values, read_waves, read_window, read_windows, restored_edges, rising_edges, settle_time, window_edges,
)

ROOT = Path(__file__).resolve().parents[1]


def sine(frequency=10e6, phase=0.0, points=20001, stop=1e-6):
    time = np.linspace(0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_rising_edges_of_a_known_tone():
    time, value = sine()
    edges = rising_edges(time, value, 0.0)
    # upward zero crossings of sin fall on whole periods, the first at t = 0 is not a crossing
    assert np.allclose(edges, np.arange(1, 10) * 100e-9, atol=1e-13)


def test_swapped_sign_gives_the_other_edges():
    time, value = sine()
    falling = rising_edges(time, -value, 0.0)
    assert np.allclose(falling, (np.arange(10) + 0.5) * 100e-9, atol=1e-13)
    assert not np.allclose(falling[:5], rising_edges(time, value, 0.0)[:5], atol=1e-9)


def test_garbled_waveforms_fail():
    time, value = sine()
    with pytest.raises(MeasureError):
        rising_edges(time[::-1], value, 0.0)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        rising_edges(time, broken, 0.0)
    with pytest.raises(MeasureError):
        rising_edges(time, value[:-1], 0.0)
    with pytest.raises(MeasureError):
        rising_edges([], [], 0.0)


def test_falling_edges_of_a_known_tone():
    time, value = sine()
    falling = falling_edges(time, value, 0.0)
    assert np.allclose(falling, (np.arange(10) + 0.5) * 100e-9, atol=1e-13)
    assert np.allclose(falling_edges(time, -value, 0.0), np.arange(1, 10) * 100e-9, atol=1e-13)
    # a threshold above the middle comes early on a falling edge
    early = falling_edges(time, value, 0.5)
    assert np.allclose(early, (np.arange(10) + 5 / 12) * 100e-9, atol=1e-12)
    with pytest.raises(MeasureError):
        falling_edges(time, value[:-1], 0.0)


def edges_from_periods(periods, start=0.0):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_settle_time_of_a_known_approach():
    # the period falls from 20% long to its final value with a 1 us time constant
    final, tau = 70e-9, 1e-6
    edges, periods = [0.0], []
    while edges[-1] < 20e-6:
        period = final * (1 + 0.2 * np.exp(-edges[-1] / tau))
        periods.append(period)
        edges.append(edges[-1] + period)
    settle, reference = settle_time(np.array(edges), 0.0, 4e-6)
    expected = tau * np.log(0.2 / 0.01)
    assert reference == pytest.approx(final, rel=1e-4)
    assert settle == pytest.approx(expected, abs=2 * final)


def test_settle_time_takes_the_last_excursion_in_either_order():
    periods = np.full(400, 70e-9)
    early, late = periods.copy(), periods.copy()
    early[20], early[60] = 75e-9, 72e-9
    late[20], late[60] = 72e-9, 75e-9
    for case in (early, late):
        settle, _ = settle_time(edges_from_periods(case), 0.0, 4e-6)
        assert settle == pytest.approx(edges_from_periods(case)[61], rel=1e-9)


def test_settle_time_fails_when_never_settled():
    periods = np.full(400, 70e-9)
    periods[-3] = 80e-9
    with pytest.raises(MeasureError):
        settle_time(edges_from_periods(periods), 0.0, 4e-6)
    with pytest.raises(MeasureError):
        settle_time([0.0, 1e-9], 0.0, 4e-6)


def test_decode_puts_the_first_row_on_the_top_bit():
    bits = np.array([[1.2, 0], [0, 0], [0, 0], [0, 1.2]])
    assert list(decode(bits, 1.2)) == [8, 1]
    with pytest.raises(MeasureError):
        decode(np.zeros((0, 3)), 1.2)


def frames(ring_period, frame_period=363.636e-9, count=40, bias=0.0):
    ring = np.arange(0, count * frame_period, ring_period)
    frame = np.arange(count) * frame_period + 1e-12
    totals = [np.count_nonzero((ring >= frame[k - 3]) & (ring < frame[k - 2])) * 5 for k in range(3, count)]
    samples = frame[3:] + frame_period / 2
    return ring, frame, samples, np.array(totals, dtype=float) + bias


def test_count_error_of_an_exact_count():
    ring, frame, samples, counts = frames(68.5e-9)
    error, mean, ring_period, frame_period = count_error(ring, frame, samples, counts)
    assert ring_period == pytest.approx(68.5e-9)
    assert mean == pytest.approx(5 * frame_period / ring_period, abs=0.35)
    assert error < 0.35


def test_count_error_sees_a_counting_fault_of_either_sign():
    for bias in (2.0, -2.0):
        ring, frame, samples, counts = frames(68.5e-9, bias=bias)
        error, *_ = count_error(ring, frame, samples, counts)
        assert error > 1.6


def test_count_error_needs_sixteen_frames():
    ring, frame, samples, counts = frames(68.5e-9)
    with pytest.raises(MeasureError):
        count_error(ring, frame, samples[:10], counts[:10])


def ring_edges(phases, period=50e-9, cycles=12):
    starts = np.arange(cycles) * period
    return [starts + phase * period for phase in phases]


def test_edge_phases_of_known_edges():
    clustered = [0.0, 0.465, 0.878, 0.484, 0.944]
    edges = ring_edges(clustered)
    assert np.allclose(edge_phases(edges[0], edges[1:]), clustered, atol=1e-9)


def test_edge_spread_of_known_sets():
    assert edge_spread([0.0, 0.6, 0.2, 0.8, 0.4]) == pytest.approx(0.0, abs=1e-12)
    # one edge 0.05 late: the fit moves by 0.01, so that edge sits 0.04 off
    assert edge_spread([0.0, 0.6, 0.25, 0.8, 0.4]) == pytest.approx(0.04, abs=1e-12)
    # the clustered edges of five equal stages are far from even
    assert edge_spread([0.0, 0.465, 0.484, 0.878, 0.944]) > 0.1


def test_edge_spread_takes_the_worst_edge_in_either_order():
    early = edge_spread([0.0, 0.63, 0.2, 0.8, 0.41])
    late = edge_spread([0.0, 0.6, 0.23, 0.81, 0.4])
    assert early == pytest.approx(late, abs=1e-12)
    assert early == pytest.approx(0.022, abs=1e-12)


def test_edge_phases_see_a_swapped_phase():
    even = [0.0, 0.6, 0.2, 0.8, 0.4]
    edges = ring_edges(even)
    swapped = edge_phases(edges[0], [edges[2], edges[1], edges[3], edges[4]])
    assert np.allclose(swapped, [0.0, 0.2, 0.6, 0.8, 0.4], atol=1e-9)


def test_garbled_edges_fail():
    edges = ring_edges([0.0, 0.6, 0.2, 0.8, 0.4])
    with pytest.raises(MeasureError):
        edge_phases(edges[0][:1], edges[1:])
    with pytest.raises(MeasureError):
        edge_phases(edges[0][::-1], edges[1:])
    with pytest.raises(MeasureError):
        edge_phases(edges[0], [edges[1][::2], *edges[2:]])
    doubled = np.sort(np.concatenate([edges[1], edges[1] + 1e-9]))
    with pytest.raises(MeasureError):
        edge_phases(edges[0], [doubled, *edges[2:]])
    broken = edges[1].copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        edge_phases(edges[0], [broken, *edges[2:]])
    with pytest.raises(MeasureError):
        edge_spread([0.0, 0.6, np.nan, 0.8, 0.4])
    with pytest.raises(MeasureError):
        edge_spread([0.0, 1.2, 0.2, 0.8, 0.4])
    with pytest.raises(MeasureError):
        edge_spread([])


def clock_waves(rises, falls, period=50e-9, cycles=12, ramp=0.2e-9, step=0.01e-9, start=0.0):
    """Clocks on one time grid, with linear ramps centred on each rising and falling position.

    A position may be one number or one number a cycle, for cycles + 2 cycles starting one before the first.
    """
    time = start + np.arange(round(cycles * period / step) + 1) * step
    waves = []
    for rise, fall in zip(rises, falls):
        rise = np.broadcast_to(rise, cycles + 2)
        fall = np.broadcast_to(fall, cycles + 2)
        corners, levels = [], []
        for cycle in range(-1, cycles + 1):
            for position, before in ((rise[cycle + 1], 0.0), (fall[cycle + 1], 1.0)):
                centre = start + (cycle + position) * period
                corners += [centre - ramp / 2, centre + ramp / 2]
                levels += [before, 1 - before]
        order = np.argsort(corners)
        waves.append(np.interp(time, np.array(corners)[order], np.array(levels)[order]))
    return time, np.array(waves)


TEN = counter.even_edges(both=True)


def test_restored_edges_of_known_positions():
    falls = TEN[5:].copy()
    falls[2] = 0.73
    time, clocks = clock_waves(TEN[:5], falls)
    edges = restored_edges(time, clocks, 0.5)
    assert edges == pytest.approx(np.concatenate([TEN[:5], falls]), abs=1e-6)
    assert edge_spread(edges[:5]) == pytest.approx(0, abs=1e-6)
    # the fit moves by 0.003, so the late edge sits 0.027 off
    assert edge_spread(edges) == pytest.approx(0.027, abs=1e-6)


def test_restored_edge_on_the_cycle_boundary():
    falls = [np.full(14, position) for position in TEN[5:]]
    falls[4] = np.where(np.arange(14) % 2, 0.9991, 1.0003)
    time, clocks = clock_waves(TEN[:5], falls)
    edges = restored_edges(time, clocks, 0.5)
    assert edges[9] == pytest.approx(0.9997, abs=1e-4)
    assert counter.order_errors(edges) == 0


def test_restored_edges_see_a_swapped_rising_and_falling_edge():
    rises, falls = TEN[:5].copy(), TEN[5:].copy()
    rises[1], falls[1] = falls[1], rises[1]
    time, clocks = clock_waves(rises, falls)
    edges = restored_edges(time, clocks, 0.5)
    assert edges[[1, 6]] == pytest.approx([0.1, 0.6], abs=1e-6)
    assert counter.order_errors(edges) == 2
    assert counter.order_errors(restored_edges(*clock_waves(TEN[:5], TEN[5:]), 0.5)) == 0


def test_edge_spread_of_ten_in_either_order():
    assert edge_spread(TEN) == pytest.approx(0, abs=1e-12)
    late, early = TEN.copy(), TEN.copy()
    late[7] += 0.05
    early[6] -= 0.05
    assert edge_spread(late) == pytest.approx(0.045, abs=1e-12)
    assert edge_spread(early) == pytest.approx(0.045, abs=1e-12)
    # a common offset of the falling edges is half seen after the fit
    shifted = TEN.copy()
    shifted[5:] += 0.04
    assert edge_spread(shifted) == pytest.approx(0.02, abs=1e-12)


def test_garbled_falling_edges_fail():
    time, clocks = clock_waves(TEN[:5], TEN[5:])
    stuck = clocks.copy()
    stuck[2] = 1.0
    with pytest.raises(MeasureError):
        restored_edges(time, stuck, 0.5)

    # a glitch low and back inside one cycle gives two falling edges of clk4
    glitch = clocks.copy()
    inside = (time > 5.9 * 50e-9) & (time < 5.95 * 50e-9)
    assert np.all(glitch[3][inside] == 1.0)
    glitch[3][inside] = 0.0
    with pytest.raises(MeasureError):
        restored_edges(time, glitch, 0.5)

    # a falling edge that drifts through the cycle is no edge position
    falls = [np.full(14, position) for position in TEN[5:]]
    falls[0] = np.linspace(0.1, 0.95, 14)
    with pytest.raises(MeasureError):
        restored_edges(*clock_waves(TEN[:5], falls), 0.5)

    reference = rising_edges(time, clocks[0], 0.5)
    with pytest.raises(MeasureError):
        edge_positions(reference, [[]])
    with pytest.raises(MeasureError):
        edge_positions(reference[:1], [falling_edges(time, clocks[0], 0.5)])


def test_window_edges_keep_to_their_window():
    rises = TEN[:5].copy()
    rises[2] += 0.05
    time, clocks = clock_waves(rises, TEN[5:])
    # a glitch on clk4 before the window would spoil every edge position
    glitch = (time > 1.9 * 50e-9) & (time < 1.95 * 50e-9)
    clocks[3][glitch] = 1.0 - clocks[3][glitch]
    with pytest.raises(MeasureError):
        restored_edges(time, clocks, 0.5)
    edges, spread, spread_ten = window_edges(time, clocks, 0.5, 2.5 * 50e-9, 11.5 * 50e-9)
    assert edges == pytest.approx(np.concatenate([rises, TEN[5:]]), abs=1e-6)
    assert spread == pytest.approx(0.04, abs=1e-6)
    assert spread_ten == pytest.approx(0.045, abs=1e-6)


def test_window_edges_tell_rising_from_falling():
    falls = TEN[5:].copy()
    falls[2] = 0.73
    time, clocks = clock_waves(TEN[:5], falls)
    _, spread, spread_ten = window_edges(time, clocks, 0.5, 0.0, time[-1])
    assert spread == pytest.approx(0, abs=1e-6)
    assert spread_ten == pytest.approx(0.027, abs=1e-6)


def test_garbled_window_edges_fail():
    time, clocks = clock_waves(TEN[:5], TEN[5:])
    with pytest.raises(MeasureError):
        window_edges(time, clocks[:, :-1], 0.5, 0.0, time[-1])
    with pytest.raises(MeasureError):
        window_edges(time, clocks[0], 0.5, 0.0, time[-1])
    with pytest.raises(MeasureError):
        window_edges(time, clocks, 0.5, 0.0, 1.2 * 50e-9)
    stuck = clocks.copy()
    stuck[4] = 0.0
    with pytest.raises(MeasureError):
        window_edges(time, stuck, 0.5, 0.0, time[-1])


def test_edge_lines_name_rising_then_falling():
    lines = edge_lines([0.0, 0.6, 0.2, 0.8, 0.4, 0.5, 0.1, 0.7, 0.3, 0.9])
    assert lines[1] == "edge2_cycle = 0.60000"
    assert lines[5] == "fall1_cycle = 0.50000"
    assert lines[9] == "fall5_cycle = 0.90000"
    assert len(lines) == 10
    with pytest.raises(MeasureError):
        edge_lines([0.0, 0.6, 0.2])
    with pytest.raises(MeasureError):
        edge_lines([])


CASES = Path(__file__).resolve().parent / "cases"


def test_read_waves_of_a_known_table():
    time, waves = read_waves(CASES / "waves_two_columns.dat", 2)
    assert np.allclose(time, [0.0, 1e-9, 2e-9])
    assert np.allclose(waves[0], [0.0, 0.6, 1.2])
    assert np.allclose(waves[1], [1.2, 0.6, 0.0])


def test_garbled_tables_fail():
    with pytest.raises(MeasureError):
        read_waves(CASES / "waves_two_columns.dat", 3)
    with pytest.raises(MeasureError):
        read_waves(CASES / "waves_truncated.dat", 2)
    with pytest.raises(MeasureError):
        read_waves(CASES / "waves_not_a_number.dat", 2)
    with pytest.raises(MeasureError):
        read_waves(CASES / "waves_empty.dat", 2)
    with pytest.raises(MeasureError):
        read_waves(CASES / "no_such_file.dat", 2)


def test_read_window(tmp_path):
    window = tmp_path / "window.txt"
    window.write_text("3.2E-06 4.2E-06\n")
    assert read_window(window) == pytest.approx((3.2e-6, 4.2e-6))
    for garbled in ("3.2E-06", "4.2E-06 3.2E-06", "3.2E-06 x", ""):
        window.write_text(garbled)
        with pytest.raises(MeasureError):
            read_window(window)
    with pytest.raises(MeasureError):
        read_window(tmp_path / "missing.txt")


def test_read_values_and_windows(tmp_path):
    path = tmp_path / "windows.txt"
    path.write_text("3.2E-06 4.2E-06 5.2E-06 6.2E-06\n")
    assert read_values(path, 4) == pytest.approx([3.2e-6, 4.2e-6, 5.2e-6, 6.2e-6])
    assert np.array(read_windows(path, 2)) == pytest.approx(np.array([[3.2e-6, 4.2e-6], [5.2e-6, 6.2e-6]]))
    for garbled in ("3.2E-06 4.2E-06 5.2E-06", "3.2E-06 4.2E-06 4.0E-06 6.2E-06", "3.2E-06 x 5.2E-06 6.2E-06",
                    "3.2E-06 nan 5.2E-06 6.2E-06", ""):
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            read_windows(path, 2)
    with pytest.raises(MeasureError):
        read_values(tmp_path / "missing.txt", 1)


# sense run: rest at 20 MHz, +9 fF at 19.82 MHz, -9 fF at 20.18 MHz, so k is 20 kHz/fF
SENSE_WINDOWS = ((3.2e-6, 3.7e-6), (4.2e-6, 4.7e-6), (5.2e-6, 5.7e-6), (6.2e-6, 6.7e-6))
SENSE_FREQUENCIES = (20e6, 19.82e6, 20.18e6, 19.82e6)

# least SQNR of the scan at 20 MHz and 20 kHz/fF with clk4 falling 0.03 late; its rising edges alone give 53.54 dB
SENSE_LEAST_DB = 59.43


def sense_run(folder, falls=TEN[5:], stuck=None):
    pieces = []
    for (start, stop), frequency in zip(SENSE_WINDOWS, SENSE_FREQUENCIES):
        period = 1 / frequency
        cycles = int((stop - start) / period) + 1
        time, clocks = clock_waves(TEN[:5], falls, period, cycles, ramp=2e-9, step=0.25e-9, start=start + 1e-9)
        keep = time < stop + 5e-9
        pieces.append(np.vstack([time[keep], clocks[:, keep]]).T)
    table = np.concatenate(pieces)
    if stuck is not None:
        table[:, stuck + 1] = 1.2
    table[:, 1:] *= 1.2
    np.savetxt(folder / "sense.dat", table, header="time clk1 clk2 clk3 clk4 clk5", comments="")
    (folder / "sense_windows.txt").write_text(" ".join(f"{value:.6E}" for window in SENSE_WINDOWS for value in window))
    (folder / "sense_step.txt").write_text("9E-15\n")


def sense_post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "sense_post.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_sense_post_of_a_known_run(tmp_path):
    falls = TEN[5:].copy()
    falls[3] = 0.33
    sense_run(tmp_path, falls)
    code, figures = sense_post(tmp_path)
    assert code == 0
    assert [figures[f"edge{number}_cycle"] for number in range(1, 6)] == pytest.approx(TEN[:5], abs=1e-4)
    assert [figures[f"fall{number}_cycle"] for number in range(1, 6)] == pytest.approx(falls, abs=1e-4)
    assert figures["edge_spread"] == pytest.approx(0, abs=1e-4)
    assert figures["edge_spread_ten"] == pytest.approx(0.027, abs=1e-4)
    assert figures["f0_mhz"] == pytest.approx(20, rel=1e-6)
    assert figures["f_up_mhz"] == pytest.approx(19.82, rel=1e-6)
    assert figures["f_down_mhz"] == pytest.approx(20.18, rel=1e-6)
    assert figures["k_khz_per_ff"] == pytest.approx(20, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["edge_order_errors"] == 0
    assert figures["sqnr_any_f0_db"] == pytest.approx(SENSE_LEAST_DB, abs=0.05)


def test_sense_post_counts_edges_out_of_order(tmp_path):
    # clk1 and clk2 falling swapped, so both sit in each other's place
    falls = TEN[5:].copy()
    falls[[0, 1]] = falls[[1, 0]]
    sense_run(tmp_path, falls)
    code, figures = sense_post(tmp_path)
    assert code == 0
    assert figures["edge_order_errors"] == 2


def test_sense_post_fails_on_a_broken_run(tmp_path):
    sense_run(tmp_path, stuck=2)
    code, _ = sense_post(tmp_path)
    assert code != 0
    sense_run(tmp_path)
    (tmp_path / "sense_step.txt").unlink()
    code, _ = sense_post(tmp_path)
    assert code != 0


REST_WINDOW = (2.5e-6, 3.1e-6)


def rest_run(folder, rises=TEN[:5], stuck=None):
    period = 1 / 20e6
    time, clocks = clock_waves(rises, TEN[5:], period, 70, ramp=2e-9, step=0.25e-9)
    table = np.vstack([time, 1.2 * clocks]).T
    if stuck is not None:
        table[:, stuck + 1] = 1.2
    np.savetxt(folder / "rest.dat", table, header="time clk1 clk2 clk3 clk4 clk5", comments="")
    (folder / "rest_window.txt").write_text(" ".join(f"{value:.6E}" for value in REST_WINDOW))


def rest_post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "rest_post.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, dict(line.split(" = ") for line in result.stdout.splitlines())


def test_rest_post_of_a_known_run(tmp_path):
    rises = TEN[:5].copy()
    rises[4] -= 0.05
    rest_run(tmp_path, rises)
    code, figures = rest_post(tmp_path)
    assert code == 0
    assert float(figures["f0_mhz"]) == pytest.approx(20, rel=1e-6)
    assert [float(figures[f"edge{number}_cycle"]) for number in range(1, 6)] == pytest.approx(rises, abs=1e-4)
    assert float(figures["edge_spread"]) == pytest.approx(0.04, abs=1e-4)
    assert float(figures["edge_spread_ten"]) == pytest.approx(0.045, abs=1e-4)


def test_rest_post_fails_on_a_broken_run(tmp_path):
    rest_run(tmp_path, stuck=3)
    code, _ = rest_post(tmp_path)
    assert code != 0
    rest_run(tmp_path)
    (tmp_path / "rest_window.txt").write_text("3.1e-6 2.5e-6")
    code, _ = rest_post(tmp_path)
    assert code != 0

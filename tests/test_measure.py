from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    MeasureError, count_error, decode, edge_phases, edge_spread, read_waves, read_window, rising_edges, settle_time,
)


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

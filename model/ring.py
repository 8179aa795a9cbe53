"""Ring figures from a transient: frequency, rail, stage delays, and the charge balance."""

import numpy as np

from model.measure import MeasureError, rising_edges


def crossings(time, value, threshold):
    """Times of every crossing of threshold, either way, linearly interpolated, with +1 for rising and -1 for falling."""
    above = np.asarray(value) >= threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + share * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def window_frequency(time, clock, threshold, start, stop):
    """Frequency from the rising edges inside a window, whole cycles only, and its first-half to second-half drift."""
    inside = (time >= start) & (time <= stop)
    edges = rising_edges(time[inside], clock[inside], threshold)
    if edges.size < 5:
        raise MeasureError(f"{edges.size} rising edges between {start:.3g} s and {stop:.3g} s, five or more needed")
    periods = np.diff(edges)
    half = periods.size // 2
    drift = abs(periods[half:].mean() / periods[:half].mean() - 1)
    return (edges.size - 1) / (edges[-1] - edges[0]), drift, edges


def edges_frequency(time, clocks, threshold, start, stop):
    """Frequency inside a window from both edges of every clock, whole cycles of each edge sequence, averaged.

    Every crossing carries its own interpolation error of a few picoseconds, which the ten edge sequences average in
    a window of a few cycles.
    """
    time = np.asarray(time, dtype=float)
    clocks = np.asarray(clocks, dtype=float)
    if clocks.ndim != 2 or time.ndim != 1 or clocks.shape[1] != time.size:
        raise MeasureError("clocks must be one row a clock, sampled at the given times")
    inside = (time >= start) & (time <= stop)
    frequencies = []
    for clock in clocks:
        for sign in (1, -1):
            edges = rising_edges(time[inside], sign * clock[inside], sign * threshold)
            if edges.size < 5:
                raise MeasureError(f"{edges.size} edges of one kind between {start:.3g} s and {stop:.3g} s, "
                                   "five or more needed")
            frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    return float(np.mean(frequencies))


def step_figures(time, clocks, threshold, windows, step):
    """f0, f at +step, f at -step, signed k and the drift of the two +step windows, from windows at rest, +step,
    -step and +step again; the two +step windows are averaged by period."""
    if len(windows) != 4:
        raise MeasureError("four windows are needed: rest, +step, -step, +step")
    f0, up_first, down, up_second = [edges_frequency(time, clocks, threshold, *window) for window in windows]
    f_up = 2 / (1 / up_first + 1 / up_second)
    return f0, f_up, down, step_sensitivity(f_up, down, step), abs(up_second / up_first - 1)


def window_mean(time, value, start, stop):
    """Time average of a waveform between start and stop, on the simulator's own time points."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def stage_delays(time, phases, threshold):
    """Mean delay of each stage from its input's crossing to its output's following opposite crossing.

    phases holds the five ring phases, ph1 to ph5, and stage k drives ph k from ph k-1 (stage 1 from ph5).
    """
    delays = []
    for stage in range(5):
        before, direction_in = crossings(time, phases[stage - 1], threshold)
        after, direction_out = crossings(time, phases[stage], threshold)
        found = []
        for moment, direction in zip(after, direction_out):
            earlier = np.flatnonzero((before < moment) & (direction_in == -direction))
            if earlier.size:
                found.append(moment - before[earlier[-1]])
        if len(found) < 4:
            raise MeasureError(f"stage {stage + 1} switched fewer than four times")
        delays.append(np.mean(found))
    return np.array(delays)


def charge_fit(capsule, current, frequency, rail):
    """C0 and alpha from the charge per cycle, I / (f V) = C0 + alpha Cm, by least squares."""
    capsule = np.asarray(capsule, dtype=float)
    charge = np.asarray(current, dtype=float) / (np.asarray(frequency, dtype=float) * np.asarray(rail, dtype=float))
    alpha, c0 = np.polyfit(capsule, charge, 1)
    return c0, alpha


def charge_frequency(current, rail, c0, alpha, capsule):
    """Charge balance: f = I / (V (C0 + alpha Cm))."""
    return current / (rail * (c0 + alpha * capsule))


def charge_sensitivity(frequency, c0, alpha, capsule, weak_share, drive_exponent):
    """k = f alpha / (C0 + alpha Cm) (1 - w / m), positive when a larger capsule slows the ring."""
    return frequency * alpha / (c0 + alpha * capsule) * (1 - weak_share / drive_exponent)


def inverse_frequency_slope(capsule, frequency):
    """Slope of 1/f against Cm by least squares, so that k = slope f0^2."""
    slope, _ = np.polyfit(np.asarray(capsule, dtype=float), 1 / np.asarray(frequency, dtype=float), 1)
    return slope


def step_sensitivity(f_up, f_down, step):
    """Sensitivity from static steps: (f at -step less f at +step) / (2 step), signed."""
    return (f_down - f_up) / (2 * step)


def log_ratio(high, low, base_high, base_low):
    """d ln(high) / d ln(base) from two points."""
    return np.log(high / low) / np.log(base_high / base_low)

"""The frame counter as a first-order noise-shaping quantizer of the ring phase."""

import numpy as np

from model.measure import MeasureError

PHASES = 5
FRAME_RATE = 2.75e6

# rising edges in the order that the ring gives them, by phase number
RING_ORDER = (1, 3, 5, 2, 4)


def quantizer_levels(edges):
    """Positions of the five rising edges in a cycle, clk1 first and at 0."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (PHASES,) or not np.all(np.isfinite(edges)):
        raise MeasureError("five edge positions are needed")
    if np.any((edges < 0) | (edges >= 1)) or edges[0] != 0:
        raise MeasureError("edge positions must lie in one cycle, with clk1 at 0")
    return edges


def order_errors(edges):
    """Restored phases whose rising edge is not in its place in the ring's order."""
    edges = quantizer_levels(edges)
    ranked = [int(phase) + 1 for phase in np.argsort(edges, kind="stable")]
    return sum(found != expected for found, expected in zip(ranked, RING_ORDER))


def checked_edges(edges):
    """Edge positions that must also follow the ring's order."""
    edges = quantizer_levels(edges)
    if order_errors(edges):
        raise MeasureError("the rising edges are not in the ring's order clk1, clk3, clk5, clk2, clk4")
    return edges


def even_edges():
    """Evenly spaced edges in the ring's order."""
    edges = np.zeros(PHASES)
    for slot, phase in enumerate(RING_ORDER):
        edges[phase - 1] = slot / PHASES
    return edges


def ring_phase(time, f0, k, amplitude, tone, start=0.0):
    """Ring phase in cycles for f = f0 - k C(t), with the capsule C(t) = amplitude sin(2 pi tone t).

    k is in Hz/F and amplitude in F, so a larger capsule slows the ring.
    """
    time = np.asarray(time, dtype=float)
    swing = k * amplitude / (2 * np.pi * tone) if tone > 0 else 0.0
    return start + f0 * time - swing * (1 - np.cos(2 * np.pi * tone * time))


def edge_counts(phase, edges):
    """Rising edges of each ring phase since phase zero, one row a phase."""
    phase = np.asarray(phase, dtype=float)
    edges = quantizer_levels(edges)
    return np.maximum(np.floor(phase[None, :] - edges[:, None]) + 1, 0).astype(np.int64)


def frame_counts(phase, edges):
    """Frame counts: rising edges of all phases between successive frame clock edges."""
    return np.diff(edge_counts(phase, edges).sum(axis=0))


def frame_times(frames, frame_rate=FRAME_RATE):
    """Frame clock edges from time zero, one more than there are frames."""
    return np.arange(frames + 1) / frame_rate

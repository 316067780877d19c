"""Threshold crossings and frequency."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import increasing, number, waveform


def crossings(t, v, level, rising=True):
    t, v = waveform(t, v)
    level = number("level", level)
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None, min_cycles=3):
    t, v = waveform(t, v)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not start < stop:
        raise MeasurementError(f"empty window: start {start} is not before stop {stop}")
    if min_cycles < 1:
        raise MeasurementError(f"min_cycles must be at least 1, got {min_cycles}")

    edges = crossings(t, v, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = len(edges) - 1
    if periods < min_cycles:
        raise MeasurementError(
            f"{max(periods, 0)} periods between {start} and {stop}, need {min_cycles}")
    return float(periods / (edges[-1] - edges[0]))


def counts_between(clock_edges, marker_edges):
    """Clock edges inside each interval between consecutive marker edges (start inclusive)."""
    clock_edges = increasing("clock edges", clock_edges)
    marker_edges = increasing("marker edges", marker_edges)
    if len(marker_edges) < 2:
        raise MeasurementError(f"{len(marker_edges)} marker edges, need 2 for one interval")
    positions = np.searchsorted(clock_edges, marker_edges, side="left")
    return np.diff(positions)

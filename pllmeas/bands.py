"""Frequency overlap of adjacent oscillator bands."""

import numpy as np

from pllmeas import MeasurementError


def overlap_pct(ranges):
    try:
        table = np.asarray(ranges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"ranges: not a list of (fmin, fmax) pairs ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasurementError(f"ranges: not a list of (fmin, fmax) pairs, shape {table.shape}")
    if len(table) < 2:
        raise MeasurementError(f"{len(table)} bands, need at least 2 for an overlap")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("ranges: contains a NaN or infinite value")
    low, high = table[:, 0], table[:, 1]
    if np.any(low >= high):
        band = int(np.argmax(low >= high))
        raise MeasurementError(f"band {band}: fmin {low[band]} is not below fmax {high[band]}")

    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100 * shared / narrower))


def supply_sensitivity(rail, frequency):
    """S = d ln f / d ln vreg, from a least-squares line through the log-log points."""
    try:
        rail = np.asarray(rail, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"rail and frequency must be numbers ({error})") from None
    if rail.ndim != 1 or rail.shape != frequency.shape or len(rail) < 2:
        raise MeasurementError(f"need two or more (rail, frequency) points, got shapes {rail.shape} and {frequency.shape}")
    if not (np.all(np.isfinite(rail)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("rail or frequency holds a NaN or infinite value")
    if np.any(rail <= 0) or np.any(frequency <= 0):
        raise MeasurementError("rail and frequency must be positive")
    if np.ptp(rail) <= 1e-6 * np.max(rail):
        raise MeasurementError("the rail points do not spread, so no slope can be taken")
    slope, _ = np.polyfit(np.log(rail), np.log(frequency), 1)
    return float(slope)

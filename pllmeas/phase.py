"""Reference-to-feedback phase error and settling."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import increasing, positive, waveform


def phase_error(ref_edges, fb_edges):
    ref_edges = increasing("ref_edges", ref_edges)
    fb_edges = increasing("fb_edges", fb_edges)
    if len(ref_edges) < 2:
        raise MeasurementError(f"{len(ref_edges)} reference edges, need 2 for the period")
    if len(fb_edges) == 0:
        raise MeasurementError("no feedback edges")
    period = np.median(np.diff(ref_edges))

    # nearest feedback edge to every reference edge
    after = np.minimum(np.searchsorted(fb_edges, ref_edges), len(fb_edges) - 1)
    before = np.maximum(after - 1, 0)
    use_after = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    nearest = fb_edges[np.where(use_after, after, before)]

    err = nearest - ref_edges
    paired = np.abs(err) < period / 2
    if np.count_nonzero(paired) < 2:
        raise MeasurementError(
            f"{np.count_nonzero(paired)} reference edges have a feedback edge within half a period")
    return ref_edges[paired], err[paired]


def settle(t, err, band, last):
    t, err = waveform(t, err, "err")
    band = positive("band", band)
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise MeasurementError(f"last must be a positive count, got {last!r}")
    if len(err) < last:
        raise MeasurementError(f"{len(err)} samples, fewer than the {last} to average")

    offset = float(np.mean(err[-last:]))
    outside = np.flatnonzero(np.abs(err - offset) > band)
    if len(outside) and outside[-1] == len(err) - 1:
        raise MeasurementError(
            f"last sample {err[-1]:.4g} is outside {band:.4g} of the offset {offset:.4g}")

    # settled means in band from index k on, with k ahead of the averaging window
    k = outside[-1] + 1 if len(outside) else 0
    if k >= len(err) - last:
        raise MeasurementError(
            f"settles at sample {k}, not before the last {last} samples begin at {len(err) - last}")
    return float(t[k]), offset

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


def edge_lines(text):
    """Reference and feedback edge times from 'edge ref|fb <ps>' lines of a model testbench, in seconds."""
    found = {"ref": [], "fb": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "edge":
            continue
        if len(words) != 3 or words[1] not in found:
            raise MeasurementError(f"unparsed edge line: {line.strip()!r}")
        try:
            found[words[1]].append(float(words[2]) * 1e-12)
        except ValueError:
            raise MeasurementError(f"unparsed edge line: {line.strip()!r}") from None
    for name, times in found.items():
        if not times:
            raise MeasurementError(f"no {name} edges")
    return np.array(found["ref"]), np.array(found["fb"])


def response_difference(first, second, step):
    """Largest per-cycle difference of two phase-error sequences from the same step, as a share of the step.

    The sequences are compared cycle by cycle from their first samples, over the cycles both hold.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    step = positive("step", step)
    count = min(len(first), len(second))
    if count < 2:
        raise MeasurementError(f"{count} common cycles, need 2")
    if not (np.all(np.isfinite(first[:count])) and np.all(np.isfinite(second[:count]))):
        raise MeasurementError("a phase error is not finite")
    difference = np.abs(first[:count] - second[:count])
    worst = int(np.argmax(difference))
    return float(difference[worst] / step), worst

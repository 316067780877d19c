"""Loop gain of the charge-pump loop from the fitted blocks, sampled at the reference rate as the pump samples it."""

import math

import numpy as np

from pllmeas import MeasurementError, checks

# aliases summed on each side of the baseband; with C2 and the regulator pole the terms fall as 1/k^2 or faster,
# and 200 a side give the crossover of the design to 1e-7 of 2000 a side
ALIASES = 200
GRID = 300


def _quadratic(x, y, at):
    """Value and slope at `at` of the quadratic through three points."""
    x0, x1, x2 = x
    y0, y1, y2 = y
    value = (y0 * (at - x1) * (at - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (at - x0) * (at - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (at - x0) * (at - x1) / ((x2 - x0) * (x2 - x1)))
    slope = (y0 * (2 * at - x1 - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (2 * at - x0 - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (2 * at - x0 - x1) / ((x2 - x0) * (x2 - x1)))
    return value, slope


def tuning_curve(vctrl, frequency, at):
    """Frequency and dF/dvctrl of a band at vctrl = at, as the ring model interpolates its fitted points.

    Inside a segment the quadratics through the segment and either neighbour are blended, weighted by the
    distance from each end, so value and slope are continuous; the end segments have one neighbour only, and
    beyond the end points the curve is the straight line of the last two.
    """
    vctrl = checks.increasing("vctrl", vctrl)
    frequency = checks.series("frequency", frequency)
    if len(vctrl) != len(frequency) or len(vctrl) < 3:
        raise MeasurementError(f"need three or more points of equal length, got {len(vctrl)} and {len(frequency)}")
    at = checks.number("vctrl", at)
    if at <= vctrl[0] or at >= vctrl[-1]:
        end = slice(0, 2) if at <= vctrl[0] else slice(-2, None)
        (x0, x1), (y0, y1) = vctrl[end], frequency[end]
        slope = (y1 - y0) / (x1 - x0)
        return float(y0 + slope * (at - x0)), float(slope)
    segment = int(np.searchsorted(vctrl, at, side="right")) - 1
    firsts = [first for first in (segment - 1, segment) if 0 <= first <= len(vctrl) - 3]
    (left, left_slope), (right, right_slope) = [_quadratic(vctrl[first:first + 3], frequency[first:first + 3], at)
                                                for first in (firsts[0], firsts[-1])]
    width = vctrl[segment + 1] - vctrl[segment]
    weight = (at - vctrl[segment]) / width
    value = (1 - weight) * left + weight * right
    slope = (1 - weight) * left_slope + weight * right_slope + (right - left) / width
    return float(value), float(slope)


def tuning_slope(vctrl, frequency, at):
    """dF/dvctrl of a band at vctrl = at, from the same curve as the ring model."""
    return tuning_curve(vctrl, frequency, at)[1]


def open_loop(s, pump, kvco, ratio, r1, c1, c2, pole):
    """Continuous open-loop gain: pump current over 2 pi into the filter, regulator pole, ring and divider.

    pump in A, kvco in Hz/V, pole in Hz; the phase error is in radians of the reference.
    """
    filter_ = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    regulator = 1 / (1 + s / (2 * math.pi * pole))
    return pump / (2 * math.pi) * filter_ * regulator * (2 * math.pi * kvco / s) / ratio


def sampled_loop(omega, reference, **blocks):
    """The loop gain seen by a pump that delivers one charge impulse a reference cycle: the continuous gain summed
    over the reference's aliases."""
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    aliases = np.arange(-ALIASES, ALIASES + 1) * 2 * math.pi * reference
    total = np.zeros(omega.shape, dtype=complex)
    for shift in aliases:
        total += open_loop(1j * (omega + shift), **blocks)
    return total


def crossover(reference, sampled=True, **blocks):
    """Unity-gain frequency (Hz) and phase margin (degrees) below half the reference."""
    for name in ("pump", "kvco", "ratio", "r1", "c1", "c2", "pole"):
        checks.positive(name, blocks.get(name))
    reference = checks.positive("reference", reference)
    if sampled:
        def gain(w):
            return sampled_loop(w, reference, **blocks)
    else:
        def gain(w):
            return open_loop(1j * np.atleast_1d(np.asarray(w, dtype=float)), **blocks)
    omega = 2 * math.pi * np.geomspace(reference * 1e-5, reference / 2, GRID)
    magnitude = np.abs(gain(omega))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or len(below) == 0:
        raise MeasurementError("the loop gain does not cross unity below half the reference")
    index = below[0]
    # geometric interpolation of |L| between the two grid points
    low, high = omega[index - 1], omega[index]
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    cross = low * (high / low) ** fraction
    for _ in range(40):
        value = abs(gain(cross)[0])
        if abs(value - 1) < 1e-9:
            break
        low, high = (cross, high) if value > 1 else (low, cross)
        cross = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(gain(cross)[0]))
    return cross / (2 * math.pi), margin

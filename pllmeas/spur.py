"""Reference spur from vctrl's ripple, and the fb offset at which the pump's net charge a cycle is zero."""

import dataclasses

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import number, positive, series, waveform
from pllmeas.tone import tone


@dataclasses.dataclass(frozen=True)
class Point:
    offset: float
    charge: float
    ripple: complex


def ripple(t, values, frequency, start):
    """Complex fundamental of one period of values from start, with the change across the period taken out.

    The change from the first to the last sample of the period is removed as a straight line, and the
    tone is then fitted with a constant only. A least-squares line over a single period would also take
    part of the fundamental whenever the ripple carries strong harmonics, as a pump's pulses do.
    """
    t, values = waveform(t, values, "values")
    frequency = positive("frequency", frequency)
    start = number("start", start)
    stop = start + 1 / frequency
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"the period from {start:.4g} s is not inside the record {t[0]:.4g} to {t[-1]:.4g} s")
    first, last = np.interp([start, stop], t, values)
    level = values - (last - first) * (t - start) * frequency
    return tone(t, level, frequency, start, stop, ramp=False)


def spur_dbc(kvco, amplitude, reference):
    """Sideband against carrier for a ripple of peak amplitude on the tuning node, by narrowband FM.

    The ripple moves the frequency by kvco x amplitude peak, so the modulation index is that over the
    reference, and each sideband is half the index.
    """
    kvco = positive("kvco", kvco)
    amplitude = positive("amplitude", amplitude)
    reference = positive("reference", reference)
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))


def secant(first, second):
    """Offset where the line through two (offset, charge) points crosses zero charge."""
    (x0, q0), (x1, q1) = [(number("offset", x), number("charge", q)) for x, q in (first, second)]
    if x0 == x1:
        raise MeasurementError(f"both points sit at {x0:.4g} s, so no slope can be taken")
    if q0 == q1:
        raise MeasurementError(f"the charge is {q0:.4g} C at both {x0:.4g} and {x1:.4g} s, so the line never crosses zero")
    return x1 - q1 * (x1 - x0) / (q1 - q0)


def balance(first, second, reach):
    """Zero-charge offset on the secant through two measured points, and the ripple there.

    The ripple is taken on the straight line through the two points, so it is given only where the offset
    lies within reach of them; otherwise it is None and a new pair must be measured around the offset.
    """
    reach = number("reach", reach)
    if reach < 0:
        raise MeasurementError(f"reach must not be negative, got {reach}")
    offset = secant((first.offset, first.charge), (second.offset, second.charge))
    low, high = sorted((first.offset, second.offset))
    if low - reach <= offset <= high + reach:
        return offset, interpolate(first, second, offset)
    return offset, None


def interpolate(first, second, offset):
    """Ripple at offset on the straight line through two points."""
    offset = number("offset", offset)
    if first.offset == second.offset:
        raise MeasurementError("both points sit at one offset")
    weight = (offset - first.offset) / (second.offset - first.offset)
    return complex(first.ripple + weight * (second.ripple - first.ripple))


def worst(values):
    """Index of the highest value."""
    values = series("values", values)
    if len(values) == 0:
        raise MeasurementError("no values to take the worst of")
    return int(np.argmax(values))

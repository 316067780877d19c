"""Average supply power."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import number, series, waveform


def average_power(t, current, vdd, start, stop):
    t, current = waveform(t, current, "current")
    vdd = number("vdd", vdd) if np.ndim(vdd) == 0 else series("vdd", vdd)
    if np.ndim(vdd) and len(vdd) != len(t):
        raise MeasurementError(f"t has {len(t)} samples but vdd has {len(vdd)}")
    # ngspice gives the current into the + terminal, so a delivering supply reads negative
    return time_average(t, -current * vdd, start, stop)


def time_average(t, values, start, stop):
    t, values = waveform(t, values, "values")
    start, stop = number("start", start), number("stop", stop)
    if not start < stop:
        raise MeasurementError(f"empty window: start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start} to {stop} is outside the record {t[0]} to {t[-1]}")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (stop - start))

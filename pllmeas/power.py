"""Average supply power."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import number, series, waveform


def average_power(t, current, vdd, start, stop):
    t, current = waveform(t, current, "current")
    vdd = number("vdd", vdd) if np.ndim(vdd) == 0 else series("vdd", vdd)
    if np.ndim(vdd) and len(vdd) != len(t):
        raise MeasurementError(f"t has {len(t)} samples but vdd has {len(vdd)}")
    start, stop = number("start", start), number("stop", stop)
    if not start < stop:
        raise MeasurementError(f"empty window: start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start} to {stop} is outside the record {t[0]} to {t[-1]}")

    # ngspice gives the current into the + terminal, so a delivering supply reads negative
    power = -current * vdd
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (stop - start))

"""Loop gain and phase margin, closed-loop bandwidth, and the settling of a rail averaged over ring cycles."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import increasing, number, positive, series, waveform
from pllmeas.tone import tone

# A negative-feedback loop gain read as -(return)/(injected) starts near 0 deg, a regenerative one near 180 deg.
LOW_PHASE_LIMIT = 90.0


def _sweep(frequency, response, name):
    frequency = increasing("frequency", frequency)
    response = series(name, response, complex)
    if len(frequency) != len(response):
        raise MeasurementError(f"frequency has {len(frequency)} points but {name} has {len(response)}")
    if len(frequency) < 3:
        raise MeasurementError(f"a sweep needs at least 3 points, got {len(frequency)}")
    if frequency[0] <= 0:
        raise MeasurementError(f"frequency must be positive, starts at {frequency[0]}")
    if np.any(response == 0):
        raise MeasurementError(f"{name} is exactly zero at a point")
    return frequency, response


def _cross(frequency, level_db, target_db, index):
    """Frequency where level_db passes target_db between points index and index + 1, on a log axis."""
    x0, x1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    y0, y1 = level_db[index], level_db[index + 1]
    return 10 ** (x0 + (target_db - y0) * (x1 - x0) / (y1 - y0)), (target_db - y0) / (y1 - y0)


def margin(frequency, gain):
    """Phase margin (deg) and crossover (Hz) of a loop gain T(f), worst over every unity crossing.

    T is the return ratio, near 0 deg at the lowest frequency for negative feedback, and the margin at a
    crossing is 180 deg plus its phase there, unwrapped from the lowest frequency. The rule gives no margin
    for a loop gain that reads near 180 deg at the lowest frequency (regenerative as broken) or that is
    below 0 dB there (no loop to speak of), and the margin is then None. Returns (margin, crossover,
    crossings, regenerative), with no crossover for a loop gain that never reaches 0 dB.
    """
    frequency, gain = _sweep(frequency, gain, "gain")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    regenerative = bool(abs(phase[0]) > LOW_PHASE_LIMIT)
    if np.all(level <= 0):
        return None, None, 0, regenerative
    if level[-1] >= 0:
        raise MeasurementError(f"loop gain is still {level[-1]:.2f} dB at {frequency[-1]:.4g} Hz; no crossover in the sweep")

    worst = None
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    for index in crossings:
        at, fraction = _cross(frequency, level, 0.0, index)
        value = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or value < worst[0]:
            worst = (float(value), float(at))
    if regenerative or level[0] <= 0:
        return None, worst[1], len(crossings), regenerative
    return worst[0], worst[1], len(crossings), False


def bandwidth(frequency, response):
    """-3 dB frequency (Hz) of a low-pass response against its lowest-frequency value, and its peaking (dB)."""
    frequency, response = _sweep(frequency, response, "response")
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.flatnonzero(level < -3.0)
    if len(below) == 0:
        raise MeasurementError(f"response is still above -3 dB at {frequency[-1]:.4g} Hz")
    first = below[0]
    at, _ = _cross(frequency, level, -3.0, first - 1)
    return float(at), float(max(level[:first + 1].max(), 0.0))


def cycle_average(t, values, marks):
    """Mean of values over each interval between consecutive marks, dated at the interval's end.

    The ring's ripple and its harmonics average out over one of its own periods, so the result is what the
    ring sees of the rail, sampled once a cycle.
    """
    t, values = waveform(t, values, "values")
    marks = increasing("marks", marks)
    if len(marks) < 2:
        raise MeasurementError(f"{len(marks)} marks, need at least 2 for one cycle")
    if marks[0] < t[0] or marks[-1] > t[-1]:
        raise MeasurementError("marks reach outside the record")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    # the integral at each mark: the area to the sample before it plus the part-step to the mark
    index = np.clip(np.searchsorted(t, marks, side="right") - 1, 0, len(t) - 2)
    part = marks - t[index]
    slope = (values[index + 1] - values[index]) / (t[index + 1] - t[index])
    at_marks = area[index] + part * (values[index] + 0.5 * slope * part)
    return marks[1:].copy(), np.diff(at_marks) / np.diff(marks)


def settling(times, values, event, final_start, tolerance):
    """Peak deviation, overshoot, settling time and excursions of a sampled response after an event.

    The settled value is the mean of the samples from final_start on, each of which must lie within
    tolerance of it. The peak is the largest deviation from it after the event, with its sign. The
    overshoot is the largest deviation, from the first sample outside tolerance on, of the sign opposite
    to that sample's (zero if none), so a rail that dips and comes back above its final value overshoots
    by that much. The settling
    time runs from the event to the last sample outside tolerance (zero if none). An excursion is a run of
    samples outside tolerance on one side.
    """
    times = increasing("times", times)
    values = series("values", values)
    if len(times) != len(values):
        raise MeasurementError(f"times has {len(times)} samples but values has {len(values)}")
    event, final_start = number("event", event), number("final_start", final_start)
    tolerance = positive("tolerance", tolerance)
    if not event < final_start:
        raise MeasurementError(f"the final window at {final_start:.4g} s does not follow the event at {event:.4g} s")
    after = times > event
    final = times >= final_start
    if np.count_nonzero(final) < 2:
        raise MeasurementError(f"{np.count_nonzero(final)} samples in the final window, need 2")
    if not np.any(after & ~final):
        raise MeasurementError("no sample between the event and the final window")
    settled = float(np.mean(values[final]))
    deviation = values[after] - settled
    when = times[after]
    outside = np.abs(deviation) > tolerance
    if np.any(outside & (when >= final_start)):
        worst = np.max(np.abs(deviation[when >= final_start]))
        raise MeasurementError(f"not settled: {worst:.4g} from the final value inside the final window "
                               f"(tolerance {tolerance:.4g})")

    peak = float(deviation[np.argmax(np.abs(deviation))])
    if not np.any(outside):
        return {"final": settled, "peak": peak, "overshoot": 0.0, "settle": 0.0, "excursions": 0}
    signs = np.sign(deviation[outside])
    later = deviation[np.argmax(outside):]
    opposite = later[np.sign(later) == -signs[0]]
    overshoot = float(np.max(np.abs(opposite))) if len(opposite) else 0.0
    excursions = 1 + int(np.count_nonzero(signs[1:] != signs[:-1]))
    return {"final": settled, "peak": peak, "overshoot": overshoot,
            "settle": float(when[outside][-1] - event), "excursions": excursions}


def cycles_window(marks, start, cycles):
    """The first mark at or after start and the mark `cycles` later, so a window holds whole ring periods."""
    marks = increasing("marks", marks)
    start = number("start", start)
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    later = np.flatnonzero(marks >= start)
    if len(later) < cycles + 1:
        raise MeasurementError(f"{max(len(later) - 1, 0)} whole cycles after {start:.4g} s, need {cycles}")
    return float(marks[later[0]]), float(marks[later[0] + int(cycles)])


def ring_mean(t, values, period, start):
    """values averaged over the ring period before each sample, from start on.

    The mean over one period nulls the ring's ripple and every harmonic of it, while a tone below half the
    ring frequency passes with a gain that is the same for every signal, so ratios of tones keep their value.
    """
    t, values = waveform(t, values, "values")
    period, start = positive("period", period), number("start", start)
    if start - period < t[0]:
        raise MeasurementError(f"the record starts at {t[0]:.4g} s, less than a period before {start:.4g} s")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    kept = t >= start
    # the integral at t - period, corrected for the part-step as in cycle_average
    index = np.clip(np.searchsorted(t, t[kept] - period, side="right") - 1, 0, len(t) - 2)
    part = t[kept] - period - t[index]
    slope = (values[index + 1] - values[index]) / (t[index + 1] - t[index])
    earlier = area[index] + part * (values[index] + 0.5 * slope * part)
    return t[kept], (area[kept] - earlier) / period


def tone_ratios(t, numerator, denominator, frequencies, start, stop, period):
    """numerator over denominator at each tone frequency, read by pllmeas.tone over [start, stop].

    Both signals are first averaged over the ring period, because the ring's ripple on the rail is tens of
    times the tone on the Nin1 gate and the least-squares fit leaks a little of anything that is left. No
    drift line is fitted, since a line is not orthogonal to the other tones, which then leak into each
    reading; over a window of whole periods of every tone the constant is.
    """
    first, top_mean = ring_mean(t, numerator, period, start - period)
    _, bottom_mean = ring_mean(t, denominator, period, start - period)
    ratios = []
    for frequency in frequencies:
        top = tone(first, top_mean, frequency, start, stop, ramp=False)
        bottom = tone(first, bottom_mean, frequency, start, stop, ramp=False)
        if bottom == 0:
            raise MeasurementError(f"no {frequency:.4g} Hz tone in the denominator")
        ratios.append(top / bottom)
    return ratios

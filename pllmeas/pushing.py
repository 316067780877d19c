"""Supply pushing: cycle-by-cycle frequency and rail means, and the ripple tone of a gapped record."""

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import increasing, number, positive, series, waveform

# a gapped record must cover this much of the ripple period for its tone to be told from the drift
SHORTEST_SPAN = 0.75
# largest condition number of the normalised least-squares basis
WORST_CONDITION = 50.0


def cycle_frequencies(edge_times):
    """Frequency of every cycle between consecutive edges, placed at the cycle's midpoint."""
    edge_times = increasing("edge times", edge_times)
    if len(edge_times) < 2:
        raise MeasurementError(f"{len(edge_times)} edges, need 2 for one cycle")
    return (edge_times[1:] + edge_times[:-1]) / 2, 1 / np.diff(edge_times)


def cycle_means(t, values, edge_times):
    """Mean of values(t) over every cycle between consecutive edges, placed at the cycle's midpoint.

    Averaging over whole cycles removes the ring's own ripple, which a fit sampled on a coarser grid
    would alias into the ripple band.
    """
    t, values = waveform(t, values, "values")
    edge_times = increasing("edge times", edge_times)
    if len(edge_times) < 2:
        raise MeasurementError(f"{len(edge_times)} edges, need 2 for one cycle")
    if edge_times[0] < t[0] or edge_times[-1] > t[-1]:
        raise MeasurementError("edges lie outside the record")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    at_edges = np.interp(edge_times, t, area)
    return (edge_times[1:] + edge_times[:-1]) / 2, np.diff(at_edges) / np.diff(edge_times)


def gapped_tone(times, values, frequency):
    """Mean and complex amplitude of one frequency in scattered samples, A with values ~ Re(A exp(j 2 pi f t)).

    The samples may come in separate stretches (a point revisited between others). A constant, a straight
    line and the tone are fitted by least squares on the samples themselves, so the gaps need no filling.
    The stretches must span most of a period and leave the tone distinguishable from the line.
    """
    times = series("times", times)
    values = series("values", values)
    frequency = positive("frequency", frequency)
    if len(values) != len(times):
        raise MeasurementError(f"{len(times)} times but {len(values)} values")
    order = np.argsort(times, kind="stable")
    times, values = times[order], values[order]
    if len(times) < 8:
        raise MeasurementError(f"{len(times)} samples, need at least 8")
    span = (times[-1] - times[0]) * frequency
    if span < SHORTEST_SPAN:
        raise MeasurementError(f"samples span {span:.3f} periods, fewer than {SHORTEST_SPAN}")

    middle = (times[-1] + times[0]) / 2
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), (times - middle) * frequency, np.cos(phase), np.sin(phase)])
    scale = np.linalg.norm(basis, axis=0)
    condition = np.linalg.cond(basis / scale)
    if not np.isfinite(condition) or condition > WORST_CONDITION:
        raise MeasurementError(f"the tone cannot be told from the drift at these sample times "
                               f"(condition {condition:.3g})")
    solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    mean = float(solution[0])
    return mean, complex(solution[2], -solution[3])


def ratio(frequency_mean, frequency_tone, supply_mean, supply_tone):
    """Pushing, |delta f / f| over |delta VDD / VDD| at the ripple frequency."""
    frequency_mean = positive("frequency mean", frequency_mean)
    supply_mean = positive("supply mean", supply_mean)
    supply = abs(complex(supply_tone)) / supply_mean
    if not supply > 0:
        raise MeasurementError("the supply carries no ripple")
    return abs(complex(frequency_tone)) / frequency_mean / supply


def rejection_db(rail_tone, supply_tone):
    """Ripple on the rail over ripple on the supply, in dB."""
    rail, supply = abs(complex(rail_tone)), abs(complex(supply_tone))
    if not supply > 0:
        raise MeasurementError("the supply carries no ripple")
    if not rail > 0:
        raise MeasurementError("the rail carries no ripple at all, which no regulator gives")
    return float(20 * np.log10(rail / supply))


def worst(figures):
    """Key and value of the largest figure; a missing or non-finite figure fails."""
    if not figures:
        raise MeasurementError("no figures to pick the worst from")
    checked = {key: number(str(key), value) for key, value in figures.items()}
    key = max(checked, key=lambda name: checked[name])
    return key, checked[key]

"""Impulse sensitivity of a ring oscillator, and phase noise predicted from it or read from edge times."""

import numpy as np

from pllmeas import MeasurementError, waves
from pllmeas.checks import increasing, number, positive, series

# A phase step advances the waveform, so an edge that comes dt early is a step of +2 pi f0 dt. An ISF is
# kept in physical units, Gamma_q in rad/C for charge into a node and Gamma_v in rad/(V s) for a rail
# pulse. Densities S are one-sided, and L(f) is single-sideband, equal to the two-sided phase density.

# ISF samples for a Fourier series or a cycle mean
FEWEST_SAMPLES = 8
# fewest cycles in a periodogram segment
FEWEST_CYCLES = 64
# largest share by which the devices' noise powers may miss a .noise output's
DEVICE_SUM = 0.01


def edge_shifts(reference, kicked, period):
    """Time of every kicked edge less its reference edge; both lists must hold the same edges."""
    reference = increasing("reference edges", reference)
    kicked = increasing("kicked edges", kicked)
    period = positive("period", period)
    if len(reference) != len(kicked):
        raise MeasurementError(f"{len(kicked)} kicked edges against {len(reference)} reference edges")
    shifts = kicked - reference
    if np.any(np.abs(shifts) > period / 4):
        index = int(np.argmax(np.abs(shifts) > period / 4))
        raise MeasurementError(f"edge {index} moved by {shifts[index] * 1e12:.2f} ps, over a quarter period")
    return shifts


def phase_steps(reference, kicked, kicks, period, settle, guard=0.0):
    """Phase step of every kick, and how far the shifts still spread once it settled.

    Edges from settle after a kick up to guard before the next kick are averaged, and the same average
    before the kick is taken off, so each step stands alone. Both results are in radians. The guard keeps
    out an edge that the next kick already moves while it ramps up.
    """
    reference = increasing("reference edges", reference)
    shifts = edge_shifts(reference, kicked, period)
    kicks = increasing("kick times", kicks)
    settle = positive("settle", settle)
    guard = number("guard", guard)
    bounds = np.concatenate((kicks - guard, [np.inf]))
    steps, spreads = [], []
    before = 0.0
    for index, kick in enumerate(kicks):
        after = (reference >= kick + settle) & (reference < bounds[index + 1])
        if np.count_nonzero(after) < 2:
            raise MeasurementError(f"kick {index} at {kick * 1e9:.4f} ns has {np.count_nonzero(after)} settled "
                                   "edges, need 2")
        settled = shifts[after]
        mean = float(np.mean(settled))
        steps.append(-2 * np.pi * (mean - before) / period)
        spreads.append(2 * np.pi * float(np.ptp(settled)) / period)
        before = mean
    return np.array(steps), np.array(spreads)


def kick_phases(rising, kicks):
    """Phase (0 to 1) of every kick after the last rising edge before it, from the reference run."""
    rising = increasing("rising edges", rising)
    kicks = increasing("kick times", kicks)
    index = np.searchsorted(rising, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(rising) - 1):
        raise MeasurementError("a kick lies outside the reference run's rising edges")
    return (kicks - rising[index]) / (rising[index + 1] - rising[index])


def _cycle(phases, values):
    phases = series("phases", phases)
    values = series("ISF values", values)
    if len(phases) != len(values):
        raise MeasurementError(f"{len(phases)} phases against {len(values)} values")
    if len(phases) < FEWEST_SAMPLES:
        raise MeasurementError(f"{len(phases)} ISF samples, need {FEWEST_SAMPLES}")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two ISF samples share a phase")
    return phases, values


def interpolate(phases, values, at):
    """The ISF at other phases, linear between samples and periodic over one cycle."""
    phases, values = _cycle(phases, values)
    at = np.mod(series("phases", np.atleast_1d(at)), 1.0)
    wrapped = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    closed = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(at, wrapped, closed)


def fourier(phases, values, harmonics):
    """c_n = integral over one cycle of Gamma(x) exp(-j 2 pi n x) dx, n = 0 .. harmonics.

    The integral is exact for the ISF drawn as straight lines between the samples, closed over the cycle.
    """
    phases, values = _cycle(phases, values)
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 0:
        raise MeasurementError(f"harmonics must be a count, got {harmonics!r}")
    start = np.concatenate((phases, phases[:1] + 1))
    level = np.concatenate((values, values[:1]))
    x0, x1, y0, y1 = start[:-1], start[1:], level[:-1], level[1:]
    width = x1 - x0
    result = [complex(np.sum(width * (y0 + y1) / 2))]
    for n in range(1, harmonics + 1):
        w = 2 * np.pi * n
        e0, e1 = np.exp(-1j * w * x0), np.exp(-1j * w * x1)
        # integral of a straight line times exp(-j w x) over each interval
        slope = (y1 - y0) / width
        part = (y0 * e0 - y1 * e1) / (1j * w) + slope * (e1 - e0) / w ** 2
        result.append(complex(np.sum(part)))
    return np.array(result)


def cycle_mean(phases, values):
    return float(fourier(phases, values, 0)[0].real)


def cycle_rms(phases, values):
    """Root mean square over the cycle, the ISF being straight between samples."""
    phases, values = _cycle(phases, values)
    start = np.concatenate((phases, phases[:1] + 1))
    level = np.concatenate((values, values[:1]))
    y0, y1 = level[:-1], level[1:]
    return float(np.sqrt(np.sum(np.diff(start) * (y0 ** 2 + y0 * y1 + y1 ** 2) / 3)))


def edge_phase(edges):
    """Phase deviation at every edge of a clock, in rad, with the mean frequency taken off, and the period."""
    edges = increasing("edges", edges)
    if len(edges) < FEWEST_CYCLES + 1:
        raise MeasurementError(f"{len(edges)} edges, need {FEWEST_CYCLES + 1}")
    count = np.arange(len(edges))
    slope, intercept = np.polyfit(count, edges, 1)
    return -2 * np.pi * (edges - (intercept + slope * count)) / slope, float(slope)


def phase_noise(edges, segments=1):
    """L(f) in 1/Hz from the edge times of a clock, at the offsets f of the segment's bins.

    The phase is differenced cycle to cycle, which whitens a random walk, so a plain periodogram of the
    difference has no leakage. Its density is divided by |1 - exp(-j 2 pi f T)|^2 to give the phase's.
    Segments are averaged bin by bin.
    """
    phase, period = edge_phase(edges)
    if isinstance(segments, bool) or not isinstance(segments, (int, np.integer)) or segments < 1:
        raise MeasurementError(f"segments must be a positive count, got {segments!r}")
    steps = np.diff(phase)
    length = len(steps) // segments
    if length < FEWEST_CYCLES:
        raise MeasurementError(f"{len(steps)} cycles in {segments} segments, need {FEWEST_CYCLES} a segment")
    density = 0
    for index in range(segments):
        part = steps[index * length:(index + 1) * length]
        part = part - np.mean(part)
        density = density + period * np.abs(np.fft.rfft(part)) ** 2 / length
    density = density / segments
    offsets = np.fft.rfftfreq(length, period)
    offsets, density = offsets[1:], density[1:]
    return offsets, density / (4 * np.sin(np.pi * offsets * period) ** 2)


def band_mean(offsets, values, low, high):
    """Mean of values over the offsets from low to high; at least 4 bins."""
    offsets = series("offsets", offsets)
    values = series("values", values)
    low, high = positive("low", low), positive("high", high)
    inside = (offsets >= low) & (offsets <= high)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"{np.count_nonzero(inside)} bins from {low:.4g} to {high:.4g} Hz, need 4")
    return float(np.mean(values[inside]))


def pwl_density(frequency, sigma, interval):
    """One-sided density of white samples of rms sigma every interval, joined by straight lines (V^2/Hz)."""
    sigma = number("sigma", sigma)
    interval = positive("interval", interval)
    return 2 * sigma ** 2 * interval * np.sinc(np.asarray(frequency, dtype=float) * interval) ** 4


def sample_density(values, interval, low, high):
    """Mean one-sided density from low to high of the samples joined by straight lines, from their own
    periodogram (V^2/Hz). It is what one seeded record really put on the rail in that band."""
    values = series("samples", values)
    interval = positive("interval", interval)
    if len(values) < FEWEST_CYCLES:
        raise MeasurementError(f"{len(values)} samples, need {FEWEST_CYCLES}")
    frequency = np.fft.rfftfreq(len(values), interval)
    density = 2 * interval * np.abs(np.fft.rfft(values - np.mean(values))) ** 2 / len(values)
    return band_mean(frequency, density * np.sinc(frequency * interval) ** 4, low, high)


def rail_phase_noise(offsets, frequency, coefficients, density):
    """L(f) from rail noise of one-sided density density(f), through a rail ISF of Fourier coefficients c_n.

    Rail noise near every harmonic n f0 lands on the offset through c_n:
    L(f) = sum over n of |c_n|^2 S(|f - n f0|) / 2 / (2 pi f)^2, n from -N to N, with c_-n the conjugate
    of c_n. A flat ISF, c_0 = 2 pi K_rail, with noise below f0 gives L = K_rail^2 S / (2 f^2).
    """
    offsets = series("offsets", offsets)
    if np.any(offsets <= 0):
        raise MeasurementError("offsets must be positive")
    frequency = positive("ring frequency", frequency)
    coefficients = series("coefficients", coefficients, complex)
    if len(coefficients) < 1:
        raise MeasurementError("no Fourier coefficient")
    total = np.abs(coefficients[0]) ** 2 * np.asarray(density(offsets)) / 2
    for n, value in enumerate(coefficients[1:], 1):
        for side in (n, -n):
            total = total + np.abs(value) ** 2 * np.asarray(density(np.abs(offsets - side * frequency))) / 2
    if not np.all(np.isfinite(total)) or np.any(total < 0):
        raise MeasurementError("the rail density gave a negative or non-finite value")
    return total / (2 * np.pi * offsets) ** 2


def split_noise(frequencies, densities):
    """White level W (A^2/Hz) and flicker level B (A^2) of S(f) = W + B / f, fitted with equal relative weight."""
    frequencies = increasing("noise frequencies", frequencies)
    densities = series("noise densities", densities)
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasurementError(f"{len(frequencies)} frequencies and {len(densities)} densities, need 2 of each")
    if np.any(frequencies <= 0) or np.any(densities <= 0):
        raise MeasurementError("noise frequencies and densities must be positive")
    basis = np.column_stack((np.ones_like(frequencies), 1 / frequencies)) / densities[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(densities), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def own_phase_noise(gamma, white, flicker):
    """thermal_a and flicker_b of L = a / f^2 + b / f^3 from node noise along the cycle.

    gamma, white and flicker are (nodes, bias points) arrays at the same phases, spread evenly over one
    cycle: Gamma_q in rad/C, W in A^2/Hz and B in A^2 (S = W + B / f). The sources of one node follow its
    bias, so each node's effective ISF is Gamma_q times the noise's amplitude at that phase. White noise
    takes the mean of its square, flicker the square of its mean; nodes add as independent sources.
    """
    gamma, white, flicker = (np.atleast_2d(np.asarray(item, dtype=float)) for item in (gamma, white, flicker))
    if not (gamma.shape == white.shape == flicker.shape) or gamma.shape[1] < FEWEST_SAMPLES:
        raise MeasurementError(f"ISF {gamma.shape}, white {white.shape} and flicker {flicker.shape} must match, "
                               f"with at least {FEWEST_SAMPLES} bias points")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasurementError("a NaN or infinite value in the ISF or the node noise")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("a negative noise density")
    thermal = np.sum(np.mean(gamma ** 2 * white, axis=1)) / (8 * np.pi ** 2)
    return float(thermal), flicker_phase_noise(gamma, flicker)


def flicker_phase_noise(gamma, flicker):
    """flicker_b of L = b / f^3 from independent flicker sources along the cycle.

    gamma and flicker are (sources, bias points) arrays at even phases of one cycle: the Gamma_q (rad/C) of
    the node a source drives and the source's B (A^2). A source is one slow noise whose amplitude follows
    its bias, so its effective ISF is Gamma_q sqrt(B) and it adds the square of that ISF's cycle mean.
    """
    gamma, flicker = (np.atleast_2d(np.asarray(item, dtype=float)) for item in (gamma, flicker))
    if gamma.shape != flicker.shape or gamma.ndim != 2 or gamma.shape[1] < FEWEST_SAMPLES:
        raise MeasurementError(f"ISF {gamma.shape} and flicker {flicker.shape} must match, with at least "
                               f"{FEWEST_SAMPLES} bias points")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(flicker))):
        raise MeasurementError("a NaN or infinite value in the ISF or the flicker levels")
    if np.any(flicker < 0):
        raise MeasurementError("a negative flicker level")
    return float(np.sum(np.mean(gamma * np.sqrt(flicker), axis=1) ** 2) / (8 * np.pi ** 2))


def read_device_noise(path):
    """Output density and every device's share of it from an ASCII raw file of one .noise spectrum plot.

    The plot must come from a .noise with pts_per_summary, which adds onoise_DEVICE and onoise_DEVICE_1overf
    for every device. Returns the frequencies, onoise_spectrum and a dict of device to (total, flicker),
    all in V/rtHz. The devices' powers must add up to the output's within DEVICE_SUM, which catches a
    record cut short or densities written squared.
    """
    header, variables, table = waves.read_raw(path, fewest_points=2)
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path}: flags {header.get('Flags')!r}, expected real")
    names = [name for name, _ in variables]
    if names[0] != "frequency":
        raise MeasurementError(f"{path}: first variable is {names[0]!r}, expected frequency")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise MeasurementError(f"{path}: a NaN, infinite or negative value")
    frequency = increasing(f"{path}: frequencies", table[:, 0])
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequencies must be positive")

    # devices, by their flicker entries; other noise names may repeat, these two must not
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)

    def only(name):
        found = columns.get(name, [])
        if len(found) != 1:
            raise MeasurementError(f"{path}: {len(found)} columns named {name}")
        return table[:, found[0]]

    total = only("onoise_spectrum")
    if np.any(total <= 0):
        raise MeasurementError(f"{path}: onoise_spectrum is not positive")
    devices = {}
    for name in columns:
        if name.startswith("onoise_") and name.endswith("_1overf") and not name.startswith("onoise_total_"):
            device = name[len("onoise_"):-len("_1overf")]
            devices[device] = (only(f"onoise_{device}"), only(name))
    if not devices:
        raise MeasurementError(f"{path}: no device noise (was pts_per_summary given?)")
    power = sum(own ** 2 for own, _ in devices.values())
    worst = float(np.max(np.abs(power / total ** 2 - 1)))
    if worst > DEVICE_SUM:
        raise MeasurementError(f"{path}: the devices' noise powers miss the output's by {worst * 100:.2f}%")
    return frequency, total, devices


def flicker_level(frequency, density):
    """B (A^2) of a flicker density (A/rtHz), S = B / f read at the lowest frequency of the record."""
    frequency = increasing("flicker frequencies", frequency)
    density = series("flicker density", density)
    if len(frequency) != len(density) or frequency[0] <= 0 or np.any(density < 0):
        raise MeasurementError("flicker frequencies and densities must pair up, be positive and not negative")
    return float(frequency[0] * density[0] ** 2)

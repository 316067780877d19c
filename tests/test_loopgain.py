import math

import numpy as np
import pytest

from pllmeas import MeasurementError
from pllmeas.loopgain import bandwidth, cycle_average, cycles_window, margin, settling, tone_ratios


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    """Crossover and margin of the two-pole loop, solved on its own from |T| = 1."""
    # |T|^2 = 1 is a quadratic in x = f^2: (1 + x/p1^2)(1 + x/p2^2) = A^2
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


SWEEP = np.logspace(6, 12, 301)


@pytest.mark.parametrize("second", [2e9, 8e9, 30e9])
def test_margin_of_a_two_pole_loop(second):
    gain, first = 100.0, 20e6
    crossover, expected = two_pole_answer(gain, first, second)
    found, at, crossings, regenerative = margin(SWEEP, two_pole(SWEEP, gain, first, second))
    assert found == pytest.approx(expected, abs=1.0)
    assert at == pytest.approx(crossover, rel=0.02)
    assert crossings == 1 and not regenerative


def test_margin_takes_the_worst_of_several_crossings():
    # a resonance that lifts the gain back above 0 dB after the first crossover
    base = two_pole(SWEEP, 100.0, 20e6, 100e9)
    s = 1j * SWEEP / 5e9
    peaked = base * (1 + s * 0.02 + s * s) / (1 + s * 0.02 * 0.01 + s * s)
    found, at, crossings, _ = margin(SWEEP, peaked)
    plain, _, _, _ = margin(SWEEP, base)
    assert crossings == 3
    assert found < plain - 10


@pytest.mark.parametrize("tilt", [1e-3, -1e-3])
def test_regenerative_loop_has_no_margin(tilt):
    # -T of a two-pole loop: phase starts at +-180 deg, whichever side the small tilt puts it
    gain = -two_pole(SWEEP, 100.0, 20e6, 2e9) * np.exp(1j * tilt)
    found, at, _, regenerative = margin(SWEEP, gain)
    crossover, _ = two_pole_answer(100.0, 20e6, 2e9)
    assert regenerative and found is None
    assert at == pytest.approx(crossover, rel=0.02)


def test_margin_refuses_a_sweep_that_ends_above_0_db():
    with pytest.raises(MeasurementError, match="no crossover"):
        margin(SWEEP[:50], two_pole(SWEEP[:50], 100.0, 20e6, 2e9))


def test_loop_below_0_db_has_no_margin():
    assert margin(SWEEP, two_pole(SWEEP, 0.5, 20e6, 2e9)) == (None, None, 0, False)
    # a resonance lifts it through 0 dB, but with no gain at DC there is still no margin to claim
    s = 1j * SWEEP / 30e6
    lifted = two_pole(SWEEP, 0.5, 20e6, 100e9) * (1 + s * 0.4 + s * s) / (1 + s * 0.004 + s * s)
    found, at, crossings, regenerative = margin(SWEEP, lifted)
    assert found is None and crossings == 2 and not regenerative


@pytest.mark.parametrize("garbled", [[1.0, float("nan"), 2.0], "abc", [[1, 2], [3, 4]]])
def test_margin_refuses_garbled_input(garbled):
    with pytest.raises(MeasurementError):
        margin([1e6, 1e7, 1e8], garbled)


def test_bandwidth_of_a_single_pole():
    response = 1 / (1 + 1j * SWEEP / 300e6)
    found, peaking = bandwidth(SWEEP, response)
    assert found == pytest.approx(300e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_reports_peaking():
    # second order at zeta 0.2: peak 1/(2 zeta sqrt(1 - zeta^2)) = 2.552, 8.14 dB
    s = 1j * SWEEP / 1e9
    found, peaking = bandwidth(SWEEP, 1 / (1 + 0.4 * s + s * s))
    assert peaking == pytest.approx(20 * math.log10(1 / (0.4 * math.sqrt(1 - 0.04))), abs=0.1)
    # -3 dB of that response: x^2 = 1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1)
    x = math.sqrt(1 - 0.08 + math.sqrt((1 - 0.08) ** 2 + 1))
    assert found == pytest.approx(x * 1e9, rel=0.01)


def test_cycle_average_removes_the_ripple():
    time = np.linspace(0, 20e-9, 20001)
    ring = 1e9
    rail = 0.4 + 0.02 * np.sin(2 * np.pi * ring * time) + 0.01 * np.cos(6 * np.pi * ring * time) + 1e5 * time
    marks = np.arange(1, 19) / ring + 0.123e-9
    times, values = cycle_average(time, rail, marks)
    assert np.allclose(times, marks[1:])
    # the mean of a line over a cycle is its value at the middle
    assert np.allclose(values, 0.4 + 1e5 * (marks[1:] - 0.5 / ring), atol=1e-6)


def test_cycle_average_refuses_marks_outside_the_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="outside"):
        cycle_average(time, np.ones(11), [0.5e-9, 2e-9])
    with pytest.raises(MeasurementError, match="need at least 2"):
        cycle_average(time, np.ones(11), [0.5e-9])


def exponential(amplitude, tau=1e-9, tolerance=1e-3):
    times = np.linspace(0, 20e-9, 2001)
    values = 0.5 + np.where(times >= 2e-9, amplitude * np.exp(-(times - 2e-9) / tau), 0.0)
    return times, values, 2e-9 - 1e-12, 2e-9 + tau * math.log(abs(amplitude) / tolerance)


@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_settling_of_an_exponential(amplitude):
    times, values, event, expected = exponential(amplitude)
    result = settling(times, values, event, 15e-9, 1e-3)
    assert result["peak"] == pytest.approx(amplitude, rel=1e-3)
    assert result["overshoot"] == pytest.approx(0.0, abs=1e-6)
    assert result["excursions"] == 1
    assert result["settle"] + event == pytest.approx(expected, abs=0.02e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_damped_ring(sign):
    # A exp(-t/tau) cos(w t): lobes at t = k pi / w of size A exp(-k pi / (w tau)) with w tau = 20,
    # so with A = 10 mV and 1 mV the lobes k = 0 to 7 are outside (k = 7: 3.33 mV ... k = 14: 1.1 mV)
    amplitude, tau, w = sign * 10e-3, 5e-9, 4e9
    times = np.linspace(0, 60e-9, 60001)
    after = times - 1e-9
    values = 0.45 + np.where(after > 0, amplitude * np.exp(-after / tau) * np.cos(w * after), 0.0)
    result = settling(times, values, 1e-9 - 1e-12, 50e-9, 1e-3)
    lobes = [k for k in range(40) if 10e-3 * math.exp(-k * math.pi / (w * tau)) > 1e-3]
    assert result["excursions"] == len(lobes) == 15
    # first overshoot is the k = 1 lobe, the peak is the start
    assert result["overshoot"] == pytest.approx(10e-3 * math.exp(-math.pi / (w * tau)), rel=0.01)
    assert result["peak"] == pytest.approx(amplitude, rel=1e-3)
    # the last sample outside lies within the lobe k = 14, around t = 14 pi / w
    assert 13.5 * math.pi / w < result["settle"] < 14.5 * math.pi / w


def test_settling_refuses_an_unsettled_rail():
    times = np.linspace(0, 10e-9, 101)
    values = 0.5 + 1e6 * times
    with pytest.raises(MeasurementError, match="not settled"):
        settling(times, values, 1e-9, 8e-9, 1e-3)


def test_settling_refuses_a_short_record():
    times = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError, match="final window"):
        settling(times, np.ones(11), 1e-9, 9.5e-9, 1e-3)
    with pytest.raises(MeasurementError, match="between the event"):
        settling(times, np.ones(11), 1e-9, 1.5e-9, 1e-3)
    with pytest.raises(MeasurementError):
        settling(times, [1.0] * 10 + [float("nan")], 1e-9, 5e-9, 1e-3)


def test_cycles_window():
    marks = np.arange(20) * 1e-9 + 0.1e-9
    assert cycles_window(marks, 2e-9, 8) == pytest.approx((2.1e-9, 10.1e-9))
    with pytest.raises(MeasurementError, match="whole cycles"):
        cycles_window(marks, 15e-9, 8)
    with pytest.raises(MeasurementError, match="whole number"):
        cycles_window(marks, 2e-9, 2.5)


def test_tone_ratios_read_a_loop_gain_through_the_ring_ripple():
    # a rail with 20 mV of ring ripple and harmonics at 1 GHz and tones at 1/8, 2/8 and 3/8 of it
    ring = 1.0e9
    gains = [20.0 * np.exp(-0.3j), 8.0 * np.exp(-0.8j), 3.0 * np.exp(-1.4j)]
    frequencies = [ring * k / 8 for k in (1, 2, 3)]
    time = np.arange(0, 12e-9, 2.5e-12)
    injected = sum(3e-3 * np.cos(2 * np.pi * f * time) for f in frequencies)
    # with fb = vreg + injected and vreg = -T fb, vreg = -T/(1 + T) injected, tone by tone
    vreg = 0.34 + 0.01 * np.sin(2 * np.pi * ring * time) + 0.004 * np.cos(4 * np.pi * ring * time + 1)
    for f, g in zip(frequencies, gains):
        response = -g / (1 + g)
        vreg = vreg + 3e-3 * abs(response) * np.cos(2 * np.pi * f * time + np.angle(response))
    fb = vreg + injected
    start, stop = 2e-9, 10e-9
    found = [-ratio for ratio in tone_ratios(time, vreg, fb, frequencies, start, stop, 1 / ring)]
    for value, expected in zip(found, gains):
        assert abs(value) == pytest.approx(abs(expected), rel=0.012)
        assert np.angle(value) == pytest.approx(np.angle(expected), abs=math.radians(1.0))


def test_tone_ratios_refuse_a_short_window():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        tone_ratios(time, np.ones(101), np.ones(101), [1e8], 0.5e-9, 1e-9, 0.1e-9)

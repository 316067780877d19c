import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pllmeas import MeasurementError, loop

REFERENCE = 250e6
PUMP, KVCO, RATIO, R1, C1 = 44e-6, 22e9, 16, 1250.0, 53e-12
# C2 and the regulator pole out of the way, so the loop is Icp Kv (1 + s R1 C1) / (N C1 s^2)
BARE = dict(pump=PUMP, kvco=KVCO, ratio=RATIO, r1=R1, c1=C1, c2=1e-20, pole=1e16)
DESIGN = dict(pump=PUMP, kvco=KVCO, ratio=RATIO, r1=R1, c1=C1, c2=2.65e-12, pole=5.09e9)
GAIN = PUMP * KVCO / (RATIO * C1)
TAU = R1 * C1


def test_continuous_crossover_and_margin_of_the_bare_loop():
    # |L| = K sqrt(1 + (w tau)^2) / w^2 = 1 has a closed form, and the margin is atan(w tau)
    omega = math.sqrt((GAIN ** 2 * TAU ** 2 + math.sqrt(GAIN ** 4 * TAU ** 4 + 4 * GAIN ** 2)) / 2)
    frequency, margin = loop.crossover(REFERENCE, sampled=False, **BARE)
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(omega * TAU)), abs=1e-4)


def test_sampled_crossover_of_the_bare_loop_against_the_alias_sums_in_closed_form():
    # sum over k of 1/(j(w + k wr))^2 = -(T/2)^2 / sin^2(wT/2), and of 1/(j(w + k wr)) = -j (T/2) cot(wT/2)
    period = 1 / REFERENCE

    def sampled(omega):
        half = omega * period / 2
        return GAIN * (-(period / 2) ** 2 / math.sin(half) ** 2 - 1j * TAU * (period / 2) / math.tan(half))

    omega = brentq(lambda w: abs(sampled(w)) - 1, 2 * math.pi * 1e5, math.pi * REFERENCE * 0.99)
    frequency, margin = loop.crossover(REFERENCE, **BARE)
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(180 + math.degrees(np.angle(sampled(omega))), abs=0.01)


def test_sampling_costs_phase_and_the_regulator_pole_more():
    continuous = loop.crossover(REFERENCE, sampled=False, **DESIGN)
    sampled = loop.crossover(REFERENCE, **DESIGN)
    slow_regulator = loop.crossover(REFERENCE, **(DESIGN | {"pole": 250e6}))
    assert 10e6 < sampled[0] < 13e6
    assert 0.5 < continuous[1] - sampled[1] < 4
    assert slow_regulator[1] < sampled[1] - 1


def test_twice_the_pump_nearly_doubles_the_crossover():
    single = loop.crossover(REFERENCE, **DESIGN)[0]
    double = loop.crossover(REFERENCE, **(DESIGN | {"pump": 2 * PUMP}))[0]
    assert 1.7 < double / single < 2.1


@pytest.mark.parametrize("name", ["pump", "kvco", "ratio", "r1", "c1", "c2", "pole"])
def test_a_missing_or_non_positive_block_fails(name):
    with pytest.raises(MeasurementError):
        loop.crossover(REFERENCE, **(DESIGN | {name: -1.0}))
    with pytest.raises(MeasurementError):
        loop.crossover(REFERENCE, **{key: value for key, value in DESIGN.items() if key != name})


def test_a_loop_without_a_crossover_fails():
    with pytest.raises(MeasurementError):
        loop.crossover(REFERENCE, **(DESIGN | {"pump": 1e-15}))


VCTRL = np.array([0.34, 0.3925, 0.445, 0.4975, 0.55])


def test_tuning_slope_of_a_quadratic_is_exact_inside():
    frequency = 1e9 + 20e9 * VCTRL + 8e9 * VCTRL ** 2
    for at in (0.35, 0.40, 0.43, 0.47, 0.54):
        assert loop.tuning_slope(VCTRL, frequency, at) == pytest.approx(20e9 + 16e9 * at, rel=1e-9)


def test_tuning_slope_beyond_the_ends_is_the_end_segment():
    frequency = np.array([1.0, 2.0, 3.5, 5.5, 8.0]) * 1e9
    assert loop.tuning_slope(VCTRL, frequency, 0.30) == pytest.approx(1e9 / 0.0525)
    assert loop.tuning_slope(VCTRL, frequency, 0.60) == pytest.approx(2.5e9 / 0.0525)


def test_tuning_curve_of_a_cubic_known_at_a_quarter_segment():
    # quadratics through x = 0, 1, 2 and 1, 2, 3 of y = x^3 are 3x^2 - 2x and 6x^2 - 11x + 6, blended 3:1 at 1.25
    points, cubic = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 1.0, 8.0, 27.0])
    value, slope = loop.tuning_curve(points, cubic, 1.25)
    assert value == pytest.approx(0.75 * 2.1875 + 0.25 * 1.625, rel=1e-12)
    assert slope == pytest.approx(0.75 * 5.5 + 0.25 * 4.0 + (1.625 - 2.1875), rel=1e-12)
    assert loop.tuning_curve(points, cubic, 0.5)[0] == pytest.approx(3 * 0.25 - 2 * 0.5, rel=1e-12)
    assert loop.tuning_curve(points, cubic, 2.5)[0] == pytest.approx(6 * 6.25 - 27.5 + 6, rel=1e-12)


# band 0 of the tt fit, curved enough that the nearest three points gave a step of about 0.1% at segment middles
BAND0 = np.array([3.3621, 5.1358, 6.9214, 8.6300, 10.2411]) * 1e9


@pytest.mark.parametrize("at", list(VCTRL[1:-1]) + list((VCTRL[1:] + VCTRL[:-1]) / 2))
def test_tuning_curve_and_slope_are_continuous_at_points_and_middles(at):
    below, above = [loop.tuning_curve(VCTRL, BAND0, at + side * 1e-9) for side in (-1, 1)]
    assert above[0] == pytest.approx(below[0], rel=1e-6)
    assert above[1] == pytest.approx(below[1], rel=1e-4)


@pytest.mark.parametrize("at", [0.30, 0.35, 0.37, 0.41, 0.445, 0.46, 0.52, 0.549, 0.60])
def test_tuning_slope_is_the_derivative_of_the_curve(at):
    step = 1e-7
    above, below = (loop.tuning_curve(VCTRL, BAND0, at + side * step)[0] for side in (1, -1))
    numeric = (above - below) / (2 * step)
    assert loop.tuning_slope(VCTRL, BAND0, at) == pytest.approx(numeric, rel=1e-5)


def test_tuning_curve_passes_through_the_points():
    for vctrl, frequency in zip(VCTRL, BAND0):
        assert loop.tuning_curve(VCTRL, BAND0, vctrl)[0] == pytest.approx(frequency, rel=1e-12)


@pytest.mark.parametrize("vctrl, frequency", [
    (VCTRL[::-1], np.linspace(1e9, 5e9, 5)),                 # points in the wrong order
    (VCTRL[:2], np.array([1e9, 2e9])),                        # too few
    (VCTRL, np.array([1e9, 2e9, float("nan"), 4e9, 5e9])),    # garbled
])
def test_tuning_slope_of_bad_points_fails(vctrl, frequency):
    with pytest.raises(MeasurementError):
        loop.tuning_slope(vctrl, frequency, 0.44)

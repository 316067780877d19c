import numpy as np
import pytest

from pllmeas import MeasurementError
from pllmeas.spur import Point, balance, interpolate, ripple, secant, spur_dbc, worst

PS = 1e-12
NS = 1e-9
FC = 1e-15
FREF = 250e6
PERIOD = 1 / FREF


def uneven(start, stop, points=3001, seed=5):
    t = np.sort(np.random.default_rng(seed).uniform(start, stop, points))
    return np.unique(np.concatenate(([start], t, [stop])))


def pulse_ripple(t, first, rise=50 * PS, width=150 * PS):
    """A periodic trapezoid pulse of height 1, rich in harmonics as a pump's ripple is."""
    phase = (t - first) % PERIOD
    return np.interp(phase, [0, rise, rise + width, 2 * rise + width, PERIOD], [0, 1, 1, 0, 0])


def fundamental(function, start):
    """Peak amplitude of the fundamental by a dense uniform sum over one period, independent of the bench's fit."""
    dense = np.linspace(start, start + PERIOD, 2_000_001)[:-1]
    return abs(2 * np.mean(function(dense) * np.exp(-2j * np.pi * FREF * dense)))


def test_ripple_reads_a_known_fundamental_under_drift():
    t = uneven(0, 3 * PERIOD)
    start = 1.25 * PERIOD
    values = 0.45 + 2e-3 / NS * t * 1e-3 + 40e-6 * np.cos(2 * np.pi * FREF * (t - start) + 0.8)
    found = ripple(t, values, FREF, start)
    assert abs(found) == pytest.approx(40e-6, rel=0.01)


def test_ripple_of_pulses_with_drift():
    t = uneven(0, 3 * PERIOD, points=12001)
    start = 1.25 * PERIOD
    expected = fundamental(lambda t: 100e-6 * pulse_ripple(t, 0.3 * PERIOD), start)
    values = 0.45 + 100e-6 * pulse_ripple(t, 0.3 * PERIOD) + 5e-6 * t / PERIOD
    assert abs(ripple(t, values, FREF, start)) == pytest.approx(expected, rel=0.01)


def test_ripple_catches_half_and_double():
    t = uneven(0, 3 * PERIOD)
    values = 30e-6 * np.sin(2 * np.pi * FREF * t)
    found = abs(ripple(t, values, FREF, PERIOD))
    assert found != pytest.approx(15e-6, rel=0.1)
    assert found != pytest.approx(60e-6, rel=0.1)


def test_ripple_outside_the_record_fails():
    t = uneven(0, 1.5 * PERIOD)
    with pytest.raises(MeasurementError):
        ripple(t, np.zeros_like(t), FREF, PERIOD)


def test_ripple_garbled_input_fails():
    t = uneven(0, 3 * PERIOD)
    values = np.zeros_like(t)
    values[10] = np.nan
    with pytest.raises(MeasurementError):
        ripple(t, values, FREF, PERIOD)
    with pytest.raises(MeasurementError):
        ripple(t[:-1], np.zeros_like(t), FREF, PERIOD)
    with pytest.raises(MeasurementError):
        ripple([], [], FREF, 0)


def test_spur_of_a_known_fm_case():
    # 16 GHz/V and 62.5 uV give 1 MHz of deviation, index 4e-3 at 250 MHz, sidebands 2e-3: -53.98 dBc
    assert spur_dbc(16e9, 62.5e-6, FREF) == pytest.approx(20 * np.log10(2e-3), abs=0.01)
    assert spur_dbc(16e9, 62.5e-6, FREF) == pytest.approx(-53.98, abs=0.01)


def test_spur_catches_a_factor_of_two():
    base = spur_dbc(16e9, 62.5e-6, FREF)
    assert spur_dbc(32e9, 62.5e-6, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(16e9, 125e-6, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(16e9, 62.5e-6, 2 * FREF) - base == pytest.approx(-6.02, abs=0.01)


def test_spur_refuses_missing_or_bad_values():
    for kvco, amplitude in ((0, 1e-6), (16e9, 0), (-1, 1e-6), (None, 1e-6), (16e9, float("nan"))):
        with pytest.raises(MeasurementError):
            spur_dbc(kvco, amplitude, FREF)


def line(offset, slope=60e-6, zero=23 * PS):
    return slope * (offset - zero)


def test_secant_on_a_line():
    assert secant((-10 * PS, line(-10 * PS)), (10 * PS, line(10 * PS))) == pytest.approx(23 * PS, abs=1e-3 * PS)
    assert secant((10 * PS, line(10 * PS)), (-10 * PS, line(-10 * PS))) == pytest.approx(23 * PS, abs=1e-3 * PS)


def test_secant_refuses_a_flat_or_single_point():
    with pytest.raises(MeasurementError):
        secant((0, 1 * FC), (10 * PS, 1 * FC))
    with pytest.raises(MeasurementError):
        secant((5 * PS, 1 * FC), (5 * PS, 2 * FC))
    with pytest.raises(MeasurementError):
        secant(("x", 1 * FC), (5 * PS, 2 * FC))


def point(offset, zero=23 * PS):
    return Point(offset, line(offset, zero=zero), complex(offset / PS * 1e-6, -offset / PS * 2e-6))


def test_balance_within_reach():
    offset, found = balance(point(20 * PS), point(24 * PS), 4 * PS)
    assert offset == pytest.approx(23 * PS, abs=1e-3 * PS)
    assert found == pytest.approx(complex(23e-6, -46e-6))
    offset, found = balance(point(24 * PS), point(20 * PS), 4 * PS)
    assert offset == pytest.approx(23 * PS, abs=1e-3 * PS)
    assert found == pytest.approx(complex(23e-6, -46e-6))


def test_balance_extrapolates_only_within_reach():
    offset, found = balance(point(26 * PS), point(30 * PS), 4 * PS)
    assert offset == pytest.approx(23 * PS, abs=1e-3 * PS)
    assert found == pytest.approx(complex(23e-6, -46e-6))
    offset, found = balance(point(0), point(4 * PS), 4 * PS)
    assert offset == pytest.approx(23 * PS, abs=1e-3 * PS)
    assert found is None


def test_balance_on_a_negative_offset():
    offset, found = balance(point(-40 * PS, zero=-35 * PS), point(-36 * PS, zero=-35 * PS), 4 * PS)
    assert offset == pytest.approx(-35 * PS, abs=1e-3 * PS)
    assert found is not None


def test_balance_converges_across_a_kink():
    # steeper on the up side than the dn side, as a pump with unequal sides gives; the first pair sits on
    # the wrong side of the kink, and the next pair around its estimate lands on the right side
    def kinked(offset):
        return 80e-6 * offset + 0.4 * FC if offset > 0 else 40e-6 * offset + 0.4 * FC

    pair = [Point(x, kinked(x), 0j) for x in (0, 4 * PS)]
    offset, found = balance(*pair, 4 * PS)
    assert found is None
    assert offset == pytest.approx(-5 * PS, abs=1e-3 * PS)
    pair = [Point(x, kinked(x), 0j) for x in (offset, offset + 4 * PS)]
    offset, found = balance(*pair, 4 * PS)
    assert offset == pytest.approx(-10 * PS, abs=1e-3 * PS)
    assert found is None
    pair = [Point(x, kinked(x), 0j) for x in (offset, offset + 4 * PS)]
    offset, found = balance(*pair, 4 * PS)
    assert offset == pytest.approx(-10 * PS, abs=1e-3 * PS)
    assert found is not None


def test_balance_refuses_a_flat_pair_or_bad_reach():
    with pytest.raises(MeasurementError):
        balance(Point(0, 1 * FC, 0j), Point(4 * PS, 1 * FC, 0j), 4 * PS)
    with pytest.raises(MeasurementError):
        balance(point(0), point(4 * PS), -1 * PS)


def test_interpolate_between_points():
    first, second = Point(20 * PS, 0, 2e-6 + 1e-6j), Point(26 * PS, 0, 8e-6 - 1e-6j)
    assert interpolate(first, second, 23 * PS) == pytest.approx(5e-6 + 0j)
    assert interpolate(second, first, 23 * PS) == pytest.approx(5e-6 + 0j)
    with pytest.raises(MeasurementError):
        interpolate(first, first, 23 * PS)


def test_worst_in_both_orders():
    assert worst([-60.0, -40.0]) == 1
    assert worst([-40.0, -60.0]) == 0
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([-40.0, float("nan")])

import numpy as np
import pytest

from pllmeas import MeasurementError
from pllmeas.tone import tone

F = 10e6


def record(amplitude, phase, offset=0.0, slope=0.0, periods=1.0, points=701, frequency=F):
    # uneven steps, as a transient writes them
    t = np.sort(np.random.default_rng(3).uniform(0, periods / frequency, points))
    t = np.concatenate(([0.0], t, [periods / frequency]))
    t = np.unique(t)
    return t, offset + slope * t + amplitude * np.cos(2 * np.pi * frequency * t + phase)


def test_amplitude_and_phase():
    t, v = record(3.5e-3, 0.6, offset=0.7)
    a = tone(t, v, F)
    assert abs(a) == pytest.approx(3.5e-3, rel=2e-3)
    assert np.angle(a) == pytest.approx(0.6, abs=3e-3)


def test_sine_lags_cosine_by_a_quarter_period():
    t = np.linspace(0, 1 / F, 2001)
    assert np.angle(tone(t, np.sin(2 * np.pi * F * t), F)) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_drift_is_removed():
    t, v = record(1e-3, -1.1, offset=0.45, slope=2e4, periods=1.0)
    a = tone(t, v, F)
    assert abs(a) == pytest.approx(1e-3, rel=5e-3)
    assert np.angle(a) == pytest.approx(-1.1, abs=5e-3)


def test_half_period_window():
    t, v = record(2e-3, 0.3, offset=0.2, slope=-1e4, periods=0.5)
    assert abs(tone(t, v, F)) == pytest.approx(2e-3, rel=2e-2)


def test_other_frequency_is_not_read():
    t, v = record(1e-3, 0.0, periods=4.0, frequency=2 * F)
    assert abs(tone(t, v, F)) < 1e-5


def test_window_inside_record():
    t, v = record(1e-3, 0.0, periods=3.0)
    assert abs(tone(t, v, F, start=1 / F, stop=2 / F)) == pytest.approx(1e-3, rel=2e-3)
    with pytest.raises(MeasurementError, match="not inside"):
        tone(t, v, F, start=-1e-9)


def test_short_or_garbled_input_fails():
    t, v = record(1e-3, 0.0, periods=0.4)
    with pytest.raises(MeasurementError, match="periods"):
        tone(t, v, F)
    t, v = record(1e-3, 0.0)
    v[5] = np.nan
    with pytest.raises(MeasurementError):
        tone(t, v, F)
    with pytest.raises(MeasurementError):
        tone(t[::-1], v[::-1], F)
    with pytest.raises(MeasurementError):
        tone(t, v[:-1], F)
    with pytest.raises(MeasurementError):
        tone(t, v, -F)

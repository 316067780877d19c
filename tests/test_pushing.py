import numpy as np
import pytest

from pllmeas import MeasurementError, pushing
from pllmeas.tone import tone

F = 10e6
RING = 4e9
SUPPLY = 0.7
RIPPLE = 0.01


def edge_train(depth, phase=0.0, stop=100e-9, carrier=RING):
    """Edges of a ring whose frequency is carrier (1 + depth cos(2 pi F t + phase)), from its integrated phase."""
    t = np.arange(0, stop, 0.25e-12)
    cycles = carrier * t + carrier * depth / (2 * np.pi * F) * (np.sin(2 * np.pi * F * t + phase) - np.sin(phase))
    whole = np.arange(1, int(cycles[-1]))
    return np.interp(whole, cycles, t)


def visits(times, count=5, dwell=1.5e-9, advance=0.3e-7 + 7.5e-9, start=3e-9):
    """Keep only the samples inside one dwell a round, as the bench visits a point."""
    keep = np.zeros(len(times), dtype=bool)
    for visit in range(count):
        begin = start + visit * advance
        keep |= (times >= begin) & (times < begin + dwell)
    return keep


def supply_tone(times, phase=0.0):
    return pushing.gapped_tone(times, SUPPLY * (1 + RIPPLE * np.cos(2 * np.pi * F * times + phase)), F)


# known answers

def test_modulation_read_back_from_a_contiguous_period():
    middle, frequency = pushing.cycle_frequencies(edge_train(2e-4, 0.4))
    mean, amplitude = pushing.gapped_tone(middle, frequency, F)
    assert mean == pytest.approx(RING, rel=1e-6)
    assert abs(amplitude) / mean == pytest.approx(2e-4, rel=0.02)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=0.02)


def test_agrees_with_tone_on_a_contiguous_record():
    middle, frequency = pushing.cycle_frequencies(edge_train(3e-4, -1.0))
    _, gapped = pushing.gapped_tone(middle, frequency, F)
    reference = tone(middle, frequency, F, ramp=True)
    assert abs(gapped) == pytest.approx(abs(reference), rel=0.01)
    assert np.angle(gapped) == pytest.approx(np.angle(reference), abs=0.01)


@pytest.mark.parametrize("depth", [1e-4, 5e-4, 1e-3])
def test_ratio_read_back_from_five_short_visits(depth):
    middle, frequency = pushing.cycle_frequencies(edge_train(depth, 0.9, stop=200e-9))
    keep = visits(middle)
    assert 20 < keep.sum() < 40
    frequency_mean, frequency_tone = pushing.gapped_tone(middle[keep], frequency[keep], F)
    supply_mean, supply_amplitude = supply_tone(middle[keep], 0.9)
    assert pushing.ratio(frequency_mean, frequency_tone, supply_mean, supply_amplitude) == pytest.approx(depth / RIPPLE, rel=0.03)


def test_factor_of_two_is_seen():
    middle, frequency = pushing.cycle_frequencies(edge_train(2e-4, 0.0, stop=200e-9))
    keep = visits(middle)
    single = pushing.gapped_tone(middle[keep], frequency[keep], F)
    middle, frequency = pushing.cycle_frequencies(edge_train(4e-4, 0.0, stop=200e-9))
    double = pushing.gapped_tone(middle[keep], frequency[keep], F)
    assert abs(double[1]) / abs(single[1]) == pytest.approx(2, rel=0.03)


def test_sign_and_quarter_period_are_seen():
    middle, frequency = pushing.cycle_frequencies(edge_train(3e-4, 0.0, stop=200e-9))
    keep = visits(middle)
    _, along = pushing.gapped_tone(middle[keep], frequency[keep], F)
    middle, frequency = pushing.cycle_frequencies(edge_train(-3e-4, 0.0, stop=200e-9))
    _, against = pushing.gapped_tone(middle[keep], frequency[keep], F)
    middle, frequency = pushing.cycle_frequencies(edge_train(3e-4, -np.pi / 2, stop=200e-9))
    _, lagging = pushing.gapped_tone(middle[keep], frequency[keep], F)
    assert abs(np.angle(along)) < 0.05
    assert abs(abs(np.angle(against)) - np.pi) < 0.05
    assert np.angle(lagging) == pytest.approx(-np.pi / 2, abs=0.05)


def test_drift_is_not_taken_for_the_tone():
    middle, frequency = pushing.cycle_frequencies(edge_train(2e-4, 0.3, stop=200e-9))
    keep = visits(middle)
    drifting = frequency * (1 + 5e-4 * middle / 200e-9)
    mean, amplitude = pushing.gapped_tone(middle[keep], drifting[keep], F)
    assert abs(amplitude) / mean == pytest.approx(2e-4, rel=0.03)


def test_cycle_means_remove_the_ring_ripple():
    t = np.arange(0, 100e-9, 1e-12)
    rail = 0.45 + 0.02 * np.sin(2 * np.pi * RING * t) + 70e-6 * np.cos(2 * np.pi * F * t)
    edges = np.arange(0, 100e-9 - 1 / RING, 1 / RING) + 0.1e-12
    middle, means = pushing.cycle_means(t, rail, edges)
    mean, amplitude = pushing.gapped_tone(middle, means, F)
    assert mean == pytest.approx(0.45, abs=1e-6)
    assert abs(amplitude) == pytest.approx(70e-6, rel=0.01)


def test_rejection_in_db():
    assert pushing.rejection_db(7e-5, 7e-3) == pytest.approx(-40.0)
    assert pushing.rejection_db(complex(0, -7e-5), 7e-3) == pytest.approx(-40.0)
    with pytest.raises(MeasurementError):
        pushing.rejection_db(7e-5, 0.0)
    with pytest.raises(MeasurementError):
        pushing.rejection_db(0.0, 7e-3)


# worst pick

def test_worst_in_both_orders():
    assert pushing.worst({"b1_lo": 0.02, "b6_hi": 0.05}) == ("b6_hi", 0.05)
    assert pushing.worst({"b6_hi": 0.05, "b1_lo": 0.02}) == ("b6_hi", 0.05)
    assert pushing.worst({"a": -39.0, "b": -34.5}) == ("b", -34.5)
    assert pushing.worst({"b": -34.5, "a": -39.0}) == ("b", -34.5)


def test_worst_refuses_missing_or_garbled_figures():
    with pytest.raises(MeasurementError):
        pushing.worst({})
    with pytest.raises(MeasurementError):
        pushing.worst({"a": 0.01, "b": float("nan")})
    with pytest.raises(MeasurementError):
        pushing.worst({"a": 0.01, "b": "none"})


# garbled or short input

def test_garbled_or_short_input_fails():
    middle, frequency = pushing.cycle_frequencies(edge_train(2e-4, 0.0, stop=200e-9))
    keep = visits(middle)
    with pytest.raises(MeasurementError, match="samples"):
        pushing.gapped_tone(middle[:5], frequency[:5], F)
    with pytest.raises(MeasurementError, match="span"):
        pushing.gapped_tone(middle[middle < 40e-9], frequency[middle < 40e-9], F)
    one_visit = visits(middle, count=1, dwell=60e-9)
    with pytest.raises(MeasurementError):
        pushing.gapped_tone(middle[one_visit], frequency[one_visit], F)
    with pytest.raises(MeasurementError):
        pushing.gapped_tone(middle[keep], frequency[keep][:-1], F)
    broken = frequency[keep].copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        pushing.gapped_tone(middle[keep], broken, F)
    with pytest.raises(MeasurementError):
        pushing.gapped_tone(middle[keep], frequency[keep], -F)
    with pytest.raises(MeasurementError):
        pushing.cycle_frequencies([1e-9])
    with pytest.raises(MeasurementError):
        pushing.cycle_frequencies([2e-9, 1e-9, 3e-9])


def test_visits_at_the_same_phase_fail():
    middle, frequency = pushing.cycle_frequencies(edge_train(2e-4, 0.0, stop=400e-9))
    keep = visits(middle, count=4, advance=100e-9)
    with pytest.raises(MeasurementError, match="told from the drift"):
        pushing.gapped_tone(middle[keep], frequency[keep], F)


def test_ratio_refuses_a_supply_without_ripple():
    with pytest.raises(MeasurementError):
        pushing.ratio(4e9, 1e6, 0.7, 0.0)
    with pytest.raises(MeasurementError):
        pushing.ratio(0.0, 1e6, 0.7, 7e-3)

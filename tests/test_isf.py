from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasurementError
from pllmeas import isf

F0 = 4e9
T0 = 1 / F0
CASES = Path(__file__).resolve().parent / "cases"


def random_walk(step_rms, cycles, seed):
    steps = np.random.default_rng(seed).normal(0, step_rms, cycles)
    phase = np.concatenate(([0.0], np.cumsum(steps)))
    return np.arange(cycles + 1) * T0 - phase * T0 / (2 * np.pi) + 3e-9


# phase noise from edge times

def test_random_walk_reads_back_within_1_db():
    step_rms = 2e-3
    offsets, level = isf.phase_noise(random_walk(step_rms, 32768, seed=11), segments=8)
    expected = step_rms ** 2 * F0 / (4 * np.pi ** 2 * offsets ** 2)
    for low, high in ((20e6, 60e6), (60e6, 200e6)):
        ratio = isf.band_mean(offsets, level / expected, low, high)
        assert abs(10 * np.log10(ratio)) < 1.0


def test_twice_the_step_reads_6_db_up():
    offsets, small = isf.phase_noise(random_walk(1e-3, 16384, seed=5), segments=4)
    _, large = isf.phase_noise(random_walk(2e-3, 16384, seed=5), segments=4)
    gap = 10 * np.log10(isf.band_mean(offsets, large, 20e6, 200e6) / isf.band_mean(offsets, small, 20e6, 200e6))
    assert gap == pytest.approx(6.02, abs=0.05)


def test_frequency_offset_is_removed():
    edges = random_walk(1e-3, 8192, seed=2)
    offsets, plain = isf.phase_noise(edges, segments=2)
    _, faster = isf.phase_noise(edges * 0.999, segments=2)
    assert isf.band_mean(offsets, faster, 20e6, 200e6) == pytest.approx(
        isf.band_mean(offsets, plain, 20e6, 200e6) / 0.999, rel=1e-3)


def test_too_few_edges_and_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        isf.phase_noise(np.arange(40) * T0)
    edges = random_walk(1e-3, 1024, seed=1)
    edges[500] = edges[499]
    with pytest.raises(MeasurementError):
        isf.phase_noise(edges)
    with pytest.raises(MeasurementError):
        isf.phase_noise([0.0, float("nan")] + list(np.arange(2, 200) * T0))


def test_band_mean_needs_bins():
    with pytest.raises(MeasurementError):
        isf.band_mean(np.arange(1, 100) * 1e6, np.ones(99), 10.5e6, 12.5e6)


# phase steps from a kicked run and its twin

def edge_train(cycles=60, per_cycle=6):
    return np.arange(cycles * per_cycle) * T0 / per_cycle + 1e-9


def test_known_phase_step_reads_back_with_its_sign():
    reference = edge_train()
    kicks = np.array([1e-9 + 10.3 * T0, 1e-9 + 30.6 * T0])
    kicked = reference.copy()
    # +0.02 rad at the first kick (edges earlier), -0.05 rad at the second
    kicked[reference > kicks[0]] -= 0.02 / (2 * np.pi) * T0
    kicked[reference > kicks[1]] += 0.05 / (2 * np.pi) * T0
    steps, spreads = isf.phase_steps(reference, kicked, kicks, T0, 1.5 * T0)
    assert steps == pytest.approx([0.02, -0.05], abs=1e-9)
    assert np.all(spreads < 1e-9)


def test_guard_keeps_out_an_edge_the_next_kick_moves():
    reference = edge_train()
    kicks = np.array([1e-9 + 10.3 * T0, 1e-9 + 20.6 * T0])
    kicked = reference.copy()
    kicked[reference > kicks[0]] -= 0.02 / (2 * np.pi) * T0
    # the edge just before the second kick, moved by its ramp
    last = np.flatnonzero(reference < kicks[1])[-1]
    kicked[last] -= 0.01 * T0
    steps, spreads = isf.phase_steps(reference, kicked, kicks, T0, 1.5 * T0, guard=0.1 * T0)
    assert steps[0] == pytest.approx(0.02, abs=1e-9)
    assert spreads[0] < 1e-9
    _, unguarded = isf.phase_steps(reference, kicked, kicks, T0, 1.5 * T0)
    assert unguarded[0] == pytest.approx(2 * np.pi * 0.01, rel=1e-6)


def test_phase_step_in_the_other_order():
    reference = edge_train()
    kicks = np.array([1e-9 + 10.3 * T0, 1e-9 + 30.6 * T0])
    kicked = reference.copy()
    kicked[reference > kicks[0]] += 0.05 / (2 * np.pi) * T0
    kicked[reference > kicks[1]] -= 0.02 / (2 * np.pi) * T0
    steps, _ = isf.phase_steps(reference, kicked, kicks, T0, 1.5 * T0)
    assert steps == pytest.approx([-0.05, 0.02], abs=1e-9)


def test_unsettled_kick_shows_its_spread():
    reference = edge_train()
    kicks = np.array([1e-9 + 10.3 * T0])
    kicked = reference.copy()
    after = reference > kicks[0] + 1.5 * T0
    kicked[after] -= np.linspace(0, 0.01, np.count_nonzero(after)) * T0
    _, spreads = isf.phase_steps(reference, kicked, kicks, T0, 1.5 * T0)
    assert spreads[0] == pytest.approx(2 * np.pi * 0.01, rel=1e-6)


def test_mismatched_edges_fail():
    reference = edge_train()
    with pytest.raises(MeasurementError):
        isf.phase_steps(reference, reference[:-1], [2e-9], T0, T0)
    moved = reference.copy()
    moved[100:] += T0 / 3
    with pytest.raises(MeasurementError):
        isf.phase_steps(reference, moved, [2e-9], T0, T0)
    with pytest.raises(MeasurementError):
        isf.phase_steps(reference, reference, [reference[-1] - 0.1 * T0], T0, T0)


def test_kick_phases():
    rising = np.arange(10) * T0
    assert isf.kick_phases(rising, [2.25 * T0, 5.9 * T0]) == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasurementError):
        isf.kick_phases(rising, [9.5 * T0])


# Fourier coefficients and cycle figures

def test_fourier_of_a_cosine_and_a_sine():
    phases = np.sort(np.random.default_rng(4).uniform(0, 1, 400))
    values = 0.3 + np.cos(2 * np.pi * phases) + 0.5 * np.sin(2 * np.pi * 2 * phases)
    c = isf.fourier(phases, values, 3)
    assert c[0].real == pytest.approx(0.3, abs=1e-3)
    assert c[1] == pytest.approx(0.5, abs=1e-3)
    # sin(2 pi 2 x) = (e^{j..} - e^{-j..}) / 2j, so c_2 = -0.25 j
    assert c[2] == pytest.approx(-0.25j, abs=1e-3)
    assert abs(c[3]) < 1e-3


def test_fourier_is_exact_for_straight_lines():
    phases = np.array([0.0, 0.1, 0.2, 0.35, 0.5, 0.6, 0.75, 0.9])
    values = np.array([0.0, 1.0, 0.0, 0.0, -2.0, 0.0, 0.0, 0.0])
    fine = np.linspace(0, 1, 200001)[:-1]
    line = isf.interpolate(phases, values, fine)
    for n, value in enumerate(isf.fourier(phases, values, 4)):
        assert value == pytest.approx(np.mean(line * np.exp(-2j * np.pi * n * fine)), abs=1e-5)
    assert isf.cycle_rms(phases, values) == pytest.approx(np.sqrt(np.mean(line ** 2)), rel=1e-4)
    assert isf.cycle_mean(phases, values) == pytest.approx(np.mean(line), abs=1e-5)


def test_interpolation_wraps_over_the_cycle():
    phases = np.arange(8) / 8 + 0.05
    values = np.arange(8.0)
    assert isf.interpolate(phases, values, [0.0])[0] == pytest.approx(7 + 0.6 * (0 - 7))
    assert isf.interpolate(phases, values, [1.05 + 1 / 8])[0] == pytest.approx(1.0)


def test_isf_samples_garbled_or_short_fail():
    with pytest.raises(MeasurementError):
        isf.fourier([0.1, 0.2, 0.3], [1, 2, 3], 1)
    with pytest.raises(MeasurementError):
        isf.fourier(np.arange(8) / 8 + 0.5, np.ones(8), 1)
    with pytest.raises(MeasurementError):
        isf.fourier(np.arange(8) / 8, np.ones(7), 1)
    with pytest.raises(MeasurementError):
        isf.fourier(np.arange(8) / 8, ["1"] * 7 + ["x"], 1)
    with pytest.raises(MeasurementError):
        isf.fourier(np.arange(8) / 8, np.ones(8), -1)


# rail noise through the rail ISF

def flat(level):
    return lambda frequency: np.full(np.shape(frequency), level)


def test_constant_isf_gives_equation_3_2():
    # the thesis's equation 3.2 with Table I's 12.9 nV/rtHz and a gain typed in here
    gain, density = 18e9, 12.9e-9 ** 2
    offsets = np.array([1e6, 1e7, 1e8])
    level = isf.rail_phase_noise(offsets, F0, [2 * np.pi * gain], flat(density))
    assert level == pytest.approx(gain ** 2 * density / (2 * offsets ** 2), rel=1e-12)


def test_twice_the_gain_is_6_db_and_the_sign_does_not_matter():
    offsets = np.array([1e7])
    one = isf.rail_phase_noise(offsets, F0, [2 * np.pi * 1e9], flat(1e-16))
    two = isf.rail_phase_noise(offsets, F0, [2 * np.pi * 2e9], flat(1e-16))
    negative = isf.rail_phase_noise(offsets, F0, [-2 * np.pi * 2e9], flat(1e-16))
    assert two / one == pytest.approx(4.0)
    assert negative == pytest.approx(two)


def test_folding_adds_each_harmonic_from_both_sides():
    offsets = np.array([1e7])
    base = isf.rail_phase_noise(offsets, F0, [2 * np.pi * 1e9], flat(1e-16))
    folded = isf.rail_phase_noise(offsets, F0, [2 * np.pi * 1e9, np.pi * 1e9], flat(1e-16))
    # |c_1|^2 from n = 1 and n = -1: 2 * (1/4) of |c_0|^2
    assert folded / base == pytest.approx(1.5)
    # noise that stops below the ring frequency does not fold
    low_pass = isf.rail_phase_noise(offsets, F0, [2 * np.pi * 1e9, np.pi * 1e9],
                                    lambda f: np.where(np.asarray(f) < F0 / 2, 1e-16, 0.0))
    assert low_pass / base == pytest.approx(1.0)


def test_pwl_density_matches_the_samples():
    interval, sigma = 100e-12, 3e-3
    assert isf.pwl_density(0.0, sigma, interval) == pytest.approx(2 * sigma ** 2 * interval)
    assert isf.pwl_density(1 / interval, sigma, interval) == pytest.approx(0.0, abs=1e-30)
    # the mean square of the straight-line signal is 2/3 of the samples'
    f = np.linspace(0, 40 / interval, 400001)
    assert np.trapezoid(isf.pwl_density(f, sigma, interval), f) == pytest.approx(2 / 3 * sigma ** 2, rel=1e-3)


def test_sample_density_reads_the_record():
    interval, sigma = 100e-12, 2e-3
    values = np.random.default_rng(7).normal(0, sigma, 200000)
    nominal = isf.pwl_density(0.0, sigma, interval)
    assert isf.sample_density(values, interval, 20e6, 200e6) == pytest.approx(nominal, rel=0.05)
    assert isf.sample_density(2 * values, interval, 20e6, 200e6) == pytest.approx(
        4 * isf.sample_density(values, interval, 20e6, 200e6))
    # a tone inside the band raises it, one outside does not
    time = np.arange(len(values)) * interval
    inside = values + 0.01 * np.sin(2 * np.pi * 100e6 * time)
    outside = values + 0.01 * np.sin(2 * np.pi * 1e9 * time)
    assert isf.sample_density(inside, interval, 20e6, 200e6) > 2 * nominal
    assert isf.sample_density(outside, interval, 20e6, 200e6) == pytest.approx(nominal, rel=0.05)
    with pytest.raises(MeasurementError):
        isf.sample_density(values[:10], interval, 20e6, 200e6)


def test_rail_prediction_rejects_bad_input():
    with pytest.raises(MeasurementError):
        isf.rail_phase_noise([0.0, 1e6], F0, [1.0], flat(1e-16))
    with pytest.raises(MeasurementError):
        isf.rail_phase_noise([1e6], F0, [], flat(1e-16))
    with pytest.raises(MeasurementError):
        isf.rail_phase_noise([1e6], F0, [1.0], flat(-1e-16))


# own phase noise

def test_white_node_noise_gives_mean_square_isf():
    phases = np.arange(16) / 16
    gamma = np.atleast_2d(1e13 * np.sin(2 * np.pi * phases))
    white = np.full_like(gamma, 1e-22)
    thermal, flicker = isf.own_phase_noise(gamma, white, np.zeros_like(gamma))
    assert thermal == pytest.approx(0.5e26 * 1e-22 / (8 * np.pi ** 2))
    assert flicker == 0.0


def test_flicker_takes_the_squared_mean_and_nodes_add():
    phases = np.arange(16) / 16
    gamma = np.vstack([1e13 * (0.2 + np.sin(2 * np.pi * phases))] * 2)
    flicker = np.full_like(gamma, 4e-16)
    _, b = isf.own_phase_noise(gamma, np.zeros_like(gamma), flicker)
    assert b == pytest.approx(2 * (0.2e13 * 2e-8) ** 2 / (8 * np.pi ** 2))


def test_noise_where_the_isf_is_small_counts_less():
    phases = np.arange(16) / 16
    gamma = np.atleast_2d(np.where(phases < 0.5, 1e13, 0.0))
    early = np.atleast_2d(np.where(phases < 0.5, 1e-22, 0.0))
    late = np.atleast_2d(np.where(phases < 0.5, 0.0, 1e-22))
    zero = np.zeros_like(gamma)
    assert isf.own_phase_noise(gamma, early, zero)[0] > 0
    assert isf.own_phase_noise(gamma, late, zero)[0] == 0.0


def test_own_noise_rejects_bad_shapes_and_values():
    with pytest.raises(MeasurementError):
        isf.own_phase_noise(np.ones((3, 16)), np.ones((3, 15)), np.ones((3, 16)))
    with pytest.raises(MeasurementError):
        isf.own_phase_noise(np.ones((3, 16)), -np.ones((3, 16)), np.ones((3, 16)))
    with pytest.raises(MeasurementError):
        isf.own_phase_noise(np.ones((3, 4)), np.ones((3, 4)), np.ones((3, 4)))


def test_split_noise_separates_white_and_flicker():
    frequency = np.logspace(4, 9, 6)
    white, flicker = isf.split_noise(frequency, 5e-22 + 2.5e-16 / frequency)
    assert white == pytest.approx(5e-22, rel=1e-6)
    assert flicker == pytest.approx(2.5e-16, rel=1e-6)
    with pytest.raises(MeasurementError):
        isf.split_noise(frequency, np.zeros(6))
    with pytest.raises(MeasurementError):
        isf.split_noise(frequency[::-1], np.ones(6))


# flicker from independent devices

def halves():
    phases = np.arange(16) / 16
    return phases < 0.5, np.where(phases < 0.5, 1e13, -1e13)


def test_one_shared_source_cancels_and_two_independent_ones_do_not():
    early, gamma = halves()
    shared = isf.flicker_phase_noise(gamma, np.full(16, 1e-16))
    assert shared == pytest.approx(0.0, abs=1e-30)
    # the PMOS carries the first half, the NMOS the second
    apart = isf.flicker_phase_noise(np.vstack([gamma, gamma]), np.vstack([np.where(early, 1e-16, 0.0),
                                                                         np.where(early, 0.0, 1e-16)]))
    assert apart == pytest.approx(2 * (0.5e13 * 1e-8) ** 2 / (8 * np.pi ** 2))


def test_flicker_of_independent_sources_reads_back_a_known_level():
    gamma = np.full((1, 16), 2e13)
    assert isf.flicker_phase_noise(gamma, np.full((1, 16), 3e-16)) == pytest.approx(4e26 * 3e-16 / (8 * np.pi ** 2))
    # twice the flicker power is twice the phase noise, twice the ISF four times
    assert isf.flicker_phase_noise(gamma, np.full((1, 16), 6e-16)) == pytest.approx(8e26 * 3e-16 / (8 * np.pi ** 2))
    assert isf.flicker_phase_noise(2 * gamma, np.full((1, 16), 3e-16)) == pytest.approx(16e26 * 3e-16 / (8 * np.pi ** 2))


def test_independent_flicker_rejects_bad_input():
    with pytest.raises(MeasurementError):
        isf.flicker_phase_noise(np.ones((2, 16)), np.ones((2, 15)))
    with pytest.raises(MeasurementError):
        isf.flicker_phase_noise(np.ones((2, 16)), -np.ones((2, 16)))
    with pytest.raises(MeasurementError):
        isf.flicker_phase_noise(np.ones((2, 16)), np.full((2, 16), np.nan))
    with pytest.raises(MeasurementError):
        isf.flicker_phase_noise(np.ones((2, 4)), np.ones((2, 4)))


def test_device_noise_is_read_per_device():
    frequency, total, devices = isf.read_device_noise(CASES / "isf_devices.txt")
    assert frequency.tolist() == [1e4, 1e5, 1e6]
    assert sorted(devices) == ["n.xring.nn1a", "n.xring.np1a"]
    pmos, nmos = devices["n.xring.np1a"][1], devices["n.xring.nn1a"][1]
    assert isf.flicker_level(frequency, pmos) == pytest.approx(1e-16, rel=1e-12)
    assert isf.flicker_level(frequency, nmos) == pytest.approx(4e-18, rel=1e-12)
    assert total[0] ** 2 == pytest.approx(1e-20 + 4e-22 + 4e-22 + 9e-22, rel=1e-12)


@pytest.mark.parametrize("case", ["isf_devices_cut.txt", "isf_devices_garbled.txt", "isf_devices_squared.txt",
                                  "isf_devices_complex.txt", "isf_devices_none.txt", "isf_devices_missing.txt"])
def test_bad_device_noise_fails(case):
    with pytest.raises(MeasurementError):
        isf.read_device_noise(CASES / case)


def test_flicker_level_rejects_bad_input():
    with pytest.raises(MeasurementError):
        isf.flicker_level([1e5, 1e4], [1e-10, 1e-10])
    with pytest.raises(MeasurementError):
        isf.flicker_level([1e4, 1e5], [1e-10])
    with pytest.raises(MeasurementError):
        isf.flicker_level([1e4, 1e5], [-1e-10, 1e-10])

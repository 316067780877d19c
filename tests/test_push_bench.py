import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError
from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
GHZ = 1e9
VDD = 0.7
MIDDLE = 0.445


def load_bench():
    spec = importlib.util.spec_from_file_location("push_bench", ROOT / "benches/push/push.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


push = load_bench()

# vmid frequencies and gains of the eight bands, fastest first
FREQUENCIES = [6.9 * GHZ, 5.2 * GHZ, 4.4 * GHZ, 3.7 * GHZ, 3.2 * GHZ, 2.9 * GHZ, 2.6 * GHZ, 2.3 * GHZ]
GAINS = [30 * GHZ, 24 * GHZ, 20 * GHZ, 18 * GHZ, 16 * GHZ, 14 * GHZ, 12 * GHZ, 10 * GHZ]


# band steps

def test_band_step_moves_a_band_to_its_neighbours():
    points = push.band_points(MIDDLE, 0.34, 0.55, FREQUENCIES, GAINS)
    # band 3: 0.7 GHz up to band 2 and 0.5 GHz down to band 4 at 18 GHz/V
    assert points[3] == pytest.approx((MIDDLE - 0.5 / 18, MIDDLE, MIDDLE + 0.7 / 18))
    # band 7 has no slower neighbour and takes band 6's spacing below as well
    assert points[7] == pytest.approx((MIDDLE - 0.3 / 10, MIDDLE, MIDDLE + 0.3 / 10))


def test_band_step_is_clamped_to_the_window():
    points = push.band_points(MIDDLE, 0.34, 0.49, FREQUENCIES, GAINS)
    # band 0 would go 1.7 GHz / 30 GHz/V = 57 mV either side, past 0.49 V
    assert points[0] == pytest.approx((MIDDLE - 1.7 / 30, MIDDLE, 0.49))
    narrow = push.band_points(MIDDLE, 0.43, 0.46, FREQUENCIES, GAINS)
    assert narrow[3] == pytest.approx((0.43, MIDDLE, 0.46))


def test_bands_out_of_order_fail():
    swapped = FREQUENCIES.copy()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(BenchError, match="not in order"):
        push.band_points(MIDDLE, 0.34, 0.55, swapped, GAINS)
    falling = GAINS.copy()
    falling[5] = -falling[5]
    with pytest.raises(BenchError):
        push.band_points(MIDDLE, 0.34, 0.55, FREQUENCIES, falling)


# schedule

def test_round_advance_is_kept_away_from_whole_and_half_periods():
    for length in np.arange(20e-9, 130e-9, 1.3e-9):
        advanced = push.round_length([length])
        assert advanced >= length
        advance = (advanced * push.RIPPLE_FREQUENCY) % 1
        assert any(low - 1e-9 <= advance <= high + 1e-9 for low, high in push.ADVANCE)
        assert advanced - length <= 0.41 / push.RIPPLE_FREQUENCY


def schedule():
    surveyed = {band: (FREQUENCIES[band], GAINS[band]) for band in push.BANDS}
    points = push.band_points(MIDDLE, 0.34, 0.55, FREQUENCIES, GAINS)
    return points, push.rippled_schedule(points, surveyed, MIDDLE)


def test_every_point_is_visited_each_round_after_the_same_point():
    points, dwells = schedule()
    assert dwells[0].name == "lead_in"
    assert dwells[0].vctrl == dwells[-1].vctrl and dwells[0].band == dwells[-1].band
    names = [dwell.name for dwell in dwells]
    names[0] = dwells[-1].name
    for band in push.BANDS:
        for offset in push.OFFSETS:
            visits = [index for index, name in enumerate(names) if name == f"b{band}_{offset}"]
            last = band == push.ROUND_ORDER[-1] and offset == push.OFFSETS[-1]
            assert len(visits) == push.ROUNDS + last
            assert len({names[index - 1] for index in visits if index > 0}) == 1
    for earlier, later in zip(dwells, dwells[1:]):
        assert later.start == pytest.approx(earlier.stop)
        assert later.start < later.settled < later.stop


def test_slow_points_get_whole_cycles():
    _, dwells = schedule()
    slowest = min((dwell for dwell in dwells[1:]), key=lambda dwell: dwell.stop - dwell.settled)
    assert slowest.stop - slowest.settled >= push.RECORD * (1 - 1e-9)
    band7 = [dwell for dwell in dwells if dwell.name == "b7_lo"][0]
    expected = push.expected_frequency(MIDDLE, FREQUENCIES[7], GAINS[7], band7.vctrl)
    assert (band7.stop - band7.settled) * expected >= push.RECORD_CYCLES


def test_pwl_holds_each_value_from_its_start():
    text = push.steps_of([0.4, 0.5, 0.3], [0.0, 1e-9, 3e-9], edge=5e-12)
    numbers = [float(value) for value in text.split()]
    assert numbers == pytest.approx([0, 0.4, 1e-9, 0.4, 1.005e-9, 0.5, 3e-9, 0.5, 3.005e-9, 0.3])


# the measurement on a synthetic run

def synthetic_wave(dwells, depths, rejection, step=1e-12, ring_ripple=0.02):
    """Ring nodes whose frequency follows each point's own carrier and depth, with a 1% supply ripple."""
    stop = dwells[-1].stop
    t = np.arange(0, stop + step, step)
    carrier = np.zeros_like(t)
    depth = np.zeros_like(t)
    level = np.zeros_like(t)
    for dwell in dwells:
        inside = (t >= dwell.start) & (t < dwell.stop + step / 2)
        band = dwell.band
        carrier[inside] = push.expected_frequency(MIDDLE, FREQUENCIES[band], GAINS[band], dwell.vctrl)
        depth[inside] = depths.get(dwell.name, 0.0)
        level[inside] = dwell.vctrl
    ripple = np.cos(2 * np.pi * push.RIPPLE_FREQUENCY * t)
    frequency = carrier * (1 + depth * ripple)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
    wave = {"time": t}
    for index, node in enumerate(push.NODES):
        wave[f"v({node})"] = level / 2 * (1 + np.sin(2 * np.pi * (cycles - index / 3)))
    wave["v(vreg)"] = level + ring_ripple * np.sin(2 * np.pi * cycles) + rejection * VDD * push.RIPPLE * ripple
    wave["v(vdd)"] = VDD * (1 + push.RIPPLE * ripple)
    return wave


def test_measure_reads_each_points_own_ratio():
    points, dwells = schedule()
    depths = {f"b{band}_{offset}": (1 + band + 0.3 * index) * 1e-4
              for band in push.BANDS for index, offset in enumerate(push.OFFSETS)}
    results = push.measure(synthetic_wave(dwells, depths, rejection=0.015), dwells)
    assert set(results) == set(depths)
    for name, depth in depths.items():
        assert results[name]["ratio"] == pytest.approx(depth / push.RIPPLE, rel=0.05), name
        assert results[name]["psrr_db"] == pytest.approx(20 * np.log10(0.015), abs=0.3), name
        assert results[name]["supply_pct"] == pytest.approx(1.0, rel=0.01)


def test_measure_sees_a_doubled_point():
    points, dwells = schedule()
    depths = {f"b{band}_{offset}": 3e-4 for band in push.BANDS for offset in push.OFFSETS}
    depths["b5_hi"] = 6e-4
    results = push.measure(synthetic_wave(dwells, depths, rejection=0.01), dwells)
    assert results["b5_hi"]["ratio"] / results["b5_mid"]["ratio"] == pytest.approx(2, rel=0.05)


def test_measure_fails_on_a_missing_node_or_a_stopped_ring():
    points, dwells = schedule()
    depths = {f"b{band}_{offset}": 3e-4 for band in push.BANDS for offset in push.OFFSETS}
    wave = synthetic_wave(dwells, depths, rejection=0.01)
    missing = dict(wave)
    del missing["v(n2)"]
    with pytest.raises(MeasurementError, match="n2"):
        push.measure(missing, dwells)
    stopped = dict(wave)
    late = wave["time"] > dwells[40].start
    stopped["v(n1)"] = np.where(late, 0.0, wave["v(n1)"])
    with pytest.raises(MeasurementError, match="cycles"):
        push.measure(stopped, dwells)


def test_release_edges_fall_slowly_and_rising_ones_fast():
    text = push.steps_of([1.0, 0.0, 1.0], [0.0, 2e-9, 6e-9], edge=5e-12, falling=2e-9)
    numbers = [float(value) for value in text.split()]
    assert numbers == pytest.approx([0, 1, 2e-9, 1, 4e-9, 0, 6e-9, 0, 6.005e-9, 1])


def test_visits_after_a_release_wait_for_the_switch():
    assert push.releases(3, 2) and push.releases(4, 0) and not push.releases(1, 3) and not push.releases(0, 7)
    _, dwells = schedule()
    for earlier, later in zip(dwells, dwells[1:]):
        wait = later.settled - later.start
        if push.releases(earlier.band, later.band):
            assert wait == pytest.approx(push.RELEASE + push.SETTLE)
        else:
            assert wait == pytest.approx(push.SETTLE)
    assert [dwell.band for dwell in dwells[1:25:3]] == list(push.ROUND_ORDER)

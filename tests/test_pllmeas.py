import pathlib

import numpy as np
import pytest

from pllmeas import MeasurementError, phase
from pllmeas.bands import overlap_pct, supply_sensitivity
from pllmeas.edges import counts_between, crossings, frequency
from pllmeas.phase import phase_error, settle
from pllmeas.power import average_power, time_average
from pllmeas.waves import read_raw_last, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
VDD = 0.7
DELAY, RISE, FALL = 10 * PS, 20 * PS, 30 * PS


def clock(periods, seed=1):
    """Trapezoid clock on a random time grid, so a crossing falls between samples."""
    starts = np.concatenate(([0.0], np.cumsum(periods)[:-1]))
    corners_t, corners_v = [0.0], [0.0]
    for start, period in zip(starts, periods):
        high = start + DELAY + period / 2
        corners_t += [start + DELAY, start + DELAY + RISE, high, high + FALL]
        corners_v += [0.0, VDD, VDD, 0.0]
    end = starts[-1] + periods[-1]
    grid = np.random.default_rng(seed).uniform(0, end, 40 * len(periods))
    t = np.union1d(np.union1d(corners_t, grid), [end])
    return t, np.interp(t, corners_t, corners_v), starts


# wrdata reader

def test_read_wrdata_known_case():
    data = read_wrdata(CASES / "wrdata_rc.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert np.allclose(data["time"], [0, 1.0e-9, 1.05e-9, 1.1e-9, 2.0e-9], rtol=0, atol=1e-21)
    assert data["v(in)"][2] == pytest.approx(0.35)
    assert data["v(out)"][4] == pytest.approx(0.42)
    assert data["i(v1)"][3] == pytest.approx(-6.7e-4)


@pytest.mark.parametrize("name", [
    "no_such_file.txt", "wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_no_names.txt",
    "wrdata_two_scales.txt", "wrdata_short_row.txt", "wrdata_text_value.txt",
    "wrdata_time_back.txt",
])
def test_read_wrdata_bad_file_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


# crossings and frequency

def test_crossings_rising_and_falling():
    period = 250 * PS
    t, v, starts = clock([period] * 8)
    level = 0.25
    rising = crossings(t, v, level)
    falling = crossings(t, v, level, rising=False)
    assert np.allclose(rising, starts + DELAY + RISE * level / VDD, rtol=0, atol=1e-18)
    assert np.allclose(falling, starts + DELAY + period / 2 + FALL * (1 - level / VDD),
                       rtol=0, atol=1e-18)


def test_crossings_garbled_input_fails():
    t, v, _ = clock([250 * PS] * 4)
    with pytest.raises(MeasurementError):
        crossings(t, v[:-1], 0.35)
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.35)
    with pytest.raises(MeasurementError):
        crossings(t[::-1], v, 0.35)


def test_frequency_in_window():
    t, v, _ = clock([250 * PS] * 10 + [200 * PS] * 10)
    assert frequency(t, v, 0.35) == pytest.approx(19 / (4.3 * NS), rel=1e-9)
    assert frequency(t, v, 0.35, stop=2.4 * NS) == pytest.approx(4e9, rel=1e-9)
    assert frequency(t, v, 0.35, start=2.6 * NS) == pytest.approx(5e9, rel=1e-9)


def test_frequency_too_few_cycles_fails():
    t, v, _ = clock([250 * PS] * 10)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.35, start=0, stop=0.6 * NS)
    with pytest.raises(MeasurementError):
        frequency(t, v, 0.35, start=2 * NS, stop=1 * NS)
    with pytest.raises(MeasurementError):
        frequency(t, np.zeros_like(v), 0.35)


# phase error

REF = 1 * NS + 4 * NS * np.arange(20)


@pytest.mark.parametrize("skew", [30 * PS, -30 * PS])
def test_phase_error_sign(skew):
    t_ref, err = phase_error(REF, REF + skew)
    assert np.array_equal(t_ref, REF)
    assert np.allclose(err, skew, rtol=0, atol=1e-18)


def test_phase_error_drops_unpaired_and_takes_nearest():
    fb = np.sort(np.concatenate((np.delete(REF, 5) + 30 * PS, [REF[3] + 1.5 * NS])))
    t_ref, err = phase_error(REF, fb)
    assert np.array_equal(t_ref, np.delete(REF, 5))
    assert np.allclose(err, 30 * PS, rtol=0, atol=1e-18)


def test_phase_error_too_few_pairs_fails():
    with pytest.raises(MeasurementError):
        phase_error(REF, REF[:1] + 30 * PS)
    with pytest.raises(MeasurementError):
        phase_error(REF, [])
    with pytest.raises(MeasurementError):
        phase_error(REF[:1], REF[:1])
    with pytest.raises(MeasurementError):
        phase_error(REF, REF[-1] + 10 * NS + REF[:2])


# settling

CYCLE = 4 * NS
T = CYCLE * np.arange(200)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_with_static_offset(sign):
    # 100 ps exp(-t / 20 ns) falls inside 10 ps at 46 ns, so the first sample in band is at 48 ns.
    # Measured from zero it would read 60 ns.
    err = sign * (5 * PS + 100 * PS * np.exp(-T / (20 * NS)))
    settle_time, offset = settle(T, err, 10 * PS, 50)
    assert settle_time == pytest.approx(48 * NS, rel=1e-12)
    assert offset == pytest.approx(sign * 5 * PS, rel=1e-9)


def test_settle_uses_last_excursion():
    err = np.full(len(T), 5 * PS)
    err[100] = 30 * PS
    settle_time, _ = settle(T, err, 10 * PS, 50)
    assert settle_time == pytest.approx(T[101])


def test_settle_not_settled_fails():
    err = np.full(len(T), 5 * PS)
    last_out = err.copy()
    last_out[-1] = 30 * PS
    in_window = err.copy()
    in_window[len(T) - 45] = 30 * PS
    with pytest.raises(MeasurementError):
        settle(T, last_out, 10 * PS, 50)
    with pytest.raises(MeasurementError):
        settle(T, in_window, 10 * PS, 50)
    with pytest.raises(MeasurementError):
        settle(T[:40], err[:40], 10 * PS, 50)
    with pytest.raises(MeasurementError):
        settle(T, err[:-1], 10 * PS, 50)


# power

def test_average_power_on_uneven_grid():
    t = np.union1d([0, 10 * NS], np.random.default_rng(2).uniform(0, 10 * NS, 300))
    current = -(1e-3 + 2e-3 * t / (10 * NS))
    # mean current over 2 to 6 ns is 1.8 mA
    assert average_power(t, current, VDD, 2 * NS, 6 * NS) == pytest.approx(1.8e-3 * VDD, rel=1e-9)


def test_average_power_bad_window_fails():
    t = np.linspace(0, 10 * NS, 101)
    current = np.full(len(t), -1e-3)
    for start, stop in [(6 * NS, 2 * NS), (2 * NS, 2 * NS), (-1 * NS, 6 * NS), (2 * NS, 11 * NS)]:
        with pytest.raises(MeasurementError):
            average_power(t, current, VDD, start, stop)
    with pytest.raises(MeasurementError):
        average_power(t, current[:-1], VDD, 2 * NS, 6 * NS)
    with pytest.raises(MeasurementError):
        average_power(t, current, np.full(len(t) - 1, VDD), 2 * NS, 6 * NS)


# band overlap

@pytest.mark.parametrize("ranges", [
    [(3.0e9, 3.7e9), (3.6e9, 4.4e9), (4.2e9, 5.0e9)],
    [(3.0e9, 3.8e9), (3.6e9, 4.4e9), (4.3e9, 5.0e9)],
])
def test_overlap_takes_least_pair(ranges):
    # least pair shares 0.1 GHz, over the narrower 0.7 GHz band
    assert overlap_pct(ranges) == pytest.approx(100 / 7, rel=1e-9)


def test_overlap_gap_is_negative():
    assert overlap_pct([(3.0e9, 3.5e9), (3.6e9, 4.0e9)]) == pytest.approx(-25, rel=1e-9)


@pytest.mark.parametrize("ranges", [
    [(3.0e9, 3.8e9)],
    [(3.0e9, 3.8e9), (4.4e9, 3.6e9)],
    [(3.0e9, 3.8e9), (3.6e9, 3.6e9)],
    [(3.0e9, 3.8e9), ("3.6 GHz", 4.4e9)],
    [(3.0e9, 3.8e9), (3.6e9,)],
])
def test_overlap_bad_ranges_fail(ranges):
    with pytest.raises(MeasurementError):
        overlap_pct(ranges)


def test_time_average_of_a_ramp_on_uneven_grid():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0]) * NS
    assert time_average(t, t / NS, 2 * NS, 4 * NS) == pytest.approx(3.0, rel=1e-12)
    assert time_average(t, -t / NS, 0, 10 * NS) == pytest.approx(-5.0, rel=1e-12)


def test_time_average_outside_the_record_fails():
    t = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasurementError):
        time_average(t, t, 1 * NS, 3 * NS)
    with pytest.raises(MeasurementError):
        time_average(t, t, 1 * NS, 1 * NS)


def test_supply_sensitivity_of_a_power_law():
    rail = np.array([0.42, 0.445, 0.47])
    assert supply_sensitivity(rail, 4e9 * (rail / 0.445) ** 1.8) == pytest.approx(1.8, rel=1e-9)
    assert supply_sensitivity(rail[::-1], 4e9 * (rail[::-1] / 0.445) ** 1.8) == pytest.approx(1.8, rel=1e-9)
    assert supply_sensitivity(rail, 4e9 * (rail / 0.445) ** -0.9) == pytest.approx(-0.9, rel=1e-9)


@pytest.mark.parametrize("rail, frequency", [([0.45], [4e9]), ([0.45, 0.45], [4e9, 4.1e9]),
                                             ([0.44, 0.46], [4e9]), ([0.44, 0.46], [0, 4e9]),
                                             ([0.44, float("nan")], [4e9, 4.1e9]), (["low", 0.46], [4e9, 4.1e9])])
def test_supply_sensitivity_bad_points_fail(rail, frequency):
    with pytest.raises(MeasurementError):
        supply_sensitivity(rail, frequency)


def test_counts_between_markers():
    clock = np.arange(0, 100) * 0.25 * NS + 0.1 * NS
    marker = clock[::16] + 0.05 * NS
    assert list(counts_between(clock, marker)) == [16] * (len(marker) - 1)
    dropped = np.delete(clock, 40)
    assert list(counts_between(dropped, marker)) == [16, 16, 15, 16, 16, 16]


def test_counts_between_bad_edges_fail():
    with pytest.raises(MeasurementError):
        counts_between([0.0, 1.0], [0.5])
    with pytest.raises(MeasurementError):
        counts_between([0.0, 2.0, 1.0], [0.0, 3.0])


def test_raw_last_point_known_case():
    # the last of two points, currents left out
    assert read_raw_last(CASES / "raw_two_points.ascii") == {"in": 1.0, "x1.m": 0.25}


@pytest.mark.parametrize("name", ["raw_no_values.ascii", "raw_short.ascii", "raw_nan.ascii", "raw_bad_count.ascii",
                                  "wrdata_rc.txt", "no_such_file.ascii"])
def test_raw_garbled_or_missing_fails(name):
    with pytest.raises(MeasurementError):
        read_raw_last(CASES / name)


# pump current error and up/dn mismatch

def test_current_errors_known_case():
    from pllmeas.match import current_errors
    errors, mismatch = current_errors([8, 30], [16.4e-6, 60e-6], [15.6e-6, 57e-6], [2e-6, 2e-6])
    assert errors == pytest.approx([0.025, 0.0, -0.025, -0.05])
    assert mismatch == pytest.approx([0.05, 3 / 58.5])


def test_current_errors_catch_a_doubled_unit_and_a_swapped_side():
    from pllmeas.match import current_errors
    errors, _ = current_errors([30], [60e-6], [60e-6], [4e-6])
    assert errors == pytest.approx([-0.5, -0.5])
    _, mismatch = current_errors([30], [57e-6], [60e-6], [2e-6])
    assert mismatch[0] < 0


@pytest.mark.parametrize("code, up, down, unit", [
    ([30], [60e-6], [-60e-6], [2e-6]),
    ([0], [60e-6], [60e-6], [2e-6]),
    ([7.5], [15e-6], [15e-6], [2e-6]),
    ([30], [60e-6], [60e-6], [0.0]),
    ([30, 8], [60e-6], [60e-6], [2e-6]),
    ([], [], [], []),
    ([30], [float("nan")], [60e-6], [2e-6]),
    ([30], ["sixty"], [60e-6], [2e-6]),
])
def test_current_errors_bad_input_fails(code, up, down, unit):
    from pllmeas.match import current_errors
    with pytest.raises(MeasurementError):
        current_errors(code, up, down, unit)


def test_spread_rms_and_signed_worst_in_both_orders():
    from pllmeas.match import spread
    assert spread([0.03, -0.04]) == pytest.approx((np.sqrt(0.00125), -0.04))
    assert spread([-0.04, 0.03]) == pytest.approx((np.sqrt(0.00125), -0.04))
    assert spread([0.05, -0.01, 0.02]) == pytest.approx((np.sqrt(0.001), 0.05))


@pytest.mark.parametrize("values", [[], [float("inf")], [[0.1, 0.2]]])
def test_spread_bad_input_fails(values):
    from pllmeas.match import spread
    with pytest.raises(MeasurementError):
        spread(values)



# model edges and the comparison of two step responses
def test_edge_lines_known():
    text = "track_ps 20000.000\nedge ref 19666.938\nedge fb 20066.938\nedge ref 23666.938\nedge fb 24000.5\n"
    ref, fb = phase.edge_lines(text)
    assert ref == pytest.approx([19666.938e-12, 23666.938e-12])
    assert fb == pytest.approx([20066.938e-12, 24000.5e-12])


@pytest.mark.parametrize("text", [
    "edge ref 1.0\nedge fb\n",                  # no time
    "edge ref 1.0\nedge fbb 2.0\n",             # unknown edge
    "edge ref 1.0\nedge fb 2.0x\n",             # garbled time
    "edge ref 1.0\n",                           # no fb edge
    "",                                          # nothing
])
def test_edge_lines_garbled_fail(text):
    with pytest.raises(MeasurementError):
        phase.edge_lines(text)


def test_response_difference_is_the_worst_cycle_over_the_step():
    transistor = np.array([400, 150, 60, 20, 0, -5]) * 1e-12
    model = np.array([400, 137, 96, 57, 28, 10, -1]) * 1e-12
    share, cycle = phase.response_difference(model, transistor, 400e-12)
    assert share == pytest.approx(37 / 400) and cycle == 3
    assert phase.response_difference(transistor, model, 400e-12) == (pytest.approx(37 / 400), 3)
    # half the step doubles the share
    assert phase.response_difference(model, transistor, 200e-12)[0] == pytest.approx(2 * 37 / 400)


def test_response_difference_needs_cycles_and_a_step():
    with pytest.raises(MeasurementError):
        phase.response_difference([1e-12], [1e-12], 400e-12)
    with pytest.raises(MeasurementError):
        phase.response_difference([1e-12, 2e-12], [1e-12, float("nan")], 400e-12)
    with pytest.raises(MeasurementError):
        phase.response_difference([1e-12, 2e-12], [1e-12, 2e-12], 0.0)

import numpy as np
import pytest

from pllmeas import MeasurementError
from pllmeas.charge import charge_against_phase, cycle_charge, drift, rms, worst, zero_crossing

PS = 1e-12
NS = 1e-9
FC = 1e-15
UA = 1e-6
PERIOD = 4 * NS
ICP = 60 * UA
PULSE = 80 * PS


def record(phases, offset=0.0, tail=0.0, first=1.5 * NS, grid=0.5 * PS, seed=3, scale=1.0):
    """Pump current into the held node for fb edges at the given phases behind ref edges.

    Each cycle has an up pulse from the earlier edge to the reset and a dn pulse from the later edge
    to the reset, so the net charge is ICP x phase, plus a fixed offset charge spread over 200 ps
    after the edges (one for all cycles or one a cycle) and a tail of the given charge spread over the rest
    of the cycle. scale multiplies the pump current on both sides (one for all cycles or one a cycle).
    """
    ref = first + PERIOD * np.arange(len(phases))
    fb = ref + np.asarray(phases)
    end = ref[-1] + PERIOD
    points = np.arange(0, end, grid)
    points += np.random.default_rng(seed).uniform(0, 0.5 * grid, len(points))
    t = np.union1d(points, [0.0, end])
    current = np.zeros_like(t)
    offsets = np.broadcast_to(offset, len(ref))
    scales = np.broadcast_to(scale, len(ref))
    for r, f, offset, scale in zip(ref, fb, offsets, scales):
        reset = max(r, f) + PULSE
        current += np.where((t >= r) & (t < reset), scale * ICP, 0.0)
        current -= np.where((t >= f) & (t < reset), scale * ICP, 0.0)
        current += np.where((t >= r) & (t < r + 200 * PS), offset / (200 * PS), 0.0)
        current += np.where((t >= r + 200 * PS) & (t < r + 2 * NS), tail / (1.8 * NS), 0.0)
    return t, current, ref, fb


# charge a cycle

@pytest.mark.parametrize("phases", [[-10 * PS, 0.0, 10 * PS], [10 * PS, 0.0, -10 * PS]])
def test_charge_of_each_cycle(phases):
    t, current, ref, fb = record(phases, offset=-0.5 * FC, tail=-0.2 * FC)
    cycles, charges = cycle_charge(t, current, ref)
    assert np.array_equal(cycles, ref)
    # a pulse is sampled to within one grid step of its edges
    assert np.allclose(charges, ICP * np.asarray(phases) - 0.7 * FC, rtol=0, atol=0.04 * FC)


def test_window_leaving_the_record_drops_the_cycle():
    t, current, ref, _ = record([0.0, 5 * PS, 0.0])
    keep = t <= ref[-1] + 0.5 * PERIOD
    cycles, charges = cycle_charge(t[keep], current[keep], ref)
    assert np.array_equal(cycles, ref[:2])
    assert charges[1] == pytest.approx(ICP * 5 * PS, abs=0.04 * FC)


def test_lead_moves_the_window():
    # with no lead the window opens at the edge and keeps the whole pulse, tail and all
    t, current, ref, _ = record([3 * PS, 3 * PS], tail=1 * FC)
    _, charges = cycle_charge(t, current, ref, lead=0.0)
    assert np.allclose(charges, ICP * 3 * PS + 1 * FC, atol=0.04 * FC)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "one_edge", "missing_edge", "lead", "outside"])
def test_garbled_charge_input_fails(change):
    t, current, ref, _ = record([0.0] * 4)
    if change == "short":
        current = current[:-1]
    elif change == "nan":
        current[10] = np.nan
    elif change == "backwards":
        t = t[::-1]
    elif change == "one_edge":
        ref = ref[:1]
    elif change == "missing_edge":
        ref = np.delete(ref, 2)
    elif change == "outside":
        ref = ref + 100 * NS
    with pytest.raises(MeasurementError):
        cycle_charge(t, current, ref, lead=1.5 if change == "lead" else 0.25)


# phase and sign

def test_phase_sign_matches_the_lock_offset():
    # fb late by 4 ps gives +4 ps, as the lock bench's offset_ps reads fb minus ref, and more up charge
    phases = [-8 * PS, -4 * PS, 0.0, 4 * PS, 8 * PS]
    t, current, ref, fb = record(phases)
    cycles, measured, charges = charge_against_phase(t, current, ref, fb)
    assert np.array_equal(cycles, ref)
    assert np.allclose(measured, fb - ref, rtol=0, atol=1e-18)
    assert np.allclose(measured, phases, rtol=0, atol=1e-18)
    assert charges[-1] > charges[0]


def test_charge_against_phase_needs_feedback():
    t, current, ref, _ = record([0.0] * 3)
    with pytest.raises(MeasurementError):
        charge_against_phase(t, current, ref, [])


# line and zero crossing

@pytest.mark.parametrize("zero", [5 * PS, -7 * PS])
def test_zero_charge_phase_from_a_record(zero):
    # an offset charge of -ICP x zero puts the zero-charge phase at +zero, where a locked loop settles
    phases = [-10 * PS, 0.0, 10 * PS, 20 * PS]
    t, current, ref, fb = record(phases, offset=-ICP * zero * 0.6, tail=-ICP * zero * 0.4)
    _, measured, charges = charge_against_phase(t, current, ref, fb)
    line = zero_crossing(measured, charges)
    assert line.zero_phase == pytest.approx(zero, abs=0.5 * PS)
    assert line.slope == pytest.approx(ICP, rel=0.02)
    assert line.charge_at_zero == pytest.approx(-ICP * zero, abs=0.05 * FC)


def test_line_residual_and_order():
    phases = np.array([-6, -3, 0, 3, 6]) * PS
    charges = 50 * UA * (phases - 2 * PS)
    bent = charges.copy()
    bent[2] += 0.1 * FC
    for order in (slice(None), slice(None, None, -1)):
        line = zero_crossing(phases[order], charges[order])
        assert line.zero_phase == pytest.approx(2 * PS, rel=1e-9)
        assert line.slope == pytest.approx(50 * UA, rel=1e-9)
        assert line.residual == pytest.approx(0, abs=1e-24)
        assert zero_crossing(phases[order], bent[order]).residual == pytest.approx(0.08 * FC, rel=1e-6)


@pytest.mark.parametrize("phases, charges", [
    ([0.0, 1 * PS], [0.0, 1 * FC]),
    ([1 * PS, 1 * PS, 1 * PS], [0.0, 1 * FC, 2 * FC]),
    ([0.0, 1 * PS, 2 * PS], [0.0, 1 * FC]),
    ([0.0, 1 * PS, 2 * PS], [0.0, float("nan"), 2 * FC]),
    ([0.0, 1 * PS, 2 * PS], ["none", 1 * FC, 2 * FC]),
    ([0.0, 1 * PS, 2 * PS], [2 * FC, 1 * FC, 0.0]),
])
def test_bad_line_input_fails(phases, charges):
    # the last case falls with phase: a reversed current reading or a reversed detector
    with pytest.raises(MeasurementError):
        zero_crossing(phases, charges)


# drift between aligned cycles

@pytest.mark.parametrize("start", [1.0 * FC, -1.0 * FC])
def test_drift_of_a_settling_offset(start):
    # the offset charge decays from start towards -0.2 fC by half a cycle, as a pump still settling does
    phases = [0.0, -10 * PS, 0.0, 10 * PS]
    offsets = [-0.2 * FC + (start + 0.2 * FC) * 0.5 ** cycle for cycle in range(4)]
    _, measured, charges = charge_against_phase(*record(phases, offset=offsets))
    assert drift(measured, charges, 0, 2) == pytest.approx(offsets[2] - offsets[0], abs=0.04 * FC)
    assert np.sign(drift(measured, charges, 0, 2)) == -np.sign(start + 0.2 * FC)


@pytest.mark.parametrize("excess", [0.8, -0.5])
def test_stepped_pair_sees_a_settling_pump_current(excess):
    # both sides carry (1 + excess x 0.7^cycle) x ICP: the aligned cycles cancel, the +10 ps cycles do not
    phases = [0.0, 0.0, -10 * PS, 10 * PS, 0.0, 10 * PS]
    scales = [1 + excess * 0.7 ** cycle for cycle in range(len(phases))]
    _, measured, charges = charge_against_phase(*record(phases, grid=0.1 * PS, scale=scales))
    assert drift(measured, charges, 1, 4) == pytest.approx(0.0, abs=0.002 * FC)
    expected = ICP * 10 * PS * (scales[5] - scales[3])
    assert drift(measured, charges, 3, 5) == pytest.approx(expected, abs=0.01 * FC)
    assert abs(expected) > 0.05 * FC


def test_drift_keeps_the_order_of_the_cycles():
    phases = [0.0, 5 * PS, 0.0]
    assert drift(phases, [0.3 * FC, 0.0, 0.1 * FC], 0, 2) == pytest.approx(-0.2 * FC)
    assert drift(phases, [0.1 * FC, 0.0, 0.3 * FC], 0, 2) == pytest.approx(0.2 * FC)


@pytest.mark.parametrize("phases, charges, earlier, later", [
    ([0.0, 5 * PS, 1 * PS], [0.0, 0.0, 0.0], 0, 2),
    ([0.0, 5 * PS, 0.0], [0.0, 0.0], 0, 2),
    ([0.0, 5 * PS, 0.0], [0.0, float("nan"), 0.0], 0, 2),
    ([0.0, 5 * PS, 0.0], [0.0, 0.0, 0.0], 2, 0),
    ([0.0, 5 * PS, 0.0], [0.0, 0.0, 0.0], 0, 3),
    ([0.0, 5 * PS, 0.0], [0.0, 0.0, 0.0], 0, 2.0),
    ([0.0, 5 * PS, 0.0], [0.0, 0.0, 0.0], -1, 2),
])
def test_bad_drift_input_fails(phases, charges, earlier, later):
    with pytest.raises(MeasurementError):
        drift(phases, charges, earlier, later)


# worst and rms

@pytest.mark.parametrize("values, expected", [([3.0, -5.0, 4.0], -5.0), ([-5.0, 4.0, 3.0], -5.0),
                                              ([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert worst(values) == expected


def test_rms_counts_the_offset():
    assert rms([3.0, -3.0, 3.0, -3.0]) == pytest.approx(3.0)
    assert rms([3.0, 3.0]) == pytest.approx(3.0)
    assert rms([6.0, 0.0]) == pytest.approx(np.sqrt(18.0))


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], ["x"], [[1.0, 2.0]]])
def test_bad_values_fail(values):
    with pytest.raises(MeasurementError):
        worst(values)
    with pytest.raises(MeasurementError):
        rms(values)

"""Charge a reference cycle into a held node, against the ref-to-fb phase."""

import dataclasses

import numpy as np

from pllmeas import MeasurementError
from pllmeas.checks import increasing, number, series, waveform
from pllmeas.phase import phase_error
from pllmeas.power import time_average

# a reference period may differ from the median by this much before the edges count as garbled
PERIOD_TOLERANCE = 0.02
# two cycles count as having the same phase when their phases differ by less than this
SAME_PHASE = 0.1e-12


@dataclasses.dataclass(frozen=True)
class Line:
    slope: float
    charge_at_zero: float
    zero_phase: float
    residual: float


def cycle_charge(t, current, ref_edges, lead=0.25):
    """Charge of the current in the reference period around each reference edge.

    A window opens lead periods before its edge and closes one period later, so a pulse that starts
    at the edge and its tail stay in one window. Edges whose window leaves the record are dropped.
    """
    t, current = waveform(t, current, "current")
    ref_edges = increasing("ref_edges", ref_edges)
    lead = number("lead", lead)
    if not 0 <= lead < 1:
        raise MeasurementError(f"lead must be at least 0 and below one period, got {lead}")
    if len(ref_edges) < 2:
        raise MeasurementError(f"{len(ref_edges)} reference edges, need 2 for the period")
    periods = np.diff(ref_edges)
    period = float(np.median(periods))
    uneven = np.flatnonzero(np.abs(periods - period) > PERIOD_TOLERANCE * period)
    if len(uneven):
        raise MeasurementError(f"reference period {periods[uneven[0]]:.4g} after edge {uneven[0]} against a median of "
                               f"{period:.4g}; an edge is missing or extra")

    starts = ref_edges - lead * period
    inside = (starts >= t[0]) & (starts + period <= t[-1])
    if not np.any(inside):
        raise MeasurementError("no reference period lies inside the record")
    charges = [time_average(t, current, start, start + period) * period for start in starts[inside]]
    return ref_edges[inside], np.array(charges)


def charge_against_phase(t, current, ref_edges, fb_edges, lead=0.25):
    """Reference edge, phase and charge of every cycle that has both a charge and a feedback edge.

    The phase is the feedback edge time minus the reference edge time, as phase.phase_error takes it,
    so a late feedback edge gives a positive phase.
    """
    cycles, charges = cycle_charge(t, current, ref_edges, lead)
    paired, errors = phase_error(ref_edges, fb_edges)
    kept = np.isin(cycles, paired)
    if not np.any(kept):
        raise MeasurementError("no cycle has both a charge and a feedback edge")
    cycles = cycles[kept]
    phases = errors[np.searchsorted(paired, cycles)]
    return cycles, phases, charges[kept]


def zero_crossing(phases, charges):
    """Least-squares line through charge against phase, and the phase where it crosses zero charge.

    The slope is the pump current. A slope that is not positive means the detector or the reading
    runs backwards, which no loop can lock on.
    """
    phases = series("phases", phases)
    charges = series("charges", charges)
    if len(phases) != len(charges):
        raise MeasurementError(f"{len(phases)} phases but {len(charges)} charges")
    if len(phases) < 3:
        raise MeasurementError(f"{len(phases)} points, need 3 for a line and its residual")
    if np.ptp(phases) <= 0:
        raise MeasurementError("the phases do not spread, so no slope can be taken")
    slope, intercept = np.polyfit(phases, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"charge falls with phase (slope {slope:.4g}); the reading or the detector is reversed")
    residual = float(np.max(np.abs(charges - (slope * phases + intercept))))
    return Line(float(slope), float(intercept), float(-intercept / slope), residual)


def drift(phases, charges, earlier, later):
    """Charge of the later cycle minus that of the earlier one, two cycles run at the same phase.

    A pump that is still settling shows up here long before it bends the line through the stepped
    cycles. Note that two aligned cycles only see the offset charge settle: a pump current that moves
    on both sides together leaves them alone, so a bench also repeats a stepped phase.
    """
    phases = series("phases", phases)
    charges = series("charges", charges)
    if len(phases) != len(charges):
        raise MeasurementError(f"{len(phases)} phases but {len(charges)} charges")
    for name, index in (("earlier", earlier), ("later", later)):
        if not isinstance(index, (int, np.integer)) or not 0 <= index < len(charges):
            raise MeasurementError(f"{name} cycle {index!r} is not one of the {len(charges)} cycles")
    if earlier >= later:
        raise MeasurementError(f"cycle {earlier} does not come before cycle {later}")
    if abs(phases[later] - phases[earlier]) >= SAME_PHASE:
        raise MeasurementError(f"cycles {earlier} and {later} ran at {phases[earlier] * 1e12:.3f} and "
                               f"{phases[later] * 1e12:.3f} ps, not at the same phase")
    return float(charges[later] - charges[earlier])


def worst(values):
    """The value farthest from zero, with its sign."""
    values = series("values", values)
    if len(values) == 0:
        raise MeasurementError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def rms(values):
    """Root mean square about zero, since an offset counts as much as a spread."""
    values = series("values", values)
    if len(values) == 0:
        raise MeasurementError("no values to take the rms of")
    return float(np.sqrt(np.mean(values ** 2)))

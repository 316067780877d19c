"""Pump current error and up/dn mismatch over mismatch samples."""

import numpy as np

from pllmeas import MeasurementError, checks


def current_errors(code, up, down, unit):
    """Relative errors of the up and dn currents against code x unit, and their up/dn mismatch.

    up is the current sourced into vctrl with up on and down the current sunk with dn on, both
    positive. The mismatch is (up - down) over their mean.
    """
    code = checks.series("code", code)
    up = checks.series("up", up)
    down = checks.series("down", down)
    unit = checks.series("unit", unit)
    if not len(code) == len(up) == len(down) == len(unit) or len(code) == 0:
        raise MeasurementError(f"code, up, down and unit have {len(code)}, {len(up)}, {len(down)} and {len(unit)} samples")
    if np.any(code < 1) or np.any(code != np.round(code)):
        raise MeasurementError("a code must be a whole number of at least 1")
    if np.any(unit <= 0):
        raise MeasurementError("the unit current must be positive")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("a pump current is not positive: a side is off or reversed")
    ideal = code * unit
    errors = np.concatenate((up / ideal - 1, down / ideal - 1))
    mismatch = (up - down) / ((up + down) / 2)
    return errors, mismatch


def spread(values):
    """rms about zero and the value of largest magnitude, with its sign."""
    values = checks.series("values", values)
    if len(values) == 0:
        raise MeasurementError("no values")
    worst = values[int(np.argmax(np.abs(values)))]
    return float(np.sqrt(np.mean(values ** 2))), float(worst)

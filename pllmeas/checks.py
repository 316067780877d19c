"""Input checks shared by the measurements."""

import numpy as np

from pllmeas import MeasurementError


def series(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains a NaN or infinite value")
    return array


def increasing(name, values):
    array = series(name, values)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(f"{name}: not increasing at sample {index + 1}")
    return array


def waveform(t, v, v_name="v"):
    t = increasing("t", t)
    v = series(v_name, v)
    if len(t) != len(v):
        raise MeasurementError(f"t has {len(t)} samples but {v_name} has {len(v)}")
    if len(t) < 2:
        raise MeasurementError("a waveform needs at least 2 samples")
    return t, v


def number(name, value):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(result):
        raise MeasurementError(f"{name}: not a finite number ({value!r})")
    return result


def positive(name, value):
    result = number(name, value)
    if result <= 0:
        raise MeasurementError(f"{name}: must be positive, got {value!r}")
    return result

"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np

from pllmeas import MeasurementError


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty file")

    # header
    _, names = numbered[0]
    if names[0] != "time":
        raise MeasurementError(
            f"{path}: first column is {names[0]!r}, expected 'time' "
            "(write it after set wr_singlescale and set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in header (wr_singlescale not set?)")
    if len(numbered) < 2:
        raise MeasurementError(f"{path}: header but no data")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value in {' '.join(fields)!r}") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = numbered[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise MeasurementError(f"{path}:{number}: time does not increase")

    return {name: table[:, column].copy() for column, name in enumerate(names)}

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


def read_raw(path, fewest_points=1):
    """Header, variables and values of an ASCII raw file: (header dict, [(name, kind)], array of points x variables)."""
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no Variables section (not an ASCII raw file?)")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no usable variable or point count") from None
    if count < 2 or points < fewest_points:
        raise MeasurementError(f"{path}: {count} variables and {points} points")

    names = [line.split() for line in lines[number + 1:number + 1 + count]]
    if len(names) != count or any(len(fields) < 3 or fields[0] != str(index) for index, fields in enumerate(names)):
        raise MeasurementError(f"{path}: garbled variable list")
    try:
        values = lines.index("Values:", number + 1 + count)
    except ValueError:
        raise MeasurementError(f"{path}: no Values section") from None

    # each point is its index, then one value a line
    fields = " ".join(lines[values + 1:]).split()
    if len(fields) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(fields)} fields, expected {points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric value") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: points out of order")
    return header, [(fields[1], fields[2]) for fields in names], table[:, 1:]


def read_raw_last(path):
    """Node voltages at the last point of an ASCII raw file, keyed by node name."""
    _, names, table = read_raw(path)
    numbers = table[-1]
    if not all(np.isfinite(numbers)):
        raise MeasurementError(f"{path}: NaN or infinite value at the last point")
    voltages = {}
    for (name, kind), value in zip(names, numbers):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = float(value)
    return voltages

#!/usr/bin/env python3
"""Write the table of every row's figure with the wire loads doubled beside its figure in a normal run."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_rows(paths):
    """Row name -> limits and words, from the configuration and the files it includes."""
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
                raise TableError(f"{path}: a [[spec]] row without name, figure or limit: {row}")
            rows[row["name"]] = {key: row.get(key) for key in ("figure", "min", "max", "unit", "about", "stretch", "corners")}
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(str(path) for path in paths))
    return rows


def read_values(folder):
    """(row, corner) -> value from a run's spec/values.csv."""
    path = Path(folder) / "spec/values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise TableError(f"{path}: expected the columns row, where and value")
    values = {}
    for record in reader:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: garbled value in {record}") from None
        if not math.isfinite(value) or not record["row"] or not record["where"]:
            raise TableError(f"{path}: garbled record {record}")
        values[(record["row"], record["where"])] = value
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_notes(folder):
    """Row -> the run's own words for a row that failed, from report.json."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec items ({error})") from None
    return {item["name"]: item.get("text", "") for item in items if item.get("status") != "pass"}


def read_pending(path):
    """Rows that signoff/pending holds open, from its NAME:spec:ROW keys."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    keys = [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def read_rerun(rows, corner, folder, doubled, notes):
    """Replace the figures at one corner of the rows that a later run of one bench covers (signoff sim --out)."""
    path = Path(folder) / "spec/table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    words = {row["about"]: name for name, row in rows.items() if row["about"]}
    covered = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in words:
            raise TableError(f"{path}: unread line {line!r}")
        covered[words[cells[0]]] = cells[7]
    if not covered:
        raise TableError(f"{path}: no rows")
    values = read_values(folder)
    if any(where != corner for _, where in values):
        raise TableError(f"{folder}: figures of another corner than {corner}")
    for name, status in covered.items():
        if rows[name]["corners"] and corner not in rows[name]["corners"]:
            continue
        doubled.pop((name, corner), None)
        if (name, corner) in values:
            doubled[(name, corner)] = values[(name, corner)]
        else:
            notes[name] = f"{notes.get(name, '')}; at {corner} in {folder}: {status}".strip("; ")
    return sorted(covered)


def margin(row, value):
    """Distance inside the limit, negative when outside."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row["stretch"] else "")


def number(value):
    return "" if value is None else f"{value:.5g}"


def worst(row, values, name):
    """The corner and value with the least margin, or None."""
    found = [(margin(row, value), corner, value) for (key, corner), value in values.items() if key == name]
    if not found:
        return None
    least = min(found)
    return least[1], least[2]


def table(rows, normal, doubled, notes, pending, command, normal_name, doubled_name):
    lines = [
        "# Every row with the wire loads doubled",
        "",
        f"Generated by tools/wiretable.py; do not edit. Made by `{command}`.",
        "",
        f"The normal column comes from {normal_name} and the doubled column from {doubled_name}, both on the "
        "schematic netlists with estimated wire loads (tools/wirecap.py), the doubled run with twice every wire "
        "load, top level included. A margin is the distance inside the row's limit at the corner with the least "
        "margin; a negative margin is a miss.",
        "",
        "## Worst corner of each row",
        "",
        "| Row | Limit | Unit | Normal worst | Normal margin | Doubled worst | Doubled margin | Doubled |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        base = worst(row, normal, name)
        twice = worst(row, doubled, name)
        if twice is None:
            state = "no figure: " + notes.get(name, "the run printed no value and gave no reason").replace("|", "/")
        else:
            state = "met" if margin(row, twice[1]) >= 0 else "missed"
        if name in pending:
            state += " (pending)"
        cells = [name, limit_text(row), row["unit"] or ""]
        for found in (base, twice):
            cells += ["", ""] if found is None else [f"{number(found[1])} ({found[0]})",
                                                     number(margin(row, found[1]))]
        cells.append(state)
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Every corner", "", "| Row | Corner | Normal | Doubled | Change |", "|---|---|---|---|---|"]
    corners = sorted({corner for _, corner in normal} | {corner for _, corner in doubled})
    for name in rows:
        for corner in corners:
            base, twice = normal.get((name, corner)), doubled.get((name, corner))
            if base is None and twice is None:
                continue
            change = "" if base is None or twice is None else number(twice - base)
            lines.append(f"| {name} | {corner} | {number(base)} | {number(twice)} | {change} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--normal", required=True, help="folder of the normal run (build/signoff/dogpll)")
    parser.add_argument("--doubled", required=True, help="folder of the run with the wire loads doubled")
    parser.add_argument("--normal-name", required=True, help="words naming the normal run")
    parser.add_argument("--doubled-name", required=True, help="words naming the doubled run")
    parser.add_argument("--command", required=True, help="the command that made the doubled run")
    parser.add_argument("--rerun", action="append", default=[], metavar="CORNER=FOLDER",
                        help="a later run of one bench at one corner on the doubled loads, replacing its rows there")
    parser.add_argument("--pending", required=True, help="signoff/pending, whose NAME:spec:ROW keys mark open rows")
    parser.add_argument("--out", required=True)
    parser.add_argument("configs", nargs="+", help="the configuration and its limits file")
    options = parser.parse_args(arguments)
    try:
        rows = read_rows(options.configs)
        doubled, notes = read_values(options.doubled), read_notes(options.doubled)
        for rerun in options.rerun:
            corner, _, folder = rerun.partition("=")
            if not corner or not folder:
                raise TableError(f"--rerun takes CORNER=FOLDER, got {rerun!r}")
            read_rerun(rows, corner, folder, doubled, notes)
        text = table(rows, read_values(options.normal), doubled, notes, read_pending(options.pending), options.command,
                     options.normal_name, options.doubled_name)
    except TableError as error:
        sys.exit(f"wiretable: {error}")
    Path(options.out).write_text(text)


if __name__ == "__main__":
    main()

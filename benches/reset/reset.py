#!/usr/bin/env python3
"""Reset test of pll_ctrl in Icarus: unknown output and register bits after reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches/reset/reset_tb.sv"
RTL = ROOT / "rtl"

CHECK = re.compile(r"^check (\w+) (\w+) ([01xzXZ]+) ([01]+)$")
DONE = re.compile(r"^done (\d+)$")


class ResetError(Exception):
    pass


def parse(text):
    """Count unknown bits and wrong values in the testbench's check lines."""
    unknown = 0
    failures = 0
    checks = 0
    done = None
    for line in text.splitlines():
        line = line.strip()
        match = CHECK.match(line)
        if match:
            value, expected = match.group(3).lower(), match.group(4)
            if len(value) != len(expected):
                raise ResetError(f"value and expectation differ in width: {line!r}")
            unknown += value.count("x") + value.count("z")
            failures += value != expected
            checks += 1
            continue
        match = DONE.match(line)
        if match:
            done = int(match.group(1))
        elif line.startswith(("check", "done")):
            raise ResetError(f"unparsed line: {line!r}")
    if done is None:
        raise ResetError("the testbench did not finish")
    if checks == 0 or checks != done:
        raise ResetError(f"{checks} check lines against {done} made")
    return {"unknown_bits": unknown, "failures": failures, "checks": checks}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetError(f"{name} is not installed")
    return path


def run(folder):
    image = folder / "reset_tb.vvp"
    sources = [str(TESTBENCH)] + sorted(str(path) for path in RTL.glob("*.sv"))
    if len(sources) < 2:
        raise ResetError(f"no SystemVerilog in {RTL}")
    steps = [
        [tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(image)] + sources,
        [tool("vvp"), "-n", str(image)],
    ]
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        (folder / f"{Path(step[0]).name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResetError(f"{Path(step[0]).name} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise ResetError(f"SIGNOFF_DIR is not a folder: {folder!r}")
    figures = parse(run(Path(folder)))
    for name, value in figures.items():
        print(f"{name} = {value}")
    # No row reads the reset values themselves, so a wrong one stops the bench.
    if figures["failures"]:
        raise ResetError(f"{figures['failures']} outputs or registers differ from their reset values")


if __name__ == "__main__":
    try:
        main()
    except ResetError as failure:
        sys.exit(f"reset bench: {failure}")

#!/usr/bin/env python3
"""Logic bench: the blocks fitted at the corner (model/fit.py), then the self-checking Verilator bench
of pll_ctrl inside the real-number model (ctrl_tb.sv)."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, modelrun  # noqa: E402

TESTBENCH = ROOT / "benches/ctrl/ctrl_tb.sv"

# the cases the testbench runs; each must print at least one check
CASES = ("ratio12", "ratio16", "ratio20", "split", "curve", "cal_fail_above", "cal_fail_below", "hold", "loss",
         "invalid", "restart", "manual", "close", "assertions")
RATIOS = ("ratio12", "ratio16", "ratio20")
UNREACHABLE = ("cal_fail_above", "cal_fail_below")
SUMMARY = ("checks", "failures", "ratios_locked", "cal_fail_flagged")

CHECK = re.compile(r"^check ([a-z0-9_]+(?:\.[a-z0-9_]+)+) = (PASS|FAIL) : (.*)$")
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class CtrlError(Exception):
    pass


def parse(text):
    """The figures of the testbench's output, recounted from its check lines.

    Every line that starts with 'check' must parse, every case must have checks, and the testbench's own
    summary must agree with the recount. A ratio locks when all its checks pass; an unreachable
    reference is flagged when its flagged check passes.
    """
    checks = {}
    summary = {}
    for line in text.splitlines():
        line = line.strip()
        match = CHECK.match(line)
        if match:
            name = match.group(1)
            if name in checks:
                raise CtrlError(f"check {name} printed twice")
            checks[name] = match.group(2) == "PASS"
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in SUMMARY:
            if match.group(1) in summary:
                raise CtrlError(f"{match.group(1)} printed twice")
            summary[match.group(1)] = int(match.group(2))
        elif line.startswith(("check ",) + SUMMARY):
            raise CtrlError(f"unparsed line: {line!r}")
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        raise CtrlError(f"the testbench did not print {', '.join(missing)}; it did not finish")
    for case in CASES:
        if not any(name.split(".")[0] == case for name in checks):
            raise CtrlError(f"no check of case {case}")
    unknown = sorted({name.split(".")[0] for name in checks} - set(CASES))
    if unknown:
        raise CtrlError(f"checks of unknown cases: {', '.join(unknown)}")
    figures = {
        "checks": len(checks),
        "failures": sum(not good for good in checks.values()),
        "ratios_locked": sum(all(good for name, good in checks.items() if name.split(".")[0] == case)
                             for case in RATIOS),
        "cal_fail_flagged": sum(checks.get(f"{case}.flagged", False) for case in UNREACHABLE),
    }
    for name in SUMMARY:
        if figures[name] != summary[name]:
            raise CtrlError(f"the testbench printed {name} = {summary[name]}, its check lines give {figures[name]}")
    figures["failed"] = [name for name, good in checks.items() if not good]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise CtrlError(f"SIGNOFF_DIR is not a folder: {folder!r}")
    folder = Path(folder)
    modelrun.fit(folder)
    simulator = modelrun.build(folder, TESTBENCH, "ctrl_tb")
    text = modelrun.run([simulator], folder, "ctrl_sim")
    figures = parse(text)
    # the check lines as 'case.what: PASS, what was seen', so that no word reads as a figure
    for line in text.splitlines():
        match = CHECK.match(line.strip())
        if match:
            print(f"{match.group(1)}: {match.group(2)}, {match.group(3)}")
        elif line.startswith("model "):
            print(line)
    for name in SUMMARY:
        print(f"{name} = {figures[name]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CtrlError, BenchError) as failure:
        sys.exit(f"ctrl bench: {failure}")

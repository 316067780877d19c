#!/usr/bin/env python3
"""Generate xschem/tspc2.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["clk", "q", "rst", "vdd", "vss"]


def build():
    cell = Cell("tspc2", PORTS)

    # stage 1, fed back from qb
    cell.p("m", "qb", "vdd", nfin=2, note="stage 1 input, 2 fins")
    cell.p("a", "clk", "m", nfin=2, note="stage 1 clock")
    cell.n("a", "qb", "vss", nfin=2, note="stage 1 input")
    cell.n("a", "rst", "vss", nfin=3, note="3 fins: beats the two-PMOS stack of stage 1 in reset")

    # stage 2
    cell.p("b", "clk", "vdd", nfin=2, note="stage 2 precharge")
    cell.n("b", "a", "s2", nfin=2, note="stage 2 evaluate")
    cell.n("s2", "clk", "vss", nfin=2, note="stage 2 clock foot")

    # stage 3
    cell.p("qb", "b", "vdd", nfin=2, note="stage 3 pull-up")
    cell.n("qb", "clk", "s3", nfin=2, note="stage 3 clock")
    cell.n("s3", "b", "vss", nfin=2, note="stage 3 pull-down")

    # output
    cell.p("q", "qb", "vdd", nfin=4, note="4 fins: drives the next divider clock")
    cell.n("q", "qb", "vss", nfin=4, note="4 fins: drives the next divider clock")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/tspc2.py")

#!/usr/bin/env python3
"""Generate xschem/div345.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["clk", "sel0", "sel1", "fb", "rst", "vdd", "vss"]


def stage1(cell, tag, d):
    cell.p(f"m{tag}", d, "vdd", nfin=2, note="stage 1 input")
    cell.p(f"a{tag}", "clk", f"m{tag}", nfin=2, note="stage 1 clock")
    cell.n(f"a{tag}", d, "vss", nfin=2, note="stage 1 input")


def stages23(cell, tag, out, reset):
    a, b = f"a{tag}", f"b{tag}"
    cell.p(b, "clk", "vdd", nfin=2, note="stage 2 precharge")
    cell.n(b, a, f"s{tag}", nfin=2, note="stage 2 evaluate")
    cell.n(f"s{tag}", "clk", "vss", nfin=2, note="stage 2 clock foot")
    cell.p(out, b, "vdd", nfin=2, note="stage 3 pull-up")
    cell.n(out, "clk", f"t{tag}", nfin=2, note="stage 3 clock")
    cell.n(f"t{tag}", b, "vss", nfin=2, note="stage 3 pull-down")
    cell.n(reset, "rst", "vss", nfin=3, note="3 fins: wins against the stage precharge in reset")


def build():
    cell = Cell("div345", PORTS)

    # div3 = nor(sel0, sel1)
    cell.p("v1", "sel0", "vdd", nfin=1, note="static select decode, 1 fin")
    cell.p("div3", "sel1", "v1", nfin=1, note="static select decode, 1 fin")
    cell.n("div3", "sel0", "vss", nfin=1, note="static select decode, 1 fin")
    cell.n("div3", "sel1", "vss", nfin=1, note="static select decode, 1 fin")

    # Flop 1 computes q1 next = not(q2 + sel1 q3 + div3 q1) inside its first stage,
    # with fb standing in for q2.
    cell.p("u1", "fb", "vdd", nfin=3, note="3 fins: four-high stack in stage 1")
    cell.p("u2", "sel1", "u1", nfin=3, note="3 fins: four-high stack")
    cell.p("u2", "q3", "u1", nfin=3, note="3 fins: four-high stack")
    cell.p("u3", "div3", "u2", nfin=3, note="3 fins: four-high stack")
    cell.p("u3", "q1", "u2", nfin=3, note="3 fins: four-high stack")
    cell.p("a1", "clk", "u3", nfin=3, note="3 fins: four-high stack")
    cell.n("a1", "fb", "vss", nfin=2, note="stage 1 pull-down")
    cell.n("a1", "sel1", "k1", nfin=2, note="stage 1 pull-down")
    cell.n("k1", "q3", "vss", nfin=2, note="stage 1 pull-down")
    cell.n("a1", "div3", "k2", nfin=2, note="stage 1 pull-down")
    cell.n("k2", "q1", "vss", nfin=2, note="stage 1 pull-down")
    stages23(cell, 1, "q1", reset="a1")

    # flops 2 and 3, plain TSPC
    stage1(cell, 2, "q1")
    stages23(cell, 2, "q2b", reset="b2")
    stage1(cell, 3, "q2b")
    stages23(cell, 3, "q3", reset="a3")

    # fb buffer
    cell.p("fb", "q2b", "vdd", nfin=4, note="4 fins: PFD inputs and flop 1 stage 1")
    cell.n("fb", "q2b", "vss", nfin=4, note="4 fins: PFD inputs and flop 1 stage 1")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/div345.py")

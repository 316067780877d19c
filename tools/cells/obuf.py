#!/usr/bin/env python3
"""Generate xschem/obuf.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["in", "vreg", "clk_out", "clk_div", "vdd", "vss"]


def inverter(cell, a, y, fins, number, note, pull_down_note=None):
    cell.p(y, a, "vdd", nfin=fins, name=f"N{number}", note=note)
    cell.n(y, a, "vss", nfin=fins, name=f"N{number + 1}", note=note if pull_down_note is None else pull_down_note)


# The device names are kept because doc/notes/obuf.md refers to them.
def build():
    cell = Cell("obuf", PORTS)

    # self-biased input stage
    cell.c("in", "x", "5f*kc", name="C1", note="5 fF: couples 89% of the ring swing onto x (about 0.6 fF)")
    cell.r("x", "y", "100k*kr", name="R1", note="100k: R1 C1 of 0.5 ns, high-pass corner well under 3 GHz")
    inverter(cell, "x", "y", 4, 1, "4 fins: self-biased by R1, trip-point mismatch sets the duty error",
             "4 fins: equal to N1 so the trip point sits near VDD/2")

    # restore and taper
    inverter(cell, "y", "z", 4, 3, "4 fins: full swing, same ratio as N1/N2", "4 fins: full swing")
    inverter(cell, "z", "w", 8, 5, "8 fins: taper step of about 3")
    inverter(cell, "w", "clk_out", 24, 7, "24 fins: 10 fF link input at a fanout of 3.6")
    inverter(cell, "z", "clk_div", 3, 9, "3 fins: one tspc2 clock input")

    cell.note("The ring node is AC coupled into a self-biased VDD inverter, which restores the level at any vreg.")
    cell.note("Because x settles at the average of y, the duty cycle of y is pulled to that of the trip point.")
    cell.note("vreg is not used by this version and stays in the port list.")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/obuf.py")

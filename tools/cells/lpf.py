#!/usr/bin/env python3
"""Generate xschem/lpf.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["vctrl", "pre", "vmid", "vdd", "vss"]


def build():
    cell = Cell("lpf", PORTS)

    # second-order filter
    cell.r("vctrl", "vz", "1.25k*kr", note="R1 sets the zero with C1")
    cell.c("vz", "vss", "53p*kc", note="C1")
    cell.c("vctrl", "vss", "2.65p*kc", note="C2, one twentieth of C1")

    # precharge to vmid
    cell.inv("pre", "preb", 2, 3, note="complement for the precharge gate")
    cell.n("vctrl", "pre", "vmid", nfin=24, note="precharge gate, a few hundred ohms against the 1.25k of R1 at ss_hot")
    cell.p("vctrl", "preb", "pm", nfin=32, note="PMOS half stacked: off at vc_hi its vsg is only -0.15 V")
    cell.p("pm", "preb", "vmid", nfin=32, note="series partner of the stacked PMOS half")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/lpf.py")

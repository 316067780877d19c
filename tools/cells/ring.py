#!/usr/bin/env python3
"""Generate xschem/ring.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["vreg", "n1", "n2", "n3", "vss"]
FINS = 1400
LOAD = 4500


def build():
    cell = Cell("ring", PORTS)

    for stage, (node_in, node_out) in enumerate((("n1", "n2"), ("n2", "n3"), ("n3", "n1")), 1):
        first = stage == 1
        pstack, nstack = f"pstack{stage}", f"nstack{stage}"

        # inverter of series pairs on the rail
        cell.p(pstack, node_in, "vreg", "vreg", FINS, name=f"NP{stage}A",
               note=f"{FINS} fins a device: 4.3 mA at vc_mid, band 3 (ring_tb, tt, schematic)" if first else "same as stage 1")
        cell.p(node_out, node_in, pstack, "vreg", FINS, name=f"NP{stage}B",
               note="series pairs: twice the minimum length for flicker" if first else "series partner, as stage 1")
        cell.n(node_out, node_in, nstack, "vss", FINS, name=f"NN{stage}A",
               note=f"{FINS} fins, equal to the PMOS: near 50% duty at vc_mid (ring_tb, tt, schematic)" if first else "same as stage 1")
        cell.n(nstack, node_in, "vss", "vss", FINS, name=f"NN{stage}B", note="series partner for twice the minimum length")

        # fixed gate load
        cell.n("vss", node_out, "vss", "vss", LOAD, name=f"NC{stage}",
               note=f"{LOAD}-fin MOS load: band 0 at 7.0 GHz at vc_mid (ring_tb, tt, schematic)" if first else "same as stage 1")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/ring.py")

#!/usr/bin/env python3
"""Generate xschem/bandcap.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

BANDS = ["band0", "band1", "band2"]
PORTS = ["n1", "n2", "n3"] + BANDS + ["vss"]
CAP = 4200
SWITCH = 210


def build():
    cell = Cell("bandcap", PORTS, inputs=BANDS)

    # binary-weighted MOS capacitor and switch on every ring node
    for index, node in enumerate(("n1", "n2", "n3"), 1):
        for bit in range(3):
            weight = 1 << bit
            plate = f"plate{index}{bit}"
            if index == 1:
                cap_note = f"x{weight} of {CAP} fins: 17.5% a code on average at vc_mid (ring_tb, tt, schematic)"
                switch_note = (f"x{weight} of {SWITCH} fins: twice as wide slows band 0 by 3.4%, "
                               "half as wide speeds band 7 by 2.5% (ring_tb, tt, schematic)")
            else:
                cap_note = switch_note = f"same as n1 bit {bit}"
            cell.n(plate, node, plate, "vss", CAP * weight, name=f"NC{index}{bit}", note=cap_note)
            cell.n(plate, f"band{bit}", "vss", "vss", SWITCH * weight, name=f"NS{index}{bit}", note=switch_note)
    return cell


if __name__ == "__main__":
    build().write("tools/cells/bandcap.py")

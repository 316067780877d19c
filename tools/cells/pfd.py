#!/usr/bin/env python3
"""Generate xschem/pfd.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["ref", "fb", "up", "upb", "dn", "dnb", "vdd", "vss"]
DELAY_STAGES = 6


def build():
    cell = Cell("pfd", PORTS)

    for side, clock, out, outb in (("u", "ref", "up", "upb"), ("d", "fb", "dn", "dnb")):
        # NAND flip-flop, D tied high
        cell.nand([f"{side}4", f"{side}2"], f"{side}1", 2, 2, note="edge flip-flop with D high, NAND only")
        cell.nand([f"{side}1", "clr", clock], f"{side}2", 3, 2)
        cell.nand([f"{side}2", clock, f"{side}4"], f"{side}3", 3, 2)
        cell.nand([f"{side}3", "clr"], f"{side}4", 2, 2)
        cell.nand([f"{side}2", f"q{side}b"], f"q{side}", 2, 2)
        cell.nand([f"q{side}", f"{side}3", "clr"], f"q{side}b", 3, 2)

        # drivers
        cell.inv(f"q{side}", f"{side}i", 4, 6, note="first stage shared by both outputs")
        cell.inv(f"{side}i", out, 8, 12, note="drives the 124 switch fins of one pump side")
        cell.tg(f"{side}i", outb, "vdd", "vss", 5, 7, note="always-on gate in place of an inverter keeps the complement aligned")

    # reset and its delay line
    cell.nand(["qu", "qd"], "rs", 2, 2, note="reset when both outputs are high")
    nets = ["rs"] + [f"rd{k}" for k in range(1, DELAY_STAGES)] + ["clr"]
    for k in range(DELAY_STAGES):
        cell.inv(nets[k], nets[k + 1], note="delay stage, sets the overlap of up and dn" if k == 0 else "")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/pfd.py")

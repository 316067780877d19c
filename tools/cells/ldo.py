#!/usr/bin/env python3
"""Generate xschem/ldo.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["vref", "vreg", "en", "ifloor", "vdd", "vss"]

PASS, SENSE = 3200, 32
SENSE_DIODE, SENSE_TAIL = 20, 100
FLOOR_DIODE, FLOOR_TAIL = 2, 30
INPUT, LOAD = 100, 80


# The device names are kept because doc/notes/ldo.md refers to them.
def build():
    cell = Cell("ldo", PORTS)

    # pass device and load sense
    cell.p("vreg", "vg", "vdd", nfin=PASS, name="Npass",
           note=f"pass, {PASS} fins: band 0 at vc_hi (up to 14 mA) with vg kept 0.1 V above the EA tail")
    cell.p("sense", "vg", "vdd", nfin=SENSE, name="Nsense",
           note=f"sense copy, {SENSE} fins: 1/{PASS // SENSE} of the pass current")

    # self-biased tail
    cell.n("sense", "sense", "vss", nfin=SENSE_DIODE, name="Nsdiode",
           note=f"{SENSE_DIODE} fins: sense current up to about 150 uA")
    cell.n("tail", "sense", "vss", nfin=SENSE_TAIL, name="Nstail",
           note=f"tail share that follows the load, {SENSE_TAIL // SENSE_DIODE} x the sense diode")
    cell.n("ifloor", "ifloor", "vss", nfin=FLOOR_DIODE, name="Nfdiode",
           note=f"{FLOOR_DIODE} fins: diode for the 4 uA floor from the bias cell")
    cell.n("tail", "ifloor", "vss", nfin=FLOOR_TAIL, name="Nftail",
           note=f"floor share of the tail, {FLOOR_TAIL // FLOOR_DIODE} x 4 uA: start-up and noise at the least load")

    # error amplifier
    cell.n("mir", "vreg", "tail", nfin=INPUT, name="Nin1",
           note=f"feedback input, {INPUT} fins: weak inversion for gm and noise")
    cell.n("vg", "vref", "tail", nfin=INPUT, name="Nin2", note="reference input, same as Nin1")
    cell.p("mir", "mir", "vdd", nfin=LOAD, name="Nload1",
           note=f"{LOAD} fins: same current density as the pass device, so vg needs no offset")
    cell.p("vg", "mir", "vdd", nfin=LOAD, name="Nload2", note="mirror output, same as Nload1")

    # disable
    cell.p("enb", "en", "vdd", nfin=2, name="Ninvp", note="enable inverter")
    cell.n("enb", "en", "vss", nfin=2, name="Ninvn", note="enable inverter")
    cell.p("vg", "en", "vdd", nfin=8, name="Npullup", note="8 fins: holds the pass gate at VDD when disabled")
    cell.n("ifloor", "enb", "vss", nfin=4, name="Noff", note="shorts the floor diode, EA current off when disabled")
    cell.n("sense", "enb", "vss", nfin=4, name="Nsoff",
           note="shorts the sense diode too: the self-biased tail would otherwise hold the pass device on")
    cell.n("vreg", "enb", "vss", nfin=16, name="Npulldown", note="16 fins: discharges vreg in a few ns when disabled")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/ldo.py")

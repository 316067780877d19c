#!/usr/bin/env python3
"""Generate xschem/bias.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["en", "iunit", "ifloor", "vmid", "vdd", "vss"]


def build():
    cell = Cell("bias", PORTS)

    # constant-gm core
    cell.p("vnb", "vpb", "vdd", nfin=2, note="core mirror, 2 uA a branch")
    cell.p("vpb", "vpb", "vdd", nfin=2, note="core mirror diode")
    cell.n("vnb", "vnb", "vss", nfin=4, note="core diode, weak inversion")
    cell.n("vpb", "vnb", "rs", nfin=16, note="4x the diode, so I Rs = n kT/q ln 4")
    cell.r("rs", "vss", "22k*kr", note="sets the core current")
    cell.p("vpb", "en", "vdd", nfin=1, note="en low holds the core mirror off")

    # start-up
    cell.r("en", "st", "1Meg*kr", note="start-up sense fed from en, so nothing flows when disabled")
    cell.n("st", "vnb", "vss", nfin=4, note="pulls st low once the core runs")
    cell.n("vpb", "st", "vss", nfin=1, note="kicks the core mirror while vnb is low")

    # vmid divider, 0.6357 of vdd
    cell.r("vdd", "vtap", "728.6k*kr", note="ratio 0.6357 centres vmid at 0.70 V")
    cell.r("vtap", "dbot", "1271.4k*kr", note="lower leg, 2 Mohm in all keeps the divider under 0.4 uA")
    cell.n("dbot", "en", "vss", nfin=8, note="divider off when disabled, wide so its drop moves vtap by under 0.1 mV")

    # vmid buffer
    cell.n("tail", "vnb", "vss", nfin=1, note="0.5 uA from the core starts the buffer")
    cell.p("vnt", "og", "vdd", nfin=2, note="copy of the pull-up, 1 uA")
    cell.n("vnt", "vnt", "vss", nfin=1, note="diode of the tracking tail, 1 uA")
    cell.n("tail", "vnt", "vss", nfin=4, note="4 uA tail that tracks vmid/Rp, so the load and pull-up densities match")
    cell.n("od", "vmid", "tail", nfin=4, note="feedback input on the diode side")
    cell.n("og", "vtap", "tail", nfin=4, note="divider input")
    cell.p("od", "od", "vdd", nfin=4, note="load at 0.5 uA a fin, same as the pull-up")
    cell.p("og", "od", "vdd", nfin=4, note="mirror output, same as the load")
    cell.p("og", "en", "vdd", nfin=1, note="pull-up gate to vdd when disabled")
    cell.p("vmid", "og", "vdd", nfin=6, note="pull-up, vmid/Rp, also slews the loop filter")
    cell.r("vmid", "vss", "111k*kr", note="Rp, of the kind of R1, so Icp R1 follows vmid")
    cell.c("vmid", "vss", "2p*kc", note="dominant pole without the loop filter")

    # outputs, copies of the Rp branch
    cell.p("iunit", "og", "vdd", nfin=6, note="iunit, vmid/Rp")
    cell.p("ifloor", "og", "vdd", nfin=6, note="ifloor, vmid/Rp")
    return cell


if __name__ == "__main__":
    build().write("tools/cells/bias.py")

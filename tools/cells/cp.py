#!/usr/bin/env python3
"""Switched-source charge pump with the 5-bit trim on the reference side."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell

PORTS = ["up", "upb", "dn", "dnb"] + [f"trim{k}" for k in range(5)] + ["iunit", "vctrl", "vdd", "vss"]

# pump fins; the reference branches carry an eighth of the pump current
UP_SOURCE, UP_SWITCH = 128, 64
DN_SOURCE, DN_SWITCH = 64, 64
RATIO = 8
UNIT = 8
HOLD = 8


def half(cell, plus, minus, out, tag, note=""):
    cell.n(f"{tag}_load", plus, "tail", "vss", 8, note)
    cell.n(out, minus, "tail", "vss", 8)
    cell.p(f"{tag}_load", f"{tag}_load", "vdd", "vdd", 4, "mirror load" if note else "")
    cell.p(out, f"{tag}_load", "vdd", "vdd", 4)


def build():
    cell = Cell("cp", PORTS)

    # unit diode and trim legs
    cell.n("iunit", "iunit", "unit_m", "vss", UNIT, "unit diode, two in series for length, 0.5 uA a fin")
    cell.n("unit_m", "iunit", "vss", "vss", UNIT)
    for k in range(5):
        fins = 1 << k
        cell.n("pr", f"trim{k}", f"leg{k}", "vss", fins, "static trim switch on the drain side")
        cell.n(f"leg{k}", "iunit", f"leg{k}_m", "vss", fins, f"leg {k}, {fins} of {UNIT} fins, so {fins}/8 of iunit")
        cell.n(f"leg{k}_m", "iunit", "vss", "vss", fins)
    cell.c("iunit", "vss", "0.5p*kc", "keeps the leg gates quiet")

    # code x iunit / 8 into the gn diode
    cell.p("pr", "pr", "pr_m", "vdd", 4, "sum of the legs, dense so pr sits low and the legs see little drain change")
    cell.p("pr_m", "pr", "vdd", "vdd", 4)
    cell.p("gn", "pr", "gn_c", "vdd", 4, "copy into the gn diode")
    cell.p("gn_c", "pr", "vdd", "vdd", 4)
    cell.n("gn", "gn", "gn_m", "vss", DN_SOURCE // RATIO, "gn diode, an eighth of the dn source stack")
    cell.n("gn_m", "gn", "ns", "vss", DN_SOURCE // RATIO)
    cell.c("gn", "vss", "1p*kc", "holds gn against switching kicks")

    # replica with its drain forced to vctrl; the amplifier sets gp
    cell.p("rp_s", "vss", "vdd", "vdd", UP_SWITCH // 2 // RATIO, "on copy of the two up switches in series")
    cell.p("rp_m", "gp", "rp_s", "vdd", UP_SOURCE // RATIO, "replica up side")
    cell.p("x", "gp", "rp_m", "vdd", UP_SOURCE // RATIO)
    cell.n("x", "gn", "rn_m", "vss", DN_SOURCE // RATIO, "replica dn side")
    cell.n("rn_m", "gn", "ns", "vss", DN_SOURCE // RATIO)
    cell.n("ns", "vdd", "vss", "vss", DN_SWITCH // RATIO, "on copy of the two dn switches in series, shared by gn diode and replica")
    cell.c("gp", "vdd", "1p*kc", "dominant pole of the replica loop")

    # amplifiers: replica loop and follower for the idle switch nodes, one tail
    cell.n("tail", "iunit", "vss", "vss", 16, "shared tail, both pairs sit at vctrl")
    half(cell, "x", "vctrl", "gp", "ar", "replica amplifier sets gp so the up source matches the dn source at vctrl")
    half(cell, "vctrl", "vbuf", "vbuf", "ab", "follower holds the node between the switches at vctrl")
    cell.c("vbuf", "vss", "1p*kc", "charge reservoir for the switch nodes")

    # up side
    cell.p("vctrl", "gp", "up_m", "vdd", UP_SOURCE, "up source, 8 x the replica")
    cell.p("up_m", "gp", "up_s", "vdd", UP_SOURCE)
    cell.p("up_s", "upb", "up_x", "vdd", UP_SWITCH, "inner switch, held off at vsg = vctrl - vdd while idle")
    cell.p("up_x", "upb", "vdd", "vdd", UP_SWITCH, "outer switch, its leakage goes to vbuf")
    cell.p("up_x", "up", "vbuf", "vdd", HOLD, "hold, on while up is low")

    # dn side
    cell.n("vctrl", "gn", "dn_m", "vss", DN_SOURCE, "dn source, 8 x the gn diode")
    cell.n("dn_m", "gn", "dn_s", "vss", DN_SOURCE)
    cell.n("dn_s", "dn", "dn_x", "vss", DN_SWITCH, "inner switch, held off at vgs = -vctrl while idle")
    cell.n("dn_x", "dn", "vss", "vss", DN_SWITCH, "outer switch, its leakage comes from vbuf")
    cell.p("dn_x", "dn", "vbuf", "vdd", HOLD, "hold, on while dn is low")

    # pfd load balance
    cell.c("up", "vss", "5.7f*kc", "stands in for the switch gates on upb")
    cell.c("dnb", "vss", "5.9f*kc", "stands in for the switch gates on dn")

    cell.note("Icp = code x iunit, trim0 weighs 1 and trim4 weighs 16")
    cell.write("tools/cells/cp.py")


if __name__ == "__main__":
    build()

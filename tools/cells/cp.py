#!/usr/bin/env python3
"""Generate xschem/cp.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from schematic import Cell  # noqa: E402

KN, KP = 2, 4

def ota(c, inp, inn, out, tag, note):
    """NMOS-input five-transistor OTA, tail from gn; inp on the diode side."""
    c.n(f"{tag}_t", "iunit", f"{tag}_tm", "vss", 2, note)
    c.n(f"{tag}_tm", "iunit", "vss", "vss", 2)
    c.n(f"{tag}_d", inp, f"{tag}_t", "vss", 4, "input pair at 0.5 uA a fin keeps vgs low at vc_lo")
    c.n(out, inn, f"{tag}_t", "vss", 4)
    c.p(f"{tag}_d", f"{tag}_d", f"{tag}_dm", "vdd", 2, "load at the density of the pump PMOS")
    c.p(f"{tag}_dm", f"{tag}_d", "vdd", "vdd", 2)
    c.p(out, f"{tag}_d", f"{tag}_om", "vdd", 2)
    c.p(f"{tag}_om", f"{tag}_d", "vdd", "vdd", 2)

def build(cgp="1p", cbuf="1p", cgn="0.5p"):
    ports = ["up", "upb", "dn", "dnb"] + [f"trim{k}" for k in range(5)] + ["iunit", "vctrl", "vdd", "vss"]
    c = Cell("cp", ports)
    # unit current input
    c.n("iunit", "iunit", "nd1", "vss", KN, "diode of the unit stack, two in series for length")
    c.n("nd1", "iunit", "nd2", "vss", KN)
    c.n("nd2", "vdd", "nd3", "vss", 2, "on copy of the dn switches")
    c.n("nd3", "vdd", "vss", "vss", 2)
    c.c("iunit", "vss", f"{cgn}*kc", "holds gn against switching kicks")
    # replica branch and amplifier for the PMOS bias
    c.p("rpm", "gp", "rps", "vdd", KP, "replica up unit")
    c.p("x", "gp", "rpm", "vdd", KP)
    c.p("rps", "vss", "rps2", "vdd", 2, "on copy of the up switches")
    c.p("rps2", "vss", "vdd", "vdd", 2)
    c.n("x", "iunit", "rnm", "vss", KN, "replica dn unit")
    c.n("rnm", "iunit", "rns", "vss", KN)
    c.n("rns", "vdd", "rns2", "vss", 2)
    c.n("rns2", "vdd", "vss", "vss", 2)
    ota(c, "x", "vctrl", "gp", "ar", "replica amplifier sets gp so the up unit matches the dn unit at vctrl")
    c.c("gp", "vdd", f"{cgp}*kc", "dominant pole of the replica loop")
    # follower that holds the idle source nodes at vctrl
    ota(c, "vctrl", "vbuf", "vbuf", "ab", "follower for the idle source nodes")
    c.c("vbuf", "vss", f"{cbuf}*kc", "charge reservoir for the source nodes")
    # bits: trim switches the source gates, dn and up switch the sources
    for k in range(5):
        t, tb = f"trim{k}", f"trimb{k}"
        units = 1 << k
        hold = max(1, units >> 2)
        c.inv(t, tb, 1, 1, note="static trim, switches the source gates")
        c.tg("iunit", f"gn{k}", t, tb, 1, 1)
        c.n(f"gn{k}", tb, "vss", "vss", 1)
        c.tg("gp", f"gp{k}", t, tb, 1, 1)
        c.p(f"gp{k}", t, "vdd", "vdd", 1)
        c.n("vctrl", f"gn{k}", f"nm{k}", "vss", KN * units, f"dn bit {k}, {units} units of {KN} fins")
        c.n(f"nm{k}", f"gn{k}", f"sn{k}", "vss", KN * units)
        c.n(f"sn{k}", "dn", f"sx{k}", "vss", 2 * units, "switches scale with the bit, so every unit sees the drop of the replica")
        c.n(f"sx{k}", "dn", "vss", "vss", 2 * units)
        c.tg(f"sx{k}", "vbuf", "dnb", "dn", hold, hold, note="holds the inner source at vctrl while dn is off, so the outer switch blocks leakage at a negative vgs")
        c.p("vctrl", f"gp{k}", f"pm{k}", "vdd", KP * units, f"up bit {k}, {units} units of {KP} fins")
        c.p(f"pm{k}", f"gp{k}", f"sp{k}", "vdd", KP * units)
        c.p(f"sp{k}", "upb", f"sy{k}", "vdd", 2 * units)
        c.p(f"sy{k}", "upb", "vdd", "vdd", 2 * units)
        c.tg(f"sy{k}", "vbuf", "upb", "up", hold, hold)
    c.c("up", "vss", "5.7f*kc", "gate charge of the dn switches, so up and dn see the same load")
    c.c("dnb", "vss", "5.9f*kc", "gate charge of the up switches, so upb and dnb see the same load")
    return c

if __name__ == "__main__":
    build().write("tools/cells/cp.py")

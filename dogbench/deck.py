"""Pieces every bench deck starts with."""

import re
from pathlib import Path

from dogbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("pfd", "cp", "lpf", "ldo", "ring", "bandcap", "obuf", "tspc2", "div345", "bias")
BLOCK = re.compile(r"(?ms)^\.subckt (\w+) .*?^\.ends\s*$")
# Maximum step of a transistor loop run, as steps an output cycle at 4 GHz. ff_cold has the fastest
# edges (clk_out falls in 4.7 ps, 80 to 20%). Its loop run stopped on a NaN of the device model at
# 2.5 ps, so it takes 2.0 ps, which ran through the loop run as it now stands.
LOOP_FREQUENCY = 4e9
LOOP_STEPS = 100
LOOP_CORNER_STEPS = {"ff_cold": 125}


def loop_step(corner_name, steps=None):
    """The maximum time step of the loop run at a corner, in seconds; steps overrides the table."""
    return 1 / LOOP_FREQUENCY / (steps or LOOP_CORNER_STEPS.get(corner_name, LOOP_STEPS))


def cell_includes(corner, behavioural=()):
    """The .include lines of the leaf cells, with the named ones taken from the behavioural stand-ins."""
    unknown = set(behavioural) - set(LEAVES)
    if unknown:
        raise BenchError(f"not a leaf cell: {', '.join(sorted(unknown))}")
    lines = [line for line in corner.netlist.read_text().splitlines() if line.lower().startswith(".include")]
    if not lines:
        raise BenchError(f"{corner.netlist} includes no cell")
    kept = [line for line in lines if not any(re.search(rf"\b{name}\.spice", line) for name in behavioural)]
    if behavioural:
        kept.append(behavioural_cells(behavioural))
    return "\n".join(kept)


def cards(text):
    """The lines of a netlist with continuation lines joined to their card, each stripped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def top_netlist(corner):
    """The pll top level from the folder of the leaf netlists, so both carry the same wire loads."""
    folders = set()
    for line in corner.netlist.read_text().splitlines():
        found = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if found and Path(found[1]).stem in LEAVES:
            folders.add(Path(found[1]).parent)
    if len(folders) != 1:
        raise BenchError(f"{corner.netlist} takes its leaf cells from {len(folders)} folders, expected one")
    top = folders.pop() / "pll.spice"
    if not top.is_file():
        raise BenchError(f"no top level {top} beside the leaf netlists")
    return top


def behavioural_cells(names, path=ROOT / "benches/lock/behavioural.spice"):
    text = Path(path).read_text()
    found = {match.group(1): match.group(0) for match in BLOCK.finditer(text)}
    missing = set(names) - set(found)
    if missing:
        raise BenchError(f"no behavioural stand-in for {', '.join(sorted(missing))}")
    shared = [line for line in text.split(".subckt")[0].splitlines() if line.startswith((".model", ".param"))]
    return "\n".join(shared + [found[name] for name in names])


def preamble(corner, includes, bench, title):
    return (f"* dogpll {bench} bench: {title} at {corner.name}\n"
            f".include {corner.header}\n"
            ".param mmon=0\n"
            f".include {ROOT}/spice/window.inc\n"
            f"{includes}\n"
            ".options method=trap\n")


def window(corner, path=ROOT / "spice/window.inc"):
    """vc_lo, vc_mid and vc_hi at the corner's supply, read from the include every deck uses."""
    text = Path(path).read_text()
    low = re.search(r"(?m)^\.param vc_lo = ([0-9.]+)\s*$", text)
    high = re.search(r"(?m)^\.param vc_hi = \{vdd - ([0-9.]+)\}\s*$", text)
    if not (low and high):
        raise BenchError(f"{path} does not define vc_lo and vc_hi in the expected form")
    low, high = float(low[1]), corner.vdd - float(high[1])
    return low, (low + high) / 2, high


def driver(net, source):
    """A bench-side static code driver: the source behind 1 kohm, with 2 fF of driver and wire at the pin.

    The capacitance matters: a gate-only node behind a resistor is so stiff that ngspice stops with
    'timestep too small' when a cell switches next to it.
    """
    return f"V{net}_drive {net}_drive 0 {source}\nR{net}_drive {net}_drive {net} 1k\nC{net}_drive {net} 0 2f"


def clock_driver(net, source, vdd):
    """A bench-side clock driver: two inverters of 4 and 8 fins on their own supply, fed by the source.

    A resistor and capacitor in their place stopped the whole loop with 'timestep too small' at a pin
    that was not even switching, whatever the capacitance and integration method.
    """
    return (f"V{net}_drive {net}_drive 0 {source}\nV{net}_supply {net}_supply 0 {vdd:g}\n"
            f"N{net}_p1 {net}_b {net}_drive {net}_supply {net}_supply pmos_lvt l=20n nfin=4\n"
            f"N{net}_n1 {net}_b {net}_drive 0 0 nmos_lvt l=20n nfin=4\n"
            f"N{net}_p2 {net} {net}_b {net}_supply {net}_supply pmos_lvt l=20n nfin=8\n"
            f"N{net}_n2 {net} {net}_b 0 0 nmos_lvt l=20n nfin=8")


def start_train(length=20e-9, spacing=20e-12):
    """A bench source with a corner every spacing over the start of a run, which ngspice takes as breakpoints.

    A run that starts with uic from preset nodes leaves the device model's internal nodes at 0 V, and long
    steps through the first nanoseconds stopped on NaNs of the device model.
    """
    count = round(length / spacing)
    points = " ".join(f"{index * spacing:.4e} {index % 2}" for index in range(count + 1))
    return f"Vstart start_train 0 PWL({points})\n"

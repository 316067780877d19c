"""The regulated oscillator (bias, ldo, ring, bandcap, obuf) at a fixed vctrl, loaded as in the loop."""

import dataclasses

from dogbench import deck, ngspice
from pllmeas import edges, power, waves

SETTLED = 4e-9
STOPS = (7e-9, 22e-9)
CYCLES = 6


@dataclasses.dataclass(frozen=True)
class Point:
    band: int
    vctrl: float
    frequency: float
    vreg: float
    current: float


def oscillator_deck(corner, includes, band, vctrl, stop):
    bits = "\n".join(deck.driver(f"band{bit}", f"{((band >> bit) & 1) * corner.vdd:g}") for bit in range(3))
    title = f"oscillator, band {band}, vctrl {vctrl * 1e3:.1f} mV"
    return deck.preamble(corner, includes, "oscillator", title) + f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Ven en 0 {{vdd}}
{bits}
Xbias en 0 0 iunit ifloor vtap vdd 0 bias
Rpump iunit 0 10k
Xldo vctrl vreg en ifloor vdd 0 ldo
Xring vreg n1 n2 n3 0 ring
Xbandcap n1 n2 n3 band0 band1 band2 0 bandcap
Xobuf n3 vreg clk_out clk_div vdd 0 obuf
Xload clk_div half rst vdd 0 tspc2
Vrst rst 0 0
Cout clk_out 0 10f
.ic v(n1)=0 v(n2)={vctrl:.6f} v(vreg)={vctrl:.6f}
""" + ngspice.transient(1e-12, stop, "oscillator.txt", ["v(clk_out)", "v(vreg)", "i(vdd)"])


def measure(corner, includes, band, vctrl):
    """One point of a tuning curve; a slow point is run again over a longer record."""
    name = f"oscillator_b{band}_{round(vctrl * 1e4)}"
    for stop in STOPS:
        ngspice.run(oscillator_deck(corner, includes, band, vctrl, stop), corner.folder, name)
        wave = waves.read_wrdata(corner.folder / "oscillator.txt")
        time = wave["time"]
        rising = edges.crossings(time, wave["v(clk_out)"], corner.vdd / 2)
        if sum(rising >= SETTLED) > CYCLES:
            break
    frequency = edges.frequency(time, wave["v(clk_out)"], corner.vdd / 2, start=SETTLED, min_cycles=CYCLES)
    vreg = power.time_average(time, wave["v(vreg)"], SETTLED, time[-1])
    current = -power.time_average(time, wave["i(vdd)"], SETTLED, time[-1])
    return Point(band, vctrl, frequency, vreg, current)

#!/usr/bin/env python3
"""Divider chain on the fastest band with vctrl driven to VDD, as after a pump overshoot."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, corner as corners, deck, ngspice  # noqa: E402
from pllmeas import MeasurementError, edges, waves  # noqa: E402

RATIOS = {12: (0, 0), 16: (1, 0), 20: (0, 1)}
RELEASE = 1e-9
STOP = 16e-9


def rail_deck(corner, includes, select):
    drivers = "\n".join(deck.driver(name, f"{level * corner.vdd:g}") for name, level in zip(("sel0", "sel1"), select))
    return deck.preamble(corner, includes, "rail", "band 0 with vctrl at VDD") + f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{deck.clock_driver("rst", f"PWL(0 {corner.vdd:g} {RELEASE:.3e} {corner.vdd:g} {RELEASE + 25e-12:.4e} 0)", corner.vdd)}
{drivers}
Xbias en 0 0 iunit ifloor vtap vdd 0 bias
Rpump iunit 0 10k
Xldo vdd vreg en ifloor vdd 0 ldo
Xring vreg n1 n2 n3 0 ring
Xbandcap n1 n2 n3 0 0 0 0 bandcap
Xobuf n3 vreg clk_out clk_div vdd 0 obuf
Cout clk_out 0 10f
Xhalf1 clk_div div2 rst vdd 0 tspc2
Xhalf2 div2 div4 rst vdd 0 tspc2
Xdiv div4 sel0 sel1 fb rst vdd 0 div345
Cpfd fb 0 1f
.ic v(n1)=0 v(n2)={corner.vdd:g} v(vreg)={corner.vdd - 0.05:g}
""" + ngspice.transient(1e-12, STOP, "rail.txt", ["v(clk_div)", "v(fb)", "v(vreg)"])


def main():
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    misses = 0
    for ratio, select in RATIOS.items():
        ngspice.run(rail_deck(corner, includes, select), corner.folder, f"rail_{ratio}")
        wave = waves.read_wrdata(corner.folder / "rail.txt")
        time = wave["time"]
        clock = edges.crossings(time, wave["v(clk_div)"], corner.vdd / 2)
        feedback = edges.crossings(time, wave["v(fb)"], corner.vdd / 2)
        feedback = feedback[feedback > RELEASE + 1e-9]
        counts = edges.counts_between(clock, feedback)
        if len(counts) < 3:
            raise BenchError(f"ratio {ratio}: only {len(counts)} fb periods in the run")
        misses += int(sum(counts != ratio))
        print(f"ratio{ratio}_fout_ghz = {edges.frequency(time, wave['v(clk_div)'], corner.vdd / 2, start=RELEASE) / 1e9:.3f}")
        print(f"ratio{ratio}_periods = {len(counts)}")
    print(f"misses = {misses}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"rail bench: {failure}")

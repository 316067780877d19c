#!/usr/bin/env python3
"""Whole transistor loop at one corner: preset codes and vctrl, a late feedback edge, settling."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, corner as corners, deck, ngspice, oscillator  # noqa: E402
from pllmeas import MeasurementError, edges, phase, power, waves  # noqa: E402

REFERENCE = 250e6
RATIO = 16
SELECT = {12: (0, 0), 16: (1, 0), 20: (0, 1)}
TRIM = 15
TARGET = REFERENCE * RATIO
STEP_ERROR = 0.1
CYCLES = 150
AVERAGED = 50
SETTLE_BAND = 10e-12
RESET_RELEASE = 20e-9
POWER_UP = 0.5e-9
LOOP_MINUTES = 110
RECORDED = ["v(ref)", "v(fb)", "i(vdd)", "v(xpll.vctrl)", "v(xpll.vreg)"]
EDGE = 25e-12


def code_sources(corner, band, select):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (TRIM >> bit) & 1 for bit in range(5)}
    levels |= {"sel0": select[0], "sel1": select[1], "bias_en": 1, "ldo_en": 1, "pre": 0}
    return "\n".join(deck.driver(name, f"{level * corner.vdd:g}") for name, level in levels.items())


def preset(corner, includes):
    """Band nearest the target at the window centre, then vctrl for the target on that band."""
    low, middle, high = deck.window(corner)
    at_middle = {band: oscillator.measure(corner, includes, band, middle).frequency for band in range(8)}
    band = min(at_middle, key=lambda code: abs(at_middle[code] - TARGET))
    below = oscillator.measure(corner, includes, band, middle - 0.02).frequency
    above = oscillator.measure(corner, includes, band, middle + 0.02).frequency
    slope = (above - below) / 0.04
    if slope <= 0:
        raise BenchError(f"band {band} does not speed up with vctrl ({below / 1e9:.3f} to {above / 1e9:.3f} GHz)")
    vctrl = min(max(middle + (TARGET - at_middle[band]) / slope, low), high)
    return band, vctrl, slope, at_middle


def loop_deck(corner, includes, band, vctrl, reference_delay, stop, maximum_step):
    period = 1 / REFERENCE
    if reference_delay is None:
        reference = deck.clock_driver("ref", "0", corner.vdd)
    else:
        reference = deck.clock_driver("ref", f"PULSE(0 {corner.vdd:g} {reference_delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                                             f"{period / 2 - EDGE:.6e} {period:.6e})", corner.vdd)
    release = f"PWL(0 {corner.vdd:g} {RESET_RELEASE:.4e} {corner.vdd:g} {RESET_RELEASE + 25e-12:.4e} 0)"
    # Gear: the trapezoidal rule stops with 'timestep too small' at the first PFD edges at the ff corners
    return deck.preamble(corner, includes, "lock", "closed loop").replace("method=trap", "method=gear") + f""".include {ROOT}/build/netlists/pll.spice
Vdd vdd 0 {{vdd}}
{reference}
{code_sources(corner, band, SELECT[RATIO])}
{deck.clock_driver("div_rst", release, corner.vdd)}
Xpll ref clk_out fb band0 band1 band2 trim0 trim1 trim2 trim3 trim4 sel0 sel1 bias_en ldo_en pre div_rst vdd 0 pll
Cout clk_out 0 10f
.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.vreg)={vctrl:.6f} v(xpll.n1)=0 v(xpll.n2)={vctrl:.6f}
+ v(xpll.up)=0 v(xpll.dn)=0 v(xpll.upb)={corner.vdd:g} v(xpll.dnb)={corner.vdd:g}
{filter_state(includes, vctrl)}
.save {' '.join(RECORDED)}
""" + ngspice.transient(maximum_step, stop, "loop.txt", RECORDED)


def filter_state(includes, vctrl):
    """Preset every node of the filter's capacitors, so the filter starts at rest at vctrl."""
    found = re.search(r"(?ms)^\.subckt lpf (.*?)$(.*?)^\.ends", includes)
    if not found:
        path = re.search(r'(?m)^\.include "?(\S*\blpf\.spice)"?', includes)
        if not path:
            raise BenchError("no lpf cell among the included netlists")
        found = re.search(r"(?ms)^\.subckt lpf (.*?)$(.*?)^\.ends", Path(path[1]).read_text())
    ports = found[1].split()
    nodes = set()
    for card in found[2].splitlines():
        words = card.split()
        if len(words) >= 4 and words[0][0] in "Cc" and not words[0].lower().startswith("cwire") and "kc" in words[3]:
            nodes.update(word for word in words[1:3] if word.lower() not in ("vss", "0"))
    inner = sorted(nodes - set(ports))
    if "vctrl" not in nodes or not inner:
        raise BenchError("the lpf cell has no capacitor from vctrl and its series node to vss")
    return ".ic " + " ".join(f"v(xpll.xlpf.{node})={vctrl:.6f}" for node in inner)


def first_feedback_edge(corner, includes, band, vctrl, maximum_step):
    stop = RESET_RELEASE + 3 / REFERENCE
    ngspice.run(loop_deck(corner, includes, band, vctrl, None, stop, maximum_step), corner.folder, "align")
    wave = waves.read_wrdata(corner.folder / "loop.txt")
    rising = edges.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2)
    held = rising[(rising > POWER_UP) & (rising <= RESET_RELEASE)]
    if len(held):
        raise BenchError(f"fb rose at {held[0] * 1e9:.3f} ns, while the dividers were held in reset")
    rising = rising[rising > RESET_RELEASE]
    if len(rising) == 0:
        raise BenchError("no feedback edge after the divider reset; the oscillator or divider did not start")
    return rising[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="cells replaced by bench-side stand-ins while designing")
    args = parser.parse_args()
    behavioural = args.behavioural.split()
    corner = corners.from_environment()
    includes = deck.cell_includes(corner, behavioural)
    maximum_step = 1 / TARGET / 100

    band, vctrl, slope, at_middle = preset(corner, includes)
    for code, frequency in sorted(at_middle.items()):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    print(f"vctrl_preset_mv = {vctrl * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.3f}")

    aligned = first_feedback_edge(corner, includes, band, vctrl, maximum_step)
    period = 1 / REFERENCE
    delay = aligned - STEP_ERROR * period - EDGE / 2
    stop = delay + CYCLES * period
    text = ngspice.run(loop_deck(corner, includes, band, vctrl, delay, stop, maximum_step), corner.folder, "loop",
                       minutes=LOOP_MINUTES)
    points, seconds = ngspice.effort(text)

    wave = waves.read_wrdata(corner.folder / "loop.txt")
    time = wave["time"]
    reference_edges = edges.crossings(time, wave["v(ref)"], corner.vdd / 2)
    feedback_edges = edges.crossings(time, wave["v(fb)"], corner.vdd / 2)
    sampled, error = phase.phase_error(reference_edges, feedback_edges)
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    end = time[-1]
    average = power.average_power(time, wave["i(vdd)"], corner.vdd, end - AVERAGED * period, end)
    print(f"power_mw = {average * 1e3:.4f}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"behavioural_cells = {len(behavioural)}")
    settled, offset = phase.settle(sampled, error, SETTLE_BAND, AVERAGED)
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"settle_ns = {(settled - delay) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"lock bench: {failure}")

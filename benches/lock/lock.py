#!/usr/bin/env python3
"""Whole transistor loop at one corner with pll_ctrl co-simulated: preset vctrl, a late feedback edge,
settling and lock."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cosim  # noqa: E402

from dogbench import BenchError, corner as corners, deck, ngspice, oscillator  # noqa: E402
from pllmeas import MeasurementError, edges, phase, power, waves  # noqa: E402

REFERENCE = 250e6
RATIO = 16
SELECT = {12: (0, 0), 16: (1, 0), 20: (0, 1)}
TRIM = 30
TARGET = REFERENCE * RATIO
STEP_ERROR = 0.1
# the preset must land this close to where the loop settles, or the phase step is also a frequency step
PRESET_TOLERANCE = 2e-3
# 100 reference cycles: the slowest corner settled at 156 ns (39 cycles), ahead of the 50 averaged
# cycles at the end; 150 cycles cost 39 CPU-minutes at ff_cold in CI
CYCLES = 100
AVERAGED = 50
SETTLE_BAND = 10e-12
RESET_RELEASE = 20e-9
POWER_UP = 0.5e-9
RECORDED = ["v(ref)", "v(fb)", "i(vdd)", "v(xpll.vctrl)", "v(xpll.vreg)"]
LOGIC_RECORD = "logic.vcd"
EDGE = 25e-12
STATIC = ("xbias", "xcp", "xlpf")
STATIC_RAMP = 100e-9
STATIC_STOP = 2e-6
STATIC_STEP = 0.2e-9
# pins the bench drives in the loop run; the logic drives the band, trim, sel and div_rst pins
BENCH_LEVELS = {"tap0": 0, "tap1": 0, "bias_en": 1, "ldo_en": 1, "pre": 0}


def code_levels(band, select, trim=TRIM):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    return levels | {"sel0": select[0], "sel1": select[1]} | BENCH_LEVELS


def code_sources(corner, levels):
    return "\n".join(deck.driver(name, f"{level * corner.vdd:g}") for name, level in levels.items())


def logic_start(select):
    """The code pins as the logic holds them before the close: its reset band 0 and trim 0."""
    return code_levels(0, select, trim=0)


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


def top_cards():
    """Port list of the pll top and its cards, continuation lines joined."""
    cards = deck.cards((ROOT / "spice/pll.spice").read_text())
    header = [card for card in cards if card.lower().startswith(".subckt pll ")]
    if len(header) != 1:
        raise BenchError("spice/pll.spice has no single .subckt pll")
    return header[0].split()[2:], cards


def static_deck(corner, includes, band, vctrl):
    ports, cards = top_cards()
    instances = [card for card in cards if card and card.split()[0].lower() in STATIC]
    if len(instances) != len(STATIC):
        raise BenchError(f"spice/pll.spice lacks one of {', '.join(STATIC)}")
    nets = {net for card in instances for net in card.split()[1:-1]}
    outside = [port for port in ports if port in nets and port not in ("vdd", "vss")]
    return deck.preamble(corner, includes, "lock", "bias, pump and filter settling") + f"""
.subckt static {' '.join(outside)} vdd vss
{chr(10).join(instances)}
Vup up vss 0
Vupb upb vss {{vdd}}
Vdn dn vss 0
Vdnb dnb vss {{vdd}}
Vhold vctrl vss {vctrl:.6f}
Nfloor ifloor ifloor vss vss nmos_lvt l=20n nfin=2
.ends
Vdd vdd 0 PWL(0 0 {STATIC_RAMP:.3e} {corner.vdd:g})
{code_sources(corner, logic_start(SELECT[RATIO]))}
Xpll {' '.join(outside)} vdd 0 static
""" + ngspice.raw_transient(STATIC_STOP, STATIC_STEP, "static.raw")


def static_state(corner, includes, band, vctrl):
    """Node voltages of the bias, pump and filter settled with the pump idle, its trim 0 and vctrl held.

    The pump's replica loops and the bias cell need hundreds of nanoseconds to start, which the
    loop run can't afford at its step, so the loop starts from where they settle alone. The trim is 0,
    as the logic holds it until the close.
    """
    ngspice.run(static_deck(corner, includes, band, vctrl), corner.folder, "static")
    voltages = waves.read_raw_last(corner.folder / "static.raw")
    return {node: value for node, value in voltages.items() if node.startswith("xpll.") and "#" not in node}


def initial_conditions(corner, includes, band, vctrl, static):
    """Every preset node voltage of the loop, as .ic cards.

    With uic, ngspice starts every capacitor from the .ic voltages and takes 0 V for a node without one,
    the supply included. A capacitor returned to vdd would then throw its other node by VDD at the first
    time point, so vdd and the code pins are preset as well, the logic's pins at its reset values.
    """
    preset = {"vdd": corner.vdd} | {pin: level * corner.vdd for pin, level in logic_start(SELECT[RATIO]).items()}
    preset |= static
    preset |= {"xpll.vctrl": vctrl, "xpll.vreg": vctrl, "xpll.n1": 0, "xpll.n2": vctrl,
               "xpll.up": 0, "xpll.dn": 0, "xpll.upb": corner.vdd, "xpll.dnb": corner.vdd}
    preset |= filter_state(includes, vctrl)
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(preset.items()))


def reference_source(corner, delay):
    """The reference's source: held low for the alignment run, else edges every period from delay on."""
    if delay is None:
        return "0"
    period = 1 / REFERENCE
    # the logic's clock is the setup clock in series with this source, so the two must not overlap
    if delay < cosim.setup_end(RESET_RELEASE):
        raise BenchError(f"the first reference edge at {delay * 1e9:.3f} ns comes before the logic's last setup "
                         "clock pulse has ended")
    return f"PULSE(0 {corner.vdd:g} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})"


def loop_deck(corner, includes, band, vctrl, static, reference_delay, stop, maximum_step, library):
    reference = reference_source(corner, reference_delay)
    logic = cosim.cards(corner.vdd, RESET_RELEASE, band, TRIM, SELECT[RATIO], reference, library)
    control = cosim.control(ngspice.transient(maximum_step, stop, "loop.txt", RECORDED), LOGIC_RECORD,
                            ngspice.control_tail())
    # Gear: the trapezoidal rule stops with 'timestep too small' at the first PFD edges at the ff corners
    return deck.preamble(corner, includes, "lock", "closed loop").replace("method=trap", "method=gear") + f""".include {deck.top_netlist(corner)}
Vdd vdd 0 {{vdd}}
{deck.clock_driver("ref", reference, corner.vdd)}
{code_sources(corner, BENCH_LEVELS)}
{logic}
Xpll ref clk_out fb band0 band1 band2 trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 tap0 tap1 bias_en ldo_en pre div_rst
+ vdd 0 pll
Cout clk_out 0 10f
{initial_conditions(corner, includes, band, vctrl, static)}
.save {' '.join(RECORDED)}
""" + control


def run_loop(corner, name, text):
    """One run of the loop deck, with d_cosim's own complaints counted as failures, and the logic's record."""
    log = ngspice.run(text, corner.folder, name)
    cosim.check_log(log)
    return log, cosim.read_vcd(corner.folder / LOGIC_RECORD)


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
    return {f"xpll.xlpf.{node}": vctrl for node in inner}


def first_feedback_edge(corner, includes, band, vctrl, static, maximum_step, library):
    """The first feedback edge after the release, from a run with the reference held low.

    The logic's setup writes and close run here exactly as in the loop run, so its outputs are
    checked already, before the long run.
    """
    stop = RESET_RELEASE + 3.1 / REFERENCE
    _, record = run_loop(corner, "align", loop_deck(corner, includes, band, vctrl, static, None, stop, maximum_step,
                                                    library))
    _, failures = cosim.judge(record, RESET_RELEASE, stop, band, TRIM, SELECT[RATIO])
    if failures:
        raise BenchError("the logic in the alignment run: " + "; ".join(failures))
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
    parser.add_argument("--steps", type=int, help="maximum time step as steps an output cycle")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the step, while designing")
    args = parser.parse_args()
    behavioural = args.behavioural.split()
    corner = corners.from_environment()
    includes = deck.cell_includes(corner, behavioural)
    # the step table is shared with the block benches that repeat an edge at the loop's step
    maximum_step = deck.loop_step(corner.name, args.steps)
    library = cosim.build(corner.folder)

    band, vctrl, slope, at_middle = preset(corner, includes)
    for code, frequency in sorted(at_middle.items()):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    print(f"vctrl_preset_mv = {vctrl * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.3f}")

    static = static_state(corner, includes, band, vctrl)
    aligned = first_feedback_edge(corner, includes, band, vctrl, static, maximum_step, library)
    period = 1 / REFERENCE
    delay = aligned - STEP_ERROR * period - EDGE / 2
    stop = delay + args.cycles * period
    text, record = run_loop(corner, "loop", loop_deck(corner, includes, band, vctrl, static, delay, stop, maximum_step,
                                                      library))
    points, seconds = ngspice.effort(text)

    wave = waves.read_wrdata(corner.folder / "loop.txt")
    time = wave["time"]
    # the drivers and the reset divider glitch at the uic start, so edges before the release are dropped
    reference_edges = edges.crossings(time, wave["v(ref)"], corner.vdd / 2)
    feedback_edges = edges.crossings(time, wave["v(fb)"], corner.vdd / 2)
    reference_edges = reference_edges[reference_edges > RESET_RELEASE]
    feedback_edges = feedback_edges[feedback_edges > RESET_RELEASE]
    sampled, error = phase.phase_error(reference_edges, feedback_edges)
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    end = time[-1]
    average = power.average_power(time, wave["i(vdd)"], corner.vdd, end - AVERAGED * period, end)
    print(f"power_mw = {average * 1e3:.4f}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"behavioural_cells = {len(behavioural)}")
    figures, failures = cosim.judge(record, RESET_RELEASE, end, band, TRIM, SELECT[RATIO])
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if name == "lock_ns" else f"{name} = {value}")

    # preset against the settled loop
    window = (end - AVERAGED * period, end)
    vctrl_settled = power.time_average(time, wave["v(xpll.vctrl)"], *window)
    ratio = edges.frequency(time, wave["v(fb)"], corner.vdd / 2, *window) * RATIO / TARGET
    print(f"vctrl_settled_mv = {vctrl_settled * 1e3:.2f}")
    print(f"freq_error_ppm = {(ratio - 1) * 1e6:.1f}")

    settled, offset = phase.settle(sampled, error, SETTLE_BAND, AVERAGED)
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"settle_ns = {(settled - delay) * 1e9:.2f}")

    if failures:
        raise BenchError("the logic after the close: " + "; ".join(failures))
    check_preset(vctrl, vctrl_settled)


def check_preset(preset, settled, tolerance=PRESET_TOLERANCE):
    if not abs(preset - settled) <= tolerance:
        raise BenchError(f"the preset vctrl {preset * 1e3:.2f} mV is {(preset - settled) * 1e3:+.2f} mV from the "
                         f"settled {settled * 1e3:.2f} mV, over {tolerance * 1e3:.1f} mV: the step was not a pure phase step")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"lock bench: {failure}")

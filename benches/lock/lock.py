#!/usr/bin/env python3
"""Whole transistor loop at one corner with pll_ctrl co-simulated, on the band and trim of the model's own
calibration: preset vctrl, a lead-in with the pump at its code, a late reference edge, settling, lock and the
model's response to the same step."""

import argparse
import csv
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches/model"))

import cosim  # noqa: E402
import model as model_bench  # noqa: E402
import model_step  # noqa: E402

from dogbench import BenchError, corner as corners, deck, modelrun, ngspice, oscillator  # noqa: E402
from pllmeas import MeasurementError, edges, phase, power, waves  # noqa: E402

REFERENCE = 250e6
RATIO = 16
SELECT = {12: (0, 0), 16: (1, 0), 20: (0, 1)}
TARGET = REFERENCE * RATIO
# vctrl for the target from two oscillator runs this far either side of the model's locked vctrl
PRESET_SPAN = 10e-3
# the preset must land this close to where the loop settles, or the phase step is also a frequency step
PRESET_TOLERANCE = 2e-3

# Writes on a burst of setup edges, then the lead-in with the dividers held and the pump at its code. After
# the uic start gp and gn moved less than PUMP_DRIFT in 10 ns from 90 ns on at tt and 100 ns at ss_hot.
RELEASE = 150e-9
# A drift of 0.3 mV in 10 ns leaves gp and gn about 0.9 mV from their final values (time constant about
# 25 ns), which is under 2% of pump current.
PUMP_WINDOW = 10e-9
PUMP_AVERAGE = 1e-9
PUMP_DRIFT = 0.3e-3
PUMP_NODES = ("v(xpll.xcp.gp)", "v(xpll.xcp.gn)")

# The reference's first edge is placed on the first fb edge expected after the release, less the step. The
# divider starts on the first ring edge after div_rst falls, so that edge comes 1.87 to 2.12 ns after the
# release at tt, depending on the ring's phase, which no run knows before it has simulated the lead-in, and
# the divider's own delay moves it by corner (1.85 ns in one run at ff_cold). The step is therefore measured,
# and it must fall within STEP_RANGE, which holds both spreads.
FEEDBACK_LATENCY = 1.95e-9
STEP_ERROR = 0.1
STEP_RANGE = (0.04, 0.16)

# The PFD and the dividers start from their reset state, taken from a short run of those cells alone. Every
# divider stage gets clock pulses of its own with div_rst high, then ref and fb rise together, which clears
# the PFD from any state it started in.
RESET_CELLS = ("xpfd", "xhalf1", "xhalf2", "xdiv")
DIVIDERS = ("xhalf1", "xhalf2", "xdiv")
# a divider output renamed in that run, so the next stage's clock can come from a source
OWN = "_own"
RESET_CLOCKS = 4
RESET_CLEAR = 3e-9
RESET_HIGH = 1e-9
RESET_STOP = 6e-9
# At the loop's 2.0 ps step the ff_cold run stopped with 'timestep too small' at its very stop time (6, 6.05,
# 6.1 and 7 ns all did), and at 1 ps it ran through.
RESET_STEP = 1e-12
# the PFD outputs, fb and the halves' outputs at the end of that run, as shares of VDD
RESET_LEVELS = {"xpll.up": 0, "xpll.upb": 1, "xpll.dn": 0, "xpll.dnb": 1, "fb": 0, "xpll.div2": 1, "xpll.div4": 1}
RESET_MARGIN = 0.05
# bench drivers of the loop run and their levels at the start: ref low, div_rst high as the logic's reset holds it
DRIVER_START = {"ref": 0, "div_rst": 1}

CYCLES = 92
AVERAGED = 50
AFTER_LOCK = 20
SETTLE_BAND = 10e-12
POWER_UP = 0.5e-9
RECORDED = ["v(ref)", "v(fb)", "i(vdd)", "v(xpll.vctrl)", "v(xpll.vreg)", *PUMP_NODES]
LOGIC_RECORD = "logic.vcd"
RESPONSE = "step_response.csv"
EDGE = 25e-12
STATIC = ("xbias", "xcp", "xlpf")
STATIC_RAMP = 100e-9
STATIC_STOP = 2e-6
STATIC_STEP = 0.2e-9
# pins the bench drives in the loop run; the logic drives the band, trim, sel and div_rst pins
BENCH_LEVELS = {"tap0": 0, "tap1": 0, "bias_en": 1, "ldo_en": 1, "pre": 0}


def code_levels(band, select, trim):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    return levels | {"sel0": select[0], "sel1": select[1]} | BENCH_LEVELS


def code_sources(corner, levels):
    return "\n".join(deck.driver(name, f"{level * corner.vdd:g}") for name, level in levels.items())


def logic_start(select):
    """The code pins as the logic holds them before the close: its reset band 0 and trim 0."""
    return code_levels(0, select, 0)


def calibration(folder, fitted=None):
    """Band, trim and locked vctrl of the model's own calibration at ratio 16, after the fit at the corner.

    fitted, while designing only, is a folder of an earlier fit at the same corner, copied in place of fitting.
    """
    folder.mkdir(parents=True, exist_ok=True)
    if fitted is None:
        modelrun.fit(folder)
    else:
        for name in ("model.json", "model_params.svh"):
            shutil.copy(Path(fitted) / name, folder / name)
    simulator = modelrun.build(folder, model_bench.TESTBENCH, "model_tb")
    select = {ratio: code for code, ratio in model_bench.RATIOS.items()}[RATIO]
    result = model_bench.calibrate(simulator, folder, select)
    if result["cal_fail"] or not result["locked"]:
        raise BenchError(f"the model's calibration at ratio {RATIO} did not lock (cal_fail {int(result['cal_fail'])})")
    return result


def preset(corner, includes, band, guess):
    """vctrl for the target on the band, between two oscillator runs either side of the model's vctrl."""
    low, _, high = deck.window(corner)
    guess = min(max(guess, low + PRESET_SPAN), high - PRESET_SPAN)
    below = oscillator.measure(corner, includes, band, guess - PRESET_SPAN).frequency
    above = oscillator.measure(corner, includes, band, guess + PRESET_SPAN).frequency
    slope = (above - below) / (2 * PRESET_SPAN)
    if slope <= 0:
        raise BenchError(f"band {band} does not speed up with vctrl ({below / 1e9:.3f} to {above / 1e9:.3f} GHz)")
    vctrl = guess - PRESET_SPAN + (TARGET - below) / slope
    if not low <= vctrl <= high:
        raise BenchError(f"vctrl for {TARGET / 1e9:g} GHz on band {band} is {vctrl * 1e3:.1f} mV, outside the window")
    return vctrl, slope


def top_cards():
    """Port list of the pll top and its cards, continuation lines joined."""
    cards = deck.cards((ROOT / "spice/pll.spice").read_text())
    header = [card for card in cards if card.lower().startswith(".subckt pll ")]
    if len(header) != 1:
        raise BenchError("spice/pll.spice has no single .subckt pll")
    return header[0].split()[2:], cards


def static_deck(corner, includes, band, trim, vctrl):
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
{code_sources(corner, code_levels(band, SELECT[RATIO], trim))}
Xpll {' '.join(outside)} vdd 0 static
""" + ngspice.raw_transient(STATIC_STOP, STATIC_STEP, "static.raw")


def static_state(corner, includes, band, trim, vctrl):
    """Node voltages of the bias, pump and filter settled with the pump idle at its code and vctrl held.

    The pump's replica loops and the bias cell need hundreds of nanoseconds to start, which the
    loop run can't afford at its step, so the loop starts from where they settle alone.
    """
    ngspice.run(static_deck(corner, includes, band, trim, vctrl), corner.folder, "static")
    voltages = waves.read_raw_last(corner.folder / "static.raw")
    return {node: value for node, value in voltages.items() if node.startswith("xpll.") and "#" not in node}


def reset_deck(corner, includes, select):
    _, cards = top_cards()
    instances = [card.split() for card in cards if card and card.split()[0].lower() in RESET_CELLS]
    if len(instances) != len(RESET_CELLS):
        raise BenchError(f"spice/pll.spice lacks one of {', '.join(RESET_CELLS)}")

    # the PFD's fb pin goes to a source of its own, so ref and fb can rise together
    pfd = next(words for words in instances if words[0].lower() == "xpfd")
    if pfd[1:-1].count("fb") != 1:
        raise BenchError("the PFD in spice/pll.spice has no single fb pin")
    pfd[pfd.index("fb")] = "fb_clear"

    # A half in reset holds its output high, so the stage after it gets no edge in reset and keeps
    # whatever state the start left. Each stage's clock comes from a source here, which gives every
    # stage clean edges; the first pin of every divider is its clock.
    dividers = [words for words in instances if words[0].lower() in DIVIDERS]
    clocks = [words[1] for words in dividers]
    for words in dividers:
        words[2:-1] = [f"{word}{OWN}" if word in clocks else word for word in words[2:-1]]

    clock = [(0.0, 0)]
    for index in range(RESET_CLOCKS):
        start = (index + 1) * cosim.SETUP_PERIOD
        clock += [(start, 1), (start + cosim.SETUP_HIGH, 0)]
    if not clock[-1][0] + cosim.SETUP_PERIOD <= RESET_CLEAR:
        raise BenchError("the reset run's clock pulses run into its clearing pulse")
    # the ring's clock ends low, and the later stages' clocks end high, as the halves hold them in reset
    sources = {net: clock if net == clocks[0] else clock[:-1] for net in clocks}
    clear = cosim.pwl([(0.0, 0), (RESET_CLEAR, 1), (RESET_CLEAR + RESET_HIGH, 0)], corner.vdd, EDGE)
    pins = {"div_rst": 1, "sel0": select[0], "sel1": select[1]}
    return deck.preamble(corner, includes, "lock", "PFD and divider reset state") + f"""
.subckt reset ref fb_clear {' '.join(clocks)} {' '.join(pins)} vdd vss
{chr(10).join(' '.join(words) for words in instances)}
.ends
Vdd vdd 0 {{vdd}}
{chr(10).join(f"V{pin} {pin} 0 {level * corner.vdd:g}" for pin, level in pins.items())}
{chr(10).join(f"Vclock_{net} {net} 0 {cosim.pwl(changes, corner.vdd, EDGE)}" for net, changes in sources.items())}
Vref ref 0 {clear}
Vfb fb_clear 0 {clear}
Xpll ref fb_clear {' '.join(clocks)} {' '.join(pins)} vdd 0 reset
{chr(10).join(f".ic v({node})={level * corner.vdd:g}" for node, level in ({"vdd": 1} | pins).items())}
""" + ngspice.raw_transient(RESET_STOP, RESET_STEP, "reset.raw")


def reset_state(corner, includes, select):
    """Node voltages of the PFD and the dividers in reset, from a run of those cells alone.

    With uic the PFD starts wherever its nodes throw it, and the divider's output stage, which starts at
    0 V, drives fb high for a moment. The loop run starts from these voltages instead.
    """
    ngspice.run(reset_deck(corner, includes, select), corner.folder, "reset")
    return reset_levels(waves.read_raw_last(corner.folder / "reset.raw"), corner.vdd)


def reset_levels(voltages, vdd):
    """Inner node voltages of the reset run under their loop names; the PFD outputs and fb must be reset."""
    state = {node: value for node, value in voltages.items() if node.startswith("xpll.") and "#" not in node}
    if "xpll.fb" in state:
        state["fb"] = state.pop("xpll.fb")
    for node in [node for node in state if node.endswith(OWN)]:
        state[node.removesuffix(OWN)] = state.pop(node)
    wrong = [f"{node} {state[node] * 1e3:.0f} mV" if node in state else f"no {node}"
             for node, level in RESET_LEVELS.items()
             if not abs(state.get(node, float("nan")) - level * vdd) <= RESET_MARGIN * vdd]
    if wrong:
        raise BenchError("the PFD and the dividers did not end their reset run in reset: " + ", ".join(wrong))
    return state


def driver_start(vdd):
    """The nodes of the bench's clock drivers at their start levels, supply included."""
    levels = {}
    for net, level in DRIVER_START.items():
        levels |= {f"{net}_drive": level, f"{net}_b": 1 - level, net: level, f"{net}_supply": 1}
    return {node: level * vdd for node, level in levels.items()}


def initial_conditions(corner, includes, band, vctrl, static, reset):
    """Every preset node voltage of the loop, as .ic cards.

    With uic, ngspice starts every capacitor from the .ic voltages and takes 0 V for a node without one,
    the supply included. A capacitor returned to vdd would then throw its other node by VDD at the first
    time point, so vdd and the code pins are preset as well, the logic's pins at its reset values.
    """
    if not any(node.startswith("xpll.xpfd.") for node in reset) or "fb" not in reset:
        raise BenchError("the reset state holds no PFD node or no fb")
    preset = {"vdd": corner.vdd} | {pin: level * corner.vdd for pin, level in logic_start(SELECT[RATIO]).items()}
    preset |= static
    preset |= {"xpll.vctrl": vctrl, "xpll.vreg": vctrl, "xpll.n1": 0, "xpll.n2": vctrl}
    preset |= reset | driver_start(corner.vdd)
    preset |= filter_state(includes, vctrl)
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(preset.items()))


def reference_source(corner, delay, release, stop):
    """The reference's source: low from the start, then edges every period from delay to stop.

    The PFD starts reset and fb stays low through the lead-in, so any reference edge before the step
    would latch up and the pump would source its full current until the release.
    """
    period = 1 / REFERENCE
    # the logic's clock is the setup clock in series with this source, so the two must not overlap
    if delay < cosim.setup_end(release):
        raise BenchError(f"the first reference edge at {delay * 1e9:.3f} ns comes before the logic's last setup "
                         "clock pulse has ended")
    changes = [(0.0, 0)]
    edge = delay
    while edge < stop:
        changes += [(edge, 1), (edge + period / 2, 0)]
        edge += period
    return cosim.pwl(changes, corner.vdd, EDGE)


def loop_deck(corner, includes, band, trim, vctrl, static, reset, release, reference_delay, stop, maximum_step,
              library):
    reference = reference_source(corner, reference_delay, release, stop)
    logic = cosim.cards(corner.vdd, release, band, trim, SELECT[RATIO], reference, library)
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
{initial_conditions(corner, includes, band, vctrl, static, reset)}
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


def pump_drift(time, wave, close):
    """Largest change of gp or gn over the PUMP_WINDOW before the close, each end averaged over PUMP_AVERAGE."""
    changes = []
    for node in PUMP_NODES:
        early = power.time_average(time, wave[node], close - PUMP_WINDOW - PUMP_AVERAGE, close - PUMP_WINDOW)
        late = power.time_average(time, wave[node], close - PUMP_AVERAGE, close)
        changes.append(abs(late - early))
    return max(changes)


def check_step(error, period, accepted=STEP_RANGE):
    if not accepted[0] * period <= error <= accepted[1] * period:
        raise BenchError(f"the initial error {error * 1e12:.1f} ps is outside {accepted[0]:g} to {accepted[1]:g} Tref")


def write_response(path, transistor, model):
    count = min(len(transistor), len(model))
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "transistor_ps", "model_ps"])
        for cycle in range(count):
            table.writerow([cycle, f"{transistor[cycle] * 1e12:.3f}", f"{model[cycle] * 1e12:.3f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="cells replaced by bench-side stand-ins while designing")
    parser.add_argument("--steps", type=int, help="maximum time step as steps an output cycle")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the step, while designing")
    parser.add_argument("--lead-in", type=float, help="release time in ns, while designing")
    parser.add_argument("--fit", type=Path, help="folder of an earlier fit at the same corner, used in place of "
                        "fitting; a shortcut while designing, which signoff never takes")
    args = parser.parse_args()
    behavioural = args.behavioural.split()
    corner = corners.from_environment()
    includes = deck.cell_includes(corner, behavioural)
    # the step table is shared with the block benches that repeat an edge at the loop's step
    maximum_step = deck.loop_step(corner.name, args.steps)
    release = args.lead_in * 1e-9 if args.lead_in else RELEASE
    period = 1 / REFERENCE
    select = SELECT[RATIO]

    # band and trim of the model's calibration, then vctrl for the target on that band
    chosen = calibration(corner.folder / "model", args.fit)
    band, trim = chosen["band"], chosen["trim"]
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_model_mv = {chosen['vctrl'] * 1e3:.2f}")
    vctrl, slope = preset(corner, includes, band, chosen["vctrl"])
    print(f"vctrl_preset_mv = {vctrl * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.3f}")

    # loop run, from the pump settled at its code
    library = cosim.build(corner.folder)
    static = static_state(corner, includes, band, trim, vctrl)
    reset = reset_state(corner, includes, select)
    delay = release + FEEDBACK_LATENCY - STEP_ERROR * period - EDGE / 2
    stop = delay + args.cycles * period
    text, record = run_loop(corner, "loop", loop_deck(corner, includes, band, trim, vctrl, static, reset, release, delay,
                                                      stop, maximum_step, library))
    points, seconds = ngspice.effort(text)
    failures = cosim.judge_lead_in(record, cosim.written(release, band, trim, select), release, band, trim, select)

    wave = waves.read_wrdata(corner.folder / "loop.txt")
    time = wave["time"]
    drift = pump_drift(time, wave, release)
    print(f"pump_drift_mv = {drift * 1e3:.3f}")
    vctrl_close = power.time_average(time, wave["v(xpll.vctrl)"], release - PUMP_AVERAGE, release)
    print(f"vctrl_close_mv = {vctrl_close * 1e3:.2f}")

    # A step from a lead-in that went wrong means nothing, and its measurement can stop on an error of its
    # own first, so the lead-in is judged before anything after the release.
    check_lead_in(vctrl, vctrl_close, drift)

    # ngspice's first time point throws ref and fb by a few hundred millivolts, because the device model's
    # inner nodes start at 0 V, so reference edges before the release are dropped
    reference_edges = edges.crossings(time, wave["v(ref)"], corner.vdd / 2)
    feedback_edges = edges.crossings(time, wave["v(fb)"], corner.vdd / 2)
    held = feedback_edges[(feedback_edges > POWER_UP) & (feedback_edges <= release)]
    if len(held):
        failures.append(f"fb rose at {held[0] * 1e9:.3f} ns, while the dividers were held in reset")
    reference_edges = reference_edges[reference_edges > release]
    feedback_edges = feedback_edges[feedback_edges > release]
    if len(feedback_edges) == 0:
        raise BenchError("no feedback edge after the divider release; the oscillator or divider did not start")
    print(f"fb_latency_ps = {(feedback_edges[0] - release) * 1e12:.1f}")
    sampled, error = phase.phase_error(reference_edges, feedback_edges)
    if sampled[0] != reference_edges[0]:
        raise BenchError("the first reference edge has no feedback edge within half a period")
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    end = time[-1]
    window = (end - AVERAGED * period, end)
    average = power.average_power(time, wave["i(vdd)"], corner.vdd, *window)
    print(f"power_mw = {average * 1e3:.4f}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"behavioural_cells = {len(behavioural)}")
    figures, after = cosim.judge(record, release, end, band, trim, select)
    failures += after
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if name == "lock_ns" else f"{name} = {value}")

    # preset against the settled loop
    vctrl_settled = power.time_average(time, wave["v(xpll.vctrl)"], *window)
    ratio = edges.frequency(time, wave["v(fb)"], corner.vdd / 2, *window) * RATIO / TARGET
    print(f"vctrl_settled_mv = {vctrl_settled * 1e3:.2f}")
    print(f"freq_error_ppm = {(ratio - 1) * 1e6:.1f}")

    settled, offset = phase.settle(sampled, error, SETTLE_BAND, AVERAGED)
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"settle_ns = {(settled - delay) * 1e9:.2f}")

    # the model from the same start and the same measured step
    model_sampled, model_error = model_step.response(corner.folder / "model", RATIO, band, trim, vctrl, release,
                                                     error[0], args.cycles)
    share, worst = phase.response_difference(error, model_error, error[0])
    print(f"model_err_pct = {share * 100:.2f}")
    print(f"model_err_cycle = {worst}")
    write_response(corner.folder / RESPONSE, error, model_error)
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")

    if failures:
        raise BenchError("the logic: " + "; ".join(failures))
    check_preset(vctrl, vctrl_settled)
    check_step(error[0], period)
    if figures["detected"] and figures["lock_cycles"] + AFTER_LOCK > args.cycles:
        raise BenchError(f"lock on cycle {figures['lock_cycles']} leaves fewer than {AFTER_LOCK} cycles in the run")


def check_lead_in(preset, close, drift):
    if not abs(close - preset) <= PRESET_TOLERANCE:
        raise BenchError(f"vctrl moved from its preset {preset * 1e3:.2f} mV to {close * 1e3:.2f} mV over the "
                         "lead-in: the PFD was not idle")
    if not drift <= PUMP_DRIFT:
        raise BenchError(f"gp or gn moved {drift * 1e3:.3f} mV over the last {PUMP_WINDOW * 1e9:g} ns before the "
                         f"close, over {PUMP_DRIFT * 1e3:g} mV: the pump had not settled")


def check_preset(preset, settled, tolerance=PRESET_TOLERANCE):
    if not abs(preset - settled) <= tolerance:
        raise BenchError(f"the preset vctrl {preset * 1e3:.2f} mV is {(preset - settled) * 1e3:+.2f} mV from the "
                         f"settled {settled * 1e3:.2f} mV, over {tolerance * 1e3:.1f} mV: the step was not a pure phase step")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"lock bench: {failure}")

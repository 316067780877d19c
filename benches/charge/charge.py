#!/usr/bin/env python3
"""Charge the PFD and pump deliver into a held vctrl each reference cycle, against the ref-to-fb phase."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/lock"))

import lock  # noqa: E402
from dogbench import BenchError, corner as corners, deck, ngspice  # noqa: E402
from pllmeas import MeasurementError, charge, edges, phase, waves  # noqa: E402

REFERENCE = 250e6
# the pump code of every charge run
CODE = 30
EDGE = 25e-12
# The run starts with uic from the settled nodes, but the device model's internal nodes take no .ic, and
# rep_a and rep_b drop by about 0.4 V at the first point. The replica loops then leave gp 26 mV low and
# gn 25 mV high (tt), and for the next 80 ns both output sources carry about 45% more current. The first
# edge waits until gp is back within 0.3 mV of its settled level (ss_cold is the slowest, 0.27 mV at
# 300 ns).
FIRST_EDGE = 300e-9
# fb against ref in each cycle, after the leading aligned cycles. Only the last leading cycle is fitted:
# the first pulses find the switch nodes of the pump at their idle levels, and the first cycle came out
# 0.3 to 0.5 fC off the later ones at vc_hi (ss_cold, ff_cold). One cycle a phase is enough for the
# fit, since a cycle's charge moved by less than 0.002 fC when the cycle before it had another phase
# (tt), and the wide steps keep the slope clear of the loop step's numerical error (up to 0.06 fC a
# cycle).
STEPPED = [-10e-12, 10e-12, 0, 10e-12]
# Two pairs of cycles run at the same phase, counted from the first stepped cycle: the last leading cycle
# and the aligned stepped one, and the two +10 ps cycles. While the charge of either pair moves by more
# than its limit the run is repeated with more leading cycles. The aligned pair sees the switching state
# settle: in seed 2 at ss_cold, vc_hi, the aligned charge rose from +1.29 to +1.52 fC over the first five
# cycles while dn_src and gn found their switching levels, and then held within 0.01 fC. The +10 ps pair
# sees the pump current move, which the aligned pair cannot, since up and dn move together. A limit of
# 0.02 fC is 3% of a 10 ps step at code 30 (tt).
ALIGNED_PAIR = (-1, 2)
STEPPED_PAIR = (1, 3)
LEADING = (2, 6, 14)
DRIFT = 0.05e-15
STEPPED_DRIFT = 0.02e-15
LEAD = 0.25
# loop-step windows around every drive edge: before, after a rising edge, after a falling edge
WINDOW_BEFORE = 20e-12
WINDOW_RISING = 250e-12
WINDOW_FALLING = 50e-12
QUIET_STEP = 100e-12
# the kick of the model's internal nodes at the uic start took seed 9 at ff_cold, vc_hi to a NaN at 0.51 ns
# with only 300 ps held to the loop step
START_WINDOW = 5e-9
SETTLE_RAMP = 100e-9
SETTLE_STOP = 1.5e-6
SETTLE_STEP = 0.5e-9
# The pump settles at vc_mid from power-up, and then at vc_lo and vc_hi from that state. After a step
# of vctrl from vc_mid to vc_hi the pump's replica loops took over 40 ns to settle (seed 2, ss_cold).
SHIFT_STOP = 0.5e-6
# ngspice cuts the step to a tenth of the gap after each breakpoint and at most doubles it after that,
# so breakpoints 2.5 loop steps apart hold every step inside a window to the loop step
BREAK_SPACING = 2.5
LEVELS = ("lo", "mid", "hi")
SEEDS = range(1, 17)
RECORDED = ["v(ref_drive)", "v(fb_drive)", "v(ref)", "v(fb)", "i(vhold)"]
# the pins may differ from the drive sources by no more than this
PIN_AGREEMENT = 1e-12
NAN_RETRY_STEP = 0.6
# the settling run of seed 5 at ff_cold stopped at 0.5 and at 0.3 ns, and ran at 0.18 ns
NAN_RETRIES = 2
PUMP = ("xpfd", "xcp", "xbias")
# cwire loads of pll.spice on the nets between the pump, its bias cell and the filter
SHARED_NETS = ("up", "upb", "dn", "dnb", "iunit", "ifloor")
# The PFD waiting for both edges, as logic levels. Without them the operating point of the latches
# failed to converge at vc_hi (tt) even with the pump and bias preset.
IDLE = {"ref_n": 1, "arm_up": 0, "set_up": 1, "clear_up": 0, "up_n": 1, "up_pre": 0,
        "fb_n": 1, "arm_dn": 0, "set_dn": 1, "clear_dn": 0, "dn_n": 1, "dn_pre": 0,
        "rst_n": 1, "rst_mid": 0, "rst_dly": 1}


def pump_cards(corner):
    cards = deck.cards(deck.top_netlist(corner).read_text())
    instances = [card for card in cards if card and card.split()[0].lower() in PUMP + ("xlpf",)]
    if len(instances) != len(PUMP) + 1:
        raise BenchError(f"the pll top lacks one of {', '.join(PUMP)}, xlpf")
    loads = [card for card in cards if card.lower().startswith("cwire_") and card.split()[1] in SHARED_NETS + ("vctrl", "vtap")]
    return instances, loads


def drive(times, corner):
    """PWL of a clock whose rising edges cross VDD/2 at the given times, high for half a period."""
    half = 0.5 / REFERENCE
    corners_ = [(0.0, 0.0)]
    for time in times:
        corners_ += [(time - EDGE / 2, 0.0), (time + EDGE / 2, corner.vdd),
                     (time + half - EDGE / 2, corner.vdd), (time + half + EDGE / 2, 0.0)]
    return "PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in corners_) + ")"


def breakpoints(times, step, stop):
    """A dummy PWL whose corners keep the step at the loop step around every drive edge and at the start."""
    half = 0.5 / REFERENCE
    spans = sorted([(0.0, START_WINDOW)] + [(time - WINDOW_BEFORE, time + WINDOW_RISING) for time in times]
                   + [(time + half - WINDOW_BEFORE, time + half + WINDOW_FALLING) for time in times])
    merged = []
    for start, end in spans:
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    marks = np.concatenate([np.arange(start, end, BREAK_SPACING * step) for start, end in merged])
    marks = marks[(marks > 0) & (marks < stop)]
    level = np.arange(len(marks)) % 2
    cards = [f"0 0"] + [f"{time:.6e} {value}" for time, value in zip(marks, level)]
    lines = [" ".join(cards[index:index + 8]) for index in range(0, len(cards), 8)]
    return "Vbreak break 0 PWL(" + "\n+ ".join(lines) + ")\nRbreak break 0 1k"


def initial_conditions(settled, corner, includes, vctrl):
    """.ic cards: the settled bias, pump and filter, the idle PFD, the clock drivers, vdd and vctrl.

    With uic every node without a card starts at 0 V, the supply included, which throws every
    capacitor returned to vdd at the first time point, so every known node is preset.
    """
    preset = {node: value for node, value in settled.items() if "#" not in node and node != "break"}
    preset |= {f"xpll.xpfd.{node}": level * corner.vdd for node, level in IDLE.items()}
    preset |= {"ref": 0, "fb": 0, "ref_b": corner.vdd, "fb_b": corner.vdd, "ref_drive": 0, "fb_drive": 0,
               "ref_supply": corner.vdd, "fb_supply": corner.vdd, "vdd": corner.vdd, "vctrl": vctrl}
    # the filter's capacitors are preset to the held vctrl
    preset |= {node[len("xpll."):]: value for node, value in lock.filter_state(includes, vctrl).items()}
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(preset.items()))


def netlist(corner, includes, seed, vctrl, title, with_pfd):
    """The pump, its bias cell and the filter, with the PFD or with the pump's inputs held idle.

    The PFD comes last in the subcircuit, so the pump and bias cell draw the same threshold shifts
    with or without it, and the settling run without it stands for the charge run with it.
    """
    instances, loads = pump_cards(corner)
    cards = {card.split()[0].lower(): card for card in instances}
    inner = [card.replace(" 0 ", " vss ", 1) for card in loads if card.split()[1] in SHARED_NETS]
    outer = [card for card in loads if card.split()[1] not in SHARED_NETS]
    pins = (["ref", "fb"] if with_pfd else []) + [*(f"trim{bit}" for bit in range(6)), "bias_en", "tap0", "tap1",
                                                  "vctrl", "vtap"]
    if with_pfd:
        inputs = cards["xpfd"]
    else:
        inputs = "Vup up vss 0\nVupb upb vss {vdd}\nVdn dn vss 0\nVdnb dnb vss {vdd}"
    levels = lock.code_levels(0, lock.SELECT[lock.RATIO], CODE)
    codes = "\n".join(deck.driver(name, f"{levels[name] * corner.vdd:g}")
                      for name in (*(f"trim{bit}" for bit in range(6)), "bias_en", "tap0", "tap1", "pre"))
    text = deck.preamble(corner, includes, "cp_charge", title).replace("method=trap", "method=gear")
    if seed is not None:
        # the first .option seed in a deck wins, so this goes ahead of the header and its seed=1
        text = text.replace(f".include {corner.header}\n", f".option seed={seed}\n.include {corner.header}\n", 1)
    return text + f"""
.subckt charge {' '.join(pins)} vdd vss mmon=0
{cards["xcp"]}
{cards["xbias"]}
Nfloor ifloor ifloor vss vss nmos_lvt l=20n nfin=2
{chr(10).join(inner)}
{inputs}
.ends
Xpll {' '.join(pins)} vdd 0 charge mmon={0 if seed is None else 1}
{cards["xlpf"].replace(' vss ', ' 0 ')}
{chr(10).join(outer)}
Vhold vctrl 0 {vctrl:.6f}
{codes}
"""


def settle_deck(corner, includes, seed, vctrl, step=SETTLE_STEP, stop=SETTLE_STOP):
    title = f"{'nominal' if seed is None else f'seed {seed}'} settling from power-up, vctrl at {vctrl * 1e3:.1f} mV"
    return netlist(corner, includes, seed, vctrl, title, with_pfd=False) + f"""Vdd vdd 0 PWL(0 0 {SETTLE_RAMP:.3e} {corner.vdd:g})
""" + ngspice.raw_transient(stop, step, "settle.raw")


def shift_deck(corner, includes, seed, vctrl, settled, step, stop):
    title = f"{'nominal' if seed is None else f'seed {seed}'} settling from vc_mid, vctrl at {vctrl * 1e3:.1f} mV"
    preset = {node: value for node, value in settled.items() if "#" not in node}
    preset |= {"vdd": corner.vdd, "vctrl": vctrl}
    preset |= {node[len("xpll."):]: value for node, value in lock.filter_state(includes, vctrl).items()}
    cards = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(preset.items()))
    # the move from the vc_mid state stopped on a NaN within the first nanosecond at ff_cold at every step
    return netlist(corner, includes, seed, vctrl, title, with_pfd=False) + f"""Vdd vdd 0 {{vdd}}
{cards}
{deck.start_train()}""" + ngspice.raw_transient(stop, step, "settle.raw")


def charge_deck(corner, includes, seed, level, vctrl, settled, step, schedule):
    period = 1 / REFERENCE
    reference = [FIRST_EDGE + index * period for index in range(len(schedule))]
    feedback = [time + shift for time, shift in zip(reference, schedule)]
    stop = reference[-1] + (1 - LEAD) * period + 50e-12
    title = f"{'nominal' if seed is None else f'seed {seed}'}, vctrl at vc_{level}"
    return netlist(corner, includes, seed, vctrl, title, with_pfd=True) + f"""Vdd vdd 0 {{vdd}}
{deck.clock_driver("ref", drive(reference, corner), corner.vdd)}
{deck.clock_driver("fb", drive(feedback, corner), corner.vdd)}
{breakpoints(reference + feedback, step, stop)}
{initial_conditions(settled, corner, includes, vctrl)}
.control
set ngdebug
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step:.3e} {stop:.6e} 0 {QUIET_STEP:.3e} uic
wrdata charge.txt {' '.join(RECORDED)}
{ngspice.control_tail()}.endc
.end
"""


class NoSteadyCharge(BenchError):
    pass


class Effort:
    def __init__(self):
        self.points, self.seconds, self.retries, self.extended = 0, 0.0, 0, 0

    def add(self, text):
        points, seconds = ngspice.effort(text)
        self.points += points
        self.seconds += seconds

    def add_stopped(self, log):
        """The points and time a run spent before it stopped count too."""
        points, seconds = ngspice.spent(log.read_text() if log.is_file() else "")
        self.points += points
        self.seconds += seconds


def run(corner, make_deck, step, name, effort):
    """Run a deck, and again at a shorter step each time the device model returned a NaN.

    The compiled model has no voltage limiting, and a shorter step is the known remedy.
    """
    for attempt in range(NAN_RETRIES + 1):
        try:
            text = ngspice.run(make_deck(step * NAN_RETRY_STEP ** attempt), corner.folder, name)
        except BenchError as failure:
            if not ngspice.numerical_stop(failure, corner.folder, name) or attempt == NAN_RETRIES:
                raise
            effort.add_stopped(corner.folder / f"{name}.log")
            effort.retries += 1
            continue
        effort.add(text)
        return text


def settle(corner, includes, seed, window, effort):
    """The settled state of the idle pump at each vctrl level."""
    run(corner, lambda step: settle_deck(corner, includes, seed, window["mid"], step, SETTLE_STOP),
        SETTLE_STEP, "settle", effort)
    middle = waves.read_raw_last(corner.folder / "settle.raw")
    states = {"mid": middle}
    for level in ("lo", "hi"):
        run(corner, lambda step: shift_deck(corner, includes, seed, window[level], middle, step, SHIFT_STOP),
            SETTLE_STEP, f"settle_{level}", effort)
        states[level] = waves.read_raw_last(corner.folder / "settle.raw")
    return states


def measure(corner, includes, seed, level, vctrl, settled, effort):
    """Line, aligned charge and drift of both pairs at one vctrl level, with more leading cycles while either moves."""
    name = f"charge_{'nominal' if seed is None else f'seed{seed}'}_{level}"
    for leading in LEADING:
        if leading > LEADING[0]:
            effort.extended += 1
        schedule = [0] * leading + STEPPED
        phases, charges = cycles(corner, name, lambda step: charge_deck(corner, includes, seed, level, vctrl, settled,
                                                                        step, schedule), effort, len(schedule))
        aligned = charge.drift(phases, charges, *(leading + index for index in ALIGNED_PAIR))
        stepped = charge.drift(phases, charges, *(leading + index for index in STEPPED_PAIR))
        if abs(aligned) <= DRIFT and abs(stepped) <= STEPPED_DRIFT:
            line = charge.zero_crossing(phases[leading - 1:], charges[leading - 1:])
            return line, charges[leading + ALIGNED_PAIR[1]], aligned, stepped
    raise NoSteadyCharge(f"{name}: the charge still moved by {aligned * 1e15:+.3f} fC aligned (limit "
                         f"{DRIFT * 1e15:g} fC) and {stepped * 1e15:+.3f} fC at +10 ps (limit "
                         f"{STEPPED_DRIFT * 1e15:g} fC) after {leading} leading cycles")


def cycles(corner, name, make_deck, effort, count):
    """Phase and charge of every cycle of one charge run.

    The phase is read at the drive sources, whose piecewise-linear edges cross VDD/2 exactly between
    two time points. At the pins a crossing interpolated between loop-step points was off by up to
    0.4 ps (ss_hot, against a 0.2 ps step), while the pins of the two identical drivers carried the
    same phase as the sources within 0.01 ps. The pins are still checked against the sources.
    """
    run(corner, make_deck, deck.loop_step(corner.name), name, effort)

    wave = waves.read_wrdata(corner.folder / "charge.txt")
    time = wave["time"]
    drive = {net: edges.crossings(time, wave[f"v({net}_drive)"], corner.vdd / 2) for net in ("ref", "fb")}
    pins = {net: edges.crossings(time, wave[f"v({net})"], corner.vdd / 2) for net in ("ref", "fb")}
    if len(drive["ref"]) != count or len(drive["fb"]) != count:
        raise BenchError(f"{name}: {len(drive['ref'])} ref and {len(drive['fb'])} fb edges, expected {count}")
    _, source_phase = phase.phase_error(drive["ref"], drive["fb"])
    _, pin_phase = phase.phase_error(pins["ref"][pins["ref"] > FIRST_EDGE / 2], pins["fb"][pins["fb"] > FIRST_EDGE / 2])
    if len(pin_phase) != len(source_phase) or np.max(np.abs(pin_phase - source_phase)) > PIN_AGREEMENT:
        raise BenchError(f"{name}: the phase at the PFD pins departs from the drive sources by more than "
                         f"{PIN_AGREEMENT * 1e12:g} ps")

    measured, phases, charges = charge.charge_against_phase(time, wave["i(vhold)"], drive["ref"], drive["fb"], LEAD)
    if len(measured) != count:
        raise BenchError(f"{name}: {len(measured)} measured cycles, expected {count}")
    return phases, charges


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    low, middle, high = deck.window(corner)
    window = {"lo": low, "mid": middle, "hi": high}
    effort = Effort()

    # nominal
    settled = settle(corner, includes, None, window, effort)
    nominal = {level: measure(corner, includes, None, level, window[level], settled[level], effort)
               for level in LEVELS}
    drifts = [drift for _, _, drift, _ in nominal.values()]
    stepped_drifts = [drift for _, _, _, drift in nominal.values()]
    for level, (line, aligned, _, _) in nominal.items():
        print(f"zero_phase_ps_{level} = {line.zero_phase * 1e12:.3f}")
        print(f"aligned_charge_fc_{level} = {aligned * 1e15:.4f}")
        print(f"slope_ua_{level} = {line.slope * 1e6:.2f}")
    print(f"zero_phase_ps = {charge.worst([line.zero_phase for line, *_ in nominal.values()]) * 1e12:.3f}")
    print(f"aligned_charge_fc = {charge.worst([aligned for _, aligned, *_ in nominal.values()]) * 1e15:.4f}")
    print(f"fit_residual_fc = {max(line.residual for line, *_ in nominal.values()) * 1e15:.4f}")

    # mismatch seeds
    # A sample whose pump never reaches a steady charge a cycle (a side near collapse at a window end) has
    # no zero-charge phase. It is printed as a miss of its own and left out of the spread.
    spread = {level: [] for level in LEVELS}
    unsteady = 0
    for seed in SEEDS:
        settled = settle(corner, includes, seed, window, effort)
        for level in LEVELS:
            try:
                line, _, drift, stepped = measure(corner, includes, seed, level, window[level], settled[level], effort)
            except NoSteadyCharge as failure:
                print(f"cp_charge: {failure}", file=sys.stderr)
                unsteady += 1
                continue
            spread[level].append(line.zero_phase)
            drifts.append(drift)
            stepped_drifts.append(stepped)
    print(f"unsteady_cases = {unsteady}")
    for level in LEVELS:
        print(f"seed_zero_phase_rms_ps_{level} = {charge.rms(spread[level]) * 1e12:.3f}")
    every = [value for values in spread.values() for value in values]
    print(f"seed_zero_phase_rms_ps = {charge.rms(every) * 1e12:.3f}")
    print(f"seed_zero_phase_worst_ps = {charge.worst(every) * 1e12:.3f}")
    print(f"settling_drift_fc = {charge.worst(drifts) * 1e15:.4f}")
    print(f"stepped_drift_fc = {charge.worst(stepped_drifts) * 1e15:.4f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"retries = {effort.retries}")
    print(f"extended = {effort.extended}")
    print(f"points = {effort.points}")
    print(f"cpu_s = {effort.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"cp_charge bench: {failure}")

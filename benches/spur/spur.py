#!/usr/bin/env python3
"""Reference spur after trim with pump mismatch, from vctrl's ripple at the balance offset and the measured Kvco."""

import argparse
import dataclasses
import math
import re
import resource
import sys
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/lock"))
sys.path.insert(0, str(ROOT / "benches/match"))

import lock  # noqa: E402
import match as match_bench  # noqa: E402
from dogbench import BenchError, corner as corners, deck, ngspice, oscillator  # noqa: E402
from pllmeas import MeasurementError, charge, edges, fit, power, spur, waves  # noqa: E402

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
RATIOS = (12, 16, 20)
SEEDS = range(1, 9)
EDGE = 25e-12

# Band as the search takes it: the slowest band whose 64-cycle count at vmid is above 57, with the
# fourth count inside 48 to 80
SEARCH_CYCLES = 64
SEARCH_SPLIT = 57
FOURTH_COUNT = (48, 80)

# Lock point and Kvco: the chosen band at vmid, one probe toward the target, then the secant guess.
# The slope at the lock point comes from the guess and the nearer of the other two that is at least
# KVCO_SPAN away, since a shorter chord carries the frequency reading's own error.
PROBE = 30e-3
KVCO_SPAN = 15e-3
# Short oscillator runs: 1.5 ns of settling from the operating point, ten cycles of record, and 50 steps a
# cycle up to a 4 ps step (the vco bench holds 2.5 ps). The drift check and the NaN retry of the
# oscillator runs still apply.
OSCILLATOR_LENGTHS = {"settle_time": 1.5e-9, "record_cycles": 10}
OSCILLATOR_CEILING = 4e-12
LOAD_PERIODS = 7

# The trim is not the logic's calibration, which measures the gain through the pump in the model and
# costs 250 to 470 CPU s a corner for the fit alone. It comes from fc = Icp R1 Kvco / (2 pi N) at the
# middle of the 8 to 14 MHz window with the nominal Icp = code x vmid/Rp, so one trim serves every seed,
# and the pump's mismatch moves the bandwidth but not the code.
BANDWIDTH = 11e6
TRIM_RANGE = (1, 63)

# Each run starts from power-up. The pump idles with vctrl held through a switch, then for each ratio the
# switch opens and ref and fb run four cycles, two at offset a and two at b. The first cycle of each
# offset is not measured: after the idle the first pulses find the pump's switch nodes at their idle
# levels, and after a change of offset the filter still carries a quarter of the last cycle's ripple.
# The first pair is -6 and +6 ps. The secant through a run's pair gives the balance, and the ripple is
# interpolated there when the balance lies within REACH of the pair; otherwise the next run measures a
# new pair PAIR_SPAN wide centred on the estimate. A later run covers only the ratios still open. The
# pair is wide because a cycle's charge carries up to 0.06 fC of numerical error at the loop step (about
# 1.5 ps of pump current), which took a 4 ps pair's secant 1.8 ps off at tt.
PAIR_SPAN = 12e-12
FIRST_PAIR = (-PAIR_SPAN / 2, PAIR_SPAN / 2)
REACH = 2e-12
GROUP = ("a", "a", "b", "b")
MEASURED = {"a": 1, "b": 3}
DRIFT_PAIR = (0, 1)
LEAD = 0.25
RUNS = 4
FARTHEST = 0.2 * PERIOD

# A run that stops on a NaN of the device model before its first release is repeated with the next supply
# ramp and breakpoint spacing through it, and one that stops later at shorter steps. Half the seeds at the
# cold corners stopped 64 to 87 ns into the 200 ns ramp, and ss_cold seed 8 at 456 ns in the 500 ns one.
RAMPS = ((200e-9, 1.25e-9), (500e-9, 1.25e-9), (500e-9, 0.5e-9), (500e-9, 0.2e-9))
CLEAR_AFTER = 50e-9
# Power-up after the ramp: the bias cell of one seed started 1.1 us after the ramp at ss_cold (charge
# bench), so a seed whose pump still drifts at the first release is run again with the longer power-up.
POWER_UP = (0.8e-6, 2.3e-6)
# C1 follows the held vctrl through R1, so a move between ratios is held until it is SHIFT_RESIDUAL short,
# and at least SHIFT_LEAST, in which the pump's replica loops settle at the new code.
SHIFT_RESIDUAL = 30e-6
SHIFT_LEAST = 300e-9
HOLD_RAMP = 20e-9
OPEN_LEAD = 1e-9
CLOSE_AFTER = 0.8 * PERIOD
REGULATOR_ERROR = 20e-3
HOLD_ERROR = 1e-3

# Step: the loop step from 20 ps before to 150 ps after every rising edge, switch and code change, and to
# 40 ps after every falling edge, held by breakpoints 2.5 steps apart, about 160 ps between them while
# the clocks run, breakpoints through the supply ramp (RAMPS) and up to 1 ns while the pump idles. Each of
# these stopped a run on a NaN of the device model when it was left out or made coarser: tt at the
# clearing pulse's falling edge and at ref's first falling edge without the falling windows, ss_cold at
# 1008 ns with 120 ps rising windows, ss_cold at 259 ns while the pump's replica loops settled with steps
# of up to 2 ns, and ff_cold 30 ns into a 100 ns supply ramp with breakpoints 1.25 ns apart.
WINDOW_BEFORE = 20e-12
WINDOW_AFTER = 150e-12
WINDOW_FALLING = 40e-12
BREAK_SPACING = 2.5
QUIET_SPACING = 400e-12
HOLD_STEP = 1e-9
RAMP_SETTLE = 50e-9
NAN_RETRY_STEP = 0.6
NAN_RETRIES = 2
# A stop just past the end of a rising window, where the step grows from the loop step, is repeated with
# every rising window WIDE_WINDOW_AFTER long, before any other remedy. With every wire load doubled,
# ss_cold seed 1 stopped 20 ps past the window of the clearing pulse and of the first release through
# every ramp and step, and ss_hot seed 6 20 to 64 ps past a reference edge's window.
WIDE_WINDOW_AFTER = 400e-12
WINDOW_TAIL = 250e-12

RECORDED = ["v(vctrl)", "i(vfilter)", "v(vreg)", *lock.PUMP_NODES]
CORE = ("xpfd", "xcp", "xlpf", "xbias", "xldo")
INNER_NETS = ("up", "upb", "dn", "dnb", "iunit", "ifloor", "vtap")
OUTER_NETS = ("vctrl", "vreg")
CONTROLS = {"bias_en": 1, "ldo_en": 1, "tap0": 0, "tap1": 0, "pre": 0}


@dataclasses.dataclass(frozen=True)
class Lock:
    ratio: int
    band: int
    vctrl: float
    kvco: float
    trim: int
    load: float
    conductance: float
    vreg: float


@dataclasses.dataclass(frozen=True)
class Phase:
    ratio: int
    trim: int
    vctrl: float
    offsets: tuple
    release: float
    references: tuple
    end: float


class Effort:
    def __init__(self):
        self.points, self.seconds, self.runs, self.retries = 0, 0.0, 0, 0

    def add(self, text):
        points, seconds = ngspice.spent(text)
        self.points += points
        self.seconds += seconds


# Oscillator

def metered_deck(original):
    """The oscillator deck with a meter between the regulator and its rail, recorded as i(vload)."""
    def build(*args, **keywords):
        text = original(*args, **keywords)
        instance = "Xldo vctrl vreg en ifloor vdd 0 ldo"
        record = "v(clk_out) v(vreg) i(vdd)"
        if instance not in text or record not in text:
            raise BenchError("the oscillator deck has no Xldo line or record of the expected form")
        text = text.replace(instance, "Xldo vctrl vreg_ldo en ifloor vdd 0 ldo\nVload vreg_ldo vreg 0")
        return text.replace(record, record + " i(vload)")
    return build


def rail_load(path, vdd):
    """Average current the regulator delivers to its rail over the last LOAD_PERIODS ring periods."""
    wave = waves.read_wrdata(path)
    if "i(vload)" not in wave:
        raise BenchError(f"{path}: no i(vload) in the record")
    rising = edges.crossings(wave["time"], wave["v(clk_out)"], vdd / 2)
    if len(rising) <= LOAD_PERIODS:
        raise BenchError(f"{path}: {len(rising)} rising edges, need {LOAD_PERIODS + 1}")
    return power.time_average(wave["time"], wave["i(vload)"], rising[-1 - LOAD_PERIODS], rising[-1])


class Oscillator:
    def __init__(self, corner, includes, effort):
        self.corner, self.includes, self.effort = corner, includes, effort
        self.cache = {}

    def __call__(self, band, vctrl, expected):
        key = (band, round(vctrl, 6))
        if key not in self.cache:
            with mock.patch.object(oscillator, "oscillator_deck", metered_deck(oscillator.oscillator_deck)):
                point = oscillator.measure(self.corner, self.includes, band, vctrl, expected,
                                           OSCILLATOR_CEILING, **OSCILLATOR_LENGTHS)
            self.effort.points += point.points
            self.effort.seconds += point.seconds
            self.effort.runs += 1
            load = rail_load(self.corner.folder / "oscillator.txt", self.corner.vdd)
            self.cache[key] = (point, load)
        return self.cache[key]


def count(frequency, ratio):
    return SEARCH_CYCLES * frequency / (ratio * REFERENCE)


def search(frequency_at, ratio):
    """Band of the binary search, MSB first from band 4; a count above the split keeps the bit."""
    band = 0
    for bit in (2, 1, 0):
        trial = band | 1 << bit
        if count(frequency_at(trial), ratio) > SEARCH_SPLIT:
            band = trial
    fourth = count(frequency_at(band), ratio)
    if not FOURTH_COUNT[0] <= fourth <= FOURTH_COUNT[1]:
        raise BenchError(f"ratio {ratio}: band {band} counts {fourth:.1f} at vmid, outside {FOURTH_COUNT}, "
                         "so the calibration would fail")
    return band


def trim_code(kvco, ratio, vmid, resistance):
    """Pump code for BANDWIDTH, with Icp x R1 = code x vmid x resistance, resistance being R1/Rp."""
    code = 2 * math.pi * ratio * BANDWIDTH / (kvco * vmid * resistance)
    return int(min(max(round(code), TRIM_RANGE[0]), TRIM_RANGE[1]))


def filter_values(includes, corner):
    """R1, C1 and C2 of the lpf cell among the included netlists, scaled to the corner."""
    path = re.search(r'(?m)^\.include "?(\S*\blpf\.spice)"?', includes)
    if not path:
        raise BenchError("no lpf cell among the included netlists")
    return fit.filter_values(Path(path[1]).read_text(), corner.kr, corner.kc)


def lock_point(measure, ratio, window, resistance):
    low, middle, high = window
    target = ratio * REFERENCE
    band = search(lambda band: measure(band, middle, target)[0].frequency, ratio)
    centre, _ = measure(band, middle, target)
    probe, _ = measure(band, middle + math.copysign(PROBE, target - centre.frequency), target)
    slope = (probe.frequency - centre.frequency) / (probe.vctrl - centre.vctrl)
    if slope <= 0:
        raise BenchError(f"band {band} does not speed up with vctrl")
    guess = middle + (target - centre.frequency) / slope
    if not low <= guess <= high:
        raise BenchError(f"ratio {ratio}: vctrl for {target / 1e9:g} GHz on band {band} is {guess * 1e3:.1f} mV, "
                         "outside the window")
    near = measure(band, guess, target)
    others = sorted((centre, probe), key=lambda point: abs(point.vctrl - guess))
    far = next(point for point in others if abs(point.vctrl - guess) >= KVCO_SPAN)
    loads = {point.vctrl: measure(band, point.vctrl, target)[1] for point in (near[0], far)}
    near = near[0]
    kvco = (near.frequency - far.frequency) / (near.vctrl - far.vctrl)
    if kvco <= 0:
        raise BenchError(f"ratio {ratio}: band {band} does not speed up with vctrl near the lock point")
    vctrl = near.vctrl + (target - near.frequency) / kvco
    if not low <= vctrl <= high:
        raise BenchError(f"ratio {ratio}: the lock point {vctrl * 1e3:.1f} mV is outside the window")
    share = (vctrl - near.vctrl) / (far.vctrl - near.vctrl)
    load = loads[near.vctrl] + share * (loads[far.vctrl] - loads[near.vctrl])
    vreg = near.vreg + share * (far.vreg - near.vreg)
    conductance = (loads[far.vctrl] - loads[near.vctrl]) / (far.vreg - near.vreg)
    return Lock(ratio, band, vctrl, kvco, trim_code(kvco, ratio, middle, resistance), load, conductance, vreg)


# Spur runs

def schedule(locks, offsets, constant, power_up):
    """Release, reference edges and end of each ratio's phase in one run; constant is R1 x C1."""
    phases = []
    for index, (chosen, pair) in enumerate(zip(locks, offsets)):
        if index == 0:
            release = power_up
        else:
            move = abs(chosen.vctrl - locks[index - 1].vctrl)
            release = phases[-1].end + max(SHIFT_LEAST, constant * math.log(max(move / SHIFT_RESIDUAL, 1)))
        references = tuple(release + cycle * PERIOD for cycle in range(len(GROUP)))
        end = references[-1] + CLOSE_AFTER
        group = tuple(pair[0] if label == "a" else pair[1] for label in GROUP)
        phases.append(Phase(chosen.ratio, chosen.trim, chosen.vctrl, group, release, references, end))
    return phases


def pwl(points):
    return "PWL(" + " ".join(f"{time:.12e} {value:.6g}" for time, value in points) + ")"


def hold_sources(phases, vdd, ramp):
    """The held level (ramped with the supply, then from phase to phase) and the switch's control."""
    level = [(0.0, 0.0), (ramp, phases[0].vctrl)]
    control = [(0.0, vdd)]
    for before, after in zip(phases, phases[1:] + [None]):
        control += [(before.release - OPEN_LEAD, vdd), (before.release - OPEN_LEAD + EDGE, 0)]
        if after is not None:
            control += [(before.end, 0), (before.end + EDGE, vdd)]
            level += [(before.end, before.vctrl), (before.end + HOLD_RAMP, after.vctrl)]
    return pwl(level), pwl(control)


def trim_sources(phases, vdd):
    sources = {}
    for bit in range(6):
        points = [(0.0, (phases[0].trim >> bit & 1) * vdd)]
        for before, after in zip(phases, phases[1:]):
            points += [(before.end + EDGE, (before.trim >> bit & 1) * vdd),
                       (before.end + 2 * EDGE, (after.trim >> bit & 1) * vdd)]
        sources[f"trim{bit}"] = pwl(points)
    return sources


def rising_windows(phases, ramp, after=WINDOW_AFTER):
    """Time and length of every window held to the loop step after a rising edge, switch or code change."""
    windows = [(ramp + CLEAR_AFTER, after)]
    for phase in phases:
        windows += [(phase.release - OPEN_LEAD, after), (phase.end, after + 2 * EDGE)]
        for reference, offset in zip(phase.references, phase.offsets):
            windows.append((min(reference, reference + offset), after + abs(offset)))
    return windows


def past_window(stop, phases, ramp, after):
    """Whether a stop lies within WINDOW_TAIL after the end of a rising window."""
    return any(time + length < stop <= time + length + WINDOW_TAIL
               for time, length in rising_windows(phases, ramp, after))


def breakpoints(phases, step, ramp, spacing, after=WINDOW_AFTER):
    """A dummy PWL whose corners hold the step to the loop step around every clock edge, switch and code change,
    with corners the given spacing apart through the supply ramp."""
    windows = rising_windows(phases, ramp, after) + [(ramp + CLEAR_AFTER + PERIOD / 2, WINDOW_FALLING)]
    marks = [np.arange(0, ramp + RAMP_SETTLE, spacing)]
    for phase in phases:
        marks.append(np.arange(phase.release - PERIOD * LEAD, phase.end, QUIET_SPACING))
        for reference, offset in zip(phase.references, phase.offsets):
            first = min(reference, reference + offset)
            windows.append((first + PERIOD / 2, WINDOW_FALLING + abs(offset)))
    marks += [np.arange(time - WINDOW_BEFORE, time + after, BREAK_SPACING * step) for time, after in windows]
    times = np.unique(np.round(np.concatenate(marks), 15))
    times = times[times > 0]
    cards = ["0 0"] + [f"{time:.12e} {index % 2}" for index, time in enumerate(times, 1)]
    lines = [" ".join(cards[index:index + 8]) for index in range(0, len(cards), 8)]
    return "Vbreak break 0 PWL(" + "\n+ ".join(lines) + ")\nRbreak break 0 1k"


def core_cards(corner):
    cards = deck.cards(deck.top_netlist(corner).read_text())
    instances = {card.split()[0].lower(): card for card in cards if card and card.split()[0].lower() in CORE}
    if len(instances) != len(CORE):
        raise BenchError(f"the pll top lacks one of {', '.join(CORE)}")
    loads = [card for card in cards if card.lower().startswith("cwire_")]
    inner = [card.replace(" 0 ", " vss ", 1) for card in loads if card.split()[1] in INNER_NETS]
    outer = [card for card in loads if card.split()[1] in OUTER_NETS]
    # the filter hangs from vctrl behind a meter, which reads the charge each cycle leaves on it
    words = instances["xlpf"].split()
    if words[1] != "vctrl":
        raise BenchError("the pll top's xlpf does not take vctrl first")
    instances["xlpf"] = " ".join([words[0], "filter"] + words[2:])
    return [instances[name] for name in CORE], inner, outer


def spur_deck(corner, includes, seed, locks, phases, step, ramp, spacing, after=WINDOW_AFTER):
    instances, inner, outer = core_cards(corner)
    clear = ramp + CLEAR_AFTER
    references = [clear] + [time for phase in phases for time in phase.references]
    feedback = [clear] + [time + offset for phase in phases for time, offset in zip(phase.references, phase.offsets)]
    stop = phases[-1].end
    level, control = hold_sources(phases, corner.vdd, ramp)
    ratios = ", ".join(str(phase.ratio) for phase in phases)
    text = deck.preamble(corner, includes, "spur", f"seed {seed}, ratios {ratios}")
    text = text.replace(".param mmon=0", ".param mmon=1").replace("method=trap", "method=gear")
    # the first .option seed of a deck wins, so the sample's own goes above the header
    text = text.replace(f".include {corner.header}\n", f".option seed={seed}\n.include {corner.header}\n", 1)
    ports = ["ref", "fb", *(f"trim{bit}" for bit in range(6)), *CONTROLS, "vctrl", "filter", "vreg"]
    loads = "\n".join(f"* ratio {chosen.ratio}: {chosen.load * 1e3:.4f} mA at {chosen.vreg * 1e3:.1f} mV, "
                      f"{chosen.conductance * 1e3:.3f} mS" for chosen in locks)
    conductance, knee = load_sources(locks, phases, ramp)
    return text + f"""
.subckt core {' '.join(ports)} vdd vss
{chr(10).join(instances)}
{chr(10).join(inner)}
.ends
Vdd vdd 0 PWL(0 0 {ramp:.3e} {corner.vdd:g})
{chr(10).join(deck.driver(name, source) for name, source in trim_sources(phases, corner.vdd).items())}
{chr(10).join(deck.driver(name, f"{state * corner.vdd:g}") for name, state in CONTROLS.items())}
{deck.clock_driver("ref", lock_drive(references, corner), corner.vdd)}
{deck.clock_driver("fb", lock_drive(feedback, corner), corner.vdd)}
Xpll ref fb {' '.join(ports[2:])} vdd 0 core
Vfilter vctrl filter 0
{chr(10).join(outer)}
Vhold hold 0 {level}
Vswitch switch 0 {control}
Shold vctrl hold switch 0 holdswitch
.model holdswitch sw vt={corner.vdd / 2:g} vh=0.05 ron=1 roff=1e15
* rail stand-in for the ring, bandcap and obuf's first stage: their average current and dI/dvreg
{loads}
Vgring gring 0 {conductance}
Vxring xring 0 {knee}
Bring vreg 0 I = v(gring) * (v(vreg) - v(xring))
{breakpoints(phases, step, ramp, spacing, after)}
.save {' '.join(RECORDED)}
""" + ngspice.transient(step, stop, "spur.txt", RECORDED, HOLD_STEP * step / deck.loop_step(corner.name))


def load_sources(locks, phases, ramp):
    """PWL of the stand-in's conductance and of the rail voltage where its current would reach zero.

    The knee ramps with the supply, so the stand-in draws nothing at power-up. Brought in at 300 ns
    instead, once the regulator had started unloaded with vreg near VDD, it stopped ff_cold on a NaN of
    the device model within 0.3 ns at steps of up to 0.5 ns.
    """
    chosen = [next(entry for entry in locks if entry.ratio == phase.ratio) for phase in phases]
    knees = [entry.vreg - entry.load / entry.conductance for entry in chosen]
    conductance = [(0.0, chosen[0].conductance)]
    knee = [(0.0, 0.0), (ramp, knees[0])]
    for phase, before, after, low, high in zip(phases, chosen, chosen[1:], knees, knees[1:]):
        conductance += [(phase.end, before.conductance), (phase.end + HOLD_RAMP, after.conductance)]
        knee += [(phase.end, low), (phase.end + HOLD_RAMP, high)]
    return pwl(conductance), pwl(knee)


def lock_drive(times, corner):
    """PWL of a clock whose rising edges cross VDD/2 at the given times, high for half a period."""
    half = PERIOD / 2
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - EDGE / 2, 0.0), (time + EDGE / 2, corner.vdd),
                   (time + half - EDGE / 2, corner.vdd), (time + half + EDGE / 2, 0.0)]
    return "PWL(" + " ".join(f"{time:.12e} {level:g}" for time, level in points) + ")"


class Unsettled(BenchError):
    pass


def read_phases(path, phases):
    """Per phase: the measured points, the settling drift, and gp/gn drift before the release."""
    wave = waves.read_wrdata(path)
    missing = [name for name in RECORDED if name not in wave]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} in the record")
    time = wave["time"]
    results = []
    for phase in phases:
        drift = lock.pump_drift(time, wave, phase.release - OPEN_LEAD)
        if drift > lock.PUMP_DRIFT:
            raise Unsettled(f"ratio {phase.ratio}: gp or gn moved {drift * 1e3:.3f} mV in the "
                            f"{lock.PUMP_WINDOW * 1e9:g} ns before the release")
        before = (phase.release - OPEN_LEAD - 2e-9, phase.release - OPEN_LEAD)
        held = power.time_average(time, wave["v(vctrl)"], *before)
        rail = power.time_average(time, wave["v(vreg)"], *before)
        if abs(held - phase.vctrl) > HOLD_ERROR:
            raise BenchError(f"ratio {phase.ratio}: vctrl was {held * 1e3:.2f} mV at the release, held at "
                             f"{phase.vctrl * 1e3:.2f} mV")
        if abs(rail - held) > REGULATOR_ERROR:
            raise BenchError(f"ratio {phase.ratio}: vreg sat {(rail - held) * 1e3:+.1f} mV from vctrl at the release")
        inside = (time >= phase.release - PERIOD) & (time <= phase.end)
        cycles, charges = charge.cycle_charge(time[inside], wave["i(vfilter)"][inside], np.array(phase.references), LEAD)
        if len(cycles) != len(GROUP):
            raise BenchError(f"ratio {phase.ratio}: {len(cycles)} cycles with a charge, expected {len(GROUP)}")
        points = []
        for index in MEASURED.values():
            start = phase.references[index] - LEAD * PERIOD
            points.append(spur.Point(phase.offsets[index], float(charges[index]),
                                     spur.ripple(time, wave["v(vctrl)"], REFERENCE, start)))
        settling = float(charges[DRIFT_PAIR[1]] - charges[DRIFT_PAIR[0]])
        results.append((points, settling, drift, rail - held))
    return results


def run_seed(corner, includes, seed, locks, offsets, constant, effort, remedy=None):
    """One run of a seed over the given ratios, repeated on a NaN of the device model (with wider rising
    windows when it stopped just past one, with a slower ramp when it stopped before the first release, at
    a shorter step otherwise) and with the longer power-up when the pump still drifts at a release. remedy
    holds the window, the ramps left and the step retries taken, so the seed's next run starts where this
    one ended."""
    name = f"spur_seed{seed}"
    log = corner.folder / f"{name}.log"
    remedy = {"ramps": list(RAMPS), "attempt": 0, "after": WINDOW_AFTER} if remedy is None else remedy
    for power_up in POWER_UP:
        while True:
            ramps, attempt, after = remedy["ramps"], remedy["attempt"], remedy["after"]
            ramp, spacing = ramps[0]
            phases = schedule(locks, offsets, constant, ramp + power_up)
            step = deck.loop_step(corner.name) * NAN_RETRY_STEP ** attempt
            try:
                text = ngspice.run(spur_deck(corner, includes, seed, locks, phases, step, ramp, spacing, after),
                                   corner.folder, name)
            except BenchError as failure:
                said = log.read_text() if log.is_file() else ""
                effort.add(said)
                if not ngspice.numerical_stop(failure, corner.folder, name):
                    raise
                stopped = ngspice.TOO_SMALL.search(said)
                print(f"seed {seed}: stopped at {float(stopped[1]) * 1e9 if stopped else float('nan'):.2f} ns with a "
                      f"{ramp * 1e9:g} ns ramp ({spacing * 1e9:g} ns breakpoints), {after * 1e12:g} ps windows and step "
                      f"retry {attempt}", file=sys.stderr)
                if stopped and after < WIDE_WINDOW_AFTER and past_window(float(stopped[1]), phases, ramp, after):
                    remedy["after"] = WIDE_WINDOW_AFTER
                elif stopped and float(stopped[1]) < phases[0].release and len(ramps) > 1:
                    ramps.pop(0)
                elif attempt < NAN_RETRIES:
                    remedy["attempt"] += 1
                else:
                    raise
                effort.retries += 1
                continue
            effort.add(text)
            effort.runs += 1
            break
        try:
            return phases, read_phases(corner.folder / "spur.txt", phases)
        except Unsettled as failure:
            if power_up == POWER_UP[-1]:
                raise BenchError(f"seed {seed}: {failure} after {power_up * 1e6:g} us of power-up") from None
            effort.retries += 1


def seed_cases(corner, includes, seed, locks, constant, effort, figures):
    """Balance offset and ripple of every ratio for one seed."""
    pending = {chosen.ratio: FIRST_PAIR for chosen in locks}
    remedy = {"ramps": list(RAMPS), "attempt": 0, "after": WINDOW_AFTER}
    results = {}
    for _ in range(RUNS):
        if not pending:
            break
        chosen = [entry for entry in locks if entry.ratio in pending]
        offsets = [pending[entry.ratio] for entry in chosen]
        phases, measured = run_seed(corner, includes, seed, chosen, offsets, constant, effort, remedy)
        for phase, (pair, settling, drift, rail) in zip(phases, measured):
            figures["settling"].append(settling)
            figures["pump_drift"].append(drift)
            figures["rail"].append(rail)
            offset, amplitude = spur.balance(*pair, REACH)
            if abs(offset) > FARTHEST:
                raise BenchError(f"seed {seed}, ratio {phase.ratio}: the balance offset {offset * 1e12:.1f} ps is "
                                 f"beyond {FARTHEST * 1e12:.0f} ps")
            if amplitude is None:
                pending[phase.ratio] = (offset - PAIR_SPAN / 2, offset + PAIR_SPAN / 2)
            else:
                results[phase.ratio] = (offset, amplitude)
                del pending[phase.ratio]
    ramp, spacing = remedy["ramps"][0]
    print(f"seed {seed}: ramp {ramp * 1e9:g} ns ({spacing * 1e9:g} ns breakpoints), {remedy['after'] * 1e12:g} ps "
          f"windows, step retries {remedy['attempt']}", file=sys.stderr)
    if pending:
        raise BenchError(f"seed {seed}: no balance within {REACH * 1e12:g} ps of a measured pair in {RUNS} runs "
                         f"for ratio {', '.join(map(str, pending))}")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first this many seeds, while designing")
    args = parser.parse_args()
    seeds = SEEDS[:args.seeds]
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    window = deck.window(corner)
    effort = Effort()

    # band, lock point, Kvco, trim and rail load of each ratio
    if not re.search(r"\btspc2\.spice", includes):
        raise BenchError("the oscillator runs load clk_div with a tspc2 as in the loop, and tspc2 is not among "
                         "the bench's cells")
    measure = Oscillator(corner, includes, effort)
    values = filter_values(includes, corner)
    resistance = values["r1"] / (match_bench.UNIT_OHMS * corner.kr)
    locks = [lock_point(measure, ratio, window, resistance) for ratio in RATIOS]
    for chosen in locks:
        print(f"band_{chosen.ratio} = {chosen.band}")
        print(f"vctrl_mv_{chosen.ratio} = {chosen.vctrl * 1e3:.2f}")
        print(f"kvco_ghz_per_v_{chosen.ratio} = {chosen.kvco / 1e9:.3f}")
        print(f"trim_{chosen.ratio} = {chosen.trim}")
        print(f"ring_ma_{chosen.ratio} = {chosen.load * 1e3:.4f}")
        print(f"ring_ms_{chosen.ratio} = {chosen.conductance * 1e3:.3f}")
    print(f"oscillator_runs = {effort.runs}")

    # spur = 20 log10(Kvco x V1 / (2 fref)), V1 the peak of vctrl's ripple at fref
    figures = {"settling": [], "pump_drift": [], "rail": []}
    constant = values["r1"] * values["c1"]
    cases = []
    for seed in seeds:
        for ratio, (offset, amplitude) in seed_cases(corner, includes, seed, locks, constant, effort, figures).items():
            kvco = next(chosen.kvco for chosen in locks if chosen.ratio == ratio)
            cases.append((ratio, seed, offset, abs(amplitude), spur.spur_dbc(kvco, abs(amplitude), REFERENCE)))
            print(f"ratio {ratio} seed {seed}: balance {offset * 1e12:+.2f} ps, ripple {abs(amplitude) * 1e6:.3f} uV, "
                  f"{cases[-1][4]:.2f} dBc", file=sys.stderr)

    for ratio in RATIOS:
        mine = [case for case in cases if case[0] == ratio]
        _, seed, offset, amplitude, dbc = mine[spur.worst([case[4] for case in mine])]
        print(f"spur_dbc_{ratio} = {dbc:.2f}")
        print(f"offset_ps_{ratio} = {offset * 1e12:.2f}")
        print(f"ripple_uv_{ratio} = {amplitude * 1e6:.3f}")
        print(f"worst_seed_{ratio} = {seed}")
    ratio, seed, offset, amplitude, dbc = cases[spur.worst([case[4] for case in cases])]
    print(f"ref_dbc = {dbc:.2f}")
    print(f"offset_ps_worst = {charge.worst([case[2] for case in cases]) * 1e12:.2f}")
    print(f"settling_drift_fc = {charge.worst(figures['settling']) * 1e15:.4f}")
    print(f"pump_drift_mv = {max(figures['pump_drift']) * 1e3:.3f}")
    print(f"rail_error_mv = {charge.worst(figures['rail']) * 1e3:.2f}")
    print(f"seeds = {len(seeds)}")
    print(f"runs = {effort.runs}")
    print(f"retries = {effort.retries}")
    print(f"points = {effort.points}")
    print(f"transient_s = {effort.seconds:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"spur bench: {failure}")

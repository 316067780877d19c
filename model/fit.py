#!/usr/bin/env python3
"""Block measurements at one corner, fitted to the parameters of the real-number model."""

import argparse
import concurrent.futures
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/match"))
sys.path.insert(0, str(ROOT / "benches/charge"))

import charge  # noqa: E402
import match  # noqa: E402
from dogbench import BenchError, block, corner as corners, deck, ngspice, oscillator  # noqa: E402
from pllmeas import MeasurementError, edges, fit, waves  # noqa: E402

REFERENCE = 250e6
BANDS = range(8)
POINTS = 5
# Shorter runs than the vco bench's. From the operating point, 10 cycles after 1.5 ns read within 0.07% of
# the frequency after 20 ns (bands 0, 3 and 7 at tt, bands 0 and 5 at ss_cold).
TUNING_LENGTHS = dict(settle_time=1.5e-9, settle_cycles=2, record_cycles=10)
# Guesses size each run. Band 0 starts low and follows its own points, band 1 is band 0 scaled by less than
# a band step, and later bands take the last band step, which shrinks from band to band. We keep guesses
# low because a guess above the frequency cuts the record short and costs a second run.
FIRST_GUESS = 2e9
FIRST_RISE = 1.4
FIRST_STEP = 0.78
EXTRAPOLATION = 0.9
# Bands after the first run in one transient each, vctrl stepped from point to point, which saves an
# operating point (1.6 CPU seconds at ss_cold) and most of the settling at every point. With 1 ns after
# each 52 mV step the bands came within 0.07% of the point-by-point runs (tt and ss_cold). A band whose
# run fails a check is run again point by point.
STEP_EDGE = 20e-12
STEP_SETTLE = 1e-9
# taps as (tap0, tap1): 00 until the bias cell has started, then 01 (vlow) and 10 (vhigh)
TAP_CODES = ((0, 0, "vmid"), (1, 0, "vlow"), (0, 1, "vhigh"))
TAP_FIRST = 1.0e-6
TAP_HOLD = 0.3e-6
TAP_READ = 20e-9
TAP_DRIFT = 0.1e-3
TAP_RAMP = 20e-9
TAP_STEP = 0.5e-9
# regulator step at the mid band, and at the least load (slowest band at vc_lo) for the loop's phase margin
POLE_BAND = 3
LEAST_BAND = 7
POLE_STEP = 5e-3
POLE_EDGE = 5e-12
# The fitted pole moves by up to 8% with the phase of the ring's cycle at which the step falls (ss_cold), so
# the step keeps its time. 8 cycles after it gave the poles of 12 within 0.7% (tt and ss_cold).
POLE_BEFORE = 2e-9
POLE_AFTER = 1.5e-9
POLE_CYCLES = 8
POLE_CYCLES_BEFORE = 4
# The table of every code is the per-bit sum, checked against codes measured directly. With every code
# run (290 CPU seconds at tt) the sum was within 0.22% of the measured current.
PUMP_BITS = (1, 2, 4, 8, 16, 32)
PUMP_CHECKS = (30, 63)
SUM_TOLERANCE = 0.02
# PFD: aligned pairs from the settled pump, read on the last pair (the second pair's on-times were within
# 0.001 ps of the third's at tt and ss_cold)
PFD_PAIRS = 2
PFD_FIRST = 2e-9
PFD_TAIL = 1e-9
PFD_EDGE = 25e-12
PFD_STEP = 1e-12
PFD_SETTLED = ("iunit", "iunit_pump", "pump_out", "ifloor", "vtap", "en", "en_drive", "tap0", "tap0_drive",
               "tap1", "tap1_drive")
# A precharge path run that stops on a NaN of the device model or a step underflow is repeated with
# breakpoints through the supply ramp, first 0.1 ns and then 25 ps apart. With every wire load doubled,
# ff_cold's vc_mid case stopped 6.9 ns into the deck's 20 ns ramp at its 1 ns step.
PRECHARGE_RAMP_END = 30e-9
PRECHARGE_SPACINGS = (0.1e-9, 25e-12)
PRECHARGE_BENCH = "precharge_path_tb"
GENERATOR = "model/fit.py"


def lpf_netlist(corner):
    for line in deck.cell_includes(corner).splitlines():
        words = line.split()
        if len(words) == 2 and Path(words[1].strip('"')).name == "lpf.spice":
            return Path(words[1].strip('"')).read_text()
    raise BenchError("no lpf cell among the included netlists")


def band_guess(found, index):
    """Expected frequency of point index of the next band, from the bands found so far."""
    if len(found) > 1:
        return found[-1][index] ** 2 / found[-2][index]
    return found[0][index] * FIRST_STEP


def first_band_guess(points):
    """Expected frequency of the next point of band 0, from its points so far."""
    if not points:
        return FIRST_GUESS
    if len(points) == 1:
        return points[0] * FIRST_RISE
    return points[-1] + EXTRAPOLATION * (points[-1] - points[-2])


def band_schedule(expected, from_rest):
    """Start, read and end time of every point of a stepped run."""
    rows, start = [], 0.0
    for index, frequency in enumerate(expected):
        first = TUNING_LENGTHS["settle_time"] if from_rest else oscillator.START_UP_TIME
        settle = max(first if index == 0 else STEP_SETTLE, TUNING_LENGTHS["settle_cycles"] / frequency)
        end = start + settle + TUNING_LENGTHS["record_cycles"] / frequency
        rows.append((start, start + settle, end))
        start = end
    return rows


def band_deck(corner, includes, band, settings, expected, step, from_rest):
    rows = band_schedule(expected, from_rest)
    text = oscillator.oscillator_deck(corner, includes, band, settings[0], step, rows[-1][2], from_rest)
    held = f"Vctrl vctrl 0 {settings[0]:.6f}\n"
    corners_ = [f"0 {settings[0]:.6f}"]
    for index in range(1, len(rows)):
        start = rows[index][0]
        corners_.append(f"{start:.6e} {settings[index - 1]:.6f} {start + STEP_EDGE:.6e} {settings[index]:.6f}")
    if text.count(held) != 1:
        raise BenchError("the oscillator deck has no single vctrl source to step")
    return text.replace(held, f"Vctrl vctrl 0 PWL({' '.join(corners_)})\n"), rows


def stepped_band(corner, includes, band, settings, expected, ceiling):
    """The band's frequencies from one run with vctrl stepped through the settings, or None where a point
    came out too fast for the step, too slow for its record or still drifting. A NaN stop of the device
    model is run again at a shorter step, as the oscillator bench does."""
    from_rest, seconds = True, 0.0
    name = f"oscillator_b{band}_stepped"
    for _ in range(oscillator.ATTEMPTS):
        step = oscillator.maximum_step(max(expected), ceiling)
        text, rows = band_deck(corner, includes, band, settings, expected, step, from_rest)
        try:
            log = ngspice.run(text, corner.folder, name)
        except BenchError:
            kind = oscillator.failure(corner.folder / f"{name}.log")
            if kind is None:
                raise
            seconds += oscillator.effort((corner.folder / f"{name}.log").read_text())[1]
            if kind == "start" and from_rest:
                from_rest = False
            else:
                ceiling = step * oscillator.NAN_RETRY_STEP
            continue
        seconds += oscillator.effort(log)[1]
        wave = waves.read_wrdata(corner.folder / "oscillator.txt")
        time, clock = wave["time"], wave["v(clk_out)"]
        frequencies = []
        for (start, read, end), frequency in zip(rows, expected):
            inside = (time >= start) & (time <= end)
            rising = edges.crossings(time[inside], clock[inside], corner.vdd / 2)
            if np.sum(rising >= read) <= oscillator.FEWEST_CYCLES:
                return None, ceiling, seconds
            measured, drift = oscillator.settled_frequency(time[inside], clock[inside], corner.vdd / 2, read)
            if abs(drift) > oscillator.DRIFT or (measured > oscillator.FASTER * frequency
                                                 and step > oscillator.maximum_step(measured, ceiling)):
                return None, ceiling, seconds
            frequencies.append(measured)
        return frequencies, ceiling, seconds
    return None, ceiling, seconds


def tuning(corner, includes, window):
    """Every band at POINTS vctrl settings over the window, each run sized by a guess of the frequencies.
    Band 0 runs point by point, and so does any band whose stepped run failed a check."""
    settings = np.linspace(window[0], window[2], POINTS)
    ceiling = oscillator.CEILING
    curves, found, seconds, fallbacks = [], [], 0.0, 0
    for band in BANDS:
        frequencies = None
        if found:
            expected = [band_guess(found, index) for index in range(POINTS)]
            frequencies, ceiling, spent = stepped_band(corner, includes, band, settings, expected, ceiling)
            seconds += spent
            fallbacks += frequencies is None
        if frequencies is None:
            frequencies = []
            for vctrl in settings:
                expected = band_guess(found, len(frequencies)) if found else first_band_guess(frequencies)
                point = oscillator.measure(corner, includes, band, float(vctrl), expected, ceiling, **TUNING_LENGTHS)
                ceiling = point.ceiling
                seconds += point.seconds
                frequencies.append(point.frequency)
        found.append(frequencies)
        vctrl, frequency = fit.tuning_curve(band, settings, found[-1])
        curves.append({"vctrl": [round(float(value), 6) for value in vctrl], "freq_hz": [float(value) for value in frequency]})
    return curves, seconds, ceiling, fallbacks


def tap_schedule():
    times, start = [], 0.0
    for index, _ in enumerate(TAP_CODES):
        end = start + (TAP_FIRST if index == 0 else TAP_HOLD)
        times.append((start, end))
        start = end
    return times


def tap_source(corner, bit, times):
    points = ["0 0"]
    level = 0
    for (start, _), code in zip(times, TAP_CODES):
        if code[bit] != level:
            points.append(f"{start:.6e} {level * corner.vdd:g} {start + 30e-12:.6e} {code[bit] * corner.vdd:g}")
            level = code[bit]
    return f"PWL({' '.join(points)})"


def taps_deck(corner, includes, times):
    ramp = f"PWL(0 0 {TAP_RAMP:.3e} {corner.vdd:g})"
    return deck.preamble(corner, includes, "fit", "tap voltages") + f"""
Vdd vdd 0 {ramp}
{deck.driver("en", ramp)}
{deck.driver("tap0", tap_source(corner, 0, times))}
{deck.driver("tap1", tap_source(corner, 1, times))}
{deck.driver("pre", "0")}
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias
Npd1 iunit iunit pd1 0 nmos_lvt l=20n nfin=2
Npd2 pd1 iunit pd2 0 nmos_lvt l=20n nfin=2
Npd3 pd2 vdd pd3 0 nmos_lvt l=20n nfin=2
Npd4 pd3 vdd 0 0 nmos_lvt l=20n nfin=2
Cpd iunit 0 {{0.5p*kc}}
Nfd ifloor ifloor 0 0 nmos_lvt l=20n nfin=2
Xlpf vctrl pre vtap vdd 0 lpf
""" + ngspice.transient(0.1e-9, times[-1][1], "taps.txt", ["v(vtap)"], TAP_STEP)


def tap_voltages(corner, includes):
    """vtap at codes 00, 01 and 10, each the mean of the last TAP_READ of its hold."""
    times = tap_schedule()
    text = ngspice.run(taps_deck(corner, includes, times), corner.folder, "taps")
    wave = waves.read_wrdata(corner.folder / "taps.txt")
    time, vtap = wave["time"], wave["v(vtap)"]
    values = {}
    for (_, end), (_, _, name) in zip(times, TAP_CODES):
        late = (time > end - TAP_READ) & (time <= end)
        early = (time > end - 3 * TAP_READ) & (time <= end - 2 * TAP_READ)
        if late.sum() < 3 or early.sum() < 3:
            raise BenchError(f"too few points at the end of the {name} hold")
        values[name] = float(np.mean(vtap[late]))
        if abs(values[name] - np.mean(vtap[early])) > TAP_DRIFT:
            raise BenchError(f"vtap at {name} still moves: {np.mean(vtap[early]):.5f} then {values[name]:.5f} V")
    return fit.taps(values["vlow"], values["vmid"], values["vhigh"]), ngspice.effort(text)[1]


def pump_currents(corner, includes, window, nodes):
    """Up and dn currents of the single-bit codes and the check codes at vc_mid, each held in turn in one
    transient, and the table of every code as the per-bit sum."""
    orders = (("up", "off", "dn"), ("dn", "off", "up"))
    codes = PUMP_BITS + PUMP_CHECKS
    sequence = [match.LEAD] + [(code, side, "mid") for index, code in enumerate(codes) for side in orders[index % 2]]
    rows, retries = match.run_sample(corner, includes, None, sequence, window, nodes)
    measured = {row["code"]: (row["up"], row["dn"]) for row in rows if row["vctrl"] == "mid"}
    if set(measured) != set(codes):
        raise BenchError(f"the pump run read codes {sorted(measured)}, expected {sorted(codes)}")
    bits = {side: [measured[1 << bit][index] for bit in range(6)] for index, side in enumerate(("up", "dn"))}
    table = {side: fit.per_bit_table(values) for side, values in bits.items()}
    dead = sorted({bit for values in bits.values() for bit in fit.dead_bits(values)})
    up, down = fit.pump_table(list(fit.CODES), table["up"], table["dn"])
    errors = {code: [table[side][code - 1] / measured[code][index] - 1 for index, side in enumerate(("up", "dn"))]
              for code in PUMP_CHECKS}
    worst = max((abs(error), code) for code, pair in errors.items() for error in pair)
    if worst[0] > SUM_TOLERANCE:
        # bits that do not add up (a dead or weak bit) leave the sum wrong, so every code is measured instead
        print(f"pump_sum_miss_pct = {worst[0] * 100:.2f}")
        up, down, more = pump_codes(corner, includes, window, nodes)
        retries += more
    return up, down, errors, retries, dead


def pump_codes(corner, includes, window, nodes):
    """Up and dn currents of every code 1 to 63 at vc_mid, measured directly; a current within the pump's
    leakage of zero counts as zero, as a dead bit does in the per-bit sum."""
    orders = (("up", "off", "dn"), ("dn", "off", "up"))
    sequence = [match.LEAD] + [(code, side, "mid") for index, code in enumerate(fit.CODES) for side in orders[index % 2]]
    rows, retries = match.run_sample(corner, includes, None, sequence, window, nodes)
    measured = {row["code"]: (row["up"], row["dn"]) for row in rows if row["vctrl"] == "mid"}
    if set(measured) != set(fit.CODES):
        raise BenchError(f"the direct pump run read {len(measured)} codes, expected 63")
    sides = [np.array([measured[code][index] for code in fit.CODES]) for index in range(2)]
    sides = [np.where(np.abs(values) < fit.DEAD_BIT, 0.0, values) for values in sides]
    up, down = fit.pump_table(list(fit.CODES), *sides)
    print("pump_direct = 1")
    return up, down, retries


def pfd_deck(corner, includes, nodes):
    """The PFD into the pump and bias cell at code 30, vctrl held at vc_mid, from the pump's settled state.

    ref and fb rise together PFD_PAIRS times from 200 ohm drivers with 2 fF at the pins, as in pfd_cp_tb.
    """
    period = 1 / REFERENCE
    corners_ = ["0 0"]
    for pair in range(PFD_PAIRS):
        rise = PFD_FIRST + pair * period
        corners_.append(f"{rise:.6e} 0 {rise + PFD_EDGE:.6e} {corner.vdd:g} {rise + period / 2:.6e} {corner.vdd:g} "
                        f"{rise + period / 2 + PFD_EDGE:.6e} 0")
    clock = f"PWL({' '.join(corners_)})"
    levels = match.pin_levels(match.LEAD[0], "off")
    trims = "\n".join(deck.driver(f"trim{bit}", f"{levels[f'trim{bit}'] * corner.vdd:g}") for bit in range(6))
    preset = {node: value for node, value in nodes.items() if node.startswith(("xcp.", "xbias.")) or node in PFD_SETTLED}
    preset |= {f"xpfd.{node}": level * corner.vdd for node, level in charge.IDLE.items()}
    preset |= {"vdd": corner.vdd, "ref": 0, "fb": 0, "ref_src": 0, "fb_src": 0,
               "up": 0, "dn": 0, "upb": corner.vdd, "dnb": corner.vdd}
    preset |= {f"trim{bit}": levels[f"trim{bit}"] * corner.vdd for bit in range(6)}
    preset |= {f"trim{bit}_drive": levels[f"trim{bit}"] * corner.vdd for bit in range(6)}
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(preset.items()))
    stop = PFD_FIRST + (PFD_PAIRS - 1) * period + PFD_TAIL
    return deck.preamble(corner, includes, "fit", "PFD reset pulse into the pump") + f"""
Vdd vdd 0 {corner.vdd:g}
Vref ref_src 0 {clock}
Vfb fb_src 0 {clock}
Rref ref_src ref 200
Rfb fb_src fb 200
Cref ref 0 2f
Cfb fb 0 2f
Xpfd ref fb up upb dn dnb vdd 0 pfd
{trims}
{deck.driver("en", f"{corner.vdd:g}")}
{deck.driver("tap0", "0")}
{deck.driver("tap1", "0")}
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias
Nfloor ifloor ifloor 0 0 nmos_lvt l=20n nfin=2
Cvtap vtap 0 {{0.5p*kc}}
Viunit iunit iunit_pump 0
Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 iunit_pump pump_out vdd 0 cp
Vpump pump_out vctrl 0
Vhold vctrl 0 {nodes["vctrl"]:.6f}
{initial}
""" + ngspice.transient(0.1e-12, stop, "pfd.txt", ["v(ref)", "v(upb)", "v(dn)"], PFD_STEP)


def reset_pulse(corner, includes, nodes):
    """Switch on-times of the last aligned pair: upb low for the up switches and dn high for the dn switches."""
    text = ngspice.run(pfd_deck(corner, includes, nodes), corner.folder, "pfd")
    wave = waves.read_wrdata(corner.folder / "pfd.txt")
    time = wave["time"]
    level = corner.vdd / 2
    last = PFD_FIRST + (PFD_PAIRS - 1) / REFERENCE
    found = {}
    for name, vector, rising in (("up_on", "v(upb)", False), ("up_off", "v(upb)", True),
                                 ("dn_on", "v(dn)", True), ("dn_off", "v(dn)", False)):
        crossings = edges.crossings(time, wave[vector], level, rising)
        crossings = crossings[crossings > last]
        if len(crossings) == 0:
            raise BenchError(f"no {name.replace('_', ' ')} edge after the last aligned pair")
        found[name] = crossings[0]
    if not (found["up_off"] > found["up_on"] and found["dn_off"] > found["dn_on"]):
        raise BenchError("a switch turned off before it turned on in the last aligned pair")
    up_on, down_on = found["up_off"] - found["up_on"], found["dn_off"] - found["dn_on"]
    return fit.reset_pulse(up_on, down_on), up_on, down_on, ngspice.effort(text)[1]


def ramp_breakpoints(text, spacing):
    """The deck with a dummy PWL whose corners lie the given spacing apart through the supply ramp."""
    times = np.arange(1, round(PRECHARGE_RAMP_END / spacing) + 1) * spacing
    cards = ["0 0"] + [f"{time:.6e} {index % 2}" for index, time in enumerate(times, 1)]
    lines = [" ".join(cards[index:index + 8]) for index in range(0, len(cards), 8)]
    source = "Vrampbreak rampbreak 0 PWL(" + "\n+ ".join(lines) + ")\nRrampbreak rampbreak 0 1k\n"
    found, count = re.subn(r"(?im)^\.control\s*$", lambda match: source + match[0], text, count=1)
    if count != 1:
        raise BenchError(f"the {PRECHARGE_BENCH} deck has no .control block")
    return found


def precharge(corner):
    """Worst resistance of the precharge path, and the runs repeated after a numerical stop."""
    folder = corner.folder / PRECHARGE_BENCH
    retries = 0
    try:
        text = block.run_in_bench(PRECHARGE_BENCH, corner)
    except BenchError as failure:
        if not ngspice.numerical_stop(failure, folder, PRECHARGE_BENCH):
            raise
        original = (folder / f"{PRECHARGE_BENCH}.sp").read_text()
        text = None
        for spacing in PRECHARGE_SPACINGS:
            retries += 1
            print(f"{PRECHARGE_BENCH}: {failure}; again with breakpoints {spacing * 1e12:g} ps apart through the ramp",
                  file=sys.stderr)
            try:
                text = block.run_text(ramp_breakpoints(original, spacing), folder, PRECHARGE_BENCH)
                break
            except BenchError as again:
                if not ngspice.numerical_stop(again, folder, PRECHARGE_BENCH):
                    raise
                failure = again
        if text is None:
            raise BenchError(f"{PRECHARGE_BENCH} stopped in all of {len(PRECHARGE_SPACINGS) + 1} runs: {failure}")
    values = ngspice.printed(text, ["path_r_max_ohm", "failures"])
    if values["failures"] != 0:
        raise BenchError(f"{PRECHARGE_BENCH} reported {values['failures']:.0f} failed points")
    return values["path_r_max_ohm"], retries


def pole_deck(corner, includes, band, vctrl, expected, from_rest, ceiling):
    step = oscillator.maximum_step(expected, ceiling)
    at = pole_start(from_rest, expected)
    stop = at + max(POLE_AFTER, POLE_CYCLES / expected)
    text = oscillator.oscillator_deck(corner, includes, band, vctrl - POLE_STEP / 2, step, stop, from_rest)
    held = f"Vctrl vctrl 0 {vctrl - POLE_STEP / 2:.6f}\n"
    stepped = (f"Vctrl vctrl 0 PWL(0 {vctrl - POLE_STEP / 2:.6f} {at:.6e} {vctrl - POLE_STEP / 2:.6f} "
               f"{at + POLE_EDGE:.6e} {vctrl + POLE_STEP / 2:.6f})\n")
    if text.count(held) != 1:
        raise BenchError("the oscillator deck has no single vctrl source to step")
    return text.replace(held, stepped)


def pole_before(expected):
    """The record before the step: 2 ns, or four cycles of a slow ring."""
    return max(POLE_BEFORE, POLE_CYCLES_BEFORE / expected)


def pole_start(from_rest, expected):
    """Time of the step: after the oscillator bench's settling time from rest, or its longer one from uic."""
    return pole_before(expected) + (oscillator.SETTLE_TIME if from_rest else oscillator.START_UP_TIME)


def regulator_pole(corner, includes, band, vctrl, expected, ceiling):
    """Closed-loop pole of the regulator with the ring as its load, from a small step of vctrl.

    As in the oscillator bench, a run whose operating point fails is run again from uic with the longer
    settling time, and one that stops on a NaN of the device model again at a shorter step; the step starts
    from the ceiling that the tuning curves ended with.
    """
    from_rest = True
    name = f"pole_b{band}"
    for _ in range(oscillator.ATTEMPTS):
        try:
            text = ngspice.run(pole_deck(corner, includes, band, vctrl, expected, from_rest, ceiling), corner.folder,
                               name)
            break
        except BenchError:
            kind = oscillator.failure(corner.folder / f"{name}.log")
            if kind == "start" and from_rest:
                from_rest = False
            elif kind is not None:
                ceiling *= oscillator.NAN_RETRY_STEP
            else:
                raise
    else:
        raise BenchError(f"the regulator step at band {band} stopped in {oscillator.ATTEMPTS} runs")
    wave = waves.read_wrdata(corner.folder / "oscillator.txt")
    time = wave["time"]
    at = pole_start(from_rest, expected)
    rising = edges.crossings(time, wave["v(clk_out)"], corner.vdd / 2)
    rising = rising[rising >= at - pole_before(expected)]
    tau, _, change = fit.one_pole(time, wave["v(vreg)"], rising, at + POLE_EDGE / 2, POLE_STEP)
    return fit.pole_frequency(tau), change, from_rest, ngspice.effort(text)[1]


def fixed_blocks(corner, includes, window):
    """The tap voltages, the pump table, the PFD's reset pulse and the precharge path, none of which depends
    on the tuning curves."""
    tap_values, _ = tap_voltages(corner, includes)
    # the pump and the PFD start from the bias cell and pump settled at code 30, vc_mid
    nodes, settle_retries = match.settled_nodes(corner, includes, window)
    pump = pump_currents(corner, includes, window, nodes)
    pulse, up_on, down_on, _ = reset_pulse(corner, includes, nodes)
    return {"taps": tap_values, "settle_retries": settle_retries, "pump": pump, "pfd": (pulse, up_on, down_on),
            "precharge": precharge(corner)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="folder for model.json and model_params.svh (default: the run folder)")
    args = parser.parse_args()
    corner = corners.from_environment()
    out = Path(args.out) if args.out else corner.folder
    out.mkdir(parents=True, exist_ok=True)
    includes = deck.cell_includes(corner)
    window = deck.window(corner)

    # The taps, the pump, the PFD and the precharge path share no record with the tuning runs, so they run
    # beside them, one process each side.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        beside = pool.submit(fixed_blocks, corner, includes, window)
        bands, tuning_seconds, ceiling, fallbacks = tuning(corner, includes, window)
        blocks = beside.result()
    tap_values, settle_retries = blocks["taps"], blocks["settle_retries"]
    resistance, precharge_retries = blocks["precharge"]
    up, down, sum_errors, retries, dead = blocks["pump"]
    pulse, up_on, down_on = blocks["pfd"]

    filter_values = fit.filter_values(lpf_netlist(corner), corner.kr, corner.kc)
    middle = int(np.argmin(np.abs(np.asarray(bands[POLE_BAND]["vctrl"]) - window[1])))
    pole, change, pole_from_rest, _ = regulator_pole(corner, includes, POLE_BAND, window[1],
                                                     bands[POLE_BAND]["freq_hz"][middle], ceiling)
    least, least_change, least_from_rest, _ = regulator_pole(corner, includes, LEAST_BAND, window[0],
                                                            bands[LEAST_BAND]["freq_hz"][0], ceiling)

    model = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "kr": corner.kr, "kc": corner.kc,
        "fref": REFERENCE,
        "window": dict(zip(("vc_lo", "vc_mid", "vc_hi"), window)),
        "taps": tap_values,
        "bands": bands,
        "pump": {"up_a": [float(value) for value in up], "dn_a": [float(value) for value in down]},
        "pfd": {"reset_pulse_s": pulse},
        "filter": filter_values,
        "ldo": {"pole_hz": pole, "pole_least_hz": least},
        "precharge": {"r_ohm": resistance},
    }
    fit.check_model(model)
    (out / "model.json").write_text(json.dumps(model, indent=1) + "\n")
    (out / "model_params.svh").write_text(fit.svh(model, GENERATOR))


    for band, curve in enumerate(bands):
        print(f"band{band}_lo_ghz = {curve['freq_hz'][0] / 1e9:.4f}")
        print(f"band{band}_mid_ghz = {curve['freq_hz'][POINTS // 2] / 1e9:.4f}")
        print(f"band{band}_hi_ghz = {curve['freq_hz'][-1] / 1e9:.4f}")
    for name, value in tap_values.items():
        print(f"{name}_v = {value:.5f}")
    for code in (1, 30, 63):
        print(f"up_c{code}_ua = {up[code - 1] * 1e6:.4f}")
        print(f"dn_c{code}_ua = {down[code - 1] * 1e6:.4f}")
    for code, (up_error, down_error) in sum_errors.items():
        print(f"up_sum_err_pct_c{code} = {up_error * 100:.3f}")
        print(f"dn_sum_err_pct_c{code} = {down_error * 100:.3f}")
    print(f"pump_retries = {retries}")
    print(f"pump_dead_bits = {len(dead)}")
    print(f"settle_retries = {settle_retries}")
    print(f"reset_pulse_ps = {pulse * 1e12:.2f}")
    print(f"up_on_ps = {up_on * 1e12:.2f}")
    print(f"dn_on_ps = {down_on * 1e12:.2f}")
    print(f"r1_ohm = {filter_values['r1']:.2f}")
    print(f"c1_pf = {filter_values['c1'] * 1e12:.4f}")
    print(f"c2_pf = {filter_values['c2'] * 1e12:.4f}")
    print(f"ldo_pole_mhz = {pole / 1e6:.1f}")
    print(f"ldo_step_mv = {change * 1e3:.3f}")
    print(f"ldo_from_rest = {int(pole_from_rest)}")
    print(f"ldo_pole_least_mhz = {least / 1e6:.1f}")
    print(f"ldo_least_step_mv = {least_change * 1e3:.3f}")
    print(f"ldo_least_from_rest = {int(least_from_rest)}")
    print(f"precharge_r_ohm = {resistance:.1f}")
    print(f"precharge_retries = {precharge_retries}")
    print(f"tuning_fallbacks = {fallbacks}")
    print(f"tuning_cpu_s = {tuning_seconds:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"fit: {failure}")

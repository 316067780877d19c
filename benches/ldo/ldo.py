#!/usr/bin/env python3
"""Regulator noise and loop margins with the ring as its measured load, and large-signal cases at the least load."""

import dataclasses
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, corner as corners, deck, ngspice  # noqa: E402
from pllmeas import MeasurementError, edges, loopgain, power, waves  # noqa: E402

LOADS = {"low": 7, "high": 0}

# time steps, as in the kit notes: 50 steps a ring cycle, never over 2.5 ps
STEPS = 50
CEILING = 2.5e-12
NAN_RETRY_STEP = 0.6
ATTEMPTS = 3
GUESS = {7: 1.5e9, 0: 12e9}
SLOWEST = {7: 0.65e9, 0: 6e9}
FASTER = 1.05
SHUNT = 1e10

# load runs
SETTLE = 3e-9
RECORD = 4e-9
RECORD_CYCLES = 4
NUDGE = 5e-3
NUDGE_RAMP = 100e-12
NUDGE_SETTLE = 2e-9
# a regulator that has lost its loop moves vreg by less than the nudge; its load is still read down to this
SMALLEST_MOVE = 0.5e-3
FEWEST_CYCLES = 3
DRIFT = 2e-3

# loop gain by tones in series with the Nin1 gate
TONE_AMPLITUDE = 3e-3
TONE_EIGHTHS = (1, 2, 3)
TONE_WINDOW = 3e-9
AGREE_DB = 2.0
AGREE_DEG = 10.0
# the ring's capacitance is read below half its frequency only, so the margin is also printed at these
# multiples of it
CAPACITANCE_SPREAD = {"c_half": 0.5, "c_double": 2.0}
SWEEP = (1e6, 1e12, 50)
NOISE_FREQUENCY = 1e6

# large-signal cases
SWITCH_LEAD = 2e-9
# step allowance for a ring that runs faster than the load run's (band 6, or vctrl above vc_hi)
SWITCH_FASTER = 1.3
SEGMENT_CYCLES = 8
FINAL_CYCLES = 3
# settling band of the cycle-averaged rail; settled cycles repeat to about 1 uV
TOLERANCE = 50e-6
EDGE = 25e-12
ENABLE_AT = 0.5e-9
KICK_DELAY = 1.5e-9
KICK_CURRENT = 1e-3
KICK_LENGTH = 100e-12
HIGH_VCTRL = 0.60
HIGH_BAND = 0
REACH = 0.95

OPEN_CELL = "ldo_open"


@dataclasses.dataclass
class Effort:
    points: int = 0
    runs: int = 0

    def add(self, text):
        self.points += ngspice.spent(text)[0]
        self.runs += 1


@dataclasses.dataclass(frozen=True)
class Load:
    band: int
    vctrl: float
    frequency: float
    vreg: float
    current: float
    conductance: float
    ripple: float
    floor: float
    step: float
    tracking: float


def open_loop_cell(text):
    """A copy of the ldo subcircuit with the Nin1 gate brought out as port fb; the cell is not changed."""
    blocks = [match for match in deck.BLOCK.finditer(text) if match.group(1).lower() == "ldo"]
    if len(blocks) != 1:
        raise BenchError(f"found {len(blocks)} ldo subcircuits, expected one")
    lines = deck.cards(blocks[0].group(0))
    header = lines[0].split()
    if header[:2] != [".subckt", "ldo"] or "fb" in header:
        raise BenchError(f"unexpected ldo header: {lines[0]}")
    gates = [index for index, line in enumerate(lines) if line.split()[:1] == ["Nin1"]]
    if len(gates) != 1:
        raise BenchError(f"found {len(gates)} Nin1 devices in the ldo cell, expected one")
    fields = lines[gates[0]].split()
    if fields[2] != "vreg":
        raise BenchError(f"Nin1's gate is on {fields[2]}, not vreg")
    fields[2] = "fb"
    lines[gates[0]] = " ".join(fields)
    lines[0] = " ".join([".subckt", OPEN_CELL] + header[2:] + ["fb"])
    return "\n".join(lines) + "\n"


def cell_text(corner):
    """The ldo netlist the corner's include list names."""
    for line in corner.netlist.read_text().splitlines():
        found = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if found and Path(found[1]).stem == "ldo":
            return Path(found[1]).read_text()
    raise BenchError(f"{corner.netlist} includes no ldo netlist")


def maximum_step(frequency):
    return min(1 / (STEPS * frequency), CEILING)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def band_bits(corner, band, switch=None):
    """Band drivers; switch = (new band, first time, back time) changes band and returns to it."""
    lines = []
    for bit in range(3):
        level = ((band >> bit) & 1) * corner.vdd
        if switch is None:
            source = f"{level:g}"
        else:
            other = ((switch[0] >> bit) & 1) * corner.vdd
            source = pwl([(0, level), (switch[1], level), (switch[1] + EDGE, other),
                          (switch[2], other), (switch[2] + EDGE, level)])
        lines.append(deck.driver(f"band{bit}", source))
    return "\n".join(lines)


def circuit(corner, band, vctrl_source, en_source, regulator, switch=None, extra=""):
    """The regulator with its floor from the bias cell, loaded by the ring, band bank and obuf through Vload."""
    return f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl_source}
{en_source}
{band_bits(corner, band, switch)}
Vbias_en bias_en 0 {{vdd}}
Xbias bias_en 0 0 iunit ifloor_bias vtap vdd 0 bias
Rpump iunit 0 10k
Vfloor ifloor_bias ifloor 0
{regulator}
Vload vreg rail 0
Xring rail n1 n2 n3 0 ring
Xbandcap n1 n2 n3 band0 band1 band2 0 bandcap
Xobuf n3 rail clk_out clk_div vdd 0 obuf
Cout clk_out 0 10f
Cdiv clk_div 0 1f
{extra}"""


def enable_source(corner, at=None):
    if at is None:
        return "Ven en 0 {vdd}"
    return f"Ven en_drive 0 {pwl([(0, 0), (at, 0), (at + EDGE, corner.vdd)])}\nRen en_drive en 300"


def kick(at):
    """A charge kick on n1, because a ring started on a rising rail can sit at its metastable point."""
    ramp = 10e-12
    return "Ikick 0 n1 " + pwl([(0, 0), (at, 0), (at + ramp, KICK_CURRENT),
                                (at + ramp + KICK_LENGTH, KICK_CURRENT), (at + 2 * ramp + KICK_LENGTH, 0)])


def tone_chain(frequencies):
    """Tones in series from vreg to the Nin1 gate (fb), one source each."""
    nodes = ["vreg"] + [f"tone{index}" for index in range(1, len(frequencies))] + ["fb"]
    return "\n".join(f"Vtone{index} {nodes[index + 1]} {nodes[index]} SIN(0 {TONE_AMPLITUDE:g} {frequency:.6e})"
                     for index, frequency in enumerate(frequencies))


def transient_deck(corner, includes, title, body, step, stop, vectors, record):
    # from rest with the oscillator bench's shunt, so the bias cell starts settled
    control = ngspice.transient(step, stop, record, vectors).replace(" uic\n", "\n")
    return deck.preamble(corner, includes, "ldo", title) + body + f".options rshunt={SHUNT:g}\n" + control


def run_transient(corner, includes, name, title, make_body, frequency, stop, vectors, effort):
    """Run a transient at 50 steps a ring cycle, again at a shorter step after a NaN stop, at most ATTEMPTS times."""
    step = maximum_step(frequency)
    reasons = []
    for _ in range(ATTEMPTS):
        try:
            text = ngspice.run(transient_deck(corner, includes, title, make_body(), step, stop, vectors, f"{name}.txt"),
                               corner.folder, name)
        except BenchError as failure:
            log = corner.folder / f"{name}.log"
            if log.is_file():
                effort.add(log.read_text(errors="replace"))
            if not ngspice.numerical_stop(failure, corner.folder, name):
                raise
            reasons.append(f"{failure}")
            step *= NAN_RETRY_STEP
            continue
        effort.add(text)
        return waves.read_wrdata(corner.folder / f"{name}.txt"), step
    raise BenchError(f"{name}: no run in {ATTEMPTS} attempts ({'; '.join(reasons)})")


def whole_cycles(marks, start, stop):
    inside = marks[(marks >= start) & (marks <= stop)]
    if len(inside) < FEWEST_CYCLES + 1:
        raise MeasurementError(f"{max(len(inside) - 1, 0)} ring cycles from {start * 1e9:.2f} to "
                               f"{stop * 1e9:.2f} ns, need {FEWEST_CYCLES}")
    return inside


def window_figures(wave, marks, start, stop):
    """Frequency, mean vreg, mean load current and ifloor over whole ring cycles in [start, stop]."""
    inside = whole_cycles(marks, start, stop)
    first, last = inside[0], inside[-1]
    time = wave["time"]
    middle = inside[len(inside) // 2]
    early = (len(inside) // 2) / (middle - first)
    late = (len(inside) - 1 - len(inside) // 2) / (last - middle)
    return {
        "frequency": (len(inside) - 1) / (last - first),
        "drift": late / early - 1,
        "vreg": power.time_average(time, wave["v(vreg)"], first, last),
        "current": power.time_average(time, wave["i(vload)"], first, last),
        "floor": power.time_average(time, wave["i(vfloor)"], first, last),
        "ripple": float(np.ptp(wave["v(vreg)"][(time >= first) & (time <= last)])),
    }


def measure_load(corner, includes, band, vctrl, effort, expected=None, slowest=None):
    """The ring's mean current, rail and frequency, and dI/dvreg from vctrl moved by NUDGE.

    expected and slowest (Hz) default to the bench's own figures for its two load bands.
    """
    slowest = SLOWEST[band] if slowest is None else slowest
    record = max(RECORD, RECORD_CYCLES / slowest)
    nudge_at = SETTLE + record
    stop = nudge_at + NUDGE_RAMP + NUDGE_SETTLE + record
    vectors = ["v(clk_out)", "v(vreg)", "i(vload)", "i(vfloor)"]
    frequency = GUESS[band] if expected is None else expected
    for _ in range(ATTEMPTS):
        def body():
            source = pwl([(0, vctrl), (nudge_at, vctrl), (nudge_at + NUDGE_RAMP, vctrl + NUDGE)])
            regulator = "Xldo vctrl vreg en ifloor vdd 0 ldo"
            return circuit(corner, band, source, enable_source(corner), regulator,
                           extra=f".ic v(n1)=0 v(n2)={vctrl:.6f}\n")
        wave, step = run_transient(corner, includes, f"load_b{band}", f"load, band {band}, vctrl {vctrl * 1e3:.1f} mV",
                                   body, frequency, stop, vectors, effort)
        marks = edges.crossings(wave["time"], wave["v(clk_out)"], corner.vdd / 2)
        before = window_figures(wave, marks, SETTLE, nudge_at)
        if before["frequency"] > FASTER * frequency and step > maximum_step(before["frequency"]):
            frequency = before["frequency"]
            continue
        break
    else:
        raise BenchError(f"band {band}: the ring kept running faster than its step allowed for")
    after = window_figures(wave, marks, nudge_at + NUDGE_RAMP + NUDGE_SETTLE, stop)
    if abs(before["drift"]) > DRIFT:
        raise MeasurementError(f"band {band}: the ring drifts by {before['drift'] * 100:.3f}% after "
                               f"{SETTLE * 1e9:.1f} ns")
    moved = after["vreg"] - before["vreg"]
    if moved < SMALLEST_MOVE:
        raise MeasurementError(f"band {band}: vreg moved by {moved * 1e3:.2f} mV for a {NUDGE * 1e3:.0f} mV step of vctrl, "
                               "too little to read dI/dvreg")
    conductance = (after["current"] - before["current"]) / moved
    if conductance <= 0:
        raise MeasurementError(f"band {band}: dI/dvreg is {conductance * 1e3:.2f} mS, not positive")
    return Load(band, vctrl, before["frequency"], before["vreg"], before["current"], conductance,
                before["ripple"], before["floor"], step, moved / NUDGE)


def measure_tones(corner, includes, load, effort):
    """Loop gain and the ring's admittance at tones on whole periods of a window of whole ring cycles.

    The tones stay below half the ring frequency, where no product of a tone with a ring harmonic lands on
    a tone, and the cycle count is a multiple of 8 so that the tones fall on whole periods of the window.
    """
    share = max(1, math.ceil(TONE_WINDOW * load.frequency / 8))
    cycles = 8 * share
    frequencies = [eighth * share * load.frequency / cycles for eighth in TONE_EIGHTHS]
    stop = SETTLE + (cycles + 2) * 1.03 / load.frequency
    vectors = ["v(clk_out)", "v(vreg)", "v(fb)", "i(vload)"]

    def body():
        regulator = f"Xldo vctrl vreg en ifloor vdd 0 fb {OPEN_CELL}\n{tone_chain(frequencies)}"
        return circuit(corner, load.band, f"{load.vctrl:.6f}", enable_source(corner), regulator,
                       extra=f".ic v(n1)=0 v(n2)={load.vctrl:.6f}\n")

    wave, _ = run_transient(corner, includes, f"tones_b{load.band}", f"loop-gain tones, band {load.band}", body,
                            load.frequency, stop, vectors, effort)
    time = wave["time"]
    marks = edges.crossings(time, wave["v(clk_out)"], corner.vdd / 2)
    start, end = loopgain.cycles_window(marks, SETTLE, cycles)
    period = (end - start) / cycles
    gains = [-ratio for ratio in loopgain.tone_ratios(time, wave["v(vreg)"], wave["v(fb)"], frequencies, start, end,
                                                       period)]
    admittances = loopgain.tone_ratios(time, wave["i(vload)"], wave["v(vreg)"], frequencies, start, end, period)
    # least squares of Im(Y) = 2 pi f C, which leans on the upper tones, nearest the crossover
    omega = 2 * math.pi * np.array(frequencies)
    capacitance = float(np.sum(omega * np.imag(admittances)) / np.sum(omega ** 2))
    if capacitance <= 0:
        raise MeasurementError(f"band {load.band}: the ring's mean capacitance reads {capacitance * 1e12:.3f} pF")
    return frequencies, gains, admittances, capacitance, 1 / period


def averaged_load(load, capacitance):
    """The ring as its measured mean: a DC current, a conductance for dI/dvreg and its mean capacitance."""
    offset = load.current - load.conductance * load.vreg
    return ("* averaged ring load: mean current, dI/dvreg as a noiseless VCCS, mean capacitance\n"
            f"Iring_mean vreg 0 DC {offset:.6e}\n"
            f"Gring_slope vreg 0 vreg 0 {load.conductance:.6e}\n"
            f"Cring_mean vreg 0 {capacitance:.6e}\n")


def small_signal_deck(corner, includes, load, capacitance, loop, record):
    """AC and noise on the averaged load. KLU breaks .noise, so the deck asks for the sparse solver."""
    start, stop, per_decade = SWEEP
    if loop:
        regulator = f"Xldo vctrl vreg en ifloor vdd 0 fb {OPEN_CELL}\nVinj fb vreg DC 0 AC 1"
        analysis = (f"ac dec {per_decade} {start:g} {stop:g}\n"
                    "let gain_re = real(-v(vreg)/v(fb))\nlet gain_im = imag(-v(vreg)/v(fb))\n"
                    f"wrdata {record} gain_re gain_im\n")
        vctrl = f"DC {load.vctrl:.6f}"
    else:
        regulator = "Xldo vctrl vreg en ifloor vdd 0 ldo"
        analysis = (f"noise v(vreg) Vctrl lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}\n"
                    "let density = mean(onoise_spectrum)\necho \"density = $&density\"\n"
                    f"ac dec {per_decade} {start:g} {stop:g}\n"
                    "let gain_re = real(v(vreg))\nlet gain_im = imag(v(vreg))\n"
                    f"wrdata {record} gain_re gain_im\n")
        vctrl = f"DC {load.vctrl:.6f} AC 1"
    body = f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl}
Ven en 0 {{vdd}}
Vbias_en bias_en 0 {{vdd}}
Xbias bias_en 0 0 iunit ifloor_bias vtap vdd 0 bias
Rpump iunit 0 10k
Vfloor ifloor_bias ifloor 0
{regulator}
{averaged_load(load, capacitance)}.options sparse rshunt={SHUNT:g}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
{analysis}{ngspice.control_tail()}.endc
.end
"""
    kind = "loop gain" if loop else "noise and closed loop"
    return deck.preamble(corner, includes, "ldo", f"{kind} on the averaged load, band {load.band}") + body


def read_sweep(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != ["frequency", "gain_re", "gain_im"]:
        raise MeasurementError(f"{path}: header is not frequency gain_re gain_im")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric value") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 3:
        raise MeasurementError(f"{path}: {len(table)} rows of the wrong shape")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def interpolate(frequency, response, at):
    """Gain in dB and unwrapped phase in degrees at `at`, linear in log frequency."""
    axis = np.log10(frequency)
    level = np.interp(np.log10(at), axis, 20 * np.log10(np.abs(response)))
    phase = np.interp(np.log10(at), axis, np.degrees(np.unwrap(np.angle(response))))
    return level, phase


def loop_gain(corner, includes, load, capacitance, effort, name):
    effort.runs += 1
    ngspice.run(small_signal_deck(corner, includes, load, capacitance, True, f"{name}.txt"), corner.folder, name)
    return read_sweep(corner.folder / f"{name}.txt")


def small_signal(corner, includes, load, capacitance, effort):
    loop = loop_gain(corner, includes, load, capacitance, effort, f"loop_b{load.band}")

    name = f"noise_b{load.band}"
    effort.runs += 1
    text = ngspice.run(small_signal_deck(corner, includes, load, capacitance, False, f"{name}.txt"), corner.folder, name)
    density = ngspice.printed(text, ["density"])["density"]
    if not density > 0:
        raise MeasurementError(f"band {load.band}: noise density reads {density}")
    closed = read_sweep(corner.folder / f"{name}.txt")
    return loop, density, closed


def agreement(loop, frequencies, gains):
    """Worst difference, in dB and degrees, of the averaged-load loop gain from the transient readings."""
    worst_db, worst_deg = 0.0, 0.0
    for frequency, gain in zip(frequencies, gains):
        level, phase = interpolate(*loop, frequency)
        measured_phase = math.degrees(math.atan2(gain.imag, gain.real))
        difference = (measured_phase - phase + 180) % 360 - 180
        worst_db = max(worst_db, abs(20 * math.log10(abs(gain)) - level))
        worst_deg = max(worst_deg, abs(difference))
    return worst_db, worst_deg


def cycle_rail(corner, wave):
    marks = edges.crossings(wave["time"], wave["v(clk_out)"], corner.vdd / 2)
    return loopgain.cycle_average(wave["time"], wave["v(vreg)"], marks)


def band_switch(corner, includes, load, effort):
    """Band 7 to 6 and back at the least load, with the rail averaged over ring cycles."""
    first = SETTLE + SWITCH_LEAD
    second = first + SEGMENT_CYCLES / load.frequency
    stop = second + SEGMENT_CYCLES / load.frequency
    other = load.band - 1

    def body():
        return circuit(corner, load.band, f"{load.vctrl:.6f}", enable_source(corner), "Xldo vctrl vreg en ifloor vdd 0 ldo",
                       switch=(other, first, second), extra=f".ic v(n1)=0 v(n2)={load.vctrl:.6f}\n")

    wave, _ = run_transient(corner, includes, "switch", f"band {load.band} to {other} and back", body,
                            load.frequency * SWITCH_FASTER, stop, ["v(clk_out)", "v(vreg)"], effort)
    times, rail = cycle_rail(corner, wave)
    away = times <= second
    there = loopgain.settling(times[away], rail[away], first, times[away][-FINAL_CYCLES], TOLERANCE)
    back = loopgain.settling(times, rail, second, times[-FINAL_CYCLES], TOLERANCE)
    return there, back


def enable(corner, includes, band, vctrl, frequency, effort, name):
    """en rising with the ring as load, kicked once the rail is up; 95% time of the bare rail and cycle-averaged settling."""
    stop = ENABLE_AT + KICK_DELAY + KICK_LENGTH + SEGMENT_CYCLES / frequency

    def body():
        return circuit(corner, band, f"{vctrl:.6f}", enable_source(corner, ENABLE_AT), "Xldo vctrl vreg en ifloor vdd 0 ldo",
                       extra=kick(ENABLE_AT + KICK_DELAY) + "\n")

    wave, _ = run_transient(corner, includes, name, f"enable, band {band}, vctrl {vctrl * 1e3:.1f} mV", body,
                            frequency * SWITCH_FASTER, stop, ["v(clk_out)", "v(vreg)", "i(vfloor)"], effort)
    time = wave["time"]
    rising = edges.crossings(time, wave["v(vreg)"], REACH * vctrl)
    rising = rising[rising > ENABLE_AT]
    times, rail = cycle_rail(corner, wave)
    if len(times) < FEWEST_CYCLES + 2:
        raise MeasurementError(f"{name}: the ring ran {len(times)} cycles after en")
    floor = power.time_average(time, wave["i(vfloor)"], ENABLE_AT, time[-1])
    reach = float(rising[0] - ENABLE_AT) if len(rising) else None
    return times, rail, reach, floor


def print_load(label, load, figures):
    figures[f"{label}_band"] = f"{load.band}"
    figures[f"{label}_vctrl_mv"] = f"{load.vctrl * 1e3:.1f}"
    figures[f"{label}_ring_ghz"] = f"{load.frequency / 1e9:.4f}"
    figures[f"{label}_half_ring_ghz"] = f"{load.frequency / 2e9:.4f}"
    figures[f"{label}_ring_ma"] = f"{load.current * 1e3:.4f}"
    figures[f"{label}_vreg_mv"] = f"{load.vreg * 1e3:.2f}"
    figures[f"{label}_vreg_err_mv"] = f"{(load.vreg - load.vctrl) * 1e3:.3f}"
    figures[f"{label}_didv_ms"] = f"{load.conductance * 1e3:.2f}"
    figures[f"{label}_tracking"] = f"{load.tracking:.3f}"
    figures[f"{label}_ripple_mv"] = f"{load.ripple * 1e3:.1f}"
    figures[f"{label}_ifloor_ua"] = f"{load.floor * 1e6:.3f}"


def print_settling(label, result, figures):
    figures[f"{label}_peak_mv"] = f"{result['peak'] * 1e3:.3f}"
    figures[f"{label}_overshoot_mv"] = f"{result['overshoot'] * 1e3:.3f}"
    figures[f"{label}_settle_ns"] = f"{result['settle'] * 1e9:.3f}"
    figures[f"{label}_excursions"] = f"{result['excursions']}"


def main():
    corner = corners.from_environment()
    includes = deck.cell_includes(corner) + "\n" + open_loop_cell(cell_text(corner))
    low, _, high = deck.window(corner)
    effort = Effort()
    figures = {}
    failures = []

    # loads
    loads = {}
    for (side, band), vctrl in zip(LOADS.items(), (low, high)):
        loads[side] = measure_load(corner, includes, band, vctrl, effort)
    if not loads["low"].current < loads["high"].current:
        raise MeasurementError(f"band 7 at vc_lo draws {loads['low'].current * 1e3:.3f} mA, not less than band 0 at "
                               f"vc_hi ({loads['high'].current * 1e3:.3f} mA)")

    # small signal
    densities = []
    for side, load in loads.items():
        frequencies, gains, admittances, capacitance, ring = measure_tones(corner, includes, load, effort)
        loop, density, closed = small_signal(corner, includes, load, capacitance, effort)
        phase_margin, crossover, crossings, regenerative = loopgain.margin(*loop)
        worst_db, worst_deg = agreement(loop, frequencies, gains)
        bandwidth, peaking = loopgain.bandwidth(*closed)
        densities.append(density)
        print_load(side, load, figures)
        figures[f"{side}_ring_c_pf"] = f"{capacitance * 1e12:.3f}"
        for index, (frequency, gain, admittance) in enumerate(zip(frequencies, gains, admittances), 1):
            figures[f"{side}_tone{index}_ghz"] = f"{frequency / 1e9:.4f}"
            figures[f"{side}_tone{index}_db"] = f"{20 * math.log10(abs(gain)):.2f}"
            figures[f"{side}_tone{index}_deg"] = f"{math.degrees(math.atan2(gain.imag, gain.real)):.1f}"
            level, phase = interpolate(*loop, frequency)
            figures[f"{side}_tone{index}_ac_db"] = f"{level:.2f}"
            figures[f"{side}_tone{index}_ac_deg"] = f"{phase:.1f}"
            figures[f"{side}_tone{index}_g_ms"] = f"{admittance.real * 1e3:.2f}"
        figures[f"{side}_tone_ring_ghz"] = f"{ring / 1e9:.4f}"
        figures[f"{side}_agree_db"] = f"{worst_db:.2f}"
        figures[f"{side}_agree_deg"] = f"{worst_deg:.1f}"
        figures[f"{side}_dc_gain_db"] = f"{20 * math.log10(abs(loop[1][0])):.2f}"
        figures[f"{side}_crossover_ghz"] = f"{(crossover or 0.0) / 1e9:.3f}"
        figures[f"{side}_crossings"] = f"{crossings}"
        figures[f"{side}_regenerative"] = f"{int(regenerative)}"
        figures[f"{side}_closed_bw_ghz"] = f"{bandwidth / 1e9:.3f}"
        figures[f"{side}_closed_peak_db"] = f"{peaking:.2f}"
        figures[f"{side}_noise_nv"] = f"{density * 1e9:.3f}"
        # No margin is claimed for a loop gain that is regenerative or below 0 dB at DC, because the regulator
        # is then not regulating as a negative-feedback loop, so the row gets zero and fails.
        figures[f"pm_{side}_deg"] = f"{0.0 if phase_margin is None else phase_margin:.2f}"
        if phase_margin is None:
            print(f"ldo bench: the {side} load's loop gain is regenerative or below 0 dB at DC; margin printed as 0",
                  file=sys.stderr)
        for label, scale in CAPACITANCE_SPREAD.items():
            spread = loop_gain(corner, includes, load, capacitance * scale, effort, f"loop_b{load.band}_{label}")
            spread_margin = loopgain.margin(*spread)[0]
            figures[f"{side}_pm_{label}_deg"] = f"{0.0 if spread_margin is None else spread_margin:.2f}"
        if abs(worst_db) > AGREE_DB or worst_deg > AGREE_DEG:
            failures.append(f"{side} load: the averaged-load loop gain differs from the transient tones by "
                            f"{worst_db:.2f} dB and {worst_deg:.1f} deg (allowed {AGREE_DB} dB, {AGREE_DEG} deg)")
    figures["noise_nv"] = f"{max(densities) * 1e9:.3f}"

    # large signal at the least load
    least = loads["low"]
    there, back = band_switch(corner, includes, least, effort)
    print_settling(f"switch_{least.band}to{least.band - 1}", there, figures)
    print_settling(f"switch_{least.band - 1}to{least.band}", back, figures)

    times, rail, reach, _ = enable(corner, includes, least.band, least.vctrl, least.frequency, effort, "enable")
    if reach is None:
        raise MeasurementError(f"after en, vreg never reached {REACH * 100:.0f}% of vctrl")
    figures["enable_reach_ns"] = f"{reach * 1e9:.3f}"
    print_settling("enable", loopgain.settling(times, rail, ENABLE_AT, times[-FINAL_CYCLES], TOLERANCE), figures)

    high_load = loads["high"]
    times, rail, reach, floor = enable(corner, includes, HIGH_BAND, HIGH_VCTRL, high_load.frequency, effort,
                                       "precharge")
    final = float(np.mean(rail[-FINAL_CYCLES:]))
    settled = bool(np.all(np.abs(rail[-FINAL_CYCLES:] - final) <= TOLERANCE))
    figures["precharge_band"] = f"{HIGH_BAND}"
    figures["precharge_vctrl_mv"] = f"{HIGH_VCTRL * 1e3:.1f}"
    figures["precharge_reached"] = f"{int(reach is not None and settled)}"
    figures["precharge_reach_ns"] = f"{reach * 1e9:.3f}" if reach is not None else "-1"
    figures["precharge_vreg_err_mv"] = f"{(final - HIGH_VCTRL) * 1e3:.3f}"
    figures["precharge_ifloor_ua"] = f"{floor * 1e6:.3f}"

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["points"] = f"{effort.points}"
    figures["runs"] = f"{effort.runs}"
    figures["cpu_s"] = f"{usage.ru_utime + usage.ru_stime:.1f}"
    for name, value in figures.items():
        print(f"{name} = {value}")
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"ldo bench: {failure}")

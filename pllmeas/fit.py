"""Fits of the block measurements to the parameters of the real-number model."""

import json
import math
import re

import numpy as np

from pllmeas import MeasurementError, checks

CODES = range(1, 64)
FEWEST_POINTS = 5
# a single trim bit this close to zero current, either side, is a bit that never turns on (the pump's
# leakage budget)
DEAD_BIT = 10e-9
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
SCALED = re.compile(r"^\{\s*(\S+?)\s*\*\s*(kr|kc)\s*\}$", re.I)
# a one-pole fit whose residual is above this share of the step is not a one-pole response
POLE_RESIDUAL = 0.05
FASTEST_POLE = 1e-13
SLOWEST_POLE = 1e-6


def spice_number(text):
    """A SPICE number with its scale suffix (53p, 1.25k, 2meg)."""
    found = NUMBER.match(str(text).strip())
    if not found:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)


def element_value(text, kr, kc):
    """Value of an R or C card, plain or written as {value*kr} or {value*kc}."""
    scaled = SCALED.match(text.strip())
    if scaled:
        return spice_number(scaled[1]) * {"kr": kr, "kc": kc}[scaled[2].lower()]
    return spice_number(text)


def filter_values(netlist, kr, kc):
    """R1, C1 and C2 of the lpf cell: the resistor from vctrl, the capacitor from its far end to vss and
    the capacitor from vctrl to vss. Wire loads (Cwire) are left out."""
    found = re.search(r"(?ims)^\.subckt\s+lpf\s+(.*?)$(.*?)^\.ends", netlist)
    if not found:
        raise MeasurementError("no .subckt lpf in the netlist")
    resistors, capacitors = [], []
    for card in found[2].splitlines():
        words = card.split()
        if len(words) < 4 or words[0][0] not in "RrCc" or words[0].lower().startswith("cwire"):
            continue
        value = element_value(words[3], kr, kc)
        (resistors if words[0][0] in "Rr" else capacitors).append((words[1], words[2], value))

    series = [item for item in resistors if "vctrl" in item[:2]]
    if len(series) != 1:
        raise MeasurementError(f"the lpf cell has {len(series)} resistors on vctrl, expected one")
    node = series[0][1] if series[0][0] == "vctrl" else series[0][0]
    grounded = {"vss", "0"}
    main = [item for item in capacitors if {item[0], item[1]} - grounded == {node} and grounded & set(item[:2])]
    shunt = [item for item in capacitors if {item[0], item[1]} - grounded == {"vctrl"} and grounded & set(item[:2])]
    if len(main) != 1 or len(shunt) != 1:
        raise MeasurementError(f"the lpf cell has {len(main)} capacitors from {node} and {len(shunt)} from vctrl "
                               "to vss, expected one each")
    values = {"r1": series[0][2], "c1": main[0][2], "c2": shunt[0][2]}
    for name, value in values.items():
        checks.positive(name, value)
    return values


def tuning_curve(band, vctrl, frequency):
    """A band's points, checked: enough of them, vctrl increasing and the frequency rising with it."""
    vctrl = checks.series(f"band {band} vctrl", vctrl)
    frequency = checks.series(f"band {band} frequency", frequency)
    if len(vctrl) != len(frequency):
        raise MeasurementError(f"band {band}: {len(vctrl)} vctrl points but {len(frequency)} frequencies")
    if len(vctrl) < FEWEST_POINTS:
        raise MeasurementError(f"band {band}: {len(vctrl)} points, need {FEWEST_POINTS}")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError(f"band {band}: vctrl points do not increase")
    if np.any(frequency <= 0):
        raise MeasurementError(f"band {band}: a frequency is not positive")
    if np.any(np.diff(frequency) <= 0):
        index = int(np.argmax(np.diff(frequency) <= 0))
        raise MeasurementError(f"band {band}: frequency does not rise with vctrl between {vctrl[index]:.4f} and "
                               f"{vctrl[index + 1]:.4f} V ({frequency[index] / 1e9:.4f} to "
                               f"{frequency[index + 1] / 1e9:.4f} GHz)")
    return vctrl, frequency


def taps(vlow, vmid, vhigh):
    values = {name: checks.positive(name, value) for name, value in (("vlow", vlow), ("vmid", vmid), ("vhigh", vhigh))}
    if not values["vlow"] < values["vmid"] < values["vhigh"]:
        raise MeasurementError(f"taps out of order: vlow {vlow:.4f}, vmid {vmid:.4f}, vhigh {vhigh:.4f} V")
    return values


def pump_table(codes, up, down):
    """Up and dn currents for every code 1 to 63, in code order.

    A code may give no current (a trim bit that never turns on), so the table need not rise with the code, but no
    current may be negative and the full code must give some.
    """
    codes = [int(code) for code in checks.series("codes", codes)]
    up = checks.series("up", up)
    down = checks.series("dn", down)
    if sorted(codes) != list(CODES) or len(up) != len(codes) or len(down) != len(codes):
        raise MeasurementError(f"need one up and one dn current for each code 1 to 63, got {len(codes)} codes, "
                               f"{len(up)} up and {len(down)} dn")
    order = np.argsort(codes)
    up, down = up[order], down[order]
    for name, values in (("up", up), ("dn", down)):
        if np.any(values < 0):
            raise MeasurementError(f"{name} current is negative at code {int(np.argmax(values < 0)) + 1}")
        if values[-1] <= 0:
            raise MeasurementError(f"{name} current of code 63 is not positive")
    return up, down


def per_bit_table(bits):
    """Current of every code 1 to 63 as the sum of its single-bit codes, from the currents of codes 1, 2, 4 to 32.

    A bit whose current is within the pump's leakage of zero, either side, is a bit that never turns on and counts
    as zero; a more negative one is a wrong measurement.
    """
    bits = checks.series("single-bit currents", bits)
    if len(bits) != 6:
        raise MeasurementError(f"{len(bits)} single-bit currents, need 6")
    if np.any(bits < -DEAD_BIT):
        raise MeasurementError(f"the current of code {1 << int(np.argmax(bits < -DEAD_BIT))} is negative")
    bits = np.where(bits < DEAD_BIT, 0.0, bits)
    return np.array([sum(bits[bit] for bit in range(6) if code >> bit & 1) for code in CODES])


def dead_bits(bits):
    """The trim bits whose single-bit current is within the pump's leakage of zero."""
    return [bit for bit, value in enumerate(checks.series("single-bit currents", bits)) if value < DEAD_BIT]


def reset_pulse(up_on, down_on):
    """The on-time of both switches with aligned edges: the mean of the up and dn switch on-times."""
    up_on = checks.positive("up switch on-time", up_on)
    down_on = checks.positive("dn switch on-time", down_on)
    return (up_on + down_on) / 2


def cycle_averages(time, values, edges):
    """Mean of values over each interval between consecutive edges, by the trapezoidal rule."""
    time, values = checks.waveform(time, values, "values")
    edges = checks.increasing("edges", edges)
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} edges, need at least 3 for two cycles")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("an edge lies outside the waveform")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / np.diff(edges)


def _ramp_integral(span, tau):
    """Integral of 1 - exp(-s/tau) from 0 to span, zero before the step."""
    span = np.maximum(span, 0.0)
    return span - tau * -np.expm1(-span / tau)


def _pole_basis(edges, start, tau):
    spans = np.diff(_ramp_integral(edges - start, tau))
    return spans / np.diff(edges)


def _pole_solve(averages, edges, start, tau):
    basis = np.column_stack((np.ones(len(averages)), _pole_basis(edges, start, tau)))
    solution, *_ = np.linalg.lstsq(basis, averages, rcond=None)
    residual = averages - basis @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def one_pole(time, values, edges, start, step):
    """Time constant of a one-pole response to a step at start, fitted to cycle averages of the response.

    The rail carries ripple at the ring's own cycle, so the fit uses the mean over each ring cycle, and the
    model is averaged over the same cycles. step is the size and sign of the input step; a response of the
    other sign, or one a single pole cannot follow, raises MeasurementError. Returns (tau, v0, dv).
    """
    step = checks.number("step", step)
    start = checks.number("step time", start)
    if step == 0:
        raise MeasurementError("the input step is zero")
    averages = cycle_averages(time, values, edges)
    edges = np.asarray(edges, dtype=float)
    if np.sum(edges[:-1] >= start) < 3 or np.sum(edges[1:] <= start) < 2:
        raise MeasurementError("need two cycles before the step and three after it")

    # coarse grid in log tau, then golden section on the best bracket
    candidates = np.geomspace(FASTEST_POLE, SLOWEST_POLE, 241)
    errors = [_pole_solve(averages, edges, start, tau)[1] for tau in candidates]
    best = int(np.argmin(errors))
    low, high = math.log(candidates[max(best - 1, 0)]), math.log(candidates[min(best + 1, len(candidates) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _pole_solve(averages, edges, start, math.exp(left))[1] < _pole_solve(averages, edges, start, math.exp(right))[1]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    (level, change), residual = _pole_solve(averages, edges, start, tau)

    if change * step <= 0:
        raise MeasurementError(f"the response moves by {change * 1e3:+.3f} mV against a {step * 1e3:+.3f} mV step")
    if residual > POLE_RESIDUAL * abs(change):
        raise MeasurementError(f"a single pole leaves {residual * 1e6:.1f} uV rms against a {change * 1e3:.3f} mV "
                               "response")
    if not FASTEST_POLE * 1.5 < tau < SLOWEST_POLE / 1.5:
        raise MeasurementError(f"the fitted time constant {tau:.3e} s lies at the end of the search range")
    return tau, level, change


def pole_frequency(tau):
    return 1 / (2 * math.pi * checks.positive("time constant", tau))


KEYS = {
    "": ("corner", "vdd", "temp", "kr", "kc", "fref", "window", "taps", "bands", "pump", "pfd", "filter", "ldo",
         "precharge"),
    "window": ("vc_lo", "vc_mid", "vc_hi"),
    "taps": ("vlow", "vmid", "vhigh"),
    "pump": ("up_a", "dn_a"),
    "pfd": ("reset_pulse_s",),
    "filter": ("r1", "c1", "c2"),
    "ldo": ("pole_hz", "pole_least_hz"),
    "precharge": ("r_ohm",),
}
BAND_KEYS = ("vctrl", "freq_hz")
BAND_COUNT = 8


def check_model(model):
    """Every key of the model parameters present, every figure a finite number, curves rising."""
    if not isinstance(model, dict):
        raise MeasurementError("the model parameters are not a table")
    for section, names in KEYS.items():
        table = model if not section else model.get(section)
        if not isinstance(table, dict):
            raise MeasurementError(f"no {section} table")
        missing = [name for name in names if name not in table]
        if missing:
            raise MeasurementError(f"{section or 'model'} lacks {', '.join(missing)}")
        if section:
            for name in names:
                value = table[name]
                if isinstance(value, list):
                    checks.series(f"{section}.{name}", value)
                else:
                    checks.number(f"{section}.{name}", value)
    if not isinstance(model["corner"], str) or not model["corner"]:
        raise MeasurementError("corner is not a name")
    for name in ("vdd", "temp", "kr", "kc", "fref"):
        checks.number(name, model[name])
    bands = model["bands"]
    if not isinstance(bands, list) or len(bands) != BAND_COUNT:
        raise MeasurementError(f"bands must list {BAND_COUNT} bands")
    for band, curve in enumerate(bands):
        if not isinstance(curve, dict) or any(key not in curve for key in BAND_KEYS):
            raise MeasurementError(f"band {band} lacks {' or '.join(BAND_KEYS)}")
        tuning_curve(band, curve["vctrl"], curve["freq_hz"])
    pump_table(list(CODES), model["pump"]["up_a"], model["pump"]["dn_a"])
    taps(*(model["taps"][name] for name in KEYS["taps"]))
    for section, name in (("pfd", "reset_pulse_s"), ("filter", "r1"), ("filter", "c1"), ("filter", "c2"),
                          ("ldo", "pole_hz"), ("ldo", "pole_least_hz"), ("precharge", "r_ohm")):
        checks.positive(f"{section}.{name}", model[section][name])
    return model


def read_json(path):
    """A JSON file that holds one table."""
    try:
        text = open(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    try:
        value = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(value, dict):
        raise MeasurementError(f"{path}: not a table")
    return value


def read_model(path):
    return check_model(read_json(path))


def _real(value):
    text = f"{value:.9g}"
    return text if "e" in text or "." in text else text + ".0"


def _array(values):
    return "'{" + ", ".join(_real(value) for value in values) + "}"


def svh(model, generator):
    """SystemVerilog localparams of the model parameters, one for each figure or list."""
    check_model(model)
    points = len(model["bands"][0]["vctrl"])
    if any(len(curve["vctrl"]) != points for curve in model["bands"]):
        raise MeasurementError("the bands have different numbers of points")
    lines = [f"// Generated by {generator} from model.json at corner {model['corner']}; do not edit",
             "`ifndef MODEL_PARAMS_SVH",
             "`define MODEL_PARAMS_SVH",
             "",
             f'localparam string CORNER = "{model["corner"]}";',
             "// PUMP_UP_A[k] and PUMP_DN_A[k] are the currents of code k + 1"]
    lines += [f"localparam real {name.upper()} = {_real(model[name])};" for name in ("vdd", "temp", "kr", "kc", "fref")]
    for section, names in KEYS.items():
        if not section:
            continue
        for name in names:
            value = model[section][name]
            if isinstance(value, list):
                lines.append(f"localparam real {section.upper()}_{name.upper()} [{len(value)}] = {_array(value)};")
            else:
                lines.append(f"localparam real {section.upper()}_{name.upper()} = {_real(value)};")
    lines.append(f"localparam int BAND_POINTS = {points};")
    for key in BAND_KEYS:
        rows = ", ".join(_array(curve[key]) for curve in model["bands"])
        lines.append(f"localparam real BAND_{key.upper()} [{BAND_COUNT}][{points}] = '{{{rows}}};")
    lines += ["", "`endif", ""]
    return "\n".join(lines)

#!/usr/bin/env python3
"""Jitter budget at the lock point: phase noise by source, estimated from simulated sensitivities and device noise."""

import argparse
import math
import sys
from pathlib import Path

import control
import numpy as np
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pllmeas import MeasurementError, checks, fit, loop  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOW = 1e6
HIGH = 125e6
INTEGRATION_POINTS = 4001
# The table stops at half the reference, because the sampled loop gain has poles at the reference's harmonics.
OFFSETS = np.geomspace(1e4, HIGH, 211)
REPORTED = (1e6, 10e6)
RATIO = 16
# the regulator's share of the jitter budget, against which FoM_N is set
REGULATOR_SHARE = 2.0e-12
SOURCES = ("regulator", "ring", "r1", "pump")
FILES = {"model": "model.json", "lock": "lock_r16.json", "ring": "isf.json", "noise": "noise.json"}
TABLE = "phase_noise.csv"
CAVEAT = ("estimate from simulated sensitivities (ring ISF, rail ISF, tuning slope) and device noise (.noise at the "
          "lock point); ngspice has no periodic noise analysis")
NOT_ESTIMATED = {"pfd": "the PFD's edge noise needs a .noise at the switching point of each gate on the reference "
                        "and feedback paths, which is not built"}


# inputs

def field(table, name, where, check=checks.number):
    if name not in table:
        raise MeasurementError(f"{where} lacks {name}")
    return check(f"{where} {name}", table[name])


def spectrum(table, density_name, where):
    frequency = checks.increasing(f"{where} freq_hz", table.get("freq_hz"))
    density = checks.series(f"{where} {density_name}", table.get(density_name))
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasurementError(f"{where}: {len(frequency)} frequencies and {len(density)} densities")
    if np.any(density <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{where}: a zero or negative frequency or density")
    return frequency, density


def read_inputs(folder):
    """The fitted loop, the ratio-16 lock point, the ring's noise figures and the noise runs, checked."""
    folder = Path(folder)
    model = fit.read_model(folder / FILES["model"])
    lock = fit.read_json(folder / FILES["lock"])
    ring = fit.read_json(folder / FILES["ring"])
    noise = fit.read_json(folder / FILES["noise"])

    where = FILES["lock"]
    if field(lock, "ratio", where) != RATIO:
        raise MeasurementError(f"{where}: ratio {lock['ratio']}, expected {RATIO}")
    if lock.get("locked") is not True:
        raise MeasurementError(f"{where}: the ratio-{RATIO} run did not lock")
    point = {"band": int(field(lock, "band", where)), "trim": int(field(lock, "trim", where)),
             "vctrl": field(lock, "vctrl", where, checks.positive)}
    if not 0 <= point["band"] < len(model["bands"]) or not 1 <= point["trim"] <= len(model["pump"]["up_a"]):
        raise MeasurementError(f"{where}: band {point['band']} or code {point['trim']} is outside the model")

    where = FILES["ring"]
    figures = {name: field(ring, name, where, checks.positive)
               for name in ("freq_hz", "k_rail_hz_per_v", "thermal_a", "flicker_b", "flicker_corner_hz")}
    if field(ring, "band", where) != point["band"]:
        raise MeasurementError(f"{where}: band {ring['band']}, but the lock point is on band {point['band']}")

    where = FILES["noise"]
    for name in ("band", "trim"):
        if field(noise, name, where) != point[name]:
            raise MeasurementError(f"{where}: {name} {noise[name]}, but the lock point has {point[name]}")
    if abs(field(noise, "vctrl_v", where) - point["vctrl"]) > 1e-6:
        raise MeasurementError(f"{where}: vctrl {noise['vctrl_v']} V, but the lock point is at {point['vctrl']} V")
    for name in ("regulator", "pump"):
        if not isinstance(noise.get(name), dict):
            raise MeasurementError(f"{where} lacks the {name} run")
    regulator = spectrum(noise["regulator"], "density_v", f"{where} regulator")
    pump = spectrum(noise["pump"], "density_a", f"{where} pump")
    quiescent = field(noise["regulator"], "quiescent_a", f"{where} regulator", checks.positive)
    return {"model": model, "point": point, "ring": figures, "regulator": regulator, "pump": pump,
            "quiescent": quiescent, "corner": model["corner"]}


# transfers

def loop_blocks(model, point):
    """The fitted blocks at the lock point, as the model bench builds them for the crossover."""
    curve = model["bands"][point["band"]]
    code = point["trim"]
    return dict(pump=(model["pump"]["up_a"][code - 1] + model["pump"]["dn_a"][code - 1]) / 2,
                kvco=loop.tuning_slope(curve["vctrl"], curve["freq_hz"], point["vctrl"]), ratio=RATIO,
                r1=model["filter"]["r1"], c1=model["filter"]["c1"], c2=model["filter"]["c2"],
                pole=min(model["ldo"]["pole_hz"], model["ldo"]["pole_least_hz"]))


def high_pass(sampled):
    """Output phase over a phase disturbance inside the loop at the oscillator."""
    return 1 / (1 + sampled)


def low_pass(forward, sampled):
    """Output phase over phase error at the PFD, in output radians per reference radian over N."""
    return forward / (1 + sampled)


def resistor_filter(frequency, r1, c1, c2):
    """vctrl over a noise voltage in series with R1, with the pump's output open."""
    system = control.tf([c1], [r1 * c1 * c2, c1 + c2])
    return np.asarray(system(2j * math.pi * np.asarray(frequency, dtype=float)), dtype=complex)


def interpolated(table, at):
    """A density at `at`, linear in log-log; an offset outside the table raises."""
    grid, density = table
    at = np.asarray(at, dtype=float)
    if np.any(at < grid[0] * (1 - 1e-9)) or np.any(at > grid[-1] * (1 + 1e-9)):
        raise MeasurementError(f"offsets {at.min():g} to {at.max():g} Hz reach outside the noise run's "
                               f"{grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(grid), np.log(density)))


# open-loop phase noise, single sideband (1/Hz)

def rail_phase_noise(frequency, k_rail, density):
    """Rail noise through the rail's tuning gain (Hz/V): L = K^2 Sv / (2 f^2)."""
    return k_rail ** 2 * np.asarray(density) ** 2 / (2 * np.asarray(frequency) ** 2)


def ring_phase_noise(frequency, thermal, flicker):
    frequency = np.asarray(frequency, dtype=float)
    return thermal / frequency ** 2 + flicker / frequency ** 3


def resistor_phase_noise(frequency, r1, c1, c2, pole, kvco, temperature):
    """4kTR of R1 through the filter, the regulator pole and the ring's tuning slope (Hz/V)."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = (resistor_filter(frequency, r1, c1, c2) / (1 + 1j * frequency / pole) * kvco / (1j * frequency))
    return 4 * BOLTZMANN * (temperature + KELVIN) * r1 * np.abs(transfer) ** 2 / 2


def pump_phase_noise(density, duty, pump, ratio):
    """The pump's current noise on for `duty` of the cycle, as output phase in band: 2 pi / Icp times N."""
    return np.asarray(density) ** 2 * duty * (2 * math.pi * ratio / pump) ** 2 / 2


# budget

class Budget:
    def __init__(self, inputs):
        self.inputs = inputs
        model = inputs["model"]
        self.reference = model["fref"]
        self.blocks = loop_blocks(model, inputs["point"])
        self.carrier = RATIO * self.reference
        self.duty = model["pfd"]["reset_pulse_s"] * self.reference
        if not 0 < self.duty < 0.5:
            raise MeasurementError(f"the reset pulse is {self.duty * 100:.2f}% of the reference cycle")
        self.computed = {}

    def spectra(self, frequency):
        """Closed-loop phase noise at the output by source, single sideband (1/Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        # every source is integrated on the same grid, and the alias sum is the costly part
        key = frequency.tobytes()
        if key not in self.computed:
            self.computed[key] = self.evaluate(frequency)
        return self.computed[key]

    def evaluate(self, frequency):
        omega = 2 * math.pi * frequency
        sampled = loop.sampled_loop(omega, self.reference, **self.blocks)
        forward = loop.open_loop(1j * omega, **self.blocks)
        rejection = np.abs(high_pass(sampled)) ** 2
        ring = self.inputs["ring"]
        blocks = self.blocks
        model = self.inputs["model"]
        return {
            "regulator": rejection * rail_phase_noise(frequency, ring["k_rail_hz_per_v"],
                                                      interpolated(self.inputs["regulator"], frequency)),
            "ring": rejection * ring_phase_noise(frequency, ring["thermal_a"], ring["flicker_b"]),
            "r1": rejection * resistor_phase_noise(frequency, blocks["r1"], blocks["c1"], blocks["c2"], blocks["pole"],
                                                   blocks["kvco"], model["temp"]),
            "pump": np.abs(low_pass(forward, sampled)) ** 2
            * pump_phase_noise(interpolated(self.inputs["pump"], frequency), self.duty, blocks["pump"],
                               RATIO),
        }


def integrated_jitter(ssb, carrier):
    """rms jitter (s) of a single-sideband phase noise L(f) (a callable), integrated from LOW to HIGH."""
    frequency = np.geomspace(LOW, HIGH, INTEGRATION_POINTS)
    level = checks.series("phase noise", ssb(frequency))
    if len(level) != len(frequency) or np.any(level < 0):
        raise MeasurementError("phase noise must be one non-negative value an offset")
    variance = 2 * integrate.simpson(level * frequency, x=np.log(frequency))
    return math.sqrt(variance) / (2 * math.pi * checks.positive("carrier", carrier))


def fom_n(density, current):
    """Noise figure of merit of a regulator, FoM_N = -10 log N_OUT [V^2/Hz] - 5 log I [uA]."""
    return -10 * math.log10(checks.positive("output noise", density) ** 2) - 5 * math.log10(
        checks.positive("current", current) * 1e6)


def fom_n_needed(density, current, jitter, share):
    """FoM_N at the same current for which the rail's jitter, scaling with its density, would equal share."""
    scale = checks.positive("share", share) / checks.positive("regulator jitter", jitter)
    return fom_n(density * scale, current)


def worst(jitters):
    """The source with the largest jitter; a tie goes to the first named."""
    if not jitters:
        raise MeasurementError("no source to pick from")
    name = max(jitters, key=lambda key: jitters[key])
    return name, jitters[name]


def decibels(value):
    return 10 * math.log10(value)


def evaluate(folder):
    """Figures (name, text) and the table rows of the budget whose inputs are in folder."""
    inputs = read_inputs(folder)
    budget = Budget(inputs)
    jitters = {name: integrated_jitter(lambda at, name=name: budget.spectra(at)[name], budget.carrier)
               for name in SOURCES}
    total = integrated_jitter(lambda at: sum(budget.spectra(at).values()), budget.carrier)
    at_one_megahertz = float(interpolated(inputs["regulator"], 1e6))
    bandwidth, margin = loop.crossover(budget.reference, **budget.blocks)
    ring = inputs["ring"]

    figures = [("jitter_ps", f"{total * 1e12:.3f}")]
    figures += [(f"jitter_{name}_ps", f"{jitters[name] * 1e12:.3f}") for name in SOURCES]
    figures += [("jitter_worst_ps", f"{worst(jitters)[1] * 1e12:.3f}")]
    levels = sum(budget.spectra(np.array(REPORTED)).values())
    figures += [(f"pn_{offset / 1e6:g}mhz_dbc", f"{decibels(level):.2f}") for offset, level in zip(REPORTED, levels)]
    figures += [
        ("fom_n_db", f"{fom_n(at_one_megahertz, inputs['quiescent']):.2f}"),
        ("fom_n_needed_db", f"{fom_n_needed(at_one_megahertz, inputs['quiescent'], jitters['regulator'], REGULATOR_SHARE):.2f}"),
        ("regulator_noise_1mhz_nv", f"{at_one_megahertz * 1e9:.3f}"),
        ("regulator_iq_ua", f"{inputs['quiescent'] * 1e6:.2f}"),
        ("k_rail_ghz_per_v", f"{ring['k_rail_hz_per_v'] / 1e9:.3f}"),
        ("kvco_ghz_per_v", f"{budget.blocks['kvco'] / 1e9:.3f}"),
        ("ring_isf_ghz", f"{ring['freq_hz'] / 1e9:.4f}"),
        ("ring_flicker_corner_khz", f"{ring['flicker_corner_hz'] / 1e3:.2f}"),
        ("pump_duty_pct", f"{budget.duty * 100:.3f}"),
        ("jitter_bw_mhz", f"{bandwidth / 1e6:.3f}"),
        ("jitter_pm_deg", f"{margin:.2f}"),
    ]

    spectra = budget.spectra(OFFSETS)
    for name in SOURCES:
        checks.series(f"{name} phase noise", spectra[name])
    rows = [[offset] + [spectra[name][index] for name in SOURCES] + [sum(spectra[name][index] for name in SOURCES)]
            for index, offset in enumerate(OFFSETS)]
    point = inputs["point"]
    header = [
        f"# dogpll phase noise by source at {budget.carrier / 1e9:.3f} GHz, corner {inputs['corner']}, ratio {RATIO}, "
        f"band {point['band']}, code {point['trim']}, vctrl {point['vctrl'] * 1e3:.2f} mV (model and schematic)",
        f"# {CAVEAT}",
        "# columns: offset in Hz, then single-sideband L(f) in dBc/Hz at the output by source and in total",
        f"# loop_bandwidth_hz = {bandwidth:.6e}",
        f"# carrier_hz = {budget.carrier:.6e}",
        f"# jitter_1_to_125mhz_ps = {total * 1e12:.4f}",
        f"# worst_source = {worst(jitters)[0]}",
        "# FoM_N = -10 log N_OUT - 5 log I, with N_OUT the vreg density at 1 MHz and I the regulator's quiescent "
        "current (its supply current less the averaged ring load's)",
    ]
    header += [f"# not estimated: {name}, because {reason}" for name, reason in NOT_ESTIMATED.items()]
    return figures, header, rows


def write_table(path, header, rows):
    lines = header + ["offset_hz," + ",".join(f"{name}_dbc" for name in SOURCES) + ",total_dbc"]
    lines += [f"{row[0]:.6e}," + ",".join(f"{decibels(value):.3f}" for value in row[1:]) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder, table=None):
    figures, header, rows = evaluate(folder)
    write_table(Path(folder) / TABLE if table is None else table, header, rows)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a model bench folder with model.json, lock_r16.json, isf.json "
                                                  "and noise.json")
    args = parser.parse_args(argv)
    try:
        figures = run(args.folder)
    except (MeasurementError, OSError) as failure:
        sys.exit(f"jitter: {failure}")
    print(f"# {CAVEAT}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

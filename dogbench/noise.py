"""Noise runs at the lock point for the jitter budget: the regulator's output spectrum and the pump's current."""

import dataclasses
import importlib.util
import json
import re
from pathlib import Path

import numpy as np

from dogbench import BenchError, deck, ngspice
from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# start, stop and points a decade of every noise sweep
SWEEP = (1e4, 1e9, 20)
SHUNT = 1e10
TRIM_BITS = 6
FEWEST_POINTS = 20


def _ldo_bench():
    spec = importlib.util.spec_from_file_location("ldo_bench", ROOT / "benches/ldo/ldo.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ldo = _ldo_bench()
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)


@dataclasses.dataclass
class Effort(ldo.Effort):
    seconds: float = 0.0

    def add(self, text):
        super().add(text)
        self.seconds += ngspice.spent(text)[1]

    def add_analysis(self, text, name):
        found = ANALYSIS_TIME.findall(text)
        if not found:
            raise BenchError(f"{name}: the log holds no analysis time")
        self.runs += 1
        self.seconds += sum(float(value) for value in found)


def control(analysis, record, prints):
    """op, the named DC figures echoed as 'name = value', then the noise sweep written to record."""
    start, stop, per_decade = SWEEP
    echoes = "".join(f"let {name} = {expression}\necho \"{name} = $&{name}\"\n" for name, expression in prints)
    return (".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\nop\n" + echoes
            + f"noise {analysis} dec {per_decade} {start:g} {stop:g}\nsetplot noise1\n"
            + f"wrdata {record} onoise_spectrum\nrusage time\n{ngspice.control_tail()}.endc\n.end\n")


def regulator_deck(corner, includes, load, capacitance, record):
    """vreg noise with vctrl held at the lock point and the ring as its averaged load (mean current, dI/dvreg
    and mean capacitance). The regulator has its own supply meter, so its quiescent current is the supply
    current less the averaged load's. KLU breaks .noise, so the deck asks for the sparse solver."""
    offset = load.current - load.conductance * load.vreg
    body = f"""
Vdd vdd 0 {{vdd}}
Vsupply vdd vdd_ldo 0
Vctrl vctrl 0 DC {load.vctrl:.6f} AC 1
Ven en 0 {{vdd}}
Vbias_en bias_en 0 {{vdd}}
Xbias bias_en 0 0 iunit ifloor_bias vtap vdd 0 bias
Rpump iunit 0 10k
Vfloor ifloor_bias ifloor 0
Xldo vctrl vreg en ifloor vdd_ldo 0 ldo
{ldo.averaged_load(load, capacitance)}.options sparse rshunt={SHUNT:g}
"""
    prints = [("supply_a", "i(vsupply)"), ("load_a", f"{offset:.6e} + {load.conductance:.6e} * v(vreg)"),
              ("vreg_v", "v(vreg)")]
    title = f"regulator noise at the lock point, band {load.band}, vctrl {load.vctrl * 1e3:.1f} mV"
    return deck.preamble(corner, includes, "noise", title) + body + control("v(vreg) Vctrl", record, prints)


def pump_deck(corner, includes, trim, vctrl, record):
    """The pump's output current noise with up and dn both on, as during the PFD's reset pulse, at the lock code
    and vctrl. vctrl is held by a source behind a meter, and a 1 ohm transresistance turns the metered current
    into the voltage that .noise needs."""
    if not 0 < trim < 2 ** TRIM_BITS:
        raise BenchError(f"trim code {trim} is outside 1 to {2 ** TRIM_BITS - 1}")
    levels = {"up": corner.vdd, "upb": 0.0, "dn": corner.vdd, "dnb": 0.0, "en": corner.vdd, "tap0": 0.0, "tap1": 0.0}
    levels |= {f"trim{bit}": ((trim >> bit) & 1) * corner.vdd for bit in range(TRIM_BITS)}
    drivers = "\n".join(deck.driver(net, f"{level:g}") for net, level in levels.items())
    body = f"""
Vdd vdd 0 {{vdd}}
{drivers}
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias
Nfloor ifloor ifloor 0 0 nmos_lvt l=20n nfin=2
Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 iunit out vdd 0 cp
Vpump out vctrl 0
Vhold vctrl 0 DC {vctrl:.6f} AC 1
Hsense sense 0 Vpump 1
.options sparse rshunt={SHUNT:g}
"""
    prints = [("net_a", "i(vpump)"), ("supply_a", "-i(vdd)")]
    title = f"pump noise with both sides on, code {trim}, vctrl {vctrl * 1e3:.1f} mV"
    return deck.preamble(corner, includes, "noise", title) + body + control("v(sense) Vhold", record, prints)


def read_spectrum(path):
    """Frequency and noise density from a wrdata record of onoise_spectrum."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != ["frequency", "onoise_spectrum"]:
        raise MeasurementError(f"{path}: header is not frequency onoise_spectrum")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric value") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < FEWEST_POINTS:
        raise MeasurementError(f"{path}: {len(table)} rows of the wrong shape, need {FEWEST_POINTS} of two columns")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError(f"{path}: a NaN, infinite, zero or negative value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    start, stop, _ = SWEEP
    if table[0, 0] > start * 1.001 or table[-1, 0] < stop * 0.999:
        raise MeasurementError(f"{path}: covers {table[0, 0]:g} to {table[-1, 0]:g} Hz, not {start:g} to {stop:g}")
    return table[:, 0], table[:, 1]


def run_regulator(corner, includes, band, vctrl, frequency, effort):
    # the ldo bench knows the ring only at its two load bands; half the lock frequency bounds the record
    load = ldo.measure_load(corner, includes, band, vctrl, effort, expected=frequency, slowest=frequency / 2)
    capacitance = ldo.measure_tones(corner, includes, load, effort)[3]
    name = f"noise_vreg_b{band}"
    text = ngspice.run(regulator_deck(corner, includes, load, capacitance, f"{name}.txt"), corner.folder, name)
    effort.add_analysis(text, name)
    printed = ngspice.printed(text, ["supply_a", "load_a", "vreg_v"])
    quiescent = printed["supply_a"] - printed["load_a"]
    if not 0 < quiescent < printed["supply_a"]:
        raise MeasurementError(f"regulator quiescent current reads {quiescent * 1e6:.2f} uA of a supply current of "
                               f"{printed['supply_a'] * 1e3:.3f} mA")
    frequency, density = read_spectrum(corner.folder / f"{name}.txt")
    return {"freq_hz": frequency.tolist(), "density_v": density.tolist(), "quiescent_a": quiescent,
            "supply_a": printed["supply_a"], "load_a": printed["load_a"], "vreg_v": printed["vreg_v"],
            "ring_hz": load.frequency, "ring_c_f": capacitance, "conductance_s": load.conductance}


def run_pump(corner, includes, trim, vctrl, effort):
    name = f"noise_pump_c{trim}"
    text = ngspice.run(pump_deck(corner, includes, trim, vctrl, f"{name}.txt"), corner.folder, name)
    effort.add_analysis(text, name)
    printed = ngspice.printed(text, ["net_a", "supply_a"])
    frequency, density = read_spectrum(corner.folder / f"{name}.txt")
    return {"freq_hz": frequency.tolist(), "density_a": density.tolist(), "net_a": printed["net_a"],
            "supply_a": printed["supply_a"]}


def lock_noise(corner, band, vctrl, trim, frequency, name="noise"):
    """Regulator and pump noise at a lock point, written to corner.folder/name.json; any failed run raises."""
    includes = deck.cell_includes(corner) + "\n" + ldo.open_loop_cell(ldo.cell_text(corner))
    effort = Effort()
    result = {"corner": corner.name, "temp": corner.temp, "band": band, "vctrl_v": vctrl, "trim": trim,
              "frequency_hz": frequency,
              "regulator": run_regulator(corner, includes, band, vctrl, frequency, effort),
              "pump": run_pump(corner, includes, trim, vctrl, effort)}
    # ngspice's own analysis times, because the bench's child CPU time also holds the runs beside these
    result["points"] = effort.points
    result["runs"] = effort.runs
    result["cpu_s"] = effort.seconds
    (Path(corner.folder) / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result

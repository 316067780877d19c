"""The ring alone on a bench rail: its ISF to node charge and to the rail, and its own phase noise."""

import concurrent.futures
import json
import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

from dogbench import BenchError, deck, ngspice
from pllmeas import MeasurementError, edges, power, waves
from pllmeas import isf as sensitivity

STEPS = 200
GUESS = 4e9
FASTER = 1.05
NAN_RETRY_STEP = 0.6
ATTEMPTS = 3
SHUNT = 1e10
SETTLE_CYCLES = 12
FREQUENCY_CYCLES = 24
NUDGE = 2.5e-3
# independent ngspice runs go two at a time
PARALLEL = 2

# kicks: one run with node kicks then rail kicks, and its twin with the same corners at zero height
NODE_KICKS = 30
RAIL_KICKS = 30
KICK_CYCLES = 4
KICK_SETTLE_CYCLES = 1.5
# edges this share of a cycle before the next kick's centre are left out of a kick's settled window
KICK_GUARD_CYCLES = 0.25
KICK_SHARE = 0.01
KICK_RISE = 1e-12
KICK_TOP = 1e-12
RAIL_KICK_HEIGHT = 10e-3
RAIL_KICK_RISE = 2e-12
RAIL_KICK_TOP = 4e-12
# dimensionless node ISF (Gamma_q times q_max) beyond which a kick is taken as a failed run
WILDEST_GAMMA = 10.0
WILDEST_RAIL_STEP = 0.5
# largest spread of the settled shifts after a kick, as a share of the rms step of its kind
UNSETTLED = 0.25
# The rail ISF's cycle mean must give the static tuning gain of two runs 5 mV apart within this share.
# The two differ by the ISF's sampling (30 samples, straight lines between them) and by the curvature of
# f(vreg) over 5 mV, each well under 1% where the ISF is smooth, so 5% leaves room and still catches a
# wrong kick area, sign or phase unit.
RAIL_AGREEMENT = 0.05

# node noise
BIAS_POINTS = 16
NOISE_START = 1e4
NOISE_STOP = 1e9
NODES = ("n1", "n2", "n3")
SUSPECT = 30
NOISE_NUDGE = 2e-3
# largest share of the devices' flicker that lands on a node other than the one each device drives most
CROSS_SHARE = 0.01


def maximum_step(frequency):
    return 1 / (STEPS * frequency)


def pwl(points, per_line=6):
    pairs = [f"{time:.7e} {value:.7g}" for time, value in points]
    lines = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def band_bits(corner, band):
    return "\n".join(deck.driver(f"band{bit}", f"{((band >> bit) & 1) * corner.vdd:g}") for bit in range(3))


def circuit(corner, band, rail_source, extra=""):
    """The ring with its band bank and obuf; Vrail is the bench's stimulus standing in for the regulator."""
    return f"""
Vdd vdd 0 {{vdd}}
Vrail vreg 0 {rail_source}
{band_bits(corner, band)}
Xring vreg n1 n2 n3 0 ring
Xbandcap n1 n2 n3 band0 band1 band2 0 bandcap
Xobuf n3 vreg clk_out clk_div vdd 0 obuf
Cout clk_out 0 10f
Cdiv clk_div 0 1f
{extra}"""


def transient_deck(corner, includes, bench, title, band, rail, rail_source, step, stop, record, vectors, extra=""):
    # from rest, with the ring held off its metastable point while ngspice finds the operating point
    control = ngspice.transient(step, stop, record, vectors).replace(" uic\n", "\n")
    return (deck.preamble(corner, includes, bench, title) + circuit(corner, band, rail_source, extra)
            + f".options rshunt={SHUNT:g}\n.ic v(n1)=0 v(n2)={rail:.6f}\n" + control)


class Effort:
    def __init__(self):
        self.points, self.seconds = 0, 0.0
        self.lock = threading.Lock()

    def add(self, text):
        points, seconds = ngspice.spent(text)
        self.count(points, seconds)

    def count(self, points, seconds):
        with self.lock:
            self.points += points
            self.seconds += seconds


def run(folder, name, make_deck, step, effort):
    """Run make_deck(step), again at a shorter step after a numerical stop, at most ATTEMPTS times."""
    reasons = []
    for _ in range(ATTEMPTS):
        try:
            text = ngspice.run(make_deck(step), folder, name)
        except BenchError as failure:
            log = Path(folder) / f"{name}.log"
            if log.is_file():
                effort.add(log.read_text(errors="replace"))
            if not ngspice.numerical_stop(failure, folder, name):
                raise
            reasons.append(str(failure))
            step *= NAN_RETRY_STEP
            continue
        effort.add(text)
        return step
    raise BenchError(f"{name}: no run in {ATTEMPTS} attempts ({'; '.join(reasons)})")


def column(wave, name):
    if name not in wave:
        raise MeasurementError(f"the record holds no {name}")
    return wave[name]


def settled(wave, rail, start):
    """Frequency and mean rail current over whole n1 cycles after start."""
    time = column(wave, "time")
    rising = edges.crossings(time, column(wave, "v(n1)"), rail / 2)
    rising = rising[rising >= start]
    if len(rising) < 4:
        raise MeasurementError(f"{max(len(rising) - 1, 0)} n1 cycles after {start * 1e9:.2f} ns, need 3")
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])
    current = -power.time_average(time, column(wave, "i(vrail)"), rising[0], rising[-1])
    return float(frequency), float(current)


def free_run(corner, includes, folder, band, rail, expected, effort, name):
    """Frequency and current of the unkicked ring at a steady rail, with the step set by the frequency found."""
    vectors = ["v(n1)", "i(vrail)"]
    for _ in range(ATTEMPTS):
        settle = SETTLE_CYCLES / expected
        stop = settle + FREQUENCY_CYCLES / expected

        def make(step):
            return transient_deck(corner, includes, "isf", f"free run, band {band}, rail {rail * 1e3:.2f} mV", band,
                                  rail, f"DC {rail:.6f}", step, stop, f"{name}.txt", vectors)

        step = run(folder, name, make, maximum_step(expected), effort)
        frequency, current = settled(waves.read_wrdata(Path(folder) / f"{name}.txt"), rail, settle)
        if frequency > FASTER * expected and step > maximum_step(frequency):
            expected = frequency
            continue
        return frequency, current
    raise BenchError(f"{name}: the ring kept running faster than its step allowed for")


def kick_schedule(frequency, start):
    """Start times of the node kicks, then of the rail kicks, spread over the cycle."""
    period = 1 / frequency
    kicks = NODE_KICKS + RAIL_KICKS
    share = np.concatenate((np.arange(NODE_KICKS) / NODE_KICKS, np.arange(RAIL_KICKS) / RAIL_KICKS))
    return start + (np.arange(kicks) * KICK_CYCLES + share) * period


def trapezoid(starts, rise, top, height):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + rise, height), (start + rise + top, height), (start + 2 * rise + top, 0.0)]
    return points


def kick_sources(starts, rail, charge, kicked):
    node_starts, rail_starts = starts[:NODE_KICKS], starts[NODE_KICKS:]
    current = charge / (KICK_RISE + KICK_TOP)
    node = trapezoid(node_starts, KICK_RISE, KICK_TOP, current if kicked else 0.0)
    pulse = trapezoid(rail_starts, RAIL_KICK_RISE, RAIL_KICK_TOP, RAIL_KICK_HEIGHT if kicked else 0.0)
    supply = [(time, rail + value) for time, value in pulse]
    return pwl(supply), "Ikick 0 n1 " + pwl(node)


def all_edges(wave, level):
    found = [edges.crossings(column(wave, "time"), column(wave, f"v({node})"), level, rising)
             for node in NODES for rising in (True, False)]
    return np.sort(np.concatenate(found))


def kick_runs(corner, includes, folder, band, rail, frequency, charge, effort, name):
    """The kicked run and its twin, at one step; a numerical stop in either repeats both at a shorter step."""
    starts = kick_schedule(frequency, SETTLE_CYCLES / frequency)
    stop = starts[-1] + KICK_CYCLES / frequency
    vectors = ["v(n1)", "v(n2)", "v(n3)", "i(vrail)"]

    def one(label, kicked, step):
        supply, node = kick_sources(starts, rail, charge, kicked)
        title = f"{label} run, band {band}, rail {rail * 1e3:.2f} mV"

        def make(used):
            return transient_deck(corner, includes, "isf", title, band, rail, supply, used, stop,
                                  f"{name}_{label}.txt", vectors, node + "\n")

        used = run(folder, f"{name}_{label}", make, step, effort)
        if used != step:
            raise BenchError(f"{name}_{label} needed a {used * 1e12:.3f} ps step")
        return waves.read_wrdata(Path(folder) / f"{name}_{label}.txt")

    step = maximum_step(frequency)
    reasons = []
    for _ in range(ATTEMPTS):
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            futures = {label: pool.submit(one, label, kicked, step)
                       for label, kicked in (("reference", False), ("kicked", True))}
        results, failures = {}, []
        for label, future in futures.items():
            try:
                results[label] = future.result()
            except BenchError as failure:
                failures.append(str(failure))
        if failures:
            reasons.append("; ".join(failures))
            step *= NAN_RETRY_STEP
            continue
        return starts, results["reference"], results["kicked"], step
    raise BenchError(f"{name}: no kick pair in {ATTEMPTS} attempts ({'; '.join(reasons)})")


def noise_deck(corner, includes, band, rail, levels, name):
    """.noise of the short-circuit current of every ring node, the three held at one bias point.

    .noise reads voltages, so each holding source's current is turned into one by a 1 ohm CCVS. KLU
    breaks .noise, so the deck asks for the sparse solver. Each noise command leaves a spectrum plot and a
    total plot, so the spectra are the odd plots. pts_per_summary 1 adds every device's share at every
    frequency to the spectrum plot, which is written whole as an ASCII raw file.
    """
    holds = "\n".join(f"Vhold_{node} {node} 0 DC {level:.6f}\nHsense_{node} sense_{node} 0 Vhold_{node} 1"
                      for node, level in zip(NODES, levels))
    lines = []
    for index, node in enumerate(NODES):
        lines.append(f"noise v(sense_{node}) Vrail dec 1 {NOISE_START:g} {NOISE_STOP:g} 1")
        lines.append(f"wrdata {name}_{node}.txt noise{2 * index + 1}.onoise_spectrum")
        lines.append(f"setplot noise{2 * index + 1}\nwrite {name}_{node}.raw")
    control = (f"\n.options sparse rshunt={SHUNT:g}\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
               "set filetype=ascii\n"
               + "\n".join(lines) + "\nrusage time\n" + ngspice.control_tail() + ".endc\n.end\n")
    held = " ".join(f"{level:.4f}" for level in levels)
    title = f"node noise, band {band}, rail {rail * 1e3:.2f} mV, nodes at {held}"
    return deck.preamble(corner, includes, "isf", title) + circuit(corner, band, f"DC {rail:.6f} AC 1", holds) + control


def read_spectrum(path):
    """Frequencies and densities (A/rtHz) of one node's .noise record."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not rows or rows[0][0] != "frequency" or len(rows[0]) != 2 or not rows[0][1].endswith("onoise_spectrum"):
        raise MeasurementError(f"{path}: header is not frequency and onoise_spectrum")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric value") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise MeasurementError(f"{path}: {len(table)} rows of the wrong shape")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise MeasurementError(f"{path}: a NaN, infinite or non-positive value")
    return table[:, 0], table[:, 1]


CPU = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)


def point_noise(corner, includes, folder, band, rail, levels, effort, name):
    """White and flicker levels of the three nodes at one bias point, and each device's flicker on each node."""
    text = ngspice.run(noise_deck(corner, includes, band, rail, levels, name), folder, name)
    found = CPU.findall(text)
    if not found:
        raise BenchError(f"{name}: the log holds no analysis time")
    effort.count(0, sum(float(value) for value in found))
    split, devices = [], {}
    for index, node in enumerate(NODES):
        frequency, density = read_spectrum(Path(folder) / f"{name}_{node}.txt")
        split.append(sensitivity.split_noise(frequency, density ** 2))
        frequency, total, shares = sensitivity.read_device_noise(Path(folder) / f"{name}_{node}.raw")
        if index and set(shares) != set(devices):
            raise MeasurementError(f"{name}: {node} has other devices than {NODES[0]}")
        for device, (_, flicker) in shares.items():
            devices.setdefault(device, [0.0] * len(NODES))[index] = sensitivity.flicker_level(frequency, flicker)
    return [item[0] for item in split], [item[1] for item in split], devices


def node_noise(corner, includes, folder, band, rail, voltages, effort, name):
    """White (A^2/Hz) and flicker (A^2) levels of every node at every bias point, shaped (nodes, points), and
    every device's flicker on every node, a dict of the same shapes.

    The device model's noise goes wild at some exact bias points with a node held a few mV off ground: at
    tt, n2 held at 6.232 mV gave a flat 3 kA/rtHz, and 2 mV further up it gave 39 pA/rtHz like its
    neighbours. A point whose white level stands SUSPECT times over the node's median is run again with
    every held node NOISE_NUDGE nearer mid-rail, and fails if it still does.
    """
    white = np.zeros((len(NODES), len(voltages)))
    flicker = np.zeros_like(white)
    devices = {}

    def keep(point, found):
        white[:, point], flicker[:, point], shares = found
        if point and set(shares) != set(devices):
            raise MeasurementError(f"bias point {point} has other devices than bias point 0")
        for device, levels in shares.items():
            devices.setdefault(device, np.zeros_like(white))[:, point] = levels

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(point_noise, corner, includes, folder, band, rail, levels, effort,
                               f"{name}_noise_p{point:02d}") for point, levels in enumerate(voltages)]
    for point, future in enumerate(futures):
        keep(point, future.result())
    for point in range(len(voltages)):
        if not np.any(white[:, point] > SUSPECT * np.median(white, axis=1)):
            continue
        levels = voltages[point] + np.sign(rail / 2 - voltages[point]) * NOISE_NUDGE
        keep(point, point_noise(corner, includes, folder, band, rail, levels, effort,
                                f"{name}_noise_p{point:02d}_again"))
        if np.any(white[:, point] > SUSPECT * np.median(white, axis=1)):
            raise MeasurementError(f"node noise at bias point {point} stands over {SUSPECT} times the median "
                                   "twice: " + ", ".join(f"{value:.3g}" for value in white[:, point]) + " A^2/Hz")
    return white, flicker, devices


def cross_share(devices):
    """Share of the devices' flicker on nodes other than the one each device drives most."""
    if not devices:
        raise MeasurementError("no device flicker")
    by_node = np.array([np.sum(levels, axis=1) for levels in devices.values()])
    if not np.sum(by_node) > 0:
        raise MeasurementError("the devices hold no flicker")
    return float((np.sum(by_node) - np.sum(np.max(by_node, axis=1))) / np.sum(by_node))


def delays(wave, level, period, start):
    """Delay of each node's rising edge after n1's, as a share of the cycle."""
    time = column(wave, "time")
    first = edges.crossings(time, column(wave, "v(n1)"), level)
    first = first[first >= start]
    if len(first) < 2:
        raise MeasurementError("no whole n1 cycle to read the node delays from")
    shares = []
    for node in NODES:
        rising = edges.crossings(time, column(wave, f"v({node})"), level)
        later = rising[rising >= first[0]]
        if not len(later):
            raise MeasurementError(f"{node} does not rise after n1")
        shares.append(float(((later[0] - first[0]) / period) % 1.0))
    return shares


def bias_points(wave, level, start):
    """Phases and the three node voltages at BIAS_POINTS even phases of the first whole n1 cycle after start."""
    time = column(wave, "time")
    rising = edges.crossings(time, column(wave, "v(n1)"), level)
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise MeasurementError("no whole n1 cycle for the bias points")
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = rising[0] + phases * (rising[1] - rising[0])
    voltages = np.column_stack([np.interp(at, time, column(wave, f"v({node})")) for node in NODES])
    return phases, voltages


def ring_noise(corner, includes, folder, band, rail, name="isf"):
    """ISF to node charge and to the rail, and the ring's own phase noise, at one band and rail voltage.

    Writes {name}.json in folder and returns the same dict. Raises BenchError or MeasurementError when a
    run fails or a figure is out of reason.
    """
    folder = Path(folder)
    effort = Effort()

    # static tuning gain and the ring's charge a cycle, both runs from the same guess so that they share a step
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        runs = [pool.submit(free_run, corner, includes, folder, band, rail + side * NUDGE, GUESS, effort,
                            f"{name}_{label}") for side, label in ((-1, "low"), (1, "high"))]
    (low, low_current), (high, high_current) = (future.result() for future in runs)
    static_gain = (high - low) / (2 * NUDGE)
    guess = (low + high) / 2
    # q_max: the charge every ring node takes from the rail in a cycle, C times the swing for a CMOS ring
    q_max = (low_current + high_current) / 2 / (len(NODES) * guess)
    charge = KICK_SHARE * q_max
    area = RAIL_KICK_HEIGHT * (RAIL_KICK_RISE + RAIL_KICK_TOP)

    starts, reference, kicked, step = kick_runs(corner, includes, folder, band, rail, guess, charge, effort, name)
    level = rail / 2
    settle = SETTLE_CYCLES / guess
    unkicked = column(reference, "time") <= starts[0]
    frequency, current = settled({key: value[unkicked] for key, value in reference.items()}, rail, settle / 2)
    period = 1 / frequency

    # steps from every ring edge; phases from the reference's n1 rising edges
    rising = edges.crossings(column(reference, "time"), column(reference, "v(n1)"), level)
    before = all_edges(reference, level)
    after = all_edges(kicked, level)
    before, after = before[before >= settle / 2], after[after >= settle / 2]
    # a kick can move the last edge past the stop time
    count = min(len(before), len(after))
    if count < max(len(before), len(after)) - 2:
        raise MeasurementError(f"the kicked run has {len(after)} ring edges, its twin {len(before)}")
    centres = np.concatenate((starts[:NODE_KICKS] + KICK_RISE + KICK_TOP / 2,
                              starts[NODE_KICKS:] + RAIL_KICK_RISE + RAIL_KICK_TOP / 2))
    steps, spreads = sensitivity.phase_steps(before[:count], after[:count], centres, period,
                                             KICK_SETTLE_CYCLES * period, KICK_GUARD_CYCLES * period)
    phases = sensitivity.kick_phases(rising, centres)
    node_phases, rail_phases = phases[:NODE_KICKS], phases[NODE_KICKS:]
    gamma_q = steps[:NODE_KICKS] / charge
    gamma_v = steps[NODE_KICKS:] / area
    if np.max(np.abs(gamma_q)) * q_max > WILDEST_GAMMA:
        raise MeasurementError(f"a node kick of {charge * 1e15:.3f} fC moved the phase by "
                               f"{np.max(np.abs(steps[:NODE_KICKS])):.4f} rad")
    if np.max(np.abs(steps[NODE_KICKS:])) > WILDEST_RAIL_STEP:
        raise MeasurementError(f"a rail kick moved the phase by {np.max(np.abs(steps[NODE_KICKS:])):.4f} rad")
    for kind, part in (("node", slice(0, NODE_KICKS)), ("rail", slice(NODE_KICKS, None))):
        typical = np.sqrt(np.mean(steps[part] ** 2))
        if np.max(spreads[part]) > UNSETTLED * typical:
            raise MeasurementError(f"after a {kind} kick the phase still moved by {np.max(spreads[part]):.2e} rad, "
                                   f"against steps of {typical:.2e} rad rms")

    rail_gain = sensitivity.cycle_mean(rail_phases, gamma_v) / (2 * math.pi)
    print(f"isf: rail gain from the ISF {rail_gain / 1e9:.4f} GHz/V, from runs at {(rail - NUDGE) * 1e3:.2f} and "
          f"{(rail + NUDGE) * 1e3:.2f} mV {static_gain / 1e9:.4f} GHz/V", file=sys.stderr)
    if not abs(rail_gain / static_gain - 1) <= RAIL_AGREEMENT:
        raise MeasurementError(f"the rail ISF gives {rail_gain / 1e9:.4f} GHz/V, the free runs "
                               f"{static_gain / 1e9:.4f} GHz/V, over {RAIL_AGREEMENT * 100:.0f}% apart")

    # own noise: each node's ISF is n1's moved by the node's delay
    shares = delays(reference, level, period, settle / 2)
    bias, voltages = bias_points(reference, level, settle / 2)
    white, flicker, devices = node_noise(corner, includes, folder, band, rail, voltages, effort, name)
    gamma = np.array([sensitivity.interpolate(node_phases, gamma_q, bias - share) for share in shares])
    thermal, shared = sensitivity.own_phase_noise(gamma, white, flicker)
    if not thermal > 0:
        raise MeasurementError("the node noise gives no white phase noise")

    # Every device's flicker on every node is a source of its own. A device feeding two held nodes is
    # taken as two sources, which is sound only while its flicker on its lesser nodes stays small.
    contributions = {device: sensitivity.flicker_phase_noise(gamma, levels) for device, levels in devices.items()}
    upconverted = sum(contributions.values())
    if not np.sum(flicker) > 0:
        raise MeasurementError("the node noise holds no flicker")
    cross = cross_share(devices)
    if not cross <= CROSS_SHARE:
        raise MeasurementError(f"{cross * 100:.2f}% of the devices' flicker lands on nodes they do not drive most")

    harmonics = sensitivity.fourier(rail_phases, gamma_v, 8)
    result = {
        "corner": corner.name,
        "band": band,
        "rail_v": rail,
        "freq_hz": frequency,
        "period_s": period,
        "current_a": current,
        "rail_conductance_s": (high_current - low_current) / (2 * NUDGE),
        "step_s": step,
        "q_max_c": q_max,
        "node_isf": {
            "kick_c": charge,
            "phases": node_phases.tolist(),
            "gamma_q_rad_per_c": gamma_q.tolist(),
            "gamma": (gamma_q * q_max).tolist(),
            "rms": sensitivity.cycle_rms(node_phases, gamma_q * q_max),
            "mean": sensitivity.cycle_mean(node_phases, gamma_q * q_max),
            "spread_rad": spreads[:NODE_KICKS].tolist(),
        },
        "rail_isf": {
            "kick_v_s": area,
            "phases": rail_phases.tolist(),
            "gamma_v_rad_per_v_s": gamma_v.tolist(),
            "fourier_re": harmonics.real.tolist(),
            "fourier_im": harmonics.imag.tolist(),
            "spread_rad": spreads[NODE_KICKS:].tolist(),
        },
        "k_rail_hz_per_v": rail_gain,
        "k_static_hz_per_v": static_gain,
        "node_delays": shares,
        "noise": {
            "phases": bias.tolist(),
            "voltages": voltages.tolist(),
            "white_a2_per_hz": white.tolist(),
            "flicker_a2": flicker.tolist(),
            "device_flicker_a2": {device: levels.tolist() for device, levels in sorted(devices.items())
                                  if np.any(levels > 0)},
            "device_flicker_sum_ratio": float(sum(np.sum(levels) for levels in devices.values()) / np.sum(flicker)),
            "cross_share": cross,
        },
        "thermal_a": thermal,
        "flicker_b": upconverted,
        "flicker_corner_hz": upconverted / thermal,
        "flicker_b_shared": shared,
        "flicker_corner_hz_shared": shared / thermal,
        "flicker_b_by_device": {device: value for device, value in sorted(contributions.items(),
                                                                          key=lambda item: -item[1]) if value > 0},
        "points": effort.points,
        "cpu_s": effort.seconds,
    }
    (folder / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result

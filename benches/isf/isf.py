#!/usr/bin/env python3
"""The ring alone at 4 GHz: its ISF against transient phase noise with white noise on the rail at three levels."""

import concurrent.futures
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/ldo"))

import numpy as np  # noqa: E402

import ldo  # noqa: E402
from dogbench import BenchError, corner as corners, deck, isf, ngspice  # noqa: E402
from pllmeas import MeasurementError, edges, waves  # noqa: E402
from pllmeas import isf as sensitivity  # noqa: E402

# the band the logic picks for ratio 16 at tt
BAND = 3
TARGET = 4.0e9
RAILS = (0.455, 0.470)
SEARCH_RUNS = 5
SEARCH_TOLERANCE = 1e-3

# rail noise: multiples of the regulator's density at 1 MHz, one seed each
MULTIPLES = (2, 8, 32)
SEEDS = (11, 12, 13)
# PWL samples a ring cycle, off any whole ratio so the sampling grid slides along the cycle
SAMPLES_PER_CYCLE = 2.2
SETTLE_CYCLES = 12
RECORD_CYCLES = 768
SEGMENTS = 3
LOW_OFFSET = 20e6
HIGH_OFFSET = 200e6
READ_OFFSET = 100e6
HARMONICS = 8
FLOOR_MARGIN_DB = 10.0
PARALLEL = 2


def search_rail(corner, includes, folder, effort):
    """Rail for TARGET in BAND by a secant on the free-running frequency, at most SEARCH_RUNS runs."""
    tried = []
    rails = list(RAILS)
    expected = TARGET
    for index in range(SEARCH_RUNS):
        rail = rails[index] if index < len(rails) else None
        if rail is None:
            (r0, f0), (r1, f1) = tried[-2], tried[-1]
            if f1 == f0:
                raise MeasurementError("the secant met two equal frequencies")
            rail = r1 + (TARGET - f1) * (r1 - r0) / (f1 - f0)
        frequency, _ = isf.free_run(corner, includes, folder, BAND, rail, expected, effort, f"search{index}")
        print(f"isf bench: rail {rail * 1e3:.3f} mV gives {frequency / 1e9:.5f} GHz")
        tried.append((rail, frequency))
        expected = frequency
        if abs(frequency / TARGET - 1) <= SEARCH_TOLERANCE:
            return rail
    raise MeasurementError(f"no rail within {SEARCH_TOLERANCE * 100:.1f}% of {TARGET / 1e9:.1f} GHz in "
                           f"{SEARCH_RUNS} runs: " + ", ".join(f"{r * 1e3:.2f} mV {f / 1e9:.4f} GHz" for r, f in tried))


def regulator_noise(corner, includes, folder, rail, result):
    """The ldo bench's noise deck at vctrl = rail, on the ring alone's mean current, dI/dV and switched capacitance.

    The mean capacitance is taken as the charge a cycle over the rail (I / (V f)); the density is also
    printed at half and twice that, to show how little it leans on it at 1 MHz.
    """
    load = ldo.Load(band=BAND, vctrl=rail, frequency=result["freq_hz"], vreg=rail, current=result["current_a"],
                    conductance=result["rail_conductance_s"], ripple=0.0, floor=0.0, step=result["step_s"],
                    tracking=1.0)
    capacitance = result["current_a"] / (rail * result["freq_hz"])
    densities = []
    for scale in (1.0, 0.5, 2.0):
        name = f"ldo_noise_{scale:g}"
        text = ngspice.run(ldo.small_signal_deck(corner, includes, load, capacitance * scale, False, f"{name}.txt"),
                           folder, name)
        density = ngspice.printed(text, ["density"])["density"]
        if not density > 0:
            raise MeasurementError(f"regulator noise density reads {density}")
        densities.append(density)
    return densities, capacitance


def noise_samples(density, frequency, stop, seed):
    """Seeded rail samples of one-sided density `density` at low frequency; interval and rms."""
    interval = 1 / (SAMPLES_PER_CYCLE * frequency)
    sigma = math.sqrt(density / (2 * interval))
    count = int(math.ceil(stop / interval)) + 1
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    return interval, sigma, values


def noise_run(corner, includes, folder, rail, frequency, values, interval, name, effort):
    """Edge times of n1 after settling, with the rail at rail + values (straight lines between samples)."""
    stop = (SETTLE_CYCLES + RECORD_CYCLES + 1) / frequency
    points = [(index * interval, rail + value) for index, value in enumerate(values)]
    source = isf.pwl(points)

    def make(step):
        return isf.transient_deck(corner, includes, "isf", f"rail noise {name}, band {BAND}, rail {rail * 1e3:.2f} mV",
                                  BAND, rail, source, step, stop, f"{name}.txt", ["v(n1)"])

    step = isf.run(folder, name, make, isf.maximum_step(frequency), effort)
    wave = waves.read_wrdata(Path(folder) / f"{name}.txt")
    rising = edges.crossings(isf.column(wave, "time"), isf.column(wave, "v(n1)"), rail / 2)
    rising = rising[rising >= SETTLE_CYCLES / frequency]
    if len(rising) < RECORD_CYCLES * 0.95:
        raise MeasurementError(f"{name}: {len(rising)} n1 cycles, expected about {RECORD_CYCLES}")
    return rising, step


def pwl_rms(values):
    """rms of straight lines joining the samples."""
    first, second = values[:-1], values[1:]
    return float(np.sqrt(np.mean((first ** 2 + first * second + second ** 2) / 3)))


def at_read_offset(offsets, level):
    """L at READ_OFFSET from a 1/f^2 fit over the offset band."""
    return sensitivity.band_mean(offsets, level * (offsets / READ_OFFSET) ** 2, LOW_OFFSET, HIGH_OFFSET)


def worst(gaps):
    """The largest gap either way, in dB."""
    if not len(gaps):
        raise MeasurementError("no noise level to judge")
    return max(abs(gap) for gap in gaps)


def main():
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    folder = corner.folder
    effort = isf.Effort()
    figures = {}

    rail = search_rail(corner, includes, folder, effort)
    result = isf.ring_noise(corner, includes, folder, BAND, rail, "isf")
    frequency = result["freq_hz"]
    densities, capacitance = regulator_noise(corner, includes, folder, rail, result)
    regulator = densities[0]

    rail_phases = np.array(result["rail_isf"]["phases"])
    gamma_v = np.array(result["rail_isf"]["gamma_v_rad_per_v_s"])
    coefficients = sensitivity.fourier(rail_phases, gamma_v, HARMONICS)

    # the noiseless floor and three levels, two runs at a time
    stop = (SETTLE_CYCLES + RECORD_CYCLES + 1) / frequency
    jobs = {"floor": (0.0, SEEDS[0])}
    for multiple, seed in zip(MULTIPLES, SEEDS):
        jobs[f"level{multiple}"] = (regulator * multiple, seed)
    samples = {name: noise_samples(level ** 2, frequency, stop, seed) for name, (level, seed) in jobs.items()}
    samples["floor"] = (samples["floor"][0], 0.0, np.zeros_like(samples["floor"][2]))
    efforts = {name: isf.Effort() for name in jobs}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(noise_run, corner, includes, folder, rail, frequency, samples[name][2],
                                     samples[name][0], name, efforts[name]) for name in jobs}
        runs = {name: future.result() for name, future in futures.items()}

    spectra = {name: sensitivity.phase_noise(rising, SEGMENTS) for name, (rising, _) in runs.items()}
    offsets, floor = spectra["floor"]
    floor_read = at_read_offset(offsets, floor)
    gaps, nominal_gaps = [], []
    for multiple in MULTIPLES:
        name = f"level{multiple}"
        interval, sigma, values = samples[name]
        rising = runs[name][0]
        level_offsets, measured = spectra[name]

        def density(f, sigma=sigma, interval=interval):
            return sensitivity.pwl_density(f, sigma, interval)

        predicted = sensitivity.rail_phase_noise(level_offsets, frequency, coefficients, density)
        alone = sensitivity.rail_phase_noise(level_offsets, frequency, coefficients[:1], density)
        nominal_gap = 10 * math.log10(sensitivity.band_mean(level_offsets, measured / predicted, LOW_OFFSET,
                                                            HIGH_OFFSET))
        # The seeded record's own density over the band and the edges' window stands in for the nominal
        # one, because one record of some 35 bins in the band scatters by about 0.7 dB rms about it.
        window = values[int(math.ceil(rising[0] / interval)):int(rising[-1] / interval) + 1]
        realized = 10 * math.log10(sensitivity.sample_density(window, interval, LOW_OFFSET, HIGH_OFFSET)
                                   / sensitivity.band_mean(level_offsets, density(level_offsets), LOW_OFFSET,
                                                           HIGH_OFFSET))
        gap = nominal_gap - realized
        margin = 10 * math.log10(at_read_offset(level_offsets, measured) / floor_read)
        gaps.append(gap)
        nominal_gaps.append(nominal_gap)
        figures[f"{name}_nv"] = f"{jobs[name][0] * 1e9:.3f}"
        figures[f"{name}_rail_rms_mv"] = f"{pwl_rms(values) * 1e3:.3f}"
        figures[f"{name}_rail_band_db"] = f"{realized:.2f}"
        figures[f"{name}_measured_dbc"] = f"{10 * math.log10(at_read_offset(level_offsets, measured)):.2f}"
        figures[f"{name}_predicted_dbc"] = f"{10 * math.log10(at_read_offset(level_offsets, predicted)) + realized:.2f}"
        figures[f"{name}_predicted_nominal_dbc"] = f"{10 * math.log10(at_read_offset(level_offsets, predicted)):.2f}"
        figures[f"{name}_gap_db"] = f"{gap:.2f}"
        figures[f"{name}_gap_nominal_db"] = f"{nominal_gap:.2f}"
        figures[f"{name}_folding_db"] = f"{10 * math.log10(np.mean(predicted / alone)):.3f}"
        figures[f"{name}_floor_margin_db"] = f"{margin:.1f}"
        figures[f"{name}_step_ps"] = f"{runs[name][1] * 1e12:.3f}"
        figures[f"{name}_ring_ghz"] = f"{(len(rising) - 1) / (rising[-1] - rising[0]) / 1e9:.5f}"
        if margin < FLOOR_MARGIN_DB:
            print(f"isf bench: {name} stands {margin:.1f} dB above the noiseless floor, under {FLOOR_MARGIN_DB} dB",
                  file=sys.stderr)

    node = result["node_isf"]
    own = result["thermal_a"] / 1e12 + result["flicker_b"] / 1e18
    figures.update({
        "band": f"{BAND}",
        "rail_mv": f"{rail * 1e3:.3f}",
        "ring_ghz": f"{frequency / 1e9:.5f}",
        "ring_ma": f"{result['current_a'] * 1e3:.4f}",
        "ldo_noise_nv": f"{regulator * 1e9:.3f}",
        "ldo_noise_c_half_nv": f"{densities[1] * 1e9:.3f}",
        "ldo_noise_c_double_nv": f"{densities[2] * 1e9:.3f}",
        "ring_c_pf": f"{capacitance * 1e12:.3f}",
        "floor_dbc": f"{10 * math.log10(floor_read):.2f}",
        "read_offset_mhz": f"{READ_OFFSET / 1e6:.0f}",
        "k_rail_hz_per_v": f"{result['k_rail_hz_per_v']:.5g}",
        "k_static_hz_per_v": f"{result['k_static_hz_per_v']:.5g}",
        "node_isf_rms": f"{node['rms']:.4f}",
        "node_isf_mean": f"{node['mean']:.4f}",
        "q_max_fc": f"{result['q_max_c'] * 1e15:.2f}",
        "thermal_a": f"{result['thermal_a']:.5g}",
        "flicker_b": f"{result['flicker_b']:.5g}",
        "flicker_corner_hz": f"{result['flicker_corner_hz']:.5g}",
        "flicker_b_shared": f"{result['flicker_b_shared']:.5g}",
        "flicker_corner_hz_shared": f"{result['flicker_corner_hz_shared']:.5g}",
        "own_1mhz_dbc": f"{10 * math.log10(own):.2f}",
        "track_db": f"{worst(gaps):.2f}",
        "track_nominal_db": f"{worst(nominal_gaps):.2f}",
    })
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["points"] = f"{effort.points + result['points'] + sum(item.points for item in efforts.values())}"
    figures["cpu_s"] = f"{usage.ru_utime + usage.ru_stime:.1f}"
    for name, value in figures.items():
        print(f"{name} = {value}")
    short = [multiple for multiple in MULTIPLES if float(figures[f"level{multiple}_floor_margin_db"]) < FLOOR_MARGIN_DB]
    if short:
        raise MeasurementError(f"levels {short} stand less than {FLOOR_MARGIN_DB} dB above the noiseless floor")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"isf bench: {failure}")

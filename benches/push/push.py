#!/usr/bin/env python3
"""Supply pushing of the regulated oscillator: 1% VDD ripple at 10 MHz, every band at vmid and a band step either side."""

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dogbench import BenchError, corner as corners, deck, ngspice, oscillator  # noqa: E402
from pllmeas import MeasurementError, edges, pushing, waves  # noqa: E402

BANDS = range(8)
# one code bit changes from band to band, so a round releases the fewest plates
ROUND_ORDER = (0, 1, 3, 2, 6, 7, 5, 4)
OFFSETS = ("lo", "mid", "hi")
RIPPLE = 0.01
RIPPLE_FREQUENCY = 10e6
EDGE = 5e-12
NAN_RETRY_STEP = 0.6
ATTEMPTS = 3
NODES = ("n1", "n2", "n3")
START = 3e-9

# survey of the bands about vmid, no ripple
SURVEY_OFFSET = 20e-3
SURVEY_SETTLE = 0.8e-9
SURVEY_RECORD = 2.0e-9

# rippled run, every point once a round
SETTLE = 0.5e-9
# A released plate floats with the charge it held when its switch opened, which depends on where the ring
# was in its cycle and lasts for tens of nanoseconds. The code bit falls slowly, so the switch opens over
# several ring cycles and leaves the same charge on every visit.
RELEASE = 1e-9
RECORD = 1.0e-9
RECORD_CYCLES = 3
SLOWER = 0.8
ROUNDS = 5
FEWEST_CYCLES = 1
# a round advances the ripple's phase by a fraction of a period kept away from 0 and 1/2, so that the
# visits of a point spread over the period
ADVANCE = ((0.18, 0.46), (0.54, 0.82))


@dataclasses.dataclass(frozen=True)
class Dwell:
    name: str
    band: int
    vctrl: float
    start: float
    settled: float
    stop: float


def steps_of(values, times, edge=EDGE, falling=None):
    """PWL text holding values[k] from times[k] on, each change made in one edge (falling ones in their own)."""
    falling = edge if falling is None else falling
    pairs = [(0.0, values[0])]
    for value, start in zip(values[1:], times[1:]):
        if value == pairs[-1][1]:
            continue
        pairs += [(start, pairs[-1][1]), (start + (falling if value < pairs[-1][1] else edge), value)]
    return " ".join(f"{at:.6e} {value:.6g}" for at, value in pairs)


def releases(earlier, later):
    """Whether a band change opens any switch of the bank."""
    return bool(earlier & ~later)


def push_deck(corner, includes, dwells, step, ripple, title, release=RELEASE):
    starts = [dwell.start for dwell in dwells]
    stop = dwells[-1].stop
    supply = f"sin({{vdd}} {ripple * corner.vdd:.6g} {RIPPLE_FREQUENCY:g})" if ripple else "{vdd}"
    bits = []
    for bit in range(3):
        code = [float((dwell.band >> bit) & 1) for dwell in dwells]
        bits.append(f"Vcode{bit} code{bit} 0 pwl({steps_of(code, starts, falling=release)})\n"
                    f"Bband{bit} band{bit}_drive 0 v = v(vdd) * v(code{bit})\n"
                    f"Rband{bit} band{bit}_drive band{bit} 1k\nCband{bit} band{bit} 0 2f")
    control = ngspice.transient(step, stop, "push.txt", [f"v({node})" for node in NODES] + ["v(vreg)", "v(vdd)"])
    control = control.replace(" uic\n", "\n")
    # The whole cell sits on the rippled supply: the regulator, the bias cell, obuf, the enables and the
    # bank's code drivers, whose high level is VDD as in the loop.
    return deck.preamble(corner, includes, "push", title) + f"""
Vdd vdd 0 {supply}
Vctrl vctrl 0 pwl({steps_of([dwell.vctrl for dwell in dwells], starts)})
{chr(10).join(bits)}
Xbias vdd 0 0 iunit ifloor vtap vdd 0 bias
Rpump iunit 0 10k
Xldo vctrl vreg vdd ifloor vdd 0 ldo
Xring vreg n1 n2 n3 0 ring
Xbandcap n1 n2 n3 band0 band1 band2 0 bandcap
Xobuf n3 vreg clk_out clk_div vdd 0 obuf
Cdiv clk_div 0 1f
Cout clk_out 0 10f
.options rshunt={oscillator.SHUNT:g}
.ic v(n1)=0 v(n2)={dwells[0].vctrl:.6f}
""" + control


def simulate(corner, includes, dwells, ripple, name, ceiling, release=RELEASE):
    """Run the schedule; a NaN stop of the device model is run again at a shorter step."""
    points, seconds = 0, 0.0
    step = ceiling
    for _ in range(ATTEMPTS):
        try:
            text = ngspice.run(push_deck(corner, includes, dwells, step, ripple, name, release), corner.folder, name)
        except BenchError:
            log = corner.folder / f"{name}.log"
            if oscillator.failure(log) != "nan":
                raise
            used_points, used_seconds = oscillator.effort(log.read_text())
            points, seconds = points + used_points, seconds + used_seconds
            step *= NAN_RETRY_STEP
            continue
        used_points, used_seconds = ngspice.effort(text)
        wave = waves.read_wrdata(corner.folder / "push.txt")
        return wave, step, points + used_points, seconds + used_seconds
    raise BenchError(f"{name}: the device model stopped on a NaN {ATTEMPTS} times, last at a {step * 1e12:.2f} ps step")


def ceiling_of(corner):
    """The loop run's step at the corner, which already keeps ff_cold clear of the device model's NaN."""
    return min(oscillator.CEILING, deck.loop_step(corner.name))


def survey_schedule(middle):
    dwells, start, previous = [], 0.0, None
    for band in ROUND_ORDER:
        for sign in (-1, 1):
            settle = START if previous is None else SURVEY_SETTLE
            stop = start + settle + SURVEY_RECORD
            dwells.append(Dwell(f"b{band}_{sign:+d}", band, middle + sign * SURVEY_OFFSET, start, start + settle, stop))
            start, previous = stop, band
    return dwells


def band_points(middle, low, high, frequencies, gains):
    """vctrl of each band's three points: vmid and a band step either side, inside the control window.

    A band step is the vctrl change that moves the band by the spacing to its neighbour at vmid, at the
    band's own gain there. The end bands take the spacing of their one neighbour on both sides.
    """
    points = {}
    for band in BANDS:
        faster = frequencies[band - 1] if band > 0 else None
        slower = frequencies[band + 1] if band < len(BANDS) - 1 else None
        up = (faster - frequencies[band]) if faster is not None else (frequencies[band] - slower)
        down = (frequencies[band] - slower) if slower is not None else (faster - frequencies[band])
        if not (up > 0 and down > 0 and gains[band] > 0):
            raise BenchError(f"band {band}: the bands are not in order at vmid or its gain is not positive "
                             f"({', '.join(f'{value / 1e9:.3f}' for value in frequencies)} GHz)")
        points[band] = (max(low, middle - down / gains[band]), middle, min(high, middle + up / gains[band]))
    return points


def expected_frequency(middle, frequency, gain, vctrl):
    return frequency + gain * (vctrl - middle)


def round_length(dwells, frequency=RIPPLE_FREQUENCY):
    """The shortest round at least as long as its dwells whose ripple phase advance is in ADVANCE."""
    length = sum(dwells)
    period = 1 / frequency
    advance = (length / period) % 1
    if any(low <= advance <= high for low, high in ADVANCE):
        return length
    later = [low for low, _ in ADVANCE if low > advance] or [ADVANCE[0][0] + 1]
    return length + (later[0] - advance) * period


def rippled_schedule(points, surveyed, middle):
    """ROUNDS identical rounds of every point, led in by the round's last point so that every visit follows the same one."""
    order, lengths = [], []
    for band in ROUND_ORDER:
        frequency, gain = surveyed[band]
        for offset, vctrl in zip(OFFSETS, points[band]):
            slowest = SLOWER * expected_frequency(middle, frequency, gain, vctrl)
            if slowest <= 0:
                raise BenchError(f"band {band} at {vctrl * 1e3:.1f} mV: no frequency can be expected from the survey")
            order.append((f"b{band}_{offset}", band, vctrl))
            lengths.append(max(RECORD, RECORD_CYCLES / slowest))
    settles = [SETTLE + RELEASE * releases(earlier[1], later[1]) for earlier, later in zip(order[-1:] + order[:-1], order)]
    lengths = [settle + record for settle, record in zip(settles, lengths)]
    spare = (round_length(lengths) - sum(lengths)) / len(lengths)
    name, band, vctrl = order[-1]
    dwells = [Dwell("lead_in", band, vctrl, 0.0, START, START)]
    start = START
    for _ in range(ROUNDS):
        for (name, band, vctrl), settle, length in zip(order, settles, lengths):
            stop = start + length + spare
            dwells.append(Dwell(name, band, vctrl, start, start + settle, stop))
            start = stop
    return dwells


def vector(wave, name):
    if name not in wave:
        raise MeasurementError(f"the run wrote no {name}")
    return wave[name]


def ring_cycles(wave, dwell):
    """Cycle midpoints and frequencies from the rising and falling edges of all three ring nodes in a dwell."""
    time = vector(wave, "time")
    times, frequencies = [], []
    for node in NODES:
        for rising in (True, False):
            found = edges.crossings(time, vector(wave, f"v({node})"), dwell.vctrl / 2, rising)
            found = found[(found >= dwell.settled) & (found < dwell.stop - EDGE)]
            if len(found) < FEWEST_CYCLES + 1:
                raise MeasurementError(f"{dwell.name} from {dwell.settled * 1e9:.2f} to {dwell.stop * 1e9:.2f} ns: "
                                       f"{max(len(found) - 1, 0)} cycles of {node}, need {FEWEST_CYCLES}")
            middle, frequency = pushing.cycle_frequencies(found)
            times.append(middle)
            frequencies.append(frequency)
    return np.concatenate(times), np.concatenate(frequencies)


def rail_cycles(wave, dwell):
    """Means of vreg and vdd over each cycle of n1 in a dwell."""
    time = vector(wave, "time")
    found = edges.crossings(time, vector(wave, "v(n1)"), dwell.vctrl / 2)
    found = found[(found >= dwell.settled) & (found < dwell.stop - EDGE)]
    if len(found) < 2:
        raise MeasurementError(f"{dwell.name}: no whole cycle of n1 after settling")
    middle, rail = pushing.cycle_means(time, vector(wave, "v(vreg)"), found)
    _, supply = pushing.cycle_means(time, vector(wave, "v(vdd)"), found)
    return middle, rail, supply


def survey(corner, includes, middle, ceiling):
    dwells = survey_schedule(middle)
    # the survey reads frequencies to a few hundred ppm, which a fast release does not disturb
    wave, step, points, seconds = simulate(corner, includes, dwells, 0, "survey", ceiling, release=EDGE)
    found = {}
    for dwell in dwells:
        found[dwell.name] = float(np.mean(ring_cycles(wave, dwell)[1]))
    surveyed = {}
    for band in BANDS:
        below, above = found[f"b{band}_-1"], found[f"b{band}_+1"]
        surveyed[band] = ((below + above) / 2, (above - below) / (2 * SURVEY_OFFSET))
    return surveyed, step, points, seconds


def measure(wave, dwells):
    """Ratio and rejection of every point from its visits."""
    samples = {}
    for dwell in dwells:
        if dwell.name == "lead_in":
            continue
        times, frequencies = ring_cycles(wave, dwell)
        middle, rail, supply = rail_cycles(wave, dwell)
        parts = samples.setdefault(dwell.name, ([], [], [], [], []))
        for part, values in zip(parts, (times, frequencies, middle, rail, supply)):
            part.append(values)
    results = {}
    for name, parts in samples.items():
        times, frequencies, middle, rail, supply = (np.concatenate(part) for part in parts)
        frequency_mean, frequency_tone = pushing.gapped_tone(times, frequencies, RIPPLE_FREQUENCY)
        rail_mean, rail_tone = pushing.gapped_tone(middle, rail, RIPPLE_FREQUENCY)
        supply_mean, supply_tone = pushing.gapped_tone(middle, supply, RIPPLE_FREQUENCY)
        results[name] = {
            "ratio": pushing.ratio(frequency_mean, frequency_tone, supply_mean, supply_tone),
            "psrr_db": pushing.rejection_db(rail_tone, supply_tone),
            "ghz": frequency_mean / 1e9,
            "vreg_mv": rail_mean * 1e3,
            "supply_pct": abs(supply_tone) / supply_mean * 100,
        }
    return results


def main():
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    low, middle, high = deck.window(corner)

    surveyed, step, points, seconds = survey(corner, includes, middle, ceiling_of(corner))
    settings = band_points(middle, low, high, [surveyed[band][0] for band in BANDS],
                           [surveyed[band][1] for band in BANDS])
    dwells = rippled_schedule(settings, surveyed, middle)
    wave, step, used_points, used_seconds = simulate(corner, includes, dwells, RIPPLE, "rippled", step)
    points, seconds = points + used_points, seconds + used_seconds
    results = measure(wave, dwells)

    for band in BANDS:
        print(f"b{band}_vmid_ghz = {surveyed[band][0] / 1e9:.4f}")
        print(f"b{band}_kvco_ghz_per_v = {surveyed[band][1] / 1e9:.3f}")
        for offset, vctrl in zip(OFFSETS, settings[band]):
            name = f"b{band}_{offset}"
            print(f"{name}_vctrl_mv = {vctrl * 1e3:.2f}")
            print(f"{name}_ghz = {results[name]['ghz']:.4f}")
            print(f"{name}_ratio = {results[name]['ratio']:.5f}")
            print(f"{name}_psrr_db = {results[name]['psrr_db']:.2f}")
    worst_name, worst_ratio = pushing.worst({name: result["ratio"] for name, result in results.items()})
    _, worst_psrr = pushing.worst({name: result["psrr_db"] for name, result in results.items()})
    print(f"ratio = {worst_ratio:.5f}")
    print(f"worst_band = {int(worst_name[1])}")
    print(f"worst_step = {OFFSETS.index(worst_name.split('_')[1]) - 1}")
    print(f"psrr_db = {worst_psrr:.2f}")
    print(f"supply_ripple_pct = {min(result['supply_pct'] for result in results.values()):.4f}")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"rippled_ns = {dwells[-1].stop * 1e9:.1f}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"push bench: {failure}")

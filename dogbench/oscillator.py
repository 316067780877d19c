"""The regulated oscillator (bias, ldo, ring, bandcap, obuf) at a fixed vctrl, loaded as in the loop."""

import dataclasses

from dogbench import BenchError, deck, ngspice
from pllmeas import MeasurementError, edges, power, waves

STEPS = 50
CEILING = 2.5e-12
NAN_RETRY_STEP = 0.6
GUESS = 4e9
SETTLE_TIME = 3e-9
START_UP_TIME = 30e-9
SETTLE_CYCLES = 4
RECORD_CYCLES = 16
FEWEST_CYCLES = 8
FASTER = 1.05
DRIFT = 1e-3
LONGER_SETTLE = 4
ATTEMPTS = 6
# A run from rest has 10 Gohm from every node to ground (rshunt). Without it ngspice's gmin stepping
# stalls before its last step, and no operating point is found at 8 of the 40 tuning points at tt and at
# every point tried at ss_cold. The shunt stays in for the transient, where it moved the frequency by less
# than 0.001%.
SHUNT = 1e10


@dataclasses.dataclass(frozen=True)
class Point:
    band: int
    vctrl: float
    frequency: float
    vreg: float
    current: float
    step: float
    ceiling: float
    points: int
    seconds: float


def oscillator_deck(corner, includes, band, vctrl, step, stop, from_rest=True):
    bits = "\n".join(deck.driver(f"band{bit}", f"{((band >> bit) & 1) * corner.vdd:g}") for bit in range(3))
    title = f"oscillator, band {band}, vctrl {vctrl * 1e3:.1f} mV"
    # From rest there is no uic: the .ic values hold two ring nodes only while ngspice finds the operating
    # point, so the bias cell and the regulator start settled. From a uic start the bias cell takes about
    # 15 ns to settle, and until then ifloor is ten times its final value, vreg sits 8 mV high and the ring
    # runs 3.5% fast (ss_hot). Holding vreg as well stopped the first time point with a NaN at tt.
    control = ngspice.transient(step, stop, "oscillator.txt", ["v(clk_out)", "v(vreg)", "i(vdd)"])
    shunt = ""
    if from_rest:
        control = control.replace(" uic\n", "\n")
        shunt = f".options rshunt={SHUNT:g}\n"
    return deck.preamble(corner, includes, "oscillator", title) + f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
Ven en 0 {{vdd}}
{bits}
Xbias en 0 0 iunit ifloor vtap vdd 0 bias
Rpump iunit 0 10k
Xldo vctrl vreg en ifloor vdd 0 ldo
Xring vreg n1 n2 n3 0 ring
Xbandcap n1 n2 n3 band0 band1 band2 0 bandcap
Xobuf n3 vreg clk_out clk_div vdd 0 obuf
Xload clk_div half rst vdd 0 tspc2
Vrst rst 0 0
Cout clk_out 0 10f
{shunt}.ic v(n1)=0 v(n2)={vctrl:.6f}
""" + control


def maximum_step(expected, ceiling=CEILING):
    return min(1 / (STEPS * expected), ceiling)


def run_length(expected, settle_scale=1, from_rest=True, settle_time=SETTLE_TIME, settle_cycles=SETTLE_CYCLES,
               record_cycles=RECORD_CYCLES):
    """Settling time and stop time of a run for the expected frequency."""
    settle = max(settle_time if from_rest else START_UP_TIME, settle_cycles / expected) * settle_scale
    return settle, settle + record_cycles / expected


def settled_frequency(time, clock, level, settle):
    """Frequency of the rising edges after settle, and the relative change from the first half to the second."""
    rising = edges.crossings(time, clock, level)
    rising = rising[rising >= settle]
    if len(rising) < 3:
        raise MeasurementError(f"{max(len(rising) - 1, 0)} periods after {settle * 1e9:.2f} ns, need 2")
    middle = len(rising) // 2
    first = middle / (rising[middle] - rising[0])
    second = (len(rising) - 1 - middle) / (rising[-1] - rising[middle])
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])
    return float(frequency), float(second / first - 1)


def failure(log):
    """'start' when ngspice found no operating point or no first time point, 'nan' when it stopped later."""
    text = log.read_text().lower() if log.is_file() else ""
    if "operating point could not be simulated" in text or "initial timepoint" in text:
        return "start"
    if "timestep too small" in text:
        return "nan"
    return None


def effort(text):
    """Time points and CPU seconds in a log, zero for a run that stopped before its first point."""
    return ngspice.spent(text)


def measure(corner, includes, band, vctrl, expected=GUESS, ceiling=CEILING, **lengths):
    """One settled point of a tuning curve.

    A run is repeated, at most ATTEMPTS times in all, when the oscillator came out faster than its step
    allowed for, slower than its record can hold, still drifting, or when ngspice stopped on a NaN. The
    point returns the ceiling it ended with, so the next point can start there. lengths can shorten the
    settling and the record (the keywords of run_length); the defaults are the vco bench's.
    """
    name = f"oscillator_b{band}_{round(vctrl * 1e4)}"
    settle_scale, from_rest = 1, True
    points, seconds = 0, 0.0
    reasons = []
    for _ in range(ATTEMPTS):
        step = maximum_step(expected, ceiling)
        settle, stop = run_length(expected, settle_scale, from_rest, **lengths)
        log = corner.folder / f"{name}.log"
        try:
            text = ngspice.run(oscillator_deck(corner, includes, band, vctrl, step, stop, from_rest),
                               corner.folder, name)
        except BenchError:
            # The compiled BSIM-CMG has no voltage limiting and can return NaN on a wild Newton trial, from
            # which ngspice does not recover. At the start the run falls back to uic and a longer settling
            # time. Later on, mostly at a fast obuf edge, it is repeated at a shorter step.
            kind = failure(log)
            if kind is None:
                raise
            used_points, used_seconds = effort(log.read_text())
            points, seconds = points + used_points, seconds + used_seconds
            if kind == "start" and from_rest:
                reasons.append("no operating point")
                from_rest = False
            else:
                reasons.append(f"timestep too small at a {step * 1e12:.2f} ps step")
                ceiling = step * NAN_RETRY_STEP
            continue
        used_points, used_seconds = effort(text)
        points, seconds = points + used_points, seconds + used_seconds

        wave = waves.read_wrdata(corner.folder / "oscillator.txt")
        time = wave["time"]
        rising = edges.crossings(time, wave["v(clk_out)"], corner.vdd / 2)
        if len(rising[rising >= settle]) <= FEWEST_CYCLES:
            if len(rising) < 3:
                raise BenchError(f"band {band} at {vctrl * 1e3:.1f} mV: clk_out does not toggle")
            expected = (len(rising) - 1) / (rising[-1] - rising[0])
            reasons.append(f"too few cycles, about {expected / 1e9:.3f} GHz")
            continue

        frequency, drift = settled_frequency(time, wave["v(clk_out)"], corner.vdd / 2, settle)
        if frequency > FASTER * expected and step > maximum_step(frequency, ceiling):
            reasons.append(f"{frequency / 1e9:.3f} GHz against {expected / 1e9:.3f} GHz expected")
            expected = frequency
            continue
        if abs(drift) > DRIFT:
            reasons.append(f"drift of {drift * 100:.3f}% after {settle * 1e9:.1f} ns")
            settle_scale *= LONGER_SETTLE
            continue

        vreg = power.time_average(time, wave["v(vreg)"], settle, time[-1])
        current = -power.time_average(time, wave["i(vdd)"], settle, time[-1])
        return Point(band, vctrl, frequency, vreg, current, step, ceiling, points, seconds)

    raise BenchError(f"band {band} at {vctrl * 1e3:.1f} mV: no settled run in {ATTEMPTS} ({'; '.join(reasons)})")

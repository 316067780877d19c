#!/usr/bin/env python3
"""Pump current against code x vmid/Rp over mismatch seeds, with iunit from the bias cell."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, corner as corners, deck, ngspice  # noqa: E402
from pllmeas import MeasurementError, match, waves  # noqa: E402

SEEDS = range(1, 17)
CODES = (8, 30, 60)
NOMINAL_CODES = (1, 2, 4, 8, 16, 30, 32, 60, 63)
# The unit current is vmid over 222.5 kohm x kr, the bias cell's Rp in its plain form
UNIT_OHMS = 222.5e3
# off between up and dn, so no ramp passes through both sides half on
SIDES = {"up": (1, 0), "off": (0, 0), "dn": (0, 1)}
WINDOW = ("lo", "mid", "hi")
# Each state is held until the pump's replica loops settle and is read over its last part. A lead-in
# in the settled state takes the sample from the nominal settled nodes to its own. Operating points
# of single states, and a DC sweep from state to state, both stopped on NaNs of the device model.
LEAD = (30, "off", "mid")
LEAD_TIME = 300e-9
HOLD = 300e-9
RAMP = 40e-9
READ = 20e-9
MAXIMUM_STEP = 1e-9
# the compiled device model has no voltage limiting; a shorter step is the known remedy for its NaN stops
NAN_RETRY_STEPS = (MAXIMUM_STEP, 0.4 * MAXIMUM_STEP, 0.16 * MAXIMUM_STEP)
# a sample whose output loops settle slowly (a dn side near collapse under mismatch) gets longer holds
HOLDS = (HOLD, 4 * HOLD)
# a state whose current still moves by more than this between its last two reads has not settled; a side
# that carries no more than leakage (a dead trim bit) is judged by DRIFT_FLOOR instead, a tenth of the
# leakage budget, since its relative drift is noise
DRIFT = 2e-3
DRIFT_FLOOR = 1e-9
SETTLE_RAMP = 100e-9
SETTLE_STOP = 1.5e-6
SETTLE_STEPS = (0.5e-9, 0.2e-9, 0.08e-9)
# a bias cell at its zero-current state gives no usable unit
UNIT_RANGE = (0.5, 1.5)
RECORDED = ("i(vpump)", "i(viunit)", "v(xbias.vmid)")


def pin_levels(code, side):
    up, down = SIDES[side]
    levels = {f"trim{bit}": (code >> bit) & 1 for bit in range(6)}
    return levels | {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down}


def states(codes, sides):
    """The lead-in, then every code, vctrl and side; the side order turns round from one group to the next,
    so that a code or vctrl change never meets a change of side."""
    groups = [(code, label) for code in codes for label in WINDOW]
    order = [list(sides), list(sides)[::-1]]
    return [LEAD] + [(code, side, label) for index, (code, label) in enumerate(groups) for side in order[index % 2]]


def circuit(corner, includes, mismatch, sources, supply=None):
    """Bias cell into the pump, vctrl held behind a meter; sources maps each driven pin and vctrl to its level."""
    pins = "\n".join(deck.driver(name, source) for name, source in sources.items() if name != "vctrl")
    return (deck.preamble(corner, includes, "cp_match", "pump current with mismatch")
            .replace(".param mmon=0", f".param mmon={int(mismatch)}") + f"""
Vdd vdd 0 {supply or f"{corner.vdd:g}"}
{pins}
Xbias en tap0 tap1 iunit ifloor vtap vdd 0 bias
Nfloor ifloor ifloor 0 0 nmos_lvt l=20n nfin=2
Cvtap vtap 0 {{0.5p*kc}}
Viunit iunit iunit_pump 0
Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 iunit_pump pump_out vdd 0 cp
Vpump pump_out vctrl 0
Vhold vctrl 0 {sources["vctrl"]}
""")


def settle_deck(corner, includes, window, step):
    # the bias cell's operating point lands on the core's zero-current state, so a supply ramp finds the right one
    code, side, label = LEAD
    levels = pin_levels(code, side) | {"en": 1, "tap0": 0, "tap1": 0}
    sources = {name: f"{level * corner.vdd:g}" for name, level in levels.items()}
    sources["vctrl"] = f"{window[WINDOW.index(label)]:.6f}"
    ramp = f"PWL(0 0 {SETTLE_RAMP:.3e} {corner.vdd:g})"
    return circuit(corner, includes, False, sources, ramp) + ngspice.raw_transient(SETTLE_STOP, step, "settle.raw")


def settled_nodes(corner, includes, window):
    # the settling run of ff_cold stopped on a NaN at 129.75 ns at its 0.5 ns step
    retries = 0
    for step in SETTLE_STEPS:
        try:
            ngspice.run(settle_deck(corner, includes, window, step), corner.folder, "settle")
            break
        except BenchError as failure:
            if not ngspice.numerical_stop(failure, corner.folder, "settle") or step == SETTLE_STEPS[-1]:
                raise
            retries += 1
    voltages = waves.read_raw_last(corner.folder / "settle.raw")
    if not any(node.startswith("xcp.") for node in voltages) or "iunit" not in voltages:
        raise BenchError("the settling run recorded no pump or bias node")
    return {node: value for node, value in voltages.items() if "#" not in node}, retries


class Unsettled(BenchError):
    pass


def schedule(sequence, hold=HOLD):
    """Start and end time of every state."""
    times, start = [], 0.0
    for index, _ in enumerate(sequence):
        end = start + (LEAD_TIME if index == 0 else hold)
        times.append((start, end))
        start = end
    return times


def stepped(values, times):
    """A PWL source that ramps to each state's value at the start of the state."""
    points = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = times[index][0]
            points.append(f"{start:.6e} {values[index - 1]:.6g} {start + RAMP:.6e} {values[index]:.6g}")
    return f"PWL({' '.join(points)})"


def sweep_deck(corner, includes, seed, sequence, window, nodes, maximum_step=MAXIMUM_STEP, hold=HOLD):
    """One transient a sample: every state of the sequence in turn, from the nominal settled nodes."""
    times = schedule(sequence, hold)
    levels = [pin_levels(code, side) for code, side, _ in sequence]
    sources = {name: stepped([level[name] * corner.vdd for level in levels], times) for name in levels[0]}
    sources |= {"en": f"{corner.vdd:g}", "tap0": "0", "tap1": "0",
                "vctrl": stepped([window[WINDOW.index(label)] for _, _, label in sequence], times)}
    text = circuit(corner, includes, seed is not None, sources) + deck.start_train()
    if seed is not None:
        # the first .option seed of a deck wins over the header's, so the sample's own goes above it
        text = f"* dogpll cp_match sample with seed {seed}\n.option seed={seed}\n" + text
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(nodes.items()))
    return text + initial + "\n" + ngspice.transient(0.1e-9, times[-1][1], "sweep.txt", list(RECORDED), maximum_step)


def read_sweep(path, sequence, kr, hold=HOLD):
    """Per code and vctrl: up and dn currents, iunit, the unit vmid/Rp and the leakage, each read at the end of its state."""
    wave = waves.read_wrdata(path)
    missing = [name for name in RECORDED if name not in wave]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} in the record")
    time = wave["time"]
    read = {}
    for key, (start, end) in list(zip(sequence, schedule(sequence, hold)))[1:]:
        late = (time > end - READ) & (time <= end)
        early = (time > end - 2 * READ) & (time <= end - READ)
        if late.sum() < 3 or early.sum() < 3:
            raise BenchError(f"too few points at the end of state {' '.join(map(str, key))}")
        read[key] = {name: float(np.mean(wave[vector][late])) for name, vector in
                     (("pump", "i(vpump)"), ("iunit", "i(viunit)"), ("vmid", "v(xbias.vmid)"))}
        before = float(np.mean(wave["i(vpump)"][early]))
        if key[1] != "off" and abs(read[key]["pump"] - before) > max(DRIFT * abs(read[key]["pump"]), DRIFT_FLOOR):
            raise Unsettled(f"state {' '.join(map(str, key))} has not settled: "
                             f"{before * 1e6:.4f} then {read[key]['pump'] * 1e6:.4f} uA")
    rows = []
    for code, label in dict.fromkeys((code, label) for code, _, label in sequence[1:]):
        if (code, "up", label) not in read or (code, "dn", label) not in read:
            raise BenchError(f"code {code} at vctrl {label} lacks its up or dn state")
        up, down = read[code, "up", label], read[code, "dn", label]
        unit = up["vmid"] / (UNIT_OHMS * kr)
        if not UNIT_RANGE[0] < up["iunit"] / unit < UNIT_RANGE[1]:
            raise BenchError(f"iunit is {up['iunit'] * 1e6:.3f} uA against {unit * 1e6:.3f} uA: "
                             "the bias cell did not start")
        off = read.get((code, "off", label))
        rows.append({"code": code, "vctrl": label, "up": up["pump"], "dn": -down["pump"],
                     "leak": off["pump"] if off else None, "iunit": up["iunit"], "unit": unit})
    return rows


def summary(rows):
    code = [row["code"] for row in rows]
    errors, mismatch = match.current_errors(code, [row["up"] for row in rows], [row["dn"] for row in rows],
                                            [row["unit"] for row in rows])
    unit_errors = np.array([row["iunit"] / row["unit"] - 1 for row in rows])
    return errors, mismatch, unit_errors


def run_sample(corner, includes, seed, sequence, window, nodes):
    """Run one sample and read it. A run that stops on a NaN of the device model is repeated at a shorter
    step, and a sample with a state still settling at its end is repeated with longer holds."""
    name = "nominal" if seed is None else f"seed{seed}"
    retries = 0
    for hold in HOLDS:
        for step in NAN_RETRY_STEPS:
            try:
                ngspice.run(sweep_deck(corner, includes, seed, sequence, window, nodes, step, hold), corner.folder, name)
                break
            except BenchError as failure:
                if not ngspice.numerical_stop(failure, corner.folder, name) or step == NAN_RETRY_STEPS[-1]:
                    raise
                retries += 1
        try:
            return read_sweep(corner.folder / "sweep.txt", sequence, corner.kr, hold), retries
        except Unsettled as failure:
            if hold == HOLDS[-1]:
                raise BenchError(f"{name}: {failure} with {hold * 1e9:.0f} ns holds") from None
            retries += 1
        except BenchError as failure:
            raise BenchError(f"{name}: {failure}") from None


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    window = deck.window(corner)
    nodes, settle_retries = settled_nodes(corner, includes, window)

    # nominal: every code, and the leakage with both sides off
    rows, retries = run_sample(corner, includes, None, states(NOMINAL_CODES, SIDES), window, nodes)
    retries += settle_retries
    errors, mismatch, unit_errors = summary(rows)
    print(f"nominal_err_pct = {abs(match.spread(errors)[1]) * 100:.3f}")
    print(f"nominal_updn_pct = {abs(match.spread(mismatch)[1]) * 100:.3f}")
    print(f"nominal_iunit_err_pct = {match.spread(unit_errors)[1] * 100:.3f}")
    print(f"leak_na = {max(abs(row['leak']) for row in rows) * 1e9:.3f}")
    print(f"iunit_ua = {np.mean([row['iunit'] for row in rows]) * 1e6:.4f}")

    # mismatch samples
    errors, mismatch, unit_errors = [], [], []
    for seed in SEEDS:
        rows, more = run_sample(corner, includes, seed, states(CODES, SIDES), window, nodes)
        retries += more
        sample = summary(rows)
        for collected, values in zip((errors, mismatch, unit_errors), sample):
            collected.extend(values)
    for name, values in (("current", errors), ("updn", mismatch), ("iunit", unit_errors)):
        rms, worst = match.spread(values)
        print(f"{name}_rms_pct = {rms * 100:.3f}")
        print(f"{name}_worst_pct = {worst * 100:.3f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"retries = {retries}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"cp_match bench: {failure}")

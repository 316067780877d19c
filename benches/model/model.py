#!/usr/bin/env python3
"""Model bench: the blocks fitted at the corner, calibration by the real logic in the model for every ratio and
every band that calibration accepts, the sampled loop gain after trim, and references that no band can reach."""

import concurrent.futures
import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, corner as corners, deck, isf, modelrun, noise  # noqa: E402
from pllmeas import MeasurementError, fit, jitter, loop  # noqa: E402

TESTBENCH = ROOT / "benches/model/model_tb.sv"
RATIOS = {0: 12, 1: 16, 2: 20}
BANDS = range(8)
LOCK_CYCLES = 12000
# calibration is over 4354 cycles after enable, so an unreachable reference is judged well within this
UNREACHABLE_CYCLES = 6000
# unreachable references: this far beyond the fastest band at vc_hi at ratio 20, or the slowest at vc_lo at ratio 12
BEYOND = 1.10
# the pump's mismatch budget (rms), printed beside the trimmed bandwidths as a 3 sigma spread
PUMP_BUDGET = 0.033
# model runs at a time; each is one single-threaded process with its own log
MODEL_JOBS = 4
# the jitter budget's lock point is the logic's own choice at ratio 16; its ISF and noise runs go beside the
# calibrations, one process each
JITTER_SELECT = 1
NOISE_JOBS = 2

RESULT = re.compile(r"^result ratio=(\d+) band=(\d) trim=(\d+) locked=([01]) cal_fail=([01]) lock_cycles=(-?\d+) "
                    r"vctrl=(\S+) freq_hz=(\S+) assertions=(\d+)$")


def parse_result(text):
    """The one result line of a model_tb run."""
    found = [RESULT.match(line.strip()) for line in text.splitlines() if line.startswith("result")]
    if len(found) != 1 or found[0] is None:
        raise MeasurementError(f"expected one well-formed result line, found {len(found)}")
    words = found[0].groups()
    try:
        return {"ratio": int(words[0]), "band": int(words[1]), "trim": int(words[2]), "locked": words[3] == "1",
                "cal_fail": words[4] == "1", "lock_cycles": int(words[5]), "vctrl": float(words[6]),
                "freq_hz": float(words[7]), "assertions": int(words[8])}
    except ValueError as error:
        raise MeasurementError(f"garbled result line ({error})") from None


def calibrate(simulator, folder, select, band=None, reference=None):
    arguments = [simulator, f"+ratio={select}", f"+cycles={UNREACHABLE_CYCLES if reference else LOCK_CYCLES}"]
    if band is not None:
        arguments.append(f"+band={band}")
    if reference is not None:
        arguments.append(f"+fref_hz={reference:.6e}")
    name = f"model_r{RATIOS[select]}" + (f"_b{band}" if band is not None else "") + ("_x" if reference else "")
    result = parse_result(modelrun.run(arguments, folder, name))
    if result["assertions"]:
        raise BenchError(f"{name}: {result['assertions']} model assertions failed (see {name}.log)")
    return result


def inside(result, window):
    return result["locked"] and window["vc_lo"] <= result["vctrl"] <= window["vc_hi"]


def loop_figures(model, result):
    """Crossover and phase margin after trim, from the fitted blocks at the locked vctrl."""
    curve = model["bands"][result["band"]]
    code = result["trim"]
    pump = (model["pump"]["up_a"][code - 1] + model["pump"]["dn_a"][code - 1]) / 2
    blocks = dict(kvco=loop.tuning_slope(curve["vctrl"], curve["freq_hz"], result["vctrl"]), ratio=result["ratio"],
                  r1=model["filter"]["r1"], c1=model["filter"]["c1"], c2=model["filter"]["c2"],
                  pole=min(model["ldo"]["pole_hz"], model["ldo"]["pole_least_hz"]))
    bandwidth, margin = loop.crossover(model["fref"], pump=pump, **blocks)
    low = loop.crossover(model["fref"], pump=pump * (1 - 3 * PUMP_BUDGET), **blocks)[0]
    high = loop.crossover(model["fref"], pump=pump * (1 + 3 * PUMP_BUDGET), **blocks)[0]
    return {"bw": bandwidth, "pm": margin, "kvco": blocks["kvco"], "pump": pump, "bw_low": low, "bw_high": high}


def unreachable(model):
    """References above what band 0 reaches at vc_hi for ratio 20, and below band 7 at vc_lo for ratio 12."""
    fastest = max(model["bands"][0]["freq_hz"])
    slowest = min(model["bands"][-1]["freq_hz"])
    return {"above": (2, fastest / 20 * BEYOND), "below": (0, slowest / 12 / BEYOND)}


def lock_point_runs(pool, folder, model, result):
    """The ring's ISF and the regulator and pump noise at the lock point, started in pool."""
    corner = corners.from_environment()
    (folder / jitter.FILES["lock"]).write_text(json.dumps(result, indent=1) + "\n")
    frequency = result["ratio"] * model["fref"]
    # the regulator runs at unity gain, so the ring's rail is taken at the locked vctrl
    ring = pool.submit(isf.ring_noise, corner, deck.cell_includes(corner), folder, result["band"], result["vctrl"],
                       name="isf")
    runs = pool.submit(noise.lock_noise, corner, result["band"], result["vctrl"], result["trim"], frequency)
    return ring, runs


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError(f"SIGNOFF_DIR is not a folder: {folder!r}")
    folder = Path(folder)
    modelrun.fit(folder)
    print(f"fit_cpu_s = {children_seconds():.1f}")
    model = fit.read_model(folder / "model.json")
    simulator = modelrun.build(folder, TESTBENCH, "model_tb")
    window = model["window"]

    # every run is independent, so they go together and are read in order
    jobs = {(select, None, None): (select,) for select in RATIOS}
    jobs |= {(select, band, None): (select, band) for select in RATIOS for band in BANDS}
    jobs |= {(select, None, reference): (select, None, reference) for select, reference in unreachable(model).values()}
    with (concurrent.futures.ThreadPoolExecutor(MODEL_JOBS) as pool,
          concurrent.futures.ThreadPoolExecutor(NOISE_JOBS) as side):
        pending = {key: pool.submit(calibrate, simulator, folder, *arguments) for key, arguments in jobs.items()}
        point = pending[(JITTER_SELECT, None, None)].result()
        side_runs = lock_point_runs(side, folder, model, point) if inside(point, window) else None
        results = {key: future.result() for key, future in pending.items()}

    # the logic's own choice for every ratio
    locked = 0
    for select, ratio in RATIOS.items():
        result = results[(select, None, None)]
        good = inside(result, window)
        locked += good
        print(f"r{ratio}_band = {result['band']}")
        print(f"r{ratio}_trim = {result['trim']}")
        print(f"r{ratio}_locked = {int(good)}")
        print(f"r{ratio}_vctrl_mv = {result['vctrl'] * 1e3:.2f}")
    print(f"ratios_locked = {locked}")

    # every band that calibration accepts, trimmed on that band
    cases = []
    for select, ratio in RATIOS.items():
        for band in BANDS:
            result = results[(select, band, None)]
            if result["cal_fail"]:
                continue
            if not inside(result, window):
                print(f"r{ratio}_b{band}_accepted_unlocked = 1")
                cases.append((ratio, band, None))
                continue
            figures = loop_figures(model, result)
            cases.append((ratio, band, figures))
            print(f"r{ratio}_b{band}_trim = {result['trim']}")
            print(f"r{ratio}_b{band}_vctrl_mv = {result['vctrl'] * 1e3:.2f}")
            print(f"r{ratio}_b{band}_kvco_ghz_per_v = {figures['kvco'] / 1e9:.3f}")
            print(f"r{ratio}_b{band}_bw_mhz = {figures['bw'] / 1e6:.3f}")
            print(f"r{ratio}_b{band}_pm_deg = {figures['pm']:.2f}")
    trimmed = [figures for _, _, figures in cases if figures]
    if not trimmed:
        raise BenchError("no band of any ratio calibrated and locked inside the window")
    print(f"bands_accepted = {len(cases)}")
    print(f"bands_accepted_unlocked = {sum(figures is None for _, _, figures in cases)}")
    print(f"bw_min_mhz = {min(figures['bw'] for figures in trimmed) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(figures['bw'] for figures in trimmed) / 1e6:.3f}")
    print(f"pm_min_deg = {min(figures['pm'] for figures in trimmed):.2f}")
    print(f"bw_min_pump_3sigma_mhz = {min(figures['bw_low'] for figures in trimmed) / 1e6:.3f}")
    print(f"bw_max_pump_3sigma_mhz = {max(figures['bw_high'] for figures in trimmed) / 1e6:.3f}")

    # references that no band can reach
    flagged = 0
    for side, (select, reference) in unreachable(model).items():
        result = results[(select, None, reference)]
        print(f"nolock_{side}_fref_mhz = {reference / 1e6:.2f}")
        print(f"nolock_{side}_flagged = {int(result['cal_fail'] and not result['locked'])}")
        flagged += result["cal_fail"] and not result["locked"]
    print(f"nolock_flagged = {flagged}")

    (folder / "loop.json").write_text(json.dumps([{"ratio": ratio, "band": band, "figures": figures}
                                                   for ratio, band, figures in cases], indent=1) + "\n")

    # jitter budget at ratio 16's lock point (estimate from simulated sensitivities and device noise)
    # read only now, so that a failed ISF or noise run leaves the figures above printed and still fails the bench
    if side_runs is None:
        raise BenchError(f"ratio {RATIOS[JITTER_SELECT]} did not lock inside the window, so the jitter budget has "
                         "no lock point")
    ring, runs = (future.result() for future in side_runs)
    for name, value in jitter.run(folder):
        print(f"{name} = {value}")
    print(f"isf_cpu_s = {ring['cpu_s']:.1f}")
    print(f"noise_points = {runs['points']}")
    print(f"noise_cpu_s = {runs['cpu_s']:.1f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"model bench: {failure}")

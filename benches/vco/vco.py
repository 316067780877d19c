#!/usr/bin/env python3
"""Tuning curves of every band over the control window, through the regulator."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dogbench import BenchError, corner as corners, deck, oscillator  # noqa: E402
from pllmeas import MeasurementError, bands  # noqa: E402

BANDS = range(8)


def main():
    corner = corners.from_environment()
    includes = deck.cell_includes(corner)
    low, middle, high = deck.window(corner)
    settings = (low, middle, high)

    # each band is slower than the one before it, so its points set the step of the next band's
    curves = {}
    expected = [oscillator.GUESS] * len(settings)
    ceiling = oscillator.CEILING
    for band in BANDS:
        curves[band] = []
        for vctrl, guess in zip(settings, expected):
            point = oscillator.measure(corner, includes, band, vctrl, guess, ceiling)
            ceiling = point.ceiling
            curves[band].append(point)
        expected = [point.frequency for point in curves[band]]

    rows = ["corner,band,vctrl_v,vreg_v,f_ghz,i_ma,step_ps"]
    for band, points in curves.items():
        rows += [f"{corner.name},{band},{point.vctrl:.4f},{point.vreg:.4f},{point.frequency / 1e9:.4f},"
                 f"{point.current * 1e3:.4f},{point.step * 1e12:.3f}" for point in points]
        frequencies = [point.frequency for point in points]
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            (corner.folder / "tuning.csv").write_text("\n".join(rows) + "\n")
            raise BenchError(f"band {band} does not rise monotonically with vctrl: "
                             + ", ".join(f"{value / 1e9:.3f}" for value in frequencies) + " GHz")
    (corner.folder / "tuning.csv").write_text("\n".join(rows) + "\n")

    ranges = [(points[0].frequency, points[-1].frequency) for points in curves.values()]
    for band, points in curves.items():
        sensitivity = bands.supply_sensitivity([point.vreg for point in points], [point.frequency for point in points])
        gain = (points[-1].frequency - points[0].frequency) / (points[-1].vctrl - points[0].vctrl)
        print(f"band{band}_lo_ghz = {points[0].frequency / 1e9:.4f}")
        print(f"band{band}_hi_ghz = {points[-1].frequency / 1e9:.4f}")
        print(f"band{band}_window_s = {sensitivity:.3f}")
        print(f"band{band}_window_kvco_ghz_per_v = {gain / 1e9:.3f}")
        print(f"band{band}_mid_ma = {points[1].current * 1e3:.3f}")
    print(f"fmin_ghz = {min(low for low, _ in ranges) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high for _, high in ranges) / 1e9:.4f}")
    print(f"overlap_pct = {bands.overlap_pct(ranges):.2f}")
    every = [point for points in curves.values() for point in points]
    print(f"points = {sum(point.points for point in every)}")
    print(f"cpu_s = {sum(point.seconds for point in every):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        sys.exit(f"vco bench: {failure}")

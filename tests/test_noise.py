from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError, noise
from dogbench.corner import Corner
from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPECTRUM = ROOT / "tests/cases/jitter_spectrum.txt"


def corner(tmp_path):
    return Corner(name="tt", process="tt", vdd=0.7, temp=25, kr=1.0, kc=1.0, cwire=1.5e-16, sigvt=0.025,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def load():
    return noise.ldo.Load(band=3, vctrl=0.462, frequency=4.0e9, vreg=0.4627, current=4.93e-3, conductance=38e-3,
                          ripple=0.02, floor=3.5e-6, step=2.5e-12, tracking=0.998)


def cards(text):
    return [line.split() for line in text.splitlines()]


# decks

def test_regulator_deck_sweeps_vreg_noise_on_the_averaged_load(tmp_path):
    text = noise.regulator_deck(corner(tmp_path), "* cells", load(), 0.6e-12, "noise_vreg_b3.txt")
    assert "noise v(vreg) Vctrl dec 20 10000 1e+09" in text
    assert "wrdata noise_vreg_b3.txt onoise_spectrum" in text
    assert "Vctrl vctrl 0 DC 0.462000 AC 1" in text
    assert ["Xldo", "vctrl", "vreg", "en", "ifloor", "vdd_ldo", "0", "ldo"] in cards(text)
    assert ["Vsupply", "vdd", "vdd_ldo", "0"] in cards(text)
    assert "Gring_slope vreg 0 vreg 0 3.800000e-02" in text
    assert "Cring_mean vreg 0 6.000000e-13" in text
    assert ".options sparse" in text and "klu" not in text.lower()
    # the load's own current at the operating point, subtracted from the regulator's supply
    offset = 4.93e-3 - 38e-3 * 0.4627
    assert f"let load_a = {offset:.6e} + 3.800000e-02 * v(vreg)" in text
    assert text.index("\nop\n") < text.index("noise v(vreg)")
    assert text.rstrip().endswith(".end")


def test_pump_deck_has_both_sides_on_at_the_lock_code(tmp_path):
    text = noise.pump_deck(corner(tmp_path), "* cells", 26, 0.462, "noise_pump_c26.txt")
    sources = {fields[0]: fields[3] for fields in cards(text) if fields and fields[0].endswith("_drive")
               and fields[0].startswith("V")}
    # code 26 is 011010: bits 1, 3 and 4
    assert [sources[f"Vtrim{bit}_drive"] for bit in range(6)] == ["0", "0.7", "0", "0.7", "0.7", "0"]
    assert (sources["Vup_drive"], sources["Vupb_drive"], sources["Vdn_drive"], sources["Vdnb_drive"]) == (
        "0.7", "0", "0.7", "0")
    assert "Vhold vctrl 0 DC 0.462000 AC 1" in text
    assert ["Vpump", "out", "vctrl", "0"] in cards(text)
    assert ["Hsense", "sense", "0", "Vpump", "1"] in cards(text)
    assert "noise v(sense) Vhold dec 20 10000 1e+09" in text
    assert "klu" not in text.lower()


@pytest.mark.parametrize("code", [0, 64, -1])
def test_pump_deck_refuses_a_code_outside_the_trim(tmp_path, code):
    with pytest.raises(BenchError):
        noise.pump_deck(corner(tmp_path), "* cells", code, 0.462, "noise.txt")


# reader

def test_spectrum_reader_known():
    frequency, density = noise.read_spectrum(SPECTRUM)
    assert len(frequency) == 101
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e9)
    assert frequency[20] == pytest.approx(1e5)
    assert np.all(density > 0) and density[0] == pytest.approx(3.200915730653202e-11)


def garble(tmp_path, change):
    path = tmp_path / "spectrum.txt"
    path.write_text(change(SPECTRUM.read_text()))
    return path


@pytest.mark.parametrize("change", [
    lambda text: "",                                                           # empty
    lambda text: text.replace("onoise_spectrum", "inoise_spectrum", 1),         # wrong vector
    lambda text: text.replace("3.200915730653202e-11", "3.2e-11x"),            # not a number
    lambda text: text.replace("3.200915730653202e-11", "nan"),                 # NaN
    lambda text: text.replace("3.200915730653202e-11", "-3.2e-11"),            # negative density
    lambda text: "\n".join(text.splitlines()[:15]),                             # too few points
    lambda text: "\n".join(text.splitlines()[:60]),                             # stops short of 1 GHz
    lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[30:]),     # starts above 10 kHz
    lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[2:3] + text.splitlines()[1:2]
                           + text.splitlines()[3:]),                            # frequency not increasing
    lambda text: text.replace("3.200915730653202e-11", "3.2e-11 1.0"),         # extra column
])
def test_spectrum_reader_garbled_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(garble(tmp_path, change))


def test_spectrum_reader_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "none.txt")


def test_noise_runs_count_ngspice_analysis_time():
    effort = noise.Effort()
    effort.add("Transient timepoints = 100\nTransient analysis time = 2.5\n")
    effort.add_analysis("Total analysis time (seconds) = 0.75\n", "noise_vreg_b3")
    assert (effort.points, effort.runs, effort.seconds) == (100, 2, pytest.approx(3.25))
    with pytest.raises(BenchError):
        effort.add_analysis("dogbench: run finished\n", "noise_pump_c26")
    assert "rusage time" in noise.pump_deck(Corner(name="tt", process="tt", vdd=0.7, temp=25, kr=1.0, kc=1.0,
                                                   cwire=1.5e-16, sigvt=0.025, header=Path("h"), netlist=Path("n"),
                                                   folder=Path(".")), "* cells", 26, 0.462, "noise.txt")


def test_the_load_run_is_told_the_lock_frequency_and_leaves_the_ldo_bench_alone(tmp_path, monkeypatch):
    seen = {}

    class Stop(Exception):
        pass

    def measure_load(corner, includes, band, vctrl, effort, expected=None, slowest=None):
        seen.update(band=band, expected=expected, slowest=slowest)
        raise Stop

    guesses, slowest = dict(noise.ldo.GUESS), dict(noise.ldo.SLOWEST)
    monkeypatch.setattr(noise.ldo, "measure_load", measure_load)
    with pytest.raises(Stop):
        noise.run_regulator(corner(tmp_path), "", 3, 0.462, 4.0e9, noise.Effort())
    assert seen == {"band": 3, "expected": 4.0e9, "slowest": 2.0e9}
    assert noise.ldo.GUESS == guesses and noise.ldo.SLOWEST == slowest and 3 not in noise.ldo.GUESS

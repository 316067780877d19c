import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError
from dogbench.corner import Corner
from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("ldo_bench", ROOT / "benches/ldo/ldo.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def corner(tmp_path):
    return Corner(name="ss_cold", process="ss", vdd=0.665, temp=-40, kr=1.15, kc=1.1, cwire=1.5e-16, sigvt=0.025,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def load(band=7):
    return bench.Load(band=band, vctrl=0.34, frequency=0.7e9, vreg=0.3412, current=0.77e-3, conductance=15e-3,
                      ripple=0.03, floor=3.5e-6, step=2.5e-12, tracking=0.998)


# open-loop copy of the cell

def test_open_copy_brings_out_the_nin1_gate_only():
    text = (CASES / "ldo_cell.spice").read_text()
    copy = bench.open_loop_cell(text)
    lines = copy.splitlines()
    assert lines[0] == ".subckt ldo_open vref vreg en ifloor vdd vss fb"
    original = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")][1:]
    devices = [line for line in lines[1:] if not line.startswith("*")]
    changed = [(old, new) for old, new in zip(original, devices) if old != new]
    assert len(devices) == len(original) and devices[-1] == ".ends"
    assert len(changed) == 1
    assert changed[0][1].split()[:4] == ["Nin1", "mir", "fb", "tail"]
    assert changed[0][0].split()[2] == "vreg"


@pytest.mark.parametrize("garble", ["no_nin1", "two_cells", "gate_elsewhere", "no_cell"])
def test_open_copy_refuses_an_unexpected_cell(garble):
    text = (CASES / "ldo_cell.spice").read_text()
    if garble == "no_nin1":
        text = text.replace("Nin1 ", "Nin9 ")
    elif garble == "two_cells":
        text = text + text
    elif garble == "gate_elsewhere":
        text = text.replace("Nin1 mir vreg tail", "Nin1 mir vref tail")
    else:
        text = text.replace(".subckt ldo ", ".subckt regulator ")
    with pytest.raises(BenchError):
        bench.open_loop_cell(text)


# decks

def test_noise_deck_has_no_klu_and_the_averaged_load(tmp_path):
    text = bench.small_signal_deck(corner(tmp_path), "* cells", load(), 0.5e-12, False, "noise_b7.txt")
    assert not any("klu" in line.lower() for line in text.splitlines() if not line.startswith(".include"))
    assert re.search(r"(?m)^\.options sparse\b", text)
    assert re.search(r"(?m)^noise v\(vreg\) Vctrl lin 1 1e\+06 1e\+06$", text)
    assert "Xring" not in text and "Xbandcap" not in text
    # the stand-in carries the measured mean current at the measured rail
    offset = float(re.search(r"(?m)^Iring_mean vreg 0 DC (\S+)$", text)[1])
    slope = float(re.search(r"(?m)^Gring_slope vreg 0 vreg 0 (\S+)$", text)[1])
    assert offset + slope * 0.3412 == pytest.approx(0.77e-3, rel=1e-5)
    assert slope == pytest.approx(15e-3)
    assert re.search(r"(?m)^Cring_mean vreg 0 5\.0+e-13$", text)
    assert re.search(r"(?m)^\* averaged ring load", text)


def test_loop_deck_breaks_the_loop_at_the_nin1_gate(tmp_path):
    text = bench.small_signal_deck(corner(tmp_path), "* cells", load(), 0.5e-12, True, "loop_b7.txt")
    assert re.search(r"(?m)^Xldo vctrl vreg en ifloor vdd 0 fb ldo_open$", text)
    assert re.search(r"(?m)^Vinj fb vreg DC 0 AC 1$", text)
    assert "-v(vreg)/v(fb)" in text
    assert "Gring_slope" in text


def test_tone_chain_runs_from_vreg_to_the_gate():
    lines = bench.tone_chain([1e8, 2e8, 3e8]).splitlines()
    nodes = [line.split()[1:3] for line in lines]
    assert nodes == [["tone1", "vreg"], ["tone2", "tone1"], ["fb", "tone2"]]
    assert all(f"SIN(0 {bench.TONE_AMPLITUDE:g} " in line for line in lines)


def test_band_switch_drives_only_the_changed_bit(tmp_path):
    text = bench.band_bits(corner(tmp_path), 7, (6, 5e-9, 10e-9))
    sources = dict(re.findall(r"(?m)^Vband(\d)_drive band\d_drive 0 PWL\((.*)\)$", text))
    assert sorted(sources) == ["0", "1", "2"]
    levels = {bit: [float(value) for value in source.split()[1::2]] for bit, source in sources.items()}
    times = [float(value) for value in sources["0"].split()[0::2]]
    assert levels["0"] == [0.665, 0.665, 0.0, 0.0, 0.665]
    assert times[1:] == pytest.approx([5e-9, 5.025e-9, 10e-9, 10.025e-9])
    assert set(levels["1"]) == {0.665} and set(levels["2"]) == {0.665}


# readers

def test_sweep_is_read():
    frequency, gain = bench.read_sweep(CASES / "ldo_sweep.txt")
    assert len(frequency) == 4 and frequency[0] == 1e6
    assert gain[0] == pytest.approx(81.30944183854812 - 2.223413048024677j)


@pytest.mark.parametrize("name", ["ldo_sweep_garbled.txt", "ldo_missing.txt", "wrdata_rc.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(MeasurementError):
        bench.read_sweep(CASES / name)


def test_agreement_finds_a_known_offset():
    frequency = np.logspace(6, 12, 301)
    loop = (frequency, 100 / ((1 + 1j * frequency / 20e6) * (1 + 1j * frequency / 5e9)))
    tones = [1e8, 2e8, 3e8]
    exact = [100 / ((1 + 1j * f / 20e6) * (1 + 1j * f / 5e9)) for f in tones]
    worst_db, worst_deg = bench.agreement(loop, tones, exact)
    assert worst_db < 0.01 and worst_deg < 0.05
    # 1.5 dB low at the second tone and 7 deg late at the third
    moved = [exact[0], exact[1] * 10 ** (-1.5 / 20), exact[2] * np.exp(-1j * math.radians(7))]
    worst_db, worst_deg = bench.agreement(loop, tones, moved)
    assert worst_db == pytest.approx(1.5, abs=0.01)
    assert worst_deg == pytest.approx(7.0, abs=0.05)


def test_bench_without_a_corner_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches/ldo/ldo.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "ldo bench" in done.stderr

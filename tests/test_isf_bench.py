import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError
from dogbench import isf as ring
from dogbench.corner import Corner
from pllmeas import MeasurementError
from pllmeas import isf as sensitivity

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("isf_bench", ROOT / "benches/isf/isf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def corner(tmp_path):
    return Corner(name="tt", process="tt", vdd=0.7, temp=25, kr=1.0, kc=1.0, cwire=1.5e-16, sigvt=0.025,
                  header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


# decks

def test_ring_deck_drives_the_rail_from_the_bench(tmp_path):
    text = ring.transient_deck(corner(tmp_path), "* cells", "isf", "free run", 3, 0.462, "DC 0.462000", 1.25e-12,
                               10e-9, "free.txt", ["v(n1)", "i(vrail)"])
    assert re.search(r"(?m)^Vrail vreg 0 DC 0\.462000$", text)
    assert "Xldo" not in text
    assert re.search(r"(?m)^Xobuf n3 vreg clk_out clk_div vdd 0 obuf$", text)
    levels = dict(re.findall(r"(?m)^Vband(\d)_drive band\d_drive 0 (\S+)$", text))
    assert levels == {"0": "0.7", "1": "0.7", "2": "0"}
    assert re.search(r"(?m)^\.options method=trap$", text)
    assert re.search(r"(?m)^tran 1\.250e-12 1\.000000e-08 0 1\.250e-12$", text)


def pwl_values(text):
    body = text.split("PWL(")[1].replace("\n+", " ").rstrip(")")
    return [float(value) for value in body.split()]


def test_kick_twin_has_the_same_corners_at_zero_height():
    starts = ring.kick_schedule(4e9, 3e-9)
    assert len(starts) == ring.NODE_KICKS + ring.RAIL_KICKS
    supply, node = ring.kick_sources(starts, 0.46, 4e-15, True)
    quiet_supply, quiet_node = ring.kick_sources(starts, 0.46, 4e-15, False)
    kicked_supply, twin_supply = pwl_values(supply), pwl_values(quiet_supply)
    assert kicked_supply[0::2] == twin_supply[0::2]
    assert pwl_values(node)[0::2] == pwl_values(quiet_node)[0::2]
    assert set(twin_supply[1::2]) == {0.46}
    assert set(pwl_values(quiet_node)[1::2]) == {0.0}


def test_kick_areas():
    starts = ring.kick_schedule(4e9, 3e-9)
    _, node = ring.kick_sources(starts, 0.46, 4e-15, True)
    values = pwl_values(node)
    time, current = np.array(values[0::2]), np.array(values[1::2])
    total = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
    assert total == pytest.approx(ring.NODE_KICKS * 4e-15, rel=1e-5)
    supply, _ = ring.kick_sources(starts, 0.46, 4e-15, True)
    values = pwl_values(supply)
    time, rail = np.array(values[0::2]), np.array(values[1::2]) - 0.46
    area = np.sum(np.diff(time) * (rail[1:] + rail[:-1]) / 2)
    assert area == pytest.approx(ring.RAIL_KICKS * ring.RAIL_KICK_HEIGHT * (ring.RAIL_KICK_RISE + ring.RAIL_KICK_TOP),
                                 rel=1e-4)


def test_kicks_are_spread_over_the_cycle_and_kept_apart():
    frequency = 4e9
    starts = ring.kick_schedule(frequency, 3e-9)
    node = (starts[:ring.NODE_KICKS] - 3e-9) * frequency % 1
    assert sorted(np.round(node * ring.NODE_KICKS)) == list(range(ring.NODE_KICKS))
    assert np.min(np.diff(starts)) * frequency > ring.KICK_CYCLES - 1


def test_noise_deck_holds_the_nodes_and_reads_every_spectrum(tmp_path):
    text = ring.noise_deck(corner(tmp_path), "* cells", 3, 0.462, [0.1, 0.2, 0.3], "isf_noise_p04")
    assert not any("klu" in line.lower() for line in text.splitlines() if not line.startswith(".include"))
    assert re.search(r"(?m)^\.options sparse\b", text)
    assert re.search(r"(?m)^Vhold_n2 n2 0 DC 0\.200000$", text)
    assert re.search(r"(?m)^Hsense_n3 sense_n3 0 Vhold_n3 1$", text)
    assert re.search(r"(?m)^Vrail vreg 0 DC 0\.462000 AC 1$", text)
    assert "alter" not in text
    records = re.findall(r"(?m)^wrdata (\S+) noise(\d+)\.onoise_spectrum$", text)
    assert records == [("isf_noise_p04_n1.txt", "1"), ("isf_noise_p04_n2.txt", "3"), ("isf_noise_p04_n3.txt", "5")]
    # every device's share, from the spectrum plot of each node
    assert re.findall(r"(?m)^noise v\(sense_(n\d)\) Vrail dec 1 10000 1e\+09 1$", text) == ["n1", "n2", "n3"]
    assert re.findall(r"(?m)^setplot noise(\d+)\nwrite (\S+)$", text) == [
        ("1", "isf_noise_p04_n1.raw"), ("3", "isf_noise_p04_n2.raw"), ("5", "isf_noise_p04_n3.raw")]
    assert re.search(r"(?m)^set filetype=ascii$", text)


def fake_point_noise(bad, always=False):
    calls = []

    def point(corner, includes, folder, band, rail, levels, effort, name):
        calls.append((name, list(levels)))
        index = int(name.split("_p")[1][:2])
        wild = index == bad and (always or not name.endswith("again"))
        devices = {"pmos": [1e-16 * (index < 8), 0.0, 0.0], "nmos": [1e-16 * (index >= 8), 0.0, 0.0]}
        return [1e-21 * (1 + index / 16), 3e-13 if wild else 1.2e-21, 1e-21], [1e-16, 2e-16, 3e-16], devices

    return point, calls


def test_a_wild_noise_point_is_run_again_nearer_mid_rail(monkeypatch):
    point, calls = fake_point_noise(6)
    monkeypatch.setattr(ring, "point_noise", point)
    voltages = np.tile([0.44, 0.006, 0.31], (16, 1))
    white, flicker, devices = ring.node_noise(None, None, None, 3, 0.46, voltages, ring.Effort(), "isf")
    assert len(calls) == 17 and calls[-1][0] == "isf_noise_p06_again"
    assert calls[-1][1] == pytest.approx([0.438, 0.008, 0.308])
    assert white[1, 6] == pytest.approx(1.2e-21)
    assert white[0].tolist() == pytest.approx([1e-21 * (1 + index / 16) for index in range(16)])
    assert flicker[2].tolist() == [3e-16] * 16
    assert devices["pmos"][0].tolist() == [1e-16] * 8 + [0.0] * 8
    assert devices["nmos"][0].tolist() == [0.0] * 8 + [1e-16] * 8
    assert not np.any(devices["pmos"][1:])


def test_a_point_with_other_devices_fails(monkeypatch):
    def point(corner, includes, folder, band, rail, levels, effort, name):
        devices = {"pmos": [1e-16, 0.0, 0.0]}
        if name.endswith("p05"):
            devices["extra"] = [1e-16, 0.0, 0.0]
        return [1e-21] * 3, [1e-16] * 3, devices

    monkeypatch.setattr(ring, "point_noise", point)
    with pytest.raises(MeasurementError):
        ring.node_noise(None, None, None, 3, 0.46, np.tile([0.44, 0.006, 0.31], (16, 1)), ring.Effort(), "isf")


def test_cross_share_counts_flicker_off_each_device_s_own_node():
    own = np.zeros((3, 16))
    own[1] = 1e-16
    assert ring.cross_share({"pmos": own, "nmos": 2 * own}) == 0.0
    spread = own.copy()
    spread[2] = 0.5e-16
    # a third of the spread device's flicker is off its node, a quarter of all flicker with the other device
    assert ring.cross_share({"spread": spread}) == pytest.approx(1 / 3)
    assert ring.cross_share({"spread": spread, "own": own * 0.5}) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        ring.cross_share({})
    with pytest.raises(MeasurementError):
        ring.cross_share({"pmos": np.zeros((3, 16))})


def test_a_numerical_stop_repeats_both_kick_runs_at_a_shorter_step(monkeypatch):
    calls = []

    def run(folder, name, make, step, effort):
        calls.append((name, step))
        if name.endswith("kicked") and len(calls) <= 2:
            raise BenchError(f"ngspice {name} stopped on a NaN")
        return step

    monkeypatch.setattr(ring, "run", run)
    monkeypatch.setattr(ring.waves, "read_wrdata", lambda path: {"path": str(path)})
    _, reference, kicked, step = ring.kick_runs(None, None, "folder", 3, 0.46, 4e9, 4e-15, ring.Effort(), "isf")
    assert step == pytest.approx(ring.maximum_step(4e9) * ring.NAN_RETRY_STEP)
    assert sorted(calls) == sorted([("isf_reference", ring.maximum_step(4e9)), ("isf_kicked", ring.maximum_step(4e9)),
                                    ("isf_reference", step), ("isf_kicked", step)])
    assert reference["path"].endswith("isf_reference.txt") and kicked["path"].endswith("isf_kicked.txt")


def test_a_noise_point_wild_twice_fails(monkeypatch):
    point, _ = fake_point_noise(3, always=True)
    monkeypatch.setattr(ring, "point_noise", point)
    with pytest.raises(MeasurementError):
        ring.node_noise(None, None, None, 3, 0.46, np.tile([0.44, 0.006, 0.31], (16, 1)), ring.Effort(), "isf")


# readers

def test_spectrum_is_read():
    frequency, density = ring.read_spectrum(CASES / "isf_spectrum.txt")
    assert len(frequency) == 6 and frequency[0] == 1e4
    assert density[-1] == pytest.approx(2.565111769320456e-11)


@pytest.mark.parametrize("case", ["isf_spectrum_garbled.txt", "isf_spectrum_header_only.txt",
                                  "isf_spectrum_wrong_vector.txt", "isf_spectrum_missing.txt"])
def test_bad_spectrum_fails(case):
    with pytest.raises(MeasurementError):
        ring.read_spectrum(CASES / case)


def cycle_wave(frequency=4e9, cycles=12, rail=0.46, points=200):
    time = np.arange(cycles * points + 1) / (points * frequency)
    phase = 2 * np.pi * frequency * time
    wave = {"time": time, "i(vrail)": -5e-3 * np.ones_like(time)}
    # n2 lags n1 by 2/3 of a cycle and n3 by 1/3, as in a three-stage ring
    for node, share in zip(ring.NODES, (0.0, 2 / 3, 1 / 3)):
        wave[f"v({node})"] = rail / 2 - rail / 2 * np.cos(phase - 2 * np.pi * share + np.pi / 2)
    return wave


def test_node_delays_follow_the_waveform():
    wave = cycle_wave()
    shares = ring.delays(wave, 0.23, 0.25e-9, 1e-9)
    assert shares == pytest.approx([0.0, 2 / 3, 1 / 3], abs=1e-3)


def test_bias_points_start_at_the_rising_n1_edge():
    wave = cycle_wave()
    phases, voltages = ring.bias_points(wave, 0.23, 1e-9)
    assert len(phases) == ring.BIAS_POINTS and phases[0] == 0
    assert voltages[0, 0] == pytest.approx(0.23, abs=1e-3)
    assert voltages[ring.BIAS_POINTS // 4, 0] == pytest.approx(0.46, abs=2e-3)


def test_settled_frequency_and_current():
    frequency, current = ring.settled(cycle_wave(frequency=3.7e9), 0.46, 1e-9)
    assert frequency == pytest.approx(3.7e9, rel=1e-5)
    assert current == pytest.approx(5e-3)


def test_a_missing_vector_fails():
    wave = cycle_wave()
    del wave["i(vrail)"]
    with pytest.raises(MeasurementError):
        ring.settled(wave, 0.46, 1e-9)
    wave = cycle_wave()
    del wave["v(n3)"]
    with pytest.raises(MeasurementError):
        ring.all_edges(wave, 0.23)


def test_a_failed_run_raises(tmp_path, monkeypatch):
    def failed(deck, folder, name):
        raise BenchError(f"ngspice {name} exited 1")

    monkeypatch.setattr(ring.ngspice, "run", failed)
    with pytest.raises(BenchError):
        ring.ring_noise(corner(tmp_path), "* cells", tmp_path, 3, 0.462)


# bench arithmetic

def test_secant_finds_the_rail_and_gives_up(monkeypatch):
    calls = []

    def linear(corner, includes, folder, band, rail, expected, effort, name):
        calls.append(rail)
        return 4.0e9 + 18e9 * (rail - 0.4615) + 2e10 * (rail - 0.4615) ** 2, 5e-3

    monkeypatch.setattr(bench.isf, "free_run", linear)
    rail = bench.search_rail(None, None, None, ring.Effort())
    assert rail == pytest.approx(0.4615, abs=0.2e-3)
    assert len(calls) <= bench.SEARCH_RUNS

    monkeypatch.setattr(bench.isf, "free_run", lambda *args: (2.0e9 + 1e8 * len(calls), 5e-3))
    with pytest.raises(MeasurementError):
        bench.search_rail(None, None, None, ring.Effort())


def test_noise_samples_have_the_asked_density():
    interval, sigma, values = bench.noise_samples(1e-14, 4e9, 200e-9, 11)
    assert interval == pytest.approx(1 / (bench.SAMPLES_PER_CYCLE * 4e9))
    assert sensitivity.pwl_density(0.0, sigma, interval) == pytest.approx(1e-14)
    assert np.std(values) == pytest.approx(sigma, rel=0.05)
    again = bench.noise_samples(1e-14, 4e9, 200e-9, 11)[2]
    other = bench.noise_samples(1e-14, 4e9, 200e-9, 12)[2]
    assert np.array_equal(values, again) and not np.array_equal(values, other)


def test_pwl_rms():
    assert bench.pwl_rms(np.array([1.0, -1.0, 1.0, -1.0])) == pytest.approx(math.sqrt(1 / 3))
    assert bench.pwl_rms(np.array([2.0, 2.0, 2.0])) == pytest.approx(2.0)


def test_read_offset_from_the_band():
    offsets = np.arange(1, 400) * 1e6
    level = 3e-12 * (bench.READ_OFFSET / offsets) ** 2
    assert bench.at_read_offset(offsets, level) == pytest.approx(3e-12)
    assert bench.at_read_offset(offsets, 2 * level) == pytest.approx(6e-12)


def test_worst_gap_either_way_and_in_both_orders():
    assert bench.worst([0.3, -2.5, 1.0]) == pytest.approx(2.5)
    assert bench.worst([1.0, -2.5, 0.3][::-1]) == pytest.approx(2.5)
    assert bench.worst([-0.2, 3.1]) == pytest.approx(3.1)
    assert bench.worst([3.1, -0.2]) == pytest.approx(3.1)
    with pytest.raises(MeasurementError):
        bench.worst([])

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasurementError, jitter

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/jitter_budget"
CARRIER = 4e9


def first_order(frequency, corner):
    """Loop gain of a first-order loop crossing unity at corner: the VCO noise sees a one-pole high-pass."""
    return corner / (1j * np.asarray(frequency))


def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def edit(folder, name, change):
    path = folder / name
    table = json.loads(path.read_text())
    change(table)
    path.write_text(json.dumps(table))


def figures_of(folder):
    return dict(jitter.run(folder))


# known answers of the transfers

def test_white_fm_through_a_first_order_high_pass_integrates_to_the_closed_form():
    thermal, corner = 1e3, 10e6

    def ssb(frequency):
        return np.abs(jitter.high_pass(first_order(frequency, corner))) ** 2 * jitter.ring_phase_noise(
            frequency, thermal, 0.0)

    closed = math.sqrt(2 * thermal / corner * (math.atan(125e6 / corner) - math.atan(1e6 / corner)))
    assert jitter.integrated_jitter(ssb, CARRIER) == pytest.approx(closed / (2 * math.pi * CARRIER), rel=0.01)


def test_integration_runs_from_1_to_125_mhz_and_counts_both_sidebands():
    level = 1e-12
    seen = []

    def flat(frequency):
        seen.append((frequency[0], frequency[-1]))
        return np.full(len(frequency), level)

    expected = math.sqrt(2 * level * (125e6 - 1e6)) / (2 * math.pi * CARRIER)
    assert jitter.integrated_jitter(flat, CARRIER) == pytest.approx(expected, rel=1e-6)
    assert seen == [(pytest.approx(1e6, rel=1e-12), pytest.approx(125e6, rel=1e-12))]

    # 1/f^2 weights the low limit, so a limit moved by 2 either way would show
    def falling(frequency):
        return 1e3 / frequency ** 2

    expected = math.sqrt(2 * 1e3 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * CARRIER)
    assert jitter.integrated_jitter(falling, CARRIER) == pytest.approx(expected, rel=1e-6)


def test_a_negative_or_broken_spectrum_fails_the_integral():
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(lambda frequency: -np.ones(len(frequency)), CARRIER)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(lambda frequency: np.full(len(frequency), np.nan), CARRIER)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(lambda frequency: np.ones(3), CARRIER)


def test_rail_noise_follows_the_supply_to_phase_noise_relation():
    # K = 1 GHz/V and 10 nV/rtHz: L(1 MHz) = 1e18 * 1e-16 / (2 * 1e12)
    assert jitter.rail_phase_noise(1e6, 1e9, 1e-8) == pytest.approx(5e-11)
    assert jitter.rail_phase_noise(2e6, 1e9, 1e-8) == pytest.approx(5e-11 / 4)


def test_ring_noise_has_a_thermal_and_a_flicker_term():
    assert jitter.ring_phase_noise(1e6, 1e3, 0.0) == pytest.approx(1e-9)
    assert jitter.ring_phase_noise(1e6, 0.0, 1e9) == pytest.approx(1e-9)
    assert jitter.ring_phase_noise(1e5, 0.0, 1e9) == pytest.approx(1e-6)


def test_resistor_transfer_at_dc_and_high_frequency():
    r1, c1, c2 = 1.25e3, 53e-12, 2.65e-12
    assert jitter.resistor_filter([1.0], r1, c1, c2)[0] == pytest.approx(c1 / (c1 + c2), rel=1e-6)
    high = 100e9
    assert jitter.resistor_filter([high], r1, c1, c2)[0] == pytest.approx(1 / (2j * math.pi * high * r1 * c2),
                                                                          rel=1e-3)

    # phase noise below the loop: 4kTR through C1/(C1+C2), a flat regulator and the tuning slope
    kvco, temperature, frequency = 18e9, 25.0, 1e3
    expected = (4 * 1.380649e-23 * 298.15 * r1 * (c1 / (c1 + c2)) ** 2 * kvco ** 2 / frequency ** 2 / 2)
    assert jitter.resistor_phase_noise([frequency], r1, c1, c2, 5e9, kvco, temperature)[0] == pytest.approx(
        expected, rel=1e-6)
    hot = jitter.resistor_phase_noise([frequency], r1, c1, c2, 5e9, kvco, 125.0)[0]
    assert hot / expected == pytest.approx(398.15 / 298.15, rel=1e-9)


def test_pump_in_band_level_is_2pi_over_icp_times_n_times_its_current():
    density, pump, ratio = 8e-12, 52e-6, 16
    in_band = abs(jitter.low_pass(np.array([1e6]), np.array([1e6]))[0]) ** 2
    level = in_band * jitter.pump_phase_noise(density, 1.0, pump, ratio)
    assert math.sqrt(2 * level) == pytest.approx(2 * math.pi / pump * ratio * density, rel=1e-5)
    assert jitter.pump_phase_noise(density, 0.25, pump, ratio) == pytest.approx(
        jitter.pump_phase_noise(density, 1.0, pump, ratio) / 4)


def test_the_budget_puts_the_pump_in_band_and_the_ring_behind_the_high_pass(tmp_path):
    inputs = jitter.read_inputs(case(tmp_path))
    budget = jitter.Budget(inputs)
    model = inputs["model"]
    blocks = budget.blocks
    spectra = budget.spectra(np.array([1e4, 200e3]))

    duty = model["pfd"]["reset_pulse_s"] * model["fref"]
    expected = (8e-12) ** 2 * duty * (2 * math.pi * 16 / blocks["pump"]) ** 2 / 2
    assert spectra["pump"][0] == pytest.approx(expected, rel=0.01)

    # far inside the loop the ring's own noise is suppressed by |L|^2
    ring = jitter.ring_phase_noise(1e4, 1e3, 2e9)
    assert spectra["ring"][0] < ring * 1e-4
    assert blocks["pump"] == pytest.approx((model["pump"]["up_a"][25] + model["pump"]["dn_a"][25]) / 2)


def test_fom_n_from_a_known_output_noise_and_current():
    # 5.9 nV/rtHz at 5 uA: -10 log(3.481e-17) - 5 log(5)
    assert jitter.fom_n(5.9e-9, 5e-6) == pytest.approx(164.583 - 3.495, abs=0.01)
    assert jitter.fom_n(5.9e-9, 50e-6) == pytest.approx(jitter.fom_n(5.9e-9, 5e-6) - 5.0)
    # twice the share's jitter needs half the density, 6 dB more
    assert jitter.fom_n_needed(5.9e-9, 5e-6, 4e-12, 2e-12) == pytest.approx(jitter.fom_n(5.9e-9, 5e-6) + 6.0206,
                                                                         abs=1e-3)
    assert jitter.fom_n_needed(5.9e-9, 5e-6, 1e-12, 2e-12) < jitter.fom_n(5.9e-9, 5e-6)
    with pytest.raises(MeasurementError):
        jitter.fom_n(0.0, 5e-6)


def test_worst_source_in_both_orders():
    assert jitter.worst({"regulator": 2.0, "r1": 1.0}) == ("regulator", 2.0)
    assert jitter.worst({"r1": 1.0, "regulator": 2.0}) == ("regulator", 2.0)
    assert jitter.worst({"ring": 0.5, "pump": 0.7}) == ("pump", 0.7)
    assert jitter.worst({"pump": 0.7, "ring": 0.5}) == ("pump", 0.7)
    with pytest.raises(MeasurementError):
        jitter.worst({})


# the budget from a folder

def test_budget_sources_add_as_powers_and_scale_with_their_densities(tmp_path):
    folder = case(tmp_path)
    figures = {name: float(value) for name, value in figures_of(folder).items()}
    parts = [figures[f"jitter_{name}_ps"] for name in jitter.SOURCES]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-3)
    assert figures["jitter_worst_ps"] == max(parts)
    assert figures["regulator_noise_1mhz_nv"] == pytest.approx(3.0)
    assert figures["regulator_iq_ua"] == pytest.approx(375.0)
    assert figures["fom_n_db"] == pytest.approx(-10 * math.log10(9e-18) - 5 * math.log10(375), abs=0.01)

    edit(folder, "noise.json", lambda table: table["regulator"].update(density_v=[6e-9] * 21))
    doubled = {name: float(value) for name, value in figures_of(folder).items()}
    assert doubled["jitter_regulator_ps"] == pytest.approx(2 * figures["jitter_regulator_ps"], rel=2e-3)
    assert doubled["jitter_pump_ps"] == figures["jitter_pump_ps"]


def test_table_has_the_caveat_every_source_and_the_bandwidth(tmp_path):
    folder = case(tmp_path)
    jitter.run(folder)
    lines = (folder / "phase_noise.csv").read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    assert any("estimate from simulated sensitivities" in line for line in comments)
    assert any(line.startswith("# not estimated: pfd") for line in comments)
    assert lines[len(comments)] == "offset_hz,regulator_dbc,ring_dbc,r1_dbc,pump_dbc,total_dbc"
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[len(comments) + 1:]])
    assert rows[0, 0] == pytest.approx(1e4) and rows[-1, 0] == pytest.approx(125e6)
    total = 10 * np.log10(np.sum(10 ** (rows[:, 1:5] / 10), axis=1))
    assert np.allclose(total, rows[:, 5], atol=0.01)


def test_command_prints_figures_and_writes_the_table(tmp_path):
    folder = case(tmp_path)
    done = subprocess.run([sys.executable, ROOT / "pllmeas/jitter.py", folder], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    for name in ["jitter_ps", "fom_n_db", "fom_n_needed_db", "pn_1mhz_dbc", "pn_10mhz_dbc"] + [
            f"jitter_{source}_ps" for source in jitter.SOURCES]:
        assert float(printed[name]) == float(printed[name])
    assert (folder / "phase_noise.csv").is_file()


# missing and garbled inputs

@pytest.mark.parametrize("name", sorted(jitter.FILES.values()))
def test_a_missing_input_fails(tmp_path, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasurementError):
        jitter.run(folder)


@pytest.mark.parametrize("name", sorted(jitter.FILES.values()))
def test_a_garbled_input_fails(tmp_path, name):
    folder = case(tmp_path)
    path = folder / name
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError):
        jitter.run(folder)


@pytest.mark.parametrize("name, change", [
    ("lock_r16.json", lambda table: table.update(locked=False)),
    ("lock_r16.json", lambda table: table.update(ratio=20)),
    ("isf.json", lambda table: table.update(band=4)),
    ("isf.json", lambda table: table.pop("thermal_a")),
    ("isf.json", lambda table: table.update(k_rail_hz_per_v=-18e9)),
    ("noise.json", lambda table: table.update(trim=27)),
    ("noise.json", lambda table: table.update(vctrl_v=0.47)),
    ("noise.json", lambda table: table.pop("pump")),
    ("noise.json", lambda table: table["regulator"].update(density_v=[3e-9] * 20 + [float("nan")])),
    ("noise.json", lambda table: table["regulator"].update(density_v=[3e-9] * 20 + [-3e-9])),
    ("noise.json", lambda table: table["pump"].update(density_a=[8e-12] * 20)),
    ("noise.json", lambda table: table["regulator"].update(freq_hz=table["regulator"]["freq_hz"][::-1])),
    ("noise.json", lambda table: table["regulator"].update(freq_hz=[value * 200 for value in
                                                                     table["regulator"]["freq_hz"]])),
    ("noise.json", lambda table: table["regulator"].pop("quiescent_a")),
])
def test_an_inconsistent_input_fails(tmp_path, name, change):
    folder = case(tmp_path)
    edit(folder, name, change)
    with pytest.raises(MeasurementError):
        jitter.run(folder)


def test_command_fails_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "pllmeas/jitter.py", tmp_path / "none"], capture_output=True,
                          text=True)
    assert done.returncode != 0 and "jitter:" in done.stderr


# phase-noise plot

def plots_module():
    sys.path.insert(0, str(ROOT / "tools"))
    import plots
    return plots


def test_phase_noise_plot_is_a_small_png(tmp_path):
    folder = case(tmp_path)
    jitter.run(folder)
    plots = plots_module()
    columns, bandwidth, total = plots.read_phase_noise(folder / "phase_noise.csv")
    assert list(columns) == ["offset_hz", "regulator_dbc", "ring_dbc", "r1_dbc", "pump_dbc", "total_dbc"]
    assert bandwidth == pytest.approx(float(figures_of(folder)["jitter_bw_mhz"]) * 1e6, rel=1e-3)
    output = tmp_path / "phase_noise_tt.png"
    plots.phase_noise(folder / "phase_noise.csv", "tt", "a test run", output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and output.stat().st_size < 60_000


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# loop_bandwidth_hz", "# loop_width_hz"),
    lambda text: text.replace("offset_hz,", "offset,"),
    lambda text: text.replace("total_dbc", "sum_dbc"),
    lambda text: text[:text.rindex(",")],
    lambda text: text.replace(",-1", ",x-1", 1),
    lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#")),
])
def test_phase_noise_plot_refuses_a_garbled_table(tmp_path, change):
    folder = case(tmp_path)
    jitter.run(folder)
    path = folder / "phase_noise.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasurementError):
        plots_module().read_phase_noise(path)


def test_phase_noise_plot_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasurementError):
        plots_module().read_phase_noise(tmp_path / "none.csv")

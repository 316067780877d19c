import copy
import json
import math
import pathlib
import re

import numpy as np
import pytest

from pllmeas import MeasurementError, fit

CASES = pathlib.Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
UNIT = 2e-6


# numbers and the filter cell
def test_spice_numbers():
    assert fit.spice_number("53p") == pytest.approx(53e-12)
    assert fit.spice_number("1.25k") == pytest.approx(1250)
    assert fit.spice_number("2meg") == pytest.approx(2e6)
    assert fit.spice_number("2m") == pytest.approx(2e-3)
    assert fit.spice_number("1e-12") == pytest.approx(1e-12)
    for garbled in ("abc", "1.2.3", "", "k5"):
        with pytest.raises(MeasurementError):
            fit.spice_number(garbled)


def test_filter_values_follow_kr_and_kc():
    text = (CASES / "lpf_cell.spice").read_text()
    values = fit.filter_values(text, kr=1.2, kc=0.8)
    assert values["r1"] == pytest.approx(1.25e3 * 1.2)
    assert values["c1"] == pytest.approx(53e-12 * 0.8)
    assert values["c2"] == pytest.approx(2.65e-12 * 0.8)


def test_filter_values_with_kr_and_kc_swapped_differ():
    text = (CASES / "lpf_cell.spice").read_text().replace("53p*kc", "53p*kr")
    assert fit.filter_values(text, kr=2.0, kc=1.0)["c1"] == pytest.approx(106e-12)


@pytest.mark.parametrize("case", ["lpf_garbled_value.spice", "lpf_no_shunt.spice"])
def test_filter_values_garbled_or_incomplete(case):
    with pytest.raises(MeasurementError):
        fit.filter_values((CASES / case).read_text(), kr=1, kc=1)


def test_filter_values_with_the_resistor_written_the_other_way():
    text = (CASES / "lpf_cell.spice").read_text().replace("R1 vctrl vz", "R1 vz vctrl")
    values = fit.filter_values(text, kr=1.2, kc=0.8)
    assert values == pytest.approx({"r1": 1.5e3, "c1": 42.4e-12, "c2": 2.12e-12})


@pytest.mark.parametrize("old, new", [
    ("R1 vctrl vz", "R1 vctrl vss"),
    ("R1 vctrl vz", "R1 vz vss"),
    ("Rft fres vss", "Rft vctrl vss"),
])
def test_filter_values_with_the_resistor_misplaced(old, new):
    # the series resistor to ground, missing from vctrl, or a second resistor on vctrl
    text = (CASES / "lpf_cell.spice").read_text()
    assert old in text
    with pytest.raises(MeasurementError):
        fit.filter_values(text.replace(old, new), kr=1, kc=1)


def test_filter_values_without_the_cell():
    with pytest.raises(MeasurementError):
        fit.filter_values((CASES / "lpf_cell.spice").read_text().replace("lpf", "lpx"), kr=1, kc=1)


# tuning curves
VCTRL = np.linspace(0.34, 0.55, 5)


def test_tuning_curve_known():
    frequency = 4e9 * (VCTRL / 0.445) ** 2
    vctrl, checked = fit.tuning_curve(3, VCTRL, frequency)
    assert np.allclose(checked, frequency)


@pytest.mark.parametrize("frequency", [
    [1e9, 2e9, 3e9, 2.9e9, 4e9],
    [4e9, 3e9, 2e9, 1.5e9, 1e9],
    [1e9, 2e9, 2e9, 3e9, 4e9],
])
def test_tuning_curve_not_rising(frequency):
    with pytest.raises(MeasurementError, match="does not rise"):
        fit.tuning_curve(0, VCTRL, frequency)


@pytest.mark.parametrize("frequency, between", [
    ([1e9, 0.9e9, 3e9, 2.5e9, 4e9], "0.3400 and 0.3925"),
    ([1e9, 2e9, 3e9, 2.5e9, 2.4e9], "0.4450 and 0.4975"),
])
def test_tuning_curve_names_the_first_fall(frequency, between):
    with pytest.raises(MeasurementError, match=f"between {between} V"):
        fit.tuning_curve(0, VCTRL, frequency)


@pytest.mark.parametrize("vctrl, frequency", [
    (VCTRL[:4], [1e9, 2e9, 3e9, 4e9]),
    (VCTRL[::-1], [1e9, 2e9, 3e9, 4e9, 5e9]),
    (VCTRL, [1e9, 2e9, float("nan"), 4e9, 5e9]),
    (VCTRL, [1e9, 2e9, 3e9, 4e9]),
    (VCTRL, [-1e9, 2e9, 3e9, 4e9, 5e9]),
])
def test_tuning_curve_garbled(vctrl, frequency):
    with pytest.raises(MeasurementError):
        fit.tuning_curve(1, vctrl, frequency)


# taps
def test_taps_in_order():
    assert fit.taps(0.405, 0.445, 0.485) == {"vlow": 0.405, "vmid": 0.445, "vhigh": 0.485}


@pytest.mark.parametrize("values", [(0.485, 0.445, 0.405), (0.405, 0.485, 0.445), (0.405, float("nan"), 0.485)])
def test_taps_swapped_or_garbled(values):
    with pytest.raises(MeasurementError):
        fit.taps(*values)


# pump by code
def test_per_bit_table_known():
    table = fit.per_bit_table([UNIT * (1 << bit) for bit in range(6)])
    assert table == pytest.approx([UNIT * code for code in range(1, 64)])


def test_per_bit_table_catches_a_doubled_bit():
    bits = [UNIT * (1 << bit) for bit in range(6)]
    bits[5] *= 2
    table = fit.per_bit_table(bits)
    assert table[31] == pytest.approx(64 * UNIT)
    assert table[30] == pytest.approx(31 * UNIT)


@pytest.mark.parametrize("bits", [[UNIT] * 5, [UNIT, 2 * UNIT, -4 * UNIT, 8 * UNIT, 16 * UNIT, 32 * UNIT], "abcdef"])
def test_per_bit_table_garbled(bits):
    with pytest.raises(MeasurementError):
        fit.per_bit_table(bits)


@pytest.mark.parametrize("leak", [3e-9, -3e-9])
def test_a_bit_within_the_leakage_of_zero_is_dead_and_counts_as_zero(leak):
    bits = [UNIT * (1 << bit) for bit in range(6)]
    bits[4] = leak
    table = fit.per_bit_table(bits)
    assert fit.dead_bits(bits) == [4]
    assert table[15 - 1] == pytest.approx(15 * UNIT) and table[16 - 1] == 0.0
    assert table[31 - 1] == pytest.approx(15 * UNIT)
    assert table[62] == pytest.approx(47 * UNIT)


def test_pump_table_sorts_by_code():
    codes = list(range(63, 0, -1))
    up, down = fit.pump_table(codes, [code * UNIT for code in codes], [code * 1.01 * UNIT for code in codes])
    assert up[0] == pytest.approx(UNIT) and down[62] == pytest.approx(63 * 1.01 * UNIT)


def test_pump_table_takes_a_dead_bit_as_measured():
    bits = [UNIT * (1 << bit) for bit in range(6)]
    bits[4] = 0.0
    table = fit.per_bit_table(bits)
    up, down = fit.pump_table(list(range(1, 64)), table, table)
    assert up[16 - 1] == 0.0 and up[17 - 1] == pytest.approx(UNIT)


def test_pump_table_negative_or_incomplete():
    currents = [code * UNIT for code in range(1, 64)]
    negative = list(currents)
    negative[40] = -1e-9
    with pytest.raises(MeasurementError, match="negative"):
        fit.pump_table(list(range(1, 64)), negative, currents)
    with pytest.raises(MeasurementError, match="negative"):
        fit.pump_table(list(range(1, 64)), currents, negative)
    with pytest.raises(MeasurementError):
        fit.pump_table(list(range(1, 63)), currents[:62], currents[:62])


@pytest.mark.parametrize("side", ["up", "dn"])
def test_pump_table_without_current_at_the_full_code(side):
    currents = [code * UNIT for code in range(1, 64)]
    dead = currents[:62] + [0.0]
    tables = {"up": (dead, currents), "dn": (currents, dead)}[side]
    with pytest.raises(MeasurementError, match=f"{side} current of code 63"):
        fit.pump_table(list(range(1, 64)), *tables)


@pytest.mark.parametrize("first, second", [(10, 41), (41, 10)])
def test_pump_table_names_the_lowest_negative_code(first, second):
    # codes given in falling order, so the name must come from the sorted table
    codes = list(range(63, 0, -1))
    up = [code * UNIT for code in codes]
    up[codes.index(first)] = -1e-9
    up[codes.index(second)] = -5e-9
    with pytest.raises(MeasurementError, match="up current is negative at code 10$"):
        fit.pump_table(codes, up, [code * UNIT for code in codes])


def test_per_bit_table_names_the_negative_bit():
    bits = [UNIT * (1 << bit) for bit in range(6)]
    bits[3] = -1e-6
    with pytest.raises(MeasurementError, match="code 8 is negative"):
        fit.per_bit_table(bits)


# PFD
def test_reset_pulse_is_the_mean_on_time():
    assert fit.reset_pulse(70 * PS, 68 * PS) == pytest.approx(69 * PS)
    assert fit.reset_pulse(68 * PS, 70 * PS) == pytest.approx(69 * PS)
    with pytest.raises(MeasurementError):
        fit.reset_pulse(-70 * PS, 68 * PS)


# regulator pole
def rail(tau, change=5e-3, start=5 * NS, ripple=20e-3, delay=0.0):
    """A regulated rail with ring ripple over cycles whose period shortens after the step, and its cycle edges."""
    periods = np.where(np.arange(40) < 18, 270 * PS, 262 * PS)
    edges = 3 * NS + np.concatenate(([0.0], np.cumsum(periods)))
    time = np.linspace(edges[0], edges[-1], 40001)
    phase = np.interp(time, edges, np.arange(len(edges)))
    shifted = np.maximum(time - start - delay, 0)
    response = 0.443 + change * -np.expm1(-shifted / tau)
    return time, response + ripple * np.sin(2 * math.pi * phase) + 0.3 * ripple * np.sin(6 * math.pi * phase), edges


@pytest.mark.parametrize("tau", [30 * PS, 60 * PS, 400 * PS])
def test_one_pole_known(tau):
    time, values, edges = rail(tau)
    fitted, level, change = fit.one_pole(time, values, edges, 5 * NS, 5e-3)
    assert fitted == pytest.approx(tau, rel=0.03)
    assert level == pytest.approx(0.443, abs=1e-5)
    assert change == pytest.approx(5e-3, rel=0.01)
    assert fit.pole_frequency(fitted) == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)


def test_one_pole_tells_a_factor_of_two():
    fitted = {}
    for tau in (30 * PS, 60 * PS):
        time, values, edges = rail(tau)
        fitted[tau], _, _ = fit.one_pole(time, values, edges, 5 * NS, 5e-3)
        assert 0.8 * tau < fitted[tau] < 1.25 * tau
    assert fitted[60 * PS] / fitted[30 * PS] == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("tau, change", [(1e-15, 5e-3), (5e-6, 0.5)])
def test_one_pole_at_the_end_of_its_search_range(tau, change):
    # a plain step is fitted by the fastest pole, a plain ramp by the slowest
    time, values, edges = rail(tau, change=change)
    with pytest.raises(MeasurementError, match="end of the search range"):
        fit.one_pole(time, values, edges, 5 * NS, 5e-3)


def test_one_pole_falling_step():
    time, values, edges = rail(40 * PS, change=-5e-3)
    fitted, _, change = fit.one_pole(time, values, edges, 5 * NS, -5e-3)
    assert fitted == pytest.approx(40 * PS, rel=0.03) and change < 0


def test_one_pole_wrong_sign():
    time, values, edges = rail(40 * PS, change=-5e-3)
    with pytest.raises(MeasurementError, match="against"):
        fit.one_pole(time, values, edges, 5 * NS, 5e-3)


def test_one_pole_rejects_a_delayed_step():
    time, values, edges = rail(20 * PS, delay=400 * PS)
    with pytest.raises(MeasurementError, match="single pole"):
        fit.one_pole(time, values, edges, 5 * NS, 5e-3)


def test_one_pole_garbled():
    time, values, edges = rail(30 * PS)
    with pytest.raises(MeasurementError):
        fit.one_pole(time, values, edges[::-1], 5 * NS, 5e-3)
    with pytest.raises(MeasurementError):
        fit.one_pole(time, values, edges[:4], 5 * NS, 5e-3)
    with pytest.raises(MeasurementError):
        fit.one_pole(time, values, edges, 5 * NS, 0.0)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        fit.one_pole(time, broken, edges, 5 * NS, 5e-3)


def test_cycle_averages_remove_the_ripple():
    time = np.linspace(0, 10 * NS, 10001)
    values = 0.4 + 0.05 * np.sin(2 * math.pi * time / NS)
    assert fit.cycle_averages(time, values, np.arange(0, 11) * NS) == pytest.approx([0.4] * 10, abs=1e-6)


def test_cycle_averages_of_a_ramp_in_both_orders():
    # the mean of a line over a cycle is its value at the middle of the cycle
    time = np.linspace(0, 4 * NS, 4001)
    for slope in (0.1 / NS, -0.1 / NS):
        averages = fit.cycle_averages(time, 0.4 + slope * time, [0.0, 1 * NS, 3 * NS, 4 * NS])
        assert averages == pytest.approx(0.4 + slope * np.array([0.5, 2.0, 3.5]) * NS, abs=1e-9)


@pytest.mark.parametrize("edges", [[-0.5 * NS, 1 * NS, 2 * NS], [1 * NS, 2 * NS, 10.5 * NS]])
def test_cycle_averages_with_an_edge_outside_the_record(edges):
    time = np.linspace(0, 10 * NS, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        fit.cycle_averages(time, np.full(len(time), 0.4), edges)


# model parameters and the header
def model():
    vctrl = list(np.linspace(0.34, 0.55, 5))
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25.0, "kr": 1.0, "kc": 1.0, "fref": 250e6,
        "window": {"vc_lo": 0.34, "vc_mid": 0.445, "vc_hi": 0.55},
        "taps": {"vlow": 0.405, "vmid": 0.445, "vhigh": 0.485},
        "bands": [{"vctrl": vctrl, "freq_hz": [(8 - band) * 1e9 * value for value in vctrl]} for band in range(8)],
        "pump": {"up_a": [code * UNIT for code in range(1, 64)], "dn_a": [code * UNIT for code in range(1, 64)]},
        "pfd": {"reset_pulse_s": 69.5e-12},
        "filter": {"r1": 1250.0, "c1": 53e-12, "c2": 2.65e-12},
        "ldo": {"pole_hz": 5e9, "pole_least_hz": 2e9},
        "precharge": {"r_ohm": 221.0},
    }


def test_check_model_complete():
    assert fit.check_model(model())["corner"] == "tt"


@pytest.mark.parametrize("change", [
    lambda table: table["ldo"].pop("pole_hz"),
    lambda table: table["ldo"].update(pole_least_hz=0.0),
    lambda table: table.pop("precharge"),
    lambda table: table["bands"].pop(),
    lambda table: table["bands"][4]["freq_hz"].reverse(),
    lambda table: table["pump"]["up_a"].pop(),
    lambda table: table["filter"].update(c2=float("nan")),
    lambda table: table["pfd"].update(reset_pulse_s=-1e-12),
    lambda table: table["taps"].update(vlow=0.5),
])
def test_check_model_missing_or_wrong(change):
    table = copy.deepcopy(model())
    change(table)
    with pytest.raises(MeasurementError):
        fit.check_model(table)


def test_read_model_garbled():
    with pytest.raises(MeasurementError, match="not JSON"):
        fit.read_model(CASES / "model_garbled.json")
    with pytest.raises(MeasurementError):
        fit.read_model(CASES / "no_such_model.json")


def test_read_model_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model()))
    assert fit.read_model(path)["pump"]["up_a"][29] == pytest.approx(30 * UNIT)


def localparams(text):
    """Name and value of every real or int localparam of a header, lists as nested lists."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(("localparam real", "localparam int")):
            continue
        match = re.match(r"localparam (?:real|int) (\w+)(?:\s*\[\d+\])* = (.*);$", line)
        assert match, line
        found[match[1]] = json.loads(match[2].replace("'{", "[").replace("}", "]"))
    return found


def test_svh_header():
    text = fit.svh(model(), "model/fit.py")
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by model/fit.py")
    assert 'localparam string CORNER = "tt";' in lines
    assert "localparam real FREF = 250000000.0;" in lines
    assert "localparam real LDO_POLE_HZ = 5e+09;" in lines
    assert any(line.startswith("localparam real PUMP_UP_A [63] = '{2e-06, 4e-06,") for line in lines)
    assert any(line.startswith("localparam real BAND_FREQ_HZ [8][5] = '{'{") for line in lines)
    assert "localparam int BAND_POINTS = 5;" in lines


def test_svh_tables_keep_their_order():
    # every band has its own vctrl points, and dn differs from up, so a reversed or swapped table shows
    table = model()
    for band, curve in enumerate(table["bands"]):
        curve["vctrl"] = [0.30 + 0.05 * point + 0.001 * band for point in range(5)]
        curve["freq_hz"] = [1e9 * (8 - band) + 1e8 * point for point in range(5)]
    table["pump"]["dn_a"] = [code * 1.01 * UNIT for code in range(1, 64)]
    values = localparams(fit.svh(table, "model/fit.py"))
    assert values["BAND_POINTS"] == 5
    assert np.shape(values["BAND_VCTRL"]) == (8, 5) and np.shape(values["BAND_FREQ_HZ"]) == (8, 5)
    assert values["BAND_VCTRL"][0] == pytest.approx([0.30, 0.35, 0.40, 0.45, 0.50])
    assert values["BAND_VCTRL"][7] == pytest.approx([0.307, 0.357, 0.407, 0.457, 0.507])
    assert values["BAND_FREQ_HZ"][0] == pytest.approx([8.0e9, 8.1e9, 8.2e9, 8.3e9, 8.4e9])
    assert values["BAND_FREQ_HZ"][7] == pytest.approx([1.0e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9])
    assert values["BAND_FREQ_HZ"][3][2] == pytest.approx(5.2e9)
    assert values["PUMP_UP_A"][0] == pytest.approx(2e-6) and values["PUMP_UP_A"][62] == pytest.approx(126e-6)
    assert values["PUMP_DN_A"][0] == pytest.approx(2.02e-6) and values["PUMP_DN_A"][62] == pytest.approx(127.26e-6)
    assert values["PUMP_DN_A"][29] == pytest.approx(60.6e-6)
    assert values["WINDOW_VC_LO"] == 0.34 and values["WINDOW_VC_HI"] == 0.55
    assert values["TAPS_VLOW"] == 0.405 and values["TAPS_VHIGH"] == 0.485
    assert values["FILTER_R1"] == 1250.0 and values["FILTER_C1"] == 53e-12 and values["FILTER_C2"] == 2.65e-12
    assert values["LDO_POLE_HZ"] == 5e9 and values["LDO_POLE_LEAST_HZ"] == 2e9
    assert values["PFD_RESET_PULSE_S"] == 69.5e-12 and values["PRECHARGE_R_OHM"] == 221.0
    assert values["VDD"] == 0.7 and values["FREF"] == 250e6

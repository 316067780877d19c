import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
UA = 1e-6


def load_script():
    spec = importlib.util.spec_from_file_location("fit_script", ROOT / "model/fit.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def pump_rows(codes, current):
    return [{"code": code, "vctrl": "mid", "up": current(code), "dn": 0.9 * current(code)} for code in codes]


def dead_bit_four(code):
    """2 uA a unit with bit 4 (16 units) dead, a leakage-sized 0.3 nA where nothing else is on."""
    units = code & ~16
    return units * 2 * UA if units else 0.3e-9


def test_a_pump_whose_bits_add_up_keeps_the_per_bit_sum(monkeypatch, capsys):
    script = load_script()
    calls = []

    def run_sample(corner, includes, seed, sequence, window, nodes):
        codes = sorted({code for code, _, _ in sequence[1:]})
        calls.append(codes)
        return pump_rows(codes, dead_bit_four), 0

    monkeypatch.setattr(script.match, "run_sample", run_sample)
    up, down, errors, retries, dead = script.pump_currents(None, None, None, {})
    assert len(calls) == 1 and dead == [4]
    assert up[15] == 0.0 and up[29] == pytest.approx(28 * UA) and down[62] == pytest.approx(0.9 * 94 * UA)
    assert "pump_direct" not in capsys.readouterr().out


def test_a_pump_whose_bits_do_not_add_up_is_measured_code_by_code(monkeypatch, capsys):
    # code 30 and every code with more than one bit carry 3% less than the sum of their bits
    script = load_script()
    calls = []

    def current(code):
        bits = bin(code & ~16).count("1")
        return dead_bit_four(code) * (0.97 if bits > 1 else 1.0)

    def run_sample(corner, includes, seed, sequence, window, nodes):
        codes = sorted({code for code, _, _ in sequence[1:]})
        calls.append(codes)
        return pump_rows(codes, current), 1

    monkeypatch.setattr(script.match, "run_sample", run_sample)
    up, down, errors, retries, dead = script.pump_currents(None, None, None, {})
    assert calls[1] == list(range(1, 64)) and retries == 2
    assert up[29] == pytest.approx(0.97 * 28 * UA) and down[29] == pytest.approx(0.9 * 0.97 * 28 * UA)
    assert up[15] == 0.0 and up[0] == pytest.approx(2 * UA)
    assert np.all(up >= 0) and "pump_direct = 1" in capsys.readouterr().out


def test_a_direct_run_that_misses_a_code_fails(monkeypatch):
    script = load_script()

    def run_sample(corner, includes, seed, sequence, window, nodes):
        codes = sorted({code for code, _, _ in sequence[1:]})
        return pump_rows([code for code in codes if code != 40], dead_bit_four), 0

    monkeypatch.setattr(script.match, "run_sample", run_sample)
    with pytest.raises(script.BenchError, match="62 codes"):
        script.pump_codes(None, None, None, {})


# precharge path retries

PRECHARGE_DECK = """* precharge_path_tb
Vdd vdd 0 pwl(0 0 20n 0.7)
.control
tran 1n 4.5u 0 1n uic
.endc
.end
"""
PRECHARGE_PRINTED = "path_r_max_ohm = 149.6\nfailures = 0\ndogbench: run finished\n"
STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 6.90973e-09, timestep = 1.25e-21: trouble with node "en"\n'


class Corner:
    def __init__(self, folder):
        self.folder = folder


def precharge_runs(script, monkeypatch, folder, logs):
    """Stand-ins for the block runs: each run writes the next log of logs and fails unless it printed the figures."""
    decks = []

    def run(text, name):
        path = folder / name
        path.mkdir(exist_ok=True)
        (path / f"{name}.sp").write_text(text)
        log = logs[len(decks)]
        decks.append(text)
        (path / f"{name}.log").write_text(log)
        if "failures = 0" not in log:
            raise script.BenchError(f"ngspice {name} exited 1; see {path / name}.log")
        return log

    monkeypatch.setattr(script.block, "run_in_bench", lambda name, corner: run(PRECHARGE_DECK, name))
    monkeypatch.setattr(script.block, "run_text", lambda text, where, name: run(text, name))
    return decks


def break_spacing(text):
    words = text.split("Vrampbreak rampbreak 0 PWL(")[1].split(")")[0].replace("\n+", " ").split()
    times = np.array([float(word) for word in words[0::2]])
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    return np.diff(times), times[-1]


def test_a_precharge_run_that_finishes_is_not_repeated(tmp_path, monkeypatch):
    script = load_script()
    decks = precharge_runs(script, monkeypatch, tmp_path, [PRECHARGE_PRINTED])
    assert script.precharge(Corner(tmp_path)) == (149.6, 0)
    assert len(decks) == 1 and "Vrampbreak" not in decks[0]


def test_a_numerical_stop_is_repeated_with_breakpoints_through_the_ramp(tmp_path, monkeypatch):
    script = load_script()
    decks = precharge_runs(script, monkeypatch, tmp_path, [STOPPED + "failures = 1\n", PRECHARGE_PRINTED])
    assert script.precharge(Corner(tmp_path)) == (149.6, 1)
    spacing, last = break_spacing(decks[1])
    assert np.allclose(spacing, 0.1e-9, rtol=1e-6, atol=0) and last == pytest.approx(30e-9)
    assert decks[1].index("Vrampbreak") < decks[1].index(".control")
    assert decks[1].replace(decks[1][decks[1].index("Vrampbreak"):decks[1].index(".control")], "") == PRECHARGE_DECK


def test_a_second_stop_takes_denser_breakpoints_and_a_third_fails(tmp_path, monkeypatch):
    script = load_script()
    decks = precharge_runs(script, monkeypatch, tmp_path, [STOPPED + "failures = 1\n"] * 3)
    with pytest.raises(script.BenchError, match="stopped in all of 3 runs"):
        script.precharge(Corner(tmp_path))
    assert len(decks) == 3
    assert np.allclose(break_spacing(decks[1])[0], 0.1e-9, rtol=1e-6, atol=0)
    assert np.allclose(break_spacing(decks[2])[0], 25e-12, rtol=1e-6, atol=0)
    assert decks[2].count("Vrampbreak") == 1


def test_a_precharge_failure_that_is_not_a_numerical_stop_is_not_repeated(tmp_path, monkeypatch):
    script = load_script()
    tap = "vc_mid: vtap 0.41 V against 0.4625 V, run to 4.5e-06 s, settling 3 uV\nfailures = 1\n"
    decks = precharge_runs(script, monkeypatch, tmp_path, [tap])
    with pytest.raises(script.BenchError, match="exited 1"):
        script.precharge(Corner(tmp_path))
    assert len(decks) == 1


def test_a_retry_that_fails_otherwise_is_not_repeated_again(tmp_path, monkeypatch):
    script = load_script()
    decks = precharge_runs(script, monkeypatch, tmp_path, [STOPPED + "failures = 1\n", "Error: unable to open x\n"])
    with pytest.raises(script.BenchError, match="exited 1"):
        script.precharge(Corner(tmp_path))
    assert len(decks) == 2


def test_breakpoints_need_a_control_block():
    script = load_script()
    with pytest.raises(script.BenchError, match=".control"):
        script.ramp_breakpoints("* no control\nVdd vdd 0 0.7\n.end\n", 0.1e-9)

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

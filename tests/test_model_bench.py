import concurrent.futures
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import model as bench  # noqa: E402
from pllmeas import MeasurementError, loop  # noqa: E402

LINE = ("result ratio=16 band=2 trim=22 locked=1 cal_fail=0 lock_cycles=4609 vctrl=0.427277 freq_hz=3.999999e+09 "
        "assertions=0")
WINDOW = {"vc_lo": 0.34, "vc_mid": 0.445, "vc_hi": 0.55}


def test_result_line_known():
    result = bench.parse_result("model corner tt\n" + LINE + "\n- $finish\n")
    assert result == {"ratio": 16, "band": 2, "trim": 22, "locked": True, "cal_fail": False, "lock_cycles": 4609,
                      "vctrl": pytest.approx(0.427277), "freq_hz": pytest.approx(3.999999e9), "assertions": 0}


@pytest.mark.parametrize("text", [
    "",                                                     # no result
    LINE + "\n" + LINE,                                     # two results
    LINE.replace("trim=22", "trim=x"),                      # garbled field
    LINE.replace(" assertions=0", ""),                      # missing field
    LINE.replace("vctrl=0.427277", "vctrl=0.42.7"),         # not a number
])
def test_result_line_garbled_fails(text):
    with pytest.raises(MeasurementError):
        bench.parse_result(text)


def test_inside_the_window_needs_lock_and_vctrl_within_it():
    result = bench.parse_result(LINE)
    assert bench.inside(result, WINDOW)
    assert not bench.inside(result | {"vctrl": 0.56}, WINDOW)
    assert not bench.inside(result | {"vctrl": 0.33}, WINDOW)
    assert not bench.inside(result | {"locked": False}, WINDOW)


def test_unreachable_references_lie_beyond_the_fastest_and_slowest_bands():
    bands = [{"freq_hz": [(1 + 0.2 * (7 - band)) * scale for scale in (1e9, 2e9, 3e9)]} for band in range(8)]
    sides = bench.unreachable({"bands": bands})
    select, above = sides["above"]
    assert bench.RATIOS[select] == 20 and above * 20 == pytest.approx(2.4e9 * 3 * 1.10)
    select, below = sides["below"]
    assert bench.RATIOS[select] == 12 and below * 12 == pytest.approx(1e9 / 1.10)


RING_LPF_TB = """`timescale 1ps / 1fs
module ring_lpf_tb;
    logic tick = 1'b0, load = 1'b0, clk;
    real vctrl, freq, load_v = 0.0, veff = 0.30;
    always #5 tick = ~tick;
    lpf #(.VDD(0.7)) u_lpf (.tick(tick), .charge(0.0), .pre(1'b0), .vtap(0.445), .load(load), .load_v(load_v),
                           .vctrl(vctrl));
    ring #(.POINTS(5), .VCTRL('{8{'{%(vctrl)s}}}), .FREQ_HZ('{8{'{%(freq)s}}})) u_ring
        (.en(1'b1), .band(3'd5), .veff(veff), .offset(0.0), .clk(clk), .freq_hz(freq));
    initial begin
        foreach (AT[k]) begin
            veff = AT[k];
            #2000;
            $display("curve %%.6f %%.9e", veff, freq);
        end
        foreach (LOADS[k]) begin
            load_v = LOADS[k];
            load = 1'b1;
            #10 load = 1'b0;
            #10 $display("loaded %%.3f failures %%0d", load_v, model_assert_pkg::failures);
        end
        $finish;
    end
    real AT [%(count)d] = '{%(at)s};
    real LOADS [4] = '{0.5, 0.75, 0.0, -0.01};
endmodule
"""
CURVE_VCTRL = [0.34, 0.3925, 0.445, 0.4975, 0.55]
CURVE_FREQ = [3.3621e9, 5.1358e9, 6.9214e9, 8.6300e9, 10.2411e9]
CURVE_AT = [0.30, 0.34, 0.36, 0.3662, 0.3663, 0.40, 0.41875, 0.4188, 0.47, 0.50, 0.55, 0.58]


def test_ring_model_follows_the_loop_curve_and_a_load_beyond_the_rails_fails(tmp_path):
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not installed"
    text = RING_LPF_TB % {"vctrl": ", ".join(map(str, CURVE_VCTRL)), "freq": ", ".join(map(str, CURVE_FREQ)),
                          "count": len(CURVE_AT), "at": ", ".join(map(str, CURVE_AT))}
    (tmp_path / "ring_lpf_tb.sv").write_text(text)
    sources = [ROOT / "model" / f"{name}.sv" for name in ("model_assert_pkg", "lpf", "ring")]
    build = subprocess.run([verilator, "--binary", "--timing", "-Wno-ZERODLY", "-j", "1", "--top-module", "ring_lpf_tb",
                            "--Mdir", tmp_path / "obj", "-o", "tb"] + sources + [tmp_path / "ring_lpf_tb.sv"],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    run = subprocess.run([tmp_path / "obj" / "tb"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]

    curve = [line.split() for line in run.stdout.splitlines() if line.startswith("curve")]
    assert len(curve) == len(CURVE_AT)
    for (_, at, frequency), expected in zip(curve, CURVE_AT):
        assert float(at) == pytest.approx(expected)
        assert float(frequency) == pytest.approx(loop.tuning_curve(CURVE_VCTRL, CURVE_FREQ, expected)[0], rel=1e-8)

    failures = [int(line.split()[-1]) for line in run.stdout.splitlines() if line.startswith("loaded")]
    assert failures == [0, 1, 1, 2]
    assert run.stdout.count("model assertion failed") == 2


def fit_script():
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import fit as script
    finally:
        sys.path.remove(str(ROOT / "model"))
    return script


def test_stepped_tuning_run_schedule():
    script = fit_script()
    rows = script.band_schedule([1e9, 2e9, 4e9], from_rest=True)
    expected = [(0.0, 2e-9, 12e-9), (12e-9, 13e-9, 18e-9), (18e-9, 19e-9, 21.5e-9)]
    for row, known in zip(rows, expected):
        assert row == pytest.approx(known, abs=1e-15)
    assert len(rows) == 3
    # from uic the first point waits for the bias cell's start-up
    assert script.band_schedule([1e9], from_rest=False)[0][1] == pytest.approx(30e-9)


def test_tuning_guesses_follow_the_points_before_them():
    script = fit_script()
    assert script.first_band_guess([]) == pytest.approx(2e9)
    assert script.first_band_guess([3e9]) == pytest.approx(4.2e9)
    assert script.first_band_guess([3e9, 5e9]) == pytest.approx(6.8e9)
    assert script.band_guess([[3e9, 5e9]], 1) == pytest.approx(0.78 * 5e9)
    assert script.band_guess([[4e9, 8e9], [3e9, 6.4e9]], 0) == pytest.approx(2.25e9)
    assert script.band_guess([[4e9, 8e9], [3e9, 6.4e9]], 1) == pytest.approx(5.12e9)


def test_lock_point_runs_take_the_ratio_16_band_code_and_vctrl(tmp_path, monkeypatch):
    calls = {}
    monkeypatch.setattr(bench.corners, "from_environment", lambda: "corner")
    monkeypatch.setattr(bench.deck, "cell_includes", lambda corner: f"cells of {corner}")
    monkeypatch.setattr(bench.isf, "ring_noise", lambda *arguments, **named: calls.setdefault("isf", (arguments, named)))
    monkeypatch.setattr(bench.noise, "lock_noise", lambda *arguments: calls.setdefault("noise", arguments))
    result = bench.parse_result(LINE.replace("band=2", "band=3").replace("trim=22", "trim=26"))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = bench.lock_point_runs(pool, tmp_path, {"fref": 250e6}, result)
        [future.result() for future in futures]
    assert calls["isf"] == (("corner", "cells of corner", tmp_path, 3, pytest.approx(0.427277)), {"name": "isf"})
    assert calls["noise"] == ("corner", 3, pytest.approx(0.427277), 26, pytest.approx(4e9))
    assert json.loads((tmp_path / "lock_r16.json").read_text()) == json.loads(json.dumps(result))


def test_a_failed_lock_point_run_fails_its_future(tmp_path, monkeypatch):
    def failing(*arguments, **named):
        raise bench.BenchError("ngspice noise_vreg_b3 failed")

    monkeypatch.setattr(bench.corners, "from_environment", lambda: "corner")
    monkeypatch.setattr(bench.deck, "cell_includes", lambda corner: "cells")
    monkeypatch.setattr(bench.isf, "ring_noise", lambda *arguments, **named: {})
    monkeypatch.setattr(bench.noise, "lock_noise", failing)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring, runs = bench.lock_point_runs(pool, tmp_path, {"fref": 250e6}, bench.parse_result(LINE))
        with pytest.raises(bench.BenchError):
            runs.result()

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import model as bench  # noqa: E402
from pllmeas import MeasurementError  # noqa: E402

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

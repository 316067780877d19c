import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/ctrl"))

import ctrl  # noqa: E402

CASE = (Path(__file__).parent / "cases/ctrl_output.txt").read_text()


def replaced(old, new, text=CASE):
    assert old in text
    return text.replace(old, new, 1)


def test_known_output():
    figures = ctrl.parse(CASE)
    assert figures["checks"] == 93
    assert figures["failures"] == 0
    assert figures["ratios_locked"] == 3
    assert figures["cal_fail_flagged"] == 2
    assert figures["failed"] == []


def test_a_failed_ratio_check_counts_once_and_unlocks_that_ratio():
    text = replaced("check ratio16.frequency = PASS", "check ratio16.frequency = FAIL")
    text = replaced("failures = 0", "failures = 1", text)
    text = replaced("ratios_locked = 3", "ratios_locked = 2", text)
    figures = ctrl.parse(text)
    assert (figures["failures"], figures["ratios_locked"], figures["cal_fail_flagged"]) == (1, 2, 2)
    assert figures["failed"] == ["ratio16.frequency"]


@pytest.mark.parametrize("case, flagged", [("cal_fail_above", 1), ("cal_fail_below", 1)])
def test_one_unflagged_reference_in_either_order(case, flagged):
    text = replaced(f"check {case}.flagged = PASS", f"check {case}.flagged = FAIL")
    text = replaced("failures = 0", "failures = 1", text)
    text = replaced("cal_fail_flagged = 2", f"cal_fail_flagged = {flagged}", text)
    figures = ctrl.parse(text)
    assert figures["cal_fail_flagged"] == flagged
    assert figures["failed"] == [f"{case}.flagged"]


@pytest.mark.parametrize("check", ["ratio12.band", "ratio20.trim"])
def test_a_wrong_band_or_trim_unlocks_that_ratio(check):
    text = replaced(f"check {check} = PASS", f"check {check} = FAIL")
    text = replaced("failures = 0", "failures = 1", text)
    text = replaced("ratios_locked = 3", "ratios_locked = 2", text)
    figures = ctrl.parse(text)
    assert (figures["failures"], figures["ratios_locked"]) == (1, 2)
    assert figures["failed"] == [check]


def test_a_failed_split_or_hold_check_leaves_the_ratios_locked():
    text = replaced("check split.locked = PASS", "check split.locked = FAIL")
    text = replaced("check hold.minus45 = PASS", "check hold.minus45 = FAIL", text)
    text = replaced("failures = 0", "failures = 2", text)
    figures = ctrl.parse(text)
    assert (figures["failures"], figures["ratios_locked"]) == (2, 3)
    assert figures["failed"] == ["split.locked", "hold.minus45"]


def test_the_open_loop_check_does_not_count_as_flagged():
    text = replaced("check cal_fail_above.open = PASS", "check cal_fail_above.open = FAIL")
    text = replaced("failures = 0", "failures = 1", text)
    figures = ctrl.parse(text)
    assert figures["cal_fail_flagged"] == 2 and figures["failures"] == 1


@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = 1"),              # summary against the check lines
    ("ratios_locked = 3", "ratios_locked = 2"),
    ("cal_fail_flagged = 2", "cal_fail_flagged = 1"),
    ("checks = 93", "checks = 92"),
])
def test_summary_that_disagrees_fails(old, new):
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse(replaced(old, new))


@pytest.mark.parametrize("old, new", [
    ("check ratio12.locked = PASS :", "check ratio12.locked = PASSED :"),   # garbled verdict
    ("check hold.coincide = PASS :", "check hold.coincide PASS :"),        # no '='
    ("failures = 0", "failures = none"),                                    # garbled summary
    ("check restart.locked", "check restart.calibrating"),                  # a check printed twice
    ("check manual.locked", "check extra.locked"),                          # a case that is not in the list
])
def test_garbled_output_fails(old, new):
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse(replaced(old, new))


@pytest.mark.parametrize("case", ["loss", "split", "curve", "hold"])
def test_missing_case_fails(case):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(f"check {case}."))
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse(text)


def test_unfinished_run_fails():
    text = CASE.split("checks = ")[0]
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse(text)


def test_empty_output_fails():
    with pytest.raises(ctrl.CtrlError):
        ctrl.parse("")

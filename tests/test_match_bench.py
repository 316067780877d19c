import importlib.util
import re
from pathlib import Path

import pytest

from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
UA = 1e-6


def load_bench():
    spec = importlib.util.spec_from_file_location("match_bench", ROOT / "benches/match/match.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_start_train_has_a_corner_every_twenty_picoseconds_for_twenty_nanoseconds():
    from dogbench import deck
    line = deck.start_train()
    assert line.startswith("Vstart start_train 0 PWL(")
    values = [float(word) for word in re.search(r"PWL\((.*)\)", line).group(1).split()]
    times, levels = values[0::2], values[1::2]
    assert len(times) == 1001
    assert times[0] == 0 and abs(times[-1] - 20e-9) < 1e-15
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert max(steps) < 20.01e-12 and min(steps) > 19.99e-12
    # every point a corner: the level alternates
    assert levels[:4] == [0, 1, 0, 1] and all(a != b for a, b in zip(levels, levels[1:]))


def test_states_never_change_side_with_code_or_vctrl():
    bench = load_bench()
    sequence = bench.states((8, 30), bench.SIDES)
    assert sequence[0] == bench.LEAD and len(sequence) == 1 + 2 * 3 * 3
    for (code, side, label), (next_code, next_side, next_label) in zip(sequence[1:], sequence[2:]):
        assert side == next_side or (code, label) == (next_code, next_label)
    assert {(code, label) for code, _, label in sequence[1:]} == {(c, l) for c in (8, 30) for l in bench.WINDOW}


def test_a_nan_stop_is_repeated_at_a_shorter_step(monkeypatch, tmp_path):
    bench = load_bench()
    steps = []

    def run(deck, folder, name):
        steps.append(float(re.search(r"^tran \S+ \S+ 0 (\S+)", deck, re.M).group(1)))
        if len(steps) == 1:
            raise bench.BenchError("ngspice nominal stopped on a NaN from the device model at 2.1 ns")
        return ""

    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "sweep_deck", lambda *args: f"tran 1e-10 1e-6 0 {args[6]:.3e} uic\n")
    monkeypatch.setattr(bench, "read_sweep", lambda *args: ["row"])
    corner = type("Corner", (), {"folder": tmp_path, "kr": 1.0})()
    assert bench.run_sample(corner, "", None, [], (0.3, 0.4, 0.5), {}) == (["row"], 1)
    assert steps[1] < steps[0] / 2


def test_other_failures_are_not_repeated(monkeypatch, tmp_path):
    bench = load_bench()
    calls = []

    def run(deck, folder, name):
        calls.append(name)
        raise bench.BenchError("ngspice seed3 exited 1")

    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "sweep_deck", lambda *args: "")
    corner = type("Corner", (), {"folder": tmp_path, "kr": 1.0})()
    with pytest.raises(bench.BenchError):
        bench.run_sample(corner, "", 3, [], (0.3, 0.4, 0.5), {})
    assert calls == ["seed3"]


def test_an_unsettled_sample_is_repeated_with_longer_holds_and_then_fails(monkeypatch, tmp_path):
    bench = load_bench()
    holds = []
    monkeypatch.setattr(bench.ngspice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench, "sweep_deck", lambda *args: holds.append(args[7]) or "")

    def read(path, sequence, kr, hold):
        if hold < bench.HOLDS[-1]:
            raise bench.Unsettled("state 30 dn hi has not settled")
        return ["row"]

    monkeypatch.setattr(bench, "read_sweep", read)
    corner = type("Corner", (), {"folder": tmp_path, "kr": 1.0})()
    assert bench.run_sample(corner, "", 9, [], (0.3, 0.4, 0.5), {}) == (["row"], 1)
    assert holds == list(bench.HOLDS)

    def never(path, sequence, kr, hold):
        raise bench.Unsettled("state 30 dn hi has not settled")

    monkeypatch.setattr(bench, "read_sweep", never)
    with pytest.raises(bench.BenchError, match="seed9"):
        bench.run_sample(corner, "", 9, [], (0.3, 0.4, 0.5), {})


def settling(monkeypatch, tmp_path, failures):
    """settled_nodes with ngspice replaced: the first len(failures) runs fail with those messages."""
    bench = load_bench()
    steps = []

    def run(deck, folder, name):
        steps.append(float(deck))
        if len(steps) <= len(failures):
            raise bench.BenchError(failures[len(steps) - 1])
        return ""

    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "settle_deck", lambda corner, includes, window, step: f"{step:.6e}")
    monkeypatch.setattr(bench.waves, "read_raw_last", lambda path: {"iunit": 0.3, "xcp.gp": 0.4, "i(vdd)#branch": 1.0})
    corner = type("Corner", (), {"folder": tmp_path, "kr": 1.0})()
    return bench, steps, lambda: bench.settled_nodes(corner, "", (0.3, 0.4, 0.5))


def test_a_nan_stop_of_the_settling_run_is_repeated_at_the_next_shorter_step(monkeypatch, tmp_path):
    bench, steps, call = settling(monkeypatch, tmp_path, ["ngspice settle stopped on a NaN from the device model"])
    nodes, retries = call()
    assert retries == 1
    assert steps == list(bench.SETTLE_STEPS[:2])
    assert nodes == {"iunit": 0.3, "xcp.gp": 0.4}


def test_the_settling_run_fails_after_a_nan_stop_at_its_last_step(monkeypatch, tmp_path):
    bench, steps, call = settling(monkeypatch, tmp_path, ["ngspice settle stopped on a NaN"] * 3)
    with pytest.raises(bench.BenchError):
        call()
    assert steps == list(bench.SETTLE_STEPS)


def test_another_failure_of_the_settling_run_is_not_repeated(monkeypatch, tmp_path):
    bench, steps, call = settling(monkeypatch, tmp_path, ["ngspice settle exited 1"])
    with pytest.raises(bench.BenchError):
        call()
    assert steps == [bench.SETTLE_STEPS[0]]


# reading a sweep record
def read_case(name="match_sweep.txt", folder=CASES, kr=1.25):
    bench = load_bench()
    return bench.read_sweep(folder / name, bench.states((8,), bench.SIDES), kr)


def edited_case(tmp_path, change):
    """The sweep record with change applied to its rows of fields, written to tmp_path."""
    rows = [line.split() for line in (CASES / "match_sweep.txt").read_text().splitlines()]
    change(rows)
    (tmp_path / "sweep.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return tmp_path


def test_read_sweep_known_answer():
    # the unit is vmid / (222.5 kohm x 1.25), read in the up state: 0.4171875 V gives 1.5 uA
    rows = read_case()
    expected = [
        {"code": 8, "vctrl": "lo", "up": 12.3 * UA, "dn": 11.64 * UA, "leak": -2.5e-9, "iunit": 1.53 * UA, "unit": 1.5 * UA},
        {"code": 8, "vctrl": "mid", "up": 13.12 * UA, "dn": 12.544 * UA, "leak": 1.5e-9, "iunit": 1.56 * UA,
         "unit": 1.6 * UA},
        {"code": 8, "vctrl": "hi", "up": 14.28 * UA, "dn": 13.328 * UA, "leak": 4.0e-9, "iunit": 1.734 * UA,
         "unit": 1.7 * UA},
    ]
    assert [(row["code"], row["vctrl"]) for row in rows] == [(row["code"], row["vctrl"]) for row in expected]
    for row, answer in zip(rows, expected):
        for name in ("up", "dn", "leak", "iunit", "unit"):
            assert row[name] == pytest.approx(answer[name], rel=1e-6), (row["vctrl"], name)


def test_summary_of_the_sweep_record():
    bench = load_bench()
    errors, mismatch, unit_errors = bench.summary(read_case())
    assert errors == pytest.approx([0.025, 0.025, 0.05, -0.03, -0.02, -0.02], abs=1e-6)
    assert mismatch == pytest.approx([0.66 / 11.97, 0.576 / 12.832, 0.952 / 13.804], rel=1e-5)
    assert unit_errors == pytest.approx([0.02, -0.025, 0.02], abs=1e-6)


@pytest.mark.parametrize("name", ["match_sweep_garbled.txt", "wrdata_empty.txt", "no_such_sweep.txt"])
def test_a_garbled_sweep_record_fails(name):
    with pytest.raises(MeasurementError):
        read_case(name)


def test_a_sweep_record_without_vmid_fails(tmp_path):
    folder = edited_case(tmp_path, lambda rows: [row.pop() for row in rows])
    with pytest.raises(load_bench().BenchError, match="xbias.vmid"):
        read_case("sweep.txt", folder)


def test_a_sweep_record_cut_short_fails(tmp_path):
    folder = edited_case(tmp_path, lambda rows: rows.__delitem__(slice(-3, None)))
    with pytest.raises(load_bench().BenchError, match="too few points"):
        read_case("sweep.txt", folder)


def test_a_state_still_moving_is_unsettled(tmp_path):
    # the early reads of the last state (8 dn hi) taken 1% above the late ones
    bench = load_bench()
    sequence = bench.states((8,), bench.SIDES)
    end = bench.schedule(sequence)[-1][1]

    def change(rows):
        for row in rows[1:]:
            if end - 2 * bench.READ < float(row[0]) <= end - bench.READ:
                row[1] = f"{float(row[1]) * 1.01:.8e}"

    folder = edited_case(tmp_path, change)
    with pytest.raises(bench.Unsettled, match="8 dn hi"):
        bench.read_sweep(folder / "sweep.txt", sequence, 1.25)


def dead_last_state(tmp_path, early, late):
    """The record with the last state (8 dn hi) carrying early then late amperes, as a dead trim bit's side does."""
    bench = load_bench()
    sequence = bench.states((8,), bench.SIDES)
    end = bench.schedule(sequence)[-1][1]

    def change(rows):
        for row in rows[1:]:
            if end - 2 * bench.READ < float(row[0]) <= end - bench.READ:
                row[1] = f"{early:.8e}"
            elif end - bench.READ < float(row[0]) <= end:
                row[1] = f"{late:.8e}"

    return bench, sequence, edited_case(tmp_path, change)


def test_a_dead_side_that_moves_less_than_the_floor_is_settled(tmp_path):
    # 0.1 nA then 0.4 nA is a drift of 300% but only 0.3 nA
    bench, sequence, folder = dead_last_state(tmp_path, 1e-10, 4e-10)
    rows = bench.read_sweep(folder / "sweep.txt", sequence, 1.25)
    assert abs(rows[-1]["dn"]) == pytest.approx(4e-10, rel=1e-6)


@pytest.mark.parametrize("early, late", [(1e-10, 2.5e-9), (2.5e-9, 1e-10)])
def test_a_dead_side_that_moves_more_than_the_floor_is_unsettled(tmp_path, early, late):
    bench, sequence, folder = dead_last_state(tmp_path, early, late)
    with pytest.raises(bench.Unsettled, match="8 dn hi"):
        bench.read_sweep(folder / "sweep.txt", sequence, 1.25)


def test_a_bias_cell_that_did_not_start_fails(tmp_path):
    # iunit taken to 1 nA over the end of 8 up mid, the sixth state after the lead-in
    bench = load_bench()
    sequence = bench.states((8,), bench.SIDES)
    assert sequence[6] == (8, "up", "mid")
    end = bench.schedule(sequence)[6][1]

    def change(rows):
        for row in rows[1:]:
            if end - bench.READ < float(row[0]) <= end:
                row[2] = "1.0e-9"

    folder = edited_case(tmp_path, change)
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.read_sweep(folder / "sweep.txt", sequence, 1.25)

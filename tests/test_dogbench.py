import re
from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError, block, corner, deck, ngspice, oscillator
from pllmeas import MeasurementError, waves


def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "-40",
              "SIGNOFF_KR": "1.15", "SIGNOFF_KC": "1.1", "SIGNOFF_CWIRE": "1.5e-16", "SIGNOFF_SIGVT": "0.025",
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "SIGNOFF_DIR": str(tmp_path)}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_corner_is_read(tmp_path):
    found = corner.from_environment(environment(tmp_path))
    assert (found.name, found.vdd, found.temp, found.kr, found.kc) == ("ss_cold", 0.665, -40.0, 1.15, 1.1)


@pytest.mark.parametrize("changes", [{"SIGNOFF_VDD": None}, {"SIGNOFF_VDD": "0.7V"}, {"SIGNOFF_PROCESS": "nokit"},
                                     {"SIGNOFF_HEADER": "/nonexistent/header.spice"}, {"SIGNOFF_DIR": None}])
def test_incomplete_corner_fails(tmp_path, changes):
    with pytest.raises(BenchError):
        corner.from_environment(environment(tmp_path, **changes))


def test_printed_values():
    text = "noise\nband = 3\n  vctrl_mv = 4.45e2\n"
    assert ngspice.printed(text, ["band", "vctrl_mv"]) == {"band": 3.0, "vctrl_mv": 445.0}


@pytest.mark.parametrize("text", ["band = \n", "band = three\n", "other = 1\n"])
def test_missing_or_garbled_print_fails(text):
    with pytest.raises(BenchError):
        ngspice.printed(text, ["band"])


def test_effort_adds_runs():
    text = "Transient timepoints = 100\nTransient analysis time = 1.5\nTransient timepoints = 50\nTransient analysis time = 0.5\n"
    assert ngspice.effort(text) == (150, 2.0)


def test_spent_counts_a_stopped_run_as_zero():
    assert ngspice.spent("Transient timepoints = 40\nTransient analysis time = 0.5\n"
                         "Transient timepoints = 60\nTransient analysis time = 1.25\n") == (100, 1.75)
    assert ngspice.spent("doAnalyses: TRAN:  Timestep too small\n") == (0, 0.0)


def test_effort_without_transient_fails():
    with pytest.raises(BenchError):
        ngspice.effort("No. of Data Rows : 1\n")


def test_failed_run_is_caught(tmp_path):
    deck = "* broken deck\nR1 a 0 1k\n.control\nnosuchcommand\n" + ngspice.control_tail() + ".endc\n.end\n"
    with pytest.raises(BenchError):
        ngspice.run(deck, tmp_path, "broken")


def test_unfinished_run_is_caught(tmp_path):
    deck = "* short deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError):
        ngspice.run(deck, tmp_path, "short")


def test_behavioural_cells_replace_only_the_named(tmp_path):
    found = corner.from_environment(environment(tmp_path))
    found.netlist.write_text('.include "/x/build/netlists/ring.spice"\n.include "/x/build/netlists/cp.spice"\n')
    text = deck.cell_includes(found, ["ring"])
    assert "cp.spice" in text and "ring.spice" not in text
    assert ".subckt ring " in text and ".subckt cp " not in text and ".model beh_vco" in text


def test_unknown_behavioural_cell_fails(tmp_path):
    found = corner.from_environment(environment(tmp_path))
    found.netlist.write_text('.include "/x/build/netlists/ring.spice"\n')
    with pytest.raises(BenchError):
        deck.cell_includes(found, ["nokit_cell"])


def test_top_level_comes_from_the_leaves_folder(tmp_path):
    found = corner.from_environment(environment(tmp_path))
    for folder in ("netlists", "netlists_w2"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "pll.spice").write_text("* top\n")
    found.netlist.write_text(f'.include "{tmp_path}/netlists_w2/ring.spice"\n.include "{tmp_path}/netlists_w2/cp.spice"\n')
    assert deck.top_netlist(found) == tmp_path / "netlists_w2/pll.spice"


@pytest.mark.parametrize("includes", [
    ["netlists/ring.spice", "netlists_w2/cp.spice"],
    ["netlists_w3/ring.spice"],
    [],
])
def test_top_level_without_one_folder_or_its_top_fails(tmp_path, includes):
    found = corner.from_environment(environment(tmp_path))
    for folder in ("netlists", "netlists_w2"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "pll.spice").write_text("* top\n")
    found.netlist.write_text("".join(f'.include "{tmp_path}/{name}"\n' for name in includes))
    with pytest.raises(BenchError):
        deck.top_netlist(found)


def test_netlist_without_cells_fails(tmp_path):
    with pytest.raises(BenchError):
        deck.cell_includes(corner.from_environment(environment(tmp_path)))


def test_window_follows_the_supply(tmp_path):
    low, middle, high = deck.window(corner.from_environment(environment(tmp_path)))
    assert (low, high) == pytest.approx((0.34, 0.515)) and middle == pytest.approx(0.4275)


def test_garbled_window_include_fails(tmp_path):
    (tmp_path / "window.inc").write_text(".param vc_lo = low\n")
    with pytest.raises(BenchError):
        deck.window(corner.from_environment(environment(tmp_path)), tmp_path / "window.inc")


CASES = Path(__file__).resolve().parent / "cases"


def test_block_header_of_a_locked_corner():
    text = block.header("ss_hot", pdk_root="/kit")
    assert "/kit/asap7/models/ngspice/7nm_SS.pm" in text
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text
    assert ".param kr=1.15\n" in text and ".param kc=1.1\n" in text and ".param cwire=1.5e-16\n" in text


def test_block_header_cold_and_fast():
    text = block.header("ff_cold", pdk_root="/kit")
    assert "7nm_FF.pm" in text and ".temp -40\n" in text and ".param kr=0.85\n" in text


def test_loop_step_by_corner():
    assert deck.loop_step("tt") == pytest.approx(2.5e-12)
    assert deck.loop_step("ff_cold") == pytest.approx(2.0e-12, rel=1e-3)
    assert deck.loop_step("ff_cold", steps=50) == pytest.approx(5e-12)
    assert ".param loop_step=2.5e-12\n" in block.header("ss_hot", pdk_root="/kit")
    assert ".param loop_step=2e-12\n" in block.header("ff_cold", pdk_root="/kit")


@pytest.mark.parametrize("name, path", [("nocorner", block.LIMITS), ("ss_hot", CASES / "corners_missing_param.toml"),
                                        ("tt", CASES / "corners_garbled.toml"), ("tt", CASES / "corners_bad_process.toml"),
                                        ("tt", CASES / "no_such_table.toml")])
def test_unusable_corner_table_fails(name, path):
    with pytest.raises(BenchError):
        block.header(name, path)


def test_block_cells_need_netlists(tmp_path):
    with pytest.raises(BenchError):
        block.cell_includes(tmp_path)
    (tmp_path / "ring.spice").write_text(".subckt ring a\n.ends\n")
    (tmp_path / "pll.spice").write_text("* top\n")
    assert block.cell_includes(tmp_path) == f".include {(tmp_path / 'ring.spice').resolve()}\n"


def test_nan_stop_is_named():
    text = (CASES / "ngspice_nan_stop.txt").read_text()
    assert ngspice.nan_stop(text).startswith("stopped on a NaN from the device model at 21.5943 ns")


def test_plain_step_failure_is_not_a_nan():
    assert ngspice.nan_stop((CASES / "ngspice_too_small.txt").read_text()) is None
    nan_only = "Warning: non-convergence, node n1 is nan\n"
    assert ngspice.nan_stop(nan_only) is None


def test_numerical_stop_reads_nan_as_a_word(tmp_path):
    (tmp_path / "run.log").write_text("Warning: non-convergence, node xnand1.mid is nan\n")
    assert ngspice.numerical_stop("ngspice run exited 1", tmp_path, "run")
    (tmp_path / "run.log").write_text("Error: unknown subckt xnand1, 20 nanoseconds\n")
    assert not ngspice.numerical_stop("ngspice run exited 1", tmp_path, "run")
    assert ngspice.numerical_stop("Timestep too small; time = 1e-9", tmp_path, "other")


def test_nan_stop_fails_the_run(tmp_path, monkeypatch):
    text = (CASES / "ngspice_nan_stop.txt").read_text()
    monkeypatch.setattr(ngspice.subprocess, "run",
                        lambda *args, **kwargs: ngspice.subprocess.CompletedProcess(args, 1, text, ""))
    with pytest.raises(BenchError, match="NaN from the device model"):
        ngspice.run("* deck\n.end\n", tmp_path, "loop")


# oscillator bench

def clock_record(path, step, stop, frequency, vdd=0.665):
    """A clock whose frequency may change with time (a function of t), sampled every step, in wrdata form."""
    time = np.arange(0, stop + step / 2, step)
    rate = np.array([frequency(value) for value in time])
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    clock = vdd / 2 * (1 + np.tanh(np.sin(2 * np.pi * phase) / 0.2))
    rows = ["time v(clk_out) v(vreg) i(vdd)"]
    rows += [f"{t:.15e} {v:.15e} 4.4e-01 -4.0e-03" for t, v in zip(time, clock)]
    Path(path).write_text("\n".join(rows) + "\n")


class FakeNgspice:
    """Stands in for ngspice.run: each call plays the next outcome, a frequency function or 'nan'."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.runs = []

    def __call__(self, text, folder, name):
        found = re.search(r"^tran (\S+) (\S+) 0 (\S+)( uic)?$", text, re.M)
        step, stop = float(found[3]), float(found[2])
        self.runs.append((step, stop, bool(found[4])))
        outcome = self.outcomes.pop(0)
        log = Path(folder) / f"{name}.log"
        if outcome == "nan":
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.3e-09\nTransient timepoints = 400\n"
                           "Transient analysis time = 0.5\n")
            raise ngspice.BenchError(f"ngspice {name} exited 1; see {log}")
        if outcome == "no operating point":
            log.write_text("Error: The operating point could not be simulated successfully.\n"
                           "doAnalyses: TRAN:  Timestep too small; initial timepoint\nTransient timepoints = 0\n")
            raise ngspice.BenchError(f"ngspice {name} exited 1; see {log}")
        if outcome == "broken":
            log.write_text("Error: unknown subckt: obuf\n")
            raise ngspice.BenchError(f"ngspice {name} exited 1; see {log}")
        clock_record(Path(folder) / "oscillator.txt", step, stop, outcome)
        text = "Transient timepoints = 1000\nTransient analysis time = 2.0\n"
        log.write_text(text)
        return text


@pytest.fixture
def oscillator_corner(tmp_path):
    return corner.from_environment(environment(tmp_path, SIGNOFF_CORNER="ss_hot", SIGNOFF_TEMP="125"))


def steady(hertz):
    return lambda t: hertz


def test_settled_frequency_of_a_steady_clock(tmp_path):
    clock_record(tmp_path / "clock.txt", 1e-12, 10e-9, steady(4e9))
    wave = waves.read_wrdata(tmp_path / "clock.txt")
    frequency, drift = oscillator.settled_frequency(wave["time"], wave["v(clk_out)"], 0.3325, 3e-9)
    assert frequency == pytest.approx(4e9, rel=1e-4) and abs(drift) < 1e-4


@pytest.mark.parametrize("start, end", [(3.8e9, 4.0e9), (4.0e9, 3.8e9)])
def test_settled_frequency_shows_the_sign_of_a_drift(tmp_path, start, end):
    clock_record(tmp_path / "clock.txt", 1e-12, 10e-9, lambda t: start + (end - start) * t / 10e-9)
    wave = waves.read_wrdata(tmp_path / "clock.txt")
    _, drift = oscillator.settled_frequency(wave["time"], wave["v(clk_out)"], 0.3325, 3e-9)
    assert drift * (end - start) > 0 and abs(drift) > oscillator.DRIFT


def test_settled_frequency_needs_edges_after_settling(tmp_path):
    clock_record(tmp_path / "clock.txt", 1e-12, 4e-9, steady(1e9))
    wave = waves.read_wrdata(tmp_path / "clock.txt")
    with pytest.raises(MeasurementError):
        oscillator.settled_frequency(wave["time"], wave["v(clk_out)"], 0.3325, 3e-9)
    with pytest.raises(MeasurementError):
        oscillator.settled_frequency(wave["time"], wave["v(clk_out)"] * np.nan, 0.3325, 0.0)


def test_step_is_fifty_a_cycle_under_the_ceiling():
    assert oscillator.maximum_step(10e9) == pytest.approx(2e-12)
    assert oscillator.maximum_step(4e9) == pytest.approx(oscillator.CEILING)
    assert oscillator.maximum_step(4e9, ceiling=20e-12) == pytest.approx(5e-12)
    assert oscillator.run_length(4e9) == pytest.approx((3e-9, 7e-9))
    assert oscillator.run_length(1e9) == pytest.approx((4e-9, 20e-9))


def test_oscillator_deck_starts_from_the_operating_point(oscillator_corner):
    text = oscillator.oscillator_deck(oscillator_corner, "* cells", 2, 0.44, 2.5e-12, 7e-9)
    assert re.search(r"^tran 2\.500e-12 7\.000000e-09 0 2\.500e-12$", text, re.M)
    assert "uic" not in text and ".ic v(n1)=0 v(n2)=0.440000\n" in text
    assert re.findall(r"^\.options rshunt=(\S+)$", text, re.M) == ["1e+10"]


def test_oscillator_deck_from_uic_has_no_shunt(oscillator_corner):
    text = oscillator.oscillator_deck(oscillator_corner, "* cells", 2, 0.44, 2.5e-12, 37e-9, from_rest=False)
    assert re.search(r"^tran .* uic$", text, re.M) and "rshunt" not in text


def test_measure_of_a_settled_oscillator(oscillator_corner, monkeypatch):
    fake = FakeNgspice([steady(4e9)])
    monkeypatch.setattr(ngspice, "run", fake)
    point = oscillator.measure(oscillator_corner, "* cells", 2, 0.44)
    assert point.frequency == pytest.approx(4e9, rel=1e-4) and point.vreg == pytest.approx(0.44)
    assert point.current == pytest.approx(4e-3) and (point.points, point.seconds) == (1000, 2.0)
    assert fake.runs == [(pytest.approx(2.5e-12), pytest.approx(7e-9), False)]


def test_measure_repeats_a_nan_stop_at_a_shorter_step(oscillator_corner, monkeypatch):
    fake = FakeNgspice(["nan", steady(4e9)])
    monkeypatch.setattr(ngspice, "run", fake)
    point = oscillator.measure(oscillator_corner, "* cells", 2, 0.44)
    assert point.step == pytest.approx(1.5e-12) and point.ceiling == pytest.approx(1.5e-12)
    assert (point.points, point.seconds) == (1400, 2.5)


def test_measure_repeats_a_faster_oscillator_at_its_own_step(oscillator_corner, monkeypatch):
    fake = FakeNgspice([steady(5e9), steady(5e9)])
    monkeypatch.setattr(ngspice, "run", fake)
    point = oscillator.measure(oscillator_corner, "* cells", 2, 0.44, expected=2e9, ceiling=20e-12)
    assert [run[0] for run in fake.runs] == [pytest.approx(10e-12), pytest.approx(4e-12, rel=1e-3)]
    assert point.frequency == pytest.approx(5e9, rel=1e-4)


def test_measure_takes_a_slower_oscillator_at_its_ceiling(oscillator_corner, monkeypatch):
    fake = FakeNgspice([steady(3e9)])
    monkeypatch.setattr(ngspice, "run", fake)
    assert oscillator.measure(oscillator_corner, "* cells", 2, 0.44).frequency == pytest.approx(3e9, rel=1e-4)


def test_measure_waits_longer_for_a_drifting_oscillator(oscillator_corner, monkeypatch):
    fake = FakeNgspice([lambda t: 4e9 * (1 + 0.02 * t / 7e-9), steady(4e9)])
    monkeypatch.setattr(ngspice, "run", fake)
    oscillator.measure(oscillator_corner, "* cells", 2, 0.44)
    assert fake.runs[1][1] == pytest.approx(4 * 3e-9 + 4e-9)


@pytest.mark.parametrize("outcomes", [["nan"] * oscillator.ATTEMPTS, ["broken"], [steady(0.0)]])
def test_measure_fails_without_a_settled_run(oscillator_corner, monkeypatch, outcomes):
    fake = FakeNgspice(outcomes)
    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(BenchError):
        oscillator.measure(oscillator_corner, "* cells", 2, 0.44)
    assert len(fake.runs) == len(outcomes)


def test_measure_falls_back_to_uic_without_an_operating_point(oscillator_corner, monkeypatch):
    fake = FakeNgspice(["no operating point", steady(4e9)])
    monkeypatch.setattr(ngspice, "run", fake)
    point = oscillator.measure(oscillator_corner, "* cells", 2, 0.44)
    assert [run[2] for run in fake.runs] == [False, True]
    assert fake.runs[1][1] == pytest.approx(oscillator.START_UP_TIME + 4e-9)
    assert point.step == pytest.approx(oscillator.CEILING) and point.points == 1000


def lock_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("lock_bench", Path(__file__).resolve().parents[1] / "benches/lock/lock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("preset, settled", [(0.4619, 0.4622), (0.4622, 0.4619), (0.4500, 0.4519), (0.4519, 0.4500)])
def test_preset_within_two_millivolts_passes(preset, settled):
    lock_bench().check_preset(preset, settled)


@pytest.mark.parametrize("preset, settled", [(0.4500, 0.4521), (0.4521, 0.4500), (0.4619, 0.4659), (0.4619, float("nan"))])
def test_preset_off_the_settled_loop_fails(preset, settled):
    with pytest.raises(BenchError):
        lock_bench().check_preset(preset, settled)

# block runner: decks that start from a settled state

def test_settled_cards_of_a_known_state():
    assert block.settled_cards(CASES / "raw_two_points.ascii") == (
        ".param settling=0\n.ic v(in)=1.000000\n.ic v(x1.m)=0.250000\n")


@pytest.mark.parametrize("name", ["raw_short.ascii", "raw_nan.ascii", "wrdata_rc.txt", "no_such_file.ascii"])
def test_settled_cards_of_a_garbled_or_missing_state_fail(name):
    with pytest.raises(BenchError):
        block.settled_cards(CASES / name)


def test_settled_cards_need_a_node(tmp_path):
    raw = tmp_path / "settled.raw"
    raw.write_text((CASES / "raw_two_points.ascii").read_text().replace("v(in)", "n.x1.n1#dbody")
                   .replace("v(x1.m)", "n.x1.n1#sbody"))
    with pytest.raises(BenchError):
        block.settled_cards(raw)


def block_folder(tmp_path, monkeypatch, deck_text):
    monkeypatch.setattr(block, "ROOT", tmp_path)
    (tmp_path / "benches/blocks").mkdir(parents=True)
    (tmp_path / "benches/blocks/settle_tb.sp").write_text(deck_text)
    (tmp_path / "build/spice").mkdir(parents=True)
    (tmp_path / "build/spice/.spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/cp.spice").write_text(".subckt cp a\n.ends\n")
    monkeypatch.setattr(block, "header", lambda name: "* header\n")
    return tmp_path / "build/blocks/tt/settle_tb"


def test_settling_deck_runs_twice_from_its_own_state(tmp_path, monkeypatch):
    folder = block_folder(tmp_path, monkeypatch, "* deck\n.include settled.spice\n.end\n")
    calls = []

    def fake_run(text, where, name):
        calls.append((name, (Path(where) / "settled.spice").read_text()))
        if len(calls) == 1:
            (Path(where) / "settled.raw").write_text((CASES / "raw_two_points.ascii").read_text())
        return "done\n"

    monkeypatch.setattr(block.ngspice, "run", fake_run)
    assert block.run("settle_tb", "tt", tmp_path / "netlists") == "done\n"
    assert calls == [("settle_tb_settling", ".param settling=1\n"),
                     ("settle_tb", ".param settling=0\n.ic v(in)=1.000000\n.ic v(x1.m)=0.250000\n")]
    assert folder.is_dir()


def test_settling_deck_without_a_state_fails(tmp_path, monkeypatch):
    folder = block_folder(tmp_path, monkeypatch, "* deck\n.include settled.spice\n.end\n")
    folder.mkdir(parents=True)
    (folder / "settled.raw").write_text((CASES / "raw_two_points.ascii").read_text())
    monkeypatch.setattr(block.ngspice, "run", lambda text, where, name, minutes=20: "done\n")
    with pytest.raises(BenchError):
        block.run("settle_tb", "tt", tmp_path / "netlists")


def test_plain_deck_runs_once(tmp_path, monkeypatch):
    block_folder(tmp_path, monkeypatch, "* deck\n.include cells.spice\n.end\n")
    calls = []
    monkeypatch.setattr(block.ngspice, "run", lambda text, where, name, minutes=20: calls.append(name) or "done\n")
    block.run("settle_tb", "tt", tmp_path / "netlists")
    assert calls == ["settle_tb"]


def test_raw_transient_writes_every_node_and_marks_the_end():
    text = ngspice.raw_transient(2e-6, 0.2e-9, "static.raw")
    assert "set filetype=ascii\n" in text and "tran 1e-10 2.000e-06 0 2.000e-10 uic\n" in text
    assert text.index("write static.raw") < text.index(ngspice.FINISHED) < text.index(".endc")


def test_sweep_runs_a_command_bench_with_the_corner_signoff_would_give(tmp_path, monkeypatch):
    (tmp_path / "build/spice").mkdir(parents=True)
    (tmp_path / "build/spice/.spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/cp.spice").write_text(".subckt cp a b\n.ends\n")
    (tmp_path / "benches/probe").mkdir(parents=True)
    (tmp_path / "benches/probe/probe.py").write_text(
        "import os\nprint('kr =', os.environ['SIGNOFF_KR'])\nprint('vdd =', os.environ['SIGNOFF_VDD'])\n"
        "print('cells =', open(os.environ['SIGNOFF_NETLIST']).read().count('cp.spice'))\n")
    monkeypatch.setattr(block, "ROOT", tmp_path)
    text = block.sweep("benches/probe/probe.py", "ss_cold", tmp_path / "netlists")
    assert ngspice.printed(text, ["kr", "vdd", "cells"]) == {"kr": 1.15, "vdd": 0.665, "cells": 1.0}


def test_sweep_of_a_failing_bench_or_unknown_corner_fails(tmp_path, monkeypatch):
    (tmp_path / "build/spice").mkdir(parents=True)
    (tmp_path / "build/spice/.spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/cp.spice").write_text(".subckt cp a b\n.ends\n")
    (tmp_path / "benches/probe").mkdir(parents=True)
    (tmp_path / "benches/probe/probe.py").write_text("import sys\nsys.exit('probe: no run')\n")
    monkeypatch.setattr(block, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="no run"):
        block.sweep("benches/probe/probe.py", "tt", tmp_path / "netlists")
    with pytest.raises(BenchError):
        block.sweep("benches/probe/probe.py", "nokit_corner", tmp_path / "netlists")


def test_cards_join_continuation_lines():
    assert deck.cards("* top\n.subckt pll a b\n+ c d\nX1 a b cell\n") == ["* top", ".subckt pll a b c d", "X1 a b cell"]


def test_logic_pins_start_at_the_logic_reset():
    levels = lock_bench().logic_start((1, 0))
    assert [levels[f"band{bit}"] for bit in range(3)] == [0, 0, 0]
    assert [levels[f"trim{bit}"] for bit in range(6)] == [0] * 6
    assert (levels["sel0"], levels["sel1"]) == (1, 0)
    assert (levels["bias_en"], levels["ldo_en"], levels["pre"], levels["tap0"], levels["tap1"]) == (1, 1, 0, 0, 0)



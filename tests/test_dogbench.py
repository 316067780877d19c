from pathlib import Path

import pytest

from dogbench import BenchError, block, corner, deck, ngspice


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


def test_nan_stop_fails_the_run(tmp_path, monkeypatch):
    text = (CASES / "ngspice_nan_stop.txt").read_text()
    monkeypatch.setattr(ngspice.subprocess, "run",
                        lambda *args, **kwargs: ngspice.subprocess.CompletedProcess(args, 1, text, ""))
    with pytest.raises(BenchError, match="NaN from the device model"):
        ngspice.run("* deck\n.end\n", tmp_path, "loop")

import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError, ngspice
from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def load():
    spec = importlib.util.spec_from_file_location("lock_cosim", ROOT / "benches/lock/cosim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cosim = load()


# logic record

def test_record_of_a_known_file():
    record = cosim.read_vcd(CASES / "logic_record.vcd")
    assert record["d_ref_clk"] == [(0.0, 0), (pytest.approx(20.0135e-9), 1), (pytest.approx(22.0135e-9), 0),
                                   (pytest.approx(24.0135e-9), 1)]
    assert record["d_lock"] == [(0.0, 0), (pytest.approx(24.0235e-9), 1)]
    assert record["d_pre"] == [(0.0, None), (pytest.approx(10e-12), 0)]


def test_record_follows_the_timescale(tmp_path):
    path = tmp_path / "ps.vcd"
    path.write_text((CASES / "logic_record.vcd").read_text().replace("1 fs", "1 ps"))
    assert cosim.read_vcd(path)["d_pre"][1][0] == pytest.approx(10e-9)


@pytest.mark.parametrize("old, new", [("$enddefinitions $end", ""), ("$timescale 1 fs $end", ""),
                                      ("#20013500", "#20013x00"), ("1\"", "1%"), ("#22013500", "#2013500"),
                                      ("wire 1 ! d_ref_clk", "wire 2 ! d_ref_clk"), ("0!\n", "7!\n"),
                                      ("$var wire 1 # d_pre $end", "$var wire 1 # d_pre")])
def test_garbled_record_fails(tmp_path, old, new):
    text = (CASES / "logic_record.vcd").read_text()
    assert old in text
    path = tmp_path / "garbled.vcd"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError):
        cosim.read_vcd(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        cosim.read_vcd(tmp_path / "logic.vcd")


# judging the logic after the close

BAND, TRIM, SELECT = 5, 30, (1, 0)
CLOSE = 20.0135e-9
PERIOD = 4e-9


def settled_record(lock_at=None, changes=None):
    """A record with everything right after a close at CLOSE and reference edges from 22.0135 ns on."""
    after = CLOSE + cosim.LOGIC_DELAY
    clock = [(0.0, 0)]
    for index in range(10):
        clock += [(2e-9 * (index + 1) + 13.5e-12, 1), (2e-9 * (index + 1) + 1.0135e-9, 0)]
    for index in range(100):
        start = 22.0135e-9 + index * PERIOD
        clock += [(start, 1), (start + PERIOD / 2, 0)]
    record = {"d_ref_clk": clock}
    final = {"bias_en": 1, "ldo_en": 1, "pre": 0, "tap1": 0, "tap0": 0, "div_rst": 0, "cal_fail": 0,
             "sel0": SELECT[0], "sel1": SELECT[1]}
    final |= {f"band{bit}": BAND >> bit & 1 for bit in range(3)} | {f"trim{bit}": TRIM >> bit & 1 for bit in range(6)}
    for name, value in final.items():
        start = 1 if name == "div_rst" else 0
        record[f"d_{name}"] = [(0.0, start)] + ([(after, value)] if value != start else [])
    record["d_lock"] = [(0.0, 0)] + ([(lock_at, 1)] if lock_at else [])
    for name, change in (changes or {}).items():
        record[f"d_{name}"] = sorted(record[f"d_{name}"] + [change])
    return record


def test_lock_time_of_a_known_record():
    rise = 22.0135e-9 + 66 * PERIOD + cosim.LOGIC_DELAY
    figures, failures = cosim.judge(settled_record(rise), 20e-9, 430e-9, BAND, TRIM, SELECT)
    assert failures == []
    assert figures["detected"] == 1 and figures["lock_drops"] == 0
    assert figures["lock_ns"] == pytest.approx((rise - CLOSE) * 1e9)
    assert figures["lock_cycles"] == 67


def test_lock_before_the_close_or_after_the_end_is_not_detected():
    for rise in (10e-9, 440e-9):
        figures, _ = cosim.judge(settled_record(rise), 20e-9, 430e-9, BAND, TRIM, SELECT)
        assert figures == {"detected": 0}


def test_lock_that_drops_is_counted():
    record = settled_record(300e-9, {"lock": (380e-9, 0)})
    figures, _ = cosim.judge(record, 20e-9, 430e-9, BAND, TRIM, SELECT)
    assert figures["detected"] == 1 and figures["lock_drops"] == 1


@pytest.mark.parametrize("name, change", [("pre", (100e-9, 1)), ("ldo_en", (30e-9, 0)), ("div_rst", (200e-9, 1)),
                                          ("band1", (50e-9, 1)), ("trim0", (50e-9, 1)), ("cal_fail", (40e-9, None))])
def test_wrong_output_after_the_close_fails(name, change):
    _, failures = cosim.judge(settled_record(300e-9, {name: change}), 20e-9, 430e-9, BAND, TRIM, SELECT)
    assert len(failures) == 1 and failures[0].startswith(name)


def test_band_and_trim_are_checked_against_the_writes():
    _, failures = cosim.judge(settled_record(300e-9), 20e-9, 430e-9, 3, TRIM, SELECT)
    assert sorted(failure.split()[0] for failure in failures) == ["band1", "band2"]
    _, failures = cosim.judge(settled_record(300e-9), 20e-9, 430e-9, BAND, 29, SELECT)
    assert sorted(failure.split()[0] for failure in failures) == ["trim0", "trim1"]


def test_record_without_a_clock_after_the_release_fails():
    record = settled_record(300e-9)
    record["d_ref_clk"] = [change for change in record["d_ref_clk"] if change[0] < 20e-9]
    with pytest.raises(BenchError):
        cosim.judge(record, 20e-9, 430e-9, BAND, TRIM, SELECT)


def test_record_without_a_node_fails():
    record = settled_record(300e-9)
    del record["d_tap1"]
    with pytest.raises(BenchError):
        cosim.judge(record, 20e-9, 430e-9, BAND, TRIM, SELECT)


def lead_in_record(changes=None):
    """The pins as the logic drives them over a 150 ns lead-in: trim at 2.51 ns, band at 3.01 ns."""
    record = {"d_div_rst": [(0.0, 1)], "d_sel0": [(0.0, 1)], "d_sel1": [(0.0, 0)]}
    for bit in range(3):
        record[f"d_band{bit}"] = [(0.0, 0)] + ([(3.01e-9, 1)] if BAND >> bit & 1 else [])
    for bit in range(6):
        record[f"d_trim{bit}"] = [(0.0, 0)] + ([(2.51e-9, 1)] if TRIM >> bit & 1 else [])
    for name, change in (changes or {}).items():
        record[f"d_{name}"] = sorted(record[f"d_{name}"] + [change])
    return record


def test_lead_in_of_a_known_record():
    assert cosim.judge_lead_in(lead_in_record(), 3.1e-9, 150e-9, BAND, TRIM, SELECT) == []


@pytest.mark.parametrize("name, change", [("trim1", (100e-9, 0)), ("div_rst", (120e-9, 0)), ("band0", (149e-9, 0)),
                                          ("sel1", (5e-9, None))])
def test_wrong_pin_in_the_lead_in_fails(name, change):
    failures = cosim.judge_lead_in(lead_in_record({name: change}), 3.1e-9, 150e-9, BAND, TRIM, SELECT)
    assert len(failures) == 1 and failures[0].startswith(name)


def test_late_writes_fail_the_lead_in():
    failures = cosim.judge_lead_in(lead_in_record(), 3.0e-9, 150e-9, BAND, TRIM, SELECT)
    assert sorted(failure.split()[0] for failure in failures) == ["band0", "band2"]


# setup writes and sources

def test_schedule_of_the_bench():
    edges, timed = cosim.schedule(150e-9, 3, 26, (1, 0))
    assert edges == pytest.approx([0.5e-9 * index for index in range(1, 7)] + [149.5e-9, 150e-9])
    assert [(round(time * 1e9, 6), name, value) for time, name, value in timed] == [
        (1.5, "TRIM", 26), (2, "CTRL", 0x32), (2.5, "BAND", 3), (3, "LOCKCFG", 1), (149.5, "CTRL", 0xB3)]
    assert cosim.written(150e-9, 3, 26, (1, 0)) == pytest.approx(3.1e-9)


def test_ratio_goes_into_both_ctrl_writes():
    early, close = cosim.writes(0, 1, (0, 1))
    assert [value for name, value in early if name == "CTRL"] == [0x34] and close == ("CTRL", 0xB5)
    early, close = cosim.writes(0, 1, (0, 0))
    assert [value for name, value in early if name == "CTRL"] == [0x30] and close == ("CTRL", 0xB1)
    with pytest.raises(BenchError):
        cosim.writes(0, 1, (1, 1))


def test_shortest_lead_in():
    assert cosim.schedule(4e-9, 3, 26, (1, 0))[0][-2:] == pytest.approx([3.5e-9, 4e-9])


@pytest.mark.parametrize("release", [3.9e-9, 2e-9, 0.0])
def test_release_without_room_for_the_writes_fails(release):
    with pytest.raises(BenchError):
        cosim.schedule(release, 3, 26, (1, 0))


def test_bus_levels_of_the_writes():
    _, timed = cosim.schedule(150e-9, 3, 26, (1, 0))
    steps = {name: [(round(time * 1e9, 6), level) for time, level in changes]
             for name, changes in cosim.bus_changes(timed).items()}
    assert steps["rst_n"] == [(0, 0), (0.25, 1)]
    assert steps["reg_we"] == [(0, 0), (1.25, 1), (3.25, 0), (149.25, 1), (149.75, 0)]
    # TRIM (0x3) from 1.25 to 1.75 ns, BAND (0x2) from 2.25 to 2.75 ns
    assert steps["reg_addr1"] == [(0, 0), (1.25, 1), (1.75, 0), (2.25, 1), (2.75, 0)]
    assert steps["reg_addr0"] == [(0, 0), (1.25, 1), (1.75, 0)]
    # enable is set in BAND 3, LOCKCFG 1 and the close, never in the first CTRL write
    assert steps["reg_wdata0"] == [(0, 0), (2.25, 1), (3.25, 0), (149.25, 1), (149.75, 0)]
    assert steps["reg_wdata7"] == [(0, 0), (149.25, 1), (149.75, 0)]


def test_pwl_of_known_steps():
    assert cosim.pwl([(0.0, 0), (1e-9, 1), (3e-9, 0)], 0.7, edge=25e-12) == (
        "PWL(0.000000000e+00 0 1.000000000e-09 0 1.025000000e-09 0.7 3.000000000e-09 0.7 3.025000000e-09 0)")


@pytest.mark.parametrize("changes", [[], [(1e-9, 1)], [(0.0, 0), (1e-9, 1), (1.01e-9, 0)]])
def test_pwl_without_a_start_or_with_steps_too_close_fails(changes):
    with pytest.raises(BenchError):
        cosim.pwl(changes, 0.7)


def test_driver_loses_only_its_source():
    driver = "Vband0_drive band0_drive 0 0\nRband0_drive band0_drive band0 1k\nCband0_drive band0 0 2f"
    assert cosim.fed("band0", driver) == ["Rband0_drive band0_drive band0 1k", "Cband0_drive band0 0 2f"]
    with pytest.raises(BenchError):
        cosim.fed("band0", "Rband0_drive band0_drive band0 1k")


def test_control_block_restores_trtol_and_writes_the_record():
    tail = ngspice.control_tail()
    text = cosim.control(ngspice.transient(2.5e-12, 1e-9, "loop.txt", ["v(fb)"]), "logic.vcd", tail)
    assert text.startswith(".control\nset xtrtol=7\nset ngdebug\n")
    assert text.count("eprvcd d_ref_clk d_rst_n d_fb ") == 1
    assert text.index("eprvcd") > text.index("wrdata") and text.index("eprvcd") < text.index(tail)


@pytest.mark.parametrize("garble", [lambda text: text.replace(".control\n", ""),
                                    lambda text: text.replace(ngspice.control_tail(), ""),
                                    lambda text: text + text])
def test_control_block_without_its_parts_fails(garble):
    text = garble(ngspice.transient(2.5e-12, 1e-9, "loop.txt", ["v(fb)"]))
    with pytest.raises(BenchError):
        cosim.control(text, "logic.vcd", ngspice.control_tail())


def test_vectors_follow_the_wrapper():
    text = (ROOT / "benches/lock/ctrl_cosim.v").read_text()
    widths = {name: int(width) + 1 for width, name in re.findall(r"logic \[(\d+):0\] (\w+);", text)}

    def bits(group):
        names = [name.strip() for name in group.split(",")]
        found = []
        for name in names:
            found += [f"{name}{index}" for index in reversed(range(widths[name]))] if name in widths else [name]
        return tuple(found)

    inputs = re.search(r"assign \{([^}]*)\} = bus_in;", text)
    outputs = re.search(r"assign bus_out = \{([^}]*)\};", text)
    assert inputs and outputs
    assert bits(inputs[1]) == cosim.INPUTS
    assert bits(outputs[1]) == cosim.OUTPUTS


@pytest.mark.parametrize("message", ["Instance: a_logic   Message: d_cosim failed to load simulation binary x.so.",
                                     "Warning: mismatched XSPICE/co-simulator input counts: 15/16.",
                                     "WARNING: output scheduled with impossible delay (-1e-12) at 1e-9/1e-9."])
def test_complaint_of_d_cosim_fails(message):
    with pytest.raises(BenchError):
        cosim.check_log(f"Circuit: * deck\n{message}\ndogbench: run finished\n")


def test_clean_log_passes():
    cosim.check_log("Circuit: * deck\nTransient timepoints = 10\ndogbench: run finished\n")


# the logic through d_cosim with digital sources only

def test_logic_closes_and_locks_through_d_cosim(tmp_path):
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    library = cosim.build(tmp_path)
    vdd, release, band, trim, select = 0.7, 20e-9, 3, 26, (1, 0)
    delay = 22e-9
    stop = delay + 90 * PERIOD
    edge = f"2.5e-11 2.5e-11 {PERIOD / 2 - 25e-12:.6e} {PERIOD:.6e}"
    text = cosim.cards(vdd, release, band, trim, select, f"PULSE(0 {vdd} {delay:.6e} {edge})", library)
    # the divider reset's inverter pair becomes a resistor, so the deck needs no transistor models
    lines = [line for line in text.splitlines() if not line.startswith(("Ndiv_rst", "Vdiv_rst_supply"))]
    deck = ("* pll_ctrl through d_cosim, digital sources only\n" + "\n".join(lines) +
            f"\nRdiv_rst_drive div_rst_drive div_rst 1k\nCdiv_rst div_rst 0 2f\n"
            f"Vfb fb 0 PULSE(0 {vdd} {delay + 0.4e-9:.6e} {edge})\n"
            f".control\ntran 1p {stop:.6e} 0 20p uic\n{cosim.record_command('logic.vcd')}"
            f"{ngspice.control_tail()}.endc\n.end\n")
    cosim.check_log(ngspice.run(deck, tmp_path, "digital"))
    record = cosim.read_vcd(tmp_path / "logic.vcd")
    assert cosim.judge_lead_in(record, cosim.written(release, band, trim, select), release, band, trim, select) == []
    figures, failures = cosim.judge(record, release, stop, band, trim, select)
    assert failures == []
    # reset at time zero, trim on the fifth setup edge, band on the sixth, TRACK on the release edge
    near = {"abs": 5e-12}
    assert record["d_div_rst"][:3] == [(0.0, 0), (pytest.approx(cosim.LOGIC_DELAY, **near), 1),
                                       (pytest.approx(20.0235e-9, **near), 0)]
    assert record["d_trim1"][1] == (pytest.approx(2.5235e-9, **near), 1)
    assert record["d_band1"][1] == (pytest.approx(3.0235e-9, **near), 1)
    # one window of 64 cycles after the count pipeline has filled
    assert figures["detected"] == 1 and figures["lock_drops"] == 0
    assert 64 <= figures["lock_cycles"] <= 72


# lock bench figures

def load_bench(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench("lock_bench", "benches/lock/lock.py")
step = load_bench("lock_model_step", "benches/lock/model_step.py")


def pump_wave(gp_slope, gn_slope):
    time = np.linspace(0, 150e-9, 15001)
    return time, {"v(xpll.xcp.gp)": 0.43 + gp_slope * time, "v(xpll.xcp.gn)": 0.25 + gn_slope * time}


@pytest.mark.parametrize("gp_slope, gn_slope", [(2e4, -5e3), (-5e3, 2e4), (-2e4, 0.0)])
def test_pump_drift_is_the_larger_change_of_either_node(gp_slope, gn_slope):
    # 20 mV/us over the 10 ns between the two 1 ns averages is 0.2 mV
    time, wave = pump_wave(gp_slope, gn_slope)
    assert bench.pump_drift(time, wave, 150e-9) == pytest.approx(0.2e-3, rel=1e-3)


def test_pump_drift_outside_the_record_fails():
    time, wave = pump_wave(1.0, 1.0)
    with pytest.raises(MeasurementError):
        bench.pump_drift(time, wave, 160e-9)
    del wave["v(xpll.xcp.gn)"]
    with pytest.raises(KeyError):
        bench.pump_drift(time, wave, 150e-9)


@pytest.mark.parametrize("error, fails", [(400e-12, False), (161e-12, False), (639e-12, False), (159e-12, True),
                                          (641e-12, True), (-400e-12, True), (float("nan"), True)])
def test_step_range(error, fails):
    if fails:
        with pytest.raises(BenchError):
            bench.check_step(error, 4e-9)
    else:
        bench.check_step(error, 4e-9)


def test_response_table(tmp_path):
    bench.write_response(tmp_path / "step.csv", np.array([400e-12, 380e-12, 350e-12]), np.array([398e-12, 370e-12]))
    assert (tmp_path / "step.csv").read_text().splitlines() == [
        "cycle,transistor_ps,model_ps", "0,400.000,398.000", "1,380.000,370.000"]


def test_model_arguments():
    assert step.arguments(16, 3, 26, 0.462, 92, 150e-9) == [
        "+ratio=1", "+band=3", "+trim=26", "+vctrl=0.462000", "+cycles=92", "+release_ps=150000.000"]
    assert step.arguments(20, 3, 26, 0.462, 92, 150e-9, 149.6e-9)[-1] == "+ref_delay_ps=149600.000"
    with pytest.raises(BenchError):
        step.arguments(15, 3, 26, 0.462, 92, 150e-9)


def test_model_first_feedback_edge():
    text = "edge fb 150120.094\ntrack_ps 150250.000\nedge fb 154409.682\n"
    assert step.first_feedback(text) == pytest.approx(150.120094e-9)
    for garbled in ("track_ps 150250.000\n", "edge fb 15x120\n", "edge fb\n"):
        with pytest.raises(MeasurementError):
            step.first_feedback(garbled)


def test_model_response_needs_the_fit(tmp_path):
    with pytest.raises(BenchError):
        step.response(tmp_path, 16, 3, 26, 0.462, 150e-9, 400e-12, 92)


def test_reference_source_after_the_setup_clock():
    supply = type("Corner", (), {"vdd": 0.7})()
    text = bench.reference_source(supply, 151.645e-9, 150e-9, 160e-9)
    # low from the start: the PFD starts reset, and an early edge would latch up
    assert text.startswith("PWL(0.000000000e+00 0 1.516450000e-07 0 1.516700000e-07 0.7 1.536450000e-07 0.7 ")
    # edges at 151.645, 155.645 and 159.645 ns, each high for half a period
    assert text.endswith("1.596450000e-07 0 1.596700000e-07 0.7 1.616450000e-07 0.7 1.616700000e-07 0)")
    # the release pulse ends 0.275 ns after the release edge
    with pytest.raises(BenchError):
        bench.reference_source(supply, 150.27e-9, 150e-9, 160e-9)


# step-response table for the plot

def test_plot_reads_the_response_table(tmp_path):
    plots = load_bench("plots", "tools/plots.py")
    bench.write_response(tmp_path / "step.csv", np.array([400e-12, 380e-12]), np.array([398e-12, 90e-12]))
    assert plots.read_response(tmp_path / "step.csv") == [(0, 400.0, 398.0), (1, 380.0, 90.0)]
    for garbled in ("cycle,transistor_ps,model_ps\n0,400.0,398.0\n",
                    "cycle,transistor_ps,model_ps\n0,400.0,398.0\n1,38x,90.0\n",
                    "cycle,transistor_ps\n0,400.0\n1,380.0\n"):
        (tmp_path / "garbled.csv").write_text(garbled)
        with pytest.raises(MeasurementError):
            plots.read_response(tmp_path / "garbled.csv")

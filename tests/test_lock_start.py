import importlib.util
import inspect
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from dogbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LEAVES = ("pfd", "cp", "lpf", "ldo", "ring", "bandcap", "obuf", "tspc2", "div345", "bias")
VDD = 0.7
RELEASE = 150e-9
DELAY = 151.5375e-9


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


for folder in ("benches/lock", "benches/model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
bench = load("lock_start_bench", "benches/lock/lock.py")


def pwl_points(text):
    numbers = [float(word) for word in re.fullmatch(r"PWL\((.*)\)", text)[1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def rises(points, level=VDD / 2):
    """Times where a PWL passes level going up."""
    return [t0 + (level - v0) / (v1 - v0) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if v0 < level <= v1]


def falls(points, level=VDD / 2):
    return [t0 + (v0 - level) / (v0 - v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
            if v0 >= level > v1]


def source(text, name):
    found = re.search(rf"(?m)^{name} \S+ \S+ (PWL\(.*\))$", text)
    assert found, f"no source {name}"
    return pwl_points(found[1])


def presets(text):
    return {node: float(value) for node, value in re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", text)}


# reset run

def reset_text():
    corner = SimpleNamespace(name="tt", vdd=VDD, header=Path("header.spice"))
    return bench.reset_deck(corner, "* cells", (1, 0))


def test_reset_run_clocks_every_stage_then_pulses_ref_and_fb_together():
    text = reset_text()
    pfd = re.search(r"(?m)^Xpfd .*$", text)[0].split()
    assert pfd == ["Xpfd", "ref", "fb_clear", "up", "upb", "dn", "dnb", "vdd", "vss", "pfd"]
    assert re.search(r"(?m)^Xhalf1 clk_div div2_own div_rst vdd vss tspc2$", text)
    assert re.search(r"(?m)^Xhalf2 div2 div4_own div_rst vdd vss tspc2$", text)
    assert re.search(r"(?m)^Xdiv div4 sel0 sel1 fb div_rst vdd vss div345$", text)
    assert re.search(r"(?m)^Xpll ref fb_clear clk_div div2 div4 div_rst sel0 sel1 vdd 0 reset$", text)
    assert re.search(r"(?m)^Vdiv_rst div_rst 0 0.7$", text)
    reference, feedback = source(text, "Vref"), source(text, "Vfb")
    assert reference == feedback
    assert rises(reference) == pytest.approx([3.0125e-9]) and falls(reference) == pytest.approx([4.0125e-9])
    for net, end in (("clk_div", 0), ("div2", VDD), ("div4", VDD)):
        clock = source(text, f"Vclock_{net}")
        assert rises(clock) == pytest.approx([0.5125e-9, 1.0125e-9, 1.5125e-9, 2.0125e-9])
        assert max(falls(clock)) < rises(reference)[0]
        assert clock[-1][1] == end
    stop, step = re.search(r"(?m)^tran \S+ (\S+) 0 (\S+) uic$", text).groups()
    assert float(stop) > falls(reference)[0] + 1e-9 and float(step) == 1e-12


def reset_voltages(**changes):
    voltages = {"vdd": 0.7, "ref": 0.0, "xpll.up": 0.0, "xpll.upb": 0.7, "xpll.dn": 0.0, "xpll.dnb": 0.7,
                "xpll.fb": 0.0, "xpll.xpfd.set_up": 0.7, "xpll.xpfd.n3#sbulk": 0.1, "xpll.xdiv.q2b": 0.7,
                "xpll.div2_own": 0.7, "xpll.div4_own": 0.69}
    return voltages | changes


def test_reset_state_keeps_the_inner_nodes_and_renames_fb():
    state = bench.reset_levels(reset_voltages(), VDD)
    assert state == {"xpll.up": 0.0, "xpll.upb": 0.7, "xpll.dn": 0.0, "xpll.dnb": 0.7, "fb": 0.0,
                     "xpll.xpfd.set_up": 0.7, "xpll.xdiv.q2b": 0.7, "xpll.div2": 0.7, "xpll.div4": 0.69}
    assert bench.reset_levels(reset_voltages(**{"xpll.dn": 0.03, "xpll.upb": 0.67}), VDD)


@pytest.mark.parametrize("changes", [{"xpll.up": 0.7, "xpll.upb": 0.0}, {"xpll.dn": 0.7, "xpll.dnb": 0.0},
                                     {"xpll.fb": 0.7}, {"xpll.dn": 0.04}, {"xpll.dnb": 0.66},
                                     {"xpll.div4_own": 0.0}, {"xpll.div2_own": 0.3},
                                     {"xpll.up": float("nan")}])
def test_reset_state_out_of_reset_fails(changes):
    with pytest.raises(BenchError):
        bench.reset_levels(reset_voltages(**changes), VDD)


def test_reset_state_without_the_pfd_or_fb_fails():
    voltages = reset_voltages()
    del voltages["xpll.fb"]
    with pytest.raises(BenchError):
        bench.reset_levels(voltages, VDD)
    with pytest.raises(BenchError):
        bench.reset_levels({"vdd": 0.7}, VDD)


# loop run

@pytest.fixture
def corner(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for leaf in LEAVES:
        (folder / f"{leaf}.spice").write_text((CASES / "lpf_cell.spice").read_text() if leaf == "lpf" else "")
    (folder / "pll.spice").write_text("")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{folder / leaf}.spice"\n' for leaf in LEAVES))
    return SimpleNamespace(name="tt", vdd=VDD, header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path)


RESET = {"xpll.up": 0.0, "xpll.upb": 0.7, "xpll.dn": 0.0, "xpll.dnb": 0.7, "fb": 0.0, "xpll.xpfd.set_up": 0.7,
         "xpll.xpfd.set_dn": 0.7, "xpll.xdiv.q2b": 0.7, "xpll.div2": 0.7}


def loop_text(corner, reset=RESET, delay=DELAY):
    includes = "\n".join(line for line in corner.netlist.read_text().splitlines())
    return bench.loop_deck(corner, includes, 3, 26, 0.462, {"xpll.xcp.gp": 0.44}, reset, RELEASE, delay,
                           delay + 3 * 4e-9, 2.5e-12, "/lib/ctrl_cosim.so")


def start_faults(text):
    """What is wrong with the start of a loop deck: missing presets, or reference edges before the step."""
    faults = []
    preset = presets(text)
    expected = RESET | {"ref": 0, "ref_b": VDD, "ref_supply": VDD, "div_rst": VDD, "div_rst_b": 0,
                        "div_rst_supply": VDD, "div_rst_drive": VDD, "xpll.vctrl": 0.462}
    faults += [f"{node} preset {preset.get(node)}" for node, value in expected.items()
               if preset.get(node) != pytest.approx(value, abs=1e-6)]
    setup_end = falls(source(text, "Vlogic_setup"))[-1]
    for name in ("Vref_drive", "Vlogic_ref"):
        early = [time for time in rises(source(text, name)) if time < setup_end]
        if early:
            faults.append(f"{name} rises at {early[0]:.3e} s, before the setup clock's last fall at {setup_end:.3e} s")
    return faults


def test_loop_starts_reset_with_the_first_reference_edge_after_setup(corner):
    text = loop_text(corner)
    assert start_faults(text) == []
    # first reference edge half an edge after the delay, past the release pulse's fall at 150.2625 ns
    assert rises(source(text, "Vref_drive"))[0] == pytest.approx(151.55e-9)
    assert falls(source(text, "Vlogic_setup"))[-1] == pytest.approx(150.2625e-9)


@pytest.mark.parametrize("mutation", ["clearing pulse", "no pfd preset", "ref low at the first inverter"])
def test_start_faults_find_a_broken_start(corner, mutation):
    text = loop_text(corner)
    if mutation == "clearing pulse":
        old = "PWL(0.000000000e+00 0 1.515375000e-07 0"
        assert text.count(old) == 2
        text = text.replace(old, "PWL(0.000000000e+00 0 1.000000000e-10 0 1.250000000e-10 0.7 1.750000000e-10 0.7 "
                                 "2.000000000e-10 0 1.515375000e-07 0")
    elif mutation == "no pfd preset":
        text = re.sub(r"(?m)^\.ic v\(xpll\.xpfd\.set_up\)=.*\n", "", text)
    else:
        text = text.replace(".ic v(ref_b)=0.700000", ".ic v(ref_b)=0.000000")
    assert start_faults(text)


def test_loop_without_a_reset_state_fails(corner):
    for reset in ({}, {node: value for node, value in RESET.items() if not node.startswith("xpll.xpfd.")},
                  {node: value for node, value in RESET.items() if node != "fb"}):
        with pytest.raises(BenchError):
            loop_text(corner, reset)


def test_reference_edge_inside_the_setup_clock_fails(corner):
    with pytest.raises(BenchError):
        loop_text(corner, delay=150.27e-9)


# lead-in verdict

@pytest.mark.parametrize("close, drift, fails", [(0.4639, 0.29e-3, False), (0.4601, 0.0, False),
                                                (0.4641, 0.0, True), (0.4599, 0.0, True), (0.462, 0.31e-3, True),
                                                (0.65837, 5.245e-3, True), (float("nan"), 0.0, True)])
def test_lead_in_check(close, drift, fails):
    if fails:
        with pytest.raises(BenchError):
            bench.check_lead_in(0.462, close, drift)
    else:
        bench.check_lead_in(0.462, close, drift)


def test_lead_in_is_judged_before_the_step_is_measured():
    text = inspect.getsource(bench.main)
    assert 0 < text.index("check_lead_in(") < text.index("phase.phase_error(") < text.index("phase.settle(")

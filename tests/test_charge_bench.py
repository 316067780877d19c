import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
FC = 1e-15
ICP = 60e-6
OFFSET = -0.12 * FC


def load_bench():
    spec = importlib.util.spec_from_file_location("charge_bench", ROOT / "benches/charge/charge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_cycles(bench, scale, garble=None):
    """Stand-in for a charge run: pump current scale(cycle) x ICP on both sides and a fixed offset charge."""
    def cycles(corner, name, make_deck, effort, count):
        phases = np.array([0.0] * (count - len(bench.STEPPED)) + bench.STEPPED)
        charges = np.array([scale(cycle) * ICP * phase + OFFSET for cycle, phase in enumerate(phases)])
        if garble == "nan":
            charges[-1] = np.nan
        elif garble == "short":
            phases, charges = phases[:-1], charges[:-1]
        return phases, charges
    return cycles


def measure(bench):
    return bench.measure(None, "", None, "mid", 0.45, {}, bench.Effort())


# schedule

def test_pairs_repeat_a_phase_after_every_leading_count():
    bench = load_bench()
    for leading in bench.LEADING:
        schedule = [0] * leading + bench.STEPPED
        aligned = [schedule[leading + index] for index in bench.ALIGNED_PAIR]
        stepped = [schedule[leading + index] for index in bench.STEPPED_PAIR]
        assert aligned == [0, 0]
        assert stepped[0] == stepped[1] and stepped[0] > 0


# settling

def test_settling_pump_current_is_waited_out():
    # both sides start 45% strong, as after the start from preset nodes, which the aligned pair alone never sees
    bench = load_bench()
    bench.cycles = fake_cycles(bench, lambda cycle: 1 + 0.45 * 0.7 ** cycle)
    effort = bench.Effort()
    line, aligned, aligned_drift, stepped_drift = bench.measure(None, "", None, "mid", 0.45, {}, effort)
    assert effort.extended == 1
    assert line.slope == pytest.approx(ICP, rel=0.05)
    assert line.zero_phase == pytest.approx(-OFFSET / ICP, rel=0.05)
    assert aligned == pytest.approx(OFFSET, abs=1e-21)
    assert aligned_drift == pytest.approx(0.0, abs=1e-21)
    assert -bench.STEPPED_DRIFT <= stepped_drift < 0


@pytest.mark.parametrize("rate", [0.03, -0.03])
def test_pump_current_that_never_settles_is_a_miss(rate):
    bench = load_bench()
    bench.cycles = fake_cycles(bench, lambda cycle: 1 + rate * cycle)
    with pytest.raises(bench.NoSteadyCharge):
        measure(bench)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_run_fails(garble):
    bench = load_bench()
    bench.cycles = fake_cycles(bench, lambda cycle: 1.0, garble)
    with pytest.raises(MeasurementError):
        measure(bench)

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dogbench import BenchError
from pllmeas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FREF = 250e6
PS = 1e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("spur_bench", ROOT / "benches/spur/spur.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# band search

# fb/fref of each band at vmid for the example in the logic's notes, at ratio 16
EXAMPLE = (1.60, 1.38, 1.19, 1.03, 0.89, 0.77, 0.66, 0.57)


def test_search_follows_the_example_of_the_logic():
    assert bench.search(lambda band: EXAMPLE[band] * 16 * FREF, 16) == 3


def test_search_keeps_the_slowest_band_above_the_split():
    # every band fast: the slowest band is kept
    assert bench.search(lambda band: 1.1 * 12 * FREF, 12) == 7
    # a band counting exactly 57 is not above the split
    table = [64 / 64, 60 / 64, 57 / 64, 50 / 64, 45 / 64, 40 / 64, 35 / 64, 30 / 64]
    assert bench.search(lambda band: table[band] * 20 * FREF, 20) == 1


def test_search_fails_where_the_fourth_count_would():
    with pytest.raises(BenchError):
        bench.search(lambda band: 0.7 * 16 * FREF, 16)
    with pytest.raises(BenchError):
        bench.search(lambda band: 1.3 * 16 * FREF if band < 7 else 1.3 * 16 * FREF, 16)


# trim

RESISTANCE = 1.25e3 / 222.5e3

def test_trim_from_the_bandwidth_equation():
    vmid = 0.445
    kvco = 18e9
    # Icp for 11 MHz, then in units of vmid/222.5 kohm
    icp = 2 * math.pi * 16 * 11e6 / (kvco * 1.25e3)
    expected = round(icp / (vmid / 222.5e3))
    assert bench.trim_code(kvco, 16, vmid, RESISTANCE) == expected == 25
    assert bench.trim_code(2 * kvco, 16, vmid, RESISTANCE) == round(expected / 2)
    assert bench.trim_code(kvco, 20, vmid, RESISTANCE) == round(icp * 20 / 16 / (vmid / 222.5e3))


def test_trim_is_clamped():
    assert bench.trim_code(1e12, 12, 0.445, RESISTANCE) == 1
    assert bench.trim_code(1e8, 20, 0.445, RESISTANCE) == 63


# lock point

class FakeOscillator:
    """Bands of the example, each linear in vctrl with 16 GHz/V, and a rail load linear in vreg."""

    def __init__(self, vmid, gain=16e9, ratio=16):
        self.vmid, self.gain, self.ratio = vmid, gain, ratio
        self.calls = []

    def __call__(self, band, vctrl, expected):
        self.calls.append((band, round(vctrl, 6)))
        frequency = EXAMPLE[band] * self.ratio * FREF + self.gain * (vctrl - self.vmid)
        vreg = vctrl + 1e-3
        point = bench.oscillator.Point(band, vctrl, frequency, vreg, 0.0, 2.5e-12, 2.5e-12, 0, 0.0)
        return point, 4e-3 + 30e-3 * (vreg - 0.45)


def test_lock_point_on_a_linear_band():
    window = (0.34, 0.445, 0.55)
    fake = FakeOscillator(window[1])
    found = bench.lock_point(fake, 16, window, RESISTANCE)
    assert found.band == 3
    target = 16 * FREF
    expected = window[1] + (target - EXAMPLE[3] * target) / 16e9
    assert found.vctrl == pytest.approx(expected, abs=1e-6)
    assert found.kvco == pytest.approx(16e9, rel=1e-6)
    assert found.load == pytest.approx(4e-3 + 30e-3 * (expected + 1e-3 - 0.45), rel=1e-6)
    assert found.conductance == pytest.approx(30e-3, rel=1e-6)
    assert found.trim == bench.trim_code(16e9, 16, window[1], RESISTANCE)


def test_lock_point_outside_the_window_fails():
    fake = FakeOscillator(0.445, gain=0.2e9)
    with pytest.raises(BenchError):
        bench.lock_point(fake, 16, (0.34, 0.445, 0.55), RESISTANCE)


# oscillator deck and rail load

def test_metered_deck_puts_a_meter_on_the_rail():
    def original(*args, **keywords):
        return "Xldo vctrl vreg en ifloor vdd 0 ldo\nwrdata oscillator.txt v(clk_out) v(vreg) i(vdd)\n"
    text = bench.metered_deck(original)()
    assert "Xldo vctrl vreg_ldo en ifloor vdd 0 ldo\nVload vreg_ldo vreg 0" in text
    assert "i(vdd) i(vload)" in text


def test_metered_deck_refuses_another_form():
    with pytest.raises(BenchError):
        bench.metered_deck(lambda *args, **keywords: "Xldo vctrl vreg en ifloor vdd vss ldo\n")()


def write_record(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_rail_load_over_whole_periods(tmp_path):
    # 5 GHz clock, load current 3 mA plus a 2 mA ring-rate swing that whole periods cancel
    t = np.linspace(0, 4e-9, 8001)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * t)
    load = 3e-3 + 2e-3 * np.sin(2 * np.pi * 5e9 * t + 0.3)
    path = tmp_path / "oscillator.txt"
    write_record(path, ["time", "v(clk_out)", "v(vreg)", "i(vdd)", "i(vload)"],
                 np.column_stack([t, clock, np.full_like(t, 0.45), -load, load]))
    assert bench.rail_load(path, 0.7) == pytest.approx(3e-3, rel=1e-3)


def test_rail_load_without_its_meter_fails():
    with pytest.raises(BenchError):
        bench.rail_load(CASES / "spur_oscillator_no_load.txt", 0.7)


def test_rail_load_of_a_garbled_record_fails():
    with pytest.raises(MeasurementError):
        bench.rail_load(CASES / "spur_oscillator_garbled.txt", 0.7)


# run schedule

class Corner:
    name = "tt"
    vdd = 0.7
    kr = 1.0
    kc = 1.0


LOCKS = [bench.Lock(12, 5, 0.46, 14e9, 24, 4.8e-3, 36e-3, 0.461),
         bench.Lock(16, 3, 0.462, 18e9, 24, 4.9e-3, 37e-3, 0.463),
         bench.Lock(20, 1, 0.33, 27e9, 20, 3.8e-3, 32e-3, 0.331)]


def phases(pairs=((0.0, 4 * PS), (-30 * PS, -26 * PS), (120 * PS, 124 * PS))):
    return bench.schedule(LOCKS, pairs, 1.25e3 * 53e-12, bench.RAMPS[0][0] + bench.POWER_UP[0])


def test_schedule_runs_each_pair_on_its_own_ratio():
    found = phases()
    assert [phase.ratio for phase in found] == [12, 16, 20]
    assert found[1].offsets == (-30 * PS, -30 * PS, -26 * PS, -26 * PS)
    assert found[0].release == pytest.approx(bench.RAMPS[0][0] + bench.POWER_UP[0])
    constant = 1.25e3 * 53e-12
    for before, after in zip(found, found[1:]):
        # C1 must come within 30 uV of the new vctrl through R1, and the pump gets 300 ns at least
        move = abs(after.vctrl - before.vctrl)
        assert after.release - before.end >= 300e-9
        assert np.exp(-(after.release - before.end) / constant) * move <= 30e-6 * 1.0001
        assert np.allclose(np.diff(after.references), 1 / FREF)


def test_hold_opens_before_each_release_and_closes_after_each_phase():
    found = phases()
    level, control = bench.hold_sources(found, 0.7, bench.RAMPS[0][0])
    values = [float(word) for word in control[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    for phase in found:
        assert np.interp(phase.release - 0.5e-9, times, levels) == 0
        assert np.interp(phase.references[-1] + 0.5 / FREF, times, levels) == 0
        assert np.interp(phase.release - 2e-9, times, levels) == 0.7
    values = [float(word) for word in level[4:-1].split()]
    for phase in found:
        assert np.interp(phase.release - 2e-9, values[0::2], values[1::2]) == pytest.approx(phase.vctrl)


def test_trim_changes_only_between_phases():
    found = phases()
    for bit, source in bench.trim_sources(found, 0.7).items():
        values = [float(word) for word in source[4:-1].split()]
        number = int(bit[4:])
        for phase in found:
            assert np.interp(phase.release, values[0::2], values[1::2]) == (phase.trim >> number & 1) * 0.7


def test_breakpoints_hold_every_edge_to_the_loop_step():
    found = phases()
    step = 2.5 * PS
    card = bench.breakpoints(found, step, *bench.RAMPS[0])
    words = card.replace("\n+", " ").split("PWL(")[1].split(")")[0].split()
    marks = np.array([float(word) for word in words[0::2]])
    for phase in found:
        for reference, offset in zip(phase.references, phase.offsets):
            for edge in (reference, reference + offset):
                for time in (edge, edge + 0.5 / FREF):
                    nearby = marks[(marks > time - 10 * PS) & (marks < time + 30 * PS)]
                    assert len(nearby) >= 2
                    assert np.max(np.diff(nearby)) <= bench.BREAK_SPACING * step * 1.001


def test_filter_values_from_the_included_cell():
    includes = f'.include "{CASES}/spur_cells/pfd.spice"\n.include "{CASES}/spur_cells/lpf.spice"'

    class Slow(Corner):
        kr, kc = 1.15, 1.10
    values = bench.filter_values(includes, Slow)
    assert values["r1"] == pytest.approx(1.25e3 * 1.15)
    assert values["c1"] == pytest.approx(53e-12 * 1.10)


def test_filter_values_without_the_cell_fails():
    with pytest.raises(BenchError):
        bench.filter_values('.include "/nowhere/pfd.spice"', Corner)


def test_drive_crosses_half_supply_at_each_edge_late_in_a_run():
    # edges microseconds into a run, a fraction of a picosecond apart, must keep their offsets
    edges = [1.2e-6 + 0.37 * PS, 1.2e-6 + 1 / FREF + 21.37 * PS]
    source = bench.lock_drive(edges, Corner)
    values = [float(word) for word in source[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    for edge in edges:
        rising = np.flatnonzero((levels[:-1] < 0.35) & (levels[1:] >= 0.35))
        crossings = [times[i] + (0.35 - levels[i]) / (levels[i + 1] - levels[i]) * (times[i + 1] - times[i]) for i in rising]
        assert min(abs(np.array(crossings) - edge)) < 1e-3 * PS


def test_breakpoints_increase_strictly_from_zero():
    # a repeated time point makes ngspice warn of a non-increasing PWL, and the ramp's marks start at 0
    for scale in (1.0, 0.6):
        card = bench.breakpoints(phases(), 2.5 * PS * scale, *bench.RAMPS[-1])
        words = card.replace("\n+", " ").split("PWL(")[1].split(")")[0].split()
        marks = np.array([float(word) for word in words[0::2]])
        assert marks[0] == 0
        assert np.all(np.diff(marks) > 0)


# reading a run

def synthetic_run(path, phase, charges, amplitude=50e-6, gp_drift=0.0, rail_offset=1e-3, drop=None):
    """A record of one phase: charge charges[k] in a 100 ps pulse after each ref edge, a ripple of known peak
    on vctrl, gp drifting linearly by gp_drift over the run, vreg rail_offset above vctrl."""
    period = 1 / FREF
    t = np.union1d(np.linspace(phase.release - 30e-9, phase.end + 1e-9, 20001),
                   [edge + delta for edge in phase.references for delta in np.linspace(0, 100 * PS, 51)])
    t = np.unique(np.round(t, 17))
    current = np.zeros_like(t)
    for edge, charge in zip(phase.references, charges):
        current[(t >= edge) & (t < edge + 100 * PS)] = charge / (100 * PS)
    vctrl = phase.vctrl + amplitude * np.cos(2 * np.pi * FREF * (t - 0.3 * period))
    names = ["time", "v(vctrl)", "i(vfilter)", "v(vreg)", "v(xpll.xcp.gp)", "v(xpll.xcp.gn)"]
    columns = [t, vctrl, current, vctrl + rail_offset, 0.45 + gp_drift * t / t[-1], np.full_like(t, 0.3)]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    write_record(path, names, np.column_stack(columns))


def one_phase():
    return bench.schedule(LOCKS[:1], [(-6 * PS, 6 * PS)], 1.25e3 * 53e-12, 0.2e-6)


def test_read_phases_gives_charges_and_ripple(tmp_path):
    found = one_phase()
    charges = [0.9e-15, -0.3e-15, 0.2e-15, 0.4e-15]
    synthetic_run(tmp_path / "spur.txt", found[0], charges)
    [(points, settling, drift, rail)] = bench.read_phases(tmp_path / "spur.txt", found)
    assert [point.offset for point in points] == [-6 * PS, 6 * PS]
    assert points[0].charge == pytest.approx(charges[1], rel=1e-3)
    assert points[1].charge == pytest.approx(charges[3], rel=1e-3)
    assert settling == pytest.approx(charges[1] - charges[0], rel=1e-3)
    for point in points:
        assert abs(point.ripple) == pytest.approx(50e-6, rel=0.01)
    assert rail == pytest.approx(1e-3, rel=1e-3)


def test_read_phases_refuses_a_drifting_pump(tmp_path):
    found = one_phase()
    synthetic_run(tmp_path / "spur.txt", found[0], [0.0] * 4, gp_drift=50e-3)
    with pytest.raises(bench.Unsettled):
        bench.read_phases(tmp_path / "spur.txt", found)


def test_read_phases_refuses_a_rail_off_vctrl(tmp_path):
    found = one_phase()
    synthetic_run(tmp_path / "spur.txt", found[0], [0.0] * 4, rail_offset=30e-3)
    with pytest.raises(BenchError):
        bench.read_phases(tmp_path / "spur.txt", found)


def test_read_phases_without_the_meter_fails(tmp_path):
    found = one_phase()
    synthetic_run(tmp_path / "spur.txt", found[0], [0.0] * 4, drop="i(vfilter)")
    with pytest.raises(BenchError):
        bench.read_phases(tmp_path / "spur.txt", found)


# retries

class Folder(Corner):
    def __init__(self, folder):
        self.folder = folder


def fake_runs(tmp_path, stops):
    """Stand-in for ngspice.run: each call stops on a NaN at the next time of stops, or passes when it is None."""
    calls = []

    def run(text, folder, name):
        ramp = float(text.split("Vdd vdd 0 PWL(0 0 ")[1].split()[0])
        maximum = float(text.split("\ntran ")[1].split()[3])
        calls.append((ramp, maximum))
        stop = stops[len(calls) - 1]
        if stop is None:
            (tmp_path / f"{name}.log").write_text("Transient timepoints = 10\n")
            return "Transient timepoints = 10\n"
        (tmp_path / f"{name}.log").write_text(
            f"Warning: non-convergence, node trim0 is nan\ndoAnalyses: TRAN:  Timestep too small; time = {stop:.6e}\n")
        raise BenchError(f"ngspice {name} stopped on a NaN")
    return run, calls


def test_a_nan_before_the_release_slows_the_ramp_and_a_later_one_the_step(tmp_path, monkeypatch):
    run, calls = fake_runs(tmp_path, [87e-9, 1.5e-6, None])
    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "spur_deck", lambda corner, includes, seed, locks, phases, step, ramp, spacing, after:
                        f"Vdd vdd 0 PWL(0 0 {ramp:.3e} 0.7)\ntran {step:.3e} 1e-6 0 {step * 400:.3e} uic\n")
    monkeypatch.setattr(bench, "read_phases", lambda path, phases: "read")
    effort = bench.Effort()
    phases, read = bench.run_seed(Folder(tmp_path), "", 5, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, effort)
    assert read == "read"
    assert [ramp for ramp, _ in calls] == [bench.RAMPS[0][0], bench.RAMPS[1][0], bench.RAMPS[1][0]]
    assert calls[1][1] == pytest.approx(calls[0][1])
    assert calls[2][1] == pytest.approx(calls[1][1] * bench.NAN_RETRY_STEP)
    assert effort.retries == 2 and effort.runs == 1


def test_nan_stops_beyond_the_retries_fail(tmp_path, monkeypatch):
    run, calls = fake_runs(tmp_path, [1.5e-6] * (bench.NAN_RETRIES + 1))
    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "spur_deck", lambda corner, includes, seed, locks, phases, step, ramp, spacing, after:
                        f"Vdd vdd 0 PWL(0 0 {ramp:.3e} 0.7)\ntran {step:.3e} 1e-6 0 {step * 400:.3e} uic\n")
    with pytest.raises(BenchError):
        bench.run_seed(Folder(tmp_path), "", 5, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, bench.Effort())
    assert len(calls) == bench.NAN_RETRIES + 1


def test_the_next_run_of_a_seed_starts_with_the_remedy_that_worked(tmp_path, monkeypatch):
    run, calls = fake_runs(tmp_path, [87e-9, None, None])
    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "spur_deck", lambda corner, includes, seed, locks, phases, step, ramp, spacing, after:
                        f"Vdd vdd 0 PWL(0 0 {ramp:.3e} 0.7)\ntran {step:.3e} 1e-6 0 {step * 400:.3e} uic\n")
    monkeypatch.setattr(bench, "read_phases", lambda path, phases: "read")
    remedy = {"ramps": list(bench.RAMPS), "attempt": 0, "after": bench.WINDOW_AFTER}
    for _ in range(2):
        bench.run_seed(Folder(tmp_path), "", 5, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, bench.Effort(), remedy)
    assert [ramp for ramp, _ in calls] == [bench.RAMPS[0][0], bench.RAMPS[1][0], bench.RAMPS[1][0]]


def test_stops_in_the_ramp_walk_through_the_ramps_before_any_shorter_step(tmp_path, monkeypatch):
    run, calls = fake_runs(tmp_path, [80e-9] * (len(bench.RAMPS) - 1) + [None])
    monkeypatch.setattr(bench.ngspice, "run", run)
    decks = []

    def fake_deck(corner, includes, seed, locks, phases, step, ramp, spacing, after):
        decks.append((ramp, spacing))
        return f"Vdd vdd 0 PWL(0 0 {ramp:.3e} 0.7)\ntran {step:.3e} 1e-6 0 {step * 400:.3e} uic\n"
    monkeypatch.setattr(bench, "spur_deck", fake_deck)
    monkeypatch.setattr(bench, "read_phases", lambda path, phases: "read")
    bench.run_seed(Folder(tmp_path), "", 5, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, bench.Effort())
    assert decks == list(bench.RAMPS)
    assert len({maximum for _, maximum in calls}) == 1


def window_deck(corner, includes, seed, locks, phases, step, ramp, spacing, after):
    return (f"Vdd vdd 0 PWL(0 0 {ramp:.3e} 0.7)\n* windows {after:.3e}\n"
            f"tran {step:.3e} 1e-6 0 {step * 400:.3e} uic\n")


def windows_of(decks):
    return [float(text.split("* windows ")[1].split()[0]) for text in decks]


def recording_run(run):
    decks = []

    def recorded(text, folder, name):
        decks.append(text)
        return run(text, folder, name)
    return recorded, decks


def test_a_stop_just_past_a_rising_window_is_one_past_it_and_nothing_else_is():
    found = phases()
    ramp = bench.RAMPS[0][0]
    clear = ramp + bench.CLEAR_AFTER
    # 20 ps past the clearing pulse's window, as ss_cold seed 1 stopped with every wire load doubled
    assert bench.past_window(clear + bench.WINDOW_AFTER + 20 * PS, found, ramp, bench.WINDOW_AFTER)
    assert not bench.past_window(clear + bench.WINDOW_AFTER - 20 * PS, found, ramp, bench.WINDOW_AFTER)
    assert not bench.past_window(clear + bench.WINDOW_AFTER + bench.WINDOW_TAIL + 20 * PS, found, ramp,
                                 bench.WINDOW_AFTER)
    # a window of a late fb reaches past its offset: ratio 20's pair is +120 and +124 ps
    last = found[2].references[3]
    assert not bench.past_window(last + bench.WINDOW_AFTER + 100 * PS, found, ramp, bench.WINDOW_AFTER)
    assert bench.past_window(last + bench.WINDOW_AFTER + 144 * PS, found, ramp, bench.WINDOW_AFTER)
    # the same stop lies inside a wide window, and stops in the ramp are never past one
    assert not bench.past_window(clear + bench.WINDOW_AFTER + 20 * PS, found, ramp, bench.WIDE_WINDOW_AFTER)
    assert not any(bench.past_window(stop, found, ramp, bench.WINDOW_AFTER) for stop in (64.31e-9, 179.45e-9))


def test_the_stops_of_the_normal_runs_are_not_past_a_window():
    # ff_cold seeds 4 and 5 of the clean-clone CI run stopped at 1956.19 and 1308.03 ns with the 500 ns ramp,
    # lock points 479.84, 466.04 and 481.06 mV and R1 C1 = 50.68 ns; they must keep their step retries
    locks = [bench.Lock(ratio, 0, vctrl, 1e10, 23, 5e-3, 30e-3, vctrl)
             for ratio, vctrl in ((12, 0.47984), (16, 0.46604), (20, 0.48106))]
    found = bench.schedule(locks, [(-6 * PS, 6 * PS)] * 3, 50.68125e-9, 500e-9 + bench.POWER_UP[0])
    for stop in (1956.19e-9, 1308.03e-9):
        assert not bench.past_window(stop, found, 500e-9, bench.WINDOW_AFTER)


def test_wide_windows_hold_the_step_longer_after_every_rising_edge():
    found = phases()
    step = 2.5 * PS
    for after, held in ((bench.WINDOW_AFTER, False), (bench.WIDE_WINDOW_AFTER, True)):
        card = bench.breakpoints(found, step, *bench.RAMPS[0], after)
        words = card.replace("\n+", " ").split("PWL(")[1].split(")")[0].split()
        marks = np.array([float(word) for word in words[0::2]])
        for phase in found:
            for reference, offset in zip(phase.references, phase.offsets):
                first = min(reference, reference + offset)
                nearby = marks[(marks > first + abs(offset) + 200 * PS) & (marks < first + abs(offset) + 380 * PS)]
                assert (len(nearby) >= 2 and np.max(np.diff(nearby)) <= bench.BREAK_SPACING * step * 1.001) == held
    assert bench.breakpoints(found, step, *bench.RAMPS[0]) == bench.breakpoints(found, step, *bench.RAMPS[0],
                                                                                bench.WINDOW_AFTER)


def test_a_stop_past_a_window_widens_the_windows_and_keeps_ramp_and_step(tmp_path, monkeypatch):
    clear = bench.RAMPS[0][0] + bench.CLEAR_AFTER
    run, calls = fake_runs(tmp_path, [clear + bench.WINDOW_AFTER + 20 * PS, None])
    recorded, decks = recording_run(run)
    monkeypatch.setattr(bench.ngspice, "run", recorded)
    monkeypatch.setattr(bench, "spur_deck", window_deck)
    monkeypatch.setattr(bench, "read_phases", lambda path, phases: "read")
    effort = bench.Effort()
    remedy = {"ramps": list(bench.RAMPS), "attempt": 0, "after": bench.WINDOW_AFTER}
    bench.run_seed(Folder(tmp_path), "", 1, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, effort, remedy)
    assert windows_of(decks) == [bench.WINDOW_AFTER, bench.WIDE_WINDOW_AFTER]
    assert [ramp for ramp, _ in calls] == [bench.RAMPS[0][0]] * 2
    assert calls[1][1] == pytest.approx(calls[0][1])
    assert effort.retries == 1 and effort.runs == 1 and remedy["after"] == bench.WIDE_WINDOW_AFTER


def test_stops_past_the_wide_windows_go_on_to_the_step_and_then_fail(tmp_path, monkeypatch):
    # 64 ps past the window of a reference edge after the release, as ss_hot seed 6 stopped
    release = bench.RAMPS[0][0] + bench.POWER_UP[0]
    stop = release + 3 / FREF + bench.WINDOW_AFTER + 64 * PS
    run, calls = fake_runs(tmp_path, [stop] * (bench.NAN_RETRIES + 2))
    recorded, decks = recording_run(run)
    monkeypatch.setattr(bench.ngspice, "run", recorded)
    monkeypatch.setattr(bench, "spur_deck", window_deck)
    with pytest.raises(BenchError):
        bench.run_seed(Folder(tmp_path), "", 6, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, bench.Effort())
    assert windows_of(decks) == [bench.WINDOW_AFTER] + [bench.WIDE_WINDOW_AFTER] * (bench.NAN_RETRIES + 1)
    steps = [maximum for _, maximum in calls]
    assert steps[1] == pytest.approx(steps[0]) and steps[2] == pytest.approx(steps[1] * bench.NAN_RETRY_STEP)


def test_a_failure_that_is_not_a_numerical_stop_is_not_repeated(tmp_path, monkeypatch):
    calls = []

    def run(text, folder, name):
        calls.append(text)
        (tmp_path / f"{name}.log").write_text("Error: unable to open cells.spice\n")
        raise BenchError(f"ngspice {name} exited 1")
    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench, "spur_deck", window_deck)
    with pytest.raises(BenchError, match="exited 1"):
        bench.run_seed(Folder(tmp_path), "", 1, LOCKS, [(-6 * PS, 6 * PS)] * 3, 66e-9, bench.Effort())
    assert len(calls) == 1

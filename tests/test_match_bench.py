import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("match_bench", ROOT / "benches/match/match.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_start_train_has_a_corner_every_twenty_picoseconds_for_twenty_nanoseconds():
    bench = load_bench()
    line = bench.start_train()
    assert line.startswith("Vstart start_train 0 PWL(")
    values = [float(word) for word in re.search(r"PWL\((.*)\)", line).group(1).split()]
    times, levels = values[0::2], values[1::2]
    assert len(times) == 1001
    assert times[0] == 0 and abs(times[-1] - 20e-9) < 1e-15
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert max(steps) < 20.01e-12 and min(steps) > 19.99e-12
    # every point a corner: the level alternates
    assert levels[:4] == [0, 1, 0, 1] and all(a != b for a, b in zip(levels, levels[1:]))

"""The model's response to the lock bench's phase step, with the blocks fitted at the same corner."""

from pathlib import Path

from dogbench import BenchError, modelrun
from pllmeas import phase

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches/lock/step_tb.sv"
SELECT = {12: 0, 16: 1, 20: 2}


def run(simulator, folder, name, ratio, band, trim, vctrl, cycles, delay=None):
    arguments = [simulator, f"+ratio={SELECT[ratio]}", f"+band={band}", f"+trim={trim}", f"+vctrl={vctrl:.6f}",
                 f"+cycles={cycles}"]
    if delay is not None:
        arguments.append(f"+ref_delay_ps={delay * 1e12:.3f}")
    return modelrun.run(arguments, folder, name)


def response(folder, ratio, band, trim, vctrl, step_error, reference, cycles):
    """Phase error of every reference cycle of the model after a step of step_error reference periods.

    The blocks are fitted at the corner of the environment; as in the transistor bench, an alignment run finds
    the first feedback edge after the dividers are released, and the reference then leads it by the step.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    modelrun.fit(folder)
    simulator = modelrun.build(folder, TESTBENCH, "step_tb")
    text = run(simulator, folder, "model_align", ratio, band, trim, vctrl, cycles)
    first = [float(line.split()[2]) * 1e-12 for line in text.splitlines() if line.startswith("edge fb ")]
    if not first:
        raise BenchError("the model's alignment run gave no feedback edge after the release")
    delay = first[0] - step_error / reference
    text = run(simulator, folder, "model_step", ratio, band, trim, vctrl, cycles, delay)
    if "assertions 0" not in text.splitlines():
        raise BenchError("a model assertion failed in the step run (see model_step.log)")
    return phase.phase_error(*phase.edge_lines(text))

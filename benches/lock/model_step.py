"""The model's response to the lock bench's phase step, built against the fit the bench made at its corner."""

from pathlib import Path

from dogbench import BenchError, modelrun
from pllmeas import MeasurementError, phase

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches/lock/step_tb.sv"
SELECT = {12: 0, 16: 1, 20: 2}


def arguments(ratio, band, trim, vctrl, cycles, release, delay=None):
    """Plusargs of one step_tb run; times in seconds."""
    if ratio not in SELECT:
        raise BenchError(f"no ratio {ratio}")
    words = [f"+ratio={SELECT[ratio]}", f"+band={band}", f"+trim={trim}", f"+vctrl={vctrl:.6f}", f"+cycles={cycles}",
             f"+release_ps={release * 1e12:.3f}"]
    if delay is not None:
        words.append(f"+ref_delay_ps={delay * 1e12:.3f}")
    return words


def first_feedback(text):
    """The first feedback edge of an alignment run, in seconds."""
    found = [line.split() for line in text.splitlines() if line.startswith("edge fb")]
    if not found:
        raise MeasurementError("the model's alignment run gave no feedback edge after the release")
    try:
        return float(found[0][2]) * 1e-12
    except (IndexError, ValueError):
        raise MeasurementError(f"unparsed edge line: {' '.join(found[0])!r}") from None


def response(folder, ratio, band, trim, vctrl, release, step, cycles):
    """Phase error of every reference cycle of the model after a step of step seconds.

    folder must hold the fitted model_params.svh. An alignment run finds the model's own first feedback
    edge after the release, and the step run places the first reference edge step ahead of it.
    """
    folder = Path(folder)
    if not (folder / "model_params.svh").is_file():
        raise BenchError(f"no fitted model_params.svh in {folder}")
    simulator = modelrun.build(folder, TESTBENCH, "step_tb")
    text = modelrun.run([simulator] + arguments(ratio, band, trim, vctrl, cycles, release), folder, "model_align")
    delay = first_feedback(text) - step
    text = modelrun.run([simulator] + arguments(ratio, band, trim, vctrl, cycles, release, delay), folder,
                        "model_step")
    if "assertions 0" not in text.splitlines():
        raise BenchError("a model assertion failed in the step run (see model_step.log)")
    return phase.phase_error(*phase.edge_lines(text))

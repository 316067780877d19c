"""The real-number model inside a command bench: the fit at the corner, the Verilator build and its runs."""

import shutil
import subprocess
import sys
from pathlib import Path

from dogbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "model/fit.py"
RTL = ROOT / "rtl"
# the parameter and assertion packages first, then the logic, then the blocks around it
PACKAGES = [ROOT / "model" / f"{name}.sv" for name in ("model_params_pkg", "model_assert_pkg")]
BLOCKS = [ROOT / "model" / f"{name}.sv" for name in ("pfd", "cp", "lpf", "ldo", "ring", "divider", "pll_model")]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, folder, log, cwd=None):
    """Run a command (in folder, or in cwd where given), keep its output in folder/log.log, and fail on a non-zero
    exit. There is no time limit here: the testbenches stop by counts of cycles, and the bench's limit is signoff's."""
    result = subprocess.run([str(word) for word in command], cwd=cwd or folder, capture_output=True, text=True)
    (Path(folder) / f"{log}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{log} exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-600:]}")
    return result.stdout


def fit(folder):
    """The model's parameters at the corner of the environment, written into folder by the fitting script."""
    run([sys.executable, FIT, "--out", folder], folder, "fit", cwd=ROOT)
    for name in ("model.json", "model_params.svh"):
        if not (Path(folder) / name).is_file():
            raise BenchError(f"the fit wrote no {name}")


def build(folder, testbench, top):
    """A Verilator binary of the testbench with the model, the logic and the fitted parameters in folder."""
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise BenchError(f"no SystemVerilog in {RTL}")
    for path in PACKAGES + BLOCKS + [Path(testbench)]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    # one make job and Verilator's own C++ flags, never -march=native
    command = [tool("verilator"), "--binary", "--timing", "--assert", "-Wno-ZERODLY", "-j", "1", "--top-module", top,
               f"-I{folder}", "--Mdir", Path(folder) / f"obj_{top}", "-o", top]
    run(command + PACKAGES + rtl + BLOCKS + [testbench], folder, f"verilator_{top}")
    return Path(folder) / f"obj_{top}" / top

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def icarus(tmp_path, testbench, top):
    """Build and run one Icarus testbench with the logic; a missing or failing tool fails the test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path / f"{top}.vvp"
    sources = [str(testbench)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources,
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_pll_ctrl_directed(tmp_path):
    output = icarus(tmp_path, ROOT / "tests/rtl/pll_ctrl_tb.sv", "pll_ctrl_tb")
    failed = [line for line in output.splitlines() if line.startswith("fail")]
    done = re.search(r"^done (\d+) checks, (\d+) failures$", output, re.MULTILINE)
    assert done, output[-2000:]
    assert int(done.group(1)) >= 40
    assert int(done.group(2)) == 0 and not failed, "\n".join(failed)

import importlib.util
import os
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches/reset/reset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

KNOWN = """check held bias_en 0 0
check held tap 00 00
check held reg0 00000011 00000011
check released reg1 00100000 00100000
done 4
"""


# parser
def test_known_output():
    assert bench.parse(KNOWN) == {"unknown_bits": 0, "failures": 0, "checks": 4}


def test_unknown_and_high_impedance_bits_are_counted():
    text = KNOWN.replace("reg0 00000011", "reg0 0x0z0011").replace("tap 00", "tap X0")
    figures = bench.parse(text)
    assert figures["unknown_bits"] == 3
    assert figures["failures"] == 2


def test_wrong_value_is_a_failure():
    figures = bench.parse(KNOWN.replace("reg1 00100000", "reg1 01000000"))
    assert figures == {"unknown_bits": 0, "failures": 1, "checks": 4}


@pytest.mark.parametrize("text", [
    "",
    "vvp: no such file\n",
    KNOWN.replace("done 4\n", ""),
    KNOWN.replace("done 4", "done 5"),
    KNOWN.replace("tap 00 00", "tap 002 00"),
    KNOWN.replace("tap 00 00", "tap 000 00"),
    KNOWN.replace("check held bias_en 0 0", "check held bias_en"),
    "done 0\n",
])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(bench.ResetError):
        bench.parse(text)


# tools
def fake_tool(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.ResetError, match="iverilog"):
        bench.run(tmp_path)


@pytest.mark.parametrize("iverilog, vvp, message", [
    ("exit 1\n", "echo done 0\n", "iverilog exited"),
    ("exit 0\n", "exit 2\n", "vvp exited"),
    ("exit 0\n", "echo 'VCD info: dumpfile'\n", "did not finish"),
])
def test_failing_or_silent_simulator_fails(tmp_path, monkeypatch, iverilog, vvp, message):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "iverilog", iverilog)
    fake_tool(tools, "vvp", vvp)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/usr/bin{os.pathsep}/bin")
    with pytest.raises(bench.ResetError, match=message):
        bench.parse(bench.run(tmp_path))


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.ResetError, match="SIGNOFF_DIR"):
        bench.main()

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import wirecap  # noqa: E402

CELL = """.subckt inv2 a y vdd vss
N1 mid a vdd vdd pmos_lvt l=20n nfin=4
N2 mid a vss vss nmos_lvt l=20n nfin=4
X1 mid y vdd vss
+ inv
R1 y tail {1k*kr}
.ends
"""


def loads(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cwire_")}


def test_internal_nets_only():
    assert loads(wirecap.add_wire_loads(CELL, 1.0)) == {"mid": "{cwire*1.0}", "tail": "{cwire*1.0}"}


def test_scale_doubles():
    assert set(loads(wirecap.add_wire_loads(CELL, 2.0)).values()) == {"{cwire*2.0}"}


def test_loads_sit_inside_the_cell():
    lines = wirecap.add_wire_loads(CELL, 1.0).splitlines()
    assert lines.index(".ends") > max(index for index, line in enumerate(lines) if line.startswith("Cwire_"))


@pytest.mark.parametrize("text", ["", "N1 a b c d nmos_lvt\n", ".subckt x a\nN1 a b\n.ends\n",
                                  ".subckt x a\nQ1 a b c npn\n.ends\n", ".subckt x a\nR1 a b 1k\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(wirecap.NetlistError):
        wirecap.add_wire_loads(text, 1.0)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/wirecap.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()

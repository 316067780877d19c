import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = sorted((ROOT / "tools/cells").glob("*.py"))


def test_every_leaf_has_a_generator():
    assert {path.stem for path in GENERATORS} == {path.stem for path in (ROOT / "xschem").glob("*.sch")}


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda path: path.stem)
def test_committed_schematic_is_what_its_generator_writes(tmp_path, generator):
    shutil.copytree(ROOT / "tools", tmp_path / "tools")
    (tmp_path / "xschem").mkdir()
    subprocess.run([sys.executable, str(tmp_path / "tools/cells" / generator.name)], cwd=tmp_path, check=True)
    written = (tmp_path / "xschem" / f"{generator.stem}.sch").read_text()
    assert written == (ROOT / "xschem" / f"{generator.stem}.sch").read_text()

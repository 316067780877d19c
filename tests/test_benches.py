import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches/blocks").glob("*.sp"))
MACHINE_PATH = re.compile(r"(?<![\w.])/(work|tmp|opt|home|root|usr)/")


def test_there_are_block_decks():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_block_deck_stands_alone(deck):
    text = deck.read_text()
    includes = re.findall(r"(?im)^\.include\s+(\S+)", text)
    assert "corner.spice" in includes and "cells.spice" in includes
    assert not MACHINE_PATH.search(text), "names a path of this machine"
    assert not re.search(r"(?im)^\.include\s+\S*7nm_\w+\.pm", text), "fixes a corner's model card"
    assert "echo dogbench: run finished" in text


@pytest.mark.parametrize("text", ["* deck\n.include /home/designer/build/netlists/cp.spice\n",
                                  "* deck\n.include /opt/nokit/models/7nm_TT.pm\n"])
def test_machine_path_is_seen(text):
    assert MACHINE_PATH.search(text)


def test_project_path_is_not_a_machine_path():
    assert not MACHINE_PATH.search(".include spice/window.inc\n.include build/netlists/cp.spice\n")


@pytest.mark.parametrize("deck", [deck for deck in DECKS if re.search(r"(?im)^\.include\s+settled\.spice\s*$", deck.read_text())],
                         ids=lambda path: path.stem)
def test_settling_deck_writes_its_state(deck):
    text = deck.read_text()
    assert re.search(r"(?im)^\s*write\s+settled\.raw\s*$", text)
    assert re.search(r"(?im)^\s*if\s+settling\b", text)

"""Block testbenches at any corner of the locked corner table, outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from dogbench import BenchError, deck, ngspice
from pllmeas import MeasurementError, waves

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/dogpll.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
PARAMETERS = ("kr", "kc", "cwire", "sigvt")
SETTLED = "settled.spice"
SETTLED_RAW = "settled.raw"
SETTLED_INCLUDE = re.compile(r"(?im)^\.include\s+settled\.spice\s*$")


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise BenchError(f"cannot read the corner table {path}: {failure}") from None
    found = {entry.get("name"): entry for entry in table.get("corner", [])}
    if not found:
        raise BenchError(f"{path} has no [[corner]] entries")
    return found


def header(name, path=LIMITS, pdk_root=None):
    """Model card, temperature and parameters of one corner, as signoff sets them for its own benches."""
    table = corners(path)
    if name not in table:
        raise BenchError(f"no corner {name!r} in {path} (has {', '.join(sorted(table))})")
    entry = table[name]
    process = entry.get("process")
    if process not in MODELS:
        raise BenchError(f"corner {name} has no usable process: {process!r}")
    params = entry.get("params", {})
    missing = [key for key in PARAMETERS if key not in params]
    if missing or "vdd" not in entry or "temp" not in entry:
        raise BenchError(f"corner {name} lacks {', '.join(missing + [k for k in ('vdd', 'temp') if k not in entry])}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}",
             f".include {pdk_root}/asap7/models/ngspice/{MODELS[process]}",
             ".option seed=1",
             f".temp {entry['temp']:g}",
             f".param vdd={entry['vdd']:g}"]
    lines += [f".param {key}={params[key]:g}" for key in PARAMETERS]
    # not a signoff parameter: the maximum step of the loop run, for decks that repeat an edge at it
    lines.append(f".param loop_step={deck.loop_step(name):.4g}")
    return "\n".join(lines) + "\n"


def cell_includes(netlists):
    netlists = Path(netlists)
    leaves = sorted(path for path in netlists.glob("*.spice") if path.stem != "pll")
    if not leaves:
        raise BenchError(f"no leaf netlists in {netlists}; run make netlists")
    return "".join(f".include {path.resolve()}\n" for path in leaves)


def settled_cards(raw):
    """The last point of a settling run as .ic cards for every node, with settling switched off."""
    try:
        voltages = waves.read_raw_last(raw)
    except MeasurementError as failure:
        raise BenchError(f"the settling run left no usable state: {failure}") from None
    nodes = {node: value for node, value in voltages.items() if "#" not in node}
    if not nodes:
        raise BenchError(f"{raw} holds no node voltage")
    return ".param settling=0\n" + "".join(f".ic v({node})={value:.6f}\n" for node, value in sorted(nodes.items()))


def run(bench, corner, netlists=ROOT / "build/netlists"):
    deck = ROOT / "benches/blocks" / f"{bench}.sp"
    if not deck.is_file():
        raise BenchError(f"no block bench {deck}")
    folder = ROOT / "build/blocks" / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    init = ROOT / "build/spice/.spiceinit"
    if not init.is_file():
        raise BenchError(f"{init} is missing; run make spiceinit")

    # the deck finds these two beside it, and the project's files through the start-up file's sourcepath
    (folder / ".spiceinit").write_text(init.read_text())
    (folder / "corner.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cell_includes(netlists))
    return run_text(deck.read_text(), folder, bench)


def run_in_bench(bench, corner):
    """A block deck run from inside a command bench, at the corner signoff hands over, in a folder of its own.

    signoff's header has no loop_step, so it is added here, and the window include is made absolute
    because a command bench can't count on the start-up file's sourcepath.
    """
    path = ROOT / "benches/blocks" / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"no block bench {path}")
    folder = corner.folder / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f".include {corner.header}\n.param loop_step={deck.loop_step(corner.name):.4g}\n")
    (folder / "cells.spice").write_text(deck.cell_includes(corner) + "\n")
    text, count = re.subn(r"(?im)^\.include\s+spice/window\.inc\s*$", f".include {ROOT}/spice/window.inc", path.read_text())
    if count != 1:
        raise BenchError(f"{path} does not include spice/window.inc once")
    return run_text(text, folder, bench)


def run_text(text, folder, bench):
    # A deck that includes settled.spice runs twice. The first run has settling=1 and writes its state
    # to settled.raw, and the second starts with uic from that state, because the bias cell and the
    # pump take microseconds to settle, far longer than a run at the deck's own step can afford.
    if SETTLED_INCLUDE.search(text):
        (folder / SETTLED_RAW).unlink(missing_ok=True)
        (folder / SETTLED).write_text(".param settling=1\n")
        ngspice.run(text, folder, f"{bench}_settling")
        (folder / SETTLED).write_text(settled_cards(folder / SETTLED_RAW))
    return ngspice.run(text, folder, bench)


def sweep(command, corner, netlists=ROOT / "build/netlists"):
    """Run a command bench outside signoff at one corner of the locked table, with the environment signoff gives it."""
    table = corners()
    if corner not in table:
        raise BenchError(f"no corner {corner!r} in {LIMITS}")
    entry = table[corner]
    folder = ROOT / "build/sweeps" / corner / Path(command).parent.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cell_includes(netlists))
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=entry["process"],
                       SIGNOFF_VDD=f"{entry['vdd']:g}", SIGNOFF_TEMP=f"{entry['temp']:g}",
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder))
    environment |= {f"SIGNOFF_{key.upper()}": f"{entry['params'][key]:g}" for key in PARAMETERS}
    init = ROOT / "build/spice"
    if not (init / ".spiceinit").is_file():
        raise BenchError(f"{init}/.spiceinit is missing; run make spiceinit")
    environment["SPICE_USERINIT_DIR"] = str(init)
    done = subprocess.run([sys.executable, str(ROOT / command)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command} at {corner} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description="run one block bench at one corner")
    parser.add_argument("bench", help="deck name under benches/blocks, without .sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", default=str(ROOT / "build/netlists"))
    parser.add_argument("--command", action="store_true", help="bench is a command bench script, run as signoff would")
    args = parser.parse_args()
    if args.command:
        print(sweep(args.bench, args.corner, args.netlists), end="")
        return
    text = run(args.bench, args.corner, args.netlists)
    shown = [line for line in text.splitlines() if ngspice.PRINTED.match(line)]
    print("\n".join(shown))


if __name__ == "__main__":
    try:
        main()
    except BenchError as failure:
        sys.exit(f"block bench: {failure}")

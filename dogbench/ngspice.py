"""Running ngspice decks in batch mode and reading what they print."""

import re
import subprocess
from pathlib import Path

from dogbench import BenchError

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                     r"|no such command|unable to open|^undefined parameter|too (few|many) parameters", re.I | re.M)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.M)
SECONDS = re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M)
NAN = re.compile(r"non-convergence, node (\S+) is nan", re.I)
TOO_SMALL = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.I)
FINISHED = "dogbench: run finished"
NUMERICAL = re.compile(r"\bnan\b|timestep too small", re.I)


def control_tail():
    """Last lines of every .control block, so a run that stopped early is caught."""
    return f"rusage tranpoints trantime\necho {FINISHED}\n"


def transient(step, stop, record, vectors, maximum=None):
    """The .control block of a transient that writes the named vectors to a record for pllmeas."""
    maximum = step if maximum is None else maximum
    # ngdebug makes ngspice name a node that went NaN, which is how a model overflow is told apart
    return (".control\nset ngdebug\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
            f"tran {step:.3e} {stop:.6e} 0 {maximum:.3e} uic\n"
            f"wrdata {record} {' '.join(vectors)}\n{control_tail()}.endc\n.end\n")


def raw_transient(stop, maximum, raw, step=0.1e-9):
    """The .control block of a transient from preset nodes that writes every node to an ASCII raw file."""
    return (".control\nset ngdebug\nset filetype=ascii\n"
            f"tran {step:.3g} {stop:.3e} 0 {maximum:.3e} uic\nwrite {raw}\n{control_tail()}.endc\n.end\n")


def run(deck, folder, name):
    """Write the deck, run it, and return the log. Any error or an unfinished run raises BenchError.

    There is no time limit here: a run is bounded by its stop time and step, and the bench by signoff's minutes.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    log.write_text(text)
    if nan := nan_stop(text):
        raise BenchError(f"ngspice {name} {nan}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice {name} exited {done.returncode}; see {log}")
    if found := FAILURE.search(text):
        raise BenchError(f"ngspice {name} failed: {found.group(0).strip()}; see {log}")
    if FINISHED not in text:
        raise BenchError(f"ngspice {name} stopped before the end of its control block; see {log}")
    return text


def nan_stop(text):
    """How a run stopped on a NaN from the device model, or None where it did not.

    The compiled BSIM-CMG has no voltage limiting, so a wild Newton trial can overflow inside it. ngspice
    then retries from the NaN values and cuts the step until it gives up, naming a stale node.
    """
    nodes = NAN.findall(text)
    stop = TOO_SMALL.search(text)
    if not (nodes and stop):
        return None
    return (f"stopped on a NaN from the device model at {float(stop[1]) * 1e9:.4f} ns "
            f"('timestep too small' after non-convergence to NaN, first named node {nodes[0]})")


def numerical_stop(failure, folder, name):
    """Whether a failed run stopped on the device model's NaN or a step underflow, which a shorter step can cure.

    A stop at the first time point may exit 1 with 'timestep too small' and no NaN line, so the log is read too.
    """
    log = Path(folder) / f"{name}.log"
    said = str(failure) + (log.read_text(errors="replace") if log.is_file() else "")
    return bool(NUMERICAL.search(said))


def printed(text, names):
    """The values of 'name = number' lines; a missing or non-numeric one raises BenchError."""
    found = {match[1].lower(): match[2] for match in PRINTED.finditer(text)}
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"the run printed no value for {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise BenchError(f"{name} printed as {found[name.lower()]!r}, not a number") from None
    return values


def spent(text):
    """Time points and CPU seconds of every transient in the log, summed, zero for a run that stopped before
    its first point."""
    return sum(int(value) for value in POINTS.findall(text)), sum(float(value) for value in SECONDS.findall(text))


def effort(text):
    """Time points and CPU seconds of every transient in the log, summed."""
    points, seconds = spent(text)
    if points == 0:
        raise BenchError("the log holds no transient time point count")
    return points, seconds

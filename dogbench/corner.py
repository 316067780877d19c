"""The corner a command bench runs at, as signoff hands it over."""

import dataclasses
import os
from pathlib import Path

from dogbench import BenchError


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kr: float
    kc: float
    cwire: float
    sigvt: float
    header: Path
    netlist: Path
    folder: Path


def _number(environment, key):
    text = environment.get(key)
    if text is None:
        raise BenchError(f"{key} is not set; run the bench through signoff")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{key} is not a number: {text!r}") from None


def _path(environment, key, folder=False):
    text = environment.get(key)
    if not text:
        raise BenchError(f"{key} is not set; run the bench through signoff")
    path = Path(text)
    if not (path.is_dir() if folder else path.is_file()):
        raise BenchError(f"{key} names {path}, which does not exist")
    return path


def from_environment(environment=None):
    environment = os.environ if environment is None else environment
    name = environment.get("SIGNOFF_CORNER")
    process = environment.get("SIGNOFF_PROCESS")
    if not name or process not in ("tt", "ss", "ff"):
        raise BenchError(f"no usable corner in the environment (SIGNOFF_CORNER={name!r}, SIGNOFF_PROCESS={process!r})")
    return Corner(
        name=name,
        process=process,
        vdd=_number(environment, "SIGNOFF_VDD"),
        temp=_number(environment, "SIGNOFF_TEMP"),
        kr=_number(environment, "SIGNOFF_KR"),
        kc=_number(environment, "SIGNOFF_KC"),
        cwire=_number(environment, "SIGNOFF_CWIRE"),
        sigvt=_number(environment, "SIGNOFF_SIGVT"),
        header=_path(environment, "SIGNOFF_HEADER"),
        netlist=_path(environment, "SIGNOFF_NETLIST"),
        folder=_path(environment, "SIGNOFF_DIR", folder=True),
    )

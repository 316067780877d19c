"""pll_ctrl inside the lock run through d_cosim: library build, deck cards and the logic's record."""

import re
import shutil
import subprocess
from pathlib import Path

from dogbench import BenchError, deck

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
WRAPPER = HERE / "ctrl_cosim.v"
RTL = ROOT / "rtl"
LIBRARY = WRAPPER.stem

# the wrapper's vectors, MSB first, which is also the order of a d_cosim node list
INPUTS = ("ref_clk", "rst_n", "fb", "reg_we") + tuple(f"reg_addr{bit}" for bit in reversed(range(4))) \
    + tuple(f"reg_wdata{bit}" for bit in reversed(range(8)))
OUTPUTS = ("bias_en", "ldo_en", "pre", "tap1", "tap0", "band2", "band1", "band0",
           "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "sel1", "sel0", "div_rst", "lock", "cal_fail")
CODE_PINS = ("band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "sel0", "sel1")
# outputs the bench drives itself, with the values every one must hold in TRACK
TRACK_VALUES = {"bias_en": 1, "ldo_en": 1, "pre": 0, "tap1": 0, "tap0": 0}

# Every bridge delay is set here: XSPICE's defaults are 1 ns. adc_bridge also adds up to one
# time step, because it sees a crossing only at the next analog point.
ADC_DELAY = 1e-12
LOGIC_DELAY = 10e-12
DAC_EDGE = 25e-12
# edges of the bench-side setup clock and bus sources, as the reference source has
SOURCE_EDGE = 25e-12
# the logic's outputs settle this long after the clock edge that changed them
OUTPUT_SETTLE = 0.1e-9
# ngspice's default truncation tolerance
TRTOL = 7

# register writes
SETUP_PERIOD = 0.5e-9
SETUP_HIGH = 0.25e-9
RESET_LOW = 0.25e-9
ADDRESS = {"CTRL": 0x0, "BAND": 0x2, "TRIM": 0x3, "LOCKCFG": 0x4}
CTRL_MANUAL = 0x30
CTRL_ENABLE = 0x01
CTRL_CLOSE = 0x80
LOCK_WINDOWS = 1
# two edges for the reset synchroniser, then one for each write
SYNC_EDGES = 2

COMPLAINTS = re.compile(r"d_cosim failed|cannot open shared library|no entry function"
                        r"|mismatched XSPICE/co-simulator|impossible delay|event is in the past|output in the past"
                        r"|time is behind vtime|queue overflow", re.I)


def build(folder):
    """The logic's library, compiled into folder from the wrapper and rtl/*.sv by ngspice's vlnggen script.

    vlnggen names the library after its first .v argument and exits 0 whatever happens, so the library is
    removed first and must exist afterwards.
    """
    folder = Path(folder).resolve()
    sources = sorted(RTL.glob("*.sv"))
    if not sources or not WRAPPER.is_file():
        raise BenchError(f"no RTL in {RTL} or no wrapper {WRAPPER}")
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        raise BenchError("ngspice and verilator must both be installed for the logic's library")
    library = folder / f"{LIBRARY}.so"
    objects = folder / f"{LIBRARY}_obj_dir"
    library.unlink(missing_ok=True)
    shutil.rmtree(objects, ignore_errors=True)
    # Everything after -- goes to Verilator. --x-initial-edge lets rst_n, low from time zero, reset
    # the logic at once: Verilator starts every variable at 0, so that 0 is otherwise no edge.
    command = ["ngspice", "-b", "vlnggen", "--", "-j", "1", "--x-initial-edge", "--top-module", LIBRARY,
               str(WRAPPER)] + [str(path) for path in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / "logic_build.log").write_text(text)
    if done.returncode != 0 or not library.is_file() or re.search(r"^%Error", text, re.M):
        raise BenchError(f"the logic's library did not build; see {folder / 'logic_build.log'}")
    return library


def writes(band, trim, select):
    """The register writes ahead of the lead-in, and the close.

    CTRL comes second with enable 0, so the sequencer, which leaves reset enabled, is back in IDLE on the
    next edge with the dividers held and the manual trim already on the pins. The band follows one edge later.
    """
    ratio = select[0] | select[1] << 1
    if ratio == 3:
        raise BenchError("select 1, 1 is no ratio")
    manual = CTRL_MANUAL | ratio << 1
    early = [("TRIM", trim), ("CTRL", manual), ("BAND", band), ("LOCKCFG", LOCK_WINDOWS)]
    return early, ("CTRL", manual | CTRL_ENABLE | CTRL_CLOSE)


def schedule(release, band, trim, select):
    """Setup clock edges and the edge of every write, as (time, register, value).

    A burst of edges right after rst_n rises takes the synchroniser and the early writes. The clock then
    stops for the lead-in and gives two more edges: the close write and, one period later, the release,
    on which the sequencer enters TRACK with div_rst low, because close is a registered pulse.
    """
    early, close = writes(band, trim, select)
    burst = [SETUP_PERIOD * index for index in range(1, SYNC_EDGES + len(early) + 1)]
    if not RESET_LOW + SOURCE_EDGE < burst[0]:
        raise BenchError("rst_n must rise before the first setup edge")
    closing = release - SETUP_PERIOD
    if not closing >= burst[-1] + SETUP_PERIOD:
        raise BenchError(f"a release at {release * 1e9:g} ns leaves no room for the early writes and the close")
    timed = [(burst[SYNC_EDGES + index], name, value) for index, (name, value) in enumerate(early)]
    timed.append((closing, *close))
    return burst + [closing, release], timed


def written(release, band, trim, select):
    """When the early writes are on the logic's outputs: one output delay after the last early write's edge."""
    _, timed = schedule(release, band, trim, select)
    return timed[-2][0] + OUTPUT_SETTLE


def pwl(changes, vdd, edge=SOURCE_EDGE):
    """A PWL source text from (time, level) steps; it starts at the first level at time zero."""
    if not changes or changes[0][0] != 0:
        raise BenchError("a PWL needs its level at time zero")
    points = [(0.0, changes[0][1])]
    last = 0.0
    for time, level in changes[1:]:
        if time < last + edge:
            raise BenchError(f"PWL steps at {last:.4e} and {time:.4e} s come closer than one edge")
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
        last = time
    return "PWL(" + " ".join(f"{time:.9e} {level * vdd:g}" for time, level in points) + ")"


def bus_changes(timed):
    """Level steps of rst_n, reg_we and every address and data bit for the timed writes."""
    steps = {name: [(0.0, 0)] for name in INPUTS if name not in ("ref_clk", "fb")}
    steps["rst_n"].append((RESET_LOW, 1))
    for time, name, value in timed:
        start, end = time - SETUP_PERIOD / 2, time + SETUP_PERIOD / 2
        levels = {"reg_we": 1} | {f"reg_addr{bit}": ADDRESS[name] >> bit & 1 for bit in range(4)}
        levels |= {f"reg_wdata{bit}": value >> bit & 1 for bit in range(8)}
        for bit, level in levels.items():
            steps[bit] += [(start, level), (end, 0)]
    for bit, changes in steps.items():
        merged = [changes[0]]
        for time, level in changes[1:]:
            if abs(time - merged[-1][0]) < 1e-15:
                merged.pop()
            if level != merged[-1][1]:
                merged.append((time, level))
        steps[bit] = merged
    return steps


def setup_clock(edges):
    """The setup edges as level steps, each pulse SETUP_HIGH long."""
    changes = [(0.0, 0)]
    for time in edges:
        changes += [(time, 1), (time + SETUP_HIGH, 0)]
    return changes


def setup_end(release):
    """When the setup clock's last pulse, on the release edge, is back at 0 V."""
    return release + SETUP_HIGH + SOURCE_EDGE


def cards(vdd, release, band, trim, select, reference, library):
    """The logic, its sources and bridges, and the drivers it feeds, for the loop deck.

    The logic's clock is the setup clock in series with a copy of the reference's own source, so after
    the release it has exactly the reference's edges. The code pins keep the bench's 1 kohm and 2 fF
    drivers and div_rst its pair of inverters, each fed by a dac_bridge in place of a source.
    """
    edges, timed = schedule(release, band, trim, select)
    lines = ["* pll_ctrl through d_cosim",
             f".model logic_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={ADC_DELAY:.3e} "
             f"fall_delay={ADC_DELAY:.3e})",
             f".model logic_dac dac_bridge(out_low=0 out_high={vdd:g} t_rise={DAC_EDGE:.3e} t_fall={DAC_EDGE:.3e})",
             f'.model logic_ctrl d_cosim(simulation="{library}" delay={LOGIC_DELAY:.3e})',
             f"Vlogic_setup logic_setup 0 {pwl(setup_clock(edges), vdd)}",
             f"Vlogic_ref logic_ref_clk logic_setup {reference}"]
    for name, changes in bus_changes(timed).items():
        lines.append(f"Vlogic_{name} logic_{name} 0 {pwl(changes, vdd)}")
    analog = ["fb" if name == "fb" else f"logic_{name}" for name in INPUTS]
    lines.append(f"a_logic_in [{' '.join(analog)}] [{' '.join(f'd_{name}' for name in INPUTS)}] logic_adc")
    lines.append(f"a_logic [{' '.join(f'd_{name}' for name in INPUTS)}] [{' '.join(f'd_{name}' for name in OUTPUTS)}] "
                 "logic_ctrl")
    driven = CODE_PINS + ("div_rst",)
    lines.append(f"a_logic_out [{' '.join(f'd_{name}' for name in driven)}] "
                 f"[{' '.join(f'{name}_drive' for name in driven)}] logic_dac")
    for name in CODE_PINS:
        lines += fed(name, deck.driver(name, "0"))
    lines += fed("div_rst", deck.clock_driver("div_rst", "0", vdd))
    return "\n".join(lines)


def fed(net, driver):
    """A bench driver's cards without its source, whose node a dac_bridge drives instead."""
    lines = driver.splitlines()
    if not lines or not lines[0].startswith(f"V{net}_drive {net}_drive 0 "):
        raise BenchError(f"the bench's driver of {net} does not start with its source")
    return lines[1:]


def record_command(path):
    """The .control line that writes every logic node to a VCD file."""
    return f"eprvcd {' '.join(f'd_{name}' for name in INPUTS + OUTPUTS)} > {path}\n"


def control(text, record, tail):
    """A transient's .control block with the logic's record written before its closing lines, tail.

    ngspice drops the truncation tolerance from trtol (7) to xtrtol (1 by default) as soon as the circuit
    holds any event-driven instance. The loop then took seven short steps at every ring edge and 25% more
    time points, so xtrtol is set back to the default trtol: the analog steps are those of the loop
    without the logic, and the logic only needs its edges to within one step.
    """
    if text.count(".control\n") != 1 or text.count(tail) != 1:
        raise BenchError("the transient has no single .control block with its closing lines")
    text = text.replace(".control\n", f".control\nset xtrtol={TRTOL}\n")
    return text.replace(tail, record_command(record) + tail)


def check_log(text):
    """Fail on a complaint of d_cosim in an ngspice log, which ngspice itself does not count as an error."""
    found = COMPLAINTS.search(text)
    if found:
        raise BenchError(f"d_cosim: {found.group(0)}")


def read_vcd(path):
    """Every node of an eprvcd file as a list of (time in s, value), value 0, 1 or None for unknown.

    A missing file, a missing header item, an unknown identifier, time going back or any line that is
    not understood raises BenchError.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    header, separator, body = text.partition("$enddefinitions $end")
    if not separator:
        raise BenchError(f"{path}: no $enddefinitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise BenchError(f"{path}: no $timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = {}
    for match in re.finditer(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        if match[1] != "1":
            raise BenchError(f"{path}: {match[3]} is {match[1]} bits wide, expected one")
        names[match[2]] = match[3]
    if not names:
        raise BenchError(f"{path}: no $var")
    values = {name: [] for name in names.values()}
    time = 0.0
    for line in body.split():
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * unit
            except ValueError:
                raise BenchError(f"{path}: garbled time {line!r}") from None
            if now < time:
                raise BenchError(f"{path}: time goes back to {line}")
            time = now
            continue
        state, code = line[:1], line[1:]
        if state not in "01xXzZ" or not state or code not in names:
            raise BenchError(f"{path}: unparsed value change {line!r}")
        values[names[code]].append((time, int(state) if state in "01" else None))
    return values


def value_at(changes, time):
    """The value a node holds at time, after every change at or before it."""
    held = None
    for when, value in changes:
        if when > time:
            break
        held = value
    return held


def held_from(record, name, start, end):
    """Every value the node took from start to end."""
    if name not in record:
        raise BenchError(f"the logic's record has no node {name}")
    changes = record[name]
    return {value_at(changes, start)} | {value for when, value in changes if start < when <= end}


def close_edge(record, release):
    """The logic clock's first rising edge at or after the release, the edge that enters TRACK."""
    rising = [when for when, value in record.get("d_ref_clk", []) if value == 1 and when >= release]
    if not rising:
        raise BenchError(f"the logic's clock has no edge at or after {release * 1e9:g} ns")
    return rising[0]


def code_values(band, trim, select):
    values = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    values |= {f"trim{bit}": trim >> bit & 1 for bit in range(6)}
    return values | {"sel0": select[0], "sel1": select[1]}


def judge_lead_in(record, start, release, band, trim, select):
    """Failures of the logic's pins over the lead-in: the dividers held, band, trim and sel as written."""
    expected = code_values(band, trim, select) | {"div_rst": 1}
    failures = []
    for name, value in expected.items():
        seen = held_from(record, f"d_{name}", start, release)
        if seen != {value}:
            failures.append(f"{name} took {sorted(seen, key=str)} in the lead-in, expected {value}")
    return failures


def judge(record, release, end, band, trim, select):
    """Lock time and the outputs of the logic after the close, against what the writes asked for.

    Returns the figures and a list of failures. lock_ns runs from the close edge to the rise of lock,
    and lock_cycles counts the logic's clock edges up to and including the one that raised it.
    """
    close = close_edge(record, release)
    expected = dict(TRACK_VALUES) | {"div_rst": 0, "cal_fail": 0} | code_values(band, trim, select)
    failures = []
    for name, value in expected.items():
        seen = held_from(record, f"d_{name}", close + OUTPUT_SETTLE, end)
        if seen != {value}:
            failures.append(f"{name} took {sorted(seen, key=str)} after the close, expected {value}")
    lock = [(when, value) for when, value in record.get("d_lock", []) if close < when <= end]
    rises = [when for when, value in lock if value == 1]
    if value_at(record.get("d_lock", []), close + OUTPUT_SETTLE) != 0:
        failures.append("lock was not low just after the close")
    figures = {"detected": 1 if rises else 0}
    if rises:
        clock = [when for when, value in record["d_ref_clk"] if value == 1 and close < when <= rises[0]]
        figures["lock_ns"] = (rises[0] - close) * 1e9
        figures["lock_cycles"] = len(clock)
        figures["lock_drops"] = sum(1 for when, value in lock if value == 0 and when > rises[0])
    return figures, failures

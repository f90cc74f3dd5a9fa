from __future__ import annotations

import math
import os
import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from clad import spice, swing
from clad.bench import BenchError, check_inputs, environment
from clad.characterise.waveform import MeasureError, Waveform, read_columns
from clad.progress import Progress
from clad.speed import swings, turns
from clad.swing import BUFFER, CELL, INVERTER, PORTS, check_cells

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_FOLDER = ROOT / "lib"
CLOCK_PIN = "CLK"
BIAS = "i1 vdd_dut ib 20u"
BUFFERED_EDGE_PS = 30.0
SOURCE_OHMS = 50
# Liberty states max_transition from 20% to 80%, which a straight ramp covers in this share of its length.
RAMP_SHARE = 0.6
SETTLE_CYCLES = 8
# sixteen output periods
COUNT_CYCLES = 32
POINTS_PER_PERIOD = 40
# a good output period lies within this share of an input period of two input periods
PERIOD_TOLERANCE = 0.5
# The holding latch is read this long before each edge of the ideal source starts, at the settled end
# of a clock phase, as the swing bench reads its levels.
READ_BEFORE_PS = 25.0
LATCH_NETS = ("mp", "mn", "sp", "sn")
# The master is transparent while CLK is high, so it holds at the end of each CLK low phase.
HOLDING = {"master": ("mp", "mn"), "slave": ("sp", "sn")}


@dataclass(frozen=True)
class Case:
    name: str
    ghz: float
    # through the kit buffer, or as straight ramps of the Liberty's max_transition through SOURCE_OHMS
    buffered: bool

    @property
    def period(self) -> float:
        return 1e-9 / self.ghz


CASES = (
    Case("buffered_250mhz", 0.25, True),
    Case("buffered_1ghz", 1.0, True),
    Case("ramp_250mhz", 0.25, False),
)


@dataclass(frozen=True)
class Faults:
    i_periods: int
    q_periods: int
    runts: int
    out_of_order: int

    @property
    def total(self) -> int:
        return self.i_periods + self.q_periods + self.runts + self.out_of_order


@dataclass(frozen=True)
class Split:
    volts: float
    time: float
    latch: str


@dataclass(frozen=True)
class Result:
    faults: Faults
    split: Split


# liberty

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict[str, list[str]] = field(default_factory=dict)
    groups: list[Group] = field(default_factory=list)


GROUP = re.compile(r"(?P<kind>\w+)\s*\((?P<name>[^()]*)\)", re.S)
SIMPLE = re.compile(r"(?P<name>\w+)\s*:\s*(?P<value>.*)", re.S)
COMPLEX = re.compile(r"(?P<name>\w+)\s*\((?P<value>.*)\)", re.S)


def uncomment(text: str) -> str:
    """The text with its /* */ comments blanked, keeping the line count."""
    return re.sub(r"/\*.*?\*/", lambda found: "\n" * found.group(0).count("\n") + " ", text, flags=re.S)


def liberty_tree(text: str, source: str) -> Group:
    """Every group of a Liberty file under one root, each with its simple and complex attributes."""
    root = Group("file", source)
    stack = [root]
    piece = []
    quoted = False
    line = 1
    for character in uncomment(text):
        if character == "\n":
            line += 1
        if character == '"':
            quoted = not quoted
        if quoted or character not in "{};":
            # a backslash outside a string continues the line
            piece.append(" " if character == "\\" and not quoted else character)
            continue
        words = "".join(piece).strip()
        piece = []
        if character == "{":
            found = GROUP.fullmatch(words)
            if not found:
                raise BenchError(f"{source}:{line}: {words!r} opens no group")
            group = Group(found["kind"], found["name"].strip().strip('"'))
            stack[-1].groups.append(group)
            stack.append(group)
        elif character == ";":
            found = SIMPLE.fullmatch(words) or COMPLEX.fullmatch(words)
            if not found:
                raise BenchError(f"{source}:{line}: {words!r} is no attribute")
            stack[-1].attributes.setdefault(found["name"], []).append(found["value"].strip().strip('"'))
        else:
            if words:
                raise BenchError(f"{source}:{line}: {words!r} has no closing ';'")
            if len(stack) == 1:
                raise BenchError(f"{source}:{line}: a '}}' closes no group")
            stack.pop()
    if quoted:
        raise BenchError(f"{source}: a string is not closed")
    if "".join(piece).strip() or len(stack) > 1:
        raise BenchError(f"{source}: the file ends inside group {stack[-1].kind} ({stack[-1].name})")
    return root


def only(groups: list[Group], kind: str, name: str | None, within: str) -> Group:
    found = [group for group in groups if group.kind == kind and (name is None or group.name == name)]
    if len(found) != 1:
        described = f"{kind} ({name})" if name else kind
        raise BenchError(f"{within} has {len(found)} groups {described}, not one")
    return found[0]


def max_transition(path: Path, cell: str = CELL, pin: str = CLOCK_PIN) -> float:
    """The max_transition of a cell's pin in ns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the Liberty: {error}") from None
    source = Path(path).name
    library = only(liberty_tree(text, source).groups, "library", None, source)
    unit = library.attributes.get("time_unit", ["1ns"])
    if unit != ["1ns"]:
        raise BenchError(f"{source} gives times in {', '.join(unit)}, not 1ns")
    found = only(library.groups, "cell", cell, source)
    found = only(found.groups, "pin", pin, f"{source} cell {cell}")
    values = found.attributes.get("max_transition", [])
    if len(values) != 1:
        raise BenchError(f"{source}: pin {pin} of {cell} has {len(values)} max_transition values, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{source}: max_transition of {cell} pin {pin} is {values[0]!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{source}: max_transition of {cell} pin {pin} is {value:g}, not a positive time")
    return value


def liberty_path(corner: str) -> Path:
    return LIBERTY_FOLDER / f"clad_{corner}.lib"


# faults

def upward_edges(wave: Waveform, vdd: float, start: float, stop: float) -> tuple[list[float], int]:
    """The output's upward edges and its count of runts, by the speed bench's thresholds."""
    edges, runts = swings(wave, vdd, start, stop)
    return edges, len(runts)


def wrong_periods(edges: list[float], period: float, cycles: int) -> int:
    """Output periods missing from the good ones expected over the counted cycles.

    The window may cut an output period at either end, so a divider that switches just inside both ends
    shows one upward edge more than it has periods, and a surplus of good periods is no fault."""
    expected = cycles // 2
    good = sum(1 for earlier, later in zip(edges, edges[1:])
               if abs(later - earlier - 2 * period) <= PERIOD_TOLERANCE * period)
    return max(0, expected - 1 - good)


def out_of_order(lead: Waveform, lag: Waveform, vdd: float, period: float, start: float, stop: float) -> int:
    """Crossings of VDD/2 by lead, up to one input period before stop, that lag does not follow first with
    a crossing in the same direction before lead crosses again.

    Q follows I by less than half an input period, and by less the faster the clock runs, so the lag is
    not held to a window as the speed bench holds it."""
    level = vdd / 2
    leading, lagging = turns(lead, level, start, stop), turns(lag, level, start, stop)
    count = 0
    for index, (when, direction) in enumerate(leading):
        if when > stop - period:
            break
        following = leading[index + 1][0] if index + 1 < len(leading) else math.inf
        answer = next(((t, way) for t, way in lagging if t > when), None)
        if answer is None or answer[1] != direction or answer[0] >= following:
            count += 1
    return count


def faults(waves: dict[str, Waveform], vdd: float, period: float, start: float,
           cycles: int = COUNT_CYCLES) -> Faults:
    if cycles % 2:
        raise BenchError(f"{cycles} counted cycles are no whole number of output periods")
    stop = start + cycles * period
    for name in ("i", "q"):
        covered(waves[name], stop, period)
    i_edges, i_runts = upward_edges(waves["i"], vdd, start, stop)
    q_edges, q_runts = upward_edges(waves["q"], vdd, start, stop)
    return Faults(wrong_periods(i_edges, period, cycles), wrong_periods(q_edges, period, cycles),
                  i_runts + q_runts, out_of_order(waves["i"], waves["q"], vdd, period, start, stop))


def covered(wave: Waveform, stop: float, period: float):
    step = period / POINTS_PER_PERIOD
    if wave.time[0] > 0 or wave.time[-1] < stop - step / 2:
        raise BenchError(f"{wave.name.upper()} runs from {wave.time[0] * 1e9:.4g} to {wave.time[-1] * 1e9:.4g} ns,"
                         f" short of the counted window's end at {stop * 1e9:.4g} ns")


# split of the holding latch

def read_times(start: float, period: float, cycles: int) -> list[tuple[float, str]]:
    """Each phase end after start with the latch that holds there; odd places end a CLK high phase."""
    ends = swing.read_times(start - READ_BEFORE_PS * 1e-12, period, cycles)
    return [(when, "slave" if index % 2 else "master") for index, when in enumerate(ends, start=1)]


def splits(waves: dict[str, Waveform], start: float, period: float, cycles: int = COUNT_CYCLES) -> list[Split]:
    found = []
    for when, latch in read_times(start, period, cycles):
        positive, negative = (waves[f"xdut.{net}"] for net in HOLDING[latch])
        try:
            found.append(Split(abs(positive.at(when) - negative.at(when)), when, latch))
        except MeasureError as error:
            raise BenchError(str(error)) from None
    return found


def least_split(found: list[Split]) -> Split:
    if not found:
        raise BenchError("no phase end to read the holding latch at")
    for split in found:
        if not math.isfinite(split.volts):
            raise BenchError(f"the {split.latch} split at {split.time * 1e9:.4g} ns is {split.volts}")
    return min(found, key=lambda split: (split.volts, split.time))


def judge(case: Case, waves: dict[str, Waveform], vdd: float) -> Result:
    start = SETTLE_CYCLES * case.period
    return Result(faults(waves, vdd, case.period, start),
                  least_split(splits(waves, start, case.period)))


# decks

def check_nets(body: list[list[str]]):
    nets = {word for words in body for word in words[1:] if "=" not in word}
    missing = [net.upper() for net in LATCH_NETS if net not in nets]
    if missing:
        raise BenchError(f"{CELL} has no net {', '.join(missing)}, which the bench reads")


def ramp_ps(case: Case, transition_ns: float) -> float:
    """The full length of each edge of the ideal source."""
    if case.buffered:
        return BUFFERED_EDGE_PS
    full = transition_ns * 1e3 / RAMP_SHARE
    if full >= 500 / case.ghz:
        raise BenchError(f"a CLK ramp of {full:.4g} ps does not fit in half of {case.name}'s period")
    return full


def vectors() -> list[str]:
    return ["i", "q"] + [f"xdut.{net}" for net in LATCH_NETS]


def deck(case: Case, ports: list[str], settings: dict, transition_ns: float) -> str:
    vdd = settings["vdd"]
    period_ps = case.period * 1e12
    edge = ramp_ps(case, transition_ns)
    nets = PORTS | {"vdd": "vdd_dut"}
    if case.buffered:
        clock = f"xbuffer clk in vdd 0 {BUFFER}"
    else:
        clock = f"rsource in clk {SOURCE_OHMS}"
    lines = [
        f"* {CELL} dividing {case.name}",
        f'.include "{Path(settings["header"]).resolve()}"',
        f'.include "{Path(settings["netlist"]).resolve()}"',
        f"vdd vdd 0 {vdd:g}",
        f"vdut vdd_dut 0 {vdd:g}",
        BIAS,
        f"vin in 0 pulse(0 {vdd:g} 0 {edge:.6g}p {edge:.6g}p {period_ps / 2 - edge:.6g}p {period_ps:.6g}p)",
        clock,
        f"xdut {' '.join(nets[port] for port in ports)} {CELL}",
        f"xloadi loadi i vdd 0 {INVERTER}",
        f"xloadq loadq q vdd 0 {INVERTER}",
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        f"tran {period_ps / POINTS_PER_PERIOD:.6g}p {(SETTLE_CYCLES + COUNT_CYCLES) * period_ps:.6g}p",
        f"wrdata out.txt {' '.join(f'v({name})' for name in vectors())}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(case: Case, ports: list[str], settings: dict, transition_ns: float) -> dict[str, Waveform]:
    folder = Path(settings["folder"]) / case.name
    spice.prepare(folder)
    (folder / "run.sp").write_text(deck(case, ports, settings, transition_ns))
    try:
        spice.simulate(folder, "run.sp")
        return read_columns(folder / "out.txt", vectors())
    except (spice.SpiceError, MeasureError) as error:
        raise BenchError(f"{CELL}, {case.name}: {error}") from None


# run

def summary(case: Case, result: Result, corner: str) -> str:
    found = result.faults
    return (f"division: {case.name} at {corner}: {found.total} faults ({found.i_periods} periods of I,"
            f" {found.q_periods} of Q, {found.runts} runts, {found.out_of_order} crossings out of order),"
            f" least split {result.split.volts * 1e3:.1f} mV in the {result.split.latch} at"
            f" {result.split.time * 1e9:.4g} ns")


def main(environ=None, out=None, notes=None) -> int:
    out = sys.stdout if out is None else out
    notes = sys.stderr if notes is None else notes
    started = clock_time.monotonic()
    try:
        settings = environment(environ)
        check_inputs(settings)
        ports, body = check_cells(settings["netlist"].read_text())
        check_nets(body)
        liberty = liberty_path(settings["corner"])
        transition = max_transition(liberty)
        for case in CASES:
            ramp_ps(case, transition)
        workers = min(len(CASES), max(1, len(os.sched_getaffinity(0))))
        progress = Progress(f"division: {settings['corner']}", len(CASES), out=notes)

        def run(case: Case) -> Result:
            waves = simulate(case, ports, settings, transition)
            progress.add()
            try:
                return judge(case, waves, settings["vdd"])
            except BenchError as error:
                raise BenchError(f"{case.name}: {error}") from None

        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(run, CASES))
    except (BenchError, MeasureError, OSError) as error:
        print(f"division: error: {error}", file=notes)
        return 1
    print(f"division: CLK ramps of {transition / RAMP_SHARE:.4g} ns from max_transition {transition:g} ns"
          f" in {liberty.name}", file=notes)
    for case, result in zip(CASES, results):
        print(summary(case, result, settings["corner"]), file=notes)
    for case, result in zip(CASES, results):
        print(f"{case.name}_faults = {result.faults.total}", file=out)
        print(f"{case.name}_split_v = {result.split.volts:.4g}", file=out)
    print(f"division: {settings['corner']}, {len(CASES)} runs in {clock_time.monotonic() - started:.0f} s on"
          f" {workers} workers", file=notes)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

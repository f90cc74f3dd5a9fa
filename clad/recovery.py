from __future__ import annotations

import os
import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from clad import spice
from clad.bench import BenchError, check_inputs, environment, subckt
from clad.characterise.waveform import MeasureError, Waveform, read_columns

CELL = "clad_dmp23_1"
BUFFER = "sg13g2_buf_4"
INVERTER = "sg13g2_inv_1"
# relative to the project's root, where signoff starts the bench
STATE_TABLE = Path("doc/clad_dmp23_1.rst")
TABLE_COLUMNS = ("MC", "State", "Next state")

CLOCK_GHZ = 1.0
CYCLES = 12
# the ideal source's edges, before the kit buffer
SOURCE_EDGE_PS = 20.0
# States are read this long before the source starts its next rise, late in the low phase,
# where the keepers hold the stage 3 nodes.
READ_BEFORE_PS = 50.0
POINTS_PER_PERIOD = 40
# a level between these shares of VDD is no state
LOW = 0.2
HIGH = 0.8
WORKERS = 2

STATES = ("00", "01", "10", "11")
LOOPS = {1: ("00", "01", "10"), 0: ("00", "01")}
# the unused state whose two counts are printed side by side on every run
UNUSED = ("11", 1)
# register nets that .ic sets, and the stage 3 nodes read for A and B
HELD = ("ab", "a", "qb", "s")
READ = ("ab", "qb")


class Unsettled(BenchError):
    """A state sequence that does not settle in its division loop within the run."""


@dataclass(frozen=True)
class Start:
    state: str
    mc: int

    @property
    def name(self) -> str:
        return f"start_{self.state}_mc{self.mc}"

    @property
    def label(self) -> str:
        return f"start {self.state} at MC {self.mc}"


STARTS = tuple(Start(state, mc) for mc in (1, 0) for state in STATES)


# cycle count

def check_state(state: str):
    if state not in STATES:
        raise BenchError(f"{state!r} is no register state, which is written as two digits AB")


def cycles_to_loop(start: str, sequence: list[str], mc: int) -> int:
    """Cycles before the states after each edge enter the division loop of MC and follow it to the end."""
    if mc not in LOOPS:
        raise BenchError(f"MC is {mc!r}, not 0 or 1")
    for state in (start, *sequence):
        check_state(state)
    loop = LOOPS[mc]
    states = [start, *sequence]
    entry = next((index for index, state in enumerate(states) if state in loop), None)
    if entry is None:
        raise Unsettled(f"never enters its loop in {len(sequence)} cycles")
    for index in range(entry, len(states) - 1):
        following = loop[(loop.index(states[index]) + 1) % len(loop)]
        if states[index + 1] != following:
            raise Unsettled(f"leaves its loop at cycle {index + 1}, {states[index]} to {states[index + 1]}")
    if len(states) - 1 - entry < len(loop):
        raise Unsettled(f"enters its loop after {entry} cycles, too late to show one whole loop"
                        f" in {len(sequence)} cycles")
    return entry


def largest(counts: dict[Start, int]) -> tuple[Start, int]:
    if not counts:
        raise BenchError("no start was counted")
    return max(counts.items(), key=lambda item: (item[1], item[0].mc, item[0].state))


# state read

def bit(value: float, vdd: float, net: str, when: float) -> int:
    if value < LOW * vdd:
        return 0
    if value > HIGH * vdd:
        return 1
    raise BenchError(f"{net} is at {value:.3f} V at {when * 1e9:.4g} ns, between {LOW:.0%} and {HIGH:.0%}"
                     " of VDD, so the state cannot be read")


def read_state(waves: dict[str, Waveform], vdd: float, when: float) -> str:
    """A from AB and B from QB, each the complement of its stage 3 node."""
    a = 1 - bit(waves["ab"].at(when), vdd, "AB", when)
    b = 1 - bit(waves["qb"].at(when), vdd, "QB", when)
    return f"{a}{b}"


def read_times(period: float, cycles: int = CYCLES) -> list[float]:
    """Read times before the first rising edge and after each of the cycles edges."""
    return [(index + 0.5) * period - READ_BEFORE_PS * 1e-12 for index in range(cycles + 1)]


def read_sequence(waves: dict[str, Waveform], vdd: float, period: float, start: Start) -> list[str]:
    first, *sequence = [read_state(waves, vdd, when) for when in read_times(period)]
    if first != start.state:
        raise BenchError(f"the cell shows {first} before the first edge, so .ic did not set it")
    return sequence


# state table

def list_tables(text: str) -> list[tuple[list[list[str]], str | None]]:
    """Rows of cells of every list-table in an RST text, each with the first line that did not parse."""
    tables = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.strip() != ".. list-table::" and not line.strip().startswith(".. list-table:: "):
            continue
        indent = len(line) - len(line.lstrip())
        rows, unparsed = [], None
        while index < len(lines):
            line = lines[index]
            stripped = line.strip()
            if stripped and len(line) - len(line.lstrip()) <= indent:
                break
            index += 1
            if not stripped or (stripped.startswith(":") and not rows):
                continue
            if stripped == "* -" or stripped.startswith("* - "):
                rows.append([stripped[3:].strip()])
            elif rows and (stripped == "-" or stripped.startswith("- ")):
                rows[-1].append(stripped[1:].strip())
            elif rows:
                rows[-1][-1] = f"{rows[-1][-1]} {stripped}".strip()
            elif unparsed is None:
                unparsed = stripped
        tables.append((rows, unparsed))
    return tables


def plain(cell: str) -> str:
    return re.sub(r"^``(.*)``$", r"\1", cell.strip())


def read_state_table(path: Path) -> dict[tuple[str, int], str]:
    """Next state for each (state, MC) from the list-table headed MC, State, Next state."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the state table: {error}") from None
    found = [(rows, unparsed) for rows, unparsed in list_tables(text)
             if rows and tuple(map(plain, rows[0])) == TABLE_COLUMNS]
    if len(found) != 1:
        raise BenchError(f"{path} has {len(found)} list-tables headed {', '.join(TABLE_COLUMNS)}, not one")
    rows, unparsed = found[0]
    if unparsed is not None:
        raise BenchError(f"{path}: the state table has a line that is no row: {unparsed!r}")
    table = {}
    for number, row in enumerate(rows[1:], start=1):
        cells = [plain(cell) for cell in row]
        if len(cells) != len(TABLE_COLUMNS):
            raise BenchError(f"{path}: state table row {number} has {len(cells)} cells: {' | '.join(cells)}")
        mc, state, following = cells
        if mc not in ("0", "1"):
            raise BenchError(f"{path}: state table row {number} has MC {mc!r}, not 0 or 1")
        for value in (state, following):
            if value not in STATES:
                raise BenchError(f"{path}: state table row {number} has {value!r}, which is no state AB")
        key = (state, int(mc))
        if key in table:
            raise BenchError(f"{path}: state {state} at MC {mc} is given twice")
        table[key] = following
    missing = [f"{state} at MC {mc}" for mc in LOOPS for state in STATES if (state, mc) not in table]
    if missing:
        raise BenchError(f"{path}: the state table lacks {', '.join(missing)}")
    return table


def predicted_cycles(table: dict[tuple[str, int], str], start: Start) -> int | None:
    """Cycles from the start to its loop by the table, or None where the table never settles there."""
    loop = LOOPS[start.mc]
    state, walked = start.state, []
    while state not in loop:
        if state in walked:
            return None
        walked.append(state)
        state = table[(state, start.mc)]
    for _ in loop:
        following = table[(state, start.mc)]
        if following != loop[(loop.index(state) + 1) % len(loop)]:
            return None
        state = following
    return len(walked)


# deck

def instance(ports: list[str]) -> str:
    nets = {"q": "q", "clk": "clk", "mc": "mc", "vdd": "vdd", "vss": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{CELL} has port {', '.join(unknown)}, which the bench does not drive")
    missing = [port for port in nets if port not in ports]
    if missing:
        raise BenchError(f"{CELL} has no port {', '.join(missing)}")
    return f"xdut {' '.join(nets[port] for port in ports)} {CELL}"


def check_cells(text: str) -> list[str]:
    """The cell's ports, once its register nets and the two kit cells are found in the netlist."""
    ports, body = subckt(text, CELL)
    nets = {word for words in body for word in words[1:] if "=" not in word}
    missing = [net for net in HELD if net not in nets]
    if missing:
        raise BenchError(f"{CELL} has no net {', '.join(missing)}")
    for cell, expected in ((BUFFER, ["x", "a", "vdd", "vss"]), (INVERTER, ["y", "a", "vdd", "vss"])):
        found, _ = subckt(text, cell)
        if found != expected:
            raise BenchError(f"{cell} has ports {' '.join(found)}, not {' '.join(expected)}")
    instance(ports)
    return ports


def initial_levels(start: Start, vdd: float) -> dict[str, float]:
    a, b = (int(digit) for digit in start.state)
    return {"xdut.ab": vdd * (1 - a), "xdut.a": vdd * a, "xdut.qb": vdd * (1 - b), "xdut.s": vdd * b,
            "q": vdd * b}


def deck(start: Start, ports: list[str], settings: dict) -> str:
    vdd = settings["vdd"]
    period_ps = 1000 / CLOCK_GHZ
    edge = SOURCE_EDGE_PS
    stop_ps = (CYCLES + 0.5) * period_ps
    levels = initial_levels(start, vdd)
    lines = [
        f"* {CELL} from state {start.state} with MC at {start.mc}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f"vdd vdd 0 {vdd:g}",
        f"vmc mc 0 {vdd * start.mc:g}",
        f"vin in 0 pulse(0 {vdd:g} {period_ps / 2:.6g}p {edge:g}p {edge:g}p {period_ps / 2 - edge:.6g}p"
        f" {period_ps:.6g}p)",
        instance(ports),
        f"xbuffer clk in vdd 0 {BUFFER}",
        f"xload qload q vdd 0 {INVERTER}",
        # without uic, so that the operating point settles every other node around these
        ".ic " + " ".join(f"v({net})={level:g}" for net, level in levels.items()),
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        f"tran {period_ps / POINTS_PER_PERIOD:.6g}p {stop_ps:.6g}p",
        "wrdata out.txt " + " ".join(f"v(xdut.{net})" for net in READ),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# running

def run_start(start: Start, ports: list[str], settings: dict) -> list[str]:
    folder = settings["folder"] / start.name
    spice.prepare(folder)
    (folder / "run.sp").write_text(deck(start, ports, settings))
    try:
        spice.simulate(folder, "run.sp")
        waves = read_columns(folder / "out.txt", READ)
        return read_sequence(waves, settings["vdd"], 1e-9 / CLOCK_GHZ, start)
    except (spice.SpiceError, MeasureError, BenchError) as error:
        raise BenchError(f"{start.label}: {error}") from None


def settle(start: Start, sequence: list[str]) -> tuple[int | None, str]:
    """The start's cycles to its loop, or None where it does not settle in the run, and its line's words."""
    try:
        cycles = cycles_to_loop(start.state, sequence, start.mc)
    except Unsettled as error:
        return None, f"{error}, counted as {unsettled_figure(sequence)}"
    return cycles, f"{cycles} cycles"


def unsettled_figure(sequence: list[str]) -> int:
    # The run's cycles plus one stands for a start that does not settle, so that the
    # row fails on a printed figure rather than on the bench's exit status.
    return len(sequence) + 1


def main(environ=None, table_path: Path = STATE_TABLE, out=None, notes=None) -> int:
    out = sys.stdout if out is None else out
    notes = sys.stderr if notes is None else notes
    started = clock_time.monotonic()
    workers = min(WORKERS, max(1, len(os.sched_getaffinity(0))))
    try:
        settings = environment(environ)
        check_inputs(settings)
        table = read_state_table(table_path)
        ports = check_cells(settings["netlist"].read_text())
        with ThreadPoolExecutor(max_workers=workers) as pool:
            sequences = dict(zip(STARTS, pool.map(lambda start: run_start(start, ports, settings), STARTS)))
        figures, settled, lines = {}, {}, []
        for start in STARTS:
            settled[start], words = settle(start, sequences[start])
            figures[start] = unsettled_figure(sequences[start]) if settled[start] is None else settled[start]
            lines.append(f"{start.label}: {' '.join(sequences[start])}, {words}")
        disagreements = 0
        for start in STARTS:
            predicted = predicted_cycles(table, start)
            differ = predicted != settled[start]
            disagreements += differ
            if differ or (start.state, start.mc) == UNUSED:
                waveform = "not settled" if settled[start] is None else f"{settled[start]} cycles"
                by_table = "never settled" if predicted is None else f"{predicted} cycles"
                lines.append(f"{start.label}: waveform {waveform}, state table {by_table}"
                             f"{', which disagree' if differ else ''}")
        worst, cycles_max = largest(figures)
    except (BenchError, OSError) as error:
        print(f"recovery: error: {error}", file=notes)
        return 1
    for line in lines:
        print(f"recovery: {line}", file=notes)
    print(f"cycles_max = {cycles_max}", file=out)
    print(f"table_disagreements = {disagreements}", file=out)
    print(f"recovery: {settings['corner']}, most cycles from {worst.label}, {len(STARTS)} runs in"
          f" {clock_time.monotonic() - started:.0f} s on {workers} workers", file=notes)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import statistics
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clad import spice
from clad.bench import BenchError, check_inputs, environment, subckt
from clad.cells import cmldiv2, dmp23, tspcdff, tspcdiv2
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, read_columns
from clad.progress import Progress

KIT_CELL = "sg13g2_dfrbpq_1"
DIVIDER_CELL = "clad_tspcdiv2_1"
PRESCALER_CELL = "clad_dmp23_1"
CML_CELL = "clad_cmldiv2_1"
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the kit's poly resistors lie on field oxide, so they give their nets no diffusion
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")

# strike current, I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr))
RISE_PS = 5.0
FALL_PS = 50.0
# PWL corners of the strike, in ps after its start; the tail beyond the last holds 0.25% of the charge
SHAPE_PS = (0, 1, 2, 3, 5, 7, 10, 13, 17, 22, 30, 40, 55, 75, 100, 130, 170, 220, 300)
# a strike too short for any restoring current, for the hand check
SHORT_PS = 1.0
SHORT_EDGE_PS = 0.1

# search
TRIAL_FC = 1.0
LOWEST_FC = 0.1
HIGHEST_FC = 100.0
# A bracket closes once its upper end is within this share of its lower end. That is finer than the
# 1% the ratio rows ask for, so that thresholds 0.4% apart always close on different upper ends.
RESOLUTION = 0.0025
# shares of a closed bracket's calm end that are tried once more, since the bisection assumes that
# more charge never upsets less
CHECK_SHARES = (0.5, 0.8)
BEFORE_EDGE_PS = (150, 80, 50, 30, 15, 5)
WORST_TIMES = 2
# runs in one ngspice deck, so that progress shows and the workers share a batch evenly
SESSION_RUNS = 24

# clocking, in ns: the first edge stores the state, strikes fall before the second,
# and the upset window closes at the third
FIRST_EDGE_NS = 0.3
PERIOD_NS = 1.0
RAMP_NS = 0.05
STOP_NS = FIRST_EDGE_NS + 2 * PERIOD_NS + 0.1
# the step also caps ngspice's internal step; breakpoints resolve the clock and strike corners
STEP_NS = 0.05
LOAD_FF = 2.0
# the reference must keep Q this close to its rail, as a share of VDD
HELD = 0.1

# divider
OUTPUT_PERIODS = 4
# Q starts at 0 by .ic, so it is 1 before the second edge and 0 before the third.
DIVIDER_EDGE = {1: 1, 0: 2}
# The prescaler starts in AB = 10 by .ic, with MC tied high, so it holds 00, 01 and 10 before the
# second, third and fourth edges. Its states are written AB, and Q is B.
PRESCALER_EDGE = {"00": 1, "01": 2, "10": 3}
PRESCALER_START = (("ab", 0), ("a", 1), ("qb", 1), ("s", 0), ("q", 0))
PRESCALER_REGISTER = ("a", "q")
# a divider run goes on this long past its last count window, or a trial past its last strike
TAIL_NS = 0.1

# CML divider
# A state is written IQ, as the master and slave latches hold it; the outputs follow later. The unstruck
# run starts with MP and SP high by .ic, and the latches then hold 00 before rising edge 1, 10 before the
# falling edge after it, 11 before rising edge 2 and 01 before the falling edge after that. An index of
# k + 0.5 is the falling edge after rising edge k.
CML_EDGE = {"00": 1, "10": 1.5, "11": 2, "01": 2.5}
CML_START = (("mp", 1), ("sp", 1))
CML_BIAS_UA = 20.0
# the latch outputs whose difference holds I and Q, in the order of the state's letters
CML_LATCHES = (("mp", "mn"), ("sp", "sn"))
# Nets with no sampling window of their own are struck without trials, at one time before the edge in
# each listed state, the first state listed first. The bias nets reach every latch at once. A strike on
# a latch's tail or source node upsets the divider only where it lets the latch follow its input while
# it holds, early enough for the other latch to pass the change on before the edge, so these nodes are
# struck at the earliest of the study's times, in the states where their latch holds first.
CML_FIXED = (
    (("ib", "off", "on"), tuple(CML_EDGE), 50),
    (("ma", "mh", "mt"), ("00", "11", "10", "01"), max(BEFORE_EDGE_PS)),
    (("sa", "sh", "st"), ("10", "01", "00", "11"), max(BEFORE_EDGE_PS)),
)
# A converter's nets follow its output only, so they are struck without trials once at each level of the
# output, at the strike time of the study that finds the output settled and leaves it there longest.
CML_FOLLOWERS = (("i", ("i", "im", "io", "it")), ("q", ("q", "qm", "qo", "qt")))
# A latch holds its state in the reference while its outputs stay this far apart, half the least
# swing that row cml_swing_min allows.
LATCH_HELD_V = 0.15
# A slip of a CML divider shows within one output period, so two are counted, and its nodes have no
# limit row, so its brackets close to 1%.
CML_OUTPUT_PERIODS = 2
CML_RESOLUTION = 0.01
# A latch output of the extracted divider can upset over a window of charges, from a few fC to some tens
# of fC, and stay calm at 80 and 100 fC, so a calm ceiling is checked further down, lowest first.
CML_CEILING_SHARES = (0.05, 0.2, 0.5, 0.8)
# The latches sample where CLKP and CLKB cross, which a CLK inverter and two cross-coupled NAND gates put
# 0.14 ns to 0.22 ns after the CLK pin at the slow corner. An unstruck run measures that lag for rising
# and falling edges apart, and the pin then switches that much early, so that every strike time falls
# before the edge the latches see, as it does in a cell clocked straight from its pin.
CML_PHASES = ("clkp", "clkb")

# hand check
HAND_NODE = "q"
# the net at the output of the gate that the struck node drives
HAND_DRIVES = "qb"
HAND_STATE = 0
HAND_BEFORE_EDGE_PS = 300
AC_HZ = 1e9
HAND_LIMIT_PCT = 30.0

# the shape source's volts are the strike's current in uA for a charge of 1 fC
SHAPE_UNIT = 1e-6

DRIVEN = {"clk": "clk", "d": "d", "vdd": "vdd", "vss": "0"}
OUTPUT = "q"


@dataclasses.dataclass(frozen=True)
class Subject:
    cell: str
    label: str
    tied_high: tuple = ()
    pairs: tuple = ()
    divides: bool = False
    # input periods per output period
    ratio: int = 2
    # each stored state and the index of the clock edge that its strikes fall before
    edges: tuple = ((0, 1), (1, 1))
    # levels that .ic sets at the start of a divider's unstruck run
    start: tuple = ()
    # For a cell struck over its whole loop, the nets whose levels spell a state. Each of its
    # targets then holds the struck nets at one set of levels, in every state where they hold them.
    register: tuple = ()
    state_name: str = "Q"
    # whether a runt of the output across VDD/2 is an upset even where the edge count agrees
    runts: bool = False
    # outputs that are loaded and judged
    outputs: tuple = (OUTPUT,)
    # current fed from VDD into IB, as the cell's fixture i1 VDD IB
    bias_ua: float = 0.0
    # "level" strikes a net by its level, "band" by the diffusion on it where it lies in one band only
    polarity: str = "level"
    # complementary latch outputs, one pair for each of the register's nets, whose difference holds the
    # state; a strike on one counts only where it pulls the higher down or the lower up
    latches: tuple = ()
    # groups of nets, each with the states in which they are struck without trials and the time before the edge
    fixed: tuple = ()
    # outputs, each with the nets that follow it alone
    followers: tuple = ()
    # whether each net's targets are searched as one, with the worst and the earliest time of each state
    per_net: bool = False
    # whether every output is judged by its crossings' directions and times as well as their count
    phase: bool = False
    output_periods: int = OUTPUT_PERIODS
    resolution: float = RESOLUTION
    # shares of a calm ceiling that are struck before a target is listed as not upset
    ceiling_shares: tuple = CHECK_SHARES
    # an inner clock pair, rising with CLK first, whose crossings are the edges the cell samples at
    phases: tuple = ()

    @property
    def inputs(self) -> tuple:
        if self.divides:
            return ("clk", "ib", "vdd", "vss") if self.bias_ua else ("clk", "vdd", "vss")
        return tuple(DRIVEN)

    @property
    def states(self) -> tuple:
        return tuple(state for state, _ in self.edges)

    def edge(self, state) -> int:
        """Index of the clock edge that the strikes of a stored state fall before."""
        for known, edge in self.edges:
            if known == state:
                return edge
        raise BenchError(f"{self.cell} has no state {state}")

    def state_before(self, start_ps: float):
        """The state whose edge is the first after a strike's start."""
        for state, edge in sorted(self.edges, key=lambda item: item[1]):
            if start_ps < (edge_ns(edge) + RAMP_NS / 2) * 1000:
                return state
        raise BenchError(f"{self.cell}: no struck state ends after {start_ps:g} ps")

    def levels(self, state) -> dict[str, int]:
        """The nets that name a state, with their levels in it."""
        if self.register:
            return {net: int(bit) for net, bit in zip(self.register, state)}
        return {OUTPUT: state}

    def stop_ns(self, trial: bool = False) -> float:
        if not self.divides:
            return STOP_NS
        latest = strike_start_ps(min(BEFORE_EDGE_PS), max(edge for _, edge in self.edges)) / 1000
        window = count_window_ns(self.ratio, self.output_periods)
        return latest + (SHAPE_PS[-1] / 1000 if trial else window) + TAIL_NS


def lower_pairs(pairs) -> tuple:
    return tuple((pair[0].lower(), pair[1].lower()) for pair in pairs)


SUBJECTS = (
    Subject("clad_tspcdff_1", "tspcdff", pairs=lower_pairs(tspcdff.PROTECTED_PAIRS)),
    Subject(KIT_CELL, "kit", tied_high=("reset_b",)),
    Subject(DIVIDER_CELL, "tspcdiv2", pairs=lower_pairs(tspcdiv2.PROTECTED_PAIRS), divides=True,
            edges=tuple(sorted(DIVIDER_EDGE.items())), start=((OUTPUT, 0),)),
    Subject(PRESCALER_CELL, "dmp23", tied_high=("mc",), pairs=lower_pairs(dmp23.PROTECTED_PAIRS), divides=True,
            ratio=3, edges=tuple(PRESCALER_EDGE.items()), start=PRESCALER_START, register=PRESCALER_REGISTER,
            state_name="AB", runts=True),
    Subject(CML_CELL, "cmldiv2", pairs=lower_pairs(cmldiv2.PROTECTED_PAIRS), divides=True,
            edges=tuple(CML_EDGE.items()), start=CML_START, register=("i", "q"), state_name="IQ", outputs=("i", "q"),
            bias_ua=CML_BIAS_UA, polarity="band", latches=CML_LATCHES, fixed=CML_FIXED, followers=CML_FOLLOWERS,
            per_net=True, phase=True, output_periods=CML_OUTPUT_PERIODS, resolution=CML_RESOLUTION,
            ceiling_shares=CML_CEILING_SHARES, phases=CML_PHASES),
)


@dataclasses.dataclass(frozen=True)
class Strike:
    net: str
    # +1 draws current out of a high net, -1 pushes current into a low one
    sense: int
    share: float = 1.0


@dataclasses.dataclass(frozen=True)
class Target:
    subject: Subject
    # the stored state, or for a cell struck over its loop the struck nets' levels, as "high+low"
    state: int | str
    strikes: tuple
    short: bool = False
    # for a cell struck over its loop, every state in which the struck nets hold those levels
    states: tuple = ()
    # strike starts taken without trials, in the order they are searched
    starts: tuple = ()

    @property
    def name(self) -> str:
        return "+".join(strike.net for strike in self.strikes)

    @property
    def struck_states(self) -> tuple:
        return self.states or (self.state,)

    def state_at(self, start_ps: float):
        return self.subject.state_before(start_ps) if self.states else self.state


@dataclasses.dataclass(frozen=True)
class Run:
    target: Target | None
    state: int | str
    start_ps: float
    charge_fc: float
    stop_ns: float = STOP_NS


# edges

def edge_ns(index: int) -> float:
    return FIRST_EDGE_NS + index * PERIOD_NS


def window_end_ns() -> float:
    return edge_ns(2) + RAMP_NS / 2


def strike_start_ps(before_edge_ps: float, edge: int = 1) -> float:
    return (edge_ns(edge) + RAMP_NS / 2) * 1000 - before_edge_ps


def before_edge_ps(start_ps: float, edge: int = 1) -> float:
    return (edge_ns(edge) + RAMP_NS / 2) * 1000 - start_ps


def count_window_ns(ratio: int = 2, periods: int = OUTPUT_PERIODS) -> float:
    return periods * ratio * PERIOD_NS


NO_LEAD = (0.0, 0.0)


def clock_points(vdd: float, stop_ns: float = STOP_NS, lead_ns: tuple = NO_LEAD) -> str:
    """CLK as PWL points, each rising and falling edge moved earlier by its share of lead_ns."""
    rise_lead, fall_lead = lead_ns
    for lead in lead_ns:
        if not 0 <= lead < FIRST_EDGE_NS - RAMP_NS:
            raise BenchError(f"a clock lead of {lead:g} ns lies outside 0 to {FIRST_EDGE_NS - RAMP_NS:g} ns")
    points = [(0.0, 0.0)]
    index = 0
    while (rise := edge_ns(index)) < stop_ns:
        fall = rise + PERIOD_NS / 2
        points += [(rise - rise_lead, 0.0), (rise - rise_lead + RAMP_NS, vdd), (fall - fall_lead, vdd),
                   (fall - fall_lead + RAMP_NS, 0.0)]
        index += 1
    return " ".join(f"{t:.4g}n {v:.4g}" for t, v in points)


def phase_lags(waves: dict[str, Waveform], phases: tuple, stop_ns: float) -> tuple:
    """How long after the middle of each CLK edge the inner clock pair crosses, in ns, as the median over
    the rising edges and over the falling ones of an unstruck run."""
    rising, falling = (waves[net] for net in phases)
    difference = Waveform(rising.time, [a - b for a, b in zip(rising.value, falling.value)], "+".join(phases))
    lags = []
    for direction, offset in ((RISE, 0.0), (FALL, PERIOD_NS / 2)):
        found = []
        for when in crossings(difference, 0.0, direction):
            index = math.floor((when * 1e9 - offset - FIRST_EDGE_NS - RAMP_NS / 2) / PERIOD_NS)
            lag = when * 1e9 - (edge_ns(index) + offset + RAMP_NS / 2)
            if index < 0 or lag >= PERIOD_NS / 2:
                raise BenchError(f"{'+'.join(phases)} crosses {direction} at {when * 1e9:.4g} ns, not within half"
                                 " a period after a CLK edge")
            found.append(lag)
        edges = sum(1 for index in range(math.ceil(stop_ns / PERIOD_NS) + 1)
                    if edge_ns(index) + offset + RAMP_NS / 2 + PERIOD_NS / 2 <= stop_ns)
        if len(found) < max(2, edges):
            raise BenchError(f"{'+'.join(phases)} crosses {direction} {len(found)} times over {edges} CLK edges")
        lags.append(statistics.median(found))
    return tuple(lags)


# strike shapes

def double_exponential(t_ps: float) -> float:
    return (math.exp(-t_ps / FALL_PS) - math.exp(-t_ps / RISE_PS)) / (FALL_PS - RISE_PS)


def unit_shape(short: bool = False) -> list[tuple[float, float]]:
    """(ps, uA) corners of a strike of 1 fC, scaled so that the PWL carries exactly 1 fC."""
    if short:
        corners = [(0.0, 0.0), (SHORT_EDGE_PS, 1.0), (SHORT_PS, 1.0), (SHORT_PS + SHORT_EDGE_PS, 0.0)]
    else:
        corners = [(t, double_exponential(t)) for t in SHAPE_PS] + [(SHAPE_PS[-1] + 1, 0.0)]
    area_fc = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(corners, corners[1:])) * 1e-12 * 1e-6 / 1e-15
    return [(t, i / area_fc) for t, i in corners]


def shape_points(start_ps: float, short: bool = False) -> str:
    points = [(0.0, 0.0)] + [(start_ps + t, i) for t, i in unit_shape(short)]
    return " ".join(f"{t:.6g}p {i:.6g}" for t, i in points)


# netlist

def subckt_nets(text: str, cell: str) -> tuple[list[str], list[str]]:
    """Ports and inner nets of one subcircuit, in lower case."""
    ports, body = subckt(text, cell)
    nets = []
    for words in body:
        if words[0].startswith("x"):
            nets += [word for word in words[1:] if "=" not in word][:-1]
        elif words[0][0] in "cr":
            nets += words[1:3]
    inner = sorted({net for net in nets if net not in ports and net != "0"})
    if not inner:
        raise BenchError(f"{cell} has no inner net in the netlist")
    return ports, inner


def gate_nets(text: str, cell: str) -> list[str]:
    """Inner nets of one subcircuit that drive a MOS gate, in lower case."""
    ports, body = subckt(text, cell)
    gates = set()
    for words in body:
        if not words[0].startswith("x"):
            continue
        # a device of another kind could hide a gate, so it stops the bench rather than pass unread
        if len(words) < 6 or words[5] not in DEVICE_MODELS:
            raise BenchError(f"{words[0]} in {cell} is no {' or '.join(DEVICE_MODELS)} device")
        gates.add(words[2])
    inner = sorted(gates - set(ports) - {"0"})
    if not inner:
        raise BenchError(f"{cell} has no inner net that drives a gate")
    return inner


def diffusion_bands(text: str, cell: str) -> dict[str, set]:
    """Each net of a subcircuit with source or drain diffusion, and the bands it lies in, n or p."""
    _, body = subckt(text, cell)
    bands = {}
    for words in body:
        if not words[0].startswith("x"):
            continue
        named = [word for word in words[1:] if "=" not in word]
        if named and named[-1] in RESISTOR_MODELS:
            continue
        if len(named) != 5 or named[-1] not in DEVICE_MODELS:
            raise BenchError(f"{words[0]} in {cell} is no {' or '.join(DEVICE_MODELS + RESISTOR_MODELS)} device")
        band = "n" if named[-1] == "sg13_lv_nmos" else "p"
        for net in (named[0], named[2]):
            bands.setdefault(net, set()).add(band)
    if not bands:
        raise BenchError(f"{cell} has no source or drain diffusion in the netlist")
    return bands


def instance(subject: Subject, ports: list[str]) -> str:
    nets = []
    for port in ports:
        if port in subject.outputs:
            nets.append(f"{port}_{subject.label}")
        elif port in subject.tied_high:
            nets.append("vdd")
        elif port in subject.inputs:
            nets.append(DRIVEN.get(port, port))
        else:
            raise BenchError(f"{subject.cell} has port {port}, which the bench does not drive")
    missing = [port for port in list(subject.inputs) + list(subject.outputs) if port not in ports]
    if missing:
        raise BenchError(f"{subject.cell} has no port {', '.join(missing)}")
    return f"x{subject.label} {' '.join(nets)} {subject.cell}"


def probe(subject: Subject, net: str) -> str:
    if net in subject.outputs:
        return f"{net}_{subject.label}"
    if net in subject.inputs:
        return DRIVEN.get(net, net)
    return f"x{subject.label}.{net}"


def saved_nets(subject: Subject, nets: list[str]) -> list[str]:
    """The nets a run writes, outputs first."""
    return list(subject.outputs) + [net for net in nets if net not in subject.outputs]


def source_name(net: str) -> str:
    return "gstrike_" + re.sub(r"\W", "_", net)


# decks

def deck(subject: Subject, ports: list[str], nets: list[str], runs: list[Run], settings: dict, short: bool,
         lead_ns: tuple = NO_LEAD) -> str:
    vdd = settings["vdd"]
    data = "d" in subject.inputs
    lines = [
        f"* critical charge runs of {subject.cell}",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f"vdd vdd 0 {vdd:g}",
    ]
    if data:
        lines.append("vd d 0 0")
    lines += [
        f"vclk clk 0 pwl({clock_points(vdd, max(run.stop_ns for run in runs), lead_ns)})",
        instance(subject, ports),
    ]
    if subject.bias_ua:
        lines.append(f"i1 vdd {probe(subject, 'ib')} {subject.bias_ua:g}u")
    for output in subject.outputs:
        name = "cload" if output == OUTPUT else f"cload_{output}"
        lines.append(f"{name} {probe(subject, output)} 0 {LOAD_FF:g}f")
    lines.append("vshape shape 0 pwl(0 0 1n 0)")
    for net in nets:
        lines.append(f"{source_name(net)} {probe(subject, net)} 0 shape 0 0")
    if subject.start:
        held = " ".join(f"v({probe(subject, net)})={vdd * level:g}" for net, level in subject.start)
        lines.append(f".ic {held}")
    lines += [".options method=gear reltol=1e-4", ".control", "set wr_singlescale"]
    saved = " ".join(f"v({probe(subject, net)})" for net in saved_nets(subject, nets))
    for index, run in enumerate(runs):
        if data:
            lines.append(f"alter @vd[dc] = {vdd * run.state:g}")
        gains = {}
        if run.target is not None:
            lines.append(f"alter @vshape[pwl] = [ {shape_points(run.start_ps, short)} ]")
            for strike in run.target.strikes:
                gains[strike.net] = strike.sense * strike.share * run.charge_fc * SHAPE_UNIT
        for net, gain in gains.items():
            lines.append(f"alter @{source_name(net)}[gain] = {gain:.6g}")
        lines.append(f"tran {STEP_NS:g}n {run.stop_ns:g}n")
        lines.append(f"wrdata run_{index}.txt {saved}")
        lines.append("destroy all")
        for net in gains:
            lines.append(f"alter @{source_name(net)}[gain] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_run(path: Path, subject: Subject, nets: list[str]) -> dict[str, Waveform]:
    try:
        return read_columns(path, saved_nets(subject, nets))
    except MeasureError as error:
        raise BenchError(f"{subject.cell}: {error}") from None


# judgement

def holds_state(reference: Waveform, state: int, vdd: float) -> bool:
    rail = vdd * state
    start = (edge_ns(0) + PERIOD_NS / 2) * 1e-9
    return all(abs(v - rail) <= HELD * vdd for v in reference.window(start, STOP_NS * 1e-9))


def upset(output: Waveform, reference: Waveform, start_s: float, stop_s: float, vdd: float) -> bool:
    """Whether the output leaves the reference by more than VDD/2 inside the window."""
    times = sorted({t for t in output.time if start_s <= t <= stop_s} | {t for t in reference.time
                                                                        if start_s <= t <= stop_s})
    return any(abs(output.at(t) - reference.at(t)) > vdd / 2 for t in times)


def edge_count(wave: Waveform, start_s: float, stop_s: float, vdd: float) -> int:
    """Crossings of VDD/2 in either direction between start and stop."""
    if wave.time[0] > start_s or wave.time[-1] < stop_s:
        raise BenchError(f"{wave.name} covers {wave.time[0]:.4g} s to {wave.time[-1]:.4g} s, short of the count"
                         f" window from {start_s:.4g} s to {stop_s:.4g} s")
    level = vdd / 2
    return len(crossings(wave, level, RISE, start_s, stop_s)) + len(crossings(wave, level, FALL, start_s, stop_s))


def runt_count(wave: Waveform, start_s: float, stop_s: float, vdd: float) -> int:
    """Crossings of VDD/2 after which the wave turns back before it comes within HELD of the far rail.

    A crossing whose swing is still under way when the window closes is not counted.
    """
    level = vdd / 2
    found = 0
    heading = 0
    above = wave.at(start_s) > level
    for t, v in zip(wave.time, wave.value):
        if not start_s < t <= stop_s:
            continue
        if (v > level) != above:
            above = v > level
            found += heading != 0
            heading = 1 if above else -1
        if (heading > 0 and v >= (1 - HELD) * vdd) or (heading < 0 and v <= HELD * vdd):
            heading = 0
    return found


def slipped(output: Waveform, reference: Waveform, start_s: float, vdd: float, ratio: int = 2,
            runts: bool = False, periods: int = OUTPUT_PERIODS) -> bool:
    """Whether Q crosses VDD/2 a different number of times from the reference over the count window,
    or, where runts count, shows a runt across VDD/2 that the reference lacks.

    Both directions are counted, so a divider left in the opposite phase differs by an odd count, and
    one that lost or gained a whole output period, or passed a glitch, by an even one. A glitch that
    falls where the cell also loses an output period leaves the count as it was, and only the runt
    shows it.
    """
    stop_s = start_s + count_window_ns(ratio, periods) * 1e-9
    if edge_count(output, start_s, stop_s, vdd) != edge_count(reference, start_s, stop_s, vdd):
        return True
    return runts and runt_count(output, start_s, stop_s, vdd) > runt_count(reference, start_s, stop_s, vdd)


def turns(wave: Waveform, start_s: float, stop_s: float, vdd: float) -> list[tuple[float, int]]:
    """Crossings of VDD/2 between start and stop, each with +1 for a rise and -1 for a fall, in time order."""
    edge_count(wave, start_s, stop_s, vdd)
    level = vdd / 2
    return sorted([(t, 1) for t in crossings(wave, level, RISE, start_s, stop_s)]
                  + [(t, -1) for t in crossings(wave, level, FALL, start_s, stop_s)])


def shifted(output: Waveform, reference: Waveform, start_s: float, vdd: float, ratio: int = 2,
            periods: int = OUTPUT_PERIODS) -> bool:
    """Whether the output crosses VDD/2 a different number of times from the reference over the count
    window, or one of its crossings differs from the reference's in direction or by more than half an
    input period. A glitch changes the count, and a toggle lost and later regained moves every crossing
    between them by a whole input period, which the count alone would miss."""
    stop_s = start_s + count_window_ns(ratio, periods) * 1e-9
    found, expected = turns(output, start_s, stop_s, vdd), turns(reference, start_s, stop_s, vdd)
    if len(found) != len(expected):
        return True
    limit = PERIOD_NS * 1e-9 / 2
    return any(way != other or abs(t - u) > limit for (t, way), (u, other) in zip(found, expected))


def reference_divides(waves: dict[str, Waveform], levels: dict[str, int], edge: int, vdd: float,
                      ratio: int = 2) -> bool:
    """Whether the unstruck divider holds the nets that name a state at their rails from the first
    strike time to the state's edge, and over the count window of every strike time turns Q over twice
    per output period, rising once every ratio input periods, with no runt across VDD/2."""
    starts = [strike_start_ps(before, edge) * 1e-12 for before in BEFORE_EDGE_PS]
    first, last = min(starts), edge_ns(edge) * 1e-9
    for net, level in levels.items():
        held = [waves[net].at(first), waves[net].at(last)] + waves[net].window(first, last)
        if any(abs(v - vdd * level) > HELD * vdd for v in held):
            return False
    output = waves[OUTPUT]
    for start in starts:
        stop = start + count_window_ns(ratio) * 1e-9
        if edge_count(output, start, stop, vdd) != 2 * OUTPUT_PERIODS or runt_count(output, start, stop, vdd):
            return False
        rises = crossings(output, vdd / 2, RISE, start, stop)
        period = PERIOD_NS * 1e-9
        if any(abs(later - earlier - ratio * period) > period / 2 for earlier, later in zip(rises, rises[1:])):
            return False
    return True


def latched_reference_divides(waves: dict[str, Waveform], subject: Subject, state: str, vdd: float) -> bool:
    """Whether the unstruck divider holds each bit of a state across its latch from the first strike time
    to the state's edge, by at least LATCH_HELD_V in the bit's direction, and in the count window of every
    strike time turns each output over twice per output period, rising once every ratio input periods,
    with no runt across VDD/2."""
    edge = subject.edge(state)
    times = sorted(set(BEFORE_EDGE_PS) | {before for _, _, before in subject.fixed})
    starts = [strike_start_ps(before, edge) * 1e-12 for before in times]
    first, last = min(starts), edge_ns(edge) * 1e-9
    for (high, low), level in zip(subject.latches, subject.levels(state).values()):
        sign = 1 if level else -1
        held = [first, last] + [t for t in waves[high].time if first <= t <= last]
        if any(sign * (waves[high].at(t) - waves[low].at(t)) < LATCH_HELD_V for t in held):
            return False
    window = count_window_ns(subject.ratio, subject.output_periods) * 1e-9
    period = PERIOD_NS * 1e-9
    for output in subject.outputs:
        for start in starts:
            stop = start + window
            wave = waves[output]
            if edge_count(wave, start, stop, vdd) != 2 * subject.output_periods or runt_count(wave, start, stop, vdd):
                return False
            rises = crossings(wave, vdd / 2, RISE, start, stop)
            if any(abs(later - earlier - subject.ratio * period) > period / 2
                   for earlier, later in zip(rises, rises[1:])):
                return False
    return True


def settled_start(wave: Waveform, level: int, starts: list[float], vdd: float) -> float:
    """The strike start, in ps, at which the wave sits within HELD of the level's rail through the strike's
    shape and stays on that side of VDD/2 longest afterwards; the earliest such start where two tie."""
    rail = vdd * level
    found = {}
    for start in starts:
        begin, end = start * 1e-12, (start + SHAPE_PS[-1]) * 1e-12
        if end > wave.time[-1]:
            continue
        values = [wave.at(begin), wave.at(end)] + wave.window(begin, end)
        if any(abs(v - rail) > HELD * vdd for v in values):
            continue
        leaves = crossings(wave, vdd / 2, FALL if level else RISE, begin)
        found[start] = (leaves[0] if leaves else wave.time[-1]) - begin
    if not found:
        raise BenchError(f"{wave.name} never holds {level} through a strike at any of the study's times")
    return max(found, key=lambda start: (found[start], -start))


def approach(waves: dict[str, Waveform], strikes, start_s: float, stop_s: float, vdd: float) -> float:
    """Least distance of a struck net from VDD/2 in the direction the strike pulls it."""
    least = math.inf
    for strike in strikes:
        values = waves[strike.net].window(start_s, stop_s)
        if not values:
            raise BenchError(f"no point of {strike.net} between {start_s:.4g} and {stop_s:.4g} s")
        least = min(least, min(strike.sense * (v - vdd / 2) for v in values))
    return least


def worst_times(approaches: dict[float, float], count: int = WORST_TIMES) -> list[float]:
    """Strike times whose struck nets came closest to VDD/2, closest first."""
    if len(approaches) < count:
        raise BenchError(f"{len(approaches)} trial times where {count} are bisected")
    return [start for start, _ in sorted(approaches.items(), key=lambda item: (item[1], item[0]))[:count]]


def worst_by_state(approaches: dict[float, float], state_at) -> list[float]:
    """The strike time of each state whose struck nets came closest to VDD/2, and its earliest strike time,
    closest approach first.

    A net that turns after the edge comes closest at the latest times, whatever the strike does, while a
    holding latch struck early can pass a change through the other latch before the edge, so the earliest
    time of each state is searched as well.
    """
    if not approaches:
        raise BenchError("no trial time to rank")
    kept, earliest = {}, {}
    for start, value in approaches.items():
        state = state_at(start)
        if state not in kept or (value, start) < (approaches[kept[state]], kept[state]):
            kept[state] = start
        earliest[state] = min(start, earliest.get(state, start))
    return sorted(set(kept.values()) | set(earliest.values()), key=lambda start: (approaches[start], start))


@dataclasses.dataclass(frozen=True)
class Critical:
    """A target's least charge seen to upset, the greatest seen calm below it, and the strike's start."""

    upset: float
    calm: float
    start: float


@dataclasses.dataclass(frozen=True)
class Bracket:
    """The greatest charge seen calm below the least charge seen to upset, which is inf where none did."""

    calm: float
    upset: float


def bisections(low: float, high: float, resolution: float = RESOLUTION) -> int:
    """Halvings on a log scale that close a bracket from low to high to a resolution."""
    if not 0 < low < high:
        raise BenchError(f"no bracket from {low:g} fC to {high:g} fC")
    return max(0, math.ceil(math.log2(math.log(high / low) / math.log(1 + resolution))))


class Search:
    """Bisection on a log scale for the least charge that upsets, until the bracket closes to its resolution.

    A trial's result may seed either end. A search that sees no upset up to its ceiling ends not
    upset, and an upset at LOWEST_FC stops the bench. Once the bracket closes, the charges at
    CHECK_SHARES of its calm end are tried, and one that upsets reopens the bracket below it.
    With ceiling_first the ceiling is struck before any bisection, and with ceiling_checks a calm
    ceiling is followed by ceiling_shares of it, CHECK_SHARES unless given, before the search ends not upset.
    """

    def __init__(self, calm: float | None = None, upset: float | None = None, ceiling: float = HIGHEST_FC,
                 ceiling_first: bool = False, ceiling_checks: bool = False, resolution: float = RESOLUTION,
                 ceiling_shares: tuple = CHECK_SHARES):
        self.ceiling = ceiling
        self.resolution = resolution
        self.ceiling_first = ceiling_first
        self.tried = {}
        self.shares = list(CHECK_SHARES)
        self.ceiling_shares = list(ceiling_shares) if ceiling_checks else []
        self.reversals = []
        self.result = None
        if calm is not None:
            self.record(calm, False)
        if upset is not None:
            self.record(upset, True)

    def upset_end(self) -> float | None:
        return min((charge for charge, upset in self.tried.items() if upset), default=None)

    def calm_end(self) -> float | None:
        upset = self.upset_end()
        return max((charge for charge, is_upset in self.tried.items()
                    if not is_upset and (upset is None or charge < upset)), default=None)

    def ends(self) -> tuple[float | None, float | None, float, float]:
        """The charges seen to upset and calm, and the bracket they leave with the range's ends."""
        upset, calm = self.upset_end(), self.calm_end()
        return upset, calm, LOWEST_FC if calm is None else calm, self.ceiling if upset is None else upset

    def next_charge(self) -> float | None:
        if self.result is not None:
            return None
        upset, calm, low, high = self.ends()
        if upset is None and calm is not None and calm >= self.ceiling:
            while self.ceiling_shares:
                charge = self.ceiling_shares.pop(0) * self.ceiling
                if charge not in self.tried:
                    return charge
            self.result = Bracket(self.ceiling, math.inf)
            return None
        if upset is None and self.ceiling_first and self.ceiling not in self.tried:
            return self.ceiling
        if high > low * (1 + self.resolution):
            return math.sqrt(low * high)
        if upset is None:
            if self.ceiling not in self.tried:
                return self.ceiling
            self.result = Bracket(self.ceiling, math.inf)
            return None
        if calm is None:
            return LOWEST_FC
        while self.shares:
            charge = self.shares.pop(0) * calm
            if charge >= LOWEST_FC and charge not in self.tried:
                return charge
        self.result = Bracket(calm, upset)
        return None

    def record(self, charge: float, is_upset: bool):
        if is_upset and charge <= LOWEST_FC:
            raise BenchError(f"upset at {charge:g} fC, the bottom of the search range")
        if is_upset:
            self.ceiling_shares = []
            self.reversals += [(other, charge) for other, upset in self.tried.items() if not upset and other > charge]
        else:
            self.reversals += [(charge, other) for other, upset in self.tried.items() if upset and other < charge]
        self.tried[charge] = is_upset

    def most(self) -> int:
        """The runs this search may still take, unless a check reopens its bracket."""
        if self.result is not None:
            return 0
        upset, calm, low, high = self.ends()
        count = bisections(low, high, self.resolution) if high > low else 0
        count += (upset is None and self.ceiling not in self.tried) + (calm is None)
        return count + len(self.shares) + len(self.ceiling_shares)


def least_upset(brackets: dict[float, Bracket]) -> float:
    """The strike start whose bracket has the least upset end."""
    if not brackets:
        raise BenchError("no strike time was searched")
    return min(brackets, key=lambda start: (brackets[start].upset, start))


def least(results: dict[str, float]) -> tuple[str, float]:
    """The struck net with the least critical charge; nets not upset in range carry inf."""
    finite = {name: value for name, value in results.items() if math.isfinite(value)}
    if not finite:
        raise BenchError("no struck net was upset within the search range")
    return min(finite.items(), key=lambda item: (item[1], item[0]))


def state_key(target) -> str:
    """A target's stored state as least() keys it, qSTATE, or the levels of a cell struck over its loop."""
    return target.state if isinstance(target.state, str) else f"q{target.state}"


def single_strikes(found: dict, end: str = "upset") -> dict[str, float]:
    """One end of each single-net target's bracket, keyed "net qSTATE" as least() reads it."""
    return {f"{t.name} {state_key(t)}": getattr(value, end) for t, value in found.items() if len(t.strikes) == 1}


def net_least(found: dict) -> dict[str, tuple]:
    """Each struck net's single-net target and result with the least upset end over its states."""
    least_found = {}
    for target, critical in found.items():
        if len(target.strikes) != 1:
            continue
        kept = least_found.get(target.name)
        if kept is None or (critical.upset, state_key(target)) < (kept[1].upset, state_key(kept[0])):
            least_found[target.name] = (target, critical)
    return least_found


def state_text(target: Target, start_ps: float | None = None) -> str:
    """The state a target is struck in, as the log gives it, with the loop state at a strike's start."""
    subject = target.subject
    if not target.states:
        return f"with {subject.state_name} at {target.state}"
    if start_ps is None:
        return target.state
    return f"{target.state} with {subject.state_name} at {target.state_at(start_ps)}"


def hand_check_error_pct(measured_fc: float, predicted_fc: float) -> float:
    if not (predicted_fc > 0 and math.isfinite(measured_fc)):
        raise BenchError(f"hand check cannot compare {measured_fc} fC with {predicted_fc} fC")
    return abs(measured_fc - predicted_fc) / predicted_fc * 100


# running

class Bench:
    def __init__(self, settings: dict, workers: int | None = None, subjects: list[Subject] | None = None):
        self.settings = settings
        self.vdd = settings["vdd"]
        self.folder = settings["folder"]
        self.workers = workers or max(1, len(os.sched_getaffinity(0)))
        self.runs = 0
        self.sessions = 0
        self.runs_by_cell = {}
        self.studied = {}
        self.progress = {}
        self.reversals = []
        text = settings["netlist"].read_text()
        self.subjects = list(SUBJECTS) if subjects is None else list(subjects)
        self.cells = {}
        self.bands = {}
        for subject in self.subjects:
            ports, inner = subckt_nets(text, subject.cell)
            instance(subject, ports)
            nets = sorted(set(inner) | {OUTPUT})
            for pair in subject.pairs:
                for net in pair:
                    if net not in nets:
                        raise BenchError(f"{subject.cell}: protected net {net} is not in the netlist")
            if subject.polarity == "band":
                # Every net with diffusion can collect charge, but a strike on a net that a voltage source
                # drives goes into that source.
                self.bands[subject.cell] = diffusion_bands(text, subject.cell)
                driven = {"clk", "d", "vdd", "vss", "0"} | set(subject.tied_high)
                nets = sorted(set(self.bands[subject.cell]) - driven)
            elif subject.divides:
                paired = {net for pair in subject.pairs for net in pair}
                nets = sorted(set(gate_nets(text, subject.cell)) | paired | {OUTPUT})
            for net in sorted({net for net, _ in subject.start} | set(subject.register)):
                if net not in nets:
                    raise BenchError(f"{subject.cell}: net {net}, which sets or names a state, is not in the netlist")
            planned = ({net for pair in subject.latches for net in pair}
                       | {net for group, *_ in subject.fixed for net in group}
                       | {net for _, group in subject.followers for net in group} | set(subject.phases))
            missing = sorted(planned - set(nets))
            if missing:
                raise BenchError(f"{subject.cell}: net {missing[0]}, which the strike plan names, is not struck in"
                                 " the netlist")
            self.cells[subject.cell] = (ports, nets)
        self.references = {}
        self.leads = {}

    def lead(self, subject: Subject) -> tuple:
        """How much early the subject's CLK pin switches, rising and falling, measured once."""
        if not subject.phases:
            return NO_LEAD
        if subject.cell not in self.leads:
            self.leads[subject.cell] = NO_LEAD
            waves = self.simulate(subject, [Run(None, subject.states[0], 0.0, 0.0, subject.stop_ns())])[0]
            self.leads[subject.cell] = phase_lags(waves, subject.phases, subject.stop_ns())
            rise, fall = self.leads[subject.cell]
            print(f"qcrit: {subject.cell} samples where {' and '.join(net.upper() for net in subject.phases)} cross,"
                  f" {rise * 1000:.0f} ps after a rising and {fall * 1000:.0f} ps after a falling edge of CLK,"
                  " so its CLK switches that much early", file=sys.stderr)
        return self.leads[subject.cell]

    def simulate(self, subject: Subject, runs: list[Run], short: bool = False) -> list[dict[str, Waveform]]:
        """Run a batch of one subject's runs, in decks of at most SESSION_RUNS spread over the workers."""
        lead = self.lead(subject)
        count = max(self.workers, math.ceil(len(runs) / SESSION_RUNS))
        chunks = [runs[k::count] for k in range(count)]
        chunks = [chunk for chunk in chunks if chunk]
        ports, nets = self.cells[subject.cell]
        progress = self.progress.get(subject.cell)

        def session(index_chunk):
            index, chunk = index_chunk
            folder = self.folder / f"{subject.label}_{self.sessions}_{index}"
            spice.prepare(folder)
            (folder / "runs.sp").write_text(deck(subject, ports, nets, chunk, self.settings, short, lead))
            try:
                spice.simulate(folder, "runs.sp")
            except spice.SpiceError as error:
                raise BenchError(f"{subject.cell}: {error}") from None
            found = [read_run(folder / f"run_{k}.txt", subject, nets) for k in range(len(chunk))]
            if progress is not None:
                progress.add(len(chunk))
            return found

        with ThreadPoolExecutor(max_workers=min(self.workers, len(chunks))) as pool:
            done = list(pool.map(session, enumerate(chunks)))
        self.sessions += 1
        self.runs += len(runs)
        self.runs_by_cell[subject.cell] = self.runs_by_cell.get(subject.cell, 0) + len(runs)
        results = [None] * len(runs)
        for k, chunk_results in enumerate(done):
            for j, waves in enumerate(chunk_results):
                results[k + j * len(chunks)] = waves
        return results

    def reference(self, subject: Subject) -> dict:
        if subject.divides and subject.cell not in self.references:
            # one unstruck run holds every state, at its own edge
            waves = self.simulate(subject, [Run(None, subject.states[0], 0.0, 0.0, subject.stop_ns())])[0]
            for state in subject.states:
                if subject.latches:
                    holds = latched_reference_divides(waves, subject, state, self.vdd)
                else:
                    holds = reference_divides(waves, subject.levels(state), subject.edge(state), self.vdd,
                                              subject.ratio)
                if not holds:
                    raise BenchError(f"{subject.cell}: the unstruck reference does not hold {subject.state_name} at"
                                     f" {state} before edge {subject.edge(state)} and divide by {subject.ratio}"
                                     " after it")
            self.references[subject.cell] = {state: waves for state in subject.states}
        if subject.cell not in self.references:
            runs = [Run(None, state, 0.0, 0.0) for state in (0, 1)]
            found = dict(zip((0, 1), self.simulate(subject, runs)))
            for state, waves in found.items():
                if not holds_state(waves[OUTPUT], state, self.vdd):
                    raise BenchError(f"{subject.cell}: the unstruck reference does not hold Q at {state}")
            self.references[subject.cell] = found
        return self.references[subject.cell]

    def sense(self, subject: Subject, state: int, net: str, start_ps: float) -> int:
        if subject.polarity == "band":
            # a junction in one band only can move its net one way only
            bands = self.bands[subject.cell][net]
            if bands == {"n"}:
                return 1
            if bands == {"p"}:
                return -1
        level = self.reference(subject)[state][net].at(start_ps * 1e-12)
        return 1 if level > self.vdd / 2 else -1

    def can_upset(self, subject: Subject, state, net: str, sense: int, start_ps: float) -> bool:
        """Whether a strike can move a latch output toward its partner's level, which a strike that pulls
        the lower side down, or the higher side up, cannot."""
        for pair in subject.latches:
            if net in pair:
                partner = pair[1] if net == pair[0] else pair[0]
                waves = self.reference(subject)[state]
                above = waves[net].at(start_ps * 1e-12) > waves[partner].at(start_ps * 1e-12)
                return above == (sense > 0)
        return True

    def targets(self, subject: Subject) -> list[Target]:
        _, nets = self.cells[subject.cell]
        if subject.per_net:
            return self.net_targets(subject, nets)
        if subject.register:
            return self.loop_targets(subject, nets)
        found = []
        for state in subject.states:
            first = strike_start_ps(max(BEFORE_EDGE_PS), subject.edge(state))
            for net in nets:
                found.append(Target(subject, state, (Strike(net, self.sense(subject, state, net, first)),)))
            for a, b in subject.pairs:
                found.append(Target(subject, state, (Strike(a, self.sense(subject, state, a, first), 0.5),
                                                     Strike(b, self.sense(subject, state, b, first), 0.5))))
        return found

    def loop_targets(self, subject: Subject, nets: list[str]) -> list[Target]:
        """One target for each set of levels that a net or a pair holds in some state of the loop."""
        found = []
        for group in [(net,) for net in nets] + list(subject.pairs):
            by_levels = {}
            for state in subject.states:
                first = strike_start_ps(max(BEFORE_EDGE_PS), subject.edge(state))
                senses = tuple(self.sense(subject, state, net, first) for net in group)
                by_levels.setdefault(senses, []).append(state)
            for senses, states in by_levels.items():
                share = 1.0 / len(group)
                strikes = tuple(Strike(net, sense, share) for net, sense in zip(group, senses))
                levels = "+".join("high" if sense > 0 else "low" for sense in senses)
                found.append(Target(subject, levels, strikes, states=tuple(states)))
        return found

    def net_targets(self, subject: Subject, nets: list[str]) -> list[Target]:
        """One target for each way a net is struck, in the states where that strike can upset it."""
        fixed = {net: [(state, strike_start_ps(before, subject.edge(state))) for state in states]
                 for group, states, before in subject.fixed for net in group}
        every = [strike_start_ps(before, subject.edge(state)) for state in subject.states for before in BEFORE_EDGE_PS]
        for output, group in subject.followers:
            wave = self.reference(subject)[subject.states[0]][output]
            for net in group:
                fixed[net] = [(subject.state_before(start), start)
                              for start in (settled_start(wave, level, every, self.vdd) for level in (1, 0))]
        found = []
        earliest = [(state, strike_start_ps(max(BEFORE_EDGE_PS), subject.edge(state))) for state in subject.states]
        for net in nets:
            times = fixed.get(net, earliest)
            by_sense = {}
            for state, start in times:
                sense = self.sense(subject, state, net, start)
                if self.can_upset(subject, state, net, sense, start):
                    by_sense.setdefault(sense, []).append((state, start))
            for sense, kept in by_sense.items():
                starts = tuple(start for _, start in kept) if net in fixed else ()
                found.append(Target(subject, "down" if sense > 0 else "up", (Strike(net, sense),),
                                    states=tuple(state for state, _ in kept), starts=starts))
        # a pair is struck with its charge split, in the states where each of its strikes can upset
        for pair in subject.pairs:
            by_senses = {}
            for state in subject.states:
                start = strike_start_ps(max(BEFORE_EDGE_PS), subject.edge(state))
                senses = tuple(self.sense(subject, state, net, start) for net in pair)
                if all(self.can_upset(subject, state, net, sense, start) for net, sense in zip(pair, senses)):
                    by_senses.setdefault(senses, []).append(state)
            for senses, states in by_senses.items():
                ways = "+".join("down" if sense > 0 else "up" for sense in senses)
                strikes = tuple(Strike(net, sense, 0.5) for net, sense in zip(pair, senses))
                found.append(Target(subject, ways, strikes, states=tuple(states)))
        return found

    def judge(self, run: Run, waves: dict[str, Waveform]) -> bool:
        subject = run.target.subject
        if subject.phase:
            references = self.reference(subject)[run.state]
            return any(shifted(waves[output], references[output], run.start_ps * 1e-12, self.vdd, subject.ratio,
                               subject.output_periods) for output in subject.outputs)
        reference = self.reference(subject)[run.state][OUTPUT]
        if subject.divides:
            return slipped(waves[OUTPUT], reference, run.start_ps * 1e-12, self.vdd, subject.ratio, subject.runts)
        return upset(waves[OUTPUT], reference, run.start_ps * 1e-12, window_end_ns() * 1e-9, self.vdd)

    def search(self, searches: dict, short: bool = False, later: int = 0) -> dict:
        """Step every search in lockstep, one batch per step; later is the runs planned after these."""
        while True:
            # A search that asks for a check charge drops it from its plan, so the plan is summed first.
            planned = sum(search.most() for search in searches.values()) + later
            pending = {key: search.next_charge() for key, search in searches.items()}
            pending = {key: charge for key, charge in pending.items() if charge is not None}
            if not pending:
                break
            by_subject = {}
            for (target, start), charge in pending.items():
                run = Run(target, target.state_at(start), start, charge, target.subject.stop_ns())
                by_subject.setdefault(target.subject, []).append(((target, start), run))
            for subject, items in by_subject.items():
                progress = self.progress.get(subject.cell)
                if progress is not None:
                    progress.plan(planned)
                results = self.simulate(subject, [run for _, run in items], short)
                for (key, run), waves in zip(items, results):
                    searches[key].record(run.charge_fc, self.judge(run, waves))
        for (target, start), search in searches.items():
            for calm, upset in search.reversals:
                self.reversals.append((target, start, calm, upset))
        return {key: search.result for key, search in searches.items()}

    def study(self, subject: Subject) -> dict[Target, Critical]:
        """Critical charge and the strike time that gave it, for every target of a subject."""
        started = clock_time.monotonic()
        runs = self.runs_by_cell.get(subject.cell, 0)
        # a rough plan, with the two reference runs, until the trials have ranked the times
        count = len(subject.states) * (len(self.cells[subject.cell][1]) + len(subject.pairs))
        progress = self.progress[subject.cell] = Progress(
            f"qcrit: {subject.cell} at {self.settings['corner']}",
            2 + count * (len(BEFORE_EDGE_PS) + Search().most() + WORST_TIMES - 1))
        targets = self.targets(subject)
        trials = [Run(target, state, strike_start_ps(before, subject.edge(state)), TRIAL_FC,
                      subject.stop_ns(trial=True))
                  for target in targets if not target.starts
                  for state in target.struck_states for before in BEFORE_EDGE_PS]
        if subject.per_net:
            # the targets are known once the reference has run, and with them the trials and the most
            # runs that a search of each strike time may take
            times = sum(len(target.starts) or len(target.states) for target in targets)
            progress.plan(len(trials) + times * Search(ceiling_first=True, ceiling_checks=True,
                                                       resolution=subject.resolution,
                                                       ceiling_shares=subject.ceiling_shares).most())
        results = self.simulate(subject, trials) if trials else []
        approaches, seeds = {}, {}
        for run, waves in zip(trials, results):
            stop = (run.start_ps + SHAPE_PS[-1]) * 1e-12
            approaches.setdefault(run.target, {})[run.start_ps] = approach(
                waves, run.target.strikes, run.start_ps * 1e-12, stop, self.vdd)
            # A divider's trial ends soon after its strike, too early to count its output edges, so
            # only the flip-flops' trials seed a bracket.
            if not subject.divides:
                end = "upset" if self.judge(run, waves) else "calm"
                seeds[(run.target, run.start_ps)] = {end: TRIAL_FC}
        worst = {}
        for target in targets:
            if target.starts:
                worst[target] = list(target.starts)
            elif subject.per_net:
                worst[target] = worst_by_state(approaches[target], target.state_at)
            else:
                worst[target] = worst_times(approaches[target])
        # The times searched as one are a target's, or for a subject searched per net, those of all
        # the net's targets, closest approach first where the trials ranked them.
        groups = {}
        for target in targets:
            groups.setdefault(target.name if subject.per_net else target, []).extend(
                (target, start) for start in worst[target])
        if subject.per_net:
            for items in groups.values():
                if not any(target.starts for target, _ in items):
                    items.sort(key=lambda item: (approaches[item[0]][item[1]], item[1]))
        # Most targets are not upset at the ceiling, so it is struck first, and a calm ceiling is
        # checked at the subject's shares of it rather than approached by bisection.
        first = self.search({items[0]: Search(**seeds.get(items[0], {}), ceiling_first=True, ceiling_checks=True,
                                              resolution=subject.resolution, ceiling_shares=subject.ceiling_shares)
                             for items in groups.values()}, later=sum(len(items) - 1 for items in groups.values()))
        # A later time matters only where it upsets below the first time's calm end. Where a net was searched
        # as one and its first time stayed calm at the top of the range, its later times are checked below it
        # as well.
        second = {}
        for items in groups.values():
            ceiling = first[items[0]].calm
            for key in items[1:]:
                second[key] = Search(**seeds.get(key, {}), ceiling=ceiling, ceiling_first=True,
                                     ceiling_checks=subject.per_net and ceiling >= HIGHEST_FC,
                                     resolution=subject.resolution, ceiling_shares=subject.ceiling_shares)
        brackets = {**first, **self.search(second)}
        found = {}
        for target in targets:
            start = least_upset({start: brackets[(target, start)] for start in worst[target]})
            bracket = brackets[(target, start)]
            found[target] = Critical(bracket.upset, bracket.calm, start)
        progress.finish()
        self.studied[subject.cell] = (self.runs_by_cell[subject.cell] - runs, clock_time.monotonic() - started)
        return found

    def hand_check(self) -> dict[str, float]:
        subject = SUBJECTS[0]
        start = strike_start_ps(HAND_BEFORE_EDGE_PS)
        reference = self.reference(subject)[HAND_STATE]
        level = reference[HAND_NODE].at(start * 1e-12)
        sense = 1 if level > self.vdd / 2 else -1
        capacitance = self.node_capacitance(subject, HAND_NODE, reference, start)
        trip = self.trip_voltage(subject, HAND_NODE, HAND_DRIVES, reference, start)
        predicted = capacitance * abs(level - trip)
        target = Target(subject, HAND_STATE, (Strike(HAND_NODE, sense),), short=True)
        measured = self.search({(target, start): Search()}, short=True)[(target, start)].upset
        if not math.isfinite(measured):
            raise BenchError(f"hand check: {HAND_NODE} was not upset by {HIGHEST_FC:g} fC in 1 ps")
        return {"node_ff": capacitance, "level_v": level, "trip_v": trip, "predicted_fc": predicted,
                "measured_fc": measured, "error_pct": hand_check_error_pct(measured, predicted)}

    def state_lines(self, subject: Subject, reference: dict[str, Waveform], start_ps: float) -> list[str]:
        ports, nets = self.cells[subject.cell]
        lines = [
            f"* {subject.cell} held as at {start_ps:g} ps",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            f"vdd vdd 0 {self.vdd:g}",
            f"vd d 0 {self.vdd * HAND_STATE:g}",
            f"vclk clk 0 {reference_clock(start_ps, self.vdd):g}",
            instance(subject, ports),
            f"cload q_{subject.label} 0 {LOAD_FF:g}f",
        ]
        settled = " ".join(f"v({probe(subject, net)})={reference[net].at(start_ps * 1e-12):.4f}" for net in nets)
        lines.append(f".nodeset {settled}")
        return lines

    def node_capacitance(self, subject: Subject, net: str, reference: dict[str, Waveform], start_ps: float) -> float:
        lines = self.state_lines(subject, reference, start_ps)
        lines += [f"iprobe 0 {probe(subject, net)} dc 0 ac 1", ".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let admittance = 1 / v({probe(subject, net)})",
                  f"let node_ff = imag(admittance) / (2 * pi * {AC_HZ:g}) * 1e15",
                  "print node_ff", ".endc", ".end", ""]
        text = self.single(subject, "node_capacitance", lines)
        return self.printed(text, "node_ff")

    def trip_voltage(self, subject: Subject, net: str, driven: str, reference: dict[str, Waveform],
                     start_ps: float) -> float:
        if driven == net:
            raise BenchError(f"the trip voltage of {net} needs the output of the gate it drives, not {net} itself")
        lines = self.state_lines(subject, reference, start_ps)
        lines += [f"vforce {probe(subject, net)} 0 dc 0", ".control", f"dc vforce 0 {self.vdd:g} 0.001",
                  f"meas dc trip_v when v({probe(subject, driven)})={self.vdd / 2:g} cross=1", ".endc", ".end", ""]
        text = self.single(subject, "trip_voltage", lines)
        return self.printed(text, "trip_v")

    def single(self, subject: Subject, name: str, lines: list[str]) -> str:
        folder = self.folder / f"{subject.label}_{name}"
        spice.prepare(folder)
        (folder / f"{name}.sp").write_text("\n".join(lines))
        self.runs += 1
        self.runs_by_cell[subject.cell] = self.runs_by_cell.get(subject.cell, 0) + 1
        try:
            return spice.simulate(folder, f"{name}.sp")
        except spice.SpiceError as error:
            raise BenchError(f"{subject.cell}: {error}") from None

    @staticmethod
    def printed(text: str, name: str) -> float:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, flags=re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {len(found)} values of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"ngspice printed {name} = {value}")
        return value


def reference_clock(start_ps: float, vdd: float) -> float:
    """Clock level of the reference at a time, which must not fall on a ramp."""
    t = start_ps / 1000
    for index in range(3):
        rise = edge_ns(index)
        fall = rise + PERIOD_NS / 2
        if rise <= t <= rise + RAMP_NS or fall <= t <= fall + RAMP_NS:
            raise BenchError(f"{start_ps:g} ps falls on a clock edge")
        if rise + RAMP_NS < t < fall:
            return vdd
    return 0.0


# report

def fc(value: float) -> str:
    return f"{value:.4g}"


def report(found: dict[str, dict], hand: dict[str, float] | None, bench: Bench, seconds: float, out=None,
           notes=None) -> dict:
    out = sys.stdout if out is None else out
    notes = sys.stderr if notes is None else notes
    figures = {}
    least_by_subject = {}
    for subject in bench.subjects:
        results = found[subject.cell]
        singles = single_strikes(results)
        name, value = least(singles)
        calm = single_strikes(results, "calm")[name]
        target = next(t for t in results if len(t.strikes) == 1 and f"{t.name} {state_key(t)}" == name)
        if target.states:
            name = f"{target.name} {state_text(target, results[target].start)}"
        least_by_subject[subject.label] = (name, value, calm)
        figures[f"{subject.label}_least_fc"] = value
        figures[f"{subject.label}_least_calm_fc"] = calm
        for target, critical in sorted(results.items(), key=lambda item: (state_key(item[0]), item[0].name)):
            before = before_edge_ps(critical.start, subject.edge(target.state_at(critical.start)))
            if math.isfinite(critical.upset):
                text = (f"upset at {fc(critical.upset)} fC, calm at {fc(critical.calm)} fC, struck {before:g} ps"
                        " before the edge")
                if target.states:
                    text += f" with {subject.state_name} at {target.state_at(critical.start)}"
            else:
                text = f"not upset at {fc(critical.calm)} fC"
            kind = "pair" if len(target.strikes) > 1 else "net"
            print(f"qcrit: {subject.cell} {kind} {target.name} {state_text(target)}: {text}", file=notes)
    kit_least = least_by_subject["kit"][1]
    for subject in bench.subjects:
        if not subject.divides:
            continue
        for net, (target, critical) in sorted(net_least(found[subject.cell]).items()):
            value = critical.upset
            text = (f"{fc(value)} fC {state_text(target, critical.start)}, {value / kit_least:.4g} times"
                    if math.isfinite(value) else f"not upset at {HIGHEST_FC:g} fC, against")
            print(f"qcrit: {subject.cell} net {net}: {text} the {KIT_CELL} least of {fc(kit_least)} fC", file=notes)
    for subject in bench.subjects:
        if subject.label != "kit":
            figures[f"{subject.label}_ratio_to_kit"] = least_by_subject[subject.label][1] / kit_least
    if hand is not None:
        figures["hand_check_node_ff"] = hand["node_ff"]
        figures["hand_check_trip_v"] = hand["trip_v"]
        figures["hand_check_predicted_fc"] = hand["predicted_fc"]
        figures["hand_check_measured_fc"] = hand["measured_fc"]
        figures["hand_check_error_pct"] = hand["error_pct"]
    figures["reversals"] = len(bench.reversals)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", file=out)
    for label, (name, value, calm) in least_by_subject.items():
        print(f"qcrit: least of {label} is {fc(value)} fC on {name}, calm at {fc(calm)} fC", file=notes)
    for target, start, calm, upset in bench.reversals:
        before = before_edge_ps(start, target.subject.edge(target.state_at(start)))
        print(f"qcrit: {target.subject.cell} {target.name} {state_text(target, start)}, struck {before:g} ps before"
              f" the edge, stays calm at {fc(calm)} fC above an upset at {fc(upset)} fC", file=notes)
    singles = " and two single decks" if hand is not None else ""
    print(f"qcrit: {bench.runs} runs in {bench.sessions} batches{singles}, {seconds:.0f} s on {bench.workers} workers",
          file=notes)
    for cell, (runs, study_seconds) in bench.studied.items():
        print(f"qcrit: the study of {cell} took {runs} runs in {study_seconds:.0f} s", file=notes)
    return figures


def chosen(argv) -> list[Subject] | None:
    """The subjects named on the command line with the kit flip-flop, which every ratio needs, or None
    for all of them."""
    parser = argparse.ArgumentParser(prog="python -m clad.qcrit")
    parser.add_argument("--subject", action="append", choices=[subject.label for subject in SUBJECTS],
                        help="study this subject beside the kit flip-flop only; may be given more than once")
    labels = parser.parse_args(list(argv)).subject
    if labels is None:
        return None
    return [subject for subject in SUBJECTS if subject.label in labels or subject.cell == KIT_CELL]


def main(environ=None, argv=()) -> int:
    started = clock_time.monotonic()
    subjects = chosen(argv)
    try:
        settings = environment(environ)
        check_inputs(settings)
        bench = Bench(settings, subjects=subjects)
        found = {subject.cell: bench.study(subject) for subject in bench.subjects}
        # the hand check is made on the first subject, so it runs only where that subject is studied
        hand = bench.hand_check() if SUBJECTS[0] in bench.subjects else None
    except (BenchError, OSError) as error:
        print(f"qcrit: error: {error}", file=sys.stderr)
        return 1
    report(found, hand, bench, clock_time.monotonic() - started)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(argv=sys.argv[1:]))

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor

from clad import spice
from clad.bench import BenchError, check_inputs, environment, subckt
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, integral, read_columns
from clad.progress import Progress

BUFFER = "sg13g2_buf_4"
INVERTER = "sg13g2_inv_1"

# the ideal source's edges, before the kit buffer
SOURCE_EDGE_PS = 20.0
# search on a log scale, with a fixed count of steps
LOWEST_GHZ = 0.5
HIGHEST_GHZ = 8.0
STEPS = 8
# Division is not monotonic in frequency near the limit, so these shares of the bisection's
# result are tried as well.
CHECK_SHARES = (0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)
SETTLE_CYCLES = 8
# Each subject counts the least multiple of its division ratio not below this, 16 for a
# divide-by-2 and 18 for the prescaler, so that the count holds whole output periods.
COUNT_CYCLES = 16
# output samples per input period, which sets the step ngspice may take
POINTS_PER_PERIOD = 40
ENERGY_GHZ = 1.0
# division thresholds as shares of VDD
LOW = 0.2
HIGH = 0.8
# second methods: the output period near fmax and the switched capacitance
PERIOD_CHECK_SHARE = 0.9
PERIOD_TOLERANCE = 0.01
ENERGY_TOLERANCE = 0.3
# A CML cell draws its bias current whether it switches or not, so its energy at ENERGY_GHZ is checked
# against its static current instead, within the same tolerance.
STATIC_TOLERANCE = 0.3


@dataclasses.dataclass(frozen=True)
class Subject:
    label: str
    cell: str
    # how D is fed: inside the cell, from Q through a kit inverter, or from the cell's own Q_N
    feedback: str
    tied_high: tuple = ()
    ratio: int = 2
    # outputs that must divide; a second one must also lag the first by a quarter of the output period
    outputs: tuple = ("q",)
    # current fed from the cell's own supply into IB, as the cell's fixture i1 VDD IB
    bias_ua: float = 0.0

    @property
    def cycles(self) -> int:
        """Input cycles counted after the settling ones."""
        return math.ceil(COUNT_CYCLES / self.ratio) * self.ratio


SUBJECTS = (
    Subject("tspcdiv2", "clad_tspcdiv2_1", "internal"),
    Subject("tspcdff", "clad_tspcdff_1", "inverter"),
    Subject("dfrbpq", "sg13g2_dfrbpq_1", "inverter", tied_high=("reset_b",)),
    Subject("dfrbp", "sg13g2_dfrbp_1", "q_n", tied_high=("reset_b",)),
    Subject("dmp23", "clad_dmp23_1", "internal", tied_high=("mc",), ratio=3),
    Subject("cmldiv2", "clad_cmldiv2_1", "internal", outputs=("i", "q"), bias_ua=20.0),
)
CELLS = tuple(subject.cell for subject in SUBJECTS) + (BUFFER, INVERTER)


class DivisionError(BenchError):
    """A waveform does not show division."""


# division

def swings(wave: Waveform, vdd: float, start: float, stop: float) -> tuple[list[float], list[float]]:
    """Times at which the output reaches HIGH after it was last below LOW, and times at which a rise from
    below LOW turns back below it first, a runt."""
    low, high = LOW * vdd, HIGH * vdd
    edges = []
    runts = []
    state = None
    rising_from_low = False
    for t, v in zip(wave.time, wave.value):
        if t < start:
            state = "low" if v < low else "high" if v > high else state
            continue
        if t > stop:
            break
        if v < low:
            if rising_from_low and state == "low":
                runts.append(t)
            state, rising_from_low = "low", False
        elif v > high:
            if state == "low":
                edges.append(t)
            state, rising_from_low = "high", False
        elif state == "low":
            rising_from_low = True
    return edges, runts


def upward_edges(wave: Waveform, vdd: float, start: float, stop: float) -> list[float]:
    """Times at which Q reaches HIGH after it was last below LOW; a rise that turns back first is a runt."""
    edges, runts = swings(wave, vdd, start, stop)
    if runts:
        raise DivisionError(f"a runt at {runts[0] * 1e9:.4g} ns turns back before {HIGH:.0%} of VDD")
    return edges


def divides(wave: Waveform, vdd: float, period: float, start: float, cycles: int, ratio: int = 2) -> bool:
    """Exactly one full upward swing per ratio input periods over the counted cycles."""
    if cycles % ratio:
        raise BenchError(f"{cycles} counted cycles are no whole number of periods of division by {ratio}")
    try:
        edges = upward_edges(wave, vdd, start, start + cycles * period)
    except DivisionError:
        return False
    if len(edges) != cycles // ratio:
        return False
    return all(abs((b - a) - ratio * period) < period / 2 for a, b in zip(edges, edges[1:]))


def turns(wave: Waveform, level: float, start: float, stop: float) -> list[tuple[float, str]]:
    """Crossings of a level in either direction, in time order, each with its direction."""
    return sorted([(t, RISE) for t in crossings(wave, level, RISE, start, stop)]
                  + [(t, FALL) for t in crossings(wave, level, FALL, start, stop)])


def quadrature(lead: Waveform, lag: Waveform, vdd: float, period: float, start: float, stop: float) -> bool:
    """Whether each crossing of VDD/2 by lead, up to one input period before stop, is followed first by a
    crossing of lag in the same direction, between a quarter and three quarters of an input period later."""
    level = vdd / 2
    leading, lagging = turns(lead, level, start, stop - period), turns(lag, level, start, stop)
    if not leading:
        return False
    for t, direction in leading:
        after = [(u, way) for u, way in lagging if u > t]
        if not after or after[0][1] != direction or not period / 4 <= after[0][0] - t <= 3 * period / 4:
            return False
    return True


def dividing(subject: Subject, waves: dict[str, Waveform], vdd: float, period: float, start: float) -> bool:
    """Every output of the subject divides, and a second output lags the first by a quarter of its period."""
    if not all(divides(waves[output], vdd, period, start, subject.cycles, subject.ratio)
               for output in subject.outputs):
        return False
    if len(subject.outputs) == 1:
        return True
    lead, lag = (waves[output] for output in subject.outputs)
    return quadrature(lead, lag, vdd, period, start, start + subject.cycles * period)


def output_period(wave: Waveform, vdd: float, start: float, stop: float) -> float:
    """Mean period of Q from its own rising crossings of VDD/2."""
    found = crossings(wave, vdd / 2, "rise", start, stop)
    if len(found) < 2:
        raise BenchError(f"Q crosses VDD/2 upward {len(found)} times between {start:.4g} and {stop:.4g} s")
    return (found[-1] - found[0]) / (len(found) - 1)


class Search:
    """Bisection for the highest passing frequency on a log scale, both ends tried first."""

    def __init__(self, low: float = LOWEST_GHZ, high: float = HIGHEST_GHZ, steps: int = STEPS):
        self.low, self.high, self.steps = low, high, steps
        self.plan = [("bottom", low), ("top", high)]
        self.taken = 0
        self.result = None

    def next_frequency(self) -> float | None:
        if self.result is not None:
            return None
        if self.plan:
            return self.plan[0][1]
        return math.sqrt(self.low * self.high)

    def record(self, passed: bool):
        if self.plan:
            end, frequency = self.plan.pop(0)
            if end == "bottom" and not passed:
                raise BenchError(f"no division at {frequency:g} GHz, the bottom of the search range")
            if end == "top" and passed:
                raise BenchError(f"division still at {frequency:g} GHz, the top of the search range")
            return
        middle = math.sqrt(self.low * self.high)
        if passed:
            self.low = middle
        else:
            self.high = middle
        self.taken += 1
        if self.taken == self.steps:
            self.result = self.low


def highest_dividing(tried: dict[float, bool]) -> float:
    """The highest tried frequency that divides while every lower tried frequency divides too."""
    lowest_failure = min((ghz for ghz, passed in tried.items() if not passed), default=math.inf)
    passing = [ghz for ghz, passed in tried.items() if passed and ghz < lowest_failure]
    if not passing:
        raise BenchError(f"no tried frequency below {lowest_failure:g} GHz divides")
    return max(passing)


def planned_runs(subject: Subject) -> int:
    """Runs of one subject at one corner: the search, its checks, the energy, the first subject's
    period and capacitance runs, and a biased subject's static current."""
    return 2 + STEPS + len(CHECK_SHARES) + 1 + (2 if subject is SUBJECTS[0] else 0) + (1 if subject.bias_ua else 0)


def least(figures: dict[str, float]) -> tuple[str, float]:
    """The corner with the lowest figure."""
    if not figures:
        raise BenchError("no figure to compare")
    return min(figures.items(), key=lambda item: (item[1], item[0]))


# decks

def instances(subject: Subject, ports: list[str]) -> list[str]:
    nets = {"clk": "clk", "d": "d", "q": "q", "vdd": "vdd_dut", "vss": "0", "q_n": "qn"}
    if "i" in subject.outputs:
        nets["i"] = "i"
    if subject.bias_ua:
        nets["ib"] = "ib"
    named = []
    for port in ports:
        if port in subject.tied_high:
            named.append("vdd")
        elif port in nets:
            named.append(nets[port])
        else:
            raise BenchError(f"{subject.cell} has port {port}, which the bench does not drive")
    for port in ("clk",) + subject.outputs + (("ib",) if subject.bias_ua else ()) + (
            () if subject.feedback == "internal" else ("d",)):
        if port not in ports:
            raise BenchError(f"{subject.cell} has no port {port}")
    if subject.feedback == "internal" and "d" in ports:
        raise BenchError(f"{subject.cell} has a port d, which a divider with internal feedback does not")
    lines = [f"xdut {' '.join(named)} {subject.cell}"]
    if subject.bias_ua:
        lines.append(f"i1 vdd_dut ib {subject.bias_ua:g}u")
    if subject.feedback == "inverter":
        lines.append(f"xfeedback d q vdd 0 {INVERTER}")
    elif subject.feedback == "q_n" and "q_n" in ports:
        lines.append("vfeedback d qn 0")
    elif subject.feedback != "internal":
        raise BenchError(f"{subject.cell} has no Q_N to feed back")
    lines += [f"xbuffer clk in vdd 0 {BUFFER}", f"xload qload q vdd 0 {INVERTER}"]
    lines += [f"xload_{output} {output}load {output} vdd 0 {INVERTER}" for output in subject.outputs if output != "q"]
    return lines


def deck(subject: Subject, ports: list[str], settings: dict, ghz: float, saved: list[str]) -> str:
    vdd = settings["vdd"]
    period_ps = 1000 / ghz
    edge = SOURCE_EDGE_PS
    stop_ps = (SETTLE_CYCLES + subject.cycles) * period_ps
    step_ps = period_ps / POINTS_PER_PERIOD
    probes = " ".join(f"v({net})" for net in saved)
    lines = [
        f"* {subject.cell} divided by {subject.ratio} at {ghz:.6g} GHz",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f"vdd vdd 0 {vdd:g}",
        f"vdut vdd_dut 0 {vdd:g}",
        f"vin in 0 pulse(0 {vdd:g} 0 {edge:g}p {edge:g}p {period_ps / 2 - edge:.6g}p {period_ps:.6g}p)",
        *instances(subject, ports),
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        f"tran {step_ps:.6g}p {stop_ps:.6g}p",
        f"wrdata out.txt {probes} i(vdut)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def inner_nets(text: str, cell: str) -> tuple[list[str], list[str]]:
    ports, body = subckt(text, cell)
    nets = set()
    for words in body:
        if words[0].startswith("x"):
            # the last word without "=" names the model, a kit resistor's as much as a transistor's
            nets.update([word for word in words[1:] if "=" not in word][:-1])
    nets -= set(ports) | {"0"}
    return ports, sorted(net for net in nets if not re.match(r"^sg13_", net))


# running

class Bench:
    def __init__(self, settings: dict, workers: int | None = None, subjects: list[Subject] | None = None):
        self.settings = settings
        self.vdd = settings["vdd"]
        self.folder = settings["folder"]
        self.workers = workers or max(1, len(os.sched_getaffinity(0)))
        self.runs = 0
        self.progress = {}
        text = settings["netlist"].read_text()
        for cell in (BUFFER, INVERTER):
            subckt(text, cell)
        self.subjects = list(SUBJECTS) if subjects is None else list(subjects)
        self.cells = {subject.label: inner_nets(text, subject.cell) for subject in self.subjects}

    def run(self, subject: Subject, ghz: float, name: str, inner: bool = False) -> dict[str, Waveform]:
        ports, nets = self.cells[subject.label]
        saved = list(subject.outputs) + ([f"xdut.{net}" for net in nets] if inner else [])
        folder = self.folder / f"{subject.label}_{name}"
        spice.prepare(folder)
        (folder / "run.sp").write_text(deck(subject, ports, self.settings, ghz, saved))
        self.runs += 1
        try:
            spice.simulate(folder, "run.sp")
            waves = read_columns(folder / "out.txt", saved + ["i_vdut"])
        except (spice.SpiceError, MeasureError) as error:
            raise BenchError(f"{subject.cell} at {ghz:.6g} GHz: {error}") from None
        self.count(subject)
        return waves

    def count(self, subject: Subject):
        if subject.label in self.progress:
            self.progress[subject.label].add()

    def passes(self, subject: Subject, ghz: float, name: str) -> bool:
        waves = self.run(subject, ghz, name)
        period = 1e-9 / ghz
        return dividing(subject, waves, self.vdd, period, SETTLE_CYCLES * period)

    def fmax(self, subject: Subject) -> float:
        search = Search()
        tried = {}
        while (ghz := search.next_frequency()) is not None:
            tried[ghz] = self.passes(subject, ghz, f"search_{len(tried)}")
            search.record(tried[ghz])
        for share in CHECK_SHARES:
            ghz = share * search.result
            tried[ghz] = self.passes(subject, ghz, f"check_{share:g}")
        found = highest_dividing(tried)
        for ghz in sorted(ghz for ghz, passed in tried.items() if not passed and ghz < search.result):
            print(f"speed: {subject.cell} at {self.settings['corner']} fails at {ghz:.4g} GHz,"
                  f" below the bisection's {search.result:.4g} GHz", file=sys.stderr)
        if found < search.result:
            print(f"speed: {subject.cell} at {self.settings['corner']} fmax lowered to {found:.4g} GHz",
                  file=sys.stderr)
        return found

    def energy(self, subject: Subject, inner: bool = False) -> tuple[float, dict[str, Waveform]]:
        """Energy per input cycle from the cell's own supply at ENERGY_GHZ, in fJ."""
        waves = self.run(subject, ENERGY_GHZ, "energy", inner)
        period = 1e-9 / ENERGY_GHZ
        start = SETTLE_CYCLES * period
        if not dividing(subject, waves, self.vdd, period, start):
            raise BenchError(f"{subject.cell} does not divide by {subject.ratio} at {ENERGY_GHZ:g} GHz")
        current = waves["i_vdut"]
        charge = -integral(current, start, current.time[-1])
        return charge * self.vdd / subject.cycles * 1e15, waves

    def static_current(self, subject: Subject) -> float:
        """Current drawn from the cell's own supply with CLK held low, in uA, the bias current included."""
        ports, _ = self.cells[subject.label]
        folder = self.folder / f"{subject.label}_static"
        spice.prepare(folder)
        lines = [
            f"* {subject.cell} static current",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            f"vdd vdd 0 {self.vdd:g}",
            f"vdut vdd_dut 0 {self.vdd:g}",
            "vin in 0 0",
            *instances(subject, ports),
            ".control", "op", "let static_ua = -i(vdut) * 1e6", "print static_ua", ".endc", ".end", "",
        ]
        (folder / "static.sp").write_text("\n".join(lines))
        self.runs += 1
        try:
            text = spice.simulate(folder, "static.sp")
        except spice.SpiceError as error:
            raise BenchError(f"{subject.cell}: {error}") from None
        self.count(subject)
        values = re.findall(r"^static_ua\s*=\s*(\S+)", text, flags=re.M)
        if len(values) != 1:
            raise BenchError(f"{subject.cell}: the operating point printed {len(values)} static currents")
        try:
            current = float(values[0])
        except ValueError:
            raise BenchError(f"{subject.cell}: the static current {values[0]!r} is not a number") from None
        if not (math.isfinite(current) and current > 0):
            raise BenchError(f"{subject.cell}: a static current of {current} uA")
        return current

    def period_check(self, subject: Subject, fmax_ghz: float) -> float:
        """Relative error of Q's period against ratio input periods, at a share of fmax."""
        ghz = PERIOD_CHECK_SHARE * fmax_ghz
        waves = self.run(subject, ghz, "period")
        period = 1e-9 / ghz
        measured = output_period(waves["q"], self.vdd, SETTLE_CYCLES * period,
                                 (SETTLE_CYCLES + subject.cycles) * period)
        return abs(measured - subject.ratio * period) / (subject.ratio * period)

    def switched_energy(self, subject: Subject, waves: dict[str, Waveform]) -> float:
        """C times VDD squared, summed over the nets the cell's supply charges, per input cycle, in fJ."""
        ports, nets = self.cells[subject.label]
        charged = nets + ["q"]
        capacitance = self.capacitances(subject, charged, waves)
        period = 1e-9 / ENERGY_GHZ
        start, stop = SETTLE_CYCLES * period, (SETTLE_CYCLES + subject.cycles) * period
        total = 0.0
        for net in charged:
            wave = waves[net if net == "q" else f"xdut.{net}"]
            rises = len(crossings(wave, self.vdd / 2, "rise", start, stop))
            total += capacitance[net] * self.vdd ** 2 * rises / subject.cycles
        return total

    def capacitances(self, subject: Subject, nets: list[str], waves: dict[str, Waveform]) -> dict[str, float]:
        """Each net's capacitance in fF from an AC run, held at the state the transient ends in."""
        ports, _ = self.cells[subject.label]
        folder = self.folder / f"{subject.label}_capacitance"
        spice.prepare(folder)
        probes = {net: ("q" if net == "q" else f"xdut.{net}") for net in nets}
        final = {net: waves[probe].final() for net, probe in probes.items()}
        lines = [
            f"* {subject.cell} net capacitance",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            f"vdd vdd 0 {self.vdd:g}",
            f"vdut vdd_dut 0 {self.vdd:g}",
            # the run ends on a whole number of periods, where the input is low
            "vin in 0 0",
            *instances(subject, ports),
            ".nodeset " + " ".join(f"v({probe})={final[net]:.4f}" for net, probe in probes.items()),
        ]
        for index, (net, probe) in enumerate(probes.items()):
            lines.append(f"iprobe{index} 0 {probe} dc 0 ac 0")
        lines += [".control"]
        for index, (net, probe) in enumerate(probes.items()):
            lines += [f"alter @iprobe{index}[acmag] = 1", "ac lin 1 1e9 1e9",
                      f"let c{index} = imag(1 / v({probe})) / (2 * pi * 1e9) * 1e15", f"print c{index}",
                      f"alter @iprobe{index}[acmag] = 0", "destroy all"]
        lines += [".endc", ".end", ""]
        (folder / "capacitance.sp").write_text("\n".join(lines))
        self.runs += 1
        try:
            text = spice.simulate(folder, "capacitance.sp")
        except spice.SpiceError as error:
            raise BenchError(f"{subject.cell}: {error}") from None
        self.count(subject)
        found = {}
        for index, net in enumerate(probes):
            values = re.findall(rf"^c{index}\s*=\s*(\S+)", text, flags=re.M)
            if len(values) != 1:
                raise BenchError(f"{subject.cell}: the AC run printed {len(values)} values for {net}")
            found[net] = float(values[0])
            if not (math.isfinite(found[net]) and found[net] > 0):
                raise BenchError(f"{subject.cell}: {net} has a capacitance of {found[net]} fF")
        return found


def static_share(static_ua: float, vdd: float, energy_fj: float) -> float:
    """Share of the energy per input cycle at ENERGY_GHZ that the static current accounts for."""
    if not (math.isfinite(energy_fj) and energy_fj > 0):
        raise BenchError(f"an energy of {energy_fj} fJ per cycle")
    return static_ua * 1e-6 * vdd / (ENERGY_GHZ * 1e9) / (energy_fj * 1e-15)


def chosen(argv) -> list[Subject] | None:
    """The subjects named on the command line, or None for all of them."""
    parser = argparse.ArgumentParser(prog="python -m clad.speed")
    parser.add_argument("--subject", action="append", choices=[subject.label for subject in SUBJECTS],
                        help="run this subject only; may be given more than once")
    labels = parser.parse_args(list(argv)).subject
    return None if labels is None else [subject for subject in SUBJECTS if subject.label in labels]


def main(environ=None, argv=()) -> int:
    started = clock_time.monotonic()
    subjects = chosen(argv)
    try:
        settings = environment(environ)
        check_inputs(settings)
        bench = Bench(settings, subjects=subjects)
        subjects = bench.subjects
        bench.progress = {subject.label: Progress(f"speed: {subject.cell} at {settings['corner']}",
                                                  planned_runs(subject)) for subject in subjects}
        # Each worker takes a subject's search, checks, energy and static runs in turn. The subjects with
        # the longest runs start first, so that no worker is left running one alone at the end.
        order = sorted(subjects, key=lambda subject: -subject.cycles)
        workers = min(bench.workers, len(subjects))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            found = dict(zip([s.label for s in order], pool.map(
                lambda s: (bench.fmax(s), bench.energy(s, inner=(s is SUBJECTS[0])),
                           bench.static_current(s) if s.bias_ua else None), order)))
        fmax = {label: value for label, (value, _, _) in found.items()}
        energies = {label: energy for label, (_, energy, _) in found.items()}
        shares = {}
        for subject in subjects:
            static = found[subject.label][2]
            if static is None:
                continue
            energy = energies[subject.label][0]
            shares[subject.label] = static_share(static, bench.vdd, energy)
            if abs(shares[subject.label] - 1) > STATIC_TOLERANCE:
                raise BenchError(f"{subject.cell}: {energy:.3g} fJ per cycle against {static:.4g} uA of static"
                                 f" current, which accounts for {shares[subject.label]:.1%} of it")
        first = SUBJECTS[0]
        # the second methods run on the first subject, and only where it is among those run
        checked = first in subjects
        if checked:
            period_error = bench.period_check(first, fmax[first.label])
            if period_error > PERIOD_TOLERANCE:
                raise BenchError(f"{first.cell}: Q's period at {PERIOD_CHECK_SHARE:.0%} of fmax is"
                                 f" {period_error:.2%} away from {first.ratio} input periods")
            measured, waves = energies[first.label]
            estimated = bench.switched_energy(first, waves)
            energy_error = abs(measured - estimated) / estimated
            if energy_error > ENERGY_TOLERANCE:
                raise BenchError(f"{first.cell}: {measured:.3g} fJ per cycle against {estimated:.3g} fJ of"
                                 " switched capacitance")
    except (BenchError, OSError) as error:
        print(f"speed: error: {error}", file=sys.stderr)
        return 1
    for subject in subjects:
        print(f"{subject.label}_fmax_ghz = {fmax[subject.label]:.4g}")
        print(f"{subject.label}_energy_fj = {energies[subject.label][0]:.4g}")
        if subject.label in shares:
            print(f"{subject.label}_static_ua = {found[subject.label][2]:.4g}")
            print(f"{subject.label}_static_share_pct = {shares[subject.label] * 100:.4g}")
    if checked:
        print(f"period_error_pct = {period_error * 100:.3g}")
        print(f"switched_energy_fj = {estimated:.4g}")
        print(f"energy_error_pct = {energy_error * 100:.3g}")
    print(f"speed: {settings['corner']}, {bench.runs} runs in {clock_time.monotonic() - started:.0f} s on"
          f" {workers} workers", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(argv=sys.argv[1:]))

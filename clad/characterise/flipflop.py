from __future__ import annotations

import itertools
import statistics
import threading
from dataclasses import dataclass
from pathlib import Path

from clad import spice
from clad.characterise import search
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, delay, integral, \
    read_columns, settles, transition

# delay and slew thresholds as shares of the supply, as the kit's Liberty has them
DELAY_SHARE = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
# a straight ramp spends this share of its length between the slew thresholds
RAMP_SLEW_SHARE = SLEW_UPPER - SLEW_LOWER

MAX_STEP = 10e-12
# Against a 10 ps step, a 20 ps step moves the push-out of a capture by 0.15 percentage points or
# less where the push-out is under 5%, at half the cost.
CAPTURE_MAX_STEP = 20e-12
HOLD_MAX_STEP = 200e-9
LEAKAGE_HOLD = 10e-6
LEAKAGE_AVERAGE = 1e-6
OPTIONS = ".option method=gear reltol=1e-4"
# A constraint or pulse width holds while Q still switches once, settles at its rail and comes
# no later than 1% after its delay with ample time.
PUSH_OUT = 0.01
SETTLED = 0.1


class CharacterisationError(RuntimeError):
    """A run failed or a measure could not be taken; the message names the deck and the measure."""


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    constraint_slews_ns: tuple[float, ...]
    pulse_slews_ns: tuple[float, ...]
    steps: int
    divider_pulse_slews_ns: tuple[float, ...] = ()
    mode_constraint_slews_ns: tuple[float, ...] = ()
    cml_pulse_slews_ns: tuple[float, ...] = ()

    def pulse_slews(self, cell: FlipFlop) -> tuple[float, ...]:
        """Slews of the pulse-width tables: a biased cell's own where the grid has them."""
        if getattr(cell, "bias", None) and self.cml_pulse_slews_ns:
            return self.cml_pulse_slews_ns
        return self.divider_pulse_slews_ns if cell.divides else self.pulse_slews_ns

    def constraint_slews(self, cell) -> tuple[float, ...]:
        """Slews of the setup and hold tables: a mode pin's own where the grid has them."""
        if getattr(cell, "mode", None) and self.mode_constraint_slews_ns:
            return self.mode_constraint_slews_ns
        return self.constraint_slews_ns


@dataclass(frozen=True)
class FlipFlop:
    """A register clocked on the rising edge. Without a data pin it is a divide-by-2, whose QB is
    fed back inside the cell, so that Q toggles at every rising edge."""

    name: str
    ports: tuple[str, ...]
    data: str | None = "D"
    clock: str = "CLK"
    output: str = "Q"

    @property
    def divides(self) -> bool:
        return self.data is None

    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.clock,) if self.divides else (self.clock, self.data)

    @property
    def state_pins(self) -> tuple[str, ...]:
        """The pins whose levels name a leakage state, in the order of its key."""
        return self.inputs + (self.output,)


@dataclass(frozen=True)
class SweepPlan:
    stored: tuple[int, ...]
    rise: int
    fall: int
    quiet: tuple[int, ...]


# Q after each of the seven rising edges of a table point run, the edges that give the rising and
# falling arcs, and the edges that leave Q as it was. A divider has no such edge.
FLIP_FLOP_SWEEP = SweepPlan(stored=(0, 1, 0, 0, 1, 1, 0), rise=1, fall=2, quiet=(3, 5))
DIVIDER_SWEEP = SweepPlan(stored=(1, 0, 1, 0, 1, 0, 1), rise=2, fall=3, quiet=())


def supply_power(waves: dict[str, Waveform], vdd: float) -> Waveform:
    return Waveform(waves["i(vvdd)"].time, [-vdd * i for i in waves["i(vvdd)"].value], "supply power")


def window_energy(supply: Waveform, start: float, span: float, charged: float = 0.0) -> float:
    """The energy drawn over the window, less the power of its last tenth over the whole window, which
    removes leakage, and less the charged energy given."""
    total = integral(supply, start, start + span)
    tail = integral(supply, start + 0.9 * span, start + span) / (0.1 * span)
    return total - tail * span - charged


def delivered_charge(current: Waveform, start: float, span: float, vdd: float) -> float:
    """The charge that a source delivers over the window, divided by VDD."""
    return abs(integral(current, start, start + span)) / vdd


def take(measures: dict, deck: Path) -> dict:
    """Every measure's value, or an error naming the deck and the measure that failed."""
    result = {}
    for key, measure in measures.items():
        try:
            result[key] = measure()
        except MeasureError as error:
            raise CharacterisationError(f"{deck}, {key}: {error}") from None
    return result


def ramp(slew: float) -> float:
    return slew / RAMP_SLEW_SHARE


def quarter(clock_ramp: float, data_ramp: float, load: float) -> float:
    # a quarter clock period, long enough for Q to settle into the largest load at the slow corner
    return 0.6e-9 + 1.5 * max(clock_ramp, data_ramp) + load * 15e-9 / 1e-12


class Stimulus:
    """Piecewise-linear sources built from straight ramps between the rails."""

    def __init__(self, supply: float, initial: dict[str, int]):
        self.supply = supply
        self.points = {pin: [(0.0, level * supply)] for pin, level in initial.items()}

    def change(self, pin: str, start: float, level: int, length: float) -> float:
        points = self.points[pin]
        last_time, last_value = points[-1]
        if start < last_time:
            raise CharacterisationError(f"{pin} changes at {start:.4g} s, before its last change ends")
        points.append((start, last_value))
        points.append((start + length, level * self.supply))

    def pwl(self, pin: str) -> str:
        return " ".join(f"{time:.6e} {value:.6g}" for time, value in self.points[pin])


@dataclass
class Run:
    name: str
    stimulus: Stimulus
    load: float
    stop: float
    max_step: float = MAX_STEP
    stored: int | None = None
    state: tuple[int, ...] | None = None


class Bench:
    """One cell at one corner on its extracted netlist, with one run folder per job."""

    options = OPTIONS

    def __init__(self, cell: FlipFlop, corner: spice.Corner, netlist: Path, folder: Path, grid: Grid):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.grid = grid
        self.vdd = corner.vdd
        self.runs = 0
        self.progress = None
        self.lock = threading.Lock()
        self.vectors = self.probes()

    def probes(self) -> list[str]:
        """The vectors that each run writes, in the order of its columns."""
        cell = self.cell
        return ([f"v({pin})" for pin in cell.inputs] + [f"v({cell.output})", "i(vvdd)"]
                + [f"i(v{pin})" for pin in cell.inputs])

    def surroundings(self, run: Run) -> list[str]:
        """The lines around the instance: here the output's load."""
        return [f"cload {self.cell.output} 0 {run.load:.6e}"]

    def deck(self, run: Run) -> str:
        cell = self.cell
        lines = [
            f"* {cell.name} {run.name} at {self.corner.name}",
            self.corner.model_lines().rstrip(),
            f".include {self.netlist}",
            f"vvdd VDD 0 {self.vdd:g}",
            "vvss VSS 0 0",
        ]
        for pin in cell.inputs:
            lines.append(f"v{pin} {pin} 0 pwl({run.stimulus.pwl(pin)})")
        lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
        lines += self.surroundings(run)
        lines += self.initial_conditions(run)
        lines += [
            self.options,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"tran 1p {run.stop:.6e} 0 {run.max_step:.3e}",
            f"wrdata {run.name}.txt {' '.join(self.vectors)}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def initial_conditions(self, run: Run) -> list[str]:
        # A divider has no input that sets its state, so Q is held at the stored value while the
        # operating point is found. Q is a port, so this holds on the extracted netlist as well.
        if run.stored is None:
            return []
        return [f".ic v({self.cell.output})={run.stored * self.vdd:g}"]

    def simulate(self, job: str, run: Run) -> dict[str, Waveform]:
        folder = self.folder / job
        spice.prepare(folder)
        deck = f"{run.name}.sp"
        (folder / deck).write_text(self.deck(run))
        try:
            spice.simulate(folder, deck)
            waves = read_columns(folder / f"{run.name}.txt", self.vectors)
        except (spice.SpiceError, MeasureError) as error:
            raise CharacterisationError(f"{folder / deck}: {error}") from None
        self.count()
        return waves

    def count(self):
        with self.lock:
            self.runs += 1
        if self.progress is not None:
            self.progress.add()

    def planned(self, job: str) -> int:
        """ngspice runs of one job: a bisection runs its reference, both ends and its steps."""
        return self.grid.steps + 3 if job in ("constraint", "pulse") else 1

    def stimulus(self, data_level: int) -> Stimulus:
        levels = {self.cell.clock: 0}
        if not self.cell.divides:
            levels[self.cell.data] = data_level
        return Stimulus(self.vdd, levels)

    # clock to output, energies and pin capacitance

    def sweep(self, slew_index: int, load_index: int) -> dict:
        cell, vdd = self.cell, self.vdd
        slew = self.grid.slews_ns[slew_index] * 1e-9
        load = self.grid.loads_pf[load_index] * 1e-12
        length = ramp(slew)
        step = quarter(length, length, load)
        period = 4 * step
        edges = [step + k * period for k in range(7)]
        plan = DIVIDER_SWEEP if cell.divides else FLIP_FLOP_SWEEP
        stimulus = self.stimulus(0)
        for edge in edges:
            stimulus.change(cell.clock, edge, 1, length)
            stimulus.change(cell.clock, edge + 2 * step, 0, length)
        # D changes so that the edges capture the plan's values
        data_events = [] if cell.divides else [
            (edges[1] - step, 1, 0), (edges[2] - step, 0, 0), (edges[4] - step, 1, 0),
            (edges[5] + step, 0, 1), (edges[6] + step, 1, 1),
        ]
        for start, level, _ in data_events:
            stimulus.change(cell.data, start, level, length)
        job = f"sweep_{slew_index}_{load_index}"
        run = Run(job, stimulus, load, edges[6] + 3 * step, stored=0 if cell.divides else None)
        waves = self.simulate(job, run)
        clock, output = waves[f"v({cell.clock})"], waves[f"v({cell.output})"]
        folder = self.folder / job

        for edge, expected in zip(edges, plan.stored):
            for when in (edge + step * 0.95, edge + step * 1.95):
                level = output.at(when)
                if abs(level - expected * vdd) > SETTLED * vdd:
                    raise CharacterisationError(
                        f"{folder / job}.sp: Q is {level:.3f} V at {when:.4g} s where it should hold {expected}")

        supply = supply_power(waves, vdd)

        def energy(start, span, charged=0.0):
            return window_energy(supply, start, span, charged)

        def charge(current: Waveform, start, span):
            return delivered_charge(current, start, span, vdd)

        rise, fall = edges[plan.rise], edges[plan.fall]
        measures = {
            "delay_rise": lambda: delay(clock, RISE, output, RISE, vdd, rise),
            "transition_rise": lambda: transition(output, RISE, vdd, rise),
            "delay_fall": lambda: delay(clock, RISE, output, FALL, vdd, fall),
            "transition_fall": lambda: transition(output, FALL, vdd, fall),
            "energy_rise": lambda: energy(rise, step, load * vdd * vdd),
            "energy_fall": lambda: energy(fall, step),
            "clock_energy_fall": lambda: statistics.mean(energy(edges[k] + 2 * step, step) for k in (3, 4)),
        }
        if plan.quiet:
            measures["clock_energy_rise"] = lambda: statistics.mean(energy(edges[k], step) for k in plan.quiet)
        else:
            # Every rising edge of a divider toggles Q, and Q's energy holds the whole edge, so CLK's
            # rising energy is 0 and a sum over the pins counts the edge once.
            measures["clock_energy_rise"] = lambda: 0.0
        if not cell.divides:
            measures["data_energy"] = lambda: [
                (RISE if level else FALL, clock_level, energy(start, step))
                for start, level, clock_level in data_events
            ]
            measures["data_charge"] = lambda: [
                (RISE if level else FALL, charge(waves[f"i(v{cell.data})"], start, step))
                for start, level, _ in data_events
            ]
        measures["clock_charge"] = lambda: (
            [(RISE, charge(waves[f"i(v{cell.clock})"], edges[k], step)) for k in range(1, 7)]
            + [(FALL, charge(waves[f"i(v{cell.clock})"], edges[k] + 2 * step, step)) for k in range(1, 6)]
        )
        return take(measures, folder / f"{job}.sp")

    # setup, hold and pulse width

    def capture(self, job: str, name: str, capture: int, clock_ramp: float, data_ramp: float,
                data_offset: float | None, data_after: bool, width_high: float | None,
                width_low: float | None):
        """One capture at edge 2, from Q holding the other value.

        data_offset places the 50% point of the D change against the 50% point of the capturing
        edge: before it for setup, after it for hold (data_after). width_high ends the high phase
        after the capturing edge, width_low sets the low phase before it. A divider starts at the
        captured value, so that edge 1 toggles Q to the other one and edge 2 back.
        """
        cell, vdd = self.cell, self.vdd
        load = self.grid.loads_pf[0] * 1e-12
        step = quarter(clock_ramp, data_ramp, load)
        before = 1 - capture
        stimulus = self.stimulus(before)
        first = step
        stimulus.change(cell.clock, first, 1, clock_ramp)
        second = first + 4 * step
        falling = first + 2 * step if width_low is None else second - width_low
        middle = second + clock_ramp / 2

        if data_after:
            # hold: D moves to the captured value in the low phase and away from it after the edge
            data_start = first + 3 * step - data_ramp
        elif width_low is not None:
            data_start = first + step
        elif data_offset is None:
            data_start = second - step
        else:
            data_start = middle - data_offset - data_ramp / 2
        if not cell.divides:
            stimulus.change(cell.data, data_start, capture, data_ramp)
        stimulus.change(cell.clock, falling, 0, clock_ramp)
        stimulus.change(cell.clock, second, 1, clock_ramp)
        if data_after:
            start = middle + (step if data_offset is None else data_offset) - data_ramp / 2
            stimulus.change(cell.data, start, before, data_ramp)
        stop = second + 2 * step
        if width_high is not None:
            fall = middle + width_high - clock_ramp / 2
            stimulus.change(cell.clock, fall, 0, clock_ramp)
            stop = max(stop, fall + clock_ramp + step)
        run = Run(name, stimulus, load, stop, CAPTURE_MAX_STEP, stored=capture if cell.divides else None)
        waves = self.simulate(job, run)
        clock, output = waves[f"v({cell.clock})"], waves[f"v({cell.output})"]
        direction = RISE if capture else FALL
        crossed = crossings(output, DELAY_SHARE * vdd, RISE, second) + crossings(output, DELAY_SHARE * vdd, FALL, second)
        # a runt after Q has reached its rail is a glitch even where it stays short of VDD/2
        if len(crossed) != 1 or not settles(output, capture * vdd, SETTLED * vdd, second):
            return None
        try:
            return delay(clock, RISE, output, direction, vdd, second)
        except MeasureError as error:
            raise CharacterisationError(f"{self.folder / job / name}.sp, clock to Q delay: {error}") from None

    def least(self, job: str, what: str, trial, low: float, high: float) -> float:
        reference = trial(None)
        if reference is None:
            raise CharacterisationError(f"{self.folder / job}: {what}: the reference run does not capture")

        def passes(value):
            found = trial(value)
            return found is not None and found <= reference * (1 + PUSH_OUT)

        try:
            bracket = search.least_passing(passes, low, high, self.grid.steps, what)
        except search.SearchError as error:
            raise CharacterisationError(f"{self.folder / job}: {error}") from None
        return bracket.passing

    def least_from_reference(self, job: str, what: str, trial, low: float, high: float, pushed_out,
                             missing: str) -> float:
        """The least passing value, with the run at the bracket's high end as the reference, so that the
        high end takes no second run."""
        reference = trial(high)
        if reference is None:
            raise CharacterisationError(f"{self.folder / job}: {what}: the reference run at {high:.4g} s {missing}")

        def passes(value):
            if value == high:
                return True
            found = trial(value)
            return found is not None and not pushed_out(found, reference)

        try:
            bracket = search.least_passing(passes, low, high, self.grid.steps, what)
        except search.SearchError as error:
            raise CharacterisationError(f"{self.folder / job}: {error}") from None
        return bracket.passing

    def constraint(self, kind: str, direction: str, clock_index: int, data_index: int) -> float:
        clock_ramp = ramp(self.grid.constraint_slews_ns[clock_index] * 1e-9)
        data_ramp = ramp(self.grid.constraint_slews_ns[data_index] * 1e-9)
        step = quarter(clock_ramp, data_ramp, self.grid.loads_pf[0] * 1e-12)
        job = f"{kind}_{direction}_{clock_index}_{data_index}"
        count = itertools.count()
        if kind == "setup":
            capture = 1 if direction == RISE else 0
            after = False
            low = -(clock_ramp + data_ramp) / 2 - 0.15e-9
            high = step + (clock_ramp - data_ramp) / 2
        else:
            capture = 0 if direction == RISE else 1
            after = True
            low = -step - (clock_ramp - data_ramp) / 2
            high = step + (data_ramp - clock_ramp) / 2

        def trial(offset):
            return self.capture(job, f"{job}_{next(count)}", capture, clock_ramp, data_ramp, offset, after,
                                None, None)

        return self.least(job, f"{kind} with D {direction}", trial, low, high)

    def pulse(self, level: str, clock_index: int, capture: int) -> float:
        clock_ramp = ramp(self.grid.pulse_slews(self.cell)[clock_index] * 1e-9)
        data_ramp = ramp(self.grid.slews_ns[0] * 1e-9)
        step = quarter(clock_ramp, data_ramp, self.grid.loads_pf[0] * 1e-12)
        job = f"pulse_{level}_{clock_index}_{capture}"
        count = itertools.count()

        def trial(width):
            high = width if level == "high" else None
            low = width if level == "low" else None
            if width is None and level == "low":
                low = 2 * step
            return self.capture(job, f"{job}_{next(count)}", capture, clock_ramp, data_ramp, None, False,
                                high, low)

        return self.least(job, f"{level} pulse capturing {capture}", trial, clock_ramp, 2 * step)

    # leakage

    def leakage(self, *state: int) -> float:
        """The leakage with the pins of the cell's state_pins at the given levels."""
        cell, vdd = self.cell, self.vdd
        pins = dict(zip(cell.state_pins, state, strict=True))
        clock_level, stored = pins[cell.clock], pins[cell.output]
        length = ramp(self.grid.slews_ns[0] * 1e-9)
        step = quarter(length, length, self.grid.loads_pf[0] * 1e-12)
        # the first edge stores the value: a flip-flop from D, a divider by toggling from the other
        stimulus = self.stimulus(stored)
        stimulus.change(cell.clock, step, 1, length)
        if not cell.divides and pins[cell.data] != stored:
            stimulus.change(cell.data, 2 * step, pins[cell.data], length)
        if clock_level == 0:
            stimulus.change(cell.clock, 3 * step, 0, length)
        stop = 4 * step + LEAKAGE_HOLD
        job = f"leakage_{''.join(map(str, state))}"
        run = Run(job, stimulus, self.grid.loads_pf[0] * 1e-12, stop, HOLD_MAX_STEP,
                  stored=1 - stored if cell.divides else None)
        waves = self.simulate(job, run)
        output = waves[f"v({cell.output})"]
        if abs(output.final() - stored * vdd) > SETTLED * vdd:
            raise CharacterisationError(
                f"{self.folder / job}/{job}.sp: Q ends at {output.final():.3f} V where it should hold {stored}")
        sources = [waves["i(vvdd)"]] + [waves[f"i(v{pin})"] for pin in cell.inputs]
        levels = [vdd] + [pins[pin] * vdd for pin in cell.inputs]
        start = stop - LEAKAGE_AVERAGE
        try:
            energy = sum(level * integral(current, start, stop) for level, current in zip(levels, sources))
        except MeasureError as error:
            raise CharacterisationError(f"{self.folder / job}/{job}.sp, leakage: {error}") from None
        return -energy / LEAKAGE_AVERAGE

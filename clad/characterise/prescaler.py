from __future__ import annotations

import itertools
import statistics
from dataclasses import dataclass

from clad.characterise.flipflop import DELAY_SHARE, HOLD_MAX_STEP, LEAKAGE_AVERAGE, LEAKAGE_HOLD, OPTIONS, PUSH_OUT, \
    SETTLED, Bench, CharacterisationError, Run, Stimulus, delivered_charge, quarter, ramp, supply_power, take, \
    window_energy
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, delay, integral, settles, \
    transition

# A state is (A, B), and Q is B. The divider runs through these three; 11 goes to 10 or 00 in one cycle.
STATES = ((0, 0), (0, 1), (1, 0))
START = (0, 0)
# The pulse widths start from 00 and 01, the states whose edge moves Q, as signoff's arcs check tries
# them. On the schematic the searches from 10, whose edge only clears A, stayed below the greater width
# of the other two at every CLK slew up to 0.02 ns and both corners, at most 98 ps high against 123 ps
# and 52 ps low against 389 ps, and at 0.04 ns a low pulse as wide as its ramp already served them.
PULSE_STARTS = (0, 1)
# the internal net that shows A in the runs' output, as the schematic and the extracted netlist name it
INNER = "xdut.A"
# trtol=0.15 holds the time step to the truncation error at every edge, so the step between edges can be
# long. Against a 1 ps step at reltol=1e-5 on the schematic at typ_1p20V_25C, it keeps the slews within
# 1.1% and the delays within 0.05% with a 50 ps step, where the other cells' 10 ps step without it read
# the slews of the fastest table point 11% and 19% high. A capture's delay then moves by 0.001% as MC
# moves where it has no effect, against 0.5% with the other cells' 20 ps step.
PRESCALER_OPTIONS = f"{OPTIONS} trtol=0.15"
PRESCALER_MAX_STEP = 50e-12
# An MC capture is judged at the edge after the one that takes MC, so its runs take a longer step. On
# the extracted cell at slow_1p08V_125C three bisections gave the same setup and hold with 200 ps as
# with 50 ps.
CAPTURE_MAX_STEP = 200e-12
# The operating point holds 00, and the first edge of an MC capture, which leads to 01 whatever MC is,
# needs no low phase before it.
LEAD = 0.1e-9
# A steady clock with MC high runs the path from QB through S to register 1 at every third edge,
# which a single pulse in a slow clock leaves out, and a short high phase makes that path late. The
# high width is therefore searched again on a steady clock of nine edges, three output periods, whose
# low phase is the low width.
STEADY_EDGES = 9
# signoff's arcs check holds the delay tables to 5% of ngspice, so a clock that the Liberty accepts may
# push Q out by as much against the search's slowest clock, and no more.
STEADY_PUSH_OUT = 0.05
# shares of the bracket above the least high phase that must pass as well
STEADY_ABOVE = (0.25, 0.5, 0.75)
# runs after the bisection: those above, one with twice the low phase, and MC low at the bracket's
# high end and at the answer
STEADY_CHECKS = len(STEADY_ABOVE) + 3


def advance(state: tuple[int, int], mode: int) -> tuple[int, int]:
    """The state after a rising CLK edge with MC at the given level."""
    a, b = state
    return b & mode, (1 - a) & (1 - b)


def statetable_rows() -> list[str]:
    """The rows of a statetable on CLK and MC with nodes A and B: one for each state and MC level that a
    rising edge leads apart, with MC as - where both levels lead alike, and no change otherwise."""
    letters = "LH"
    rows = []
    for state in itertools.product((0, 1), repeat=2):
        after = {mode: advance(state, mode) for mode in (0, 1)}
        modes = {"-": 0} if after[0] == after[1] else {"L": 0, "H": 1}
        for mode, level in modes.items():
            rows.append(f"R {mode} : {' '.join(letters[bit] for bit in state)} : "
                        f"{' '.join(letters[bit] for bit in after[level])}")
    rows.append("~R - : - - : N N")
    return rows


def predecessor(state: tuple[int, int], mode: int) -> tuple[tuple[int, int], int]:
    """A state of STATES and the MC level at the edge that lead to the given state, with MC at the given
    level where that can."""
    for level in (mode, 1 - mode):
        for before in STATES:
            if advance(before, level) == state:
                return before, level
    raise ValueError(f"no state leads to {state}")


def nets(state: tuple[int, int]) -> dict[str, int]:
    """The level of each net that .ic sets for a state, with CLK low."""
    a, b = state
    return {"xdut.AB": 1 - a, "xdut.A": a, "xdut.QB": 1 - b, "xdut.S": b, "Q": b}


@dataclass(frozen=True)
class Prescaler:
    """A 2/3 dual-modulus prescaler of two registers clocked on the rising edge, dividing by 3 while
    its mode pin is high."""

    name: str
    ports: tuple[str, ...]
    mode: str = "MC"
    clock: str = "CLK"
    output: str = "Q"

    @property
    def divides(self) -> bool:
        """It takes the divider's pulse-width index and template."""
        return True

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.clock, self.mode

    @property
    def state_pins(self) -> tuple[str, ...]:
        """The names of a leakage state's key: the two inputs and the two registers."""
        return self.clock, self.mode, "A", "B"


@dataclass(frozen=True)
class SweepPlan:
    modes: tuple[int, ...]
    # MC changes as (rising edge, quarter periods from it, level)
    changes: tuple[tuple[int, int, int], ...]

    def states(self) -> list[tuple[int, int]]:
        """The state after each rising edge."""
        return list(itertools.accumulate(self.modes, advance, initial=START))[1:]

    def edges(self, change: int | None) -> list[int]:
        """The rising edges that leave Q rising (1), falling (0) or as it was (None)."""
        before = [START] + self.states()
        found = []
        for k, (old, new) in enumerate(zip(before, before[1:])):
            if change is None and old[1] == new[1] or change is not None and (old[1], new[1]) == (1 - change, change):
                found.append(k)
        return found

    def mode_at_edges(self) -> list[int]:
        """MC at each rising edge, as the changes leave it."""
        level, found = self.modes[0], []
        for k in range(len(self.modes)):
            for edge, quarters, changed in self.changes:
                if edge == k and quarters < 0 or edge == k - 1 and quarters > 0:
                    level = changed
            found.append(level)
        return found


# Each table point runs five rising edges from state 00. Q rises with MC low and falls to 10 with MC
# high, stays low, rises with MC high and falls to 00 with MC low. MC rises and falls once in a low phase
# and once in a high phase. The low-phase changes come in state 01, where S is high and MC switches X1.
SWEEP = SweepPlan(modes=(0, 1, 0, 1, 0), changes=((1, -1, 1), (1, 1, 0), (2, 1, 1), (4, -1, 0)))


def response(clock: Waveform, output: Waveform, supply: float, edges, levels) -> list[float | None] | None:
    """Q's delay after each rising edge, None at an edge that leaves Q as it was, or None in all where Q
    does not follow levels, which holds Q before the first edge and after each edge.

    Where Q follows, it crosses VDD/2 once after an edge that changes it and never after one that does
    not, and it comes within SETTLED of its level and stays there until the next edge or the end.
    """
    ends = list(edges[1:]) + [output.time[-1]]
    found = []
    for edge, end, before, after in zip(edges, ends, levels, levels[1:]):
        direction = RISE if after else FALL
        other = FALL if after else RISE
        wanted = crossings(output, DELAY_SHARE * supply, direction, edge, end)
        unwanted = crossings(output, DELAY_SHARE * supply, other, edge, end)
        if len(wanted) != int(before != after) or unwanted:
            return None
        if not settles(output, after * supply, SETTLED * supply, edge, end):
            return None
        found.append(delay(clock, RISE, output, direction, supply, edge) if before != after else None)
    return found


def pushed_out(found: list[float | None], reference: list[float | None], share: float = PUSH_OUT) -> bool:
    """Whether any Q edge comes more than the share, PUSH_OUT unless given, later than in the reference."""
    return any(late > early * (1 + share) for late, early in zip(found, reference)
               if late is not None and early is not None)


def steady_pushed_out(found: list[float | None], reference: list[float | None]) -> bool:
    return pushed_out(found, reference, STEADY_PUSH_OUT)


class PrescalerBench(Bench):
    """The prescaler at one corner. Every run sets its starting state by .ic on the registers' nets."""

    options = PRESCALER_OPTIONS

    def __init__(self, cell: Prescaler, *arguments):
        super().__init__(cell, *arguments)
        self.vectors = self.vectors + [f"v({INNER})"]

    def initial_conditions(self, run: Run) -> list[str]:
        if run.state is None:
            return []
        return [" ".join([".ic"] + [f"v({net})={level * self.vdd:g}" for net, level in nets(run.state).items()])]

    def planned(self, job: str) -> int:
        """A bisection runs its high end, which is also its reference, its low end and its steps."""
        if job == "steady":
            return self.grid.steps + 2 + STEADY_CHECKS
        return self.grid.steps + 2 if job in ("constraint", "pulse") else 1

    def check(self, job: str, waves, when: float | None, state: tuple[int, int]):
        """Stop where Q or A is more than SETTLED from the state at the given time, or at the end."""
        for name, level in ((f"v({self.cell.output})", state[1]), (f"v({INNER})", state[0])):
            wave = waves[name]
            value = wave.final() if when is None else wave.at(when)
            if abs(value - level * self.vdd) > SETTLED * self.vdd:
                moment = "at the end" if when is None else f"at {when:.4g} s"
                raise CharacterisationError(
                    f"{self.folder / job / job}.sp: {name} is {value:.3f} V {moment} where it should hold {level}")

    # clock to output, energies and pin capacitance

    def sweep(self, slew_index: int, load_index: int) -> dict:
        cell, vdd = self.cell, self.vdd
        load = self.grid.loads_pf[load_index] * 1e-12
        length = ramp(self.grid.slews_ns[slew_index] * 1e-9)
        step = quarter(length, length, load)
        edges = [step + 4 * step * k for k in range(len(SWEEP.modes))]
        stimulus = Stimulus(vdd, {cell.clock: 0, cell.mode: SWEEP.modes[0]})
        # the run ends with Q settled after the last edge, and CLK falls only after the others
        for edge in edges:
            stimulus.change(cell.clock, edge, 1, length)
            if edge != edges[-1]:
                stimulus.change(cell.clock, edge + 2 * step, 0, length)
        mode_events = [(edges[edge] + quarters * step, level, int(quarters > 0))
                       for edge, quarters, level in SWEEP.changes]
        for start, level, _ in mode_events:
            stimulus.change(cell.mode, start, level, length)
        job = f"sweep_{slew_index}_{load_index}"
        waves = self.simulate(job, Run(job, stimulus, load, edges[-1] + 2 * step, PRESCALER_MAX_STEP, state=START))
        for edge, state in zip(edges, SWEEP.states()):
            for when in (edge + step * 0.95, edge + step * 1.95):
                self.check(job, waves, when, state)

        clock, output = waves[f"v({cell.clock})"], waves[f"v({cell.output})"]
        supply = supply_power(waves, vdd)
        rises, falls, quiet = SWEEP.edges(1), SWEEP.edges(0), SWEEP.edges(None)

        def energy(start, charged=0.0):
            return window_energy(supply, start, step, charged)

        def charge(pin, start):
            return delivered_charge(waves[f"i(v{pin})"], start, step, vdd)

        # delays and slews keyed by MC at the edge, so that the writer can take the slower side state
        measures = {
            "delay_rise": lambda: {SWEEP.modes[k]: delay(clock, RISE, output, RISE, vdd, edges[k]) for k in rises},
            "transition_rise": lambda: {SWEEP.modes[k]: transition(output, RISE, vdd, edges[k]) for k in rises},
            "delay_fall": lambda: {SWEEP.modes[k]: delay(clock, RISE, output, FALL, vdd, edges[k]) for k in falls},
            "transition_fall": lambda: {SWEEP.modes[k]: transition(output, FALL, vdd, edges[k]) for k in falls},
            "energy_rise": lambda: statistics.mean(energy(edges[k], load * vdd * vdd) for k in rises),
            "energy_fall": lambda: statistics.mean(energy(edges[k]) for k in falls),
            "clock_energy_rise": lambda: statistics.mean(energy(edges[k]) for k in quiet),
            "clock_energy_fall": lambda: statistics.mean(energy(edge + 2 * step) for edge in edges[:-1]),
            "mode_energy": lambda: [(RISE if level else FALL, clock_level, energy(start))
                                    for start, level, clock_level in mode_events],
            "mode_charge": lambda: [(RISE if level else FALL, charge(cell.mode, start))
                                    for start, level, _ in mode_events],
            "clock_charge": lambda: ([(RISE, charge(cell.clock, edge)) for edge in edges]
                                     + [(FALL, charge(cell.clock, edge + 2 * step)) for edge in edges[:-1]]),
        }
        return take(measures, self.folder / job / f"{job}.sp")

    # setup, hold and pulse width

    def follow(self, job: str, name: str, waves, edges, levels, compared) -> list[float | None] | None:
        try:
            found = response(waves[f"v({self.cell.clock})"], waves[f"v({self.cell.output})"], self.vdd, edges, levels)
        except MeasureError as error:
            raise CharacterisationError(f"{self.folder / job / name}.sp, clock to Q delay: {error}") from None
        return None if found is None else [found[k] for k in compared]

    def mode_capture(self, job: str, name: str, captured: int, clock_ramp: float, mode_ramp: float, offset: float,
                     after: bool) -> list[float | None] | None:
        """One capture of MC at the second rising edge, from 01, seen at the third.

        offset places the 50% point of the MC change against the 50% point of the capturing edge: before
        it for setup, after it for hold (after), where MC starts at the captured value and leaves it.
        The first edge leads from 00 to 01. On the schematic, captures that started in 01 set by .ic came
        out 2 to 7 ps from those that reached 01 by an edge, shorter for a captured high and longer for
        a captured low, and an edge is how the divider reaches 01.
        """
        cell, load = self.cell, self.grid.loads_pf[0] * 1e-12
        step = quarter(clock_ramp, mode_ramp, load)
        edges = [LEAD, LEAD + 4 * step, LEAD + 8 * step]
        middle = edges[1] + clock_ramp / 2
        stimulus = Stimulus(self.vdd, {cell.clock: 0, cell.mode: captured if after else 1 - captured})
        if not after:
            stimulus.change(cell.mode, middle - offset - mode_ramp / 2, captured, mode_ramp)
        for edge in edges:
            stimulus.change(cell.clock, edge, 1, clock_ramp)
            if edge == edges[1] and after:
                stimulus.change(cell.mode, middle + offset - mode_ramp / 2, 1 - captured, mode_ramp)
            if edge != edges[-1]:
                stimulus.change(cell.clock, edge + 2 * step, 0, clock_ramp)
        run = Run(name, stimulus, load, edges[-1] + step, CAPTURE_MAX_STEP, state=START)
        waves = self.simulate(job, run)
        # Q falls at the capturing edge whatever MC is, and the captured MC shows at the next edge. A
        # captured low leads to 00, and Q rises there. A captured high leads to 10, and Q stays low. A
        # marginal capture leaves AB between the rails, which shows at the next edge as a Q rise that is
        # late or missing, or as a runt where Q should stay low. So the capture holds where Q follows the
        # states and at the third edge rises no more than PUSH_OUT later than in the reference, or stays
        # within SETTLED of VSS.
        return self.follow(job, name, waves, edges, [0, 1, 0, 1 - captured], [2])

    def clock_capture(self, job: str, name: str, start: tuple[int, int], level: str, width: float,
                      clock_ramp: float) -> list[float | None] | None:
        """One edge from start with MC high, after a low pulse of the given width or before a high one.

        A first edge leads to start from the state before it, as in a capture of MC. Q must follow
        the states at every edge. A low pulse is judged by the push-out of Q at its edge, and where the
        edge moves A also at the next, since register 1 shows on Q only there. The falling CLK edge of
        a high pulse about as wide as the clock-to-Q delay couples into Q's own edge. On the schematic
        at typ_1p20V_25C it pushed Q out by up to 1.9% at widths of 100 to 110 ps from 01, while 80 and
        120 ps passed, so a high pulse is judged by the push-out at the next edge alone.
        """
        cell, load = self.cell, self.grid.loads_pf[0] * 1e-12
        step = quarter(clock_ramp, clock_ramp, load)
        stimulus = Stimulus(self.vdd, {cell.clock: 0, cell.mode: 1})
        initial, _ = predecessor(start, 1)
        # the 50% points of the pulse's two edges lie its width apart
        if level == "high":
            edges = [step, 5 * step, 7 * step + width]
            falls = [3 * step, 5 * step + width]
            compared = [2]
        else:
            later = advance(start, 1)[0] != start[0]
            edges = [step, 3 * step + width] + [7 * step + width] * later
            falls = [3 * step] + [5 * step + width] * later
            compared = [1, 2][:1 + later]
        for rise, fall in itertools.zip_longest(edges, falls):
            stimulus.change(cell.clock, rise, 1, clock_ramp)
            if fall is not None:
                stimulus.change(cell.clock, fall, 0, clock_ramp)
        waves = self.simulate(job, Run(name, stimulus, load, edges[-1] + step, PRESCALER_MAX_STEP, state=initial))
        states = list(itertools.accumulate([1] * len(edges), advance, initial=initial))
        return self.follow(job, name, waves, edges, [state[1] for state in states], compared)

    def least(self, job: str, what: str, trial, low: float, high: float) -> float:
        return self.least_from_reference(job, what, trial, low, high, pushed_out, "does not capture")

    def constraint(self, kind: str, direction: str, clock_index: int, mode_index: int) -> float:
        slews = self.grid.constraint_slews(self.cell)
        clock_ramp = ramp(slews[clock_index] * 1e-9)
        mode_ramp = ramp(slews[mode_index] * 1e-9)
        step = quarter(clock_ramp, mode_ramp, self.grid.loads_pf[0] * 1e-12)
        job = f"{kind}_{direction}_{clock_index}_{mode_index}"
        count = itertools.count()
        if kind == "setup":
            captured = 1 if direction == RISE else 0
            low = -(clock_ramp + mode_ramp) / 2 - 0.15e-9
            high = step + (clock_ramp - mode_ramp) / 2
        else:
            captured = 0 if direction == RISE else 1
            low = -step - (clock_ramp - mode_ramp) / 2
            high = step

        def trial(offset):
            return self.mode_capture(job, f"{job}_{next(count)}", captured, clock_ramp, mode_ramp, offset,
                                     kind == "hold")

        return self.least(job, f"{kind} with MC {direction}", trial, low, high)

    def pulse(self, level: str, clock_index: int, start_index: int) -> float:
        clock_ramp = ramp(self.grid.pulse_slews(self.cell)[clock_index] * 1e-9)
        step = quarter(clock_ramp, clock_ramp, self.grid.loads_pf[0] * 1e-12)
        start = STATES[start_index]
        job = f"pulse_{level}_{clock_index}_{start_index}"
        count = itertools.count()

        def trial(width):
            return self.clock_capture(job, f"{job}_{next(count)}", start, level, width, clock_ramp)

        return self.least(job, f"{level} pulse from {start[0]}{start[1]}", trial, clock_ramp, 2 * step)

    # steady clock

    def steady_clock(self, job: str, name: str, high: float, low: float, clock_ramp: float,
                     mode: int) -> list[float | None] | None:
        """Q's delay at each edge of a steady clock from 00 with MC at the given level, or None where Q
        does not follow the states."""
        cell, load = self.cell, self.grid.loads_pf[0] * 1e-12
        period = high + low
        stimulus = Stimulus(self.vdd, {cell.clock: 0, cell.mode: mode})
        # the first edge follows one low phase, and the 50% points of each phase lie its width apart
        edges = [low - clock_ramp / 2 + period * k for k in range(STEADY_EDGES)]
        for edge in edges:
            stimulus.change(cell.clock, edge, 1, clock_ramp)
            stimulus.change(cell.clock, edge + high, 0, clock_ramp)
        waves = self.simulate(job, Run(name, stimulus, load, edges[-1] + period, PRESCALER_MAX_STEP, state=START))
        states = list(itertools.accumulate([mode] * len(edges), advance, initial=START))
        return self.follow(job, name, waves, edges, [state[1] for state in states], list(range(len(edges))))

    def steady(self, clock_index: int, low: float) -> float:
        """The least high phase of a steady clock with the given low phase at which the cell divides by 3
        with no Q edge more than STEADY_PUSH_OUT later than at the bracket's high end.

        The bisection assumes that a wider high phase, a wider low phase and MC low all pass where the
        answer does. Runs above the answer, one with twice the low phase and one with MC low, each
        against a reference of its own mode at the high end, check that assumption.
        """
        clock_ramp = ramp(self.grid.pulse_slews(self.cell)[clock_index] * 1e-9)
        step = quarter(clock_ramp, clock_ramp, self.grid.loads_pf[0] * 1e-12)
        high_end = 2 * step
        job = f"steady_{clock_index}"
        count = itertools.count()
        # the bisection's reference is its run at the high end, which the checks read again
        references = {}

        def trial(high, low=low, mode=1):
            if high == high_end and mode in references:
                return references[mode]
            delays = self.steady_clock(job, f"{job}_{next(count)}", high, low, clock_ramp, mode)
            if high == high_end:
                references[mode] = delays
            return delays

        what = "high phase of a steady clock"
        found = self.least_from_reference(job, what, trial, clock_ramp, high_end, steady_pushed_out,
                                          "does not divide")
        if trial(high_end, mode=0) is None:
            raise CharacterisationError(f"{self.folder / job}: {what}: with MC low the run at {high_end:.4g} s "
                                        f"does not divide")
        checks = [(found + share * (high_end - found), low, 1) for share in STEADY_ABOVE]
        checks += [(found, 2 * low, 1), (found, low, 0)]
        for high, width, mode in checks:
            delays = trial(high, width, mode)
            if delays is None or steady_pushed_out(delays, references[mode]):
                raise CharacterisationError(
                    f"{self.folder / job}: {what}: {found:.4g} s passes with a {low:.4g} s low phase, but "
                    f"{high:.4g} s high and {width:.4g} s low with MC {'high' if mode else 'low'} does not")
        return found

    # leakage

    def leakage(self, clock_level: int, mode_level: int, a: int, b: int) -> float:
        """The leakage in state (a, b) with CLK and MC at the given levels. With CLK high the state is
        reached by one rising edge, since .ic sets it only with CLK low."""
        cell, vdd = self.cell, self.vdd
        state = (a, b)
        length = ramp(self.grid.slews_ns[0] * 1e-9)
        step = quarter(length, length, self.grid.loads_pf[0] * 1e-12)
        initial, edge_mode = (predecessor(state, mode_level) if clock_level else (state, mode_level))
        stimulus = Stimulus(vdd, {cell.clock: 0, cell.mode: edge_mode})
        if clock_level:
            stimulus.change(cell.clock, step, 1, length)
        if edge_mode != mode_level:
            stimulus.change(cell.mode, 2 * step, mode_level, length)
        stop = 4 * step + LEAKAGE_HOLD
        job = f"leakage_{clock_level}{mode_level}{a}{b}"
        waves = self.simulate(job, Run(job, stimulus, self.grid.loads_pf[0] * 1e-12, stop, HOLD_MAX_STEP,
                                       state=initial))
        self.check(job, waves, None, state)
        sources = [waves["i(vvdd)"]] + [waves[f"i(v{pin})"] for pin in cell.inputs]
        levels = [vdd, clock_level * vdd, mode_level * vdd]
        start = stop - LEAKAGE_AVERAGE
        try:
            energy = sum(level * integral(current, start, stop) for level, current in zip(levels, sources))
        except MeasureError as error:
            raise CharacterisationError(f"{self.folder / job}/{job}.sp, leakage: {error}") from None
        return -energy / LEAKAGE_AVERAGE

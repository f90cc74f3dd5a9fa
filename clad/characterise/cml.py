from __future__ import annotations

import itertools
from dataclasses import dataclass

from clad.characterise.flipflop import DELAY_SHARE, HOLD_MAX_STEP, LEAKAGE_AVERAGE, LEAKAGE_HOLD, PUSH_OUT, SETTLED, \
    Bench, CharacterisationError, Run, Stimulus, delivered_charge, quarter, ramp, supply_power, take, window_energy
from clad.characterise.prescaler import PRESCALER_MAX_STEP, PRESCALER_OPTIONS
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, delay, integral, settles, \
    transition

# the bias source of signoff's [[cell]] entry, which every run but the leakage one carries
FIXTURE = "i1 VDD IB 20u"
# the latch outputs that .ic sets for a state, as the schematic and the extracted netlist name them
LATCHES = (("xdut.MP", "xdut.MN"), ("xdut.SP", "xdut.SN"))
# A latch output that .ic sets low starts this far below VDD, about the swing at typ_1p20V_25C. The
# latch regenerates from any such split.
LOW_START = 0.4
# After an edge the supply current settles over about 2.5 ns at typ_1p20V_25C, most slowly as the
# mirror gate IB recovers, and an edge's energy is the small rest of a 200 uA standing current. So a
# table point leaves 1.5 ns more than the other cells in each quarter period, and its energy window
# spans two quarters.
SETTLE = 1.5e-9
# The runs take the prescaler's options and step. Against a 1 ps step at reltol=1e-5 on the schematic
# they kept the slews of the fastest table point within 2% and its delays within 0.1% at
# typ_1p20V_25C, in half the time of the other cells' 10 ps step, which read those slews up to 4.4% high.
CML_OPTIONS = PRESCALER_OPTIONS
CML_MAX_STEP = PRESCALER_MAX_STEP


@dataclass(frozen=True)
class CmlDivider:
    """A static master-slave divide-by-2 in current-mode logic, biased by a current into IB. I follows
    the master latch, which CLK opens while high, and Q the slave, which it opens while low, so that I
    toggles after each rising CLK edge and Q takes I after each falling one."""

    name: str
    ports: tuple[str, ...]
    clock: str = "CLK"
    outputs: tuple[str, str] = ("I", "Q")
    bias: str = "IB"
    fixture: str = FIXTURE

    @property
    def divides(self) -> bool:
        """It has no data pin, and so no setup or hold."""
        return True

    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.clock,)

    @property
    def state_pins(self) -> tuple[str, ...]:
        """The names of a leakage state's key. With IB open both outputs sit at VSS, so CLK alone
        tells the states apart."""
        return (self.clock,)


@dataclass(frozen=True)
class Event:
    """A CLK edge, the output that it moves and the way that output moves."""

    clock: str
    output: str
    direction: str


def events(levels: list[tuple[int, int]], outputs: tuple[str, str]) -> list[Event]:
    """The edge between each pair of successive (I, Q) levels. Each CLK edge moves one output: a
    rising edge I and a falling edge Q."""
    found = []
    for before, after in zip(levels, levels[1:]):
        moved = [k for k in range(2) if before[k] != after[k]]
        if len(moved) != 1:
            raise ValueError(f"{before} to {after} moves {len(moved)} outputs, not one")
        k = moved[0]
        found.append(Event(RISE if k == 0 else FALL, outputs[k], RISE if after[k] else FALL))
    return found


def toggled(start: int, count: int) -> list[tuple[int, int]]:
    """The (I, Q) levels from I and Q both at start with CLK low, and after each of count edges, the
    first rising."""
    levels = [(start, start)]
    for k in range(count):
        i, q = levels[-1]
        levels.append((1 - q, q) if k % 2 == 0 else (i, i))
    return levels


def statetable_rows() -> list[str]:
    """The rows of a statetable on CLK with the nodes of the master and the slave latch: while CLK is
    high the master takes the slave's inverse, and while it is low the slave takes the master."""
    letters = "LH"
    rows = [f"H : - {letters[slave]} : {letters[1 - slave]} N" for slave in (0, 1)]
    rows += [f"L : {letters[master]} - : N {letters[master]}" for master in (0, 1)]
    return rows


# A table point runs two periods from 00: I rises, Q rises, I falls and Q falls.
SWEEP = toggled(0, 4)


def nets(levels: tuple[int, int], supply: float) -> dict[str, float]:
    """The latch outputs that .ic sets for I and Q at the given levels, with CLK low."""
    found = {}
    for (positive, negative), level in zip(LATCHES, levels):
        found[positive] = supply - LOW_START * (1 - level)
        found[negative] = supply - LOW_START * level
    return found


def response(clock: Waveform, outputs: dict[str, Waveform], supply: float, times: list[float],
             moves: list[Event], levels: list[tuple[int, int]]) -> list[float] | None:
    """The delay of each move from the 50% point of its CLK edge, or None where the outputs do not follow.

    times holds the 50% points of the edges. The outputs follow where each holds its level at the first
    edge, crosses VDD/2 after it only at its own moves and in their direction, and comes within
    SETTLED of its last level and stays there. A narrow pulse may leave a move until after the next
    edge, so the crossings are counted over the whole run after the first edge.
    """
    names = list(outputs)
    found = {}
    for k, name in enumerate(names):
        wave = outputs[name]
        if abs(wave.at(times[0]) - levels[0][k] * supply) > SETTLED * supply:
            return None
        mine = [(when, move) for when, move in zip(times, moves) if move.output == name]
        for direction in (RISE, FALL):
            wanted = [when for when, move in mine if move.direction == direction]
            seen = crossings(wave, DELAY_SHARE * supply, direction, times[0])
            if len(seen) != len(wanted):
                return None
            for when, crossed in zip(wanted, seen):
                if crossed < when:
                    return None
                found[when] = crossed - when
        if not settles(wave, levels[-1][k] * supply, SETTLED * supply, times[-1]):
            return None
    return [found[when] for when in times]


def pushed_out(found: list[float], reference: list[float]) -> bool:
    """Whether the pulse's first move comes more than PUSH_OUT later than in the reference.

    The second move is held to its level and its one crossing only. Its delay hangs on the time since
    the first move, as the mirror gate recovers from it: on the schematic at typ_1p20V_25C it moved by
    up to 2.6% between widths of 0.3 ns and 1.3 ns for a high pulse and by up to 6% for a low one, far
    beyond PUSH_OUT at any width that divides.
    """
    return found[0] > reference[0] * (1 + PUSH_OUT)


@dataclass
class CmlRun(Run):
    # the start state, (I, Q) with CLK low, that .ic sets; None leaves the operating point free
    levels: tuple[int, int] | None = None
    biased: bool = True


class CmlBench(Bench):
    """The CML divider at one corner, fed 20 uA into IB by the fixture, with equal loads on I and Q."""

    options = CML_OPTIONS

    def probes(self) -> list[str]:
        cell = self.cell
        return ([f"v({cell.clock})"] + [f"v({pin})" for pin in cell.outputs] + [f"v({cell.bias})", "i(vvdd)",
                                                                                  f"i(v{cell.clock})"])

    def surroundings(self, run: CmlRun) -> list[str]:
        lines = [f"cload{pin} {pin} 0 {run.load:.6e}" for pin in self.cell.outputs]
        return lines + [self.cell.fixture] * run.biased

    def initial_conditions(self, run: CmlRun) -> list[str]:
        if run.levels is None:
            return []
        return [" ".join([".ic"] + [f"v({net})={volts:g}" for net, volts in nets(run.levels, self.vdd).items()])]

    def planned(self, job: str) -> int:
        """A bisection runs its high end, which is also its reference, its low end and its steps."""
        return self.grid.steps + 2 if job == "pulse" else 1

    def outputs(self, waves) -> dict[str, Waveform]:
        return {pin: waves[f"v({pin})"] for pin in self.cell.outputs}

    def check(self, job: str, name: str, waves, when: float, levels: tuple[int, int]):
        """Stop where I or Q is more than SETTLED from its level at the given time."""
        for (pin, wave), level in zip(self.outputs(waves).items(), levels):
            value = wave.at(when)
            if abs(value - level * self.vdd) > SETTLED * self.vdd:
                raise CharacterisationError(
                    f"{self.folder / job / name}.sp: {pin} is {value:.3f} V at {when:.4g} s"
                    f" where it should hold {level}")

    # clock to output, energies and pin capacitance

    def sweep(self, slew_index: int, load_index: int) -> dict:
        cell, vdd = self.cell, self.vdd
        load = self.grid.loads_pf[load_index] * 1e-12
        length = ramp(self.grid.slews_ns[slew_index] * 1e-9)
        step = SETTLE + quarter(length, length, load)
        moves = events(SWEEP, cell.outputs)
        starts = [step + 2 * step * k for k in range(len(moves))]
        stimulus = Stimulus(vdd, {cell.clock: 0})
        for start, move in zip(starts, moves):
            stimulus.change(cell.clock, start, int(move.clock == RISE), length)
        job = f"sweep_{slew_index}_{load_index}"
        run = CmlRun(job, stimulus, load, starts[-1] + 2.1 * step, CML_MAX_STEP, levels=SWEEP[0])
        waves = self.simulate(job, run)
        self.check(job, job, waves, 0.95 * step, SWEEP[0])
        for start, levels in zip(starts, SWEEP[1:]):
            for when in (start + 0.95 * step, start + 1.95 * step):
                self.check(job, job, waves, when, levels)

        clock, outputs = waves[f"v({cell.clock})"], self.outputs(waves)
        supply = supply_power(waves, vdd)
        measures = {}
        for start, move in zip(starts, moves):
            key = f"{move.direction}_{move.output}"
            output = outputs[move.output]
            charged = load * vdd * vdd if move.direction == RISE else 0.0
            measures[f"delay_{key}"] = (lambda start=start, move=move, output=output:
                                        delay(clock, move.clock, output, move.direction, vdd, start))
            measures[f"transition_{key}"] = (lambda start=start, move=move, output=output:
                                             transition(output, move.direction, vdd, start))
            measures[f"energy_{key}"] = (lambda start=start, charged=charged:
                                         window_energy(supply, start, 2 * step, charged))
        measures["clock_charge"] = lambda: [
            (move.clock, delivered_charge(waves[f"i(v{cell.clock})"], start, 2 * step, vdd))
            for start, move in zip(starts, moves)]
        return take(measures, self.folder / job / f"{job}.sp")

    # pulse width

    def clock_pulse(self, job: str, name: str, level: str, start: int, width: float,
                    clock_ramp: float) -> list[float] | None:
        """The delays of the two moves about a pulse of the given width between 50% points, from I and Q
        at start with CLK low, or None where the outputs do not follow.

        A high pulse is the first rising edge and the falling edge after it. A low pulse follows a
        first rising edge, which moves I before it, and takes its falling edge and the next rising one.
        """
        cell, vdd = self.cell, self.vdd
        load = self.grid.loads_pf[0] * 1e-12
        step = quarter(clock_ramp, clock_ramp, load)
        edges = [step, step + width] if level == "high" else [step, 3 * step, 3 * step + width]
        levels = toggled(start, len(edges))
        moves = events(levels, cell.outputs)
        stimulus = Stimulus(vdd, {cell.clock: 0})
        for edge, move in zip(edges, moves):
            stimulus.change(cell.clock, edge, int(move.clock == RISE), clock_ramp)
        run = CmlRun(name, stimulus, load, edges[-1] + 2 * step, CML_MAX_STEP, levels=levels[0])
        waves = self.simulate(job, run)
        judged = 0 if level == "high" else 1
        times = [edge + clock_ramp / 2 for edge in edges]
        if judged:
            self.check(job, name, waves, times[judged], levels[judged])
        try:
            return response(waves[f"v({cell.clock})"], self.outputs(waves), vdd, times[judged:], moves[judged:],
                            levels[judged:])
        except MeasureError as error:
            raise CharacterisationError(f"{self.folder / job / name}.sp, clock to output delay: {error}") from None

    def least(self, job: str, what: str, trial, low: float, high: float) -> float:
        return self.least_from_reference(job, what, trial, low, high, pushed_out, "does not divide")

    def pulse(self, level: str, clock_index: int, start: int) -> float:
        clock_ramp = ramp(self.grid.pulse_slews(self.cell)[clock_index] * 1e-9)
        step = quarter(clock_ramp, clock_ramp, self.grid.loads_pf[0] * 1e-12)
        job = f"pulse_{level}_{clock_index}_{start}"
        count = itertools.count()

        def trial(width):
            return self.clock_pulse(job, f"{job}_{next(count)}", level, start, width, clock_ramp)

        return self.least(job, f"{level} pulse from I and Q at {start}", trial, clock_ramp, 2 * step)

    # leakage

    def leakage(self, clock_level: int) -> float:
        """The leakage with IB open and CLK held at the given level, from VDD and CLK's source."""
        cell, vdd = self.cell, self.vdd
        job = f"leakage_{clock_level}"
        stimulus = Stimulus(vdd, {cell.clock: clock_level})
        run = CmlRun(job, stimulus, self.grid.loads_pf[0] * 1e-12, LEAKAGE_HOLD, HOLD_MAX_STEP, biased=False)
        waves = self.simulate(job, run)
        # the bias detector holds IB at VSS, and the converters' pull-ups hold I and Q there
        for pin in (cell.bias, *cell.outputs):
            value = waves[f"v({pin})"].final()
            if abs(value) > SETTLED * vdd:
                raise CharacterisationError(
                    f"{self.folder / job}/{job}.sp: with IB open {pin} ends at {value:.3f} V"
                    " where it should sit at VSS")
        end = waves["i(vvdd)"].time[-1]
        start = end - LEAKAGE_AVERAGE
        try:
            energy = (vdd * integral(waves["i(vvdd)"], start, end)
                      + clock_level * vdd * integral(waves[f"i(v{cell.clock})"], start, end))
        except MeasureError as error:
            raise CharacterisationError(f"{self.folder / job}/{job}.sp, leakage: {error}") from None
        return -energy / LEAKAGE_AVERAGE

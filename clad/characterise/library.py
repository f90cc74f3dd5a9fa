from __future__ import annotations

import itertools
import re
import statistics
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

from clad import spice
from clad.characterise.cml import CmlDivider, statetable_rows as cml_statetable_rows
from clad.characterise.flipflop import SLEW_LOWER, SLEW_UPPER, DELAY_SHARE, FlipFlop, Grid
from clad.characterise.liberty import Writer
from clad.characterise.prescaler import PULSE_STARTS, STATES, Prescaler, statetable_rows
from clad.characterise.waveform import FALL, RISE

SOURCE = "clad/characterise"
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12
DIVIDER_WIDTH_TEMPLATE = "divider_width_template"
CML_WIDTH_TEMPLATE = "cml_width_template"
MODE_CONSTRAINT_TEMPLATE = "mode_constraint_template"
# the statetable's nodes for the prescaler's registers A and B
STATETABLE_NODES = ("IA", "IB")
# the statetable's nodes for the CML divider's master and slave latches
CML_NODES = ("IM", "IS")

SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class LibraryError(ValueError):
    """A view that the Liberty writer reads is missing or cannot be read."""


def area(lef: Path) -> float:
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise LibraryError(f"cannot read the cell's size from {lef}: {error}") from None
    found = SIZE_LINE.findall(text)
    if len(found) != 1:
        raise LibraryError(f"{lef}: {len(found)} SIZE lines, not one")
    width, height = (float(value) for value in found[0])
    return round(width * height, 6)


def ports(netlist: Path, name: str) -> tuple[str, ...]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LibraryError(f"cannot read {netlist}: {error}") from None
    for cell, port_text in SUBCKT_LINE.findall(text):
        if cell == name:
            return tuple(port_text.split())
    raise LibraryError(f"{netlist} has no .subckt {name}")


def worst_state(leakage: Mapping[tuple[int, ...], float]) -> tuple[tuple[int, ...], float]:
    """The state that leaks most, and its leakage."""
    if not leakage:
        raise LibraryError("no leakage state was measured")
    state = max(leakage, key=lambda key: (leakage[key], key))
    return state, leakage[state]


@dataclass
class FlipFlopResults:
    cell: FlipFlop
    corner: spice.Corner
    grid: Grid
    area: float
    sweep: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)

    def table(self, key: str, scale: float) -> list[list[float]]:
        grid = self.grid
        return [[self.sweep[i, j][key] * scale for j in range(len(grid.loads_pf))]
                for i in range(len(grid.slews_ns))]

    def constraint(self, kind: str, direction: str) -> list[list[float]]:
        count = len(self.grid.constraint_slews(self.cell))
        return [[self.constraints[kind, direction, i, j] * NS for j in range(count)] for i in range(count)]

    def pulse(self, level: str) -> list[float]:
        # the width that both captured values need
        return [max(self.pulses[level, i, capture] for capture in (0, 1)) * NS
                for i in range(len(self.grid.pulse_slews(self.cell)))]

    def per_slew(self, key: str) -> list[float]:
        return [statistics.mean(self.sweep[i, j][key] for j in range(len(self.grid.loads_pf))) * PJ
                for i in range(len(self.grid.slews_ns))]

    def data_energy(self, direction: str, clock_level: int, key: str = "data_energy") -> list[float]:
        rows = []
        for i in range(len(self.grid.slews_ns)):
            values = [energy for j in range(len(self.grid.loads_pf))
                      for kind, level, energy in self.sweep[i, j][key]
                      if kind == direction and level == clock_level]
            rows.append(statistics.mean(values) * PJ)
        return rows

    def capacitance(self, key: str, direction: str | None = None) -> float:
        values = [charge for point in self.sweep.values() for kind, charge in point[key]
                  if direction is None or kind == direction]
        return statistics.mean(values) * PF


@dataclass
class PrescalerResults(FlipFlopResults):
    """The prescaler's measures. A sweep point keeps each delay and slew by MC at its edge, the pulse
    widths are keyed by the starting state's index in STATES, and the leakage by CLK, MC, A and B."""

    cell: Prescaler
    steady: dict = field(default_factory=dict)

    def table(self, key: str, scale: float) -> list[list[float]]:
        # the slower side state at each point, where the point keeps one value for each
        grid = self.grid
        return [[slowest(self.sweep[i, j][key]) * scale for j in range(len(grid.loads_pf))]
                for i in range(len(grid.slews_ns))]

    def pulse(self, level: str) -> list[float]:
        """The width that both starting states need, and for the high width also a steady clock whose
        low phase is the low width."""
        found = []
        for i in range(len(self.grid.pulse_slews(self.cell))):
            widths = [self.pulses[level, i, start] for start in PULSE_STARTS]
            if level == "high":
                widths.append(self.steady[i])
            found.append(max(widths) * NS)
        return found

    def min_period(self) -> float:
        """The greatest sum of the two widths over the pulse-width index, since min_period takes no slew."""
        return max(high + low for high, low in zip(self.pulse("high"), self.pulse("low")))

    def leakage_states(self) -> dict[tuple[int, int, int], float]:
        """The leakage for each level of CLK, MC and Q. Q low holds in both 00 and 10, so those states
        take the mean of the two."""
        found = {}
        for clock, mode, output in itertools.product((0, 1), repeat=3):
            values = [self.leakage[clock, mode, a, b] for a, b in STATES if b == output]
            found[clock, mode, output] = statistics.mean(values)
        return found


@dataclass
class CmlResults(FlipFlopResults):
    """The CML divider's measures. A sweep point keeps each delay, slew and energy under its kind, edge
    and output, such as delay_rise_I, the pulse widths are keyed by the start level of I and Q, and the
    leakage with IB open by CLK."""

    cell: CmlDivider

    def leakage_states(self) -> dict[tuple[int, int, int], float]:
        """The leakage for each level of CLK, with I and Q at VSS as IB open leaves them."""
        return {(clock, 0, 0): value for (clock,), value in self.leakage.items()}


def slowest(value) -> float:
    """The greater of a point's values by side state, or the point's one value."""
    if isinstance(value, Mapping):
        if not value:
            raise LibraryError("a table point holds no side state")
        return max(value.values())
    return value


def constraint_template(cell, grid: Grid) -> str:
    return MODE_CONSTRAINT_TEMPLATE if grid.constraint_slews(cell) is not grid.constraint_slews_ns else "constraint_template"


def width_template(cell: FlipFlop) -> str:
    if isinstance(cell, CmlDivider):
        return CML_WIDTH_TEMPLATE
    return DIVIDER_WIDTH_TEMPLATE if cell.divides else "width_template"


def header(writer: Writer, corner: spice.Corner, grid: Grid, cells: list[FlipFlop]):
    percent = lambda share: f"{share * 100:g}"
    writer.open("library", f"clad_{corner.name}")
    for name, value in (
        ("delay_model", "table_lookup"),
        ("time_unit", '"1ns"'),
        ("voltage_unit", '"1V"'),
        ("current_unit", '"1uA"'),
        ("leakage_power_unit", '"1pW"'),
        ("pulling_resistance_unit", '"1kohm"'),
    ):
        writer.attribute(name, value)
    writer.complex("capacitive_load_unit", "1", "pf")
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", percent(DELAY_SHARE))
        writer.attribute(f"output_threshold_pct_{edge}", percent(DELAY_SHARE))
        writer.attribute(f"slew_lower_threshold_pct_{edge}", percent(SLEW_LOWER))
        writer.attribute(f"slew_upper_threshold_pct_{edge}", percent(SLEW_UPPER))
    writer.attribute("slew_derate_from_library", "1")
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", f"{corner.temp:g}")
    writer.attribute("nom_voltage", f"{corner.vdd:g}")
    writer.attribute("default_operating_conditions", corner.name)
    writer.open("operating_conditions", corner.name)
    writer.attribute("process", "1")
    writer.attribute("temperature", f"{corner.temp:g}")
    writer.attribute("voltage", f"{corner.vdd:g}")
    writer.close()
    templates = (
        ("lu_table_template", "delay_template", ("input_net_transition", "total_output_net_capacitance"),
         (grid.slews_ns, grid.loads_pf)),
        ("power_lut_template", "energy_template", ("input_transition_time", "total_output_net_capacitance"),
         (grid.slews_ns, grid.loads_pf)),
        ("power_lut_template", "input_energy_template", ("input_transition_time",), (grid.slews_ns,)),
        ("lu_table_template", "constraint_template", ("related_pin_transition", "constrained_pin_transition"),
         (grid.constraint_slews_ns, grid.constraint_slews_ns)),
        ("lu_table_template", "width_template", ("related_pin_transition",), (grid.pulse_slews_ns,)),
    )
    widths = {width_template(cell): grid.pulse_slews(cell) for cell in cells}
    for name in (DIVIDER_WIDTH_TEMPLATE, CML_WIDTH_TEMPLATE):
        if name in widths:
            templates += (("lu_table_template", name, ("related_pin_transition",), (widths[name],)),)
    modes = [cell for cell in cells if constraint_template(cell, grid) == MODE_CONSTRAINT_TEMPLATE]
    if modes:
        slews = grid.constraint_slews(modes[0])
        templates += (("lu_table_template", MODE_CONSTRAINT_TEMPLATE,
                       ("related_pin_transition", "constrained_pin_transition"), (slews, slews)),)
    for kind, name, variables, indices in templates:
        writer.open(kind, name)
        for number, variable in enumerate(variables, start=1):
            writer.attribute(f"variable_{number}", variable)
        for number, index in enumerate(indices, start=1):
            writer.index(number, index)
        writer.close()


def input_pin(writer: Writer, results: FlipFlopResults, name: str, charge: str, kind: tuple[str, str] | None = None):
    writer.open("pin", name)
    writer.attribute("direction", "input")
    if kind is not None:
        writer.attribute(*kind)
    writer.attribute("capacitance", results.capacitance(charge))
    writer.attribute("rise_capacitance", results.capacitance(charge, RISE))
    writer.attribute("fall_capacitance", results.capacitance(charge, FALL))
    writer.attribute("max_transition", results.grid.slews_ns[-1])


def constrained_pin(writer: Writer, results: FlipFlopResults, name: str, charge: str, energy: str,
                    kind: tuple[str, str] | None = None):
    """An input with setup and hold against the rising clock and its energy at either clock level."""
    cell, grid = results.cell, results.grid
    slews = grid.constraint_slews(cell)
    constraint_axes = (slews, slews)
    template = constraint_template(cell, grid)
    input_pin(writer, results, name, charge, kind)
    for check in ("setup", "hold"):
        writer.open("timing")
        writer.attribute("related_pin", cell.clock, quoted=True)
        writer.attribute("timing_type", f"{check}_rising")
        writer.table("rise_constraint", template, constraint_axes, results.constraint(check, RISE))
        writer.table("fall_constraint", template, constraint_axes, results.constraint(check, FALL))
        writer.close()
    for clock_level in (0, 1):
        writer.open("internal_power")
        writer.attribute("when", ("" if clock_level else "!") + cell.clock, quoted=True)
        writer.table("rise_power", "input_energy_template", (grid.slews_ns,),
                     [results.data_energy(RISE, clock_level, energy)])
        writer.table("fall_power", "input_energy_template", (grid.slews_ns,),
                     [results.data_energy(FALL, clock_level, energy)])
        writer.close()
    writer.close()


def data_pin(writer: Writer, results: FlipFlopResults):
    constrained_pin(writer, results, results.cell.data, "data_charge", "data_energy", ("nextstate_type", "data"))


def output_pin(writer: Writer, results: FlipFlopResults, function: str, pin: str | None = None,
               timing_type: str = "rising_edge"):
    """An output clocked by CLK. A cell with several outputs keeps each one's measures under keys that
    end in the pin's name."""
    cell, grid = results.cell, results.grid
    delay_axes = (grid.slews_ns, grid.loads_pf)
    suffix = "" if pin is None else f"_{pin}"
    writer.open("pin", pin or cell.output)
    writer.attribute("direction", "output")
    writer.attribute("function", function, quoted=True)
    writer.attribute("max_capacitance", grid.loads_pf[-1])
    writer.open("timing")
    writer.attribute("related_pin", cell.clock, quoted=True)
    writer.attribute("timing_type", timing_type)
    writer.attribute("timing_sense", "non_unate")
    writer.table("cell_rise", "delay_template", delay_axes, results.table(f"delay_rise{suffix}", NS))
    writer.table("rise_transition", "delay_template", delay_axes, results.table(f"transition_rise{suffix}", NS))
    writer.table("cell_fall", "delay_template", delay_axes, results.table(f"delay_fall{suffix}", NS))
    writer.table("fall_transition", "delay_template", delay_axes, results.table(f"transition_fall{suffix}", NS))
    writer.close()
    writer.open("internal_power")
    writer.attribute("related_pin", cell.clock, quoted=True)
    writer.table("rise_power", "energy_template", delay_axes, results.table(f"energy_rise{suffix}", PJ))
    writer.table("fall_power", "energy_template", delay_axes, results.table(f"energy_fall{suffix}", PJ))
    writer.close()
    writer.close()


def clock_pin(writer: Writer, results: FlipFlopResults, energy: bool = True):
    """The clock input with its pulse widths, and its own energy where some edges move no output."""
    cell, grid = results.cell, results.grid
    input_pin(writer, results, cell.clock, "clock_charge", ("clock", "true"))
    if isinstance(results, PrescalerResults):
        writer.attribute("min_period", results.min_period())
    writer.open("timing")
    writer.attribute("related_pin", cell.clock, quoted=True)
    writer.attribute("timing_type", "min_pulse_width")
    pulse_axes = (grid.pulse_slews(cell),)
    writer.table("rise_constraint", width_template(cell), pulse_axes, [results.pulse("high")])
    writer.table("fall_constraint", width_template(cell), pulse_axes, [results.pulse("low")])
    writer.close()
    if energy:
        writer.open("internal_power")
        writer.table("rise_power", "input_energy_template", (grid.slews_ns,), [results.per_slew("clock_energy_rise")])
        writer.table("fall_power", "input_energy_template", (grid.slews_ns,), [results.per_slew("clock_energy_fall")])
        writer.close()
    writer.close()


def leakage_groups(writer: Writer, pins: tuple[str, ...], states: Mapping[tuple[int, ...], float]):
    for state in sorted(states):
        condition = "&".join(("" if level else "!") + pin for pin, level in zip(pins, state))
        writer.open("leakage_power")
        writer.attribute("when", condition, quoted=True)
        writer.attribute("value", states[state] * PW)
        writer.close()


def flip_flop(writer: Writer, results: FlipFlopResults):
    cell = results.cell
    writer.open("cell", cell.name)
    writer.attribute("area", results.area)
    writer.attribute("cell_leakage_power", statistics.mean(results.leakage.values()) * PW)
    leakage_groups(writer, cell.state_pins, results.leakage)
    writer.open("ff", "IQ, IQN")
    writer.attribute("clocked_on", cell.clock, quoted=True)
    writer.attribute("next_state", "IQN" if cell.divides else cell.data, quoted=True)
    writer.close()
    output_pin(writer, results, "IQ")
    if not cell.divides:
        data_pin(writer, results)
    clock_pin(writer, results)
    writer.close()


def prescaler(writer: Writer, results: PrescalerResults):
    cell = results.cell
    writer.open("cell", cell.name)
    writer.attribute("area", results.area)
    # each of the three states that the divider runs through counts alike
    writer.attribute("cell_leakage_power", statistics.mean(results.leakage.values()) * PW)
    leakage_groups(writer, (cell.clock, cell.mode, cell.output), results.leakage_states())
    writer.open("statetable", f'"{cell.clock} {cell.mode}", "{" ".join(STATETABLE_NODES)}"')
    writer.rows("table", statetable_rows())
    writer.close()
    output_pin(writer, results, STATETABLE_NODES[1])
    constrained_pin(writer, results, cell.mode, "mode_charge", "mode_energy")
    clock_pin(writer, results)
    writer.close()


def cml_divider(writer: Writer, results: CmlResults):
    cell = results.cell
    writer.open("cell", cell.name)
    writer.attribute("area", results.area)
    writer.attribute("cell_leakage_power", statistics.mean(results.leakage.values()) * PW)
    leakage_groups(writer, (cell.clock, *cell.outputs), results.leakage_states())
    writer.open("statetable", f'"{cell.clock}", "{" ".join(CML_NODES)}"')
    writer.rows("table", cml_statetable_rows())
    writer.close()
    for pin, node, edge in zip(cell.outputs, CML_NODES, ("rising_edge", "falling_edge")):
        output_pin(writer, results, node, pin, edge)
    # Every CLK edge moves I or Q, whose energy holds the whole edge, so CLK has none of its own.
    clock_pin(writer, results, energy=False)
    # IB takes a bias current and has no arc. Its direction gives the port to the readers, and no
    # capacitance is stated, since nothing times the net that feeds it.
    writer.open("pin", cell.bias)
    writer.attribute("direction", "input")
    writer.close()
    writer.close()


def liberty(corner: spice.Corner, grid: Grid, cells: list[FlipFlopResults]) -> str:
    writer = Writer()
    writer.lines.append(f"/* generated by {SOURCE} from the netlists that signoff extract writes */")
    header(writer, corner, grid, [results.cell for results in cells])
    for results in cells:
        if isinstance(results, CmlResults):
            cml_divider(writer, results)
        else:
            (prescaler if isinstance(results, PrescalerResults) else flip_flop)(writer, results)
    writer.close()
    return writer.text()

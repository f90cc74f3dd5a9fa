import itertools
import re
from collections import Counter

import pytest

from clad import spice
from clad.characterise import __main__ as runner
from clad.characterise import flipflop, library, liberty
from clad.characterise.flipflop import Bench, CharacterisationError, FlipFlop, Grid
from clad.characterise.waveform import FALL, RISE

CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
GRID = Grid((0.01, 0.1), (0.001, 0.01), (0.01, 0.1), (0.01, 0.1), 4, divider_pulse_slews_ns=(0.01, 0.02, 0.04))
DIVIDER = FlipFlop("clad_tspcdiv2_1", ("Q", "CLK", "VDD", "VSS"), data=None)
FLIP_FLOP = FlipFlop("clad_tspcdff_1", ("Q", "D", "CLK", "VDD", "VSS"))
RISE_DELAY = 100e-12
FALL_DELAY = 150e-12
OUTPUT_RAMP = 40e-12


def sweep_point(cell, scale):
    point = {
        "delay_rise": 80e-12 * scale, "transition_rise": 30e-12 * scale,
        "delay_fall": 120e-12 * scale, "transition_fall": 25e-12 * scale,
        "energy_rise": 5e-15, "energy_fall": 12e-15,
        "clock_energy_rise": 0.0, "clock_energy_fall": 8e-15,
        "clock_charge": [(RISE, 4e-15), (FALL, 5e-15)],
    }
    if not cell.divides:
        point |= {
            "clock_energy_rise": -0.5e-15,
            "data_energy": [(RISE, 0, 12e-15), (FALL, 0, 17e-15), (RISE, 1, 11e-15), (FALL, 1, 3e-15)],
            "data_charge": [(RISE, 4e-15), (FALL, 4.4e-15)],
        }
    return point


def results(cell):
    found = library.FlipFlopResults(cell, CORNER, GRID, 96.768)
    for i in range(2):
        for j in range(2):
            found.sweep[i, j] = sweep_point(cell, 1 + i + 2 * j)
    for level in ("high", "low"):
        for i in range(len(GRID.pulse_slews(cell))):
            found.pulses[level, i, 0] = (110 + 10 * i) * 1e-12
            found.pulses[level, i, 1] = (190 - 10 * i) * 1e-12
    if not cell.divides:
        for kind in ("setup", "hold"):
            for direction in (RISE, FALL):
                for i in range(2):
                    for j in range(2):
                        found.constraints[kind, direction, i, j] = (50 + 10 * i + j) * 1e-12
    for number, state in enumerate(itertools.product((0, 1), repeat=len(cell.state_pins))):
        found.leakage[state] = (180 + 15 * number) * 1e-12
    return found


def divider_group(text):
    return liberty.parse(text).one("cell", "clad_tspcdiv2_1")


# Liberty

def test_divider_group_reads_back():
    top = liberty.parse(library.liberty(CORNER, GRID, [results(DIVIDER)]))
    cell = top.one("cell", "clad_tspcdiv2_1")
    assert float(cell.attribute("area")) == pytest.approx(96.768)
    register = cell.one("ff", "IQ")
    assert register.attribute("clocked_on") == "CLK"
    assert register.attribute("next_state") == "IQN"
    assert [group.name for group in cell.find("pin")] == ["Q", "CLK"]

    output = cell.one("pin", "Q")
    assert output.attribute("direction") == "output"
    assert output.attribute("function") == "IQ"
    arc = liberty.timing(output, "CLK", "rising_edge")
    slews, loads, rows = liberty.table(arc.one("cell_rise"))
    assert (slews, loads) == ([0.01, 0.1], [0.001, 0.01])
    assert rows == [[pytest.approx(0.08), pytest.approx(0.24)], [pytest.approx(0.16), pytest.approx(0.32)]]
    _, _, rows = liberty.table(arc.one("cell_fall"))
    assert rows[1][0] == pytest.approx(0.24)
    _, _, rows = liberty.table(arc.one("fall_transition"))
    assert rows[0][1] == pytest.approx(0.075)
    energy = [group for group in output.find("internal_power") if group.attributes.get("related_pin") == "CLK"]
    assert len(energy) == 1
    assert liberty.table(energy[0].one("rise_power"))[2][0][0] == pytest.approx(0.005)
    assert liberty.table(energy[0].one("fall_power"))[2][1][1] == pytest.approx(0.012)

    clock = cell.one("pin", "CLK")
    assert clock.attribute("clock") == "true"
    assert float(clock.attribute("capacitance")) == pytest.approx(0.0045)
    assert float(clock.attribute("rise_capacitance")) == pytest.approx(0.004)
    assert float(clock.attribute("fall_capacitance")) == pytest.approx(0.005)
    width = liberty.timing(clock, "CLK", "min_pulse_width")
    high = width.one("rise_constraint", library.DIVIDER_WIDTH_TEMPLATE)
    assert high.numbers("index_1") == [0.01, 0.02, 0.04]
    # the greater of the two captured values at each slew
    assert high.numbers("values") == [pytest.approx(0.19), pytest.approx(0.18), pytest.approx(0.17)]
    clock_energy = clock.one("internal_power")
    assert clock_energy.one("rise_power").numbers("values") == [0.0, 0.0]
    assert clock_energy.one("fall_power").numbers("values") == [pytest.approx(0.008)] * 2

    template = top.one("lu_table_template", library.DIVIDER_WIDTH_TEMPLATE)
    assert template.numbers("index_1") == [0.01, 0.02, 0.04]


def test_divider_leakage_states_name_clk_and_q():
    cell = divider_group(library.liberty(CORNER, GRID, [results(DIVIDER)]))
    states = {group.attribute("when"): float(group.attribute("value")) for group in cell.find("leakage_power")}
    assert states == {"!CLK&!Q": 180, "!CLK&Q": 195, "CLK&!Q": 210, "CLK&Q": 225}
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(202.5)


def test_the_flip_flop_text_is_unchanged_by_the_divider():
    alone = library.liberty(CORNER, GRID, [results(FLIP_FLOP)])
    both = library.liberty(CORNER, GRID, [results(FLIP_FLOP), results(DIVIDER)])
    lines = both.splitlines()

    def without_group(lines, opening):
        start = lines.index(opening)
        indent = opening[:len(opening) - len(opening.lstrip())]
        end = lines.index(f"{indent}}}", start)
        return lines[:start] + lines[end + 1:]

    lines = without_group(lines, f"  lu_table_template ({library.DIVIDER_WIDTH_TEMPLATE}) {{")
    lines = without_group(lines, "  cell (clad_tspcdiv2_1) {")
    assert "\n".join(lines) + "\n" == alone
    assert library.DIVIDER_WIDTH_TEMPLATE not in alone


def test_worst_divider_leakage_state_in_either_order():
    low, high = (0, 1), (1, 0)
    assert library.worst_state({low: 182e-12, high: 231e-12}) == (high, 231e-12)
    assert library.worst_state({high: 231e-12, low: 182e-12}) == (high, 231e-12)
    assert library.worst_state({high: 182e-12, low: 231e-12}) == (low, 231e-12)


def test_divider_pulse_width_takes_the_greater_capture_in_either_order():
    found = results(DIVIDER)
    found.pulses["low", 0, 0], found.pulses["low", 0, 1] = 0.21e-9, 0.12e-9
    assert found.pulse("low")[0] == pytest.approx(0.21)
    found.pulses["low", 0, 0], found.pulses["low", 0, 1] = 0.12e-9, 0.21e-9
    assert found.pulse("low")[0] == pytest.approx(0.21)
    assert len(found.pulse("low")) == 3


def test_each_cell_takes_its_own_pulse_index():
    assert GRID.pulse_slews(DIVIDER) == (0.01, 0.02, 0.04)
    assert GRID.pulse_slews(FLIP_FLOP) == (0.01, 0.1)


# runs

def test_divider_jobs_and_runs_per_corner():
    grid = runner.GRID
    bench = Bench(DIVIDER, CORNER, "divider.spice", "runs", grid)
    kinds = Counter(job[2].__name__ for job in runner.tasks(bench, results(DIVIDER)))
    assert kinds == {"sweep": 25, "pulse": 12, "leakage": 4}
    bisection = 1 + 2 + grid.steps
    assert kinds["sweep"] + kinds["pulse"] * bisection + kinds["leakage"] == 185
    flip_flop = Bench(FLIP_FLOP, CORNER, "flop.spice", "runs", grid)
    kinds = Counter(job[2].__name__ for job in runner.tasks(flip_flop, results(FLIP_FLOP)))
    assert kinds == {"sweep": 25, "constraint": 36, "pulse": 12, "leakage": 8}


def pwl(deck, pin):
    match = re.search(rf"^v{pin} {pin} 0 pwl\((.*)\)$", deck, re.MULTILINE)
    values = [float(value) for value in match.group(1).split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def divider_output(deck, toggles=True):
    """What ngspice would write for a divider that toggles Q at each rising CLK edge, with fixed delays
    and no supply current."""
    supply = float(re.search(r"^vvdd VDD 0 (\S+)$", deck, re.MULTILINE).group(1))
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    vectors = re.search(r"^wrdata \S+ (.*)$", deck, re.MULTILINE).group(1).split()
    clock = pwl(deck, "CLK")
    stored = float(re.search(r"^\.ic v\(Q\)=(\S+)$", deck, re.MULTILINE).group(1))
    output = [(0.0, stored)]
    for (t0, v0), (t1, v1) in zip(clock, clock[1:]):
        if toggles and v0 < supply / 2 <= v1:
            middle = t0 + (supply / 2 - v0) / (v1 - v0) * (t1 - t0)
            level = output[-1][1]
            delay = FALL_DELAY if level > supply / 2 else RISE_DELAY
            output += [(middle + delay - OUTPUT_RAMP / 2, level),
                       (middle + delay + OUTPUT_RAMP / 2, supply - level)]
    times = sorted({0.0, stop} | {t for t, _ in clock + output if t <= stop})
    columns = {"v(CLK)": clock, "v(Q)": output}
    return "".join(
        " ".join([f"{t:.9e}"] + [f"{level_at(columns[name], t) if name in columns else 0.0:.6e}"
                                 for name in vectors]) + "\n"
        for t in times)


def fake_bench(tmp_path, monkeypatch, write):
    """A divider bench whose ngspice run is replaced by write(deck text), which returns the output
    text or None for no output file."""
    monkeypatch.setattr(flipflop.spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))

    def simulate(folder, deck):
        text = write((folder / deck).read_text())
        if text is not None:
            (folder / deck.replace(".sp", ".txt")).write_text(text)
        return ""

    monkeypatch.setattr(flipflop.spice, "simulate", simulate)
    return Bench(DIVIDER, CORNER, tmp_path / "divider.spice", tmp_path / "runs", GRID)


@pytest.mark.parametrize("write, reason", [
    (lambda deck: None, "ngspice wrote no such file"),
    (lambda deck: "0 0 0 0 0\n1e-9 0 garbled 0 0\n", "not a number"),
    (lambda deck: "0 0 0 0 0\n1e-9 0 0 0\n", "4 fields where 5 were written"),
])
def test_a_garbled_or_missing_divider_output_names_the_deck(tmp_path, monkeypatch, write, reason):
    bench = fake_bench(tmp_path, monkeypatch, write)
    with pytest.raises(CharacterisationError, match=f"sweep_0_0/sweep_0_0.sp: .*{reason}"):
        bench.sweep(0, 0)
    with pytest.raises(CharacterisationError, match=f"leakage_10/leakage_10.sp: .*{reason}"):
        bench.leakage(1, 0)
    with pytest.raises(CharacterisationError, match=f"pulse_low_2_1/pulse_low_2_1_0.sp: .*{reason}"):
        bench.pulse("low", 2, 1)


def test_divider_decks_drive_only_clk_and_start_from_q(tmp_path, monkeypatch):
    decks = []
    bench = fake_bench(tmp_path, monkeypatch, lambda deck: decks.append(deck))
    for job in (lambda: bench.sweep(0, 0), lambda: bench.leakage(1, 0), lambda: bench.leakage(0, 1),
                lambda: bench.pulse("high", 0, 1)):
        with pytest.raises(CharacterisationError):
            job()
    sweep, leakage_low, leakage_high, capture = decks
    for deck in decks:
        assert "xdut Q CLK VDD VSS clad_tspcdiv2_1" in deck
        assert re.findall(r"^v\w+ ", deck, re.MULTILINE) == ["vvdd ", "vvss ", "vCLK "]
        assert "wrdata" in deck and "v(D)" not in deck
    # Q starts low in the sweep, at the other value before the edge that stores a leakage state,
    # and at the captured value two edges before a capture
    assert re.findall(r"^\.ic .*$", sweep, re.MULTILINE) == [".ic v(Q)=0"]
    assert ".ic v(Q)=1.2" in leakage_low and ".ic v(Q)=0\n" in leakage_high
    assert ".ic v(Q)=1.2" in capture


def test_flip_flop_decks_keep_no_initial_condition(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(flipflop.spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(flipflop.spice, "simulate", lambda folder, deck: decks.append((folder / deck).read_text()))
    bench = Bench(FLIP_FLOP, CORNER, tmp_path / "flop.spice", tmp_path / "runs", GRID)
    with pytest.raises(CharacterisationError):
        bench.sweep(0, 0)
    assert ".ic" not in decks[0] and "vD D 0 pwl(" in decks[0]


def test_sweep_measures_the_toggling_edges(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, divider_output)
    point = bench.sweep(0, 1)
    assert point["delay_rise"] == pytest.approx(RISE_DELAY, rel=1e-3)
    assert point["delay_fall"] == pytest.approx(FALL_DELAY, rel=1e-3)
    assert point["transition_rise"] == pytest.approx(0.6 * OUTPUT_RAMP, rel=1e-3)
    assert point["transition_fall"] == pytest.approx(0.6 * OUTPUT_RAMP, rel=1e-3)
    assert point["clock_energy_rise"] == 0.0
    assert "data_energy" not in point and "data_charge" not in point
    # the load's C V^2 is taken off the rising energy alone
    load = GRID.loads_pf[1] * 1e-12
    assert point["energy_rise"] == pytest.approx(-load * 1.2 ** 2)
    assert point["energy_fall"] == pytest.approx(0.0)
    assert [direction for direction, _ in point["clock_charge"]] == [RISE] * 6 + [FALL] * 5


def test_a_divider_that_does_not_toggle_names_the_deck(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, lambda deck: divider_output(deck, toggles=False))
    with pytest.raises(CharacterisationError, match="sweep_0_0.sp: Q is 0.000 V at .* where it should hold 1"):
        bench.sweep(0, 0)
    with pytest.raises(CharacterisationError, match="leakage_00.sp: Q ends at 1.200 V where it should hold 0"):
        bench.leakage(0, 0)


def test_leakage_of_a_toggled_divider(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, divider_output)
    for state in ((0, 0), (0, 1), (1, 0), (1, 1)):
        assert bench.leakage(*state) == 0.0
    with pytest.raises(ValueError):
        bench.leakage(0, 0, 0)


def test_a_pulse_search_without_a_failing_end_names_the_job(tmp_path, monkeypatch):
    # the stand-in divides at any width, so the bracket's low end passes
    bench = fake_bench(tmp_path, monkeypatch, divider_output)
    with pytest.raises(CharacterisationError, match="pulse_high_1_0: high pulse capturing 0: passes already"):
        bench.pulse("high", 1, 0)

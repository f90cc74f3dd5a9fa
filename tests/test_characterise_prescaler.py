import dataclasses
import itertools
import re
import shutil
import subprocess
from collections import Counter

import pytest

from clad import spice
from clad.characterise import __main__ as runner
from clad.characterise import flipflop, library, liberty, prescaler
from clad.characterise.flipflop import Bench, CharacterisationError, FlipFlop, Grid
from clad.characterise.prescaler import STATES, Prescaler, PrescalerBench, advance, pushed_out, response
from clad.characterise.waveform import FALL, RISE, Waveform
from clad.template import root

CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
GRID = Grid((0.01, 0.1), (0.001, 0.01), (0.01, 0.1), (0.01, 0.1), 4, (0.01, 0.02, 0.04))
PORTS = ("Q", "CLK", "MC", "VDD", "VSS")
CELL = Prescaler("clad_dmp23_1", PORTS)
FLIP_FLOP = FlipFlop("clad_tspcdff_1", ("Q", "D", "CLK", "VDD", "VSS"))
DIVIDER = FlipFlop("clad_tspcdiv2_1", ("Q", "CLK", "VDD", "VSS"), data=None)
CASES = root() / "tests" / "cases" / "prescaler_views"
SUPPLY = 1.2
RISE_DELAY = 90e-12
FALL_DELAY = 130e-12
OUTPUT_RAMP = 40e-12


def sweep_point(scale, slower=1):
    """A table point whose side state with MC at slower is a tenth slower."""
    def sides(value):
        return {level: value * scale * (1.1 if level == slower else 1.0) for level in (0, 1)}

    return {
        "delay_rise": sides(80e-12), "transition_rise": sides(30e-12),
        "delay_fall": sides(120e-12), "transition_fall": sides(25e-12),
        "energy_rise": 19e-15, "energy_fall": 24e-15,
        "clock_energy_rise": 21e-15, "clock_energy_fall": 19e-15,
        "mode_energy": [(RISE, 0, 4e-15), (FALL, 1, 2e-15), (RISE, 1, 3e-15), (FALL, 0, 9e-15)],
        "mode_charge": [(RISE, 3.2e-15), (FALL, 2.6e-15), (RISE, 2.7e-15), (FALL, 3.3e-15)],
        "clock_charge": [(RISE, 11e-15), (FALL, 12e-15)],
    }


def results(slower=1):
    found = library.PrescalerResults(CELL, CORNER, GRID, 184.464)
    for i, j in itertools.product(range(2), range(2)):
        found.sweep[i, j] = sweep_point(1 + i + 2 * j, slower)
    for kind, direction, i, j in itertools.product(("setup", "hold"), (RISE, FALL), range(2), range(2)):
        found.constraints[kind, direction, i, j] = (40 + 10 * i + j + (kind == "hold") * 100) * 1e-12
    for level, i, start in itertools.product(("high", "low"), range(3), prescaler.PULSE_STARTS):
        found.pulses[level, i, start] = (150 + 10 * i + 20 * start) * 1e-12
    for i in range(3):
        found.steady[i] = (160 + 10 * i) * 1e-12
    for number, (levels, state) in enumerate(itertools.product(itertools.product((0, 1), repeat=2), STATES)):
        found.leakage[levels + state] = (400 + 10 * number) * 1e-12
    return found


def cell_group(text):
    return liberty.parse(text).one("cell", "clad_dmp23_1")


# next state and plans

def test_next_state_divides_by_three_or_two():
    assert [advance(state, 1) for state in STATES] == [(0, 1), (1, 0), (0, 0)]
    assert [advance(state, 0) for state in STATES] == [(0, 1), (0, 0), (0, 0)]
    assert advance((1, 1), 1) == (1, 0) and advance((1, 1), 0) == (0, 0)


def test_every_state_has_a_predecessor_at_either_mode():
    for state, mode in itertools.product(STATES, (0, 1)):
        before, level = prescaler.predecessor(state, mode)
        assert before in STATES and advance(before, level) == state
    # 10 follows only from 01 with MC high
    assert prescaler.predecessor((1, 0), 0) == ((0, 1), 1)


def test_sweep_plan_measures_both_side_states_of_each_edge():
    plan = prescaler.SWEEP
    assert plan.mode_at_edges() == list(plan.modes)
    assert sorted(plan.modes[k] for k in plan.edges(1)) == [0, 1]
    assert sorted(plan.modes[k] for k in plan.edges(0)) == [0, 1]
    assert plan.edges(None)
    assert {(RISE if level else FALL, quarters > 0) for _, quarters, level in plan.changes} == {
        (RISE, False), (RISE, True), (FALL, False), (FALL, True)}


# Liberty

def table_rows(group):
    return [row.strip() for row in re.sub(r"\\\s*\n", " ", group.attribute("table")).split(",")]


def test_statetable_follows_the_next_state():
    cell = cell_group(library.liberty(CORNER, GRID, [results()]))
    table = cell.one("statetable")
    assert table.name == "CLK MC"
    rows = [row.split() for row in table_rows(table)]
    assert rows[-1] == ["~R", "-", ":", "-", "-", ":", "N", "N"]
    letters = {"L": 0, "H": 1}
    for (a, b), mode in itertools.product(itertools.product((0, 1), repeat=2), (0, 1)):
        found = [row for row in rows[:-1]
                 if row[0] == "R" and row[1] in ("-", "LH"[mode]) and letters[row[3]] == a and letters[row[4]] == b]
        assert len(found) == 1, (a, b, mode)
        assert (letters[found[0][6]], letters[found[0][7]]) == advance((a, b), mode)


def test_pins_arcs_and_constraints_read_back():
    top = liberty.parse(library.liberty(CORNER, GRID, [results()]))
    cell = top.one("cell", "clad_dmp23_1")
    assert float(cell.attribute("area")) == pytest.approx(184.464)
    assert [group.name for group in cell.find("pin")] == ["Q", "MC", "CLK"]
    output = cell.one("pin", "Q")
    assert output.attribute("function") == "IB"
    arc = liberty.timing(output, "CLK", "rising_edge")
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        slews, loads, _ = liberty.table(arc.one(kind))
        assert (slews, loads) == ([0.01, 0.1], [0.001, 0.01])
    mode = cell.one("pin", "MC")
    assert mode.attribute("direction") == "input" and "nextstate_type" not in mode.attributes
    assert float(mode.attribute("rise_capacitance")) == pytest.approx(0.00295)
    assert float(mode.attribute("fall_capacitance")) == pytest.approx(0.00295)
    setup = liberty.timing(mode, "CLK", "setup_rising")
    hold = liberty.timing(mode, "CLK", "hold_rising")
    assert liberty.table(setup.one("rise_constraint"))[2] == [[pytest.approx(0.04), pytest.approx(0.041)],
                                                                [pytest.approx(0.05), pytest.approx(0.051)]]
    assert liberty.table(hold.one("fall_constraint"))[2][1][1] == pytest.approx(0.151)
    energy = {group.attribute("when"): group for group in mode.find("internal_power")}
    assert set(energy) == {"!CLK", "CLK"}
    assert energy["!CLK"].one("fall_power").numbers("values") == [pytest.approx(0.009)] * 2
    clock = cell.one("pin", "CLK")
    width = liberty.timing(clock, "CLK", "min_pulse_width")
    # the divider's index and template, with the greater of the two starting states
    high = width.one("rise_constraint", library.DIVIDER_WIDTH_TEMPLATE)
    assert high.numbers("index_1") == [0.01, 0.02, 0.04]
    assert high.numbers("values") == [pytest.approx(0.17), pytest.approx(0.18), pytest.approx(0.19)]
    assert top.one("lu_table_template", library.DIVIDER_WIDTH_TEMPLATE).numbers("index_1") == [0.01, 0.02, 0.04]
    assert float(clock.attribute("min_period")) == pytest.approx(0.38)


@pytest.mark.parametrize("steady, written", [(0.25e-9, 0.25), (0.17e-9, 0.18)])
def test_the_high_width_takes_the_steady_clock_where_it_is_greater(steady, written):
    found = results()
    found.steady[1] = steady
    assert found.pulse("high")[1] == pytest.approx(written)
    # the low width has no steady-clock search
    assert found.pulse("low")[1] == pytest.approx(0.18)


def test_a_missing_steady_clock_search_stops_the_writer():
    found = results()
    del found.steady[2]
    with pytest.raises(KeyError):
        library.liberty(CORNER, GRID, [found])


@pytest.mark.parametrize("greatest", [0, 2])
def test_min_period_is_the_greatest_sum_of_the_widths_at_either_end_of_the_index(greatest):
    found = results()
    found.steady[greatest] = 0.3e-9
    assert found.min_period() == pytest.approx(0.3 + (0.17 if greatest == 0 else 0.19))
    clock = cell_group(library.liberty(CORNER, GRID, [found])).one("pin", "CLK")
    assert float(clock.attribute("min_period")) == pytest.approx(found.min_period())


@pytest.mark.parametrize("slower", [0, 1])
def test_the_slower_side_state_is_written_in_either_order(slower):
    cell = cell_group(library.liberty(CORNER, GRID, [results(slower)]))
    arc = liberty.timing(cell.one("pin", "Q"), "CLK", "rising_edge")
    _, _, rows = liberty.table(arc.one("cell_rise"))
    assert rows[0][0] == pytest.approx(0.088) and rows[1][1] == pytest.approx(0.352)
    _, _, rows = liberty.table(arc.one("fall_transition"))
    assert rows[0][1] == pytest.approx(0.0825)


def test_a_point_without_side_states_fails():
    found = results()
    found.sweep[0, 0]["delay_rise"] = {}
    with pytest.raises(library.LibraryError, match="no side state"):
        library.liberty(CORNER, GRID, [found])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulse_width_takes_the_greater_start_in_either_order(order):
    found = results()
    for start, width in zip(order, (0.21e-9, 0.16e-9)):
        found.pulses["low", 1, start] = width
    assert found.pulse("low")[1] == pytest.approx(0.21)
    assert len(found.pulse("low")) == 3


def test_leakage_names_clk_mc_and_q_and_averages_the_states_of_a():
    found = results()
    found.leakage[1, 0, 0, 0], found.leakage[1, 0, 1, 0] = 300e-12, 500e-12
    cell = cell_group(library.liberty(CORNER, GRID, [found]))
    states = {group.attribute("when"): float(group.attribute("value")) for group in cell.find("leakage_power")}
    assert len(states) == 8
    assert states["CLK&!MC&!Q"] == pytest.approx(400)
    assert states["CLK&!MC&Q"] == pytest.approx(found.leakage[1, 0, 0, 1] * 1e12)
    assert states["!CLK&MC&Q"] == pytest.approx(found.leakage[0, 1, 0, 1] * 1e12)
    mean = sum(found.leakage.values()) / 12 * 1e12
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(mean)


def test_the_other_cells_text_is_unchanged_by_the_prescaler():
    from test_characterise_divider import results as other_results

    alone = library.liberty(CORNER, GRID, [other_results(FLIP_FLOP), other_results(DIVIDER)])
    lines = library.liberty(CORNER, GRID, [other_results(FLIP_FLOP), other_results(DIVIDER), results()]).splitlines()
    start = lines.index("  cell (clad_dmp23_1) {")
    lines = lines[:start] + lines[lines.index("  }", start) + 1:]
    assert "\n".join(lines) + "\n" == alone


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the Liberty cannot be checked without it"
    return path


def test_opensta_reads_the_written_liberty_without_a_warning(tmp_path):
    path = tmp_path / "clad_typ_1p20V_25C.lib"
    path.write_text(library.liberty(CORNER, GRID, [results()]))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n"
                      "report_lib_cell clad_typ_1p20V_25C/clad_dmp23_1\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    said = result.stdout + result.stderr
    assert result.returncode == 0, said
    assert not re.search(r"(?im)^\[?(warning|error)", said), said
    assert "CELLS 1" in said and "function=IB" in said


def test_yosys_reads_the_written_liberty(tmp_path):
    path = tmp_path / "clad_typ_1p20V_25C.lib"
    path.write_text(library.liberty(CORNER, GRID, [results()]))
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr + result.stdout
    assert "warning" not in (result.stderr + result.stdout).lower()


def test_opensta_refuses_a_statetable_row_it_cannot_read(tmp_path):
    text = library.liberty(CORNER, GRID, [results()]).replace("R L : L H : L L", "R L : L H")
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert re.search(r"(?im)^\[?(warning|error)", result.stdout + result.stderr)


# capture criterion

def ramps(name, start, events, stop=6e-9):
    """Straight ramps: start level, then (time the ramp starts, length, level it moves to)."""
    times, values, level = [0.0], [start * SUPPLY], start * SUPPLY
    for when, length, target in events:
        times += [when, when + length]
        values += [level, target * SUPPLY]
        level = target * SUPPLY
    times.append(stop)
    values.append(level)
    return Waveform(times, values, name)


CLOCK = ramps("clk", 0, [(1e-9, 20e-12, 1), (2e-9, 20e-12, 0), (3e-9, 20e-12, 1)])
EDGES = [1e-9, 3e-9]


def output(late=0.0, rises=True, runt=None):
    """Q of a capture of MC low from 01: it falls at the first edge and rises at the second."""
    events = [(1e-9 + 10e-12 + FALL_DELAY - OUTPUT_RAMP / 2, OUTPUT_RAMP, 0)]
    if rises:
        events.append((3e-9 + 10e-12 + RISE_DELAY * (1 + late) - OUTPUT_RAMP / 2, OUTPUT_RAMP, 1))
    elif runt is not None:
        events += [(3.1e-9, 50e-12, runt), (3.16e-9, 50e-12, 0)]
    return ramps("q", 1, events)


def test_a_capture_that_works_gives_the_delay_at_each_edge():
    found = response(CLOCK, output(), SUPPLY, EDGES, [1, 0, 1])
    assert found == [pytest.approx(FALL_DELAY, rel=1e-6), pytest.approx(RISE_DELAY, rel=1e-6)]
    assert response(CLOCK, output(rises=False), SUPPLY, EDGES, [1, 0, 0])[1] is None


@pytest.mark.parametrize("late, pushed", [(0.0101, True), (0.0099, False)])
def test_a_capture_late_by_just_over_the_push_out_fails(late, pushed):
    reference = response(CLOCK, output(), SUPPLY, EDGES, [1, 0, 1])
    found = response(CLOCK, output(late), SUPPLY, EDGES, [1, 0, 1])
    assert pushed_out(found, reference) is pushed
    assert pushed_out(reference, found) is False


def test_a_missing_or_extra_q_edge_fails():
    # a captured low that stays low at the second edge, and a captured high that rises there
    assert response(CLOCK, output(rises=False), SUPPLY, EDGES, [1, 0, 1]) is None
    assert response(CLOCK, output(), SUPPLY, EDGES, [1, 0, 0]) is None


@pytest.mark.parametrize("runt, holds", [(0.09, True), (0.11, False)])
def test_a_runt_where_q_should_stay_low_fails_past_the_band(runt, holds):
    found = response(CLOCK, output(rises=False, runt=runt), SUPPLY, EDGES, [1, 0, 0])
    assert (found is not None) is holds


# runs

def test_jobs_and_runs_per_corner():
    grid = runner.GRID
    bench = PrescalerBench(CELL, CORNER, "prescaler.spice", "runs", grid)
    jobs = list(runner.tasks(bench, results()))
    kinds = Counter(job[2].__name__ for job in jobs)
    assert kinds == {"sweep": 25, "constraint": 16, "pulse": 12, "leakage": 12}
    assert sum(bench.planned(kind) * count for kind, count in kinds.items()) == 25 + 28 * (2 + grid.steps) + 12
    assert {job[3] for job in jobs if job[2].__name__ == "leakage"} == {
        levels + state for levels in itertools.product((0, 1), repeat=2) for state in STATES}
    later = list(runner.steady_tasks(bench, results()))
    assert [job[1] for job in later] == [0, 1, 2] and {job[2].__name__ for job in later} == {"steady"}
    # each search takes the low width at its own slew, in seconds
    assert [job[3][1]() for job in later] == [pytest.approx(width * 1e-12) for width in (170, 180, 190)]
    assert bench.planned("steady") == grid.steps + 2 + prescaler.STEADY_CHECKS


def test_only_the_prescaler_has_steady_clock_searches():
    bench = Bench(FLIP_FLOP, CORNER, "flipflop.spice", "runs", runner.GRID)
    assert list(runner.steady_tasks(bench, library.FlipFlopResults(FLIP_FLOP, CORNER, runner.GRID, 1.0))) == []


def test_the_mode_pin_keeps_its_own_constraint_slews():
    grid = runner.GRID
    assert grid.constraint_slews(CELL) == grid.mode_constraint_slews_ns == (0.01, 1.0)
    assert grid.constraint_slews(flipflop.FlipFlop("clad_tspcdff_1", ("Q", "D", "CLK", "VDD", "VSS"))) \
        == grid.constraint_slews_ns


def fake_views(folder):
    for name, ports in (("clad_tspcdff_1", "Q D CLK VDD VSS"), ("clad_tspcdiv2_1", "Q CLK VDD VSS"),
                        ("clad_dmp23_1", " ".join(PORTS))):
        (folder / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 29.280 BY 6.300 ;\nEND {name}\n")


def counting_jobs(monkeypatch, short=None):
    """Jobs that only count the runs that a real job of their kind takes, one fewer for the kind named short."""
    def job(kind, value):
        def run(self, *key):
            for _ in range(self.planned(kind) - (kind == short)):
                self.count()
            return value
        run.__name__ = kind
        return run

    point = sweep_point(1)
    for bench in (Bench, PrescalerBench):
        monkeypatch.setattr(bench, "sweep", job("sweep", point))
        for kind in ("constraint", "pulse", "leakage"):
            monkeypatch.setattr(bench, kind, job(kind, 100e-12))
    monkeypatch.setattr(PrescalerBench, "steady", job("steady", 150e-12))


def test_the_characteriser_runs_as_planned(tmp_path, monkeypatch, capsys):
    fake_views(tmp_path)
    counting_jobs(monkeypatch)
    collected, runs = runner.characterise([CORNER], tmp_path, tmp_path, tmp_path / "work", 2, GRID,
                                          cells=("clad_dmp23_1",))
    planned = 4 + 16 * (GRID.steps + 2) + 12 * (GRID.steps + 2) + 12 + 3 * (GRID.steps + 2 + prescaler.STEADY_CHECKS)
    assert runs == {CORNER.name: planned}
    assert f"clad_dmp23_1 at {CORNER.name}: {planned} of {planned} runs" in capsys.readouterr().out
    found, = collected[CORNER.name]
    assert isinstance(found, library.PrescalerResults) and found.area == pytest.approx(184.464)
    assert found.steady == {0: 150e-12, 1: 150e-12, 2: 150e-12}


@pytest.mark.parametrize("short", ["sweep", "constraint", "pulse", "leakage", "steady"])
def test_one_run_short_stops_the_characteriser(tmp_path, monkeypatch, short):
    fake_views(tmp_path)
    counting_jobs(monkeypatch, short)
    with pytest.raises(CharacterisationError, match="clad_dmp23_1 at typ_1p20V_25C: .* runs where .* were planned"):
        runner.characterise([CORNER], tmp_path, tmp_path, tmp_path / "work", 2, GRID, cells=("clad_dmp23_1",))


# decks on a stand-in for ngspice

def pwl(deck, pin):
    values = [float(value) for value in re.search(rf"^v{pin} {pin} 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def crossing_times(points, supply, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < supply / 2 <= v1) if rising else (v0 > supply / 2 >= v1):
            found.append(t0 + (supply / 2 - v0) / (v1 - v0) * (t1 - t0))
    return found


def behaviour(deck, sample=0.0, narrowest=0.0, late=(), lateness=0.05, gap=()):
    """What ngspice would write for a prescaler that takes MC at the 50% point of each rising CLK edge
    less sample, with fixed delays and no supply current. An edge whose high phase is narrower than
    narrowest or lies within the span gap leaves the state as it was, and one whose high phase lies
    within the span late makes Q late by the share lateness."""
    supply = float(re.search(r"^vvdd VDD 0 (\S+)$", deck, re.MULTILINE).group(1))
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    vectors = re.search(r"^wrdata \S+ (.*)$", deck, re.MULTILINE).group(1).split()
    initial = dict(re.findall(r"v\((\S+?)\)=(\S+)", re.search(r"^\.ic (.*)$", deck, re.MULTILINE).group(1)))
    state = (int(float(initial["xdut.A"]) > supply / 2), int(float(initial["Q"]) > supply / 2))
    clock, mode = pwl(deck, "CLK"), pwl(deck, "MC")
    columns = {"v(Q)": [(0.0, state[1] * supply)], "v(xdut.A)": [(0.0, state[0] * supply)]}
    falls = crossing_times(clock, supply, False)
    for middle in crossing_times(clock, supply, True):
        width = min([fall for fall in falls if fall > middle] or [stop]) - middle
        if width < narrowest or gap and gap[0] <= width <= gap[1]:
            continue
        after = advance(state, int(level_at(mode, middle - sample) > supply / 2))
        for column, old, new in (("v(xdut.A)", state[0], after[0]), ("v(Q)", state[1], after[1])):
            if old != new:
                delay = (RISE_DELAY if new else FALL_DELAY) * (1 + lateness if late and late[0] <= width <= late[1] else 1)
                columns[column] += [(middle + delay - OUTPUT_RAMP / 2, old * supply),
                                    (middle + delay + OUTPUT_RAMP / 2, new * supply)]
        state = after
    columns |= {"v(CLK)": clock, "v(MC)": mode}
    # rounded as they are printed, so that no two rows share a time
    times = sorted({round(t, 18) for points in columns.values() for t, _ in points if t <= stop} | {0.0, stop})
    return "".join(" ".join([f"{t:.9e}"] + [f"{level_at(columns[name], t) if name in columns else 0.0:.6e}"
                                            for name in vectors]) + "\n" for t in times)


def fake_bench(tmp_path, monkeypatch, write, grid=GRID):
    """A prescaler bench whose ngspice run is replaced by write(deck text), which returns the output text or
    None for no output file."""
    decks = []
    monkeypatch.setattr(flipflop.spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))

    def simulate(folder, deck):
        text = (folder / deck).read_text()
        decks.append(text)
        written = write(text)
        if written is not None:
            (folder / deck.replace(".sp", ".txt")).write_text(written)
        return ""

    monkeypatch.setattr(flipflop.spice, "simulate", simulate)
    bench = PrescalerBench(CELL, CORNER, tmp_path / "prescaler.spice", tmp_path / "runs", grid)
    return bench, decks


def test_decks_set_the_state_by_initial_conditions(tmp_path, monkeypatch):
    bench, decks = fake_bench(tmp_path, monkeypatch, behaviour)
    bench.sweep(0, 0)
    bench.leakage(1, 0, 1, 0)
    sweep, leakage = decks
    assert "xdut Q CLK MC VDD VSS clad_dmp23_1" in sweep
    assert re.findall(r"^\.ic .*$", sweep, re.MULTILINE) == [
        ".ic v(xdut.AB)=1.2 v(xdut.A)=0 v(xdut.QB)=1.2 v(xdut.S)=0 v(Q)=0"]
    assert "trtol=0.15" in sweep and "v(xdut.A)" in sweep
    # CLK high in 10 with MC low comes from 01 with MC high, which falls after the edge
    assert ".ic v(xdut.AB)=1.2 v(xdut.A)=0 v(xdut.QB)=0 v(xdut.S)=1.2 v(Q)=1.2" in leakage
    assert [level for _, level in pwl(leakage, "MC")][0] == pytest.approx(1.2)
    assert [level for _, level in pwl(leakage, "MC")][-1] == 0


def test_sweep_keeps_each_side_state(tmp_path, monkeypatch):
    bench, _ = fake_bench(tmp_path, monkeypatch, behaviour)
    point = bench.sweep(0, 1)
    assert point["delay_rise"] == {0: pytest.approx(RISE_DELAY, rel=1e-3), 1: pytest.approx(RISE_DELAY, rel=1e-3)}
    assert point["delay_fall"] == {0: pytest.approx(FALL_DELAY, rel=1e-3), 1: pytest.approx(FALL_DELAY, rel=1e-3)}
    assert point["transition_fall"][1] == pytest.approx(0.6 * OUTPUT_RAMP, rel=1e-3)
    assert [(direction, level) for direction, level, _ in point["mode_energy"]] == [
        (RISE, 0), (FALL, 1), (RISE, 1), (FALL, 0)]
    load = GRID.loads_pf[1] * 1e-12
    assert point["energy_rise"] == pytest.approx(-load * SUPPLY ** 2)


def mode_held_low(deck):
    return behaviour(re.sub(r"^vMC MC 0 pwl\(.*\)$", "vMC MC 0 pwl(0 0 1 0)", deck, flags=re.MULTILINE))


def test_a_state_that_is_not_held_names_the_deck(tmp_path, monkeypatch):
    # with MC low throughout the stand-in divides by 2, so A never rises
    bench, _ = fake_bench(tmp_path, monkeypatch, mode_held_low)
    with pytest.raises(CharacterisationError, match=r"sweep_0_0.sp: v\(xdut.A\) is 0.000 V at .* where it should hold 1"):
        bench.sweep(0, 0)
    with pytest.raises(CharacterisationError, match=r"leakage_1110.sp: v\(xdut.A\) is 0.000 V at the end where it should hold 1"):
        bench.leakage(1, 1, 1, 0)


# the hold bracket at the smallest slews is half a period, 1.28 ns, and 10 steps close it to 1.25 ps
FINE = dataclasses.replace(GRID, steps=10)
RESOLUTION = 1.3e-12


@pytest.mark.parametrize("sag, holds", [(0.119, True), (0.121, False)])
def test_a_held_state_may_sag_by_no_more_than_the_band(tmp_path, sag, holds):
    bench = PrescalerBench(CELL, CORNER, tmp_path / "prescaler.spice", tmp_path / "runs", GRID)
    waves = {"v(Q)": Waveform([0, 1e-9], [0.0, 0.0], "v(Q)"),
             "v(xdut.A)": Waveform([0, 1e-9], [SUPPLY, SUPPLY - sag], "v(xdut.A)")}
    if holds:
        bench.check("leakage_0010", waves, None, (1, 0))
    else:
        with pytest.raises(CharacterisationError, match=r"leakage_0010.sp: v\(xdut.A\) is 1.079 V at the end"):
            bench.check("leakage_0010", waves, None, (1, 0))
    bench.check("leakage_0010", waves, 0.5e-9, (1, 0))


def test_constraints_on_a_stand_in_that_samples_mc_at_the_edge(tmp_path, monkeypatch):
    bench, decks = fake_bench(tmp_path, monkeypatch, behaviour, FINE)
    for kind, direction in itertools.product(("setup", "hold"), (RISE, FALL)):
        found = bench.constraint(kind, direction, 0, 0)
        # the stand-in takes MC at the clock's 50% point, so either limit closes on zero from above
        assert 0 <= found < RESOLUTION, (kind, direction, found)
    assert len(decks) == 4 * (FINE.steps + 2)
    assert bench.runs == len(decks)
    # every capture reaches 01 by an edge from 00, captures at the second edge and shows it at the third
    for deck in decks:
        assert ".ic v(xdut.AB)=1.2 v(xdut.A)=0 v(xdut.QB)=1.2 v(xdut.S)=0 v(Q)=0" in deck
        assert len(crossing_times(pwl(deck, "CLK"), SUPPLY, True)) == 3


@pytest.mark.parametrize("kind, direction, limit", [
    ("setup", RISE, 50e-12), ("setup", FALL, 50e-12), ("hold", RISE, -50e-12), ("hold", FALL, -50e-12)])
def test_constraints_follow_a_stand_in_that_samples_mc_early(tmp_path, monkeypatch, kind, direction, limit):
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: behaviour(deck, sample=50e-12), FINE)
    assert limit <= bench.constraint(kind, direction, 0, 0) < limit + RESOLUTION


@pytest.mark.parametrize("start", prescaler.PULSE_STARTS)
def test_a_high_pulse_is_judged_past_the_output_edge_it_overlaps(tmp_path, monkeypatch, start):
    # Q is late where the falling CLK edge overlaps it, between two widths that serve
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: behaviour(deck, narrowest=60e-12, late=(90e-12, 110e-12)),
                          FINE)
    assert 60e-12 <= bench.pulse("high", 0, start) < 60e-12 + RESOLUTION


def test_a_pulse_search_without_a_failing_end_names_the_job(tmp_path, monkeypatch):
    bench, _ = fake_bench(tmp_path, monkeypatch, behaviour)
    with pytest.raises(CharacterisationError, match="pulse_low_1_1: low pulse from 01: passes already"):
        bench.pulse("low", 1, 1)


@pytest.mark.parametrize("case, reason", [
    (None, "ngspice wrote no such file"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "7 fields where 8 were written"),
])
def test_a_garbled_or_missing_output_names_the_deck(tmp_path, monkeypatch, case, reason):
    text = None if case is None else (CASES / case).read_text()
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: text)
    with pytest.raises(CharacterisationError, match=f"sweep_0_0/sweep_0_0.sp: .*{reason}"):
        bench.sweep(0, 0)
    with pytest.raises(CharacterisationError, match=f"leakage_1010/leakage_1010.sp: .*{reason}"):
        bench.leakage(1, 0, 1, 0)
    with pytest.raises(CharacterisationError, match=f"setup_rise_1_0/setup_rise_1_0_0.sp: .*{reason}"):
        bench.constraint("setup", RISE, 1, 0)
    with pytest.raises(CharacterisationError, match=f"pulse_high_0_1/pulse_high_0_1_0.sp: .*{reason}"):
        bench.pulse("high", 0, 1)


# steady clock on a stand-in

LOW = 200e-12


def mode_level(deck):
    return float(re.search(r"^vMC MC 0 pwl\(\S+ (\S+)\)$", deck, re.MULTILINE).group(1))


def test_steady_clock_search_finds_the_narrowest_high_phase_in_its_planned_runs(tmp_path, monkeypatch):
    bench, decks = fake_bench(tmp_path, monkeypatch, lambda deck: behaviour(deck, narrowest=60e-12), FINE)
    assert 60e-12 <= bench.steady(0, LOW) < 60e-12 + RESOLUTION
    assert len(decks) == bench.runs == FINE.steps + 2 + prescaler.STEADY_CHECKS
    # every run starts in 00 and has nine rising edges, one low phase apart from the start
    for deck in decks:
        assert ".ic v(xdut.AB)=1.2 v(xdut.A)=0 v(xdut.QB)=1.2 v(xdut.S)=0 v(Q)=0" in deck
        rises = crossing_times(pwl(deck, "CLK"), SUPPLY, True)
        falls = crossing_times(pwl(deck, "CLK"), SUPPLY, False)
        assert len(rises) == prescaler.STEADY_EDGES
        assert rises[0] == pytest.approx(LOW) or rises[0] == pytest.approx(2 * LOW)
        assert len({round((rise - fall) * 1e15) for rise, fall in zip(rises[1:], falls)}) == 1
    assert [mode_level(deck) for deck in decks].count(0) == 2


@pytest.mark.parametrize("lateness, least", [(0.049, 60e-12), (0.051, 100e-12)])
def test_steady_clock_search_allows_q_five_percent_late(tmp_path, monkeypatch, lateness, least):
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: behaviour(
        deck, narrowest=60e-12, late=(0.0, 100e-12), lateness=lateness), FINE)
    assert least <= bench.steady(0, LOW) < least + RESOLUTION


def test_steady_clock_search_that_fails_above_its_answer_stops(tmp_path, monkeypatch):
    # the bisection tries nothing above half its bracket, and the check at three quarters fails
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: behaviour(
        deck, narrowest=60e-12, gap=(950e-12, 1000e-12)), FINE)
    with pytest.raises(CharacterisationError, match="steady_0: high phase of a steady clock: 6.*e-11 s passes .* "
                                                    "but 9.*e-10 s high .* with MC high does not"):
        bench.steady(0, LOW)


def test_steady_clock_search_that_fails_with_mc_low_stops(tmp_path, monkeypatch):
    def divides_by_three_only(deck):
        return behaviour(deck, narrowest=60e-12 if mode_level(deck) else 2e-9)

    bench, _ = fake_bench(tmp_path, monkeypatch, divides_by_three_only, FINE)
    with pytest.raises(CharacterisationError, match="steady_0: high phase of a steady clock: with MC low the run"):
        bench.steady(0, LOW)


def test_steady_clock_search_without_a_passing_end_names_the_job(tmp_path, monkeypatch):
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: behaviour(deck, narrowest=2e-9), FINE)
    with pytest.raises(CharacterisationError, match="steady_1: high phase of a steady clock: the reference run"):
        bench.steady(1, LOW)


def test_a_garbled_steady_clock_run_names_the_deck(tmp_path, monkeypatch):
    text = (CASES / "garbled.txt").read_text()
    bench, _ = fake_bench(tmp_path, monkeypatch, lambda deck: text)
    with pytest.raises(CharacterisationError, match="steady_0/steady_0_0.sp: .*not a number"):
        bench.steady(0, LOW)

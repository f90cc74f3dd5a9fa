import itertools
import re
from collections import Counter

import pytest

from clad import spice
from clad.characterise import __main__ as runner
from clad.characterise import cml, flipflop, library, liberty
from clad.characterise.cml import FIXTURE, SWEEP, CmlBench, CmlDivider, Event, events, pushed_out, response, toggled
from clad.characterise.flipflop import CharacterisationError, FlipFlop, Grid
from clad.characterise.prescaler import Prescaler
from clad.characterise.waveform import FALL, RISE, Waveform

CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
GRID = Grid((0.01, 0.1), (0.001, 0.01), (0.01, 0.1), (0.01, 0.1), 4, divider_pulse_slews_ns=(0.01, 0.02, 0.04),
            cml_pulse_slews_ns=(0.01, 0.04))
PORTS = ("I", "Q", "CLK", "IB", "VDD", "VSS")
CELL = CmlDivider("clad_cmldiv2_1", PORTS)
SUPPLY = 1.2
# delays of the stand-in, from the 50% point of the CLK edge to that of the output
DELAYS = {("I", RISE): 250e-12, ("I", FALL): 220e-12, ("Q", RISE): 240e-12, ("Q", FALL): 215e-12}
OUTPUT_RAMP = 40e-12
STANDING = 200e-6
LEAKING = 2e-9
# charge that VDD and CLK's source deliver at each CLK edge, beyond the standing current
EDGE_CHARGE = {RISE: 8e-15, FALL: 20e-15}
CLOCK_CHARGE = 18e-15
PULSE = 50e-12


# stand-in for ngspice

def pwl(deck, pin):
    match = re.search(rf"^v{pin} {pin} 0 pwl\((.*)\)$", deck, re.MULTILINE)
    values = [float(value) for value in match.group(1).split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def clock_edges(points, supply):
    """(50% time, RISE or FALL) of each CLK edge."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        for direction, crossed in ((RISE, v0 < supply / 2 <= v1), (FALL, v0 > supply / 2 >= v1)):
            if crossed:
                found.append((t0 + (supply / 2 - v0) / (v1 - v0) * (t1 - t0), direction))
    return found


def pulse_points(points, start, charge, base):
    """A flat pulse of the given charge over PULSE from start, on top of base."""
    edge = 1e-12
    height = charge / (PULSE - edge)
    return points + [(start, base), (start + edge, base + height), (start + PULSE - edge, base + height),
                     (start + PULSE, base)]


def cml_output(deck, divides=True, knee=0.0, drift=0.0, drop=0.0):
    """What ngspice would write for the CML divider: I takes Q's inverse at each rising CLK edge and Q
    takes I at each falling one, each after its delay, and each edge draws EDGE_CHARGE from VDD above
    the standing current. With knee, the move that opens a pulse narrower than knee comes later, by
    half its delay where the pulse has no width at all; drift makes the move that closes any pulse
    under 2 knee later by that share. drop lowers the standing current as I first rises."""
    supply = float(re.search(r"^vvdd VDD 0 (\S+)$", deck, re.MULTILINE).group(1))
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    vectors = re.search(r"^wrdata \S+ (.*)$", deck, re.MULTILINE).group(1).split()
    clock = pwl(deck, "CLK")
    biased = FIXTURE in deck
    started = dict(re.findall(r"v\((\S+?)\)=(\S+)", "".join(re.findall(r"^\.ic .*$", deck, re.MULTILINE))))
    master = int(float(started.get("xdut.MP", 0)) > float(started.get("xdut.MN", 1)))
    slave = int(float(started.get("xdut.SP", 0)) > float(started.get("xdut.SN", 1)))
    outputs = {"I": [(0.0, master * supply)], "Q": [(0.0, slave * supply)]}
    supply_points, clock_points = [(0.0, STANDING if biased else LEAKING)], [(0.0, 0.0)]
    edges = clock_edges(clock, supply)
    for k, (when, direction) in enumerate(edges):
        supply_points = pulse_points(supply_points, when, EDGE_CHARGE[direction] * biased, supply_points[-1][1])
        clock_points = pulse_points(clock_points, when, CLOCK_CHARGE * (-1 if direction == RISE else 1), 0.0)
        if not (biased and divides):
            continue
        pin = "I" if direction == RISE else "Q"
        level = 1 - slave if pin == "I" else master
        master, slave = (level, slave) if pin == "I" else (master, level)
        lag = DELAYS[pin, RISE if level else FALL]
        after = edges[k + 1][0] - when if k + 1 < len(edges) else float("inf")
        before = when - edges[k - 1][0] if k else float("inf")
        if after < knee:
            lag *= 1 + 0.5 * (knee - after) / knee
        if before < 2 * knee:
            lag *= 1 + drift
        middle = when + lag
        old = outputs[pin][-1][1]
        outputs[pin] += [(middle - OUTPUT_RAMP / 2, old), (middle + OUTPUT_RAMP / 2, level * supply)]
        if drop and pin == "I" and level:
            standing = supply_points[-1][1]
            supply_points += [(middle, standing), (middle + 1e-15, standing - drop)]
            drop = 0.0
    columns = {
        "v(CLK)": clock, "v(I)": outputs["I"], "v(Q)": outputs["Q"], "v(IB)": [(0.0, 0.54 * biased)],
        "i(vvdd)": [(time, -current) for time, current in supply_points],
        "i(vCLK)": clock_points,
    }
    times = {0.0, stop} | {time for points in columns.values() for time, _ in points if time <= stop}
    times |= {stop * k / 2000 for k in range(2000)}
    # times that print alike would not increase
    times = {float(f"{time:.12e}") for time in times}
    return "".join(" ".join([f"{time:.12e}"] + [f"{level_at(columns[name], time):.9e}" for name in vectors]) + "\n"
                   for time in sorted(times))


def fake_bench(tmp_path, monkeypatch, write, grid=GRID):
    """A CML bench whose ngspice run is replaced by write(deck text), which returns the output text or
    None for no output file."""
    monkeypatch.setattr(flipflop.spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))

    def simulate(folder, deck):
        text = write((folder / deck).read_text())
        if text is not None:
            (folder / deck.replace(".sp", ".txt")).write_text(text)
        return ""

    monkeypatch.setattr(flipflop.spice, "simulate", simulate)
    return CmlBench(CELL, CORNER, tmp_path / "cml.spice", tmp_path / "runs", grid)


def record(decks):
    def write(deck):
        decks.append(deck)
        return None
    return write


# logic

def test_the_levels_toggle_i_at_rising_and_q_at_falling_edges():
    assert toggled(0, 4) == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]
    assert toggled(1, 3) == [(1, 1), (0, 1), (0, 0), (1, 0)]
    assert events(SWEEP, ("I", "Q")) == [Event(RISE, "I", RISE), Event(FALL, "Q", RISE), Event(RISE, "I", FALL),
                                         Event(FALL, "Q", FALL)]
    with pytest.raises(ValueError, match="moves 2 outputs"):
        events([(0, 0), (1, 1)], ("I", "Q"))


def follow_statetable(rows, clock_levels):
    """I and Q after each CLK level, by the first row that fits, from both nodes at 0."""
    nodes = [0, 0]
    shown = []
    for clock in clock_levels:
        for row in rows:
            inputs, now, then = (part.split() for part in row.split(":"))
            wanted = ["LH"[clock]] + ["LH"[node] for node in nodes]
            if all(word in ("-", have) for word, have in zip(inputs + now, wanted)):
                nodes = [node if word == "N" else "LH".index(word) for node, word in zip(nodes, then)]
                break
        else:
            raise AssertionError(f"no row fits CLK {clock} with {nodes}")
        shown.append(tuple(nodes))
    return shown


def test_the_statetable_divides_as_the_bench_expects():
    rows = cml.statetable_rows()
    assert rows == ["H : - L : H N", "H : - H : L N", "L : L - : N L", "L : H - : N H"]
    assert follow_statetable(rows, [1, 0, 1, 0, 1, 0]) == toggled(0, 6)[1:]
    # a level held twice changes nothing
    assert follow_statetable(rows, [1, 1, 0, 0]) == [(1, 0), (1, 0), (1, 1), (1, 1)]


# decks

def test_decks_carry_the_fixture_except_the_leakage_deck(tmp_path, monkeypatch):
    decks = []
    bench = fake_bench(tmp_path, monkeypatch, record(decks))
    for job in (lambda: bench.sweep(0, 1), lambda: bench.pulse("high", 0, 1), lambda: bench.leakage(1)):
        with pytest.raises(CharacterisationError):
            job()
    sweep, pulse, leakage = decks
    for deck in decks:
        assert "xdut I Q CLK IB VDD VSS clad_cmldiv2_1" in deck
        assert re.findall(r"^v\w+ ", deck, re.MULTILINE) == ["vvdd ", "vvss ", "vCLK "]
        assert "wrdata" in deck and "v(IB) i(vvdd) i(vCLK)" in deck
    load = GRID.loads_pf[1] * 1e-12
    assert f"cloadI I 0 {load:.6e}" in sweep and f"cloadQ Q 0 {load:.6e}" in sweep
    for deck in (sweep, pulse):
        assert deck.count(FIXTURE) == 1
    assert FIXTURE not in leakage and "i1 " not in leakage
    # the sweep starts with I and Q low, the pulse from both high, and the leakage from no state
    assert ".ic v(xdut.MP)=0.8 v(xdut.MN)=1.2 v(xdut.SP)=0.8 v(xdut.SN)=1.2" in sweep
    assert ".ic v(xdut.MP)=1.2 v(xdut.MN)=0.8 v(xdut.SP)=1.2 v(xdut.SN)=0.8" in pulse
    assert ".ic" not in leakage
    assert pwl(leakage, "CLK") == [(0.0, 1.2)]


def test_sweep_clocks_two_periods_with_long_quarters(tmp_path, monkeypatch):
    decks = []
    bench = fake_bench(tmp_path, monkeypatch, record(decks))
    with pytest.raises(CharacterisationError):
        bench.sweep(1, 0)
    edges = clock_edges(pwl(decks[0], "CLK"), SUPPLY)
    assert [direction for _, direction in edges] == [RISE, FALL, RISE, FALL]
    ramp = flipflop.ramp(GRID.slews_ns[1] * 1e-9)
    step = cml.SETTLE + flipflop.quarter(ramp, ramp, GRID.loads_pf[0] * 1e-12)
    assert [when for when, _ in edges] == pytest.approx([(1 + 2 * k) * step + ramp / 2 for k in range(4)])


# measures

def test_sweep_measures_each_output_at_its_own_edges(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, cml_output)
    point = bench.sweep(0, 1)
    for (pin, direction), lag in DELAYS.items():
        assert point[f"delay_{direction}_{pin}"] == pytest.approx(lag, rel=1e-3)
        assert point[f"transition_{direction}_{pin}"] == pytest.approx(0.6 * OUTPUT_RAMP, rel=1e-3)
    # a rising edge's charge goes to I, a falling edge's to Q, and a rise leaves out the load's C V^2
    load = GRID.loads_pf[1] * 1e-12
    assert point["energy_rise_I"] == pytest.approx(SUPPLY * EDGE_CHARGE[RISE] - load * SUPPLY ** 2, rel=1e-3)
    assert point["energy_fall_I"] == pytest.approx(SUPPLY * EDGE_CHARGE[RISE], rel=1e-3)
    assert point["energy_rise_Q"] == pytest.approx(SUPPLY * EDGE_CHARGE[FALL] - load * SUPPLY ** 2, rel=1e-3)
    assert point["energy_fall_Q"] == pytest.approx(SUPPLY * EDGE_CHARGE[FALL], rel=1e-3)
    assert [direction for direction, _ in point["clock_charge"]] == [RISE, FALL, RISE, FALL]
    assert [charge for _, charge in point["clock_charge"]] == pytest.approx([CLOCK_CHARGE / SUPPLY] * 4, rel=1e-3)


def test_edge_energy_takes_the_standing_current_after_the_edge_off_the_whole_window(tmp_path, monkeypatch):
    # the standing current falls by 20 uA as I rises, at the 50% point of I
    step_down = 20e-6
    bench = fake_bench(tmp_path, monkeypatch, lambda deck: cml_output(deck, drop=step_down))
    point = bench.sweep(0, 0)
    ramp = flipflop.ramp(GRID.slews_ns[0] * 1e-9)
    step = cml.SETTLE + flipflop.quarter(ramp, ramp, GRID.loads_pf[0] * 1e-12)
    # the window opens at the CLK ramp's start, and I crosses half a ramp and its delay later
    before = ramp / 2 + DELAYS["I", RISE]
    load = GRID.loads_pf[0] * 1e-12
    expected = SUPPLY * (EDGE_CHARGE[RISE] + step_down * before) - load * SUPPLY ** 2
    assert point["energy_rise_I"] == pytest.approx(expected, rel=1e-3)
    assert before < 2 * step
    # the other edges keep their charge alone
    assert point["energy_fall_I"] == pytest.approx(SUPPLY * EDGE_CHARGE[RISE], rel=1e-3)


def test_a_divider_that_does_not_toggle_names_the_deck(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, lambda deck: cml_output(deck, divides=False))
    with pytest.raises(CharacterisationError, match=r"sweep_0_0/sweep_0_0.sp: I is 0.000 V at .* should hold 1"):
        bench.sweep(0, 0)
    with pytest.raises(CharacterisationError, match=r"pulse_low_0_0/pulse_low_0_0_0.sp: I is 0.000 V at .* hold 1"):
        bench.pulse("low", 0, 0)


@pytest.mark.parametrize("write, reason", [
    (lambda deck: None, "ngspice wrote no such file"),
    (lambda deck: "0 0 0 0 0 0 0\n1e-9 0 0 garbled 0 0 0\n", "not a number"),
    (lambda deck: "0 0 0 0 0 0 0\n1e-9 0 0 0 0 0\n", "6 fields where 7 were written"),
])
def test_a_garbled_or_missing_output_names_the_deck(tmp_path, monkeypatch, write, reason):
    bench = fake_bench(tmp_path, monkeypatch, write)
    with pytest.raises(CharacterisationError, match=f"sweep_0_0/sweep_0_0.sp: .*{reason}"):
        bench.sweep(0, 0)
    with pytest.raises(CharacterisationError, match=f"pulse_high_1_0/pulse_high_1_0_0.sp: .*{reason}"):
        bench.pulse("high", 1, 0)
    with pytest.raises(CharacterisationError, match=f"leakage_0/leakage_0.sp: .*{reason}"):
        bench.leakage(0)


# leakage

def test_leakage_counts_vdd_and_a_high_clk(tmp_path, monkeypatch):
    def output(deck, clock_current=-0.5e-9):
        text = cml_output(deck)
        rows = [line.split() for line in text.splitlines()]
        return "".join(" ".join(row[:6] + [f"{clock_current:.9e}"]) + "\n" for row in rows)

    bench = fake_bench(tmp_path, monkeypatch, output)
    assert bench.leakage(0) == pytest.approx(SUPPLY * LEAKING, rel=1e-6)
    assert bench.leakage(1) == pytest.approx(SUPPLY * (LEAKING + 0.5e-9), rel=1e-6)


@pytest.mark.parametrize("column, volts, fails", [(4, 0.11, False), (4, 0.13, True), (2, 0.13, True), (3, 0.13, True)])
def test_leakage_needs_ib_i_and_q_at_vss(tmp_path, monkeypatch, column, volts, fails):
    # SETTLED is 10% of VDD, 0.12 V
    def output(deck):
        rows = [line.split() for line in cml_output(deck).splitlines()]
        for row in rows:
            row[column] = f"{volts:.6e}"
        return "".join(" ".join(row) + "\n" for row in rows)

    bench = fake_bench(tmp_path, monkeypatch, output)
    pin = {2: "I", 3: "Q", 4: "IB"}[column]
    if fails:
        with pytest.raises(CharacterisationError, match=f"leakage_1.sp: with IB open {pin} ends at {volts:.3f} V"):
            bench.leakage(1)
    else:
        assert bench.leakage(1) == pytest.approx(SUPPLY * LEAKING, rel=1e-6)


# pulse width

def ramped(points, name):
    times, values = zip(*points)
    return Waveform(list(times), list(values), name)


def step_wave(name, level, crossing=None, start=0.0, stop=3e-9):
    """A wave at level that, with crossing, moves to the other rail across OUTPUT_RAMP about it."""
    points = [(start, level * SUPPLY)]
    if crossing is not None:
        points += [(crossing - OUTPUT_RAMP / 2, level * SUPPLY), (crossing + OUTPUT_RAMP / 2, (1 - level) * SUPPLY)]
    return ramped(points + [(stop, points[-1][1])], name)


HIGH_PULSE = [Event(RISE, "I", RISE), Event(FALL, "Q", RISE)]
HIGH_LEVELS = [(0, 0), (1, 0), (1, 1)]
EDGES = [0.5e-9, 0.7e-9]
CLOCK = step_wave("v(CLK)", 0)


def test_response_gives_each_move_its_delay():
    outputs = {"I": step_wave("v(I)", 0, 0.75e-9), "Q": step_wave("v(Q)", 0, 0.94e-9)}
    found = response(CLOCK, outputs, SUPPLY, EDGES, HIGH_PULSE, HIGH_LEVELS)
    assert found == pytest.approx([0.25e-9, 0.24e-9])
    # I may cross after the falling edge of a narrow pulse
    outputs["I"] = step_wave("v(I)", 0, 0.8e-9)
    found = response(CLOCK, outputs, SUPPLY, [0.5e-9, 0.55e-9], HIGH_PULSE, HIGH_LEVELS)
    assert found == pytest.approx([0.3e-9, 0.39e-9])


@pytest.mark.parametrize("i_wave, q_wave", [
    (step_wave("v(I)", 0), step_wave("v(Q)", 0, 0.94e-9)),  # I never moves
    (step_wave("v(I)", 0, 0.75e-9), step_wave("v(Q)", 0)),  # Q never moves
    (step_wave("v(I)", 0, 0.45e-9), step_wave("v(Q)", 0, 0.94e-9)),  # I moves before the first edge
    (step_wave("v(I)", 0, 0.75e-9), step_wave("v(Q)", 0, 0.65e-9)),  # Q moves before its own edge
    (step_wave("v(I)", 1, 0.75e-9), step_wave("v(Q)", 0, 0.94e-9)),  # I starts at the wrong level
    # Q moves twice, ending where it should
    (step_wave("v(I)", 0, 0.75e-9),
     ramped([(0, 0), (0.9e-9, 0), (0.92e-9, 1.2), (1.0e-9, 1.2), (1.02e-9, 0), (1.5e-9, 0), (1.52e-9, 1.2),
             (3e-9, 1.2)], "v(Q)")),
    # I comes back part of the way and stays short of its rail
    (ramped([(0, 0), (0.73e-9, 0), (0.77e-9, 1.2), (1.2e-9, 1.2), (1.3e-9, 1.06), (3e-9, 1.06)], "v(I)"),
     step_wave("v(Q)", 0, 0.94e-9)),
])
def test_response_refuses_outputs_that_do_not_follow(i_wave, q_wave):
    assert response(CLOCK, {"I": i_wave, "Q": q_wave}, SUPPLY, EDGES, HIGH_PULSE, HIGH_LEVELS) is None


def test_settling_just_inside_the_band_follows():
    i_wave = ramped([(0, 0), (0.73e-9, 0), (0.77e-9, 1.2), (1.2e-9, 1.2), (1.3e-9, 1.09), (3e-9, 1.09)], "v(I)")
    found = response(CLOCK, {"I": i_wave, "Q": step_wave("v(Q)", 0, 0.94e-9)}, SUPPLY, EDGES, HIGH_PULSE, HIGH_LEVELS)
    assert found == pytest.approx([0.25e-9, 0.24e-9])


def test_only_the_first_move_is_held_to_the_push_out():
    reference = [200e-12, 300e-12]
    assert not pushed_out([201.9e-12, 300e-12], reference)
    assert pushed_out([202.1e-12, 300e-12], reference)
    # the second move may come later by any share
    assert not pushed_out([200e-12, 330e-12], reference)
    assert pushed_out([202.1e-12, 270e-12], reference)


@pytest.mark.parametrize("level, start", [("high", 0), ("high", 1), ("low", 0), ("low", 1)])
def test_pulse_search_finds_where_the_first_move_pushes_out(tmp_path, monkeypatch, level, start):
    knee = 150e-12
    bench = fake_bench(tmp_path, monkeypatch, lambda deck: cml_output(deck, knee=knee, drift=0.03))
    found = bench.pulse(level, 0, start)
    # half the delay at no width, so 1% push-out two hundredths short of the knee
    ramp = flipflop.ramp(GRID.cml_pulse_slews_ns[0] * 1e-9)
    step = flipflop.quarter(ramp, ramp, GRID.loads_pf[0] * 1e-12)
    resolution = (2 * step - ramp) / 2 ** GRID.steps
    assert 0.98 * knee <= found <= 0.98 * knee + resolution
    assert bench.runs == bench.planned("pulse")


def test_a_pulse_search_without_a_failing_end_names_the_job(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, cml_output)
    with pytest.raises(CharacterisationError, match="pulse_high_1_0: high pulse from I and Q at 0: passes already"):
        bench.pulse("high", 1, 0)


def test_a_reference_that_does_not_divide_stops_the_search(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, lambda deck: cml_output(deck, divides=False))
    with pytest.raises(CharacterisationError, match="pulse_high_0_1: high pulse from I and Q at 1: the reference"):
        bench.pulse("high", 0, 1)


# Liberty

def sweep_point(scale):
    point = {"clock_charge": [(RISE, 18e-15), (FALL, 17e-15)]}
    for (pin, direction), lag in DELAYS.items():
        point[f"delay_{direction}_{pin}"] = lag * scale
        point[f"transition_{direction}_{pin}"] = 40e-12 * scale
    point |= {"energy_rise_I": -9e-15, "energy_fall_I": -7e-15, "energy_rise_Q": 22e-15, "energy_fall_Q": 23e-15}
    return point


def results(grid=GRID):
    found = library.CmlResults(CELL, CORNER, grid, 60.5)
    for i, j in itertools.product(range(len(grid.slews_ns)), range(len(grid.loads_pf))):
        found.sweep[i, j] = sweep_point(1 + i + 2 * j)
    for level, i, start in itertools.product(("high", "low"), range(len(grid.pulse_slews(CELL))), (0, 1)):
        found.pulses[level, i, start] = (180 + 10 * i - 20 * start + 5 * (level == "low")) * 1e-12
    found.leakage[0,], found.leakage[1,] = 2.7e-9, 2.1e-9
    return found


def cell_group(text):
    return liberty.parse(text).one("cell", "clad_cmldiv2_1")


def test_liberty_groups_of_the_cml_divider():
    top = liberty.parse(library.liberty(CORNER, GRID, [results()]))
    cell = top.one("cell", "clad_cmldiv2_1")
    assert float(cell.attribute("area")) == pytest.approx(60.5)
    table = cell.one("statetable")
    assert table.name == "CLK"
    rows = [row.strip() for row in table.attribute("table").replace("\\\n", "").split(",")]
    assert rows == ["H : - L : H N", "H : - H : L N", "L : L - : N L", "L : H - : N H"]
    assert [group.name for group in cell.find("pin")] == ["I", "Q", "CLK", "IB"]

    for pin, node, timing_type in (("I", "IM", "rising_edge"), ("Q", "IS", "falling_edge")):
        output = cell.one("pin", pin)
        assert output.attribute("direction") == "output"
        assert output.attribute("function") == node
        arc = liberty.timing(output, "CLK", timing_type)
        assert len(output.find("timing")) == 1
        for kind, direction in (("cell_rise", RISE), ("cell_fall", FALL)):
            slews, loads, rows = liberty.table(arc.one(kind))
            assert (slews, loads) == ([0.01, 0.1], [0.001, 0.01])
            lag = DELAYS[pin, direction] * 1e9
            assert rows == [[pytest.approx(lag), pytest.approx(3 * lag)],
                            [pytest.approx(2 * lag), pytest.approx(4 * lag)]]
        energy = output.one("internal_power")
        assert energy.attribute("related_pin") == "CLK"
        assert liberty.table(energy.one("rise_power"))[2][0][0] == pytest.approx(-0.009 if pin == "I" else 0.022)
        assert liberty.table(energy.one("fall_power"))[2][1][1] == pytest.approx(-0.007 if pin == "I" else 0.023)

    clock = cell.one("pin", "CLK")
    assert clock.attribute("clock") == "true"
    assert float(clock.attribute("capacitance")) == pytest.approx(0.0175)
    assert float(clock.attribute("rise_capacitance")) == pytest.approx(0.018)
    assert not clock.find("internal_power")
    width = liberty.timing(clock, "CLK", "min_pulse_width")
    high = width.one("rise_constraint", library.CML_WIDTH_TEMPLATE)
    assert high.numbers("index_1") == [0.01, 0.04]
    # the greater of the two start levels at each slew
    assert high.numbers("values") == [pytest.approx(0.18), pytest.approx(0.19)]
    assert width.one("fall_constraint").numbers("values") == [pytest.approx(0.185), pytest.approx(0.195)]
    assert top.one("lu_table_template", library.CML_WIDTH_TEMPLATE).numbers("index_1") == [0.01, 0.04]

    bias = cell.one("pin", "IB")
    assert bias.attributes == {"direction": "input"} and not bias.groups


def test_leakage_states_hold_i_and_q_at_vss():
    cell = cell_group(library.liberty(CORNER, GRID, [results()]))
    states = {group.attribute("when"): float(group.attribute("value")) for group in cell.find("leakage_power")}
    assert states == {"!CLK&!I&!Q": pytest.approx(2700), "CLK&!I&!Q": pytest.approx(2100)}
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(2400)


@pytest.mark.parametrize("low, high", [(2.1e-9, 2.7e-9), (2.7e-9, 2.1e-9)])
def test_worst_leakage_state_and_widest_pulse_in_either_order(low, high):
    found = results()
    found.leakage[0,], found.leakage[1,] = low, high
    assert library.worst_state(found.leakage) == (((1,), high) if high > low else ((0,), low))
    found.pulses["high", 0, 0], found.pulses["high", 0, 1] = low * 100, high * 100
    assert found.pulse("high")[0] == pytest.approx(max(low, high) * 100 * 1e9)


def test_the_other_cells_text_is_unchanged_by_the_cml_divider():
    others = []
    for name, pins in runner.CELLS.items():
        kind, _, results_kind = runner.kinds(pins)
        if kind is CmlDivider:
            continue
        cell = kind(name, ("Q", "CLK", "D", "MC", "VDD", "VSS"), **pins)
        found = results_kind(cell, CORNER, runner.GRID, 50.0)
        others.append(filled(found))
    alone = library.liberty(CORNER, runner.GRID, others)
    both = library.liberty(CORNER, runner.GRID, others + [results(runner.GRID)]).splitlines()

    def without_group(lines, opening):
        start = lines.index(opening)
        indent = opening[:len(opening) - len(opening.lstrip())]
        end = lines.index(f"{indent}}}", start)
        return lines[:start] + lines[end + 1:]

    lines = without_group(both, f"  lu_table_template ({library.CML_WIDTH_TEMPLATE}) {{")
    lines = without_group(lines, "  cell (clad_cmldiv2_1) {")
    assert "\n".join(lines) + "\n" == alone
    assert library.CML_WIDTH_TEMPLATE not in alone


def filled(found):
    """Results of a register or a prescaler with a value at every key its writer reads."""
    grid, cell = found.grid, found.cell
    prescaler = isinstance(cell, Prescaler)
    for i, j in itertools.product(range(len(grid.slews_ns)), range(len(grid.loads_pf))):
        point = {"delay_rise": 1e-10, "transition_rise": 3e-11, "delay_fall": 2e-10, "transition_fall": 3e-11,
                 "energy_rise": 1e-14, "energy_fall": 1e-14, "clock_energy_rise": 0.0, "clock_energy_fall": 1e-14,
                 "clock_charge": [(RISE, 1e-14), (FALL, 1e-14)]}
        if prescaler:
            point |= {"mode_energy": [(RISE, 0, 1e-15), (FALL, 0, 1e-15), (RISE, 1, 1e-15), (FALL, 1, 1e-15)],
                      "mode_charge": [(RISE, 3e-15), (FALL, 3e-15)]}
        elif not cell.divides:
            point |= {"data_energy": [(RISE, 0, 1e-15), (FALL, 0, 1e-15), (RISE, 1, 1e-15), (FALL, 1, 1e-15)],
                      "data_charge": [(RISE, 3e-15), (FALL, 3e-15)]}
        found.sweep[i, j] = point
    count = len(grid.constraint_slews(cell))
    if prescaler or not cell.divides:
        for kind, direction, i, j in itertools.product(("setup", "hold"), (RISE, FALL), range(count), range(count)):
            found.constraints[kind, direction, i, j] = 5e-11
    for level, i, start in itertools.product(("high", "low"), range(len(grid.pulse_slews(cell))), (0, 1)):
        found.pulses[level, i, start] = 1.5e-10
    if prescaler:
        found.steady = {i: 1.6e-10 for i in range(len(grid.pulse_slews(cell)))}
    keys = ([levels + state for levels in itertools.product((0, 1), repeat=2) for state in runner.STATES] if prescaler
            else itertools.product((0, 1), repeat=len(cell.state_pins)))
    for key in keys:
        found.leakage[tuple(key)] = 2e-10
    return found


# runs

def test_runs_per_corner():
    grid = runner.GRID
    assert grid.pulse_slews(CELL) == (0.01, 0.04)
    assert grid.pulse_slews(FlipFlop("clad_tspcdiv2_1", ("Q", "CLK", "VDD", "VSS"), data=None)) == (0.01, 0.02, 0.04)
    bench = CmlBench(CELL, CORNER, "cml.spice", "runs", grid)
    kinds = Counter(job[2].__name__ for job in runner.tasks(bench, results(grid)))
    assert kinds == {"sweep": 25, "pulse": 8, "leakage": 2}
    assert kinds["sweep"] + kinds["pulse"] * bench.planned("pulse") + kinds["leakage"] == 123
    leakage = [arguments for _, _, function, arguments in runner.tasks(bench, results(grid))
               if function.__name__ == "leakage"]
    assert leakage == [(0,), (1,)]

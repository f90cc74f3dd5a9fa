import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from clad import division, kit, spice
from clad.bench import BenchError
from clad.characterise.waveform import Waveform
from clad.swing import check_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "division"
SCHEMATIC = ROOT / "cells" / "clad_cmldiv2_1.spice"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONFIG = tomllib.loads((ROOT / "signoff" / "clad.toml").read_text())
ROWS = [row for row in CONFIG["spec"] if row["figure"].startswith("division.")]
LIMIT = ROWS[0]["max"]
VDD = 1.2
PERIOD = 1e-9
POINTS = division.POINTS_PER_PERIOD
TOTAL = division.SETTLE_CYCLES + division.COUNT_CYCLES
START = division.SETTLE_CYCLES * PERIOD
STOP = START + division.COUNT_CYCLES * PERIOD
RAMP = 40e-12
# I switches this long after each rising clock edge, and Q this much of an input period after I
LAG = 0.1 * PERIOD
Q_BEHIND = 0.4


def times(period=PERIOD):
    return [index * period / POINTS for index in range(TOTAL * POINTS + 1)]


def output(toggles, name, period=PERIOD, bumps=()):
    """An output that starts low and switches between 0 and VDD over RAMP at each toggle, with triangular
    bumps of (centre, width, share of VDD) added."""
    values = []
    for t in times(period):
        level = sum((-1) ** index * min(1.0, max(0.0, (t - when) / RAMP)) for index, when in enumerate(toggles))
        level += sum(height * max(0.0, 1 - abs(t - centre) / (width / 2)) for centre, width, height in bumps)
        values.append(level * VDD)
    return Waveform(times(period), values, name)


def clock_edges(period=PERIOD, skip=()):
    return [index * period for index in range(TOTAL) if index not in skip]


def divider(period=PERIOD, lag=LAG, skip=(), q_bumps=()):
    """I toggling after every rising clock edge that is not skipped, and Q following it."""
    i = [edge + lag for edge in clock_edges(period, skip)]
    return {"i": output(i, "i", period),
            "q": output([when + Q_BEHIND * period for when in i], "q", period, q_bumps)}


def faults(waves):
    return division.faults(waves, VDD, PERIOD, START)


# faults of I and Q

def test_a_correct_divider_has_no_fault():
    assert faults(divider()) == division.Faults(0, 0, 0, 0)


@pytest.mark.parametrize("lag", [0.02, 0.3, 0.5, 0.7, 0.9, 0.98])
def test_no_lag_of_a_correct_divider_makes_a_fault(lag):
    assert faults(divider(lag=lag * PERIOD)).total == 0


def test_a_divider_lagging_almost_one_input_period_shows_seventeen_edges_and_no_fault():
    # the first clock edge is skipped, so that I rises after the odd ones and ends each rise on an even one
    waves = divider(lag=PERIOD - RAMP, skip=(0,))
    edges, runts = division.upward_edges(waves["i"], VDD, START, STOP)
    assert len(edges) == 17 and runts == 0
    assert edges[0] == START and edges[-1] == STOP
    assert division.wrong_periods(edges, PERIOD, division.COUNT_CYCLES) == 0
    assert faults(waves).total == 0


def test_a_stuck_i_misses_every_period():
    waves = divider()
    waves["i"] = Waveform(waves["i"].time, [0.0] * len(waves["i"].time), "i")
    assert faults(waves) == division.Faults(15, 0, 0, 0)


def test_q_toggling_every_input_cycle():
    waves = divider()
    waves["q"] = output([edge + LAG + Q_BEHIND * PERIOD + half * PERIOD / 2 for edge in clock_edges()
                         for half in (0, 1)], "q")
    # Q rises after every crossing of I, so each of I's falls up to one period before the end is out of order
    assert faults(waves) == division.Faults(0, 15, 0, 15)


def test_one_slip_costs_one_period_of_each_output():
    found = faults(divider(skip=(20,)))
    assert found == division.Faults(1, 1, 0, 0)
    assert found.total == 2


def test_q_leading_i_puts_every_crossing_out_of_order():
    waves = divider()
    swapped = {"i": waves["q"], "q": waves["i"]}
    assert faults(swapped) == division.Faults(0, 0, 0, 31)


@pytest.mark.parametrize("height, expected", [(0.45, division.Faults(0, 0, 1, 0)),
                                              (0.79, division.Faults(0, 0, 1, 0)),
                                              (0.81, division.Faults(0, 1, 0, 0))])
def test_a_runt_or_an_extra_edge_is_one_fault_just_past_the_limit(height, expected):
    # Q is low from 21.5 to 22.5 input periods
    found = faults(divider(q_bumps=[(21.9 * PERIOD, 0.3 * PERIOD, height)]))
    assert found == expected
    assert found.total == LIMIT + 1


def test_a_runt_of_i_counts_once():
    waves = divider()
    bumped = output([edge + LAG for edge in clock_edges()], "i", bumps=[(21.6 * PERIOD, 0.3 * PERIOD, 0.4)])
    assert faults({"i": bumped, "q": waves["q"]}) == division.Faults(0, 0, 1, 0)


def test_a_crossing_of_q_after_the_next_crossing_of_i_is_out_of_order():
    waves = divider()
    late = [edge + LAG + 1.2 * PERIOD for edge in clock_edges()]
    found = division.out_of_order(waves["i"], output(late, "q"), VDD, PERIOD, START, STOP)
    assert found == 31


def test_an_odd_count_or_a_short_run_fails():
    with pytest.raises(BenchError, match="no whole number of output periods"):
        division.faults(divider(), VDD, PERIOD, START, 31)
    waves = divider()
    cut = len(waves["q"].time) - POINTS
    waves["q"] = Waveform(waves["q"].time[:cut], waves["q"].value[:cut], "q")
    with pytest.raises(BenchError, match="Q runs from 0 to 39 ns, short of the counted window's end at 40 ns"):
        faults(waves)


# split of the holding latch

def latch_waves(master, slave):
    """Latch nets whose differential reads master at the ends of CLK low phases and slave at the ends of
    CLK high phases, and nothing at the other phase ends."""
    waves = {}
    for latch, positive, negative, level, holds_before in (("master", "mp", "mn", master, 0.0),
                                                           ("slave", "sp", "sn", slave, 0.5)):
        values = []
        for t in times():
            into = (t / PERIOD - holds_before) % 1
            values.append(level if into > 0.75 else 0.0)
        waves[f"xdut.{positive}"] = Waveform(times(), [VDD - value for value in values], positive)
        waves[f"xdut.{negative}"] = Waveform(times(), [VDD] * len(values), negative)
    return waves


@pytest.mark.parametrize("master, slave, latch", [(0.35, 0.25, "slave"), (0.25, 0.35, "master")])
def test_each_latch_is_read_where_it_holds(master, slave, latch):
    found = division.least_split(division.splits(latch_waves(master, slave), START, PERIOD))
    assert found.volts == pytest.approx(0.25) and found.latch == latch
    assert len(division.splits(latch_waves(master, slave), START, PERIOD)) == 2 * division.COUNT_CYCLES


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_split_in_either_order(order):
    found = [division.Split(0.31, 9.0e-9, "master"), division.Split(0.12, 12.5e-9, "slave"),
             division.Split(0.27, 20.0e-9, "master")]
    assert division.least_split(found[::order]) == division.Split(0.12, 12.5e-9, "slave")
    found[1] = division.Split(0.4, 12.5e-9, "slave")
    assert division.least_split(found[::order]) == division.Split(0.27, 20.0e-9, "master")


def test_no_or_an_unreadable_split_fails():
    with pytest.raises(BenchError, match="no phase end"):
        division.least_split([])
    with pytest.raises(BenchError, match="the slave split at 12.5 ns is nan"):
        division.least_split([division.Split(0.3, 9e-9, "master"), division.Split(math.nan, 12.5e-9, "slave")])


def test_the_phase_ends_and_their_latches():
    found = division.read_times(START, PERIOD, 2)
    assert [latch for _, latch in found] == ["slave", "master", "slave", "master"]
    assert found[0][0] == pytest.approx(START + PERIOD / 2 - division.READ_BEFORE_PS * 1e-12)


# liberty

def test_the_liberty_gives_the_cells_own_max_transition():
    assert division.max_transition(CASES / "clad_typ_1p20V_25C.lib") == 0.9
    assert division.max_transition(CASES / "clad_typ_1p20V_25C.lib", "clad_tspcdiv2_1") == 2.5


@pytest.mark.parametrize("name, says", [
    ("missing_pin.lib", r"cell clad_cmldiv2_1 has 0 groups pin \(CLK\), not one"),
    ("missing_max_transition.lib", "pin CLK of clad_cmldiv2_1 has 0 max_transition values"),
    ("garbled_max_transition.lib", "max_transition of clad_cmldiv2_1 pin CLK is '0.9ns', not a number"),
    ("absent.lib", "cannot read the Liberty"),
])
def test_a_missing_or_garbled_liberty_fails(name, says):
    with pytest.raises(BenchError, match=says):
        division.max_transition(CASES / name)


@pytest.mark.parametrize("change, says", [
    (("cell (clad_cmldiv2_1)", "cell (clad_cmldiv2_2)"), r"0 groups cell \(clad_cmldiv2_1\)"),
    (("max_transition : 0.9;", "max_transition : 0;"), "is 0, not a positive time"),
    (("max_transition : 0.9;", "max_transition : -0.9;"), "is -0.9, not a positive time"),
    (("max_transition : 0.9;", "max_transition : nan;"), "is nan, not a positive time"),
    (("max_transition : 0.9;", "max_transition : 0.9;\n      max_transition : 0.8;"), "has 2 max_transition"),
    (('time_unit : "1ns";', 'time_unit : "1ps";'), "gives times in 1ps"),
    (("      direction : output;", "      direction output;"), "is no attribute"),
    (('function : "IQ";', 'function : "IQ"'), "has no closing ';'"),
    (("area : 241.92;", "area : 241.92; }"), "a '}' closes no group"),
    (("    pin (IB) {\n      direction : input;\n    }\n  }\n}\n", "    pin (IB) {\n"),
     r"the file ends inside group pin \(IB\)"),
    (('function : "IQ";', 'function : "IQ;'), "a string is not closed"),
])
def test_a_liberty_that_does_not_read_fails(tmp_path, change, says):
    text = (CASES / "clad_typ_1p20V_25C.lib").read_text()
    assert text.count(change[0]) == 1
    (tmp_path / "changed.lib").write_text(text.replace(*change))
    with pytest.raises(BenchError, match=says):
        division.max_transition(tmp_path / "changed.lib")


def test_the_committed_liberty_of_each_corner_reads():
    for corner in CONFIG["corner"]:
        assert division.max_transition(division.liberty_path(corner["name"])) > 0


# decks

NETLIST = """* cells
.subckt clad_cmldiv2_1 I Q CLK IB VDD VSS
XRM1 VDD MP VDD rhigh w=0.5e-6 l=3.2e-6
XMX1 MN MP MH VSS sg13_lv_nmos w=1.0u l=0.13u
XSX1 SN SP SH VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def settings(tmp_path, text=NETLIST):
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text(".temp 25\n")
    return {"vdd": VDD, "folder": tmp_path / "run", "header": tmp_path / "header.spice",
            "netlist": tmp_path / "cells.spice", "corner": "typ_1p20V_25C"}


def environ_for(tmp_path, text=NETLIST):
    found = settings(tmp_path, text)
    return {"SIGNOFF_CORNER": found["corner"], "SIGNOFF_DIR": str(found["folder"]),
            "SIGNOFF_HEADER": str(found["header"]), "SIGNOFF_NETLIST": str(found["netlist"]), "SIGNOFF_VDD": "1.2"}


CASE = {case.name: case for case in division.CASES}


def test_the_buffered_and_ramped_decks(tmp_path):
    ports = ["i", "q", "clk", "ib", "vdd", "vss"]
    buffered = division.deck(CASE["buffered_1ghz"], ports, settings(tmp_path), 0.9)
    assert "vin in 0 pulse(0 1.2 0 30p 30p 470p 1000p)\nxbuffer clk in vdd 0 sg13g2_buf_4\n" in buffered
    assert "xdut i q clk ib vdd_dut 0 clad_cmldiv2_1" in buffered
    assert "vdut vdd_dut 0 1.2\ni1 vdd_dut ib 20u" in buffered
    assert "xloadi loadi i vdd 0 sg13g2_inv_1\nxloadq loadq q vdd 0 sg13g2_inv_1" in buffered
    assert "tran 25p 40000p" in buffered and ".options method=gear reltol=1e-4" in buffered
    assert "wrdata out.txt v(i) v(q) v(xdut.mp) v(xdut.mn) v(xdut.sp) v(xdut.sn)" in buffered
    ramped = division.deck(CASE["ramp_250mhz"], ports, settings(tmp_path), 0.9)
    assert "vin in 0 pulse(0 1.2 0 1500p 1500p 500p 4000p)\nrsource in clk 50\n" in ramped
    assert "xbuffer" not in ramped and "tran 100p 160000p" in ramped


@pytest.mark.parametrize("transition, fits", [(1.19, True), (1.21, False)])
def test_a_ramp_just_longer_than_half_a_period_fails(transition, fits):
    if fits:
        assert division.ramp_ps(CASE["ramp_250mhz"], transition) == pytest.approx(1983.33, abs=0.01)
    else:
        with pytest.raises(BenchError, match="does not fit in half of ramp_250mhz's period"):
            division.ramp_ps(CASE["ramp_250mhz"], transition)
    assert division.ramp_ps(CASE["buffered_250mhz"], transition) == division.BUFFERED_EDGE_PS


def test_a_cell_without_a_latch_net_fails():
    _, body = check_cells(NETLIST.replace("XSX1 SN SP", "XSX1 SN SQ"))
    with pytest.raises(BenchError, match="has no net SP, which the bench reads"):
        division.check_nets(body)


def copied(name):
    """A stand-in for ngspice that writes one of the cases' waveform files."""

    def simulate(folder, deck):
        shutil.copyfile(CASES / name, folder / "out.txt")
        return ""

    return simulate


@pytest.mark.parametrize("name, says", [("garbled_out.txt", "not a number"),
                                        ("short_out.txt", "runs from 0 to 10 ns, short of")])
def test_a_garbled_or_short_waveform_file_fails(tmp_path, monkeypatch, name, says):
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", copied(name))
    case = CASE["buffered_1ghz"]
    with pytest.raises(BenchError, match=says):
        waves = division.simulate(case, ["i", "q", "clk", "ib", "vdd", "vss"], settings(tmp_path), 0.9)
        division.judge(case, waves, VDD)


def test_a_failed_ngspice_run_fails(tmp_path, monkeypatch):
    def failed(folder, deck):
        raise spice.SpiceError("ngspice exited with 1")

    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", failed)
    with pytest.raises(BenchError, match="clad_cmldiv2_1, ramp_250mhz: ngspice exited with 1"):
        division.simulate(CASE["ramp_250mhz"], ["i", "q", "clk", "ib", "vdd", "vss"], settings(tmp_path), 0.9)


# the whole bench on a stand-in for ngspice

def ideal_ngspice(stuck=()):
    """Divided I and Q at each deck's clock, I held low in the named cases, and latch nets split by 0.4 V in
    the master and 0.3 V in the slave."""

    def simulate(folder, deck):
        text = (folder / deck).read_text()
        name = re.match(r"\* clad_cmldiv2_1 dividing (\w+)", text).group(1)
        period = float(re.search(r"pulse\(.* (\S+)p\)", text).group(1)) * 1e-12
        waves = divider(period, lag=0.1 * period)
        if name in stuck:
            waves["i"] = Waveform(waves["i"].time, [0.0] * len(waves["i"].time), "i")
        columns = [waves["i"].value, waves["q"].value] + [[level] * len(waves["i"].time)
                                                          for level in (0.8, 1.2, 0.9, 1.2)]
        rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(waves["i"].time, *columns)]
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return ""

    return simulate


def run_main(tmp_path, monkeypatch, capsys, environ=None, stuck=(), simulate=None):
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", simulate or ideal_ngspice(stuck))
    monkeypatch.setattr(division, "LIBERTY_FOLDER", CASES)
    status = division.main(environ or environ_for(tmp_path))
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_the_bench_prints_each_cases_figures(tmp_path, monkeypatch, capsys):
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, stuck=("buffered_1ghz",))
    assert status == 0, notes
    assert list(figures) == [f"{case.name}_{figure}" for case in division.CASES for figure in ("faults", "split_v")]
    assert figures["buffered_250mhz_faults"] == "0" and figures["ramp_250mhz_faults"] == "0"
    assert figures["buffered_1ghz_faults"] == "15"
    assert all(float(figures[f"{case.name}_split_v"]) == pytest.approx(0.3) for case in division.CASES)
    assert "buffered_1ghz at typ_1p20V_25C: 15 faults (15 periods of I, 0 of Q, 0 runts, 0 crossings" in notes
    assert "least split 300.0 mV in the slave" in notes
    assert "CLK ramps of 1.5 ns from max_transition 0.9 ns in clad_typ_1p20V_25C.lib" in notes
    assert "division: typ_1p20V_25C, 3 runs in" in notes
    for case in division.CASES:
        assert (tmp_path / "run" / case.name / "run.sp").is_file()


def test_every_row_reads_a_case_that_the_bench_prints():
    names = {f"division.{case.name}_faults" for case in division.CASES}
    assert len(ROWS) == 4 and all(row["figure"] in names and row["max"] == 0 for row in ROWS)
    bench = next(bench for bench in CONFIG["bench"] if bench["name"] == "division")
    assert bench["cell"] == [division.CELL, division.BUFFER, division.INVERTER]


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_NETLIST"])
def test_a_missing_environment_variable_fails(tmp_path, monkeypatch, capsys, missing):
    environ = environ_for(tmp_path)
    del environ[missing]
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, environ)
    assert status == 1 and figures == {}
    assert f"division: error: not set: {missing}" in notes


def test_a_corner_without_a_liberty_fails(tmp_path, monkeypatch, capsys):
    environ = environ_for(tmp_path) | {"SIGNOFF_CORNER": "fast_1p32V_m40C"}
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, environ)
    assert status == 1 and figures == {}
    assert "division: error: cannot read the Liberty" in notes


def test_a_netlist_without_the_kit_buffer_fails(tmp_path, monkeypatch, capsys):
    environ = environ_for(tmp_path, NETLIST.replace("sg13g2_buf_4", "sg13g2_buf_2"))
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, environ)
    assert status == 1 and figures == {}
    assert "division: error: no .subckt sg13g2_buf_4" in notes


def test_a_garbled_waveform_fails_the_bench(tmp_path, monkeypatch, capsys):
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, simulate=copied("garbled_out.txt"))
    assert status == 1 and figures == {}
    assert re.search(r"division: error: clad_cmldiv2_1, \w+: \S+out.txt:3: not a number", notes)


# one case on the schematic and the kit's cells

def kit_cells():
    text = kit.kit_path(KIT_NETLIST).read_text()
    return "\n".join(re.search(rf"^\.subckt {cell} .*?^\.ends\b.*?$", text, re.M | re.S | re.I).group(0)
                     for cell in (division.BUFFER, division.INVERTER))


def test_the_schematic_divides_1_ghz_at_the_typical_corner(tmp_path):
    corner = spice.corner("typ_1p20V_25C")
    found = settings(tmp_path, SCHEMATIC.read_text() + "\n" + kit_cells() + "\n")
    found["header"].write_text(corner.model_lines() + f".param vdd={corner.vdd:g}\n")
    ports, body = check_cells(found["netlist"].read_text())
    division.check_nets(body)
    case = CASE["buffered_1ghz"]
    result = division.judge(case, division.simulate(case, ports, found, 1.0), corner.vdd)
    assert result.faults.total == 0
    assert 0.1 < result.split.volts < corner.vdd

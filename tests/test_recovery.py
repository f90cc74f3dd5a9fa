import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from clad import kit, recovery, spice
from clad.bench import BenchError
from clad.characterise.waveform import Waveform
from clad.recovery import Start, Unsettled

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "recovery"
VDD = 1.08
PERIOD = 1e-9 / recovery.CLOCK_GHZ


# cycle counter

def test_a_sequence_that_never_reaches_the_loop_raises():
    with pytest.raises(Unsettled, match="never enters its loop in 12 cycles"):
        recovery.cycles_to_loop("11", ["11"] * 12, 1)
    with pytest.raises(Unsettled, match="never enters"):
        recovery.cycles_to_loop("10", ["11", "10"] * 6, 0)


def test_entry_after_one_and_after_three_cycles():
    assert recovery.cycles_to_loop("11", ["10", "00", "01", "10", "00", "01"], 1) == 1
    assert recovery.cycles_to_loop("11", ["11", "11", "10", "00", "01", "10"], 1) == 3
    assert recovery.cycles_to_loop("10", ["11", "10", "00", "01", "00", "01"], 0) == 3


def test_a_start_in_its_loop_counts_zero():
    assert recovery.cycles_to_loop("01", ["10", "00", "01"], 1) == 0
    assert recovery.cycles_to_loop("00", ["01", "00"], 0) == 0


def test_a_sequence_that_enters_and_leaves_raises():
    with pytest.raises(Unsettled, match="leaves its loop at cycle 4, 01 to 11"):
        recovery.cycles_to_loop("11", ["10", "00", "01", "11", "10", "00", "01", "10"], 1)
    # 10 follows 01 at MC high but not at MC low
    with pytest.raises(Unsettled, match="leaves its loop at cycle 2, 01 to 10"):
        recovery.cycles_to_loop("00", ["01", "10", "00", "01"], 0)


def test_an_entry_without_one_whole_loop_after_it_raises():
    assert recovery.cycles_to_loop("11", ["11", "10", "00", "01", "10"], 1) == 2
    with pytest.raises(Unsettled, match="too late to show one whole loop"):
        recovery.cycles_to_loop("11", ["11", "10", "00", "01"], 1)


def test_a_state_that_is_not_two_bits_is_an_error():
    with pytest.raises(BenchError, match="no register state"):
        recovery.cycles_to_loop("00", ["01", "1x", "01"], 0)
    with pytest.raises(BenchError, match="not 0 or 1"):
        recovery.cycles_to_loop("00", ["01", "00"], 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_count_over_starts_in_either_order(order):
    counts = [(Start("11", 1), 2), (Start("10", 0), 5)]
    assert recovery.largest(dict(counts[index] for index in order)) == (Start("10", 0), 5)


def test_no_count_is_an_error():
    with pytest.raises(BenchError, match="no start was counted"):
        recovery.largest({})


# state read, band 0.216 V to 0.864 V at 1.08 V

@pytest.mark.parametrize("volts, level", [(0.215, 0), (0.865, 1), (0.0, 0), (VDD, 1)])
def test_a_level_outside_the_band_reads(volts, level):
    assert recovery.bit(volts, VDD, "AB", 1e-9) == level


@pytest.mark.parametrize("volts", [0.217, 0.54, 0.863])
def test_a_level_inside_the_band_raises(volts):
    with pytest.raises(BenchError, match="between 20% and 80% of VDD"):
        recovery.bit(volts, VDD, "QB", 1e-9)


def test_the_state_is_the_complement_of_the_stage_3_nodes():
    flat = lambda volts, name: Waveform([0.0, 2e-9], [volts, volts], name)
    assert recovery.read_state({"ab": flat(0.0, "ab"), "qb": flat(VDD, "qb")}, VDD, 1e-9) == "10"
    with pytest.raises(BenchError, match="QB is at 0.600 V"):
        recovery.read_state({"ab": flat(0.0, "ab"), "qb": flat(0.6, "qb")}, VDD, 1e-9)


# state table

def test_the_case_table_is_read_and_predicts_each_start():
    table = recovery.read_state_table(CASES / "state_table.rst")
    assert len(table) == 8
    assert table[("11", 1)] == "10" and table[("10", 0)] == "00"
    predicted = {start: recovery.predicted_cycles(table, start) for start in recovery.STARTS}
    assert predicted == {Start("00", 1): 0, Start("01", 1): 0, Start("10", 1): 0, Start("11", 1): 1,
                         Start("00", 0): 0, Start("01", 0): 0, Start("10", 0): 1, Start("11", 0): 1}


def test_a_table_with_a_self_loop_or_a_broken_loop_predicts_no_count():
    table = recovery.read_state_table(CASES / "state_table.rst")
    assert recovery.predicted_cycles({**table, ("11", 1): "11"}, Start("11", 1)) is None
    assert recovery.predicted_cycles({**table, ("10", 1): "01"}, Start("00", 1)) is None
    assert recovery.predicted_cycles({**table, ("10", 0): "11", ("11", 0): "10"}, Start("11", 0)) is None


@pytest.mark.parametrize("name, message", [
    ("state_table_missing_row.rst", "lacks 10 at MC 0"),
    ("state_table_garbled.rst", "row 4 has 2 cells"),
    ("no_such_table.rst", "cannot read the state table"),
])
def test_an_incomplete_garbled_or_missing_table_fails(name, message):
    with pytest.raises(BenchError, match=message):
        recovery.read_state_table(CASES / name)


def test_another_table_that_does_not_parse_is_left_alone(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text((CASES / "state_table.rst").read_text().replace("   * - Port", "   a stray line\n\n   * - Port"))
    assert len(recovery.read_state_table(path)) == 8


def test_a_doubled_row_or_an_unknown_value_fails(tmp_path):
    text = (CASES / "state_table.rst").read_text()
    row = "   * - 1\n     - 11\n     - 10\n"
    cases = {
        "doubled": (text.replace(row, row + row), "given twice"),
        "state": (text.replace(row, "   * - 1\n     - 11\n     - 12\n"), "'12', which is no state"),
        "mode": (text.replace(row, "   * - high\n     - 11\n     - 10\n"), "MC 'high'"),
        "header": (text.replace("     - Next state", "     - Next"), "0 list-tables headed"),
        "stray": (text.replace("   :header-rows: 1\n\n   * - MC", "   :header-rows: 1\n   stray words\n\n   * - MC"),
                  "a line that is no row: 'stray words'"),
        "two": (text + "\n" + text[text.index(".. list-table::"):text.index("Ports")], "2 list-tables headed"),
    }
    for name, (changed, message) in cases.items():
        path = tmp_path / f"{name}.rst"
        path.write_text(changed)
        with pytest.raises(BenchError, match=message):
            recovery.read_state_table(path)


# deck and netlist

NETLIST = (ROOT / "cells" / "clad_dmp23_1.spice").read_text() + """
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def test_the_deck_sets_the_start_and_drives_mc():
    ports = recovery.check_cells(NETLIST)
    settings = {"vdd": VDD, "header": Path("h.spice"), "netlist": Path("c.spice")}
    text = recovery.deck(Start("10", 1), ports, settings)
    assert "xdut q clk mc vdd 0 clad_dmp23_1" in text
    assert "vmc mc 0 1.08" in text
    assert ".ic v(xdut.ab)=0 v(xdut.a)=1.08 v(xdut.qb)=1.08 v(xdut.s)=0 v(q)=0" in text
    assert "vin in 0 pulse(0 1.08 500p 20p 20p 480p 1000p)" in text
    assert re.search(r"^tran 25p 12500p$", text, re.MULTILINE)
    assert "vmc mc 0 0" in recovery.deck(Start("10", 0), ports, settings)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sg13g2_buf_4 X", "sg13g2_buf_2 X"), "no .subckt sg13g2_buf_4"),
    (lambda text: text.replace("sg13g2_inv_1 Y A", "sg13g2_inv_1 A Y"), "sg13g2_inv_1 has ports a y vdd vss"),
    (lambda text: text.replace("subckt clad_dmp23_1", "subckt clad_dmp23_2"), "no .subckt clad_dmp23_1"),
    (lambda text: text.replace("Q CLK MC VDD", "Q CLK VDD"), "no port mc"),
    (lambda text: text.replace("Q CLK MC VDD", "Q CLK MC MODE VDD"), "port mode, which the bench does not drive"),
    (lambda text: re.sub(r"\bS\b", "SB", text), "no net s"),
])
def test_an_unusable_netlist_fails(change, message):
    with pytest.raises(BenchError, match=message):
        recovery.check_cells(change(NETLIST))


# ngspice output

def settings_in(tmp_path):
    return {"vdd": VDD, "folder": tmp_path / "run", "header": tmp_path / "h.spice",
            "netlist": tmp_path / "c.spice", "corner": "slow_1p08V_125C"}


def test_a_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    ports = recovery.check_cells(NETLIST)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", lambda folder, deck: "")
    with pytest.raises(BenchError, match="start 00 at MC 1: .*ngspice wrote no such file"):
        recovery.run_start(Start("00", 1), ports, settings_in(tmp_path))

    def garbled(folder, deck):
        (folder / "out.txt").write_text("0 1.08 0.0\n1e-12 1.08 abc\n")
        return ""

    monkeypatch.setattr(spice, "simulate", garbled)
    with pytest.raises(BenchError, match="not a number"):
        recovery.run_start(Start("00", 1), ports, settings_in(tmp_path))

    def short(folder, deck):
        (folder / "out.txt").write_text("0 1.08 1.08\n1e-9 1.08 1.08\n")
        return ""

    monkeypatch.setattr(spice, "simulate", short)
    with pytest.raises(BenchError, match="lies outside the run"):
        recovery.run_start(Start("00", 1), ports, settings_in(tmp_path))


# whole bench on an ideal state machine in place of ngspice

def correct(state, mc):
    a, b = int(state[0]), int(state[1])
    return f"{b & mc}{int(not a and not b)}"


def self_loop(state, mc):
    return "11" if (state, mc) == ("11", 1) else correct(state, mc)


def ideal_ngspice(next_state, undecided_after=None, ignored_start=None):
    """A stand-in for spice.simulate that writes AB and QB of the machine next_state from the deck's start."""
    def simulate(folder, deck):
        text = (folder / deck).read_text()
        mc = int(float(re.search(r"^vmc mc 0 (\S+)$", text, re.MULTILINE).group(1)) > VDD / 2)
        levels = dict(re.findall(r"v\((xdut\.\w+)\)=(\S+)", text))
        state = f"{int(float(levels['xdut.ab']) < VDD / 2)}{int(float(levels['xdut.qb']) < VDD / 2)}"
        if state == ignored_start:
            state = "00"
        rows = []
        for cycle in range(recovery.CYCLES + 1):
            for offset in (0.0, 0.55):
                ab = VDD * (1 - int(state[0]))
                if undecided_after is not None and cycle > undecided_after:
                    ab = VDD / 2
                rows.append(f"{(cycle + offset) * PERIOD:.6e} {ab:.6e} {VDD * (1 - int(state[1])):.6e}")
            state = next_state(state, mc)
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return ""
    return simulate


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    return {"SIGNOFF_CORNER": "slow_1p08V_125C", "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.08"}


def run_main(environ, table=CASES / "state_table.rst"):
    out, notes = io.StringIO(), io.StringIO()
    status = recovery.main(environ, table, out, notes)
    return status, out.getvalue(), notes.getvalue()


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_the_bench_prints_the_most_cycles(signoff_environment, monkeypatch):
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(correct))
    status, out, notes = run_main(signoff_environment)
    assert status == 0, notes
    assert figures(out) == {"cycles_max": 1, "table_disagreements": 0}
    assert "recovery: start 11 at MC 1: 10 00 01 10 00 01 10 00 01 10 00 01, 1 cycles" in notes
    assert "recovery: start 11 at MC 1: waveform 1 cycles, state table 1 cycles\n" in notes


def test_a_start_that_never_settles_fails_on_a_figure(signoff_environment, monkeypatch):
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(self_loop))
    status, out, notes = run_main(signoff_environment)
    assert status == 0, notes
    assert figures(out) == {"cycles_max": recovery.CYCLES + 1, "table_disagreements": 1}
    assert "never enters its loop in 12 cycles, counted as 13" in notes
    assert "start 11 at MC 1: waveform not settled, state table 1 cycles, which disagree" in notes


def test_an_undecided_level_stops_the_bench(signoff_environment, monkeypatch):
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(correct, undecided_after=5))
    status, out, notes = run_main(signoff_environment)
    assert status == 1
    assert out == ""
    assert "between 20% and 80% of VDD" in notes


def test_a_start_that_the_ic_does_not_set_stops_the_bench(signoff_environment, monkeypatch):
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(correct, ignored_start="11"))
    status, out, notes = run_main(signoff_environment)
    assert status == 1 and out == ""
    assert "start 11 at MC 1: the cell shows 00 before the first edge" in notes


@pytest.mark.parametrize("spoil, message", [
    (lambda environ, tmp: environ.pop("SIGNOFF_NETLIST"), "not set: SIGNOFF_NETLIST"),
    (lambda environ, tmp: Path(environ["SIGNOFF_HEADER"]).unlink(), "no header file"),
    (lambda environ, tmp: Path(environ["SIGNOFF_NETLIST"]).write_text(NETLIST.replace("sg13g2_inv_1", "inv")),
     "no .subckt sg13g2_inv_1"),
])
def test_missing_inputs_stop_the_bench(signoff_environment, monkeypatch, tmp_path, spoil, message):
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(correct))
    spoil(signoff_environment, tmp_path)
    status, out, notes = run_main(signoff_environment)
    assert status == 1 and out == ""
    assert message in notes


def test_a_missing_table_stops_the_bench(signoff_environment, monkeypatch):
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(correct))
    status, out, notes = run_main(signoff_environment, CASES / "no_such_table.rst")
    assert status == 1 and out == ""
    assert "cannot read the state table" in notes


def test_ngspice_missing_from_path_stops_the_bench(signoff_environment, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out, notes = run_main(signoff_environment)
    assert status == 1 and out == ""
    assert "'ngspice' is not on PATH" in notes


# the bench itself on the schematic, at the slow corner

CORNER = "slow_1p08V_125C"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCHEMATIC = ROOT / "cells" / "clad_dmp23_1.spice"
SELF_LOOP = CASES / "clad_dmp23_1_self_loop.spice"
SELF_LOOP_PATCH = ROOT / "tests" / "faults" / "prescaler_self_loop.patch"


def kit_cells():
    path = kit.kit_path(KIT_NETLIST)
    text = path.read_text()
    blocks = []
    for cell in (recovery.BUFFER, recovery.INVERTER):
        found = re.search(rf"^\.subckt {cell} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            pytest.fail(f"no {cell} in {path}")
        blocks.append(found.group(0))
    return "\n".join(blocks)


def bench_on(tmp_path, schematic):
    """Run python -m clad.recovery as signoff would, from a root that holds the case state table."""
    # CI runs pytest before signoff, so the header comes from the corner of the limits file
    # and the two kit cells from the kit's own netlist rather than from a signoff run.
    corner = spice.corner(CORNER)
    header = tmp_path / "header.spice"
    header.write_text(corner.model_lines() + f".param vdd={corner.vdd:g}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.read_text() + "\n" + kit_cells() + "\n")
    (tmp_path / "doc").mkdir()
    shutil.copyfile(CASES / "state_table.rst", tmp_path / recovery.STATE_TABLE)
    environ = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_DIR=str(tmp_path / "run"),
                   SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=f"{corner.vdd:g}")
    result = subprocess.run([sys.executable, "-m", "clad.recovery"], cwd=tmp_path, env=environ,
                            capture_output=True, text=True)
    return result.returncode, figures(result.stdout), result.stderr


def test_the_self_loop_case_is_the_schematic_with_the_fault_patch(tmp_path):
    for path in (SCHEMATIC, ROOT / "clad" / "cells" / "dmp23.py"):
        copy = tmp_path / path.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy)
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(SELF_LOOP_PATCH)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (tmp_path / SCHEMATIC.relative_to(ROOT)).read_text().splitlines()
    case = SELF_LOOP.read_text().splitlines()
    assert case[0].startswith("* deliberate test bug: ")
    assert case[1:] == patched[1:]


def test_the_schematic_settles_within_one_cycle(tmp_path):
    status, found, notes = bench_on(tmp_path, SCHEMATIC)
    assert status == 0, notes
    assert found == {"cycles_max": 1, "table_disagreements": 0}
    assert len(list((tmp_path / "run").glob("start_*/out.txt"))) == len(recovery.STARTS)


def test_a_schematic_whose_state_11_maps_to_itself_fails_the_row(tmp_path):
    status, found, notes = bench_on(tmp_path, SELF_LOOP)
    assert status == 0, notes
    assert found["cycles_max"] > 3
    assert found["table_disagreements"] == 1
    assert "recovery: start 11 at MC 1: 11 11 11 11 11 11 11 11 11 11 11 11, never enters" in notes
    # at MC low the change sends 11 to 01 rather than 00, still one cycle from the loop
    assert "recovery: start 11 at MC 0: 01 00 01 00 01 00 01 00 01 00 01 00, 1 cycles" in notes

import re

import pytest

from clad import speed, spice
from clad.bench import BenchError
from clad.characterise.waveform import Waveform

VDD = 1.2
PERIOD = 1e-9
START = speed.SETTLE_CYCLES * PERIOD
CYCLES = speed.COUNT_CYCLES
PRESCALER = next(subject for subject in speed.SUBJECTS if subject.label == "dmp23")


def square(levels, period=PERIOD, edge=20e-12):
    """Q held at each level for one input period, with straight edges between."""
    time, value = [0.0], [levels[0] * VDD]
    for index, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        t = index * period
        time += [t - edge / 2, t + edge / 2]
        value += [before * VDD, after * VDD]
    time.append(len(levels) * period)
    value.append(levels[-1] * VDD)
    return Waveform(time, value, "q")


def pattern(cycle, total=speed.SETTLE_CYCLES + CYCLES + 1):
    return [cycle[k % len(cycle)] for k in range(total)]


# division criterion

def test_division_by_two_passes():
    assert speed.divides(square(pattern([0, 1])), VDD, PERIOD, START, CYCLES)


def test_division_by_one_and_by_three_fail():
    fast = square(pattern([0, 1]), period=PERIOD / 2)
    assert not speed.divides(fast, VDD, PERIOD, START, CYCLES)
    assert not speed.divides(square(pattern([0, 0, 1])), VDD, PERIOD, START, CYCLES)
    assert not speed.divides(square(pattern([0, 1, 1])), VDD, PERIOD, START, CYCLES)


def test_a_missing_edge_fails():
    levels = pattern([0, 1])
    levels[speed.SETTLE_CYCLES + 5] = 0
    assert not speed.divides(square(levels), VDD, PERIOD, START, CYCLES)


def test_a_runt_below_eighty_percent_fails_and_a_full_swing_passes():
    for peak, expected in ((0.79, False), (0.81, True)):
        levels = pattern([0, 1])
        swing = [peak if level else 0 for level in levels]
        assert speed.divides(square(swing), VDD, PERIOD, START, CYCLES) is expected


def test_a_fall_that_stops_above_twenty_percent_fails():
    levels = pattern([0, 1])
    levels[speed.SETTLE_CYCLES + 4] = 0.5
    assert not speed.divides(square(levels), VDD, PERIOD, START, CYCLES)


def test_division_by_three_passes_on_its_own_count():
    cycles = PRESCALER.cycles
    levels = pattern([0, 0, 1], total=speed.SETTLE_CYCLES + cycles + 1)
    assert speed.divides(square(levels), VDD, PERIOD, START, cycles, 3)
    assert not speed.divides(square(levels), VDD, PERIOD, START, cycles, 2)


def test_a_period_of_two_where_three_is_asked_fails():
    cycles = PRESCALER.cycles
    levels = pattern([0, 1], total=speed.SETTLE_CYCLES + cycles + 1)
    assert not speed.divides(square(levels), VDD, PERIOD, START, cycles, 3)
    slow = pattern([0, 0, 0, 1], total=speed.SETTLE_CYCLES + cycles + 1)
    assert not speed.divides(square(slow), VDD, PERIOD, START, cycles, 3)


def test_a_missing_edge_in_division_by_three_fails():
    cycles = PRESCALER.cycles
    levels = pattern([0, 0, 1], total=speed.SETTLE_CYCLES + cycles + 1)
    assert levels[speed.SETTLE_CYCLES + 6] == 1
    levels[speed.SETTLE_CYCLES + 6] = 0
    assert not speed.divides(square(levels), VDD, PERIOD, START, cycles, 3)


def test_a_runt_in_division_by_three_fails_and_a_full_swing_passes():
    cycles = PRESCALER.cycles
    for peak, expected in ((0.79, False), (0.81, True)):
        levels = pattern([0, 0, 1], total=speed.SETTLE_CYCLES + cycles + 1)
        assert levels[speed.SETTLE_CYCLES + 3] == 1
        levels[speed.SETTLE_CYCLES + 3] = peak
        assert speed.divides(square(levels), VDD, PERIOD, START, cycles, 3) is expected


def test_every_subject_counts_whole_output_periods():
    for subject in speed.SUBJECTS:
        assert subject.cycles % subject.ratio == 0 and subject.cycles >= speed.COUNT_CYCLES
    assert [subject.cycles for subject in speed.SUBJECTS if subject.ratio == 2] == [16] * 4
    assert PRESCALER.cycles == 18
    with pytest.raises(BenchError, match="17 counted cycles"):
        speed.divides(square(pattern([0, 0, 1])), VDD, PERIOD, START, 17, 3)


def test_the_output_period_comes_from_its_own_crossings():
    wave = square(pattern([0, 1]))
    assert speed.output_period(wave, VDD, START, START + CYCLES * PERIOD) == pytest.approx(2 * PERIOD)
    with pytest.raises(BenchError, match="1 times"):
        speed.output_period(wave, VDD, START, START + 2 * PERIOD)


# search

def search(threshold):
    found = speed.Search()
    asked = []
    while (ghz := found.next_frequency()) is not None:
        asked.append(ghz)
        found.record(ghz <= threshold)
    return found.result, asked


def test_the_search_takes_its_fixed_steps_and_keeps_a_passing_frequency():
    result, asked = search(2.2)
    assert len(asked) == 2 + speed.STEPS
    assert asked[:2] == [speed.LOWEST_GHZ, speed.HIGHEST_GHZ]
    assert 2.2 / 1.012 < result <= 2.2


def test_division_just_past_the_top_of_the_range_fails_the_search():
    with pytest.raises(BenchError, match="top of the search range"):
        search(speed.HIGHEST_GHZ * 1.001)
    result, _ = search(speed.HIGHEST_GHZ * 0.999)
    assert result < speed.HIGHEST_GHZ


def test_no_division_at_the_bottom_fails_the_search():
    with pytest.raises(BenchError, match="bottom of the search range"):
        search(speed.LOWEST_GHZ * 0.999)


def test_a_failing_point_below_the_highest_passing_one_lowers_the_figure_in_either_order():
    tried = {0.5: True, 8.0: False, 2.0: True, 3.4: True, 3.5: False, 3.06: False, 2.72: True}
    assert speed.highest_dividing(tried) == 2.72
    assert speed.highest_dividing(dict(reversed(tried.items()))) == 2.72
    two = {2.72: True, 3.06: False, 2.9: False, 2.8: True, 3.4: True}
    assert speed.highest_dividing(two) == 2.8
    assert speed.highest_dividing(dict(reversed(two.items()))) == 2.8
    assert speed.highest_dividing({0.5: True, 2.0: True, 3.4: True, 3.5: False}) == 3.4
    with pytest.raises(BenchError, match="no tried frequency below 0.5 GHz divides"):
        speed.highest_dividing({0.5: False, 2.0: True})
    with pytest.raises(BenchError):
        speed.highest_dividing({})


def fmax_with_window(tmp_path, monkeypatch, low, high):
    """fmax and the tried frequencies of a subject that divides up to 3.4 GHz except between low and high."""
    passes = lambda ghz: ghz <= 3.4 and not low < ghz < high
    found = bench(tmp_path)
    tried = []
    monkeypatch.setattr(found, "passes", lambda subject, ghz, name: tried.append(ghz) or passes(ghz))
    return found.fmax(speed.SUBJECTS[0]), tried, passes


@pytest.mark.parametrize("window", [(2.9, 3.2), (3.15, 3.25)])
def test_a_failing_window_below_the_bisections_result_is_found(tmp_path, monkeypatch, capsys, window):
    low, high = window
    fmax, tried, passes = fmax_with_window(tmp_path, monkeypatch, low, high)
    bisected = max(ghz for ghz in tried if passes(ghz) and ghz > high)
    assert len(tried) == 2 + speed.STEPS + len(speed.CHECK_SHARES)
    assert fmax <= low < bisected
    assert all(passes(ghz) for ghz in tried if ghz <= fmax)
    assert "fails at" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason="the checks try fixed shares of the bisection's result, 1% to 10% apart,"
                                       " so a failing window between two of them is not tried")
def test_a_failing_window_between_two_checked_shares_is_found(tmp_path, monkeypatch):
    fmax, _, _ = fmax_with_window(tmp_path, monkeypatch, 3.2, 3.3)
    assert fmax <= 3.2


def test_without_a_failing_window_the_bisections_result_stands(tmp_path, monkeypatch):
    found = bench(tmp_path)
    monkeypatch.setattr(found, "passes", lambda subject, ghz, name: ghz <= 3.4)
    assert 3.4 / 1.012 < found.fmax(speed.SUBJECTS[0]) <= 3.4


def test_the_least_over_corners_in_either_order():
    assert speed.least({"typ_1p20V_25C": 2.18, "slow_1p08V_125C": 1.33}) == ("slow_1p08V_125C", 1.33)
    assert speed.least({"slow_1p08V_125C": 1.33, "typ_1p20V_25C": 2.18}) == ("slow_1p08V_125C", 1.33)
    with pytest.raises(BenchError):
        speed.least({})


# netlist and ngspice output

NETLIST = """* cells
.subckt clad_tspcdiv2_1 Q CLK VDD VSS
X0 qb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
.subckt clad_tspcdff_1 Q D CLK VDD VSS
X0 x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Q x VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 net1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X0 net1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt clad_dmp23_1 Q CLK MC VDD VSS
X0 s MC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def bench(tmp_path, text=NETLIST):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return speed.Bench({"vdd": VDD, "folder": tmp_path / "work", "header": tmp_path / "header.sp",
                        "netlist": netlist, "corner": "typ_1p20V_25C"}, workers=1)


def test_each_cell_is_wired_for_its_feedback(tmp_path):
    found = bench(tmp_path)
    ports, nets = found.cells["dfrbp"]
    lines = speed.instances(speed.SUBJECTS[3], ports)
    assert lines[0] == "xdut q qn clk d vdd vdd_dut 0 sg13g2_dfrbp_1"
    assert "vfeedback d qn 0" in lines
    assert found.cells["tspcdff"][1] == ["x"]
    with pytest.raises(BenchError, match="port set_b"):
        speed.instances(speed.SUBJECTS[2], ["q", "clk", "d", "reset_b", "set_b", "vdd", "vss"])


def test_the_divider_feeds_itself_and_takes_no_d(tmp_path):
    found = bench(tmp_path)
    divider = speed.SUBJECTS[0]
    ports, nets = found.cells["tspcdiv2"]
    assert speed.instances(divider, ports) == [
        "xdut q clk vdd_dut 0 clad_tspcdiv2_1", "xbuffer clk in vdd 0 sg13g2_buf_4", "xload qload q vdd 0 sg13g2_inv_1"]
    assert nets == ["qb"]
    with pytest.raises(BenchError, match="has a port d"):
        speed.instances(divider, ["q", "d", "clk", "vdd", "vss"])
    with pytest.raises(BenchError, match="no port clk"):
        speed.instances(divider, ["q", "vdd", "vss"])


def test_the_prescaler_runs_with_mc_high_for_its_own_count(tmp_path):
    found = bench(tmp_path)
    ports, nets = found.cells["dmp23"]
    assert ports == ["q", "clk", "mc", "vdd", "vss"] and nets == ["qb", "s"]
    assert speed.instances(PRESCALER, ports)[0] == "xdut q clk vdd vdd_dut 0 clad_dmp23_1"
    text = speed.deck(PRESCALER, ports, {"vdd": VDD, "header": "h.sp", "netlist": "n.sp"}, 2.0, ["q"])
    assert text.startswith("* clad_dmp23_1 divided by 3 at 2 GHz")
    assert "tran 12.5p 13000p" in text
    with pytest.raises(BenchError, match="no .subckt clad_dmp23_1"):
        bench(tmp_path, NETLIST.replace("clad_dmp23_1", "clad_dmp23_2"))


def test_a_missing_reference_cell_stops_the_bench(tmp_path):
    with pytest.raises(BenchError, match="no .subckt sg13g2_buf_4"):
        bench(tmp_path, NETLIST.replace("sg13g2_buf_4", "sg13g2_buf_2"))


def test_a_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    found = bench(tmp_path)
    subject = speed.SUBJECTS[0]
    monkeypatch.setattr(spice, "simulate", lambda folder, deck: "")
    with pytest.raises(BenchError, match="ngspice wrote no such file"):
        found.run(subject, 1.0, "missing")

    def garbled(folder, deck):
        (folder / "out.txt").write_text("0 0.0 1e-6\n1e-12 abc 1e-6\n")
        return ""

    monkeypatch.setattr(spice, "simulate", garbled)
    with pytest.raises(BenchError, match="not a number"):
        found.run(subject, 1.0, "garbled")


# the whole bench on a stand-in for ngspice

def fake_ngspice(folder, deck):
    """Q that divides by the deck's ratio below 3.4 GHz, written as ngspice would, and 0.8 fF for every net."""
    text = (folder / deck).read_text()
    if deck == "capacitance.sp":
        return "\n".join(f"c{index} = 8.0e-01" for index in range(text.count("ac lin")))
    ratio = int(re.search(r"divided by (\d+)", text).group(1))
    period = float(re.search(r"pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)p\)", text).group(1)) * 1e-12
    stop = float(re.search(r"tran \S+ (\S+)p", text).group(1)) * 1e-12
    columns = len(re.search(r"wrdata out.txt (.*)", text).group(1).split()) - 1
    divides = period > 1e-9 / 3.4
    rows, t, index = [], 0.0, 0
    while t <= stop:
        level = VDD if divides and index % ratio == ratio - 1 else 0.0
        after = VDD if divides and (index + 1) % ratio == ratio - 1 else 0.0
        rows += [f"{t:.6e} " + f"{level:g} " * columns + "-1e-6",
                 f"{t + period - 20e-12:.6e} " + f"{level:g} " * columns + "-1e-6",
                 f"{t + period - 1e-12:.6e} " + f"{after:g} " * columns + "-1e-6"]
        t += period
        index += 1
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    return ""


def test_the_bench_prints_every_subject_with_the_prescaler_dividing_by_three(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "header.sp").write_text("* models\n")
    monkeypatch.setattr(spice, "simulate", fake_ngspice)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    environ = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_DIR": str(tmp_path / "work"),
               "SIGNOFF_HEADER": str(tmp_path / "header.sp"), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2"}
    assert speed.main(environ) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures)[:10] == [f"{subject.label}_{figure}" for subject in speed.SUBJECTS
                                  for figure in ("fmax_ghz", "energy_fj")]
    assert 3.3 < float(figures["dmp23_fmax_ghz"]) <= 3.4
    assert (tmp_path / "work" / "dmp23_search_9").is_dir()
    runs = sum(speed.planned_runs(subject) for subject in speed.SUBJECTS)
    assert f"speed: typ_1p20V_25C, {runs} runs in" in err

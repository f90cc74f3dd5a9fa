import math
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
CML = next(subject for subject in speed.SUBJECTS if subject.label == "cmldiv2")


def square(levels, period=PERIOD, edge=20e-12, delay=0.0):
    """Q held at each level for one input period, with straight edges between, delay after each period's end."""
    time, value = [0.0], [levels[0] * VDD]
    for index, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        t = index * period + delay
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
    assert [subject.cycles for subject in speed.SUBJECTS if subject.ratio == 2] == [16] * 5
    assert PRESCALER.cycles == 18
    with pytest.raises(BenchError, match="17 counted cycles"):
        speed.divides(square(pattern([0, 0, 1])), VDD, PERIOD, START, 17, 3)


# CML divider

def quarter_behind(levels, share=0.5):
    """Levels of I and the same levels delayed by a share of an input period, as Q."""
    return {"i": square(levels), "q": square(levels, delay=share * PERIOD)}


def test_outputs_in_quadrature_divide():
    assert speed.dividing(CML, quarter_behind(pattern([0, 1])), VDD, PERIOD, START)


def test_a_lag_just_inside_each_end_of_the_window_passes_and_just_outside_fails():
    stop = START + CYCLES * PERIOD
    for share, expected in ((0.24, False), (0.26, True), (0.74, True), (0.76, False)):
        waves = quarter_behind(pattern([0, 1]), share)
        assert speed.quadrature(waves["i"], waves["q"], VDD, PERIOD, START, stop) is expected


def test_swapped_inverted_in_phase_or_missing_q_fails_though_each_output_may_divide():
    waves = quarter_behind(pattern([0, 1]))
    swapped = {"i": waves["q"], "q": waves["i"]}
    inverted = {"i": waves["i"], "q": square(pattern([1, 0]), delay=PERIOD / 2)}
    in_phase = {"i": waves["i"], "q": square(pattern([0, 1]), delay=0.1 * PERIOD)}
    for case in (swapped, inverted, in_phase):
        assert all(speed.divides(wave, VDD, PERIOD, START, CYCLES) for wave in case.values())
        assert not speed.dividing(CML, case, VDD, PERIOD, START)
    flat = square([0] * (speed.SETTLE_CYCLES + CYCLES + 1))
    assert not speed.dividing(CML, {"i": waves["i"], "q": flat}, VDD, PERIOD, START)
    assert not speed.quadrature(flat, waves["q"], VDD, PERIOD, START, START + CYCLES * PERIOD)


def test_a_q_that_does_not_divide_fails_where_i_divides():
    waves = quarter_behind(pattern([0, 1]))
    fast = square(pattern([0, 1]), period=PERIOD / 2, delay=PERIOD / 4)
    runt = square([0.79 if level else 0 for level in pattern([0, 1])], delay=PERIOD / 2)
    for q in (fast, runt):
        assert speed.divides(waves["i"], VDD, PERIOD, START, CYCLES)
        assert not speed.dividing(CML, {"i": waves["i"], "q": q}, VDD, PERIOD, START)
    assert not speed.dividing(CML, {"i": runt, "q": waves["q"]}, VDD, PERIOD, START)


def test_the_static_share_of_the_energy():
    assert speed.static_share(200.0, 1.2, 240.0) == pytest.approx(1.0)
    assert speed.static_share(200.0, 1.2, 480.0) == pytest.approx(0.5)
    for energy in (0.0, -1.0, math.nan):
        with pytest.raises(BenchError, match="fJ per cycle"):
            speed.static_share(200.0, 1.2, energy)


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
.subckt clad_cmldiv2_1 I Q CLK IB VDD VSS
XMB IB IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XRM1 VDD MP VDD rhigh w=0.5e-6 l=3.2e-6
XMI2 MP SP MA VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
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


def test_the_cml_divider_takes_its_bias_and_loads_both_outputs(tmp_path):
    found = bench(tmp_path)
    ports, nets = found.cells["cmldiv2"]
    assert ports == ["i", "q", "clk", "ib", "vdd", "vss"] and nets == ["ma", "mp", "sp"]
    assert speed.instances(CML, ports) == [
        "xdut i q clk ib vdd_dut 0 clad_cmldiv2_1", "i1 vdd_dut ib 20u", "xbuffer clk in vdd 0 sg13g2_buf_4",
        "xload qload q vdd 0 sg13g2_inv_1", "xload_i iload i vdd 0 sg13g2_inv_1"]
    text = speed.deck(CML, ports, {"vdd": VDD, "header": "h.sp", "netlist": "n.sp"}, 1.0, list(CML.outputs))
    assert "wrdata out.txt v(i) v(q) i(vdut)" in text
    with pytest.raises(BenchError, match="no port ib"):
        speed.instances(CML, ["i", "q", "clk", "vdd", "vss"])
    with pytest.raises(BenchError, match="port ib, which the bench does not drive"):
        speed.instances(speed.SUBJECTS[0], ["q", "clk", "ib", "vdd", "vss"])
    with pytest.raises(BenchError, match="port i, which the bench does not drive"):
        speed.instances(speed.SUBJECTS[0], ["i", "q", "clk", "vdd", "vss"])


def written(waves):
    """A stand-in for ngspice that writes the given I and Q on one time base, and checks the fixture."""
    times = sorted(set(waves["i"].time) | set(waves["q"].time))

    def simulate(folder, deck):
        assert "i1 vdd_dut ib 20u" in (folder / deck).read_text()
        rows = [f"{t:.9e} {waves['i'].at(t):g} {waves['q'].at(t):g} -1e-6" for t in times]
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return ""

    return simulate


def test_the_cml_divider_is_judged_on_both_outputs(tmp_path, monkeypatch):
    found = bench(tmp_path)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    waves = quarter_behind(pattern([0, 1]))
    monkeypatch.setattr(spice, "simulate", written(waves))
    assert found.passes(CML, 1.0, "both")
    stopped = {"i": waves["i"], "q": square([1] * (speed.SETTLE_CYCLES + CYCLES + 1))}
    monkeypatch.setattr(spice, "simulate", written(stopped))
    assert not found.passes(CML, 1.0, "stopped")
    monkeypatch.setattr(spice, "simulate", written({"i": waves["q"], "q": waves["i"]}))
    assert not found.passes(CML, 1.0, "swapped")
    with pytest.raises(BenchError, match="does not divide by 2 at 1 GHz"):
        found.energy(CML)


@pytest.mark.parametrize("printed, says", [
    ("", "printed 0 static currents"),
    ("static_ua = 2.0e+02\nstatic_ua = 2.0e+02\n", "printed 2 static currents"),
    ("static_ua = abc\n", "not a number"),
    ("static_ua = nan\n", "a static current of nan"),
    ("static_ua = -5.0\n", "a static current of -5.0"),
])
def test_a_missing_or_garbled_static_current_fails(tmp_path, monkeypatch, printed, says):
    found = bench(tmp_path)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", lambda folder, deck: printed)
    with pytest.raises(BenchError, match=says):
        found.static_current(CML)


def test_the_static_current_is_read_from_its_operating_point(tmp_path, monkeypatch):
    found = bench(tmp_path)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    decks = []
    monkeypatch.setattr(spice, "simulate", lambda folder, deck: decks.append((folder / deck).read_text())
                        or "static_ua = 2.062e+02\n")
    assert found.static_current(CML) == pytest.approx(206.2)
    assert "vin in 0 0" in decks[0] and "i1 vdd_dut ib 20u" in decks[0] and "\nop\n" in decks[0]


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

def fake_ngspice(folder, deck, static_ua=1.0):
    """Q that divides by the deck's ratio below 3.4 GHz, written as ngspice would, with the CML divider's Q half
    an input period behind its I, 0.8 fF for every net, and a static current of static_ua."""
    text = (folder / deck).read_text()
    if deck == "capacitance.sp":
        return "\n".join(f"c{index} = 8.0e-01" for index in range(text.count("ac lin")))
    if deck == "static.sp":
        return f"static_ua = {static_ua:g}\n"
    ratio = int(re.search(r"divided by (\d+)", text).group(1))
    period = float(re.search(r"pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)p\)", text).group(1)) * 1e-12
    stop = float(re.search(r"tran \S+ (\S+)p", text).group(1)) * 1e-12
    vectors = re.search(r"wrdata out.txt (.*)", text).group(1).split()[:-1]
    divides = period > 1e-9 / 3.4
    lags = [period / 2 if vector == "v(q)" and "v(i)" in vectors else 0.0 for vector in vectors]

    def level(t, lag):
        index = math.floor((t + 10e-12 - lag) / period)
        return VDD if divides and index % ratio == ratio - 1 else 0.0

    times, boundary = [0.0], period / 2
    while boundary - 1e-12 <= stop:
        times += [boundary - 20e-12, boundary - 1e-12]
        boundary += period / 2
    rows = [f"{t:.6e} " + " ".join(f"{level(t, lag):g}" for lag in lags) + " -1e-6" for t in times]
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    return ""


def fake_environment(tmp_path, monkeypatch, static_ua=1.0):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    (tmp_path / "header.sp").write_text("* models\n")
    monkeypatch.setattr(spice, "simulate", lambda folder, deck: fake_ngspice(folder, deck, static_ua))
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    return {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_DIR": str(tmp_path / "work"),
            "SIGNOFF_HEADER": str(tmp_path / "header.sp"), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2"}


def test_the_bench_prints_every_subject_with_the_prescaler_dividing_by_three(tmp_path, monkeypatch, capsys):
    environ = fake_environment(tmp_path, monkeypatch)
    assert speed.main(environ) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures)[:14] == [f"{subject.label}_{figure}" for subject in speed.SUBJECTS
                                  for figure in ("fmax_ghz", "energy_fj")
                                  + (("static_ua", "static_share_pct") if subject.bias_ua else ())]
    assert list(figures)[14:] == ["period_error_pct", "switched_energy_fj", "energy_error_pct"]
    assert 3.3 < float(figures["dmp23_fmax_ghz"]) <= 3.4
    assert 3.3 < float(figures["cmldiv2_fmax_ghz"]) <= 3.4
    assert float(figures["cmldiv2_static_share_pct"]) == pytest.approx(100.0)
    assert (tmp_path / "work" / "dmp23_search_9").is_dir()
    runs = sum(speed.planned_runs(subject) for subject in speed.SUBJECTS)
    assert f"speed: typ_1p20V_25C, {runs} runs in" in err


def test_one_subject_runs_alone_without_the_first_subjects_second_methods(tmp_path, monkeypatch, capsys):
    environ = fake_environment(tmp_path, monkeypatch)
    assert speed.main(environ, ["--subject", "cmldiv2"]) == 0
    out, err = capsys.readouterr()
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "cmldiv2_fmax_ghz", "cmldiv2_energy_fj", "cmldiv2_static_ua", "cmldiv2_static_share_pct"]
    assert speed.planned_runs(CML) == 19
    assert "speed: typ_1p20V_25C, 19 runs in" in err and "on 1 workers" in err
    with pytest.raises(SystemExit):
        speed.main(environ, ["--subject", "nokit"])


@pytest.mark.parametrize("static_ua, passes", [(0.69, False), (0.71, True), (1.29, True), (1.31, False)])
def test_an_energy_far_from_the_static_current_stops_the_bench(tmp_path, monkeypatch, capsys, static_ua, passes):
    environ = fake_environment(tmp_path, monkeypatch, static_ua)
    assert (speed.main(environ, ["--subject", "cmldiv2"]) == 0) is passes
    assert ("of static current" in capsys.readouterr().err) is not passes

import inspect
import io
import math
import re
import sys
from types import SimpleNamespace

import pytest

from clad import qcrit, spice
from clad.bench import BenchError
from clad.characterise.waveform import Waveform
from clad.template import root

VDD = 1.08
SCHEMATIC = root() / "cells" / "clad_cmldiv2_1.spice"
CML = next(subject for subject in qcrit.SUBJECTS if subject.cell == qcrit.CML_CELL)
KIT = next(subject for subject in qcrit.SUBJECTS if subject.cell == qcrit.KIT_CELL)
STOP_S = CML.stop_ns() * 1e-9
WINDOW_S = qcrit.count_window_ns(CML.ratio, CML.output_periods) * 1e-9
NETS = ["bs", "clkb", "clkn", "clkp", "i", "ib", "im", "io", "it", "ma", "mh", "mn", "mp", "mt", "off", "on", "ps",
        "q", "qm", "qo", "qt", "sa", "sh", "sn", "sp", "st"]


# a model of the divider's nets

def ramp(t, turns, start=1, ramp_s=20e-12):
    """A level that starts at start and turns over at each of turns, ramped across ramp_s."""
    level = start
    for turn in sorted(turns):
        if t < turn - ramp_s / 2:
            break
        if t < turn + ramp_s / 2:
            return level + (1 - 2 * level) * (t - turn + ramp_s / 2) / ramp_s
        level = 1 - level
    return level


def levels_at(t, turns, vdd, swing):
    """Every net of the divider at a time, from the turns of the clock, both latches and both outputs."""
    clk, m, s = ramp(t, turns["clk"], 0), ramp(t, turns["m"]), ramp(t, turns["s"])
    i, q = ramp(t, turns["i"]), ramp(t, turns["q"])
    return dict(
        clkb=vdd * (1 - clk), clkp=vdd * clk, clkn=vdd * (1 - clk), bs=0.05, ps=0.05, i=vdd * i, q=vdd * q, io=vdd * (1 - i), qo=vdd * (1 - q),
        im=0.41 + 0.14 * i, qm=0.41 + 0.14 * q, mp=vdd - swing * (1 - m), mn=vdd - swing * m,
        sp=vdd - swing * (1 - s), sn=vdd - swing * s, ib=0.6, off=0.05, on=vdd, ma=0.3, mh=0.3, mt=0.24, sa=0.3,
        sh=0.3, st=0.24, it=0.05, qt=0.05)


def divider_turns(i_delay_s=0.3e-9, extra_i=(), extra_q=()):
    """Turns of a divider that starts with both latches high: each latch 0.1 ns after its clock edge and
    each output i_delay_s after it, with extra turns of I and Q."""
    rises = [(0.3 + k + 0.025) * 1e-9 for k in range(12)]
    falls = [(0.8 + k + 0.025) * 1e-9 for k in range(12)]
    return {"clk": sorted(rises + falls), "m": [t + 0.1e-9 for t in rises], "s": [t + 0.1e-9 for t in falls],
            "i": sorted([t + i_delay_s for t in rises] + list(extra_i)),
            "q": sorted([t + i_delay_s for t in falls] + list(extra_q))}


def cml_waves(turns=None, stop_s=STOP_S, swing=0.4, step_s=5e-12):
    turns = turns or divider_turns()
    times = [k * step_s for k in range(int(stop_s / step_s) + 2)]
    rows = [levels_at(t, turns, VDD, swing) for t in times]
    return {net: Waveform(times, [row[net] for row in rows], net) for net in NETS}


REFERENCE = cml_waves()


def settings_for(tmp_path, netlist=SCHEMATIC):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return {"vdd": VDD, "folder": folder, "header": tmp_path / "header.sp", "netlist": netlist,
            "corner": "slow_1p08V_125C"}


def with_reference(tmp_path, monkeypatch, reference=None):
    """A bench on the schematic whose unstruck run is the model above."""
    bench = qcrit.Bench(settings_for(tmp_path), workers=1, subjects=[CML])
    monkeypatch.setattr(bench, "simulate", lambda subject, runs, short=False: [reference or REFERENCE for _ in runs])
    return bench


# nodes

def test_every_net_with_diffusion_is_struck_but_the_driven_ones(tmp_path):
    bench = qcrit.Bench(settings_for(tmp_path), workers=1, subjects=[CML])
    ports, nets = bench.cells[CML.cell]
    assert ports == ["i", "q", "clk", "ib", "vdd", "vss"] and nets == NETS
    bands = bench.bands[CML.cell]
    assert bands["mp"] == bands["ib"] == bands["mt"] == {"n"} and bands["io"] == bands["clkp"] == {"n", "p"}
    assert bands["clkn"] == {"n", "p"} and bands["ps"] == bands["bs"] == {"n"}
    assert "vdd" in bands and "vdd" not in nets and "clk" not in nets


def test_a_net_without_diffusion_or_an_unknown_device_stops_the_bench(tmp_path):
    text = SCHEMATIC.read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace("XIT3 IT IB VSS VSS sg13_lv_nmos", "XIT3 IT IB VSS VSS sg13_hv_nmos"))
    with pytest.raises(BenchError, match="xit3 in clad_cmldiv2_1 is no sg13_lv_nmos or sg13_lv_pmos or rhigh"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1, subjects=[CML])
    # IT left only as a gate, which no strike plan may name
    moved = re.sub(r"\bIT\b", "ITA", text).replace("XMB IB IB VSS", "XMB IB IT VSS")
    netlist.write_text(moved)
    with pytest.raises(BenchError, match="net it, which the strike plan names, is not struck"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1, subjects=[CML])
    netlist.write_text(text.replace(" IB VDD VSS\n", " VDD VSS\n", 1))
    with pytest.raises(BenchError, match="has no port ib"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1, subjects=[CML])


def test_the_deck_feeds_the_bias_and_loads_and_saves_both_outputs(tmp_path):
    settings = settings_for(tmp_path)
    ports = ["i", "q", "clk", "ib", "vdd", "vss"]
    target = qcrit.Target(CML, "down", (qcrit.Strike("ib", 1),), states=("00",))
    run = qcrit.Run(target, "00", qcrit.strike_start_ps(50, 1), 5.0, CML.stop_ns())
    text = qcrit.deck(CML, ports, ["i", "ib", "mp", "q"], [run], settings, False)
    assert "xcmldiv2 i_cmldiv2 q_cmldiv2 clk ib vdd 0 clad_cmldiv2_1" in text
    assert "i1 vdd ib 20u" in text
    assert "cload q_cmldiv2 0 2f" in text and "cload_i i_cmldiv2 0 2f" in text
    assert "gstrike_ib ib 0 shape 0 0" in text and "gstrike_mp xcmldiv2.mp 0 shape 0 0" in text
    assert ".ic v(xcmldiv2.mp)=1.08 v(xcmldiv2.sp)=1.08" in text
    assert "wrdata run_0.txt v(i_cmldiv2) v(q_cmldiv2) v(ib) v(xcmldiv2.mp)" in text
    assert f"tran 0.05n {CML.stop_ns():g}n" in text
    assert CML.stop_ns() == pytest.approx(qcrit.strike_start_ps(5, 2.5) / 1000 + 4.0 + qcrit.TAIL_NS)


def test_each_state_falls_before_its_own_edge():
    assert [CML.state_before(qcrit.strike_start_ps(before, CML.edge(state)))
            for state in CML.states for before in (150, 5)] == ["00", "00", "10", "10", "11", "11", "01", "01"]
    assert qcrit.edge_ns(1.5) == pytest.approx(qcrit.edge_ns(1) + qcrit.PERIOD_NS / 2)


def test_each_net_is_struck_only_where_its_strike_can_upset(tmp_path, monkeypatch):
    bench = with_reference(tmp_path, monkeypatch)
    targets = {(target.name, target.state): target for target in bench.targets(CML)}
    # latch outputs lie in the NMOS band, so each is pulled down and only while it is the high side
    assert {name: targets[(name, "down")].states for name in ("mp", "mn", "sp", "sn")} == {
        "mp": ("10", "11"), "mn": ("00", "01"), "sp": ("11", "01"), "sn": ("00", "10")}
    assert not any((name, "up") in targets for name in ("mp", "mn", "sp", "sn", "mt", "ib", "it"))
    # the tail and source nodes of a latch are struck early, in the states where their latch holds first
    assert targets[("mt", "down")].states == ("00", "11", "10", "01")
    assert targets[("st", "down")].starts == tuple(qcrit.strike_start_ps(150, edge) for edge in (1.5, 2.5, 1, 2))
    assert not targets[("mp", "down")].starts and not targets[("clkb", "up")].starts
    # a net in both bands takes the strike that opposes its level
    assert targets[("clkb", "down")].states == ("00", "11") and targets[("clkb", "up")].states == ("10", "01")
    assert targets[("off", "up")].states == ("00", "10", "11", "01")
    assert targets[("i", "down")].states == ("10",) and targets[("i", "up")].states == ("01",)
    assert targets[("q", "down")].states == ("11",) and targets[("q", "up")].states == ("00",)
    # a converter's nets are struck without trials where its output has settled at each level and holds longest
    assert targets[("it", "down")].starts == (qcrit.strike_start_ps(150, 1.5), qcrit.strike_start_ps(150, 2.5))
    assert targets[("it", "down")].states == ("10", "01")
    assert targets[("ib", "down")].starts == tuple(qcrit.strike_start_ps(50, edge) for edge in (1, 1.5, 2, 2.5))
    # each protected pair, pulled down on both nets, can upset only where both are high
    assert targets[("mp+sp", "down+down")].states == ("11",) and targets[("mn+sn", "down+down")].states == ("00",)
    assert [strike.share for strike in targets[("mp+sp", "down+down")].strikes] == [0.5, 0.5]
    assert len(targets) == 37
    assert sum(len(target.states) for target in targets.values() if not target.starts) * 6 == 180


def test_the_strike_time_that_leaves_an_output_settled_longest_is_picked_in_either_order():
    every = [qcrit.strike_start_ps(before, edge) for edge in (1, 1.5, 2, 2.5) for before in qcrit.BEFORE_EDGE_PS]
    assert qcrit.settled_start(REFERENCE["i"], 1, every, VDD) == qcrit.strike_start_ps(150, 1.5)
    assert qcrit.settled_start(REFERENCE["i"], 1, list(reversed(every)), VDD) == qcrit.strike_start_ps(150, 1.5)
    assert qcrit.settled_start(REFERENCE["i"], 0, every, VDD) == qcrit.strike_start_ps(150, 2.5)
    # I turns 0.36 ns after the rising edge and settles 10 ps later, after the strike 150 ps before the falling edge
    # starts, so that strike is skipped although it would leave I longest
    late = cml_waves(divider_turns(i_delay_s=0.36e-9))["i"]
    assert qcrit.settled_start(late, 1, every, VDD) == qcrit.strike_start_ps(80, 1.5)
    assert qcrit.settled_start(late, 1, list(reversed(every)), VDD) == qcrit.strike_start_ps(80, 1.5)
    stuck = Waveform(REFERENCE["i"].time, [0.5 * VDD] * len(REFERENCE["i"].time), "i")
    with pytest.raises(BenchError, match="i never holds 1 through a strike"):
        qcrit.settled_start(stuck, 1, every, VDD)


# clock lead

def lagged_phases(rise_lags, fall_lags, stop_s=STOP_S):
    """CLKP and CLKB crossing the given lags after the middle of each rising and falling CLK edge."""
    turns = []
    for index, (rise, fall) in enumerate(zip(rise_lags, fall_lags)):
        turns += [(qcrit.edge_ns(index) + qcrit.RAMP_NS / 2 + rise) * 1e-9,
                  (qcrit.edge_ns(index + 0.5) + qcrit.RAMP_NS / 2 + fall) * 1e-9]
    step_s = 5e-12
    times = [k * step_s for k in range(int(stop_s / step_s) + 2)]
    clk = [ramp(t, turns, 0) for t in times]
    return {"clkp": Waveform(times, [VDD * level for level in clk], "clkp"),
            "clkb": Waveform(times, [VDD * (1 - level) for level in clk], "clkb")}


def test_the_clock_moves_each_rising_and_falling_edge_by_its_own_lead():
    points = qcrit.clock_points(VDD, 1.0, (0.2, 0.1)).split()
    assert points[:10] == ["0n", "0", "0.1n", "0", "0.15n", "1.08", "0.7n", "1.08", "0.75n", "0"]
    assert qcrit.clock_points(VDD, 1.0) == qcrit.clock_points(VDD, 1.0, qcrit.NO_LEAD)
    for lead in ((0.25, 0.0), (0.0, -0.01)):
        with pytest.raises(BenchError, match="clock lead"):
            qcrit.clock_points(VDD, 1.0, lead)


def test_the_lags_are_the_medians_of_the_rising_and_the_falling_crossings_in_either_order():
    rises, falls = [0.20, 0.24, 0.22, 0.21, 0.23, 0.22, 0.22], [0.14] * 7
    for order in (rises, list(reversed(rises))):
        rise, fall = qcrit.phase_lags(lagged_phases(order, falls), CML.phases, CML.stop_ns())
        assert rise == pytest.approx(0.22, abs=1e-3) and fall == pytest.approx(0.14, abs=1e-3)


def test_phases_that_do_not_cross_once_per_edge_or_cross_late_stop_the_bench():
    flat = {net: Waveform([0.0, STOP_S], [VDD * (net == "clkb")] * 2, net) for net in CML.phases}
    with pytest.raises(BenchError, match="crosses rise 0 times"):
        qcrit.phase_lags(flat, CML.phases, CML.stop_ns())
    with pytest.raises(BenchError, match="not within half a period after a CLK edge"):
        qcrit.phase_lags(lagged_phases([0.2, 0.6] + [0.2] * 5, [0.1] * 7), CML.phases, CML.stop_ns())


def test_the_lead_is_measured_once_on_an_unstruck_run_and_reaches_the_deck(tmp_path, monkeypatch):
    bench = qcrit.Bench(settings_for(tmp_path), workers=1, subjects=[CML])
    calls = []

    def unstruck(subject, runs, short=False):
        calls.append(runs)
        return [dict(REFERENCE, **lagged_phases([0.2] * 7, [0.1] * 7)) for _ in runs]

    monkeypatch.setattr(bench, "simulate", unstruck)
    assert bench.lead(CML) == pytest.approx((0.2, 0.1), abs=1e-3)
    assert bench.lead(CML) == pytest.approx((0.2, 0.1), abs=1e-3) and len(calls) == 1
    assert calls[0][0].target is None
    assert bench.lead(KIT) == qcrit.NO_LEAD
    ports = ["i", "q", "clk", "ib", "vdd", "vss"]
    run = qcrit.Run(None, "00", 0.0, 0.0, CML.stop_ns())
    text = qcrit.deck(CML, ports, ["i", "ib"], [run], settings_for(tmp_path), False, bench.lead(CML))
    assert "vclk clk 0 pwl(0n 0 0.1n 0 0.15n 1.08 0.7n 1.08 0.75n 0 1.1n 0" in text


# reference

def test_the_reference_holds_each_state_across_its_latches_and_outputs():
    for state in CML.states:
        assert qcrit.latched_reference_divides(REFERENCE, CML, state, VDD)
    assert CML.levels("10") == {"i": 1, "q": 0}


@pytest.mark.parametrize("swing, holds", [(0.14, False), (0.16, True)])
def test_a_latch_just_under_the_held_difference_fails(swing, holds):
    waves = cml_waves(swing=swing)
    assert all(qcrit.latched_reference_divides(waves, CML, state, VDD) for state in CML.states) is holds


def test_a_stuck_output_or_a_glitch_fails_the_reference_and_a_late_one_does_not():
    # the outputs follow the latches by up to one input period, as the extracted cell's do at the slow corner
    late = cml_waves(divider_turns(i_delay_s=0.7e-9))
    assert all(qcrit.latched_reference_divides(late, CML, state, VDD) for state in CML.states)
    stuck = dict(REFERENCE, q=Waveform(REFERENCE["q"].time, [VDD] * len(REFERENCE["q"].time), "q"))
    assert not qcrit.latched_reference_divides(stuck, CML, "11", VDD)
    glitch = cml_waves(divider_turns(extra_q=(4.0e-9, 4.03e-9)))
    assert not qcrit.latched_reference_divides(glitch, CML, "00", VDD)


def test_the_bench_stops_on_a_reference_that_does_not_hold(tmp_path, monkeypatch):
    bench = with_reference(tmp_path, monkeypatch, cml_waves(swing=0.1))
    with pytest.raises(BenchError, match="does not hold IQ at 00 before edge 1 and divide by 2"):
        bench.reference(CML)


# upset rule

START_S = qcrit.strike_start_ps(30, 2) * 1e-12


def moved(extra_i=(), extra_q=(), i_delay_s=0.3e-9):
    return cml_waves(divider_turns(i_delay_s, extra_i, extra_q))


def test_an_unstruck_run_or_an_edge_moved_less_than_half_a_period_is_no_upset():
    assert not qcrit.shifted(REFERENCE["i"], REFERENCE["i"], START_S, VDD, 2, CML.output_periods)
    later = moved(i_delay_s=0.39e-9)["i"]
    assert not qcrit.shifted(later, REFERENCE["i"], START_S, VDD, 2, CML.output_periods)


@pytest.mark.parametrize("delay_s, upset", [(0.49e-9, False), (0.51e-9, True)])
def test_an_edge_moved_just_past_half_an_input_period_is_an_upset(delay_s, upset):
    # the first two turns of I after the strike move by delay_s, which leaves the count as it was
    base = divider_turns()
    late = dict(base, i=[turn + delay_s if START_S < turn < START_S + 1.5e-9 else turn for turn in base["i"]])
    wave = cml_waves(late)["i"]
    assert qcrit.edge_count(wave, START_S, START_S + WINDOW_S, VDD) == 4
    assert qcrit.shifted(wave, REFERENCE["i"], START_S, VDD, 2, CML.output_periods) is upset


def test_a_lost_toggle_a_glitch_or_a_toggle_lost_and_regained_is_an_upset():
    base = divider_turns()
    lost = dict(base, i=[turn for turn in base["i"] if not START_S < turn < START_S + 1e-9])
    glitch = moved(extra_i=(START_S + 0.1e-9, START_S + 0.15e-9))
    regained = dict(base, i=sorted([turn for turn in base["i"] if not START_S < turn < START_S + 1e-9]
                                   + [START_S + 2.1e-9]))
    for case in (cml_waves(lost)["i"], glitch["i"], cml_waves(regained)["i"]):
        assert qcrit.shifted(case, REFERENCE["i"], START_S, VDD, 2, CML.output_periods)
    counted = cml_waves(regained)["i"]
    assert qcrit.edge_count(counted, START_S, START_S + WINDOW_S, VDD) == 4
    assert not qcrit.slipped(counted, REFERENCE["i"], START_S, VDD, 2, periods=CML.output_periods)


def test_a_run_too_short_for_its_window_fails():
    short = cml_waves(stop_s=START_S + WINDOW_S - 10e-12)
    with pytest.raises(BenchError, match="short of the count window"):
        qcrit.shifted(short["i"], REFERENCE["i"], START_S, VDD, 2, CML.output_periods)


def test_either_output_upsets_the_divider(tmp_path, monkeypatch):
    bench = with_reference(tmp_path, monkeypatch)
    target = qcrit.Target(CML, "down", (qcrit.Strike("qo", 1),), states=("11",))
    run = qcrit.Run(target, "11", START_S * 1e12, 5.0, CML.stop_ns())
    assert not bench.judge(run, REFERENCE)
    assert bench.judge(run, moved(extra_q=(START_S + 0.1e-9, START_S + 0.15e-9)))
    assert bench.judge(run, moved(extra_i=(START_S + 0.1e-9, START_S + 0.15e-9)))


# picking

def test_the_worst_and_the_earliest_time_of_each_state_are_picked_in_either_order():
    early, late = qcrit.strike_start_ps(150, 1), qcrit.strike_start_ps(30, 1)
    other, last = qcrit.strike_start_ps(80, 1.5), qcrit.strike_start_ps(5, 1.5)
    approaches = {early: 0.30, late: 0.10, other: 0.20, last: 0.25}
    assert qcrit.worst_by_state(approaches, CML.state_before) == [late, other, early]
    assert qcrit.worst_by_state(dict(reversed(approaches.items())), CML.state_before) == [late, other, early]
    swapped = {early: 0.10, late: 0.30, other: 0.25, last: 0.20}
    assert qcrit.worst_by_state(swapped, CML.state_before) == [early, last, other]
    assert qcrit.worst_by_state(dict(reversed(swapped.items())), CML.state_before) == [early, last, other]
    with pytest.raises(BenchError, match="no trial time"):
        qcrit.worst_by_state({}, CML.state_before)


def test_each_net_keeps_its_least_way_in_either_order():
    down = qcrit.Target(CML, "down", (qcrit.Strike("i", 1),), states=("10",))
    up = qcrit.Target(CML, "up", (qcrit.Strike("i", -1),), states=("01",))
    low, high = qcrit.Critical(3.1, 3.09, 2775.0), qcrit.Critical(5.2, 5.18, 1775.0)
    assert qcrit.net_least({down: high, up: low}) == {"i": (up, low)}
    assert qcrit.net_least({up: low, down: high}) == {"i": (up, low)}
    assert qcrit.net_least({down: low, up: high}) == {"i": (down, low)}
    assert qcrit.net_least({up: high, down: low}) == {"i": (down, low)}
    assert qcrit.least({"mp down": 9.1, "ib down": 4.4}) == ("ib down", 4.4)
    assert qcrit.least({"ib down": 4.4, "mp down": 9.1}) == ("ib down", 4.4)


def test_the_report_gives_each_cml_net_beside_the_kit():
    start = qcrit.strike_start_ps(30, 2)
    mp = qcrit.Target(CML, "down", (qcrit.Strike("mp", 1),), states=("10", "11"))
    ib = qcrit.Target(CML, "down", (qcrit.Strike("ib", 1),), states=CML.states,
                      starts=tuple(qcrit.strike_start_ps(50, edge) for edge in (1, 1.5, 2, 2.5)))
    ma = qcrit.Target(CML, "down", (qcrit.Strike("ma", 1),), states=CML.states)
    found = {
        KIT.cell: {qcrit.Target(KIT, 1, (qcrit.Strike("net6", 1),)): qcrit.Critical(6.73, 6.71, 1200.0)},
        CML.cell: {mp: qcrit.Critical(9.1, 9.02, start), ib: qcrit.Critical(4.4, 4.36, ib.starts[2]),
                   ma: qcrit.Critical(math.inf, qcrit.HIGHEST_FC, start)},
    }
    bench = SimpleNamespace(subjects=[KIT, CML], runs=10, sessions=2, workers=2, reversals=[],
                            studied={KIT.cell: (5, 1.0), CML.cell: (5, 1.0)})
    out, notes = io.StringIO(), io.StringIO()
    figures = qcrit.report(found, None, bench, 3.0, out, notes)
    notes = notes.getvalue()
    assert figures["cmldiv2_least_fc"] == 4.4 and figures["cmldiv2_least_calm_fc"] == 4.36
    assert figures["cmldiv2_ratio_to_kit"] == pytest.approx(4.4 / 6.73)
    assert "hand_check_error_pct" not in figures and "cmldiv2_ratio_to_kit = 0.6538\n" in out.getvalue()
    assert "qcrit: least of cmldiv2 is 4.4 fC on ib down with IQ at 11, calm at 4.36 fC" in notes
    assert ("qcrit: clad_cmldiv2_1 net mp down: upset at 9.1 fC, calm at 9.02 fC, struck 30 ps before the edge"
            " with IQ at 11") in notes
    assert "qcrit: clad_cmldiv2_1 net ib: 4.4 fC down with IQ at 11, 0.6538 times the sg13g2_dfrbpq_1 least" in notes
    assert "qcrit: clad_cmldiv2_1 net ma: not upset at 100 fC, against the sg13g2_dfrbpq_1 least" in notes
    assert "runs in 2 batches, 3 s" in notes


def test_one_subject_is_studied_beside_the_kit():
    assert [subject.label for subject in qcrit.chosen(["--subject", "cmldiv2"])] == ["kit", "cmldiv2"]
    assert qcrit.chosen([]) is None
    with pytest.raises(SystemExit):
        qcrit.chosen(["--subject", "nokit"])


# output

def test_a_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no such file"):
        qcrit.read_run(tmp_path / "run_0.txt", CML, ["i", "mp", "q"])
    written = tmp_path / "run_1.txt"
    written.write_text("0 1.08 1.08 nan\n1e-12 1.08 1.08 1.08\n")
    with pytest.raises(BenchError, match="not finite"):
        qcrit.read_run(written, CML, ["i", "mp", "q"])
    written.write_text("0 1.08 1.08\n1e-12 1.08 1.08\n")
    with pytest.raises(BenchError, match="3 fields where 4 were written"):
        qcrit.read_run(written, CML, ["i", "mp", "q"])


# study on a stand-in for ngspice

# fC above which a strike slips the divider, by net and state, or by net, state and time before the edge
THRESHOLDS = {("mp", "11", 30): 4.0, ("mp", "11"): 9.0, ("mp", "10"): 6.0, ("i", "10"): 5.0, ("i", "01"): 3.0,
              ("ib", "00"): 8.0, ("ib", "11"): 2.0}
# V per fC that a trial moves its net, where it differs from 0.1
WEIGHTS = {("mp", "11", 30): 0.3}
STAND_IN = '''
deck = Path(sys.argv[-1]).read_text()
start, gains = None, {}
for line in deck.splitlines():
    if line.startswith("alter @vshape"):
        start = float(line.split("[")[2].split()[2].removesuffix("p")) * 1e-12
    elif line.startswith("alter @gstrike_"):
        net = re.match(r"alter @gstrike_(\\w+)\\[gain\\] = (\\S+)", line)
        gains[net.group(1)] = float(net.group(2))
    elif line.startswith("tran "):
        stop = float(line.split()[2].removesuffix("n")) * 1e-9
    elif line.startswith("wrdata "):
        _, name, *vectors = line.split()
        nets = [vector[2:-1].split(".")[-1].removesuffix("_cmldiv2") for vector in vectors]
        struck = {net: gain for net, gain in gains.items() if gain}
        extra, dips = (), {}
        for net, gain in struck.items():
            edge = min(e for e in EDGES if e > start)
            state, before = EDGES[edge], round((edge - start) * 1e12)
            charge = abs(gain) / 1e-6
            limit = THRESHOLDS.get((net, state, before), THRESHOLDS.get((net, state), math.inf))
            dips[net] = math.copysign(charge * WEIGHTS.get((net, state, before), 0.1), gain)
            if charge >= limit:
                extra = (start + 0.1e-9, start + 0.15e-9)
        turns = divider_turns(0.3e-9, extra, extra)
        rows = []
        for k in range(int(stop / 5e-12) + 2):
            t = k * 5e-12
            level = levels_at(t, turns, VDD, 0.4)
            values = [level[net] - (dips.get(net, 0.0) if start is not None and start <= t <= start + 0.3e-9 else 0.0)
                      for net in nets]
            rows.append((t, values))
        start, gains = None, {}
        if FAULT == "missing":
            continue
        if FAULT == "short":
            rows = rows[:len(rows) // 2]
        lines = [f"{t:.6e} " + " ".join(f"{v:.6g}" for v in values) for t, values in rows]
        if FAULT == "nan":
            lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
        if FAULT == "garbled":
            lines[5] = lines[5].rsplit(" ", 1)[0] + " 1.0.8"
        Path(name).write_text("\\n".join(lines) + "\\n")
'''


def stand_in(tools, fault):
    edges = {(qcrit.edge_ns(edge) + qcrit.RAMP_NS / 2) * 1e-9: state for state, edge in CML.edges}
    head = (f"import math\nimport re\nimport sys\nfrom pathlib import Path\n\nFAULT = {fault!r}\nVDD = {VDD}\n"
            f"EDGES = {edges!r}\nTHRESHOLDS = {THRESHOLDS!r}\nWEIGHTS = {WEIGHTS!r}\n\n\n")
    body = "\n\n".join(inspect.getsource(function) for function in (ramp, levels_at, divider_turns))
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + head + body + STAND_IN)
    script.chmod(0o755)


@pytest.fixture
def stand_in_bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", str(tools))
    bench = qcrit.Bench(settings_for(tmp_path), workers=1, subjects=[CML])
    ports, _ = bench.cells[CML.cell]
    bench.cells[CML.cell] = (ports, ["i", "ib", "mn", "mp", "sn", "sp"])
    # the stand-in writes no clock pair to measure a lead from
    bench.leads[CML.cell] = qcrit.NO_LEAD
    return tools, bench


def test_the_study_searches_each_net_as_one_with_its_fixed_and_ranked_times(stand_in_bench):
    tools, bench = stand_in_bench
    stand_in(tools, "none")
    found = bench.study(CML)
    least = {net: (target.state, target.state_at(critical.start), critical) for net, (target, critical)
             in qcrit.net_least(found).items()}

    def near(critical, threshold):
        return critical.calm < threshold <= critical.upset <= critical.calm * (1 + CML.resolution)

    # mp is ranked, and its worst time in 11 is 30 ps before the edge
    assert least["mp"][:2] == ("down", "11") and near(least["mp"][2], 4.0)
    assert least["mp"][2].start == qcrit.strike_start_ps(30, 2)
    # i is struck down in 10 first, and up in 01 below that, where it upsets with less
    assert least["i"][:2] == ("up", "01") and near(least["i"][2], 3.0)
    assert least["ib"][:2] == ("down", "11") and near(least["ib"][2], 2.0)
    assert least["ib"][2].start == qcrit.strike_start_ps(50, 2)
    assert all(not math.isfinite(least[net][2].upset) for net in ("mn", "sn", "sp"))
    # the reference and the trials of the four latch outputs in their two states each
    trials = 4 * 2 * len(qcrit.BEFORE_EDGE_PS)
    assert bench.runs_by_cell[CML.cell] > 1 + trials
    down = next(target for target in found if target.name == "i" and target.state == "down")
    assert found[down].upset > 3.0


def run_search(upsets, search):
    asked = []
    while (charge := search.next_charge()) is not None:
        asked.append(charge)
        search.record(charge, upsets(charge))
    return search.result, asked


def cml_search(**seeds):
    return qcrit.Search(**seeds, ceiling_first=True, ceiling_checks=True, resolution=CML.resolution,
                        ceiling_shares=CML.ceiling_shares)


def test_a_window_of_upsets_below_a_calm_ceiling_is_found_from_its_low_end():
    # as a latch output of the extracted divider: upset from 3 fC to 30 fC, calm above
    window = lambda charge: 3.0 <= charge < 30.0
    bracket, asked = run_search(window, cml_search())
    assert bracket.calm < 3.0 <= bracket.upset <= bracket.calm * (1 + CML.resolution)
    assert asked[:2] == [qcrit.HIGHEST_FC, 0.05 * qcrit.HIGHEST_FC]
    bracket, asked = run_search(lambda charge: 12.0 <= charge < 30.0, cml_search())
    assert bracket.calm < 12.0 <= bracket.upset and asked[:3] == [100.0, 5.0, 20.0]
    plain, _ = run_search(window, qcrit.Search(ceiling_first=True, ceiling_checks=True))
    assert plain.upset == math.inf


def test_a_calm_ceiling_with_its_checks_ends_not_upset_and_the_plan_bounds_the_runs():
    for upsets in (lambda charge: False, lambda charge: 3.0 <= charge < 30.0, lambda charge: charge >= 7.1):
        search = cml_search()
        planned = search.most()
        bracket, asked = run_search(upsets, search)
        assert len(asked) <= planned
    bracket, asked = run_search(lambda charge: False, cml_search())
    assert asked == [100.0, 5.0, 20.0, 50.0, 80.0] and bracket == qcrit.Bracket(qcrit.HIGHEST_FC, math.inf)


@pytest.mark.parametrize("fault, says", [
    ("missing", "ngspice wrote no such file"),
    ("nan", "a value is not finite"),
    ("garbled", "not a number"),
    ("short", "short of the count window"),
])
def test_a_missing_or_garbled_stand_in_output_fails(stand_in_bench, fault, says):
    tools, bench = stand_in_bench
    stand_in(tools, fault)
    with pytest.raises(BenchError, match=says):
        bench.study(CML)


# real devices

def test_the_schematic_holds_each_state_and_slips_under_a_large_strike(tmp_path):
    corner = spice.corner("slow_1p08V_125C")
    header = tmp_path / "header.sp"
    header.write_text(corner.model_lines() + f"\n.param vdd={corner.vdd}\n")
    settings = {"vdd": corner.vdd, "folder": tmp_path / "work", "header": header, "netlist": SCHEMATIC}
    settings["folder"].mkdir()
    bench = qcrit.Bench(settings, workers=2, subjects=[CML])
    reference = bench.reference(CML)
    start = qcrit.strike_start_ps(150, CML.edge("10"))
    assert bench.sense(CML, "10", "mp", start) == 1 and bench.can_upset(CML, "10", "mp", 1, start)
    assert not bench.can_upset(CML, "00", "mp", 1, qcrit.strike_start_ps(150, CML.edge("00")))
    target = qcrit.Target(CML, "down", (qcrit.Strike("mp", 1),), states=("10", "11"))
    runs = [qcrit.Run(target, "10", start, charge, CML.stop_ns()) for charge in (qcrit.LOWEST_FC, qcrit.HIGHEST_FC)]
    calm, struck = bench.simulate(CML, runs)
    assert qcrit.edge_count(reference["10"]["i"], start * 1e-12, start * 1e-12 + WINDOW_S, corner.vdd) == 4
    assert not bench.judge(runs[0], calm)
    assert bench.judge(runs[1], struck)

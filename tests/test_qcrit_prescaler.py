import dataclasses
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
CASES = root() / "tests" / "cases" / "prescaler_benches"
DIVIDER_CASES = root() / "tests" / "cases" / "qcrit_divider"
CML_SCHEMATIC = root() / "cells" / "clad_cmldiv2_1.spice"
SCHEMATIC = root() / "cells" / "clad_dmp23_1.spice"
PRESCALER = next(subject for subject in qcrit.SUBJECTS if subject.cell == qcrit.PRESCALER_CELL)
WINDOW_S = qcrit.count_window_ns(3) * 1e-9
STOP_S = PRESCALER.stop_ns() * 1e-9
STRIKE_S = qcrit.strike_start_ps(30, PRESCALER.edge("01")) * 1e-12
RAMP_S = 20e-12
STORAGE = ["a", "ab", "q", "qb", "s", "x1", "x2", "xb1", "xb2", "y1", "y2", "yb1", "yb2"]


def turns(count, delay_s=100e-12):
    return [(qcrit.edge_ns(index) + qcrit.RAMP_NS / 2) * 1e-9 + delay_s for index in range(count)]


def ramped(levels, times, stop_s, extra=(), name="q"):
    """A wave at levels[0] that moves to levels[k + 1] across times[k], with extra (time, volts) corners."""
    corners = [(0.0, levels[0] * VDD)]
    level = levels[0]
    for time, after in zip(times, levels[1:]):
        if time + RAMP_S >= stop_s:
            break
        if after != level:
            corners += [(time - RAMP_S / 2, level * VDD), (time + RAMP_S / 2, after * VDD)]
            level = after
    corners = sorted(corners + [(stop_s, level * VDD)] + list(extra))
    return Waveform([t for t, _ in corners], [v for _, v in corners], name)


def loop_waves(states, stop_s=STOP_S, extra_q=(), delay_s=100e-12):
    """Q and A of a prescaler that holds states[k], written AB, until the turn after clock edge k."""
    times = turns(len(states) - 1, delay_s)
    return {"q": ramped([int(state[1]) for state in states], times, stop_s, extra_q),
            "a": ramped([int(state[0]) for state in states], times, stop_s, name="a")}


DIVIDING = ["10"] + ["00", "01", "10"] * 6
REFERENCE = loop_waves(DIVIDING)


def netlist(tmp_path, prescaler=None):
    path = tmp_path / "cells.spice"
    path.write_text((DIVIDER_CASES / "cells.spice").read_text()
                    + (prescaler or (CASES / "clad_dmp23_1.spice").read_text()) + CML_SCHEMATIC.read_text())
    return path


def settings_for(tmp_path, path):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return {"vdd": VDD, "folder": folder, "header": tmp_path / "header.sp", "netlist": path,
            "corner": "slow_1p08V_125C"}


# reference

def test_a_reference_that_divides_by_three_holds_each_state():
    for state in PRESCALER.states:
        assert qcrit.reference_divides(REFERENCE, PRESCALER.levels(state), PRESCALER.edge(state), VDD, 3)
    assert PRESCALER.levels("01") == {"a": 0, "q": 1}


def test_a_reference_that_divides_by_two_fails():
    halved = loop_waves(["10"] + ["00", "01"] * 9)
    assert qcrit.reference_divides(halved, PRESCALER.levels("00"), PRESCALER.edge("00"), VDD, 2)
    assert not qcrit.reference_divides(halved, PRESCALER.levels("00"), PRESCALER.edge("00"), VDD, 3)
    assert not qcrit.reference_divides(halved, PRESCALER.levels("10"), PRESCALER.edge("10"), VDD, 3)
    # each state holds at its own edge, and the count windows see the division by 2 that follows
    late = loop_waves(["10", "00", "01", "10"] + ["00", "01"] * 8)
    assert not qcrit.reference_divides(late, PRESCALER.levels("00"), PRESCALER.edge("00"), VDD, 3)


def test_a_reference_with_a_runt_fails():
    at = STRIKE_S + 2.0e-9
    runt = loop_waves(DIVIDING, extra_q=[(at, 0.0), (at + 50e-12, 0.6 * VDD), (at + 100e-12, 0.0)])
    assert qcrit.edge_count(runt["q"], STRIKE_S, STRIKE_S + WINDOW_S, VDD) == 10
    assert not qcrit.reference_divides(runt, PRESCALER.levels("01"), PRESCALER.edge("01"), VDD, 3)


def test_the_bench_stops_on_a_reference_that_does_not_divide_by_three(tmp_path, monkeypatch):
    bench = qcrit.Bench(settings_for(tmp_path, netlist(tmp_path)), workers=1)
    halved = loop_waves(["10"] + ["00", "01"] * 9)
    monkeypatch.setattr(bench, "simulate", lambda subject, runs, short=False: [halved for _ in runs])
    with pytest.raises(BenchError, match="does not hold AB at 00 before edge 1 and divide by 3 after it"):
        bench.reference(PRESCALER)
    monkeypatch.setattr(bench, "simulate", lambda subject, runs, short=False: [REFERENCE for _ in runs])
    assert bench.reference(PRESCALER)["10"]["q"] is REFERENCE["q"]


# upset rule

def test_an_unstruck_or_late_run_is_no_upset():
    assert not qcrit.slipped(REFERENCE["q"], REFERENCE["q"], STRIKE_S, VDD, 3, True)
    late = loop_waves(DIVIDING, delay_s=180e-12)
    assert not qcrit.slipped(late["q"], REFERENCE["q"], STRIKE_S, VDD, 3, True)


def test_a_lost_output_period_is_an_upset():
    lost = loop_waves(DIVIDING[:3] + ["01", "10", "00"] + DIVIDING[6:])
    assert qcrit.slipped(lost["q"], REFERENCE["q"], STRIKE_S, VDD, 3, True)
    stuck = loop_waves(DIVIDING[:3] + ["01"] * 16)
    assert qcrit.slipped(stuck["q"], REFERENCE["q"], STRIKE_S, VDD, 3, True)


def test_a_runt_across_half_the_supply_is_an_upset_even_where_the_count_agrees():
    # Q skips one high phase and passes a runt later, which leaves the count as the reference's.
    skipped = list(DIVIDING)
    skipped[5] = "00"
    at = (qcrit.edge_ns(8) + 0.5) * 1e-9
    runt = loop_waves(skipped, extra_q=[(at, 0.0), (at + 50e-12, 0.6 * VDD), (at + 100e-12, 0.0)])
    assert qcrit.edge_count(runt["q"], STRIKE_S, STRIKE_S + WINDOW_S, VDD) == 8
    assert qcrit.slipped(runt["q"], REFERENCE["q"], STRIKE_S, VDD, 3, True)
    assert not qcrit.slipped(runt["q"], REFERENCE["q"], STRIKE_S, VDD, 3, False)


def test_a_runt_is_a_swing_that_turns_back_short_of_the_far_rail():
    at = STRIKE_S + 2.0e-9
    for peak, count in ((0.89, 1), (0.91, 0)):
        wave = loop_waves(DIVIDING, extra_q=[(at, 0.0), (at + 50e-12, peak * VDD), (at + 100e-12, 0.0)])["q"]
        assert qcrit.runt_count(wave, STRIKE_S, STRIKE_S + WINDOW_S, VDD) == count
    dip = loop_waves(DIVIDING, extra_q=[(at, 0.0), (at + 50e-12, 0.49 * VDD), (at + 100e-12, 0.0)])["q"]
    assert qcrit.runt_count(dip, STRIKE_S, STRIKE_S + WINDOW_S, VDD) == 0
    assert not qcrit.slipped(dip, REFERENCE["q"], STRIKE_S, VDD, 3, True)


def test_a_run_too_short_for_four_output_periods_fails():
    short = loop_waves(DIVIDING, stop_s=STRIKE_S + WINDOW_S - 1e-12)
    with pytest.raises(BenchError, match="short of the count window"):
        qcrit.slipped(short["q"], REFERENCE["q"], STRIKE_S, VDD, 3, True)


# ranking over the loop

def test_every_strike_time_falls_in_the_state_that_its_edge_leaves():
    for state in PRESCALER.states:
        for before in qcrit.BEFORE_EDGE_PS:
            assert PRESCALER.state_before(qcrit.strike_start_ps(before, PRESCALER.edge(state))) == state
    with pytest.raises(BenchError, match="no struck state ends after"):
        PRESCALER.state_before(qcrit.strike_start_ps(0, PRESCALER.edge("10")))
    with pytest.raises(BenchError, match="has no state 11"):
        PRESCALER.edge("11")


def test_the_worst_state_and_time_are_picked_over_the_loop_in_either_order():
    early = qcrit.strike_start_ps(150, PRESCALER.edge("00"))
    middle = qcrit.strike_start_ps(30, PRESCALER.edge("01"))
    late = qcrit.strike_start_ps(15, PRESCALER.edge("10"))
    approaches = {early: 0.30, middle: 0.12, late: 0.20}
    assert qcrit.worst_times(approaches) == [middle, late]
    assert qcrit.worst_times(dict(reversed(approaches.items()))) == [middle, late]
    swapped = {early: 0.12, middle: 0.30, late: 0.20}
    assert qcrit.worst_times(swapped) == [early, late]
    assert qcrit.worst_times(dict(reversed(swapped.items()))) == [early, late]
    target = qcrit.Target(PRESCALER, "high", (qcrit.Strike("x1", 1),), states=("00", "10"))
    assert [target.state_at(start) for start in (early, late)] == ["00", "10"]
    assert target.struck_states == ("00", "10")


# netlist and deck

def test_the_prescaler_is_struck_on_its_storage_nets(tmp_path):
    bench = qcrit.Bench(settings_for(tmp_path, netlist(tmp_path)), workers=1)
    assert bench.subjects[3] is PRESCALER
    assert bench.cells[PRESCALER.cell] == (["q", "clk", "mc", "vdd", "vss"], STORAGE)


def test_a_prescaler_without_a_storage_net_stops_the_bench(tmp_path, monkeypatch):
    text = (CASES / "clad_dmp23_1.spice").read_text()
    with pytest.raises(BenchError, match="clad_dmp23_1: protected net yb2 is not in the netlist"):
        qcrit.Bench(settings_for(tmp_path, netlist(tmp_path, re.sub(r"\byb2\b", "yc2", text))), workers=1)
    with pytest.raises(BenchError, match="clad_dmp23_1: net s, which sets or names a state, is not in the netlist"):
        qcrit.Bench(settings_for(tmp_path, netlist(tmp_path, re.sub(r"\bs\b", "t", text))), workers=1)
    unpaired = dataclasses.replace(PRESCALER, pairs=())
    monkeypatch.setattr(qcrit, "SUBJECTS", tuple(unpaired if subject is PRESCALER else subject
                                                 for subject in qcrit.SUBJECTS))
    with pytest.raises(BenchError, match="net a, which sets or names a state, is not in the netlist"):
        qcrit.Bench(settings_for(tmp_path, netlist(tmp_path, re.sub(r"\ba\b", "e", text))), workers=1)
    head = (DIVIDER_CASES / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(head)
    with pytest.raises(BenchError, match="no .subckt clad_dmp23_1"):
        qcrit.Bench(settings_for(tmp_path, tmp_path / "cells.spice"), workers=1)


def test_the_prescaler_deck_starts_in_ab_10_with_mc_high(tmp_path):
    settings = settings_for(tmp_path, netlist(tmp_path))
    bench = qcrit.Bench(settings, workers=1)
    ports, nets = bench.cells[PRESCALER.cell]
    target = qcrit.Target(PRESCALER, "high", (qcrit.Strike("x1", 1),), states=("00", "10"))
    start = qcrit.strike_start_ps(5, PRESCALER.edge("10"))
    text = qcrit.deck(PRESCALER, ports, nets, [qcrit.Run(target, "10", start, 5.0, PRESCALER.stop_ns())],
                      settings, False)
    assert "xdmp23 q_dmp23 clk vdd vdd 0 clad_dmp23_1" in text
    assert ".ic v(xdmp23.ab)=0 v(xdmp23.a)=1.08 v(xdmp23.qb)=1.08 v(xdmp23.s)=0 v(q_dmp23)=0" in text
    assert f"tran 0.05n {PRESCALER.stop_ns():g}n" in text
    assert PRESCALER.stop_ns() == pytest.approx(start / 1000 + qcrit.count_window_ns(3) + qcrit.TAIL_NS)
    assert PRESCALER.stop_ns(trial=True) == pytest.approx(start / 1000 + 0.3 + qcrit.TAIL_NS)


# study on a stand-in for ngspice

def fake_ngspice(tools, fault):
    script = tools / "ngspice"
    body = (CASES / "fake_ngspice.py").read_text().replace('FAULT = "none"', f'FAULT = "{fault}"')
    script.write_text(f"#!{sys.executable}\n{body}")
    script.chmod(0o755)


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", str(tools))
    return tools, qcrit.Bench(settings_for(tmp_path, netlist(tmp_path)), workers=2)


def narrowed(bench):
    """The prescaler struck on A, Q, X1 and XB1 and one pair only, which keeps the study short."""
    subject = dataclasses.replace(PRESCALER, pairs=(("x1", "xb1"),))
    ports, _ = bench.cells[PRESCALER.cell]
    bench.cells[PRESCALER.cell] = (ports, ["a", "q", "x1", "xb1"])
    return subject


def test_each_target_gathers_the_states_where_its_nets_hold_their_levels(fake_bench):
    tools, bench = fake_bench
    fake_ngspice(tools, "none")
    targets = {(target.name, target.state): target.states for target in bench.targets(PRESCALER)}
    assert targets[("x1", "high")] == ("00", "10") and targets[("x1", "low")] == ("01",)
    assert targets[("y1", "high")] == ("00", "01", "10") and ("y1", "low") not in targets
    assert targets[("x2+y2", "high+high")] == ("01", "10") and targets[("x2+y2", "low+high")] == ("00",)
    assert len(targets) == 36
    assert sum(len(states) for states in targets.values()) == 3 * (len(STORAGE) + len(PRESCALER.pairs))


def study(bench):
    return {(target.name, target.state): critical for target, critical in bench.study(narrowed(bench)).items()}


def bracketed(critical, threshold, state, before):
    return (critical.calm < threshold <= critical.upset <= critical.calm * (1 + qcrit.RESOLUTION)
            and critical.start == qcrit.strike_start_ps(before, PRESCALER.edge(state)))


def test_the_study_bisects_the_worst_state_and_time_of_the_trial(fake_bench):
    tools, bench = fake_bench
    fake_ngspice(tools, "none")
    found = study(bench)
    # The stand-in upsets a net above 2.5 fC 30 ps before the edge that leaves 01, above 3.33 fC 15 ps
    # before the edge that leaves 10, and above 5 fC elsewhere, and a pair with twice as much.
    assert bracketed(found[("x1", "low")], 2.5, "01", 30)
    assert bracketed(found[("x1", "high")], 10 / 3, "10", 15)
    assert bracketed(found[("x1+xb1", "low+high")], 5.0, "01", 30)
    assert bracketed(found[("x1+xb1", "high+low")], 20 / 3, "10", 15)
    singles = {f"{name} {level}": critical.upset for (name, level), critical in found.items() if "+" not in name}
    assert qcrit.least(singles) == ("x1 low", found[("x1", "low")].upset)


@pytest.mark.xfail(strict=True, reason="the trial reads a net's closest approach to VDD/2 over 300 ps from the"
                                       " strike, which takes in the net's own turn after the edge, so for a net"
                                       " that turns there the ranking follows that turn rather than the strike")
def test_the_worst_time_of_a_net_that_turns_after_the_edge_is_found(fake_bench):
    tools, bench = fake_bench
    fake_ngspice(tools, "none")
    assert bracketed(study(bench)[("q", "high")], 2.5, "01", 30)


@pytest.mark.parametrize("fault, says", [
    ("missing", "ngspice wrote no such file"),
    ("nan", "a value is not finite"),
    ("short", "no point of a between"),
    ("garbled", "not a number"),
])
def test_missing_or_garbled_ngspice_output_fails(fake_bench, fault, says):
    tools, bench = fake_bench
    fake_ngspice(tools, fault)
    with pytest.raises(BenchError, match=says):
        bench.study(narrowed(bench))


def test_a_missing_ngspice_fails(fake_bench):
    _, bench = fake_bench
    with pytest.raises(BenchError, match="'ngspice' is not on PATH"):
        bench.reference(PRESCALER)


# report

def test_each_net_keeps_its_least_level_and_state_in_either_order():
    low = qcrit.Target(PRESCALER, "low", (qcrit.Strike("x1", -1),), states=("01",))
    high = qcrit.Target(PRESCALER, "high", (qcrit.Strike("x1", 1),), states=("00", "10"))
    early, late = qcrit.Critical(7.2, 7.19, 2000.0), qcrit.Critical(9.1, 9.08, 3300.0)
    assert qcrit.net_least({low: early, high: late}) == {"x1": (low, early)}
    assert qcrit.net_least({high: late, low: early}) == {"x1": (low, early)}
    assert qcrit.net_least({low: late, high: early}) == {"x1": (high, early)}
    assert qcrit.net_least({high: early, low: late}) == {"x1": (high, early)}


def results_for(subject, values):
    found = {}
    for name, (value, state) in values.items():
        net, level = name.split()
        sense = 1 if level == "high" else -1
        target = qcrit.Target(subject, level, (qcrit.Strike(net, sense),), states=(state,))
        start = qcrit.strike_start_ps(30, subject.edge(state))
        found[target] = qcrit.Critical(value, value / 1.002 if math.isfinite(value) else qcrit.HIGHEST_FC, start)
    return found


def test_the_report_gives_the_prescaler_beside_the_kit():
    flop, kit, divider = qcrit.SUBJECTS[:3]
    values = {
        flop.cell: {qcrit.Target(flop, 0, (qcrit.Strike("qb", 1),)): qcrit.Critical(7.5, 7.49, 1200.0)},
        kit.cell: {qcrit.Target(kit, 1, (qcrit.Strike("net6", 1),)): qcrit.Critical(6.73, 6.71, 1200.0)},
        divider.cell: {qcrit.Target(divider, 1, (qcrit.Strike("x", 1),)): qcrit.Critical(8.1, 8.08, 1200.0)},
        PRESCALER.cell: results_for(PRESCALER, {"x1 low": (7.2, "01"), "x1 high": (9.1, "10"),
                                                "y1 high": (math.inf, "00")}),
    }
    bench = SimpleNamespace(subjects=list(qcrit.SUBJECTS[:4]), runs=10, sessions=2, workers=2, reversals=[],
                            studied={subject.cell: (5, 1.0) for subject in qcrit.SUBJECTS[:4]})
    out, notes = io.StringIO(), io.StringIO()
    hand = {"node_ff": 6.67, "level_v": 0.0, "trip_v": 0.527, "predicted_fc": 3.49, "measured_fc": 3.52,
            "error_pct": 0.9}
    figures = qcrit.report(values, hand, bench, 3.0, out, notes)
    notes = notes.getvalue()
    assert figures["dmp23_least_fc"] == 7.2
    assert figures["dmp23_least_calm_fc"] == pytest.approx(7.2 / 1.002)
    assert figures["dmp23_ratio_to_kit"] == pytest.approx(7.2 / 6.73)
    assert "dmp23_ratio_to_kit = 1.07\n" in out.getvalue()
    assert "qcrit: least of dmp23 is 7.2 fC on x1 low with AB at 01, calm at 7.186 fC" in notes
    assert ("qcrit: clad_dmp23_1 net x1 low: upset at 7.2 fC, calm at 7.186 fC, struck 30 ps before the edge"
            " with AB at 01") in notes
    assert "qcrit: clad_dmp23_1 net y1 high: not upset at 100 fC" in notes
    assert "qcrit: clad_dmp23_1 net x1: 7.2 fC low with AB at 01, 1.07 times the sg13g2_dfrbpq_1 least" in notes
    assert "qcrit: clad_dmp23_1 net y1: not upset at 100 fC, against the sg13g2_dfrbpq_1 least" in notes


# real devices

def test_the_prescaler_schematic_divides_by_three_and_slips_under_a_large_strike(tmp_path, monkeypatch):
    # the prescaler's schematic alone
    monkeypatch.setattr(qcrit, "SUBJECTS", (PRESCALER,))
    corner = spice.corner("slow_1p08V_125C")
    header = tmp_path / "header.sp"
    header.write_text(corner.model_lines() + f"\n.param vdd={corner.vdd}\n")
    settings = {"vdd": corner.vdd, "folder": tmp_path / "work", "header": header, "netlist": SCHEMATIC}
    settings["folder"].mkdir()
    bench = qcrit.Bench(settings, workers=2)
    reference = bench.reference(PRESCALER)
    start = qcrit.strike_start_ps(30, PRESCALER.edge("10"))
    target = qcrit.Target(PRESCALER, "high", (qcrit.Strike("x1", bench.sense(PRESCALER, "10", "x1", start)),),
                          states=("00", "10"))
    assert target.strikes[0].sense == 1
    runs = [qcrit.Run(target, "10", start, charge, PRESCALER.stop_ns())
            for charge in (qcrit.LOWEST_FC, qcrit.HIGHEST_FC)]
    calm, struck = bench.simulate(PRESCALER, runs)
    assert qcrit.edge_count(reference["10"]["q"], start * 1e-12, start * 1e-12 + WINDOW_S, corner.vdd) == 8
    assert not bench.judge(runs[0], calm)
    assert bench.judge(runs[1], struck)

import io
import math
import sys
from types import SimpleNamespace

import pytest

from clad import qcrit, spice
from clad.bench import BenchError
from clad.characterise.waveform import Waveform
from clad.template import root

VDD = 1.08
CASES = root() / "tests" / "cases" / "qcrit_divider"
PRESCALER_CASE = root() / "tests" / "cases" / "prescaler_benches" / "clad_dmp23_1.spice"
CML_SCHEMATIC = root() / "cells" / "clad_cmldiv2_1.spice"
SCHEMATIC = root() / "cells" / "clad_tspcdiv2_1.spice"
DIVIDER = next(subject for subject in qcrit.SUBJECTS if subject.divides)
WINDOW_S = qcrit.count_window_ns() * 1e-9
STOP_S = DIVIDER.stop_ns() * 1e-9
STRIKE_S = qcrit.strike_start_ps(30, 1) * 1e-12
EDGE_RAMP_S = 20e-12


def divided(toggles_s, stop_s, level=0.0, extra=()):
    """Q of a divider that starts at level and turns over at each of toggles_s, with extra (time, volts) corners."""
    corners = [(0.0, level)]
    for toggle in sorted(t for t in toggles_s if t + EDGE_RAMP_S < stop_s):
        corners += [(toggle - EDGE_RAMP_S / 2, level), (toggle + EDGE_RAMP_S / 2, VDD - level)]
        level = VDD - level
    corners.append((stop_s, level))
    corners = sorted(corners + list(extra))
    return Waveform([t for t, _ in corners], [v for _, v in corners], "q")


def toggles(count=12, delay_s=100e-12):
    return [(qcrit.edge_ns(index) + qcrit.RAMP_NS / 2) * 1e-9 + delay_s for index in range(count)]


REFERENCE = divided(toggles(), STOP_S)


# edge count

def test_the_reference_counts_two_edges_per_output_period():
    stop_s = STRIKE_S + WINDOW_S
    assert qcrit.edge_count(REFERENCE, STRIKE_S, stop_s, VDD) == 2 * qcrit.OUTPUT_PERIODS


def test_an_unstruck_run_is_no_upset():
    assert not qcrit.slipped(REFERENCE, REFERENCE, STRIKE_S, VDD)
    late = divided(toggles(delay_s=180e-12), STOP_S)
    assert not qcrit.slipped(late, REFERENCE, STRIKE_S, VDD)
    runt = divided(toggles(), STOP_S, extra=[(STRIKE_S + 50e-12, VDD * 0.98), (STRIKE_S + 60e-12, VDD * 0.55),
                                             (STRIKE_S + 90e-12, VDD * 0.98)])
    assert not qcrit.slipped(runt, REFERENCE, STRIKE_S, VDD)


def test_a_missing_edge_is_an_upset():
    times = toggles()
    del times[3]
    assert qcrit.slipped(divided(times, STOP_S), REFERENCE, STRIKE_S, VDD)


def test_an_extra_edge_is_an_upset():
    flipped = divided(sorted(toggles() + [STRIKE_S + 40e-12]), STOP_S)
    assert qcrit.slipped(flipped, REFERENCE, STRIKE_S, VDD)


def test_a_phase_slip_of_a_whole_output_period_is_an_upset():
    # Q holds through two edges and comes back in phase, so only the count tells it from the reference.
    times = toggles()
    del times[2:4]
    slipped = divided(times, STOP_S)
    end_s = STRIKE_S + WINDOW_S
    assert slipped.at(end_s) == pytest.approx(REFERENCE.at(end_s))
    assert qcrit.slipped(slipped, REFERENCE, STRIKE_S, VDD)


def test_a_glitch_that_crosses_half_the_supply_is_an_upset():
    glitch = divided(toggles(), STOP_S, extra=[(STRIKE_S + 50e-12, VDD), (STRIKE_S + 60e-12, VDD * 0.4),
                                               (STRIKE_S + 90e-12, VDD)])
    assert qcrit.slipped(glitch, REFERENCE, STRIKE_S, VDD)


def test_a_run_too_short_for_four_output_periods_fails():
    end_s = STRIKE_S + WINDOW_S
    short = divided([t for t in toggles() if t < end_s - 1e-9], end_s - 1e-12)
    with pytest.raises(BenchError, match="short of the count window"):
        qcrit.slipped(short, REFERENCE, STRIKE_S, VDD)
    with pytest.raises(BenchError, match="short of the count window"):
        qcrit.slipped(REFERENCE, short, STRIKE_S, VDD)


def test_the_reference_must_hold_each_state_and_divide():
    for state in (0, 1):
        assert qcrit.reference_divides({"q": REFERENCE}, DIVIDER.levels(state), DIVIDER.edge(state), VDD)
    stuck = divided(toggles(count=5), STOP_S)
    assert not qcrit.reference_divides({"q": stuck}, DIVIDER.levels(0), DIVIDER.edge(0), VDD)
    inverted = divided(toggles(), STOP_S, level=VDD)
    assert not qcrit.reference_divides({"q": inverted}, DIVIDER.levels(1), DIVIDER.edge(1), VDD)


# picking

def test_the_least_over_the_divider_nets_is_picked_in_either_order():
    assert qcrit.least({"x q1": 9.3, "qb q0": 6.2}) == ("qb q0", 6.2)
    assert qcrit.least({"qb q0": 6.2, "x q1": 9.3}) == ("qb q0", 6.2)
    assert qcrit.least({"yb q0": math.inf, "y q1": 4.8, "xb q1": 5.1}) == ("y q1", 4.8)
    assert qcrit.least({"xb q1": 5.1, "y q1": 4.8, "yb q0": math.inf}) == ("y q1", 4.8)


def test_each_net_keeps_its_least_state_in_either_order():
    found = results_for(DIVIDER, {"x q0": 12.2, "x q1": 8.1, "qb q0": math.inf})
    least = {net: (target.state, critical.upset) for net, (target, critical) in qcrit.net_least(found).items()}
    assert least == {"x": (1, 8.1), "qb": (0, math.inf)}
    reverse = dict(reversed(found.items()))
    assert {net: (target.state, critical.upset) for net, (target, critical) in qcrit.net_least(reverse).items()} == least
    assert qcrit.net_least(results_for(DIVIDER, {"x q1": 12.2, "x q0": 8.1}))["x"][0].state == 0


# netlist and deck

def settings_for(tmp_path, netlist):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    return {"vdd": VDD, "folder": folder, "header": tmp_path / "header.sp", "netlist": netlist,
            "corner": "slow_1p08V_125C"}


def with_prescaler(tmp_path):
    """The divider's case netlist with the prescaler's and the CML divider's, since the bench reads every subject."""
    netlist = tmp_path / "with_prescaler.spice"
    netlist.write_text((CASES / "cells.spice").read_text() + PRESCALER_CASE.read_text() + CML_SCHEMATIC.read_text())
    return netlist


def test_the_divider_is_struck_on_its_gate_nets_and_q(tmp_path):
    bench = qcrit.Bench(settings_for(tmp_path, with_prescaler(tmp_path)), workers=1)
    assert [subject.cell for subject in bench.subjects] == ["clad_tspcdff_1", "sg13g2_dfrbpq_1", "clad_tspcdiv2_1",
                                                            "clad_dmp23_1", "clad_cmldiv2_1"]
    assert bench.cells["clad_tspcdiv2_1"] == (["q", "clk", "vdd", "vss"], ["q", "qb", "x", "xb", "y", "yb"])


def test_a_netlist_without_the_divider_stops_the_bench(tmp_path):
    text = (CASES / "cells.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text[:text.index(".subckt clad_tspcdiv2_1")])
    with pytest.raises(BenchError, match="no .subckt clad_tspcdiv2_1"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1)


def test_a_divider_with_a_data_port_or_an_unknown_device_stops_the_bench(tmp_path):
    text = (CASES / "cells.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(".subckt clad_tspcdiv2_1 Q CLK", ".subckt clad_tspcdiv2_1 Q D CLK"))
    with pytest.raises(BenchError, match="port d, which the bench does not drive"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1)
    netlist.write_text(text.replace("X9 Q qb VSS VSS sg13_lv_nmos", "X9 Q qb VSS VSS sg13_lv_nmos_rf"))
    with pytest.raises(BenchError, match="x9 in clad_tspcdiv2_1 is no sg13_lv_nmos or sg13_lv_pmos device"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1)


def test_a_divider_missing_a_protected_net_stops_the_bench(tmp_path):
    text = (CASES / "cells.spice").read_text()
    netlist = tmp_path / "cells.spice"
    head, divider = text.split(".subckt clad_tspcdiv2_1")
    netlist.write_text(head + ".subckt clad_tspcdiv2_1" + divider.replace("yb", "yc"))
    with pytest.raises(BenchError, match="clad_tspcdiv2_1: protected net yb is not in the netlist"):
        qcrit.Bench(settings_for(tmp_path, netlist), workers=1)


def test_the_divider_deck_starts_q_low_and_clocks_to_the_end_of_its_runs(tmp_path):
    settings = settings_for(tmp_path, with_prescaler(tmp_path))
    bench = qcrit.Bench(settings, workers=1)
    ports, nets = bench.cells["clad_tspcdiv2_1"]
    target = qcrit.Target(DIVIDER, 0, (qcrit.Strike("x", -1),))
    runs = [qcrit.Run(target, 0, qcrit.strike_start_ps(30, 2), 5.0, DIVIDER.stop_ns())]
    text = qcrit.deck(DIVIDER, ports, nets, runs, settings, False)
    assert "vd " not in text and "@vd" not in text
    assert ".ic v(q_tspcdiv2)=0" in text
    assert f"tran 0.05n {DIVIDER.stop_ns():g}n" in text
    last_rise = qcrit.edge_ns(2 + 2 * qcrit.OUTPUT_PERIODS)
    assert f"{last_rise:.4g}n 0 {last_rise + qcrit.RAMP_NS:.4g}n 1.08" in text
    assert DIVIDER.stop_ns() > (runs[0].start_ps * 1e-3 + qcrit.count_window_ns())


# ngspice output

def fake_ngspice(tools, fault):
    script = tools / "ngspice"
    body = (CASES / "fake_ngspice.py").read_text().replace('FAULT = "none"', f'FAULT = "{fault}"')
    script.write_text(f"#!{sys.executable}\n{body}")
    script.chmod(0o755)


@pytest.fixture
def divider_bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", str(tools))
    return tools, qcrit.Bench(settings_for(tmp_path, with_prescaler(tmp_path)), workers=2)


def test_the_fake_ngspice_gives_a_dividing_reference_and_no_upset(divider_bench):
    tools, bench = divider_bench
    fake_ngspice(tools, "none")
    reference = bench.reference(DIVIDER)
    assert reference[0] is reference[1]
    found = bench.study(DIVIDER)
    assert len(found) == 2 * (len(bench.cells["clad_tspcdiv2_1"][1]) + len(DIVIDER.pairs))
    assert all(critical.upset == math.inf and critical.calm == qcrit.HIGHEST_FC for critical in found.values())


@pytest.mark.parametrize("fault, says", [
    ("missing", "ngspice wrote no such file"),
    ("nan", "a value is not finite"),
    ("short", "short of the count window"),
])
def test_missing_or_garbled_ngspice_output_fails(divider_bench, fault, says):
    tools, bench = divider_bench
    fake_ngspice(tools, fault)
    with pytest.raises(BenchError, match=says):
        bench.study(DIVIDER)


def test_a_missing_ngspice_fails(divider_bench):
    _, bench = divider_bench
    with pytest.raises(BenchError, match="'ngspice' is not on PATH"):
        bench.reference(DIVIDER)


# report

def results_for(subject, values):
    return {qcrit.Target(subject, int(name[-1]), (qcrit.Strike(name[:-3], 1),)):
            qcrit.Critical(value, value / 1.002 if math.isfinite(value) else qcrit.HIGHEST_FC, 1200.0)
            for name, value in values.items()}


HAND = {"node_ff": 6.67, "level_v": 0.0, "trip_v": 0.527, "predicted_fc": 3.49, "measured_fc": 3.52,
        "error_pct": 0.9}


def report(subjects):
    values = {
        "clad_tspcdff_1": {"qb q0": 7.5, "x q1": 34.0},
        "sg13g2_dfrbpq_1": {"net6 q1": 6.73, "net5 q0": 9.31},
        "clad_tspcdiv2_1": {"y q1": 8.1, "x q0": 12.0, "x q1": math.inf},
    }
    found = {subject.cell: results_for(subject, values[subject.cell]) for subject in subjects}
    bench = SimpleNamespace(subjects=list(subjects), runs=10, sessions=2, workers=2, reversals=[],
                            studied={subject.cell: (5, 1.0) for subject in subjects})
    out, notes = io.StringIO(), io.StringIO()
    figures = qcrit.report(found, HAND, bench, 3.0, out, notes)
    return figures, out.getvalue(), notes.getvalue()


def test_the_report_gives_the_divider_beside_the_kit():
    figures, out, notes = report(qcrit.SUBJECTS[:3])
    assert figures["tspcdiv2_least_fc"] == 8.1
    assert figures["tspcdiv2_ratio_to_kit"] == pytest.approx(8.1 / 6.73)
    assert "tspcdiv2_ratio_to_kit = 1.204\n" in out
    assert figures["tspcdiv2_least_calm_fc"] == pytest.approx(8.1 / 1.002)
    assert figures["kit_least_calm_fc"] == pytest.approx(6.73 / 1.002)
    assert "qcrit: least of tspcdiv2 is 8.1 fC on y q1, calm at 8.084 fC" in notes
    assert "qcrit: clad_tspcdiv2_1 net x: 12 fC with Q at 0, 1.783 times the sg13g2_dfrbpq_1 least of 6.73 fC" in notes
    assert "clad_tspcdiv2_1 net y with Q at 1: upset at 8.1 fC, calm at 8.084 fC, struck 125 ps before the edge" in notes
    assert "clad_tspcdiv2_1 net x with Q at 1: not upset at 100 fC" in notes


# real devices

def test_the_divider_schematic_divides_and_slips_under_a_large_strike(tmp_path, monkeypatch):
    # the divider's schematic alone
    monkeypatch.setattr(qcrit, "SUBJECTS", (DIVIDER,))
    corner = spice.corner("slow_1p08V_125C")
    header = tmp_path / "header.sp"
    header.write_text(corner.model_lines() + f"\n.param vdd={corner.vdd}\n")
    settings = {"vdd": corner.vdd, "folder": tmp_path / "work", "header": header, "netlist": SCHEMATIC}
    settings["folder"].mkdir()
    bench = qcrit.Bench(settings, workers=2)
    reference = bench.reference(DIVIDER)
    target = qcrit.Target(DIVIDER, 1, (qcrit.Strike("x", bench.sense(DIVIDER, 1, "x", STRIKE_S * 1e12)),))
    runs = [qcrit.Run(target, 1, STRIKE_S * 1e12, charge, DIVIDER.stop_ns())
            for charge in (qcrit.LOWEST_FC, qcrit.HIGHEST_FC)]
    calm, struck = bench.simulate(DIVIDER, runs)
    assert qcrit.edge_count(reference[1]["q"], STRIKE_S, STRIKE_S + WINDOW_S, corner.vdd) == 8
    assert not bench.judge(runs[0], calm)
    assert bench.judge(runs[1], struck)

import math
from pathlib import Path

import pytest

from clad import qcrit, spice
from clad.bench import BenchError
from clad.characterise.waveform import Waveform
from clad.template import root

VDD = 1.08
EXTRACTED = root() / "build" / "extracted" / "clad_tspcdff_1.spice"


def run_search(upsets, search=None):
    """Charges asked and the bracket found, where upsets(charge) says whether a charge upsets."""
    if not callable(upsets):
        threshold = upsets
        upsets = lambda charge: charge >= threshold
    search = search or qcrit.Search()
    asked = []
    while (charge := search.next_charge()) is not None:
        asked.append(charge)
        search.record(charge, upsets(charge))
    return search.result, asked


def closed(bracket):
    return bracket.calm < bracket.upset <= bracket.calm * (1 + qcrit.RESOLUTION)


# bisection

def test_the_bracket_closes_finer_than_one_percent_across_the_range():
    for threshold in (0.105, 0.37, 1.0, 3.3, 6.73, 7.1, 42.0, 99.0):
        bracket, _ = run_search(threshold)
        assert closed(bracket)
        assert bracket.calm < threshold <= bracket.upset
    assert qcrit.RESOLUTION <= 0.01


@pytest.mark.parametrize("reference", [0.37, 1.0, 3.3, 6.73, 7.1, 42.0])
@pytest.mark.parametrize("seeded", [False, True])
def test_thresholds_four_tenths_of_a_percent_apart_give_ratios_either_side_of_one(reference, seeded):
    def upper(threshold):
        seed = {} if not seeded else {"calm": qcrit.TRIAL_FC} if threshold > qcrit.TRIAL_FC else {"upset": qcrit.TRIAL_FC}
        return run_search(threshold, qcrit.Search(**seed))[0].upset

    assert upper(1.004 * reference) / upper(reference) > 1.0
    assert upper(0.996 * reference) / upper(reference) < 1.0


def test_a_trial_calm_below_the_threshold_starts_the_bracket_there():
    bracket, asked = run_search(7.1, qcrit.Search(calm=qcrit.TRIAL_FC))
    assert closed(bracket) and bracket.calm < 7.1 <= bracket.upset
    assert min(asked) > qcrit.TRIAL_FC * min(qcrit.CHECK_SHARES) * 0.99
    steps = qcrit.bisections(qcrit.TRIAL_FC, qcrit.HIGHEST_FC)
    assert len(asked) == steps + len(qcrit.CHECK_SHARES)
    assert len(asked) < len(run_search(7.1)[1])


def test_a_trial_that_upsets_closes_the_bracket_below_it():
    bracket, asked = run_search(0.5, qcrit.Search(upset=qcrit.TRIAL_FC))
    assert closed(bracket) and bracket.calm < 0.5 <= bracket.upset
    assert max(asked) < qcrit.TRIAL_FC
    assert len(asked) == qcrit.bisections(qcrit.LOWEST_FC, qcrit.TRIAL_FC) + len(qcrit.CHECK_SHARES)


def test_a_threshold_just_inside_the_bottom_is_found():
    bracket, asked = run_search(0.1001)
    assert closed(bracket) and bracket.upset >= 0.1001
    assert asked[-1] == qcrit.LOWEST_FC


def test_a_threshold_just_past_the_bottom_fails_the_search():
    with pytest.raises(BenchError, match="bottom of the search range"):
        run_search(0.095)


def test_a_threshold_just_inside_the_top_is_found():
    bracket, asked = run_search(99.9)
    assert closed(bracket) and 99.9 <= bracket.upset <= 100.0


def test_a_target_that_no_charge_upsets_stays_not_upset():
    for search in (qcrit.Search(), qcrit.Search(calm=qcrit.TRIAL_FC)):
        bracket, asked = run_search(101.0, search)
        assert bracket.upset == math.inf and bracket.calm == qcrit.HIGHEST_FC
        assert asked[-1] == qcrit.HIGHEST_FC
    with pytest.raises(BenchError, match="no struck net was upset"):
        qcrit.least({"x q0": math.inf, "y q1": math.inf})


def test_a_second_time_calm_at_the_first_times_calm_end_takes_one_run():
    bracket, asked = run_search(8.0, qcrit.Search(calm=qcrit.TRIAL_FC, ceiling=7.0, ceiling_first=True))
    assert asked == [7.0]
    assert bracket == qcrit.Bracket(7.0, math.inf)
    bracket, asked = run_search(5.0, qcrit.Search(calm=qcrit.TRIAL_FC, ceiling=7.0, ceiling_first=True))
    assert asked[0] == 7.0 and closed(bracket) and bracket.calm < 5.0 <= bracket.upset
    bracket, asked = run_search(5.0, qcrit.Search(calm=qcrit.TRIAL_FC, ceiling=0.8, ceiling_first=True))
    assert asked == [] and bracket == qcrit.Bracket(0.8, math.inf)


def test_an_upset_below_a_calm_end_reopens_the_bracket_and_is_recorded():
    # upsets from 7.1 fC up, and also in a window from 3.4 to 3.7 fC that the bisection steps over
    window = lambda charge: charge >= 7.1 or 3.4 <= charge < 3.7
    bracket, asked = run_search(window, qcrit.Search(calm=qcrit.TRIAL_FC))
    assert closed(bracket) and bracket.calm < 3.4 <= bracket.upset
    assert any(calm > 7.0 and upset < 3.7 for calm, upset in run_search_reversals(window))
    assert run_search_reversals(7.1) == []


@pytest.mark.xfail(strict=True, reason="the checks strike 0.5 and 0.8 times the calm end only, so a window of"
                                       " upsets between those two charges is not tried")
def test_a_window_of_upsets_between_the_two_checks_is_found():
    window = lambda charge: charge >= 7.1 or 4.0 <= charge < 4.5
    bracket, _ = run_search(window, qcrit.Search(calm=qcrit.TRIAL_FC))
    assert bracket.upset <= 4.5


def run_search_reversals(upsets):
    search = qcrit.Search(calm=qcrit.TRIAL_FC)
    run_search(upsets, search)
    return search.reversals


def test_the_plan_of_a_search_bounds_its_runs():
    for threshold in (0.105, 0.5, 7.1, 99.0, 101.0):
        for seed in ({}, {"calm": qcrit.TRIAL_FC} if threshold > 1 else {"upset": qcrit.TRIAL_FC}):
            search = qcrit.Search(**seed)
            planned = search.most()
            _, asked = run_search(threshold, search)
            assert len(asked) <= planned
            assert search.most() == 0


def test_a_bracket_needs_a_low_end_below_its_high_end():
    assert qcrit.bisections(1.0, 1.0 + qcrit.RESOLUTION / 2) == 0
    with pytest.raises(BenchError, match="no bracket"):
        qcrit.bisections(2.0, 1.0)


# ranking and picking

def test_the_closest_approaches_are_bisected_in_either_order():
    assert qcrit.worst_times({100.0: 0.30, 200.0: 0.10, 300.0: 0.20}) == [200.0, 300.0]
    assert qcrit.worst_times({300.0: 0.20, 200.0: 0.10, 100.0: 0.30}) == [200.0, 300.0]
    assert qcrit.worst_times({100.0: 0.10, 200.0: 0.30, 300.0: 0.20}) == [100.0, 300.0]
    assert qcrit.worst_times({300.0: -0.05, 100.0: 0.10}) == [300.0, 100.0]
    with pytest.raises(BenchError, match="1 trial times"):
        qcrit.worst_times({100.0: 0.1})


def test_the_strike_time_with_the_least_upset_end_is_picked_in_either_order():
    early, late = qcrit.Bracket(7.08, 7.10), qcrit.Bracket(7.20, 7.22)
    assert qcrit.least_upset({100.0: early, 200.0: late}) == 100.0
    assert qcrit.least_upset({200.0: late, 100.0: early}) == 100.0
    assert qcrit.least_upset({100.0: late, 200.0: early}) == 200.0
    assert qcrit.least_upset({100.0: qcrit.Bracket(100.0, math.inf), 200.0: early}) == 200.0
    with pytest.raises(BenchError, match="no strike time"):
        qcrit.least_upset({})


def test_the_least_critical_charge_is_picked_in_either_order():
    assert qcrit.least({"x q0": 7.5, "qb q0": 7.1}) == ("qb q0", 7.1)
    assert qcrit.least({"qb q0": 7.1, "x q0": 7.5}) == ("qb q0", 7.1)
    assert qcrit.least({"x q0": 7.1, "qb q0": 7.5, "y q1": math.inf}) == ("x q0", 7.1)
    with pytest.raises(BenchError, match="no struck net was upset"):
        qcrit.least({"x q0": math.inf})


# upset detector

def flat(level, name="q"):
    return Waveform([0.0, 3e-9], [level, level], name)


def test_a_runt_that_stays_short_of_half_the_supply_is_no_upset():
    runt = Waveform([0.0, 1.0e-9, 1.1e-9, 1.2e-9, 3e-9], [0.0, 0.0, VDD / 2 - 0.01, 0.0, 0.0])
    assert not qcrit.upset(runt, flat(0.0), 0.9e-9, 2.5e-9, VDD)


def test_a_flip_inside_the_window_is_an_upset():
    flip = Waveform([0.0, 1.0e-9, 1.1e-9, 3e-9], [0.0, 0.0, VDD, VDD])
    assert qcrit.upset(flip, flat(0.0), 0.9e-9, 2.5e-9, VDD)


def test_a_flip_after_the_window_is_no_upset():
    late = Waveform([0.0, 2.6e-9, 2.7e-9, 3e-9], [0.0, 0.0, VDD, VDD])
    assert not qcrit.upset(late, flat(0.0), 0.9e-9, 2.5e-9, VDD)


def test_the_output_is_judged_against_the_reference_not_a_rail():
    reference = Waveform([0.0, 1.0e-9, 1.1e-9, 3e-9], [0.0, 0.0, VDD, VDD])
    assert not qcrit.upset(reference, reference, 0.9e-9, 2.5e-9, VDD)
    assert qcrit.upset(flat(0.0), reference, 0.9e-9, 2.5e-9, VDD)


def test_a_reference_that_loses_its_state_is_refused():
    start = (qcrit.edge_ns(0) + qcrit.PERIOD_NS / 2) * 1e-9
    held = Waveform([0.0, start, 2.4e-9], [VDD, VDD, VDD * 0.95])
    drifting = Waveform([0.0, start, 2.4e-9], [VDD, VDD, VDD * 0.85])
    assert qcrit.holds_state(held, 1, VDD)
    assert not qcrit.holds_state(drifting, 1, VDD)


# strike and decks

def test_the_strike_carries_its_charge_and_peaks_early():
    for short in (False, True):
        corners = qcrit.unit_shape(short)
        area_fc = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(corners, corners[1:])) * 1e-3
        assert area_fc == pytest.approx(1.0, rel=1e-9)
    peak = max(qcrit.unit_shape(), key=lambda corner: corner[1])[0]
    assert 10 <= peak <= 17
    assert qcrit.unit_shape(True)[-1][0] == pytest.approx(qcrit.SHORT_PS + qcrit.SHORT_EDGE_PS)


NETLIST = """* two cells
.subckt clad_tspcdff_1 Q D CLK VDD VSS
X0 x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Q x VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 x
+ VSS 1f
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
X0 net1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""


def test_the_netlist_gives_ports_and_inner_nets():
    assert qcrit.subckt_nets(NETLIST, "clad_tspcdff_1") == (["q", "d", "clk", "vdd", "vss"], ["x"])
    with pytest.raises(BenchError, match="no .subckt clad_absent_1"):
        qcrit.subckt_nets(NETLIST, "clad_absent_1")
    with pytest.raises(BenchError, match="has no .ends before the next .subckt"):
        qcrit.subckt_nets(NETLIST.replace(".ends\n.subckt sg13g2", ".subckt sg13g2"), "clad_tspcdff_1")
    with pytest.raises(BenchError, match="has no .ends in the netlist"):
        qcrit.subckt_nets(NETLIST.rstrip().removesuffix(".ends"), "sg13g2_dfrbpq_1")


def test_an_undriven_port_stops_the_bench():
    subject = qcrit.SUBJECTS[1]
    assert qcrit.instance(subject, ["q", "clk", "d", "reset_b", "vdd", "vss"]).startswith("xkit q_kit clk d vdd vdd 0")
    with pytest.raises(BenchError, match="port set_b"):
        qcrit.instance(subject, ["q", "clk", "d", "reset_b", "set_b", "vdd", "vss"])


def test_a_protected_net_missing_from_the_netlist_stops_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    settings = {"vdd": VDD, "folder": tmp_path, "header": tmp_path / "header.sp", "netlist": netlist}
    with pytest.raises(BenchError, match="protected net xb is not in the netlist"):
        qcrit.Bench(settings, workers=1)


def test_a_missing_or_garbled_ngspice_output_fails(tmp_path):
    subject = qcrit.SUBJECTS[0]
    with pytest.raises(BenchError, match="ngspice wrote no such file"):
        qcrit.read_run(tmp_path / "run_0.txt", subject, ["q", "x"])
    garbled = tmp_path / "run_1.txt"
    garbled.write_text("0 0.0 1.08\n1e-12 0.0 nan\n")
    with pytest.raises(BenchError, match="not finite"):
        qcrit.read_run(garbled, subject, ["q", "x"])
    short = tmp_path / "run_2.txt"
    short.write_text("0 0.0\n1e-12 0.0\n")
    with pytest.raises(BenchError, match="2 fields where 3 were written"):
        qcrit.read_run(short, subject, ["q", "x"])
    for text in ("node_ff = nan\n", "no figure\n", "node_ff = 1\nnode_ff = 2\n"):
        with pytest.raises(BenchError):
            qcrit.Bench.printed(text, "node_ff")


def test_a_reference_that_does_not_hold_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(qcrit, "SUBJECTS", qcrit.SUBJECTS[:2])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("Cw0 x", "Cw0 x\n+ xb 1f\nCw1 y yb 1f\nCw2 qb y 1f\nCw3 x"))
    settings = {"vdd": VDD, "folder": tmp_path, "header": tmp_path / "header.sp", "netlist": netlist}
    bench = qcrit.Bench(settings, workers=1)
    lost = {"q": Waveform([0.0, 2.4e-9], [VDD, 0.2], "q")}
    monkeypatch.setattr(bench, "simulate", lambda subject, runs, short=False: [lost for _ in runs])
    with pytest.raises(BenchError, match="does not hold Q at 0"):
        bench.reference(qcrit.SUBJECTS[0])


# hand check

def test_the_hand_check_row_fails_with_the_charge_halved():
    assert qcrit.hand_check_error_pct(3.52, 3.48) < qcrit.HAND_LIMIT_PCT
    assert qcrit.hand_check_error_pct(3.52, 3.48 / 2) > qcrit.HAND_LIMIT_PCT
    assert qcrit.hand_check_error_pct(3.52 / 2, 3.48) > qcrit.HAND_LIMIT_PCT
    with pytest.raises(BenchError):
        qcrit.hand_check_error_pct(3.52, 0.0)


def test_the_hand_check_refuses_a_trip_voltage_of_the_struck_net_itself(tmp_path, monkeypatch):
    monkeypatch.setattr(qcrit, "SUBJECTS", qcrit.SUBJECTS[:2])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("Cw0 x", "Cw0 x\n+ xb 1f\nCw1 y yb 1f\nCw2 qb y 1f\nCw3 x"))
    settings = {"vdd": VDD, "folder": tmp_path, "header": tmp_path / "header.sp", "netlist": netlist}
    bench = qcrit.Bench(settings, workers=1)
    with pytest.raises(BenchError, match="not q itself"):
        bench.trip_voltage(qcrit.SUBJECTS[0], "q", "q", {}, 0.0)


def test_the_hand_check_on_the_extracted_flip_flop(tmp_path, monkeypatch):
    # The kit flip-flop is struck only by the whole bench under signoff, which
    # extracts it; this test runs the hand check alone on the project's cell.
    monkeypatch.setattr(qcrit, "SUBJECTS", qcrit.SUBJECTS[:1])
    corner = spice.corner("slow_1p08V_125C")
    header = tmp_path / "header.sp"
    header.write_text(corner.model_lines() + f"\n.param vdd={corner.vdd}\n")
    settings = {"vdd": corner.vdd, "folder": tmp_path / "work", "header": header, "netlist": EXTRACTED}
    settings["folder"].mkdir()
    hand = qcrit.Bench(settings, workers=2).hand_check()
    assert hand["error_pct"] < qcrit.HAND_LIMIT_PCT
    assert qcrit.hand_check_error_pct(hand["measured_fc"], hand["predicted_fc"] / 2) > qcrit.HAND_LIMIT_PCT
    assert 1.0 < hand["node_ff"] < 20.0
    assert 0.3 * corner.vdd < hand["trip_v"] < 0.7 * corner.vdd


# ceiling first

def test_a_calm_ceiling_is_checked_below_it_and_ends_not_upset():
    for seed in ({}, {"calm": qcrit.TRIAL_FC}):
        bracket, asked = run_search(101.0, qcrit.Search(**seed, ceiling_first=True, ceiling_checks=True))
        assert asked == [qcrit.HIGHEST_FC] + [share * qcrit.HIGHEST_FC for share in qcrit.CHECK_SHARES]
        assert bracket == qcrit.Bracket(qcrit.HIGHEST_FC, math.inf)


def test_an_upset_at_a_check_below_a_calm_ceiling_reopens_the_search():
    window = lambda charge: 45.0 <= charge < 55.0
    bracket, asked = run_search(window, qcrit.Search(ceiling_first=True, ceiling_checks=True))
    assert closed(bracket) and bracket.calm < 45.0 <= bracket.upset
    assert asked[:2] == [qcrit.HIGHEST_FC, 0.5 * qcrit.HIGHEST_FC]


def test_striking_the_ceiling_first_leaves_an_upset_targets_bracket_as_it_was():
    for threshold in (0.105, 0.5, 3.3, 7.1, 99.0):
        for seed in ({}, {"calm": qcrit.TRIAL_FC} if threshold > 1 else {"upset": qcrit.TRIAL_FC}):
            plain, plain_asked = run_search(threshold, qcrit.Search(**seed))
            first, first_asked = run_search(threshold, qcrit.Search(**seed, ceiling_first=True, ceiling_checks=True))
            assert first == plain
            assert len(first_asked) <= len(plain_asked) + 1


def test_the_plan_of_a_ceiling_first_search_bounds_its_runs():
    for threshold in (0.105, 7.1, 99.0, 101.0, lambda charge: 45.0 <= charge < 55.0):
        search = qcrit.Search(ceiling_first=True, ceiling_checks=True)
        planned = search.most()
        _, asked = run_search(threshold, search)
        assert len(asked) <= planned
        assert search.most() == 0


@pytest.mark.xfail(strict=True, reason="a calm ceiling is checked at 0.5 and 0.8 times it only, so a window of"
                                       " upsets below both checks is not tried")
def test_a_window_of_upsets_below_a_calm_ceiling_is_found():
    window = lambda charge: 20.0 <= charge < 30.0
    bracket, _ = run_search(window, qcrit.Search(ceiling_first=True, ceiling_checks=True))
    assert bracket.upset <= 30.0

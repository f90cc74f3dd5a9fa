import dataclasses
import io
import re
import sys

import pytest

from clad import qcrit, speed, spice
from clad.characterise import __main__ as characteriser
from clad.characterise import cml, flipflop, prescaler
from clad.progress import Progress
from clad.template import root


def lines(text, label):
    return [line for line in text.splitlines() if line.startswith(f"{label}: ") and " runs, " in line]


def counted(planned, steps, plan=None):
    out = io.StringIO()
    progress = Progress("stage", planned, out, clock=lambda: 12.0)
    for index, count in enumerate(steps):
        if plan is not None and index in plan:
            progress.plan(plan[index])
        progress.add(count)
    return out.getvalue().splitlines()


# counting

def test_one_line_at_every_tenth_of_the_runs():
    found = counted(25, [1] * 25)
    assert len(found) == 10
    assert found[0] == "stage: 3 of 25 runs, 0 s"
    assert found[-1] == "stage: 25 of 25 runs, 0 s"


def test_fewer_runs_than_tenths_print_a_line_each():
    assert len(counted(7, [1] * 7)) == 7


def test_a_batch_that_passes_several_tenths_prints_one_line():
    assert counted(100, [35, 65]) == ["stage: 35 of 100 runs, 0 s", "stage: 100 of 100 runs, 0 s"]


def test_a_new_plan_counts_the_runs_done_so_far():
    found = counted(100, [40, 10, 10], plan={1: 20})
    assert found == ["stage: 40 of 100 runs, 0 s", "stage: 50 of 60 runs, 0 s", "stage: 60 of 60 runs, 0 s"]


def test_finishing_short_of_the_plan_prints_the_runs_done():
    out = io.StringIO()
    progress = Progress("stage", 100, out)
    progress.add(55)
    progress.finish()
    progress.finish()
    assert out.getvalue().splitlines()[-1].startswith("stage: 55 of 55 runs")
    assert len(out.getvalue().splitlines()) == 2


def test_runs_past_the_plan_are_shown_as_done():
    assert counted(4, [2, 2, 2])[-1] == "stage: 4 of 4 runs, 0 s"


def test_a_stage_with_no_runs_planned_is_refused():
    with pytest.raises(ValueError, match="0 runs planned"):
        Progress("stage", 0)


# characteriser

CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
GRID = flipflop.Grid((0.01, 0.1), (0.001, 0.01), (0.01, 0.1), (0.01, 0.1), 4, (0.01, 0.02))


def fake_views(tmp_path):
    for name, ports in (("clad_tspcdff_1", "Q D CLK VDD VSS"), ("clad_tspcdiv2_1", "Q CLK VDD VSS"),
                        ("clad_dmp23_1", "Q CLK MC VDD VSS"), ("clad_cmldiv2_1", "I Q CLK IB VDD VSS")):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 14.400 BY 6.300 ;\nEND {name}\n")


def fake_jobs(monkeypatch, short=None):
    """Jobs that only count the runs a real job of their kind takes, one fewer for the kind named short."""
    def job(kind):
        def run(self, *key):
            for _ in range(self.planned(kind) - (kind == short)):
                self.count()
            return 0.0
        run.__name__ = kind
        return run

    for kind in ("sweep", "constraint", "pulse", "leakage"):
        monkeypatch.setattr(flipflop.Bench, kind, job(kind))
        monkeypatch.setattr(prescaler.PrescalerBench, kind, job(kind))
        monkeypatch.setattr(cml.CmlBench, kind, job(kind))
    monkeypatch.setattr(prescaler.PrescalerBench, "steady", job("steady"))


def test_the_characteriser_prints_ten_lines_per_cell_and_corner(tmp_path, monkeypatch, capsys):
    fake_views(tmp_path)
    fake_jobs(monkeypatch)
    slow = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125)
    _, runs = characteriser.characterise([CORNER, slow], tmp_path, tmp_path, tmp_path / "work", 2, GRID)
    out = capsys.readouterr().out
    # a prescaler's bisection runs its high end once, as its reference, and each pulse slew has a
    # steady-clock search with its checks
    prescaler_runs = 4 + 16 * 6 + 8 * 6 + 12 + 2 * (6 + prescaler.STEADY_CHECKS)
    # and so does the CML divider's, with four sweep points, eight pulse widths and two leakage states
    cml_runs = 4 + 8 * 6 + 2
    for corner in (CORNER, slow):
        flop = lines(out, f"characterise: clad_tspcdff_1 at {corner.name}")
        divider = lines(out, f"characterise: clad_tspcdiv2_1 at {corner.name}")
        dual_modulus = lines(out, f"characterise: clad_dmp23_1 at {corner.name}")
        current_mode = lines(out, f"characterise: clad_cmldiv2_1 at {corner.name}")
        assert len(flop) == 10 and len(divider) == 10 and len(dual_modulus) == 10 and len(current_mode) == 10
        # four sweep points, eight setup and hold bisections and eight leakage states for the flip-flop
        assert flop[-1].startswith(f"characterise: clad_tspcdff_1 at {corner.name}: {4 + 16 * 7 + 8 * 7 + 8} of"
                                   f" {4 + 16 * 7 + 8 * 7 + 8} runs")
        assert dual_modulus[-1].startswith(f"characterise: clad_dmp23_1 at {corner.name}: {prescaler_runs} of"
                                           f" {prescaler_runs} runs")
        assert current_mode[-1].startswith(f"characterise: clad_cmldiv2_1 at {corner.name}: {cml_runs} of"
                                           f" {cml_runs} runs")
    assert sum(runs.values()) == (2 * (4 + 16 * 7 + 8 * 7 + 8) + 2 * (4 + 8 * 7 + 4) + 2 * prescaler_runs
                                  + 2 * cml_runs)


def test_a_job_that_runs_other_than_planned_stops_the_characteriser(tmp_path, monkeypatch):
    fake_views(tmp_path)
    fake_jobs(monkeypatch, short="pulse")
    with pytest.raises(flipflop.CharacterisationError, match="runs where .* were planned"):
        characteriser.characterise([CORNER], tmp_path, tmp_path, tmp_path / "work", 2, GRID)


# speed bench

SPEED_NETLIST = "".join(f".subckt {cell} {ports}\n.ends\n" for cell, ports in (
    ("clad_tspcdiv2_1", "Q CLK VDD VSS"), ("clad_tspcdff_1", "Q D CLK VDD VSS"),
    ("sg13g2_dfrbpq_1", "Q CLK D RESET_B VDD VSS"), ("sg13g2_dfrbp_1", "Q Q_N CLK D RESET_B VDD VSS"),
    ("clad_dmp23_1", "Q CLK MC VDD VSS"), ("sg13g2_buf_4", "X A VDD VSS"), ("sg13g2_inv_1", "Y A VDD VSS"))) \
    + (root() / "cells" / "clad_cmldiv2_1.spice").read_text()


def fake_divider(folder, deck):
    """Q of a divider that divides below 3.4 GHz, written as ngspice would."""
    text = (folder / deck).read_text()
    period = float(re.search(r"pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)p\)", text).group(1)) * 1e-12
    stop = float(re.search(r"tran \S+ (\S+)p", text).group(1)) * 1e-12
    divides = period > 1e-9 / 3.4
    rows, t, level = [], 0.0, 0.0
    while t <= stop:
        rows.append(f"{t:.6e} {level * 1.2:g} -1e-6")
        if divides:
            rows.append(f"{t + 20e-12:.6e} {level * 1.2:g} -1e-6")
            level = 1.0 - level
            rows.append(f"{t + 40e-12:.6e} {level * 1.2:g} -1e-6")
        t += period
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    return ""


def test_the_speed_bench_prints_ten_lines_per_subject(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPEED_NETLIST)
    monkeypatch.setattr(spice, "simulate", fake_divider)
    bench = speed.Bench({"vdd": 1.2, "folder": tmp_path / "work", "header": tmp_path / "header.sp",
                         "netlist": netlist, "corner": "typ_1p20V_25C"}, workers=1)
    subject = speed.SUBJECTS[1]
    bench.progress = {subject.label: Progress("speed: clad_tspcdff_1", speed.planned_runs(subject))}
    assert 3.3 < bench.fmax(subject) <= 3.4
    bench.energy(subject)
    found = lines(capsys.readouterr().err, "speed: clad_tspcdff_1")
    assert len(found) == 10
    assert found[-1].startswith(f"speed: clad_tspcdff_1: {speed.planned_runs(subject)} of"
                                f" {speed.planned_runs(subject)} runs")


# critical charge study

def study_lines(tmp_path, monkeypatch, capsys, cases, cell, nets=None):
    """The progress lines of one subject's study, run on a stand-in for ngspice, and its runs."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n{(cases / 'fake_ngspice.py').read_text()}")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text((root() / "tests" / "cases" / "qcrit_divider" / "cells.spice").read_text()
                       + (root() / "tests" / "cases" / "prescaler_benches" / "clad_dmp23_1.spice").read_text()
                       + (root() / "cells" / "clad_cmldiv2_1.spice").read_text())
    bench = qcrit.Bench({"vdd": 1.08, "folder": folder, "header": tmp_path / "header.sp",
                         "netlist": netlist, "corner": "slow_1p08V_125C"}, workers=2)
    subject = next(subject for subject in qcrit.SUBJECTS if subject.cell == cell)
    if nets is not None:
        ports, _ = bench.cells[cell]
        bench.cells[cell] = (ports, nets)
        subject = dataclasses.replace(subject, pairs=subject.pairs[:1])
    bench.study(subject)
    runs, _ = bench.studied[cell]
    return lines(capsys.readouterr().err, f"qcrit: {cell} at slow_1p08V_125C"), runs


def test_the_critical_charge_study_prints_at_most_ten_lines_ending_at_its_runs(tmp_path, monkeypatch, capsys):
    found, runs = study_lines(tmp_path, monkeypatch, capsys, root() / "tests" / "cases" / "qcrit_divider",
                              "clad_tspcdiv2_1")
    assert 5 <= len(found) <= 10
    assert f": {runs} of {runs} runs, " in found[-1]


def test_the_prescalers_study_prints_at_most_ten_lines_ending_at_its_runs(tmp_path, monkeypatch, capsys):
    found, runs = study_lines(tmp_path, monkeypatch, capsys, root() / "tests" / "cases" / "prescaler_benches",
                              "clad_dmp23_1", nets=["a", "q", "x1", "xb1"])
    assert 5 <= len(found) <= 10
    assert f": {runs} of {runs} runs, " in found[-1]

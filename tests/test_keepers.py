import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "clad_tspcdff_1.spice"

spec = importlib.util.spec_from_file_location("run_keepers", ROOT / "benches" / "run_keepers.py")
run_keepers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_keepers)

GOOD_LOG = """\
Circuit: clad_tspcdff_1 keepers against the drivers that overwrite them, dc sweeps
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
keeper_x_clk_v      =  5.881168e-01
keeper_x_margin_v = 5.881168e-01
keeper_y_low_clk_v  =  5.679197e-01
keeper_y_low_margin_v = 5.679197e-01
keeper_y_high_x_v   =  4.849779e-01
keeper_y_high_margin_v = 5.950221e-01
keeper_qb_high_clk_v=  4.849796e-01
keeper_qb_high_margin_v = 5.950204e-01
keeper_qb_low_y_v   =  5.862218e-01
keeper_qb_low_margin_v = 5.862218e-01
inverter_threshold_v=  5.466384e-01
Note: Simulation executed from .control section
"""

PRESCALER_LOG = """\
Circuit: clad_dmp23_1 keepers against the drivers that overwrite them, dc sweeps
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
keeper_x1_low_mc_clk_v=  6.139353e-01
keeper_x1_low_mc_margin_v = 6.139353e-01
keeper_x1_low_s_clk_v=  6.139353e-01
keeper_x1_low_s_margin_v = 6.139353e-01
keeper_x1_high_s_v  =  5.590150e-01
keeper_x1_high_s_margin_v = 5.209850e-01
keeper_x1_high_mc_v =  5.606330e-01
keeper_x1_high_mc_margin_v = 5.193670e-01
keeper_y1_low_clk_v =  5.621678e-01
keeper_y1_low_margin_v = 5.621678e-01
keeper_y1_high_x_v  =  4.636466e-01
keeper_y1_high_margin_v = 6.163534e-01
keeper_ab_high_clk_v=  4.497176e-01
keeper_ab_high_margin_v = 6.302824e-01
keeper_ab_low_y_v   =  6.081750e-01
keeper_ab_low_margin_v = 6.081750e-01
keeper_x2_low_ab_clk_v=  6.139353e-01
keeper_x2_low_ab_margin_v = 6.139353e-01
keeper_x2_low_qb_clk_v=  6.139353e-01
keeper_x2_low_qb_margin_v = 6.139353e-01
keeper_x2_high_qb_v =  5.590150e-01
keeper_x2_high_qb_margin_v = 5.209850e-01
keeper_x2_high_ab_v =  5.606330e-01
keeper_x2_high_ab_margin_v = 5.193670e-01
keeper_y2_low_clk_v =  5.621678e-01
keeper_y2_low_margin_v = 5.621678e-01
keeper_y2_high_x_v  =  4.636466e-01
keeper_y2_high_margin_v = 6.163534e-01
keeper_qb_high_clk_v=  4.497176e-01
keeper_qb_high_margin_v = 6.302824e-01
keeper_qb_low_y_v   =  6.081750e-01
keeper_qb_low_margin_v = 6.081750e-01
inverter_threshold_v=  5.466384e-01
Note: Simulation executed from .control section
"""
PRESCALER = "clad_dmp23_1"

# CLK ramps to VDD over 1 us in 1 ns steps, about 1 mV a step
TRANSIENT = """\
clad_tspcdff_1 QB kept high, CLK ramped slowly
.include corner.sp
.csparam supply = {{supply}}
{stage3}
Vsupply vdd 0 {{supply}}
Xkeep_qb_high qb_high vdd clk 0 vdd vdd 0 stage3
Vclk clk 0 pwl(0 0 1u {{supply}})
.control
set num_threads=1
let half = supply / 2
tran 1n 1u 0 1n
meas tran transient_qb_high_clk_v find v(clk) when v(qb_high)=$&half
.endc
.end
"""


def replace_line(text, name, value):
    return re.sub(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.MULTILINE)


def device_lines(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            devices[words[0].upper()] = " ".join(words[1:])
    return devices


def test_good_log_parses():
    figures = run_keepers.parse_figures(GOOD_LOG)
    assert set(figures) == set(run_keepers.FIGURES)
    assert figures["keeper_qb_high_clk_v"] == pytest.approx(0.4849796)
    assert figures["inverter_threshold_v"] == pytest.approx(0.5466384)
    run_keepers.check_margins(figures)


def test_missing_figure_fails():
    text = GOOD_LOG.replace("keeper_y_low_margin_v = 5.679197e-01\n", "")
    with pytest.raises(run_keepers.BenchError, match="missing from the log: keeper_y_low_margin_v"):
        run_keepers.parse_figures(text)


@pytest.mark.parametrize("value", ["5.88l168e-01", "nan", ""])
def test_garbled_value_fails(value):
    text = replace_line(GOOD_LOG, "keeper_x_clk_v", value)
    with pytest.raises(run_keepers.BenchError, match="keeper_x_clk_v has no readable value"):
        run_keepers.parse_figures(text)


def test_figure_printed_twice_fails():
    with pytest.raises(run_keepers.BenchError, match="inverter_threshold_v is printed twice"):
        run_keepers.parse_figures(GOOD_LOG + "inverter_threshold_v = 0.5\n")


@pytest.mark.parametrize("margin, passes", [("0", False), ("-0.001", False), ("0.001", True)])
def test_margin_limit(margin, passes):
    figures = run_keepers.parse_figures(replace_line(GOOD_LOG, "keeper_qb_low_margin_v", margin))
    if passes:
        run_keepers.check_margins(figures)
    else:
        with pytest.raises(run_keepers.BenchError, match="keeper_qb_low_margin_v"):
            run_keepers.check_margins(figures)


def test_error_line_in_log_fails():
    text = GOOD_LOG + "Error: measure  keeper_x_clk_v  when(WHEN) : out of interval\n"
    with pytest.raises(run_keepers.BenchError, match="out of interval"):
        run_keepers.check_log(text)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_keepers.BenchError, match="'ngspice' is not on PATH"):
        run_keepers.simulate(tmp_path, "deck.sp")
    monkeypatch.setattr(run_keepers, "RUNS", tmp_path / "runs")
    assert run_keepers.main(["--corner", "slow_1p08V_125C"]) != 0
    assert "ngspice" in capsys.readouterr().err


@pytest.mark.parametrize("cell", list(run_keepers.DECKS))
def test_deck_copies_the_schematic_devices(cell):
    schematic = device_lines((ROOT / "cells" / f"{cell}.spice").read_text())
    deck = device_lines(run_keepers.DECKS[cell].read_text())
    assert deck
    for name, line in deck.items():
        assert line == schematic[name], name


def test_the_divider_keepers_leave_margin_at_the_slow_corner(tmp_path):
    figures = run_keepers.run_corner("slow_1p08V_125C", tmp_path, cell="clad_tspcdiv2_1")
    assert "keeper_x_high_margin_v" in run_keepers.margins("clad_tspcdiv2_1")
    assert min(figures[name] for name in run_keepers.margins("clad_tspcdiv2_1")) > 0.4


def test_each_cell_names_the_devices_of_every_keeper():
    for cell, devices in run_keepers.KEEPER_DEVICES.items():
        assert len(devices) == len(run_keepers.keepers(cell))
        names = {name[1:] for name in device_lines(run_keepers.DECKS[cell].read_text())}
        for stack in devices:
            assert set(stack.split("-")) <= names, (cell, stack)


def test_slow_corner_against_a_slow_ramp(tmp_path):
    corner = "slow_1p08V_125C"
    figures = run_keepers.run_corner(corner, tmp_path / "dc")

    deck_text = run_keepers.DECK.read_text()
    stage3 = re.search(r"^\.subckt stage3 .*?^\.ends$", deck_text, re.MULTILINE | re.DOTALL).group(0)
    folder = tmp_path / "transient"
    run_keepers.prepare(folder, corner)
    (folder / "ramp.sp").write_text(TRANSIENT.format(stage3=stage3))
    log = run_keepers.simulate(folder, "ramp.sp")
    match = re.search(r"^transient_qb_high_clk_v\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, log

    assert float(match.group(1)) == pytest.approx(figures["keeper_qb_high_clk_v"], abs=0.020)


def test_prescaler_log_parses():
    figures = run_keepers.parse_figures(PRESCALER_LOG, PRESCALER)
    assert set(figures) == set(run_keepers.figures_of(PRESCALER))
    assert figures["keeper_x1_high_mc_v"] == pytest.approx(0.560633)
    assert figures["keeper_x2_high_qb_margin_v"] == pytest.approx(0.520985)
    run_keepers.check_margins(figures, PRESCALER)


def test_prescaler_missing_figure_fails():
    text = PRESCALER_LOG.replace("keeper_x2_high_ab_margin_v = 5.193670e-01\n", "")
    with pytest.raises(run_keepers.BenchError, match="missing from the log: keeper_x2_high_ab_margin_v"):
        run_keepers.parse_figures(text, PRESCALER)


@pytest.mark.parametrize("value", ["5.6O6330e-01", "inf", ""])
def test_prescaler_garbled_value_fails(value):
    text = replace_line(PRESCALER_LOG, "keeper_x1_high_mc_v", value)
    with pytest.raises(run_keepers.BenchError, match="keeper_x1_high_mc_v has no readable value"):
        run_keepers.parse_figures(text, PRESCALER)


@pytest.mark.parametrize("name", ["keeper_x1_high_s_margin_v", "keeper_x2_high_ab_margin_v"])
@pytest.mark.parametrize("margin, passes", [("0", False), ("-0.001", False), ("0.001", True)])
def test_prescaler_margin_limit(name, margin, passes):
    figures = run_keepers.parse_figures(replace_line(PRESCALER_LOG, name, margin), PRESCALER)
    if passes:
        run_keepers.check_margins(figures, PRESCALER)
    else:
        with pytest.raises(run_keepers.BenchError, match=name):
            run_keepers.check_margins(figures, PRESCALER)


def test_prescaler_table_names_its_own_reference():
    figures = run_keepers.parse_figures(PRESCALER_LOG, PRESCALER)
    text = run_keepers.table({"slow_1p08V_125C": figures}, PRESCALER)
    assert "| X2 high by MP21A-MP23 | AB rising, QB high | 0.561, 0.519 |" in text
    assert "| reference inverter MP32/MN34 | QB rising | 0.547 |" in text
    assert len([line for line in text.splitlines() if line.startswith("| ")]) == 18


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(run_keepers.DECKS, PRESCALER, tmp_path / "absent.sp")
    with pytest.raises(run_keepers.BenchError, match="absent.sp"):
        run_keepers.run_corner("slow_1p08V_125C", tmp_path / "run", cell=PRESCALER)


def test_the_prescaler_keepers_leave_margin_at_the_slow_corner(tmp_path):
    figures = run_keepers.run_corner("slow_1p08V_125C", tmp_path, cell=PRESCALER)
    names = run_keepers.margins(PRESCALER)
    both_orders = {"keeper_x1_high_s_margin_v", "keeper_x1_high_mc_margin_v",
                   "keeper_x2_high_qb_margin_v", "keeper_x2_high_ab_margin_v"}
    assert both_orders <= set(names)
    assert min(figures[name] for name in names) > 0.4

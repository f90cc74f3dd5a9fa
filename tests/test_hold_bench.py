import importlib.util
import io
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("hold", ROOT / "benches" / "hold.py")
hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold)

NETLIST = """\
* two-stage cell with a keeper, for the gate parse
.subckt clad_tspcdff_1 Q D CLK VDD VSS
X0 VSS xb k2 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 x CLK a VDD sg13_lv_pmos w=0.9u
+ l=0.13u
X2 xb x VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 xb x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 Q xb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 a D VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X6 k2 Q x VSS sg13_lv_nmos w=0.3u l=0.13u
X7 VSS VDD tie VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 x VSS 1e-15
R0 tie VSS 1k
.ends
.subckt other A Y VDD VSS
X0 Y other_gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""

def write(path, text):
    path.write_text(text)
    return path


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n{body}")
    script.chmod(0o755)
    return script


# Reads the deck that it is given and answers every measure from LEVELS,
# with Q at the rail that the hold stores.
ANSWERING = """\
import re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
stored = int(re.search(r"and Q (\\d)", deck).group(1))
levels = {"q": (1.08 * stored, 1.08 * stored + 0.0003), "x": (0.0, 0.0004), "xb": (1.08, 1.0801)}
for when, net in re.findall(r"^meas tran (settled|end)_(\\w+) ", deck, re.MULTILINE):
    value = levels[net][0 if when == "settled" else 1]
    print(f"{when}_{net:<12} =  {value:.6e}")
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path / "header.spice", ".param vdd=1.08\n")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path / "cells.spice", NETLIST)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    return tools


def run_main(capsys):
    status = hold.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# gate parse

def test_gate_nets_come_from_the_gate_terminal():
    ports, gates = hold.parse_cell(NETLIST)
    assert ports == ["q", "d", "clk", "vdd", "vss"]
    assert gates == ["q", "x", "xb"]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("clad_tspcdff_1", "clad_other"), "no .subckt clad_tspcdff_1"),
    (NETLIST.replace(".ends\n.subckt other", ".subckt other"), "has no .ends"),
    (NETLIST.replace(" Q D CLK ", " Q D CK "), "has no port clk"),
    (NETLIST.replace("sg13_lv_", "sg13_hv_"), "x0 in clad_tspcdff_1 is no sg13_lv_nmos or sg13_lv_pmos device"),
    (NETLIST.replace("R0 tie VSS 1k", "X8 q2 guard VSS VSS sg13_hv_nmos w=0.3u l=0.45u"),
     "x8 in clad_tspcdff_1 is no sg13_lv_nmos or sg13_lv_pmos device"),
])
def test_unusable_netlist_fails(text, message):
    with pytest.raises(hold.BenchError, match=message):
        hold.parse_cell(text)


# floating test at VDD = 1.2 V, window 0.12 V to 1.08 V

@pytest.mark.parametrize("settled, end, floating", [
    (0.121, 0.121, True),
    (0.119, 0.119, False),
    (1.079, 1.079, True),
    (1.081, 1.081, False),
    (1.2, 0.05, True),
    (0.0, 1.19, True),
    (1.2, 1.09, False),
])
def test_floating_window_and_drift(settled, end, floating):
    assert hold.is_floating(settled, end, 1.2) is floating


def test_floating_nets_are_counted_once_over_holds():
    results = {
        "clk_high_d0_q1": {"x": (0.0, 1.2), "y": (1.2, 1.2)},
        "clk_low_d0_q1": {"x": (1.2, 1.2), "y": (1.2, 0.6)},
        "clk_low_d1_q1": {"x": (0.0, 1.19), "y": (1.2, 1.2)},
    }
    nets, cases = hold.floating_nets(results, ["x", "y"], 1.2)
    assert nets == ["x", "y"]
    assert len(cases) == 3


# worst pick over holds

@pytest.mark.parametrize("order", [("clk_high_d0_q0", "clk_low_d1_q1"), ("clk_low_d1_q1", "clk_high_d0_q0")])
def test_worst_q_error_in_either_order(order):
    errors = {"clk_high_d0_q0": 0.002, "clk_low_d1_q1": 0.03}
    assert hold.worst({name: errors[name] for name in order}) == ("clk_low_d1_q1", 0.03)


@pytest.mark.parametrize("first_worse", [True, False])
def test_report_prints_the_worst_q_error(first_worse):
    small = {"q": (0.0, 0.001), "x": (1.08, 1.08)}
    large = {"q": (1.08, 1.03), "x": (0.0, 0.0)}
    pair = [("clk_high_d0_q0", small), ("clk_low_d0_q1", large)]
    if first_worse:
        pair.reverse()
    out = io.StringIO()
    hold.report(["q", "x"], dict(pair), {"vdd": 1.08, "corner": "slow_1p08V_125C"}, out, io.StringIO())
    printed = figures(out.getvalue())
    assert printed["q_error_v"] == pytest.approx(0.05)
    assert printed["floating_gates"] == 0
    assert printed["clk_low_d0_q1_q_v"] == pytest.approx(1.03)


# deck

@pytest.mark.parametrize("case", hold.HOLDS, ids=lambda case: case.name)
def test_deck_captures_then_stops_the_clock(case):
    text = hold.deck(case, ["q", "d", "clk", "vdd", "vss"], ["q", "x"], Path("h.spice"), Path("c.spice"))
    clock = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    data = re.search(r"^vd d 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert clock[1] == "0" and clock.count("15.1n") == 1
    assert clock[-1] == ("{vdd}" if case.clock else "0")
    assert data[1] == ("{vdd}" if case.stored else "0")
    assert data[-1] == ("{vdd}" if case.data else "0")
    assert "set num_threads=1" in text
    assert re.search(r"^tran \S+ 100.1u 0 1u$", text, re.MULTILINE)
    assert "meas tran end_x find v(xdut.x) at=100.1u" in text
    assert "meas tran end_q find v(q) at=100.1u" in text


# whole script against a fake ngspice

def test_script_prints_figures(bench, capsys):
    fake_ngspice(bench, ANSWERING)
    status, out, err = run_main(capsys)
    assert status == 0, err
    printed = figures(out)
    assert printed["q_error_v"] == pytest.approx(0.0003)
    assert printed["floating_gates"] == 0
    assert printed["clk_high_d0_q1_x_v"] == pytest.approx(0.0004)
    assert len(printed) == 2 + 3 * len(hold.HOLDS)


@pytest.mark.parametrize("body", [
    "print('settled_q =  1.08e+00\\nend_q = 1.0x7e+00')",
    "print('end_x = 0.0\\nsettled_x = 0.0\\nend_xb = 1.08\\nsettled_xb = 1.08\\nsettled_q = nan\\nend_q = 1.08')",
    "print(' meas tran end_q find v(q) at=100.1u failed!')",
])
def test_garbled_output_fails(bench, capsys, body):
    fake_ngspice(bench, body)
    status, out, err = run_main(capsys)
    assert status == 1
    assert out == ""
    assert "hold: error:" in err


def test_missing_output_fails(bench, capsys):
    fake_ngspice(bench, "pass")
    status, out, err = run_main(capsys)
    assert status == 1
    assert out == ""
    assert "measures missing from the log" in err


def test_ngspice_exit_status_fails(bench, capsys):
    fake_ngspice(bench, ANSWERING + "sys.exit(1)\n")
    status, out, err = run_main(capsys)
    assert status == 1
    assert "ngspice exited with 1" in err


def test_missing_ngspice_fails(bench, capsys):
    status, out, err = run_main(capsys)
    assert status == 1
    assert "'ngspice' is not on PATH" in err


@pytest.mark.parametrize("name", hold.ENVIRONMENT)
def test_missing_environment_fails(bench, capsys, monkeypatch, name):
    fake_ngspice(bench, ANSWERING)
    monkeypatch.delenv(name)
    status, out, err = run_main(capsys)
    assert status == 1
    assert name in err


EXTRACTED = ROOT / "build" / "extracted" / "clad_tspcdff_1.spice"
KEEPER_FOOT = re.compile(r"^X\d+ VSS xb k2 VSS sg13_lv_nmos .*$", re.MULTILINE)


def hold_on_extracted(tmp_path, monkeypatch, capsys, netlist_text):
    from clad import spice
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; make extract writes it")
    corner = spice.corner("slow_1p08V_125C")
    folder = tmp_path / "run"
    spice.prepare(folder)
    header = write(tmp_path / "header.spice", corner.model_lines() + f".param vdd={corner.vdd:g}\n")
    netlist = write(tmp_path / "cell.spice", netlist_text)
    # signoff's header loads the kit's device models by itself, this one through the kit's .spiceinit
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    for name, value in {"SIGNOFF_CORNER": corner.name, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": f"{corner.vdd:g}"}.items():
        monkeypatch.setenv(name, value)
    assert hold.main() == 0, capsys.readouterr().err
    return figures(capsys.readouterr().out)


def test_extracted_flip_flop_holds_and_a_cut_keeper_floats(tmp_path, monkeypatch, capsys):
    text = EXTRACTED.read_text()
    kept = hold_on_extracted(tmp_path / "kept", monkeypatch, capsys, text)
    assert kept["q_error_v"] < 0.108 and kept["floating_gates"] == 0
    # MN4 is the foot of the keeper that holds X low while CLK and Y are high
    assert len(KEEPER_FOOT.findall(text)) == 1
    cut = hold_on_extracted(tmp_path / "cut", monkeypatch, capsys, KEEPER_FOOT.sub("", text))
    assert cut["floating_gates"] > 0
    assert cut["clk_high_d0_q1_x_v"] > 0.108
    # the Q error again from the printed end levels, each against the rail its hold stored
    for found in (kept, cut):
        errors = [abs(level - (1.08 if name.endswith("_q1_q_v") else 0.0))
                  for name, level in found.items() if name.startswith("clk_") and name.endswith("_q_v")]
        assert len(errors) == len(hold.HOLDS)
        assert found["q_error_v"] == pytest.approx(max(errors), abs=1e-4)
    assert cut["q_error_v"] > 0.54

import itertools
import re
import shutil
import subprocess
import sys

import pytest

from clad import spice
from clad.characterise import library, liberty
from clad.characterise.cml import CmlDivider
from clad.characterise.flipflop import FlipFlop, Grid
from clad.characterise.prescaler import PULSE_STARTS, STATES, Prescaler, advance
from clad.characterise.waveform import FALL, RISE
from clad.template import root
from clad.verilog import DELAY_POINT, HEADER, write_models

TYPICAL = root() / "lib" / "clad_typ_1p20V_25C.lib"
CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
GRID = Grid((0.01, 0.04), (0.001, 0.004), (0.01,), (0.01,), 4, divider_pulse_slews_ns=(0.01, 0.02, 0.04))
DIVIDER = FlipFlop("clad_tspcdiv2_1", ("Q", "CLK", "VDD", "VSS"), data=None)
# CLK to Q at DELAY_POINT; the other table points are a tenth of these
RISE_DELAY_NS = 0.15
FALL_DELAY_NS = 0.25

# D and CLK as set at each step, one change a step, and the Q expected after it
FLOP_STEPS = [
    (1, 0, "x"),  # no reset, so Q is unknown until the first edge
    (1, 1, "1"),
    (0, 1, "1"),
    (0, 0, "1"),
    (0, 1, "0"),
    (1, 1, "0"),
    (1, 0, "0"),
    (1, 1, "1"),
]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the Verilog model cannot be checked without it"
    return path


def flop_model(directory):
    written = write_models(directory, TYPICAL, ["clad_tspcdff_1"])
    model = directory / "clad_tspcdff_1.v"
    assert model in written
    return model


def test_written_through_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clad.verilog", str(tmp_path / "verilog"),
                             "--liberty", str(TYPICAL), "--cell", "clad_tspcdff_1"],
                            cwd=root(), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in (tmp_path / "verilog").iterdir()] == ["clad_tspcdff_1.v"]


def test_model_header_and_ports(tmp_path):
    text = flop_model(tmp_path).read_text()
    assert text.splitlines()[0] == f"{HEADER} from {TYPICAL.name}"
    assert "module clad_tspcdff_1 (D, CLK, Q);" in text
    assert "VDD" not in text and "VSS" not in text
    assert "#" not in text


def test_specify_delays_and_limits_come_from_the_typical_liberty(tmp_path):
    text = flop_model(tmp_path).read_text()
    cell = liberty.read(TYPICAL).one("cell", "clad_tspcdff_1")
    arc = liberty.timing(cell.one("pin", "Q"), "CLK", "rising_edge")
    slew, load = DELAY_POINT
    rise = liberty.table(arc.one("cell_rise"))[2][slew][load]
    fall = liberty.table(arc.one("cell_fall"))[2][slew][load]
    assert f"(posedge CLK => (Q : D)) = ({rise:.4f}, {fall:.4f});" in text
    setup = liberty.timing(cell.one("pin", "D"), "CLK", "setup_rising")
    hold = liberty.timing(cell.one("pin", "D"), "CLK", "hold_rising")
    greatest = lambda group, table: max(max(row) for row in liberty.table(group.one(table))[2])
    assert (f"$setuphold(posedge CLK, negedge D, {greatest(setup, 'fall_constraint'):.4f}, "
            f"{greatest(hold, 'fall_constraint'):.4f});") in text
    assert len(re.findall(r"\$width", text)) == 2


def test_a_missing_liberty_stops_the_writer(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clad.verilog", str(tmp_path / "verilog"),
                             "--liberty", str(tmp_path / "none.lib")], cwd=root(), capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "verilog" / "clad_tspcdff_1.v").exists()


def test_iverilog_reads_the_model(tmp_path):
    model = flop_model(tmp_path)
    result = subprocess.run([tool("iverilog"), "-Wall", "-o", str(tmp_path / "model.vvp"), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def test_yosys_reads_the_model(tmp_path):
    model = flop_model(tmp_path)
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}; hierarchy -top clad_tspcdff_1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr + result.stdout
    assert "warning" not in (result.stderr + result.stdout).lower()


def test_q_follows_d_only_at_rising_clock_edges(tmp_path):
    model = flop_model(tmp_path)
    steps = "\n".join(
        f"    D = {d}; CLK = {clk}; #1;\n"
        f"    if (Q !== 1'b{q}) $display(\"mismatch at step {number}: Q = %b, expected {q}\", Q);"
        for number, (d, clk, q) in enumerate(FLOP_STEPS))
    simulate_bench(tmp_path, f"""`timescale 1ns/1ps
module bench;
  reg D = 0;
  reg CLK = 0;
  wire Q;
  clad_tspcdff_1 flop (.D(D), .CLK(CLK), .Q(Q));
  initial begin
{steps}
    $display("bench finished");
    $finish;
  end
endmodule
""", model)


def simulate_bench(folder, text, model, *options):
    """Compile a bench with the model in Icarus Verilog, run it, and refuse any mismatch it prints."""
    bench = folder / "bench.v"
    bench.write_text(text)
    compiled = folder / "bench.vvp"
    build = subprocess.run([tool("iverilog"), *options, "-o", str(compiled), str(bench), str(model)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "bench finished" in run.stdout
    assert "mismatch" not in run.stdout, run.stdout


# divider

def divider_liberty(folder, high_ns=(0.12, 0.14, 0.17), low_ns=(0.2, 0.18, 0.19)):
    """A typical Liberty holding only the divider, written by the characteriser's writer."""
    found = library.FlipFlopResults(DIVIDER, CORNER, GRID, 96.768)
    for point in itertools.product(range(len(GRID.slews_ns)), range(len(GRID.loads_pf))):
        scale = 1e-9 if point == DELAY_POINT else 1e-10
        found.sweep[point] = {
            "delay_rise": RISE_DELAY_NS * scale, "transition_rise": 0.03e-9,
            "delay_fall": FALL_DELAY_NS * scale, "transition_fall": 0.03e-9,
            "energy_rise": 5e-15, "energy_fall": 12e-15, "clock_energy_rise": 0.0, "clock_energy_fall": 8e-15,
            "clock_charge": [(RISE, 4e-15), (FALL, 5e-15)],
        }
    for index, (high, low) in enumerate(zip(high_ns, low_ns)):
        for capture in (0, 1):
            # the other captured value needs a tenth less
            share = 1 - 0.1 * capture
            found.pulses["high", index, capture] = high * share * 1e-9
            found.pulses["low", index, capture] = low * share * 1e-9
    for state in itertools.product((0, 1), repeat=2):
        found.leakage[state] = 200e-12
    path = folder / "clad_typ_1p20V_25C.lib"
    path.write_text(library.liberty(CORNER, GRID, [found]))
    return path


def one_model(folder, source, cell):
    written = write_models(folder / "verilog", source, [cell])
    assert written == [folder / "verilog" / f"{cell}.v"]
    return written[0]


def divider_model(folder, **widths):
    return one_model(folder, divider_liberty(folder, **widths), "clad_tspcdiv2_1")


def test_divider_model_ports_and_start(tmp_path):
    text = divider_model(tmp_path).read_text()
    assert text.splitlines()[0] == f"{HEADER} from clad_typ_1p20V_25C.lib"
    assert "module clad_tspcdiv2_1 (CLK, Q);" in text
    assert "input D" not in text and "$setuphold" not in text
    assert "initial\n    Q = 1'b0;" in text
    assert "#" not in text


@pytest.mark.parametrize("high_ns, low_ns", [
    ((0.17, 0.14, 0.12), (0.19, 0.18, 0.2)),
    ((0.12, 0.14, 0.17), (0.2, 0.18, 0.19)),
])
def test_divider_delays_and_widths_come_from_its_liberty(tmp_path, high_ns, low_ns):
    text = divider_model(tmp_path, high_ns=high_ns, low_ns=low_ns).read_text()
    assert f"(posedge CLK => (Q : !Q)) = ({RISE_DELAY_NS:.4f}, {FALL_DELAY_NS:.4f});" in text
    # the greatest width over the slews, whichever slew it is at
    assert f"$width(posedge CLK, {max(high_ns):.4f});" in text
    assert f"$width(negedge CLK, {max(low_ns):.4f});" in text


def test_a_liberty_without_a_cell_stops_the_writer(tmp_path):
    source = divider_liberty(tmp_path)
    result = subprocess.run([sys.executable, "-m", "clad.verilog", str(tmp_path / "verilog"), "--liberty", str(source)],
                            cwd=root(), capture_output=True, text=True)
    assert result.returncode != 0
    assert "0 groups cell (clad_tspcdff_1)" in result.stderr and str(source) in result.stderr
    assert not (tmp_path / "verilog").exists()


def run_bench(folder, model, body, *options):
    simulate_bench(folder, f"""`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  wire Q;
  clad_tspcdiv2_1 divider (.CLK(CLK), .Q(Q));
  initial begin
{body}
    $display("bench finished");
    $finish;
  end
endmodule
""", model, *options)


def check(q, label):
    return f"    if (Q !== 1'b{q}) $display(\"mismatch {label}: Q = %b, expected {q}\", Q);"


def test_divider_starts_low_and_toggles_at_rising_edges(tmp_path):
    model = divider_model(tmp_path)
    # CLK at each step, and the Q expected after it
    steps = [(0, "0"), (1, "1"), (0, "1"), (1, "0"), (0, "0"), (1, "1"), (1, "1"), (0, "1"), (1, "0")]
    body = "\n".join(f"    CLK = {clk}; #1;\n{check(q, f'at step {number}')}"
                     for number, (clk, q) in enumerate(steps))
    run_bench(tmp_path, model, "    #0.5;\n" + check("0", "before the first edge") + "\n" + body)


def test_divider_specify_delays_apply(tmp_path):
    model = divider_model(tmp_path)
    # iverilog applies the path delays only with -gspecify
    body = "\n".join([
        "    #1 CLK = 1;",
        f"    #{0.9 * RISE_DELAY_NS:.4f};",
        f"    if (Q === 1'b1) $display(\"mismatch: Q rose before {RISE_DELAY_NS} ns\");",
        f"    #{0.2 * RISE_DELAY_NS:.4f};",
        check("1", "after the rise delay"),
        "    #1 CLK = 0;",
        "    #1 CLK = 1;",
        f"    #{0.9 * FALL_DELAY_NS:.4f};",
        check("1", f"before the fall delay of {FALL_DELAY_NS} ns"),
        f"    #{0.2 * FALL_DELAY_NS:.4f};",
        check("0", "after the fall delay"),
    ])
    run_bench(tmp_path, model, body, "-gspecify")


def test_iverilog_and_yosys_read_the_divider_model(tmp_path):
    model = divider_model(tmp_path)
    result = subprocess.run([tool("iverilog"), "-Wall", "-o", str(tmp_path / "model.vvp"), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}; hierarchy -top clad_tspcdiv2_1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr + result.stdout
    assert "warning" not in (result.stderr + result.stdout).lower()


# prescaler

PRESCALER = Prescaler("clad_dmp23_1", ("Q", "CLK", "MC", "VDD", "VSS"))
PRESCALER_GRID = Grid((0.01, 0.04), (0.001, 0.004), (0.01, 0.12), (0.01,), 4, divider_pulse_slews_ns=(0.01, 0.02, 0.04))
# setup and hold of MC at each constraint point, in ns, for MC rising and falling
SETUP_NS = {RISE: ((0.05, 0.06), (0.07, 0.09)), FALL: ((0.11, 0.04), (0.03, 0.02))}
HOLD_NS = {RISE: ((0.02, 0.01), (0.0, -0.01)), FALL: ((-0.02, 0.03), (0.01, 0.0))}


def prescaler_liberty(folder, setup_ns=SETUP_NS, hold_ns=HOLD_NS, steady_ns=(0.16, 0.16, 0.16)):
    """A typical Liberty holding only the prescaler, written by the characteriser's writer."""
    found = library.PrescalerResults(PRESCALER, CORNER, PRESCALER_GRID, 184.464)
    for point in itertools.product(range(2), range(2)):
        scale = 1e-9 if point == DELAY_POINT else 1e-10
        found.sweep[point] = {
            # the other side state is a tenth faster
            "delay_rise": {0: RISE_DELAY_NS * scale, 1: 0.9 * RISE_DELAY_NS * scale},
            "delay_fall": {0: 0.9 * FALL_DELAY_NS * scale, 1: FALL_DELAY_NS * scale},
            "transition_rise": {0: 0.03e-9, 1: 0.03e-9}, "transition_fall": {0: 0.02e-9, 1: 0.02e-9},
            "energy_rise": 19e-15, "energy_fall": 24e-15, "clock_energy_rise": 21e-15, "clock_energy_fall": 19e-15,
            "mode_energy": [(RISE, 0, 4e-15), (FALL, 1, 2e-15), (RISE, 1, 3e-15), (FALL, 0, 9e-15)],
            "mode_charge": [(RISE, 3e-15), (FALL, 3e-15)], "clock_charge": [(RISE, 11e-15), (FALL, 12e-15)],
        }
    for kind, table in (("setup", setup_ns), ("hold", hold_ns)):
        for direction, i, j in itertools.product((RISE, FALL), range(2), range(2)):
            found.constraints[kind, direction, i, j] = table[direction][i][j] * 1e-9
    for level, i, start in itertools.product(("high", "low"), range(3), PULSE_STARTS):
        found.pulses[level, i, start] = (0.15 + 0.01 * i + 0.02 * start) * 1e-9
    for i in range(3):
        found.steady[i] = steady_ns[i] * 1e-9
    for levels, state in itertools.product(itertools.product((0, 1), repeat=2), STATES):
        found.leakage[levels + state] = 500e-12
    path = folder / "clad_typ_1p20V_25C.lib"
    path.write_text(library.liberty(CORNER, PRESCALER_GRID, [found]))
    return path


def prescaler_model(folder, **tables):
    return one_model(folder, prescaler_liberty(folder, **tables), "clad_dmp23_1")


def test_prescaler_model_ports_and_start(tmp_path):
    text = prescaler_model(tmp_path).read_text()
    assert text.splitlines()[0] == f"{HEADER} from clad_typ_1p20V_25C.lib"
    assert "module clad_dmp23_1 (CLK, MC, Q);" in text
    assert "initial begin\n    A = 1'b0;\n    B = 1'b0;\n  end" in text
    assert "VDD" not in text and "#" not in text


def transposed(table):
    return {direction: tuple(zip(*rows)) for direction, rows in table.items()}


@pytest.mark.parametrize("setup_ns, hold_ns", [(SETUP_NS, HOLD_NS), (transposed(SETUP_NS), transposed(HOLD_NS))])
def test_prescaler_delays_and_limits_come_from_its_liberty(tmp_path, setup_ns, hold_ns):
    text = prescaler_model(tmp_path, setup_ns=setup_ns, hold_ns=hold_ns).read_text()
    # the slower side state of each edge, at DELAY_POINT
    assert f"(posedge CLK => (Q : !A & !B)) = ({RISE_DELAY_NS:.4f}, {FALL_DELAY_NS:.4f});" in text
    # the greatest entry of each table, wherever it lies
    assert "$setuphold(posedge CLK, posedge MC, 0.0900, 0.0200);" in text
    assert "$setuphold(posedge CLK, negedge MC, 0.1100, 0.0300);" in text
    assert "$width(posedge CLK, 0.1900);" in text and "$width(negedge CLK, 0.1900);" in text
    assert "$period(posedge CLK, 0.3800);" in text


@pytest.mark.parametrize("steady_ns, period", [((0.3, 0.16, 0.16), "0.4700"), ((0.16, 0.16, 0.3), "0.4900")])
def test_prescaler_period_is_the_liberty_min_period(tmp_path, steady_ns, period):
    text = one_model(tmp_path, prescaler_liberty(tmp_path, steady_ns=steady_ns), "clad_dmp23_1").read_text()
    assert f"$period(posedge CLK, {period});" in text


@pytest.mark.parametrize("replacement, reason", [("", "no attribute min_period"), ("min_period : soon;", "soon")])
def test_a_prescaler_without_a_readable_min_period_stops_the_writer(tmp_path, replacement, reason):
    source = prescaler_liberty(tmp_path)
    text = source.read_text()
    line = next(line for line in text.splitlines() if "min_period" in line)
    source.write_text(text.replace(line, replacement))
    with pytest.raises(liberty.LibertyError, match=reason):
        write_models(tmp_path / "verilog", source, ["clad_dmp23_1"])


def test_a_liberty_without_the_prescaler_stops_the_writer(tmp_path):
    source = divider_liberty(tmp_path)
    with pytest.raises(liberty.LibertyError, match=r"0 groups cell \(clad_dmp23_1\)"):
        write_models(tmp_path / "verilog", source, ["clad_tspcdiv2_1", "clad_dmp23_1"])
    assert not (tmp_path / "verilog").exists()


def test_iverilog_and_yosys_read_the_prescaler_model(tmp_path):
    model = prescaler_model(tmp_path)
    result = subprocess.run([tool("iverilog"), "-Wall", "-o", str(tmp_path / "model.vvp"), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}; hierarchy -top clad_dmp23_1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr + result.stdout
    assert "warning" not in (result.stderr + result.stdout).lower()


def q_after_edges(state, mode, edges):
    found = []
    for _ in range(edges):
        state = advance(state, mode)
        found.append(state[1])
    return "".join(map(str, found))


def test_the_expected_sequences_divide_by_three_and_by_two():
    for state in [*STATES, (1, 1)]:
        for mode, period in ((1, "100"), (0, "10")):
            # one edge leaves the unused state 11, and within three edges the loop is reached
            assert period * 4 in q_after_edges(state, mode, 12 + len(period)), (state, mode)


def test_prescaler_divides_by_three_or_two_from_every_state(tmp_path):
    model = prescaler_model(tmp_path)
    edges = 12
    starts = [(mode, state) for mode in (1, 0) for state in [*STATES, (1, 1)]]
    instances = "\n".join(f"  clad_dmp23_1 divider_{mode}_{a}{b} (.CLK(CLK), .MC(1'b{mode}), .Q(Q[{k}]));"
                           for k, (mode, (a, b)) in enumerate(starts))
    # 00 is the model's own start, and the others are forced once its initial block has run
    forced = "\n".join(f"    divider_{mode}_{a}{b}.A = 1'b{a}; divider_{mode}_{a}{b}.B = 1'b{b};"
                        for mode, (a, b) in starts if (a, b) != (0, 0))
    checks = "\n".join(
        f"    if (seen[{k}] !== \"{q_after_edges(state, mode, edges)}\") "
        f"$display(\"mismatch from {state[0]}{state[1]} with MC {mode}: Q = %s\", seen[{k}]);"
        for k, (mode, state) in enumerate(starts))
    simulate_bench(tmp_path, f"""`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  wire [{len(starts) - 1}:0] Q;
  reg [8 * {edges} - 1:0] seen [0:{len(starts) - 1}];
  integer count, k;
{instances}
  initial begin
    #0;
{forced}
    for (k = 0; k < {len(starts)}; k = k + 1)
      seen[k] = "";
    for (count = 0; count < {edges}; count = count + 1) begin
      #1 CLK = 1;
      #1 CLK = 0;
      for (k = 0; k < {len(starts)}; k = k + 1)
        seen[k] = {{seen[k], Q[k] ? "1" : "0"}};
    end
{checks}
    $display("bench finished");
    $finish;
  end
endmodule
""", model)


def test_prescaler_specify_delays_apply(tmp_path):
    model = prescaler_model(tmp_path)
    body = "\n".join([
        "    #1 CLK = 1;",
        f"    #{0.9 * RISE_DELAY_NS:.4f};",
        f"    if (Q === 1'b1) $display(\"mismatch: Q rose before {RISE_DELAY_NS} ns\");",
        f"    #{0.2 * RISE_DELAY_NS:.4f};",
        check("1", "after the rise delay"),
        "    #1 CLK = 0;",
        "    #1 CLK = 1;",
        f"    #{0.9 * FALL_DELAY_NS:.4f};",
        check("1", f"before the fall delay of {FALL_DELAY_NS} ns"),
        f"    #{0.2 * FALL_DELAY_NS:.4f};",
        check("0", "after the fall delay"),
    ])
    simulate_bench(tmp_path, f"""`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  reg MC = 1;
  wire Q;
  clad_dmp23_1 divider (.CLK(CLK), .MC(MC), .Q(Q));
  initial begin
{body}
    $display("bench finished");
    $finish;
  end
endmodule
""", model, "-gspecify")


# CML divider

CML = CmlDivider("clad_cmldiv2_1", ("I", "Q", "CLK", "IB", "VDD", "VSS"))
CML_GRID = Grid((0.01, 0.04), (0.001, 0.004), (0.01,), (0.01,), 4, cml_pulse_slews_ns=(0.01, 0.04))
# CLK to I and to Q at DELAY_POINT, in ns
CML_DELAYS_NS = {("I", RISE): 0.29, ("I", FALL): 0.25, ("Q", RISE): 0.27, ("Q", FALL): 0.24}


def cml_liberty(folder, high_ns=(0.18, 0.19), low_ns=(0.16, 0.15)):
    """A typical Liberty holding only the CML divider, written by the characteriser's writer."""
    found = library.CmlResults(CML, CORNER, CML_GRID, 60.5)
    for point in itertools.product(range(len(CML_GRID.slews_ns)), range(len(CML_GRID.loads_pf))):
        scale = 1e-9 if point == DELAY_POINT else 1e-10
        found.sweep[point] = {"clock_charge": [(RISE, 18e-15), (FALL, 18e-15)]}
        for (pin, direction), delay in CML_DELAYS_NS.items():
            found.sweep[point] |= {f"delay_{direction}_{pin}": delay * scale, f"transition_{direction}_{pin}": 0.04e-9,
                                   f"energy_{direction}_{pin}": 10e-15}
    for index, (high, low) in enumerate(zip(high_ns, low_ns)):
        for start in (0, 1):
            # the other start level needs a tenth less
            share = 1 - 0.1 * start
            found.pulses["high", index, start] = high * share * 1e-9
            found.pulses["low", index, start] = low * share * 1e-9
    found.leakage[0,], found.leakage[1,] = 2.7e-9, 2.1e-9
    path = folder / "clad_typ_1p20V_25C.lib"
    path.write_text(library.liberty(CORNER, CML_GRID, [found]))
    return path


def cml_model(folder, **widths):
    return one_model(folder, cml_liberty(folder, **widths), "clad_cmldiv2_1")


def test_cml_model_ports_and_start(tmp_path):
    text = cml_model(tmp_path).read_text()
    assert text.splitlines()[0] == f"{HEADER} from clad_typ_1p20V_25C.lib"
    assert "module clad_cmldiv2_1 (CLK, IB, I, Q);" in text
    assert "input IB;" in text and "output I;" in text and "output Q;" in text
    assert "initial begin\n    I = 1'b0;\n    Q = 1'b0;\n  end" in text
    # IB is named in the port list and its declaration alone
    code = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("//"))
    assert len(re.findall(r"\bIB\b", code)) == 2
    assert "VDD" not in text and "#" not in text and "$setuphold" not in text


@pytest.mark.parametrize("high_ns, low_ns", [((0.18, 0.19), (0.16, 0.15)), ((0.19, 0.18), (0.15, 0.16))])
def test_cml_delays_and_widths_come_from_its_liberty(tmp_path, high_ns, low_ns):
    text = cml_model(tmp_path, high_ns=high_ns, low_ns=low_ns).read_text()
    assert (f"(posedge CLK => (I : !Q)) = ({CML_DELAYS_NS['I', RISE]:.4f}, {CML_DELAYS_NS['I', FALL]:.4f});"
            in text)
    assert (f"(negedge CLK => (Q : I)) = ({CML_DELAYS_NS['Q', RISE]:.4f}, {CML_DELAYS_NS['Q', FALL]:.4f});"
            in text)
    # the greatest width over the slews, whichever slew it is at
    assert f"$width(posedge CLK, {max(high_ns):.4f});" in text
    assert f"$width(negedge CLK, {max(low_ns):.4f});" in text


def test_a_liberty_without_the_cml_divider_stops_the_writer(tmp_path):
    source = divider_liberty(tmp_path)
    with pytest.raises(liberty.LibertyError, match=r"0 groups cell \(clad_cmldiv2_1\)"):
        write_models(tmp_path / "verilog", source, ["clad_tspcdiv2_1", "clad_cmldiv2_1"])
    assert not (tmp_path / "verilog").exists()


def run_cml_bench(folder, model, body, bias="1'bz", *options):
    simulate_bench(folder, f"""`timescale 1ns/1ps
module bench;
  reg CLK = 0;
  wire I;
  wire Q;
  clad_cmldiv2_1 divider (.CLK(CLK), .IB({bias}), .I(I), .Q(Q));
  initial begin
{body}
    $display("bench finished");
    $finish;
  end
endmodule
""", model, *options)


def check_cml(i, q, label):
    return (f"    if (I !== 1'b{i} || Q !== 1'b{q}) "
            f"$display(\"mismatch {label}: I = %b, Q = %b, expected {i}{q}\", I, Q);")


@pytest.mark.parametrize("bias", ["1'bz", "1'b0", "1'b1"])
def test_cml_divides_with_i_at_rising_and_q_at_falling_edges_whatever_ib_is(tmp_path, bias):
    model = cml_model(tmp_path)
    # CLK at each step, and I and Q expected after it, from the start with both low
    steps = [(1, "10"), (0, "11"), (1, "01"), (0, "00"), (0, "00"), (1, "10"), (1, "10"), (0, "11"), (1, "01")]
    body = "\n".join(f"    CLK = {clk}; #1;\n{check_cml(*levels, f'at step {number}')}"
                     for number, (clk, levels) in enumerate(steps))
    run_cml_bench(tmp_path, model, "    #0.5;\n" + check_cml(0, 0, "before the first edge") + "\n" + body, bias)


def test_cml_specify_delays_apply(tmp_path):
    model = cml_model(tmp_path)
    i_rise, q_rise = CML_DELAYS_NS["I", RISE], CML_DELAYS_NS["Q", RISE]
    body = "\n".join([
        "    #1 CLK = 1;",
        f"    #{0.9 * i_rise:.4f};",
        check_cml(0, 0, f"before the I delay of {i_rise} ns"),
        f"    #{0.2 * i_rise:.4f};",
        check_cml(1, 0, "after the I delay"),
        "    #1 CLK = 0;",
        f"    #{0.9 * q_rise:.4f};",
        check_cml(1, 0, f"before the Q delay of {q_rise} ns"),
        f"    #{0.2 * q_rise:.4f};",
        check_cml(1, 1, "after the Q delay"),
    ])
    run_cml_bench(tmp_path, model, body, "1'bz", "-gspecify")


def test_iverilog_and_yosys_read_the_cml_model(tmp_path):
    model = cml_model(tmp_path)
    result = subprocess.run([tool("iverilog"), "-Wall", "-o", str(tmp_path / "model.vvp"), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog {model}; hierarchy -top clad_cmldiv2_1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr + result.stdout
    assert "warning" not in (result.stderr + result.stdout).lower()

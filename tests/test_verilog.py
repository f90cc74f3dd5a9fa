import re
import shutil
import subprocess
import sys

from clad.characterise import liberty
from clad.template import root
from clad.verilog import DELAY_POINT, HEADER, write_models

TYPICAL = root() / "lib" / "clad_typ_1p20V_25C.lib"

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
    written = write_models(directory, TYPICAL)
    model = directory / "clad_tspcdff_1.v"
    assert model in written
    return model


def test_written_through_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clad.verilog", str(tmp_path / "verilog"),
                             "--liberty", str(TYPICAL)], cwd=root(), capture_output=True, text=True)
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
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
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
""")
    compiled = tmp_path / "bench.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(compiled), str(bench), str(model)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "bench finished" in run.stdout
    assert "mismatch" not in run.stdout, run.stdout

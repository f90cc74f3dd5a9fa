import shutil
import subprocess
import sys

from clad.template import root
from clad.verilog import HEADER, write_models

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
    written = write_models(directory)
    model = directory / "clad_tspcdff_1.v"
    assert model in written
    return model


def test_written_through_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clad.verilog", str(tmp_path / "verilog")],
                            cwd=root(), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in (tmp_path / "verilog").iterdir()] == ["clad_tspcdff_1.v"]


def test_model_header_and_ports(tmp_path):
    text = flop_model(tmp_path).read_text()
    assert text.splitlines()[0] == HEADER
    assert "module clad_tspcdff_1 (D, CLK, Q);" in text
    assert "VDD" not in text and "VSS" not in text
    assert "#" not in text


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

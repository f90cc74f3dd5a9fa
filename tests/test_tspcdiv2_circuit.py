import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "clad_tspcdiv2_1.spice"
CORNER = "slow_1p08V_125C"
NODES = ("q", "xdut.qb", "xdut.x", "xdut.y", "xdut.xb", "xdut.yb")
HOLD_US = 100
EDGE_PS = 50

spec = importlib.util.spec_from_file_location("run_keepers", ROOT / "benches" / "run_keepers.py")
run_keepers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_keepers)


def clock(edges: int, supply: float) -> str:
    """Rising and falling edges 1 ns apart, stopped after the given count."""
    points = [(0.0, 0.0), (2.0, 0.0)]
    level = 0.0
    for index in range(edges):
        start = 2.0 + index
        level = supply - level
        points += [(start, supply - level), (start + EDGE_PS / 1000, level)]
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def hold(folder: Path, edges: int, schematic: Path = SCHEMATIC) -> dict:
    run_keepers.prepare(folder, CORNER)
    supply = run_keepers.corner_settings(CORNER)["vdd"]
    (folder / "schematic.spice").write_text(schematic.read_text())
    settled = 2.0 + edges + 5.0
    probes = " ".join(f"v({node})" for node in NODES)
    lines = [
        "* clad_tspcdiv2_1 with CLK stopped",
        ".include corner.sp",
        ".include schematic.spice",
        f"vdd vdd 0 {supply}",
        f"vclk clk 0 pwl({clock(edges, supply)})",
        "xdut q clk vdd 0 clad_tspcdiv2_1",
        ".ic v(xdut.qb)=" + f"{supply} v(q)=0",
        ".options method=gear reltol=1e-4",
        ".control",
        # the clock's PWL corners are breakpoints, so a 1 us maximum step still resolves its edges
        f"tran 10p {HOLD_US}u 0 1u",
        *[f"meas tran before_{index} find {probe} at={settled}n" for index, probe in enumerate(NODES)],
        *[f"meas tran after_{index} find {probe} at={HOLD_US}u" for index, probe in enumerate(NODES)],
        ".endc",
        ".end",
        "",
    ]
    (folder / "hold.sp").write_text("\n".join(lines))
    text = run_keepers.simulate(folder, "hold.sp")
    found = dict(re.findall(r"^\s*((?:before|after)_\d+)\s*=\s*(\S+)", text, re.MULTILINE))
    assert len(found) == 2 * len(NODES), text[-2000:]
    return {"supply": supply} | {name: float(value) for name, value in found.items()}


def at_rail(value: float, supply: float) -> bool:
    return value < 0.1 * supply or value > 0.9 * supply


@pytest.mark.parametrize("edges", [1, 2, 3, 4])
def test_every_node_keeps_its_level_with_the_clock_stopped(tmp_path, edges):
    figures = hold(tmp_path, edges)
    supply = figures["supply"]
    for index, node in enumerate(NODES):
        before, after = figures[f"before_{index}"], figures[f"after_{index}"]
        assert at_rail(before, supply), f"{node} at {before:.3f} V before the hold"
        assert abs(after - before) < 0.1 * supply, f"{node} moved from {before:.3f} to {after:.3f} V"


def test_q_toggles_on_each_rising_edge(tmp_path):
    supply = run_keepers.corner_settings(CORNER)["vdd"]
    levels = [hold(tmp_path / str(edges), edges)["before_0"] > supply / 2 for edges in (1, 3)]
    assert levels == [True, False]


def test_the_hold_sees_x_float_without_its_keeper(tmp_path):
    text = SCHEMATIC.read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("XMN2 ", "XMN4 ")))
    schematic = tmp_path / "without_x_keeper.spice"
    schematic.write_text(text)
    # after the first edge CLK is high and QB low, so only the keeper holds X low
    figures = hold(tmp_path / "run", 1, schematic)
    supply = figures["supply"]
    moved = [abs(figures[f"after_{index}"] - figures[f"before_{index}"]) for index in range(len(NODES))]
    assert max(moved) > 0.1 * supply

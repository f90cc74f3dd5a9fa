import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "clad_dmp23_1.spice"
CORNER = "slow_1p08V_125C"
NODES = ("q", "xdut.qb", "xdut.s", "xdut.ab", "xdut.a", "xdut.x1", "xdut.xb1", "xdut.y1", "xdut.yb1",
         "xdut.x2", "xdut.xb2", "xdut.y2", "xdut.yb2")
HOLD_US = 100
EDGE_PS = 50
# register state AB after each rising edge from 00, as the state table gives it
LOOP = {1: ["01", "10", "00"], 0: ["01", "00"]}

spec = importlib.util.spec_from_file_location("run_keepers", ROOT / "benches" / "run_keepers.py")
run_keepers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_keepers)


def clock(changes: int, supply: float) -> str:
    """CLK changing level every 1 ns, first upward, stopped after the given count of changes."""
    points = [(0.0, 0.0), (2.0, 0.0)]
    level = 0.0
    for index in range(changes):
        start = 2.0 + index
        level = supply - level
        points += [(start, supply - level), (start + EDGE_PS / 1000, level)]
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def start_conditions(state: str, supply: float) -> str:
    a, b = (int(bit) for bit in state)
    levels = {"xdut.ab": 1 - a, "xdut.a": a, "xdut.qb": 1 - b, "xdut.s": b, "q": b}
    return ".ic " + " ".join(f"v({node})={level * supply:g}" for node, level in levels.items())


def hold(folder: Path, mc: int, changes: int, state: str = "00", schematic: Path = SCHEMATIC) -> dict:
    run_keepers.prepare(folder, CORNER)
    supply = run_keepers.corner_settings(CORNER)["vdd"]
    (folder / "schematic.spice").write_text(schematic.read_text())
    settled = 2.0 + changes + 5.0
    probes = [f"v({node})" for node in NODES]
    lines = [
        "* clad_dmp23_1 with CLK stopped",
        ".include corner.sp",
        ".include schematic.spice",
        f"vdd vdd 0 {supply}",
        f"vclk clk 0 pwl({clock(changes, supply)})",
        f"vmc mc 0 {mc * supply}",
        "xdut q clk mc vdd 0 clad_dmp23_1",
        start_conditions(state, supply),
        ".options method=gear reltol=1e-4",
        ".control",
        # the clock's PWL corners are breakpoints, so a 1 us maximum step still resolves its edges
        f"tran 10p {HOLD_US}u 0 1u",
        *[f"meas tran before_{index} find {probe} at={settled}n" for index, probe in enumerate(probes)],
        *[f"meas tran after_{index} find {probe} at={HOLD_US}u" for index, probe in enumerate(probes)],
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


def level(figures: dict, node: str) -> int:
    return int(figures[f"before_{NODES.index(node)}"] > figures["supply"] / 2)


def check_held(figures: dict):
    supply = figures["supply"]
    for index, node in enumerate(NODES):
        before, after = figures[f"before_{index}"], figures[f"after_{index}"]
        assert at_rail(before, supply), f"{node} at {before:.3f} V before the hold"
        assert abs(after - before) < 0.1 * supply, f"{node} moved from {before:.3f} to {after:.3f} V"


# Six level changes take the divide-by-3 loop through each of its states at each clock
# level, and four the divide-by-2 loop.
@pytest.mark.parametrize("mc, changes", [(1, count) for count in range(1, 7)] + [(0, count) for count in range(1, 5)])
def test_every_node_keeps_its_level_with_the_clock_stopped(tmp_path, mc, changes):
    figures = hold(tmp_path, mc, changes)
    check_held(figures)
    edges = (changes + 1) // 2
    state = LOOP[mc][(edges - 1) % len(LOOP[mc])]
    assert f"{1 - level(figures, 'xdut.ab')}{level(figures, 'q')}" == state


@pytest.mark.parametrize("mc", [1, 0])
def test_the_unused_state_holds_until_the_clock_moves(tmp_path, mc):
    check_held(hold(tmp_path, mc, 0, state="11"))


def test_the_hold_sees_x1_float_without_its_low_keeper(tmp_path):
    text = SCHEMATIC.read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("XMN2 ", "XMN4 ")))
    schematic = tmp_path / "without_x1_keeper.spice"
    schematic.write_text(text)
    # After the second edge from 00 with MC high, S has fallen while CLK is high, so only the
    # keeper holds X1 low.
    figures = hold(tmp_path / "run", 1, 3, schematic=schematic)
    supply = figures["supply"]
    moved = [abs(figures[f"after_{index}"] - figures[f"before_{index}"]) for index in range(len(NODES))]
    assert max(moved) > 0.1 * supply

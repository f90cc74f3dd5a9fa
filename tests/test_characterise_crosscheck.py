import re
import shutil
from pathlib import Path

import pytest

from clad import spice
from clad.characterise import liberty

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "crosscheck"
NETLIST = ROOT / "build" / "extracted" / "clad_tspcdff_1.spice"
TYPICAL = ROOT / "lib" / "clad_typ_1p20V_25C.lib"
# the second method must agree with the committed Liberty to within this share
AGREEMENT = 0.10


def run(folder: Path, deck: str) -> str:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; make extract writes it")
    spice.prepare(folder)
    (folder / "corner.sp").write_text(spice.corner("typ_1p20V_25C").model_lines())
    shutil.copyfile(NETLIST, folder / "netlist.spice")
    shutil.copyfile(DECKS / deck, folder / deck)
    return spice.simulate(folder, deck)


def flip_flop():
    return liberty.read(TYPICAL).one("cell", "clad_tspcdff_1")


def figure(text: str, name: str) -> list[float]:
    found = [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", text, re.MULTILINE)]
    assert found, f"{name} is not in the log"
    return found


def mean_over_swing(values: list[float]) -> float:
    return sum((a + b) / 2 for a, b in zip(values, values[1:])) / (len(values) - 1)


def test_clock_to_q_at_the_smallest_table_point(tmp_path):
    log = run(tmp_path, "clock_to_q.sp")
    arc = liberty.timing(flip_flop().one("pin", "Q"), "CLK", "rising_edge")
    hand = {measure: figure(log, measure)[0] * 1e9 for measure in ("rise_delay", "fall_delay")}
    written = {}
    for table in ("cell_rise", "cell_fall"):
        slews, loads, rows = liberty.table(arc.one(table))
        assert (slews[0], loads[0]) == (0.01, 0.001), "the deck is written for CLK slew 10 ps into 1 fF"
        written[table] = rows[0][0]
    assert written["cell_rise"] == pytest.approx(hand["rise_delay"], rel=AGREEMENT)
    assert written["cell_fall"] == pytest.approx(hand["fall_delay"], rel=AGREEMENT)
    # the comparison is tight enough to see swapped edges
    assert written["cell_rise"] != pytest.approx(hand["fall_delay"], rel=AGREEMENT)
    assert written["cell_fall"] != pytest.approx(hand["rise_delay"], rel=AGREEMENT)


def test_input_capacitance_against_small_signal_runs(tmp_path):
    log = run(tmp_path, "input_capacitance.sp")
    cell = flip_flop()
    for pin, name in (("D", "c_d"), ("CLK", "c_clk")):
        values = figure(log, name)
        # one sweep with the other pin low, one with it high
        half = len(values) // 2
        assert half == 61 and len(values) == 2 * half
        small_signal = (mean_over_swing(values[:half]) + mean_over_swing(values[half:])) / 2 * 1e12
        written = float(cell.one("pin", pin).attribute("capacitance"))
        assert written == pytest.approx(small_signal, rel=AGREEMENT), pin
        # and tight enough to see a factor of two
        assert written / 2 != pytest.approx(small_signal, rel=AGREEMENT), pin
        assert written * 2 != pytest.approx(small_signal, rel=AGREEMENT), pin

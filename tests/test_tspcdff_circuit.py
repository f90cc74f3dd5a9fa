import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "qb_dip.sp"
SCHEMATIC = ROOT / "cells" / "clad_tspcdff_1.spice"

spec = importlib.util.spec_from_file_location("run_keepers", ROOT / "benches" / "run_keepers.py")
run_keepers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_keepers)


def run_dip(folder: Path, corner: str, schematic: Path = SCHEMATIC) -> dict:
    run_keepers.prepare(folder, corner)
    shutil.copyfile(DECK, folder / DECK.name)
    shutil.copyfile(schematic, folder / "schematic.spice")
    text = run_keepers.simulate(folder, DECK.name)
    figures = dict(re.findall(r"^(qb_min|q_max)\s+=\s+(\S+)", text, re.MULTILINE))
    assert set(figures) == {"qb_min", "q_max"}, text[-2000:]
    supply = run_keepers.corner_settings(corner)["vdd"]
    return {name: float(value) for name, value in figures.items()} | {"supply": supply}


@pytest.mark.parametrize("corner", run_keepers.CORNERS)
def test_no_runt_on_q_while_it_holds_zero(tmp_path, corner):
    figures = run_dip(tmp_path, corner)
    assert figures["qb_min"] > 0.9 * figures["supply"]
    assert figures["q_max"] < 0.1 * figures["supply"]


def test_the_dip_deck_sees_the_runt_without_mn14(tmp_path):
    # the output stage as first drawn, with MN11A straight to VSS
    text = SCHEMATIC.read_text()
    text = text.replace("XMN11A n3a Y n3c VSS", "XMN11A n3a Y VSS VSS")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XMN14 "))
    schematic = tmp_path / "without_mn14.spice"
    schematic.write_text(text)
    figures = run_dip(tmp_path / "run", "slow_1p08V_125C", schematic)
    assert figures["qb_min"] < 0.5 * figures["supply"]
    assert figures["q_max"] > 0.1 * figures["supply"]

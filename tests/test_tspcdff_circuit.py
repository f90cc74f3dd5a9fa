import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "qb_dip.sp"
SCHEMATIC = ROOT / "cells" / "clad_tspcdff_1.spice"
CORNERS = {"typ_1p20V_25C": ("tt", 1.20, 25), "slow_1p08V_125C": ("ss", 1.08, 125)}


def run_dip(folder: Path, corner: str, schematic: Path = SCHEMATIC) -> dict:
    process, supply, temperature = CORNERS[corner]
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = DECK.read_text()
    for key, value in (("CORNER", process), ("SCHEMATIC", str(schematic)), ("TEMPERATURE", str(temperature)),
                       ("SUPPLY", str(supply))):
        deck = deck.replace(key, value)
    (folder / "qb_dip.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "qb_dip.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(qb_min|q_max)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    assert set(figures) == {"qb_min", "q_max"}, result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()} | {"supply": supply}


@pytest.mark.parametrize("corner", sorted(CORNERS))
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

import math
import re
from pathlib import Path

import pytest

from clad import spice
from clad.characterise import liberty

ROOT = Path(__file__).resolve().parent.parent
CELL = "clad_cmldiv2_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
# signoff's arcs check compares leakage within this factor, but it keeps the 20 uA fixture in
# its operating point, so this test stands in for it with IB open
FACTOR = 1.35
STATES = {"!CLK&!I&!Q": 0, "CLK&!I&!Q": 1}


def leakage_states(text: str, cell: str = CELL) -> dict[str, float]:
    """The cell's leakage in pW for each when condition of its Liberty."""
    try:
        group = liberty.parse(text)
    except liberty.LibertyError as error:
        raise AssertionError(f"the Liberty cannot be read: {error}") from None
    found = {}
    for entry in group.find("cell", cell):
        for power in entry.find("leakage_power"):
            when = power.attribute("when").strip('"')
            try:
                value = float(power.attribute("value"))
            except (liberty.LibertyError, ValueError) as error:
                raise AssertionError(f"{cell} has an unreadable leakage when {when}: {error}") from None
            if not math.isfinite(value) or value <= 0:
                raise AssertionError(f"{cell} leaks {value} pW when {when}")
            found[when] = value
    if not found:
        raise AssertionError(f"the Liberty has no leakage for {cell}")
    return found


def agrees(stated: float, measured: float, factor: float = FACTOR) -> bool:
    if not (stated > 0 and measured > 0):
        raise AssertionError(f"leakage of {stated} and {measured} pW cannot be compared")
    return max(stated, measured) / min(stated, measured) <= factor


def operating_point(folder: Path, corner: spice.Corner, clock: int) -> float:
    """Power from VDD in pW with IB open, from an operating point rather than the characteriser's transient."""
    spice.prepare(folder)
    deck = "\n".join([
        f"* {CELL} with IB open",
        corner.model_lines(),
        f".include {EXTRACTED}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vclk clk 0 {corner.vdd * clock:g}",
        f"xdut i q clk ib vdd 0 {CELL}",
        "cloadi i 0 1f",
        "cloadq q 0 1f",
        ".control",
        "op",
        "print -i(vdd) v(i) v(q) v(ib)",
        ".endc",
        ".end",
        "",
    ])
    (folder / "leakage.sp").write_text(deck)
    text = spice.simulate(folder, "leakage.sp")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(-i\(vdd\)|v\(i\)|v\(q\)|v\(ib\))\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if len(values) != 4:
        raise AssertionError(f"the operating point printed {sorted(values)}, not the current and three levels")
    for net in ("v(i)", "v(q)", "v(ib)"):
        assert abs(values[net]) < 0.1 * corner.vdd, f"{net} rests at {values[net]:.3f} V with IB open"
    return values["-i(vdd)"] * corner.vdd * 1e12


# the comparison

@pytest.mark.parametrize("stated, measured, expected", [
    (1000.0, 1349.0, True), (1000.0, 1351.0, False), (1349.0, 1000.0, True), (1351.0, 1000.0, False)])
def test_leakage_agrees_within_the_factor_in_either_direction(stated, measured, expected):
    assert agrees(stated, measured) is expected


def test_a_leakage_that_is_no_power_cannot_be_compared():
    with pytest.raises(AssertionError, match="cannot be compared"):
        agrees(0.0, 1000.0)


def test_the_liberty_reader_refuses_a_missing_cell_or_a_garbled_value():
    with pytest.raises(AssertionError, match="no leakage for clad_cmldiv2_1"):
        leakage_states("library (x) { cell (other) { } }")
    with pytest.raises(AssertionError, match="unreadable leakage when CLK"):
        leakage_states('library (x) { cell (clad_cmldiv2_1) { leakage_power () { when : "CLK"; value : many; } } }')
    with pytest.raises(AssertionError, match="cannot be read"):
        leakage_states("library (x) { cell (clad_cmldiv2_1) {")


# the extracted cell against its Liberty

@pytest.mark.parametrize("name", CORNERS)
def test_the_liberty_leakage_with_ib_open_matches_an_operating_point(tmp_path, name):
    corner = spice.corner(name)
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make extract")
    path = LIBERTY / f"clad_{name}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty at {path}; run make lib")
    stated = leakage_states(path.read_text())
    assert set(stated) == set(STATES)
    for when, clock in STATES.items():
        measured = operating_point(tmp_path / when.replace("!", "not_").replace("&", "_"), corner, clock)
        assert agrees(stated[when], measured), f"{name} {when}: Liberty {stated[when]:.0f} pW, operating point {measured:.0f} pW"

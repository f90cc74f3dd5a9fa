import runpy
from pathlib import Path

import klayout.db as kdb
import pytest

from clad import strike
from clad.cells import cmldiv2, physical, tspcdff
from clad.gds import library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "strike"
CASE = CASES / "two_inverters.py"
SCHEMATIC = CASES / "clad_strike_pair.spice"
NAME = "clad_strike_pair"
OUTPUTS = [("Y1", "Y2", "the two outputs")]


@pytest.fixture(scope="module")
def case():
    return runpy.run_path(str(CASE))


@pytest.fixture(scope="module")
def drawn(case, tmp_path_factory):
    """GDS of the case for each (NMOS gap, PMOS gap), drawn once per module."""
    folder = tmp_path_factory.mktemp("strike")
    paths = {}

    def draw(n_gap, p_gap=None):
        key = (n_gap, p_gap)
        if key not in paths:
            sub = folder / f"{n_gap}_{p_gap}"
            sub.mkdir()
            paths[key] = case["write"](sub / f"{NAME}.gds", n_gap, p_gap)
        return paths[key]

    return draw


def check(path, pairs=OUTPUTS, schematic=SCHEMATIC):
    return strike.check_cell(path, pairs, schematic)


def box(left, bottom, right, top):
    return kdb.Polygon(kdb.Box(left, bottom, right, top))


# the rule at its limit


def test_outputs_just_under_the_limit_are_a_violation(drawn):
    result = check(drawn(1.995))
    assert result.errors == []
    (spacing,) = result.spacings
    assert (spacing.first, spacing.second, spacing.distance_um) == ("Y1", "Y2", 1.995)
    assert spacing.violates and spacing.margin_um == -0.005
    (line,) = strike.violation_lines([result])
    assert line.startswith("STRIKE.1 violation: clad_strike_pair pair Y1, Y2 is 1.995 um apart")


@pytest.mark.parametrize("gap", [2.0, 2.005])
def test_outputs_at_or_over_the_limit_pass(drawn, gap):
    result = check(drawn(gap))
    assert result.errors == []
    (spacing,) = result.spacings
    assert spacing.distance_um == gap
    assert not spacing.violates
    assert strike.violation_lines([result]) == []


# least distance


@pytest.mark.parametrize("n_gap, p_gap", [(1.995, 2.5), (2.5, 1.995)])
def test_least_distance_comes_from_the_nearer_band(drawn, n_gap, p_gap):
    result = check(drawn(n_gap, p_gap))
    assert result.errors == []
    (spacing,) = result.spacings
    assert spacing.distance_um == 1.995
    band_edge = 1.78 if n_gap < p_gap else 5.82
    assert spacing.near[0][1] == spacing.near[1][1] == band_edge


def test_pair_order_does_not_change_the_distance(drawn):
    forward = check(drawn(1.995, 2.5), [("Y1", "Y2", "outputs")]).spacings[0]
    backward = check(drawn(1.995, 2.5), [("Y2", "Y1", "outputs")]).spacings[0]
    assert forward.distance_um == backward.distance_um == 1.995


def test_least_distance_of_pieces_in_either_order():
    first = [box(0, 0, 100, 100), box(0, 1000, 100, 1100)]
    # 3000 from the first piece, 2500 from the second
    second = [box(3100, 0, 3200, 100), box(2600, 1000, 2700, 1100)]
    for a, b in ((first, second), (second, first), (first[::-1], second[::-1]), (second[::-1], first[::-1])):
        assert strike.least_distance(a, b)[0] == 2500


def test_least_distance_across_a_corner_is_euclidean():
    distance, near_a, near_b = strike.least_distance([box(0, 0, 100, 100)], [box(400, 500, 500, 600)])
    assert distance == 500.0
    assert (near_a, near_b) == ((100, 100), (400, 500))


def test_touching_pieces_are_no_distance_apart():
    assert strike.least_distance([box(0, 0, 100, 100)], [box(100, 0, 200, 100)])[0] == 0.0


# failures


def test_protected_net_without_diffusion_fails(drawn):
    result = check(drawn(2.5), [("A", "Y2", "a gate net only")])
    assert result.spacings == []
    assert result.errors == ["clad_strike_pair: protected net A has no source or drain diffusion in the layout"]
    assert "not measured" in strike.report([result], CASES)


def test_protected_net_missing_from_the_schematic_fails(drawn):
    result = check(drawn(2.5), [("Z", "Y2", "no such net")])
    assert result.spacings == []
    assert result.errors == [f"clad_strike_pair: protected net Z is not a net of {SCHEMATIC}"]


def test_cell_with_no_pair_list_fails(drawn):
    (result,) = strike.check_cells([drawn(2.5)], {}, CASES)
    assert result.errors == ["clad_strike_pair: no pair list in its generator module"]
    assert result.pairs is None


def test_empty_pair_list_is_not_a_missing_one(drawn):
    (result,) = strike.check_cells([drawn(2.5)], {NAME: []}, CASES)
    assert result.errors == [] and result.spacings == [] and result.pairs == []


def test_malformed_pair_list_fails(drawn):
    result = check(drawn(2.5), [("Y1", "Y2")])
    assert result.errors == ["clad_strike_pair: protected pair ('Y1', 'Y2') is not (net, net, reason)"]


def test_missing_gds_fails(tmp_path):
    (result,) = strike.check_cells([tmp_path / f"{NAME}.gds"], {NAME: OUTPUTS}, CASES)
    assert result.errors == [f"clad_strike_pair: no GDS at {tmp_path / f'{NAME}.gds'}"]


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / f"{NAME}.gds"
    path.write_bytes(b"not a stream file\n")
    result = check(path)
    (error,) = result.errors
    assert error.startswith(f"clad_strike_pair: cannot read {path}")


def test_gds_of_another_cell_fails(drawn, tmp_path):
    path = tmp_path / "clad_other_1.gds"
    path.write_bytes(drawn(2.5).read_bytes())
    (error,) = check(path).errors
    assert error == f"clad_other_1: {path} holds the top cells clad_strike_pair, not clad_other_1 alone"


def test_missing_schematic_fails(drawn, tmp_path):
    (error,) = check(drawn(2.5), schematic=tmp_path / f"{NAME}.spice").errors
    assert error == f"clad_strike_pair: no schematic at {tmp_path / f'{NAME}.spice'}"


def test_unreadable_schematic_fails(drawn, tmp_path):
    schematic = tmp_path / f"{NAME}.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("XMN1 Y1 A VSS VSS", "XMN1 Y1 A"))
    (error,) = check(drawn(2.5), schematic=schematic).errors
    assert error.startswith(f"clad_strike_pair: cannot read {schematic}: XMN1 has 2 terminals")


@pytest.mark.parametrize("drawn_text, edited_text", [
    ("XMP2 Y2 B VDD", "XMP2 Y2 A VDD"),
    ("XMP1 Y1 A VDD VDD sg13_lv_pmos w=1.85u", "XMP1 Y1 A VDD VDD sg13_lv_pmos w=1.8u"),
])
def test_layout_that_does_not_match_its_schematic_fails(drawn, tmp_path, drawn_text, edited_text):
    schematic = tmp_path / f"{NAME}.spice"
    assert drawn_text in SCHEMATIC.read_text()
    schematic.write_text(SCHEMATIC.read_text().replace(drawn_text, edited_text))
    result = check(drawn(1.995), schematic=schematic)
    assert result.spacings == []
    (error,) = result.errors
    assert error.startswith(f"clad_strike_pair: the layout does not match {schematic}")


def test_cell_without_labels_does_not_match(case, tmp_path):
    path = tmp_path / f"{NAME}.gds"
    case["cell"](2.5).draw().write(str(path))
    (error,) = check(path).errors
    assert error == (f"clad_strike_pair: the layout does not match {SCHEMATIC}: schematic pin A, pin B,"
                     " pin Y1, pin Y2 have no partner in the layout")


def test_unlabelled_outputs_are_not_named_by_a_guess(case, tmp_path):
    # Without port labels the two inverters are interchangeable, so the match of Y1 and Y2 is only a guess.
    layout = case["cell"](1.995).draw()
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    schematic = tmp_path / f"{NAME}.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(f".subckt {NAME} A B Y1 Y2 VDD VSS", f".subckt {NAME} VDD VSS"))
    result = check(path, schematic=schematic)
    assert result.spacings == []
    assert result.errors == [
        f"clad_strike_pair: protected net {net} was matched to the layout only by an ambiguous guess,"
        " so its diffusion is not known" for net in ("Y1", "Y2")]


# command line and report


def test_command_line_names_a_violation(drawn, tmp_path, capsys):
    report = tmp_path / "strike" / "report.txt"
    status = strike.main([str(drawn(1.995)), "--schematics", str(CASES), "--pairs", str(CASE),
                          "--report", str(report)])
    output = capsys.readouterr()
    assert status == 1
    assert "STRIKE.1 violation: clad_strike_pair pair Y1, Y2 is 1.995 um apart" in output.out
    text = report.read_text()
    assert text.splitlines()[0].startswith("# generated by clad/strike.py")
    assert "clad_strike_pair  Y1 Y2  1.995        -0.005" in text


def test_command_line_passes_a_clean_cell(drawn, tmp_path, capsys):
    report = tmp_path / "report.txt"
    status = strike.main([str(drawn(2.0)), "--schematics", str(CASES), "--pairs", str(CASE),
                          "--report", str(report)])
    output = capsys.readouterr()
    assert status == 0
    assert "violation:" not in output.out and "error:" not in output.out
    assert "clad_strike_pair  Y1 Y2  2.000        +0.000" in report.read_text()


def test_command_line_error_is_not_reported_as_a_violation(tmp_path, capsys):
    status = strike.main([str(tmp_path / f"{NAME}.gds"), "--schematics", str(CASES), "--pairs", str(CASE)])
    output = capsys.readouterr()
    assert status == 1
    assert "STRIKE.1 error: clad_strike_pair: no GDS at" in output.out
    assert "violation:" not in output.out


# the library


def test_every_library_cell_has_a_pair_list():
    pairs = strike.pair_lists()
    assert set(library()) <= set(pairs)
    assert pairs[tspcdff.NAME] == tspcdff.PROTECTED_PAIRS
    for cell in physical.CELLS:
        assert pairs[cell.name] == []


def test_one_list_for_several_cells_is_refused():
    namespace = {"PROTECTED_PAIRS": [], "FIRST": physical.TAP, "SECOND": physical.FILL_1}
    with pytest.raises(strike.StrikeError, match="one list for 2 cells"):
        strike._pairs_of(namespace, "probe")


def test_flip_flop_matches_its_schematic_and_every_protected_net_has_diffusion(tmp_path):
    path = tspcdff.CELL.write(tmp_path / f"{tspcdff.NAME}.gds")
    result = strike.check_cell(path, tspcdff.PROTECTED_PAIRS, ROOT / "cells" / f"{tspcdff.NAME}.spice")
    assert result.errors == []
    assert [(spacing.first, spacing.second) for spacing in result.spacings] == [
        (first, second) for first, second, _ in tspcdff.PROTECTED_PAIRS]


# rhigh resistors

RESISTOR_PLAN = ROOT / "tests" / "cases" / "clad_resistor_frame.py"
RESISTOR_NAME = "clad_resistor_frame_14"
RESISTOR_SCHEMATIC = ROOT / "tests" / "cases" / f"{RESISTOR_NAME}.spice"


@pytest.fixture(scope="module")
def resistor_frame(tmp_path_factory):
    """The resistor frame's GDS, with an rhigh in each band: R1 over NWell and R2 over the substrate."""
    frame = runpy.run_path(str(RESISTOR_PLAN))["FRAME"]
    return frame.write(tmp_path_factory.mktemp("resistor") / f"{RESISTOR_NAME}.gds")


def check_resistors(gds, tmp_path, edit=None):
    schematic = tmp_path / f"{RESISTOR_NAME}.spice"
    text = RESISTOR_SCHEMATIC.read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    schematic.write_text(text)
    return strike.check_cell(gds, [], schematic)


def test_resistors_match_their_schematic_with_their_bulk(resistor_frame, tmp_path):
    assert check_resistors(resistor_frame, tmp_path).errors == []


@pytest.mark.parametrize("length", ["2.972e-6", "3.028e-6"])
def test_resistor_length_within_the_tolerance_matches(resistor_frame, tmp_path, length):
    assert check_resistors(resistor_frame, tmp_path, ("l=3e-6", f"l={length}")).errors == []


@pytest.mark.parametrize("edit", [
    ("l=3e-6", "l=3.032e-6"),
    ("l=3e-6", "l=2.968e-6"),
    ("w=0.5e-6 l=2e-6", "w=0.506e-6 l=2e-6"),
    # R1 lies over NWell, so its bulk is VDD
    ("XR1 VDD Y VDD", "XR1 VDD Y VSS"),
    ("XR2 Y B VSS rhigh w=0.5e-6 l=2e-6\n", ""),
])
def test_resistor_unlike_its_schematic_does_not_match(resistor_frame, tmp_path, edit):
    (error,) = check_resistors(resistor_frame, tmp_path, edit).errors
    assert error.startswith(f"{RESISTOR_NAME}: the layout does not match")


@pytest.mark.parametrize("edit, reason", [
    (("XR2 Y B VSS rhigh", "XR2 Y B rhigh"), "XR2 has 2 terminals"),
    (("l=3e-6", "l=3e-6 m=2"), "XR1 has m = 2"),
    (("w=0.5e-6 l=2e-6", "w=0.5e-6"), "XR2 gives no w or no l"),
    (("w=0.5e-6 l=2e-6", "w=0.5e-6 l=0"), "XR2 gives a w or an l that is not positive"),
])
def test_garbled_resistor_line_cannot_be_read(resistor_frame, tmp_path, edit, reason):
    (error,) = check_resistors(resistor_frame, tmp_path, edit).errors
    assert error.startswith(f"{RESISTOR_NAME}: cannot read") and reason in error


def test_cml_divider_matches_its_schematic_and_its_pairs_keep_the_limit(tmp_path):
    path = cmldiv2.CELL.write(tmp_path / f"{cmldiv2.NAME}.gds")
    result = strike.check_cell(path, cmldiv2.PROTECTED_PAIRS, ROOT / "cells" / f"{cmldiv2.NAME}.spice")
    assert result.errors == []
    assert [(spacing.first, spacing.second) for spacing in result.spacings] == [("MP", "SP"), ("MN", "SN")]
    assert not result.violations

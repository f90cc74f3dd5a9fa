import dataclasses
import importlib.util
import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from clad.block import (FLOORPLAN, MAX_TAP_PITCH_UM, BlockError, Fixed, Floorplan, Routed, Tie, Ties, check_fixed,
                        check_netlist, check_taps, compare_totals, drc_violations, floorplan_tcl, netlist_instances,
                        read_def, router_totals, row_faults, row_tap_sites, self_tied, tap_gaps, tap_sites, tap_ties)
from clad.cells import cmldiv2, dmp23, physical
from clad.gds import library
from clad.kit import layer_map, technology_lef
from clad.template import LAYERS, TEMPLATE, root

CASES = root() / "tests" / "cases" / "block"
NETLIST = root() / "block" / "clad_block.v"
PRESCALER = Ties("clad_dmp23_1", 30.72, (9.845, 14.55, 24.245))
QUADRATURE = Ties("clad_cmldiv2_1", 42.72, (4.125, 17.4, 35.62))


def built_lefs() -> list[Path]:
    # make block checks the netlist against the built LEF, so these tests read the same
    lefs = sorted((root() / "build" / "lef").glob("*.lef"))
    assert lefs, "build/lef holds no LEF; run make lef"
    return lefs


@pytest.fixture
def generators(monkeypatch):
    monkeypatch.syspath_prepend(str(CASES / "generators"))


# tap spacing

def test_taps_at_both_ends_of_a_row_within_the_pitch():
    # 41 sites of 0.48 um are 19.68 um
    assert tap_sites(43) == [0, 41]


def test_a_row_just_past_the_pitch_gets_a_third_tap():
    starts = tap_sites(44)
    assert len(starts) == 3
    assert starts[0] == 0 and starts[-1] == 42
    assert all((b - a) * TEMPLATE.site_width <= MAX_TAP_PITCH_UM for a, b in zip(starts, starts[1:]))


def test_a_pitch_of_exactly_twenty_um_is_kept_and_one_site_more_is_not():
    assert tap_sites(42, site_width=0.5) == [0, 40]
    assert len(tap_sites(43, site_width=0.5)) == 3


def test_every_row_length_meets_the_policy_with_the_fewest_taps():
    for row_sites in range(4, 400):
        starts = tap_sites(row_sites)
        assert tap_gaps(starts, row_sites) == [], row_sites
        pitch = int(MAX_TAP_PITCH_UM // TEMPLATE.site_width)
        assert len(starts) == -(-(row_sites - 2) // pitch) + 1, row_sites


def test_a_row_that_cannot_hold_the_taps_fails():
    assert tap_sites(2) == [0]
    for row_sites in (1, 3):
        with pytest.raises(BlockError, match=f"row of {row_sites} sites"):
            tap_sites(row_sites)


def test_gaps_just_past_the_pitch_and_missing_end_taps_are_named():
    assert tap_gaps([0, 41], 43) == []
    assert tap_gaps([0, 42], 44) == ["ties at 0.170 um (tap at site 0) and 20.330 um (tap at site 42)"
                                     " are 20.160 um apart, more than 20 um"]
    assert any("first tap starts 0.96 um" in fault for fault in tap_gaps([2, 41], 43))
    assert any("last tap ends 0.48 um" in fault for fault in tap_gaps([0, 40], 43))
    assert tap_gaps([], 43) == ["no tap in a row of 43 sites"]


def test_taps_read_from_a_placed_block():
    assert check_taps(read_def(CASES / "taps_19p68.def.txt")) == []
    faults = check_taps(read_def(CASES / "taps_20p16.def.txt"))
    assert len(faults) == 2
    assert faults[0].startswith("ROW_0: ") and "20.160 um apart" in faults[0]
    assert faults[1].startswith("ROW_1: ")


def test_a_tap_off_the_row_sites_is_named():
    routed = read_def(CASES / "taps_19p68.def.txt")
    routed.components[1].x += 240
    faults = check_taps(routed)
    assert "ROW_0: tap_0_41 at x = 24.720 um is off the row's sites" in faults


def test_a_block_without_rows_fails_the_tap_check():
    assert check_taps(Routed(1000, [], [], 0.0, 0)) == ["the block has no row"]


# ties of self-tied cells

def test_the_ties_are_read_from_the_generators():
    assert self_tied() == {"clad_dmp23_1": PRESCALER, "clad_cmldiv2_1": QUADRATURE}
    for ties, generator in ((PRESCALER, dmp23), (QUADRATURE, cmldiv2)):
        assert ties.positions == tuple(sorted(generator.STRIP_CONTACTS))
        assert ties.width == TEMPLATE.width(generator.CELL.sites)
    # the tap's left bar, 0.17 um in from its side
    assert tap_ties().positions == (TEMPLATE.strip_contact_inset,)


def test_a_mirrored_cell_mirrors_its_ties_about_its_centre():
    assert PRESCALER.placed(False) == (9.845, 14.55, 24.245)
    assert PRESCALER.placed(True) == (6.475, 16.17, 20.875)
    assert QUADRATURE.placed(True) == (7.1, 25.32, 38.595)


@pytest.mark.parametrize("side", ["left", "right"])
def test_ties_just_within_and_just_past_the_pitch_beside_a_self_tied_cell(side):
    def faults(gap):
        # a 30.72 um cell between a tap at each end; the gap on one side is set, the other is 10 um
        cell_left = 0.17 + (gap if side == "left" else 10.0) - 9.845
        ties = [Tie(0.17, "left tap")] + [Tie(round(cell_left + x, 3), "cell") for x in PRESCALER.positions]
        ties.append(Tie(round(ties[-1].x + (gap if side == "right" else 10.0), 3), "right tap"))
        found = row_faults(200, [0, 198], ties)
        shuffled = ties[::-1]
        random.Random(1).shuffle(shuffled)
        assert row_faults(200, [0, 198], shuffled) == found
        return found
    assert faults(20.0) == []
    past = faults(20.005)
    assert len(past) == 1 and "20.005 um apart" in past[0]
    assert ("(left tap)" if side == "left" else "(right tap)") in past[0] and "(cell)" in past[0]


def test_the_prescaler_case_names_each_gap_with_its_two_ties():
    # ROW_0 unflipped and ROW_2 mirrored lie one site within the pitch on both sides,
    # ROW_1 unflipped one site past it on the left, and ROW_3 mirrored on both sides
    faults = check_taps(read_def(CASES / "prescaler.def.txt"))
    assert faults == [
        "ROW_1: ties at 0.170 um (tap_1_0) and 20.405 um (prescaler_1) are 20.235 um apart, more than 20 um",
        "ROW_3: ties at 0.170 um (tap_3_0) and 20.395 um (prescaler_3) are 20.225 um apart, more than 20 um",
        "ROW_3: ties at 34.795 um (prescaler_3) and 54.890 um (tap_3_114) are 20.095 um apart, more than 20 um",
    ]


def test_the_orientation_decides_which_side_of_a_self_tied_cell_is_short():
    routed = read_def(CASES / "prescaler.def.txt")
    # ROW_1 holds its prescaler unflipped, whose left gap is too long; mirrored, its right one is
    prescaler = next(c for c in routed.components if c.name == "prescaler_1")
    assert prescaler.orient == "FS"
    prescaler.orient = "S"
    row_1 = [fault for fault in check_taps(routed) if fault.startswith("ROW_1")]
    assert row_1 == ["ROW_1: ties at 31.435 um (prescaler_1) and 54.410 um (tap_1_113) are 22.975 um apart,"
                     " more than 20 um"]


def test_a_missing_tap_at_either_end_of_a_row_with_a_self_tied_cell_fails():
    for gone, fault in (("tap_0_112", "ROW_0: the last tap ends 53.76 um from the row's right end"),
                        ("tap_0_0", "ROW_0: the first tap starts 53.76 um from the row's left end")):
        routed = read_def(CASES / "prescaler.def.txt")
        routed.components = [c for c in routed.components if c.name != gone]
        assert fault in check_taps(routed)


def test_a_self_tied_cell_missing_from_the_generator_list_leaves_a_gap():
    routed = read_def(CASES / "prescaler.def.txt")
    faults = check_taps(routed, {})
    assert "ROW_0: ties at 0.170 um (tap_0_0) and 53.930 um (tap_0_112) are 53.760 um apart, more than 20 um" in faults
    assert len(faults) == 4


def test_a_self_tied_cell_turned_off_its_row_fails():
    routed = read_def(CASES / "prescaler.def.txt")
    next(c for c in routed.components if c.name == "prescaler_0").orient = "E"
    assert "ROW_0: prescaler_0 is turned to E, which no row allows" in check_taps(routed)


def test_a_garbled_or_missing_generator_list_fails(generators):
    cases = [
        ("clad.cells.absent", "generator clad.cells.absent: no such module"),
        ("clad.cells.tspcdff", "lists no STRIP_CONTACTS"),
        ("garbled_ties", r"cannot read STRIP_CONTACTS \('4.845', 'six'\)"),
        ("unbarred_ties", "strip contact at 6 um has no Metal1 bar to both rails"),
        ("outside_ties", "strip contact at 10 um lies outside the 9.6 um cell"),
    ]
    for module, message in cases:
        with pytest.raises(BlockError, match=message):
            self_tied(["clad.cells.dmp23", module])
    for garbled in ("clad.cells.dmp23", [""], [None], ["clad.cells.dmp23", 3]):
        with pytest.raises(BlockError, match="cannot read the generator list"):
            self_tied(garbled)
    with pytest.raises(BlockError, match="listed twice"):
        self_tied(["clad.cells.dmp23", "clad.cells.dmp23"])


# floorplan

def _outer_gaps(row_sites: int, places) -> list[float]:
    """Distances between the end taps' ties and the outer ties of the (site, ties) cells of a row."""
    ends = [0.17, round((row_sites - 2) * TEMPLATE.site_width + 0.17, 3)]
    ties = [[round(site * TEMPLATE.site_width + x, 3) for x in cell.positions] for site, cell in places]
    chain = [ends[0], *(x for cell in ties for x in (cell[0], cell[-1])), ends[1]]
    return [round(b - a, 3) for a, b in zip(chain[::2], chain[1::2])]


def test_the_floorplan_fixes_both_self_tied_cells_in_one_row_with_taps_only_at_its_ends():
    rows = FLOORPLAN.tap_plan()
    prescaler, quadrature = FLOORPLAN.fixed
    assert (prescaler.instance, prescaler.cell, prescaler.row, prescaler.mirrored) == (
        "prescaler", "clad_dmp23_1", 0, False)
    assert (quadrature.instance, quadrature.cell, quadrature.row, quadrature.mirrored) == (
        "quadrature", "clad_cmldiv2_1", 0, False)
    assert rows[0] == [0, FLOORPLAN.row_sites - 2]
    assert all(starts == tap_sites(FLOORPLAN.row_sites) for starts in rows[1:])
    # the movable cells fit, one in each gap between two taps of the rows above
    fixed = {place.instance for place in FLOORPLAN.fixed}
    widths = sorted((TEMPLATE.width(library()[cell].sites) for cell, name in netlist_instances(NETLIST)
                     if name not in fixed), reverse=True)
    assert len(widths) == 5
    gaps = sorted(((b - a - 2) * TEMPLATE.site_width for starts in rows[1:] for a, b in zip(starts, starts[1:])),
                  reverse=True)
    assert len(widths) <= len(gaps) and all(width <= gap for width, gap in zip(widths, gaps))
    # the row holds the two cells between its end taps with no site to spare
    sites = {cell: library()[cell].sites for cell in (prescaler.cell, quadrature.cell)}
    assert prescaler.site == 2 and quadrature.site == prescaler.site + sites[prescaler.cell]
    assert quadrature.site + sites[quadrature.cell] == FLOORPLAN.row_sites - 2
    chosen = _outer_gaps(FLOORPLAN.row_sites, [(prescaler.site, PRESCALER), (quadrature.site, QUADRATURE)])
    assert chosen == [10.635, 10.6, 7.27]
    assert max(chosen) <= MAX_TAP_PITCH_UM


def test_the_floorplan_script_places_the_planned_taps_and_both_self_tied_cells():
    text = floorplan_tcl()
    assert text.splitlines()[0].startswith("# generated by clad/block.py")
    plan = " ".join("{" + " ".join(map(str, starts)) + "}" for starts in FLOORPLAN.tap_plan())
    assert f"set tap_plan {{{plan}}}" in text
    assert "set fixed {{prescaler 0 2 0} {quadrature 0 66 0}}" in text
    assert f"-site {TEMPLATE.site_name}" in text
    assert FLOORPLAN.row_sites % 2 == 1


def test_a_row_with_a_self_tied_cell_takes_taps_only_in_the_gaps_its_ties_leave():
    # at site 2 the prescaler's left tie is 10.6 um from the end tap's; 41.2 um lie on its right
    assert row_tap_sites(140, [(2, PRESCALER, False, "p")]) == [0, 81, 109, 138]
    assert row_tap_sites(140, [(2, PRESCALER, True, "p")]) == [0, 76, 107, 138]
    assert row_tap_sites(140, [(60, PRESCALER, False, "p")]) == [0, 40, 138]
    for mirrored in (False, True):
        for site in (2, 30, 60, 74):
            starts = row_tap_sites(140, [(site, PRESCALER, mirrored, "p")])
            assert not any(site - 2 < start < site + 64 for start in starts)
            ties = [Tie(start * 0.48 + 0.17, "tap") for start in starts]
            ties += [Tie(site * 0.48 + x, "p") for x in PRESCALER.placed(mirrored)]
            assert row_faults(140, starts, ties) == []


def test_a_fixed_cell_on_an_end_tap_or_with_a_gap_no_tap_closes_fails(generators):
    for site, owner in ((1, "the left end tap"), (18, "p")):
        with pytest.raises(BlockError, match=f"overlaps {owner}"):
            row_tap_sites(83, [(site, PRESCALER, False, "p")])
    wide = self_tied(["wide_ties"])
    plan = Floorplan(rows=1, row_sites=120, margin_sites=0, margin_rows=0,
                     fixed=(Fixed("w", "case_wide_1", row=0, site=10),))
    with pytest.raises(BlockError, match=r"ties at 6.800 um \(w\) and 32.800 um \(w\) are 26.000 um apart"):
        plan.tap_plan(wide)
    # two cells abut, with ties 29.72 um apart across their common side and no room for a tap
    left_tied = Ties("left_tied", 15.36, (0.5,))
    right_tied = Ties("right_tied", 15.36, (14.86,))
    with pytest.raises(BlockError, match="no taps between a and b close the 29.720 um"):
        row_tap_sites(83, [(10, left_tied, False, "a"), (42, right_tied, False, "b")])
    with pytest.raises(BlockError, match="is not listed as tying its own strips"):
        plan.tap_plan({})


def test_every_self_tied_instance_of_the_netlist_has_its_fixed_place(tmp_path):
    instances = netlist_instances(NETLIST)
    check_fixed(FLOORPLAN, instances)
    with pytest.raises(BlockError, match=r"prescaler \(clad_dmp23_1\) ties its own strips but has no fixed place"):
        check_fixed(Floorplan(rows=5, row_sites=83, margin_sites=10, margin_rows=1), instances)
    prescaler_only = dataclasses.replace(FLOORPLAN, fixed=FLOORPLAN.fixed[:1])
    with pytest.raises(BlockError, match=r"quadrature \(clad_cmldiv2_1\) ties its own strips but has no fixed place"):
        check_fixed(prescaler_only, instances)
    for name in ("prescaler", "quadrature"):
        with pytest.raises(BlockError, match=f"fixes {name}, which the netlist lacks"):
            check_fixed(FLOORPLAN, [pair for pair in instances if pair[1] != name])
    with pytest.raises(BlockError, match="the netlist makes it clad_tspcdiv2_1"):
        check_fixed(FLOORPLAN, [("clad_tspcdiv2_1", name) if name == "prescaler" else (cell, name)
                                for cell, name in instances])


def test_a_fixed_place_outside_the_rows_is_refused():
    with pytest.raises(BlockError, match="fixed in row 5 of a floorplan of 5 rows"):
        Floorplan(rows=5, row_sites=83, margin_sites=10, margin_rows=1, fixed=(Fixed("p", "clad_dmp23_1", 5, 5),))


# netlist

def test_the_block_netlist_uses_every_logic_cell_of_the_library():
    instances = check_netlist(NETLIST, built_lefs())
    placed_by_the_flow = {cell.name for cell in physical.CELLS}
    assert {cell for cell, _ in instances} == set(library()) - placed_by_the_flow


def test_a_cell_missing_from_the_library_is_named_with_its_instance():
    with pytest.raises(BlockError, match=r"not in the library: clad_nand2_1 \(instance gate0\)"):
        check_netlist(CASES / "missing_cell.v", built_lefs())


def test_a_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read the statement"):
        netlist_instances(CASES / "garbled.v")
    with pytest.raises(BlockError, match="no such netlist"):
        netlist_instances(tmp_path / "absent.v")
    empty = tmp_path / "empty.v"
    empty.write_text("module clad_block (A);\n  input A;\nendmodule\n")
    with pytest.raises(BlockError, match="no cell instance"):
        check_netlist(empty, built_lefs())
    with pytest.raises(BlockError, match="no such LEF file"):
        check_netlist(NETLIST, [tmp_path / "absent.lef"])


# routed figures

def test_wire_length_and_vias_match_a_hand_count():
    # net A runs 4000 and 6000 units with three vias, net B 1000 and 1000, at 2000 units per um
    routed = read_def(CASES / "routes.def.txt")
    assert routed.units == 2000
    assert routed.wire_length_um == pytest.approx(6.0)
    assert routed.vias == 3
    assert [(c.name, c.cell, c.x, c.y, c.orient) for c in routed.components] == [
        ("stage0", "clad_tspcdff_1", 0, 0, "N")]


def test_a_def_without_nets_or_with_a_garbled_point_fails(tmp_path):
    text = (CASES / "routes.def.txt").read_text()
    cut = tmp_path / "cut.def"
    cut.write_text(text[:text.index("NETS 2")] + "END DESIGN\n")
    with pytest.raises(BlockError, match="no NETS section"):
        read_def(cut)
    garbled = tmp_path / "garbled.def"
    garbled.write_text(text.replace("( 1000 * ) ( * 3000 )", "( 1000 * ) ( x 3000 )"))
    with pytest.raises(BlockError, match="cannot read the point"):
        read_def(garbled)
    truncated = tmp_path / "truncated.def"
    truncated.write_text(text[:text.index("END COMPONENTS")])
    with pytest.raises(BlockError, match="ends inside a section"):
        read_def(truncated)
    with pytest.raises(BlockError, match="no such DEF file"):
        read_def(tmp_path / "absent.def")


def test_router_violations_are_counted_and_an_unknown_line_fails(tmp_path):
    assert drc_violations(CASES / "route_drc.rpt") == 2
    clean = tmp_path / "clean.rpt"
    clean.write_text("")
    assert drc_violations(clean) == 0
    odd = tmp_path / "odd.rpt"
    odd.write_text((CASES / "route_drc.rpt").read_text() + "    note: something else\n")
    with pytest.raises(BlockError, match="cannot read the line"):
        drc_violations(odd)
    with pytest.raises(BlockError, match="no detailed router report"):
        drc_violations(tmp_path / "absent.rpt")


def test_the_def_figures_must_match_the_routers_own_in_both_directions(tmp_path):
    routed = Routed(1000, [], [], 137.9, 29)
    assert compare_totals(routed, (137.0, 29)) == []
    assert compare_totals(Routed(1000, [], [], 139.5, 29), (137.0, 29))
    assert compare_totals(Routed(1000, [], [], 135.5, 29), (137.0, 29))
    assert compare_totals(routed, (137.0, 28)) and compare_totals(routed, (137.0, 30))
    # a factor of 2 in either figure
    assert compare_totals(routed, (275.8, 29)) and compare_totals(routed, (137.0, 58))
    log = tmp_path / "flow.log"
    log.write_text("Total wire length = 140 um.\nTotal number of vias = 31.\n"
                   "Total wire length = 137 um.\nTotal number of vias = 29.\n")
    assert router_totals(log) == (137.0, 29)
    log.write_text("== flow: route\n")
    with pytest.raises(BlockError, match="no total wire length"):
        router_totals(log)


def test_the_routed_block_holds_each_self_tied_cell_at_its_fixed_place_within_the_tap_rule():
    routed = read_def(root() / "build" / "block" / "clad_block.def")
    for place in FLOORPLAN.fixed:
        row = routed.rows[place.row]
        (component,) = [c for c in routed.components if c.cell == place.cell]
        assert component.name == place.instance
        assert (component.x, component.y) == (row[1] + place.site * row[6], row[2])
        assert component.orient == row[3]
    assert check_taps(routed) == []
    for row_index, row in enumerate(routed.rows):
        starts = sorted((c.x - row[1]) // row[6] for c in routed.components
                        if c.cell == "clad_tap_1" and c.y == row[2])
        assert starts == FLOORPLAN.tap_plan()[row_index]


def test_the_routed_block_takes_the_bias_current_from_its_own_pin():
    text = (root() / "build" / "block" / "clad_block.def").read_text()
    nets = text[text.index("\nNETS "):text.index("END NETS")]
    connections = {match[0]: sorted(re.findall(r"\( (\S+ \S+) \)", match[1]))
                   for match in re.findall(r"^\s*- (\S+) ((?:\( \S+ \S+ \) ?)+)", nets, flags=re.M)}
    assert connections["IB"] == ["PIN IB", "quadrature IB"]
    assert connections["CLK_I"] == ["PIN CLK_I", "quadrature I"]
    assert connections["CLK_Q"] == ["PIN CLK_Q", "quadrature Q"]
    assert "quadrature CLK" in connections["CLK"]


# make block on a copy of the project

def _project_copy(destination: Path) -> Path:
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                            cwd=root(), check=True, capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = root() / name
        if not source.is_file():
            continue
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    (destination / ".venv").symlink_to(root() / ".venv")
    return destination


def _make_block(project: Path) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(project))
    return subprocess.run(["make", "--no-print-directory", "block"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=600)


def _routed_views(project: Path) -> list[str]:
    folder = project / "build" / "block"
    return sorted(path.name for path in folder.glob("*") if path.suffix in (".odb", ".def", ".gds", ".txt"))


def test_make_block_stops_on_a_missing_cell_and_leaves_no_routed_view(tmp_path):
    project = _project_copy(tmp_path / "project")
    (project / "build" / "block").mkdir(parents=True)
    (project / "build" / "block" / "clad_block.gds").write_text("stale")
    shutil.copy(CASES / "missing_cell.v", project / "block" / "clad_block.v")
    result = _make_block(project)
    assert result.returncode != 0
    assert "clad_nand2_1 (instance gate0)" in result.stderr
    assert _routed_views(project) == []


def test_make_block_names_the_flow_step_that_fails_and_leaves_no_routed_view(tmp_path):
    # One row holds only the two fixed cells, the end taps and one free site, so the
    # other five cells find no room and the flow's place step must fail.
    project = _project_copy(tmp_path / "project")
    source = project / "clad" / "block.py"
    text, count = re.subn(r"^(FLOORPLAN = Floorplan\(rows=)\d+", r"\g<1>1", source.read_text(), flags=re.M)
    assert count == 1 and all(place.row == 0 for place in FLOORPLAN.fixed)
    source.write_text(text)
    result = _make_block(project)
    assert result.returncode != 0
    assert "flow: step place failed" in result.stdout + result.stderr
    assert _routed_views(project) == []


# GDS merge

def _merge_module():
    spec = importlib.util.spec_from_file_location("block_merge", root() / "block" / "merge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_merge_refuses_a_placed_cell_without_gds(tmp_path):
    merge = _merge_module()
    with pytest.raises(BlockError, match="no GDS for clad_tspcdff_1"):
        merge.merge(CASES / "routes.def.txt", [technology_lef(), *built_lefs()],
                    [root() / "build" / "gds" / "clad_tap_1.gds"], layer_map(), tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_the_merged_block_holds_each_cells_own_layout_and_the_block_pins():
    block = root() / "build" / "block" / "clad_block.gds"
    layout = kdb.Layout()
    layout.read(str(block))
    assert [cell.name for cell in layout.top_cells()] == ["clad_block"]
    for source in sorted((root() / "build" / "gds").glob("*.gds")):
        drawn = kdb.Layout()
        drawn.read(str(source))
        for name in ("Activ", "GatPoly", "Metal1", "pSD", "NWell"):
            number, datatype = LAYERS[name]
            merged = kdb.Region(layout.cell(source.stem).begin_shapes_rec(layout.layer(number, datatype)))
            own = kdb.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(number, datatype)))
            assert (merged ^ own).is_empty(), (source.stem, name)
    top = layout.top_cell()
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}
    assert labels == {"CLK", "D", "MC", "IB", "Q", "CLK_DIV2", "CLK_DIV23", "CLK_I", "CLK_Q", "VDD", "VSS"}
    for number, datatype in ((189, 0), (63, 0)):
        index = layout.find_layer(number, datatype)
        assert index is None or kdb.Region(top.begin_shapes_rec(index)).is_empty()

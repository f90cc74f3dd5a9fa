import runpy
from pathlib import Path

import klayout.db as kdb
import pytest

from clad.cells import tspcdff, tspcdiv2
from clad.layout import Cell, Chain, Gate, LayoutError, Node, Pin
from clad.template import LAYERS, TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
FRAME_PLAN = ROOT / "tests" / "cases" / "clad_frame_4.py"
NM = 1000


def inverter(start=0.51, n_width=1.30, p_width=1.85, sites=4, pins=()):
    return Cell(
        name="clad_probe",
        sites=sites,
        chains=[
            Chain("N", start, [Node("VSS", "rail"), Gate("A", n_width, "MN1"), Node("Y", "drain")]),
            Chain("P", start, [Node("VDD", "rail"), Gate("A", p_width, "MP1"), Node("Y", "drain")]),
        ],
        pins=list(pins),
        ports=["A", "Y", "VDD", "VSS"],
    )


def boxes(layout, name):
    cell = layout.top_cell()
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return [polygon.bbox() for polygon in region.each()]


@pytest.fixture(scope="module")
def frame():
    return runpy.run_path(str(FRAME_PLAN))["FRAME"]


@pytest.fixture(scope="module")
def frame_layout(frame):
    return frame.draw()


# frame geometry


def test_frame_nwell_reaches_past_the_sides_and_top(frame, frame_layout):
    t = TEMPLATE
    (nwell,) = boxes(frame_layout, "NWell")
    assert nwell.left == -round(t.nwell_side_extension * NM)
    assert nwell.right == round((frame.width + t.nwell_side_extension) * NM)
    assert nwell.bottom == round(t.nwell_edge * NM)
    assert nwell.top == round(t.nwell_top * NM)


def test_frame_psd_reaches_past_both_sides(frame, frame_layout):
    t = TEMPLATE
    psd = boxes(frame_layout, "pSD")
    assert min(b.left for b in psd) == -round(t.side_psd_extension * NM)
    assert max(b.right for b in psd) == round((frame.width + t.side_psd_extension) * NM)


def test_frame_rail_taps_have_a_contact_at_every_site_centre(frame, frame_layout):
    t = TEMPLATE
    cell = frame_layout.top_cell()
    contacts = [shape.bbox().center() for shape in cell.shapes(frame_layout.layer(*LAYERS["Cont"])).each()]
    for y in (0.0, t.height):
        xs = sorted(point.x for point in contacts if point.y == round(y * NM))
        assert xs == [round(x * NM) for x in t.site_centres(frame.sites)]


def test_frame_boundary_is_the_cell_outline(frame, frame_layout):
    (outline,) = boxes(frame_layout, "prBoundary")
    assert (outline.left, outline.bottom) == (0, 0)
    assert (outline.right, outline.top) == (round(frame.width * NM), round(TEMPLATE.height * NM))


def test_frame_devices_use_the_full_bands(frame, frame_layout):
    t = TEMPLATE
    activ = boxes(frame_layout, "Activ")
    bands = {(b.bottom, b.top) for b in activ}
    assert (round(t.nmos_band[0] * NM), round(t.nmos_band[1] * NM)) in bands
    assert (round(t.pmos_band[0] * NM), round(t.pmos_band[1] * NM)) in bands


# plan checks


def test_chain_at_the_side_clearance_is_accepted():
    inverter(start=TEMPLATE.device_side_clearance + 0.15)


def test_chain_just_inside_the_side_clearance_is_refused():
    with pytest.raises(LayoutError, match="closer than"):
        inverter(start=TEMPLATE.device_side_clearance + 0.15 - 0.005)


def test_chain_just_inside_the_right_side_clearance_is_refused():
    # the drain column's centre lies 0.645 um from the start and its diffusion ends 0.15 um further
    start = 1.92 - TEMPLATE.device_side_clearance - 0.15 - 0.645
    inverter(start=start)
    with pytest.raises(LayoutError, match="closer than"):
        inverter(start=start + 0.005)


def test_device_wider_than_its_band_is_refused():
    inverter(n_width=1.30)
    with pytest.raises(LayoutError, match="does not fit"):
        inverter(n_width=1.305)
    with pytest.raises(LayoutError, match="does not fit"):
        inverter(p_width=1.855)


def test_chain_must_end_on_a_contacted_node():
    with pytest.raises(LayoutError, match="no contact"):
        Cell(name="clad_probe", sites=4, ports=["A", "VSS", "VDD"], pins=[],
             chains=[Chain("N", 0.51, [Node("VSS", "rail"), Gate("A", 0.5, "MN1"), Node("n1")])])


def test_chain_must_alternate_nodes_and_gates():
    with pytest.raises(LayoutError, match="alternate"):
        Cell(name="clad_probe", sites=4, ports=["A", "VSS", "VDD"], pins=[],
             chains=[Chain("N", 0.51, [Node("VSS", "rail"), Node("Y", "drain"), Gate("A", 0.5, "MN1"),
                                       Node("Y", "drain")])])


def two_chains(gap):
    first = [Node("VSS", "rail"), Gate("A", 0.5, "MN1"), Node("Y", "drain")]
    second = [Node("VSS", "rail"), Gate("B", 0.5, "MN2"), Node("Z", "drain")]
    first_end = 0.51 + 0.645 + 0.15
    return Cell(name="clad_probe", sites=8, ports=["A", "B", "Y", "Z", "VSS", "VDD"], pins=[],
                chains=[Chain("N", 0.51, first), Chain("N", round(first_end + gap + 0.15, 3), second)])


def test_chains_at_the_diffusion_space_are_accepted():
    two_chains(0.21)


def test_chains_closer_than_the_diffusion_space_are_refused():
    with pytest.raises(LayoutError, match="Act.b"):
        two_chains(0.205)


def test_linked_gate_needs_a_contacted_partner():
    cell = Cell(name="clad_probe", sites=6, ports=["A", "VSS", "VDD"], pins=[],
                chains=[Chain("N", 0.51, [Node("VSS", "rail"), Gate("A", 0.5, "MN1", linked=True),
                                          Node("Y", "drain")])])
    with pytest.raises(LayoutError, match="no contacted gate"):
        cell.draw()


# channel routing


def crossed(a_net, b_net):
    # two columns where the NMOS and PMOS gate nets swap, so one net must lie both above and below the other
    chains = [
        Chain("N", 0.51, [Node("VSS", "rail"), Gate(a_net, 0.5, "MN1"), Node("VSS", "rail"),
                          Gate(b_net, 0.5, "MN2"), Node("VSS", "rail")]),
        Chain("P", 0.51, [Node("VDD", "rail"), Gate(b_net, 0.5, "MP1"), Node("VDD", "rail"),
                          Gate(a_net, 0.5, "MP2"), Node("VDD", "rail")]),
    ]
    return Cell(name="clad_probe", sites=6, ports=["A", "B", "VSS", "VDD"], pins=[], chains=chains)


def test_crossed_gate_nets_cannot_be_routed():
    with pytest.raises(LayoutError, match="no assignment of channel tracks"):
        crossed("A", "B").route()


def test_crossed_gate_nets_are_refused_in_either_order():
    with pytest.raises(LayoutError, match="no assignment of channel tracks"):
        crossed("B", "A").route()


@pytest.mark.parametrize("module", [tspcdff, tspcdiv2])
def test_tracks_keep_metal2_spacing(module):
    _, wires = module.CELL.route()
    assert wires["CLK"][0] == 1.56
    items = sorted(wires.items(), key=lambda item: item[1][0])
    for index, (net, (y, (left, right))) in enumerate(items):
        for other, (other_y, (other_left, other_right)) in items[index + 1:]:
            if other_y == y:
                assert other_left >= right + 0.21 - 1e-9 or left >= other_right + 0.21 - 1e-9, (net, other)
            else:
                assert abs(other_y - y) >= 0.20 + 0.21 - 1e-9, (net, other)


@pytest.mark.parametrize("module", [tspcdff, tspcdiv2])
def test_stubs_of_different_nets_keep_metal1_spacing(module):
    stubs, _ = module.CELL.route()
    for index, (a, a_low, a_high) in enumerate(stubs):
        for b, b_low, b_high in stubs[index + 1:]:
            if a.net == b.net or abs(a.x - b.x) >= 0.21 + 0.18 - 1e-9:
                continue
            assert a_high + 0.18 <= b_low + 1e-9 or b_high + 0.18 <= a_low + 1e-9, (a, b)


# pins


@pytest.mark.parametrize("module", [tspcdff, tspcdiv2])
def test_pins_each_offer_two_track_crossings(module):
    _, wires = module.CELL.route()
    for pin in module.CELL.pins:
        assert len(module.CELL.pin_access(pin, wires)) >= 2, pin.net


def test_pin_one_crossing_short_is_refused():
    # a bar over x = 1.20 and 1.68 at y = 4.41, cut 5 nm short of the second via's enclosure
    good = Pin("A", ((1.055, 4.305, 1.825, 4.515),))
    short = Pin("A", ((1.055, 4.305, 1.82, 4.515),))
    cell = inverter(sites=6)
    assert len(cell.pin_access(good)) == 2
    assert len(cell.pin_access(short)) == 1
    with pytest.raises(LayoutError, match="fewer than 2"):
        Cell(name="clad_probe", sites=6, chains=cell.chains, ports=cell.ports, pins=[short]).check_pins({})


def test_pin_under_the_cells_own_metal2_is_not_counted():
    pin = Pin("A", ((1.055, 4.305, 1.825, 4.515),))
    cell = inverter(sites=6)
    wires = {"B": (4.41, (0.5, 2.5))}
    assert cell.pin_access(pin, wires) == []


@pytest.mark.parametrize("module", [tspcdff, tspcdiv2])
def test_protected_pairs_name_the_cells_nets(module):
    nets = {item.net for chain in module.CELL.chains for item in chain.items}
    for first, second, reason in module.PROTECTED_PAIRS:
        assert first in nets and second in nets
        assert reason


# landings and facing

def keeper_chain(width, band="N"):
    rail = "VSS" if band == "N" else "VDD"
    return Chain(band, 0.51, [Node(rail, "rail"), Gate("A", width, "M1"), Node("Y", "drain")])


def keeper(width, facing="rails"):
    return Cell(name="clad_probe", sites=4, chains=[keeper_chain(width), keeper_chain(width, "P")],
                pins=[], ports=["A", "Y", "VDD", "VSS"], facing=facing)


def test_a_gate_just_below_the_contacted_height_gets_landings_and_their_pitch():
    narrow, wide = keeper(0.295), keeper(0.30)
    assert narrow.chains[0].landing(0) and not wide.chains[0].landing(0)
    assert narrow.chains[0].positions()[1][0] == pytest.approx(0.51 + 0.285)
    assert wide.chains[0].positions()[1][0] == pytest.approx(0.51 + 0.255)
    assert narrow._node_height(narrow.chains[0], 2) == (0.48, 0.78)


def test_landings_keep_the_gate_to_activ_space():
    cell = keeper(0.15)
    layout = cell.draw()
    top = layout.top_cell()
    activ = kdb.Region(top.shapes(layout.layer(*LAYERS["Activ"])))
    poly = kdb.Region(top.shapes(layout.layer(*LAYERS["GatPoly"])))
    # the landings are the NMOS diffusion above the 0.15 um device, clear of the side columns
    band = TEMPLATE.nmos_band
    landings = activ & kdb.Region(kdb.Box(200, int((band[0] + 0.15) * NM) + 1, int(cell.width * NM) - 200,
                                          int((band[0] + 0.30) * NM)))
    assert landings.count() == 2
    assert landings.separation_check(poly, int(0.07 * NM)).is_empty()
    assert not landings.separation_check(poly, int(0.075 * NM)).is_empty()


def test_devices_facing_the_channel_sit_against_the_gate_rows():
    cell = keeper(0.6, facing="channel")
    n_chain, p_chain = cell.chains
    assert cell._extent("N", 0.6) == (round(TEMPLATE.nmos_band[1] - 0.6, 3), TEMPLATE.nmos_band[1])
    assert cell._extent("P", 0.6) == (TEMPLATE.pmos_band[0], round(TEMPLATE.pmos_band[0] + 0.6, 3))
    # the drain's one contact at its channel end, the rail's at its rail end
    assert cell._node_contacts(n_chain, 2) == [round(TEMPLATE.nmos_band[1] - 0.15, 3)]
    assert cell._node_contacts(n_chain, 0) == [round(TEMPLATE.nmos_band[1] - 0.6 + 0.15, 3)]
    assert cell._node_contacts(p_chain, 2) == [round(TEMPLATE.pmos_band[0] + 0.15, 3)]
    assert cell._node_contacts(p_chain, 0) == [round(TEMPLATE.pmos_band[0] + 0.6 - 0.15, 3)]


def test_a_narrow_rail_node_facing_the_channel_reaches_toward_its_rail():
    cell = keeper(0.30, facing="channel")
    assert cell.chains[0].landing(0) and not cell.chains[0].landing(2)
    assert cell._node_height(cell.chains[0], 0) == (round(TEMPLATE.nmos_band[1] - 0.45, 3), TEMPLATE.nmos_band[1])


def test_an_unknown_facing_is_refused():
    with pytest.raises(LayoutError, match="not 'middle'"):
        keeper(0.6, facing="middle")


def test_the_flip_flop_still_faces_its_rails():
    assert tspcdff.CELL.facing == "rails"
    assert tspcdiv2.CELL.facing == "channel"


# failed steps


def run_generator(tmp_path, edit):
    import shutil
    import subprocess
    import sys
    package = tmp_path / "clad"
    shutil.copytree(ROOT / "clad", package, ignore=shutil.ignore_patterns("__pycache__"))
    template = package / "template.py"
    template.write_text(edit(template.read_text()))
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, "-m", "clad.gds", str(out)], cwd=tmp_path,
                            capture_output=True, text=True, env={"PYTHONPATH": str(tmp_path), "PATH": "/usr/bin:/bin"})
    return result, out


def test_garbled_template_value_stops_the_generator(tmp_path):
    result, out = run_generator(tmp_path, lambda text: text.replace('"nwell_edge": 2.91,', '"nwell_edge": "2.91",'))
    assert result.returncode == 1
    assert "clad/template.py" in result.stderr and "nwell_edge" in result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_missing_template_value_stops_the_generator(tmp_path):
    result, out = run_generator(tmp_path, lambda text: text.replace('    "rail_width": 0.60,\n', ''))
    assert result.returncode == 1
    assert "clad/template.py" in result.stderr and "rail_width" in result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_strip_contacts_reach_every_point_of_a_wide_cell():
    # with contacts only near the sides, 26 sites leave 5.99 um of strip beyond a
    # contact at the centre and 27 sites leave 6.23 um
    Cell(name="clad_probe", sites=26, ports=["VSS", "VDD"], pins=[], chains=[])
    with pytest.raises(LayoutError, match="reach 6.230 um beyond a contact"):
        Cell(name="clad_probe", sites=27, ports=["VSS", "VDD"], pins=[], chains=[])
    wide = Cell(name="clad_probe", sites=27, ports=["VSS", "VDD"], pins=[], chains=[], strip_contacts=(6.48,))
    assert wide.strip_contacts() == [0.17, 6.48, 12.79]


def test_the_flip_flop_strips_take_a_contact_between_its_first_two_stages():
    assert tspcdff.CELL.strip_contacts() == [0.17, 4.0, round(tspcdff.CELL.width - 0.17, 3)]

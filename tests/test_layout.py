import runpy
from pathlib import Path

import klayout.db as kdb
import pytest

from clad.cells import tspcdff, tspcdiv2
from clad.layout import Cell, Chain, Gate, LayoutError, Node, Pin, Resistor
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


# gate length

def long_gate(l, width=0.5):
    return Cell(name="clad_probe", sites=6, ports=["A", "Y", "VDD", "VSS"], pins=[],
                chains=[Chain("N", 0.51, [Node("VSS", "rail"), Gate("A", width, "MN1", l=l), Node("Y", "drain")])])


def test_a_long_gate_lengthens_each_step_by_half_its_extra_length():
    short, long = long_gate(0.13).chains[0].positions(), long_gate(0.5).chains[0].positions()
    assert [x for x, _ in short] == [0.51, 0.765, 1.155]
    assert [x for x, _ in long] == [0.51, 0.95, 1.525]


def test_a_long_gate_keeps_the_landing_pitch_plus_its_growth():
    narrow = long_gate(0.5, width=0.15).chains[0]
    assert narrow.landing(0)
    assert narrow.positions()[1][0] == pytest.approx(0.51 + 0.285 + 0.185)


def test_gate_lengths_off_the_step_or_below_the_least_are_refused():
    long_gate(0.14)
    with pytest.raises(LayoutError, match="plus a multiple of 0.01"):
        long_gate(0.135)
    with pytest.raises(LayoutError, match="Gat.a"):
        long_gate(0.125)


def drawn_gate(l, width):
    """The gate's box, the gaps from its node contacts to it, and the landings' space to poly, in nm."""
    layout = long_gate(l, width=width).draw()
    top = layout.top_cell()
    activ = kdb.Region(top.shapes(layout.layer(*LAYERS["Activ"])))
    poly = kdb.Region(top.shapes(layout.layer(*LAYERS["GatPoly"])))
    contacts = kdb.Region(top.shapes(layout.layer(*LAYERS["Cont"]))).not_interacting(poly)
    (gate,) = [polygon.bbox() for polygon in (activ & poly).each()]
    near = [box for box in (c.bbox() for c in contacts.each()) if 400 < box.bottom < 1800 and box.left > 200]
    gaps = sorted(min(abs(gate.left - box.right), abs(box.left - gate.right)) for box in near)
    landings = activ - kdb.Region(kdb.Box(0, 480, 4000, int((0.48 + width) * NM)))
    landings &= kdb.Region(kdb.Box(200, 480, 2000, 1800))
    space = min((pair.distance() for pair in landings.separation_check(poly, 200).each()), default=None)
    return gate, gaps, space


@pytest.mark.parametrize("width", [0.5, 0.15])
def test_a_long_gate_is_drawn_at_its_length_with_its_contacts_and_landings_as_far_as_before(width):
    x = round(long_gate(0.5, width=width).chains[0].positions()[1][0] * NM)
    gate, gaps, space = drawn_gate(0.5, width)
    _, short_gaps, short_space = drawn_gate(0.13, width)
    assert (gate.left, gate.right) == (x - 250, x + 250)
    assert gaps == short_gaps and len(gaps) == 2
    assert space == short_space and (space is None) == (width >= 0.3)


# rhigh resistors

def resistor_cell(resistors, chains=(), sites=14, pins=()):
    return Cell(name="clad_probe", sites=sites, ports=["A", "B", "Y", "VDD", "VSS"], pins=list(pins),
                chains=list(chains), resistors=list(resistors))


def n_resistor(start=1.0, l=2.0, w=0.5, name="R1", left=Node("VSS", "rail"), right=Node("Y", "drain")):
    return Resistor(name, "N", start, l, left, right, w=w)


def shapes_of(cell, resistor, layer):
    return [shape for name, _, shape in cell.resistor_shapes(resistor) if name == layer]


def test_resistor_heads_and_implants_keep_the_kit_rules():
    resistor = n_resistor()
    cell = resistor_cell([resistor])
    (body,) = shapes_of(cell, resistor, "PolyRes")
    heads = shapes_of(cell, resistor, "GatPoly")
    (salblock,) = shapes_of(cell, resistor, "SalBlock")
    contacts = shapes_of(cell, resistor, "Cont")
    assert body[2] - body[0] == pytest.approx(resistor.l)
    assert body[3] - body[1] == pytest.approx(resistor.w)
    # SalBlock covers the body alone along x and reaches 0.2 um past its sides (Sal.c)
    assert (salblock[0], salblock[2]) == (body[0], body[2])
    assert (body[1] - salblock[1], salblock[3] - body[3]) == pytest.approx((0.2, 0.2))
    # each head contact lies 0.2 um from SalBlock (Rhi.d) and 0.07 um inside its poly (Cnt.d)
    assert body[0] - contacts[0][2] == pytest.approx(0.2)
    assert contacts[-1][0] - body[2] == pytest.approx(0.2)
    assert contacts[0][0] - heads[0][0] == pytest.approx(0.07)
    assert heads[1][2] - contacts[-1][2] == pytest.approx(0.07)
    # pSD, nSD and EXTBlock are one box 0.18 um around all the poly (Rhi.b, Rhi.c, Rhi.e)
    (psd,), (nsd,), (extblock,) = (shapes_of(cell, resistor, name) for name in ("pSD", "nSD", "EXTBlock"))
    assert psd == nsd == extblock
    assert (heads[0][0] - psd[0], body[1] - psd[1], psd[2] - heads[1][2], psd[3] - body[3]) == pytest.approx(
        (0.18, 0.18, 0.18, 0.18))


def test_resistor_bodies_lie_against_their_rails_by_the_template():
    t = TEMPLATE
    cell = resistor_cell([n_resistor(), Resistor("R2", "P", 1.0, 2.0, Node("VDD", "rail"), Node("Y", "drain"))])
    bottom, _ = cell._resistor_body(cell.resistors[0])
    _, top = cell._resistor_body(cell.resistors[1])
    # EXTB.c from the VSS tap's pSD, and Sal.d from the VDD tap's diffusion
    assert bottom == pytest.approx(t.vss_tap[1] + t.implant_overlap + 0.31 + 0.18)
    assert top == pytest.approx(t.vdd_tap[0] - 0.2 - 0.2)
    assert t.nmos_band[0] <= bottom and t.pmos_band[0] < top <= t.pmos_band[1]


def test_resistor_bulk_and_schematic_line_follow_the_band():
    n = n_resistor(l=3.0, left=Node("A", "drain"), right=Node("Y", "drain"))
    p = Resistor("R2", "P", 1.0, 2.5, Node("VDD", "rail"), Node("Y", "drain"))
    assert n.bulk == "VSS" and p.bulk == "VDD"
    assert n.spice_line() == "XR1 A Y VSS rhigh w=0.5e-6 l=3e-6"
    assert p.spice_line() == "XR2 VDD Y VDD rhigh w=0.5e-6 l=2.5e-6"


def test_resistor_width_and_length_at_the_least_are_accepted_and_below_refused():
    resistor_cell([n_resistor(w=0.5, l=0.5)])
    with pytest.raises(LayoutError, match="Rhi.a"):
        resistor_cell([n_resistor(w=0.495)])
    with pytest.raises(LayoutError, match="Rhi.f"):
        resistor_cell([n_resistor(l=0.495)])


def test_resistor_wider_than_its_band_allows_is_refused():
    t = TEMPLATE
    widest_n = round(t.nmos_band[1] - (t.vss_tap[1] + t.implant_overlap + 0.31 + 0.18), 3)
    widest_p = round(t.vdd_tap[0] - 0.4 - t.pmos_band[0], 3)
    resistor_cell([n_resistor(w=widest_n)])
    resistor_cell([Resistor("R1", "P", 1.0, 2.0, Node("VDD", "rail"), Node("Y", "drain"), w=widest_p)])
    with pytest.raises(LayoutError, match="does not fit the N band"):
        resistor_cell([n_resistor(w=widest_n + 0.005)])
    with pytest.raises(LayoutError, match="does not fit the P band"):
        resistor_cell([Resistor("R1", "P", 1.0, 2.0, Node("VDD", "rail"), Node("Y", "drain"), w=widest_p + 0.005)])


def test_resistor_implants_at_the_side_clearance_are_accepted_and_inside_refused():
    # the edge column's pSD ends 0.18 um into the cell, and EXTB.c asks 0.31 um more
    resistor_cell([n_resistor(start=0.82)])
    with pytest.raises(LayoutError, match="EXTB.c"):
        resistor_cell([n_resistor(start=0.815)])
    right = round(TEMPLATE.width(14) - 0.49 - 0.33, 3)
    resistor_cell([n_resistor(start=round(right - 0.56 - 2.0, 3))])
    with pytest.raises(LayoutError, match="EXTB.c"):
        resistor_cell([n_resistor(start=round(right - 0.56 - 2.0 + 0.005, 3))])


@pytest.mark.parametrize("order", [1, -1])
def test_resistors_closer_than_the_implant_space_are_refused_in_either_order(order):
    first = n_resistor(start=0.82, l=1.0)
    at = round(first.implant_span[1] + 0.31 + 0.33, 3)
    resistor_cell([first, n_resistor(start=at, l=1.0, name="R2")][::order])
    with pytest.raises(LayoutError, match="pSD.b and EXTB.b"):
        resistor_cell([first, n_resistor(start=at - 0.005, l=1.0, name="R2")][::order])


def test_resistor_beside_a_chain_keeps_the_psd_space_to_its_diffusion():
    chain = Chain("N", 0.54, [Node("VSS", "rail"), Gate("A", 0.5, "MN1"), Node("Y", "drain")])
    at = round(chain.end + 0.15 + 0.18 + 0.33, 3)
    resistor_cell([n_resistor(start=at)], chains=[chain])
    with pytest.raises(LayoutError, match="pSD.d"):
        resistor_cell([n_resistor(start=at - 0.005)], chains=[chain])


def test_resistor_heads_must_be_rail_or_drain_nodes_on_their_own_rail():
    with pytest.raises(LayoutError, match="to VSS only"):
        resistor_cell([n_resistor(left=Node("VDD", "rail"))])
    with pytest.raises(LayoutError, match="neither a rail nor a drain"):
        resistor_cell([n_resistor(right=Node("Y", "contact"))])
    with pytest.raises(LayoutError, match="neither a rail nor a drain"):
        resistor_cell([n_resistor(right=Gate("Y", 0.5, "MN1"))])
    with pytest.raises(LayoutError, match="not 'X'"):
        resistor_cell([Resistor("R1", "X", 1.0, 2.0, Node("VSS", "rail"), Node("Y", "drain"))])
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        resistor_cell([n_resistor(start=1.0025)])


def test_drain_heads_are_channel_terminals_and_rail_heads_are_not():
    resistor = n_resistor(left=Node("VSS", "rail"), right=Node("Y", "drain"))
    cell = resistor_cell([resistor])
    (terminal,) = cell.terminals()
    (contact,) = shapes_of(cell, resistor, "Cont")[1:]
    assert (terminal.net, terminal.side, terminal.kind, terminal.x) == ("Y", "N", "head", resistor.end)
    assert terminal.low == pytest.approx(contact[1] - 0.05)
    assert terminal.high == pytest.approx(contact[3] + 0.05)
    (strap,) = shapes_of(cell, resistor, "Metal1")
    assert strap[1] == pytest.approx(TEMPLATE.vss_rail[1] - 0.05)


def test_the_router_joins_a_drain_head_to_the_rest_of_its_net():
    chain = Chain("N", 0.54, [Node("VSS", "rail"), Gate("A", 0.5, "MN1"), Node("Y", "drain")])
    resistor = n_resistor(start=round(chain.end + 0.66, 3), left=Node("Y", "drain"), right=Node("VSS", "rail"))
    stubs, wires = resistor_cell([resistor], chains=[chain]).route()
    y, (left, right) = wires["Y"]
    assert left < chain.end and right > resistor.start
    head = [low for terminal, low, high in stubs if terminal.kind == "head"]
    assert head == [pytest.approx(TEMPLATE.nmos_band[0] + 0.19 + 0.25 - 0.13, abs=0.01)]


def test_a_stub_that_would_touch_a_strip_contact_is_refused():
    # a drain in the first column: its stub rises past the strip contact patch at x = 0.17
    def through(start):
        return Cell(name="clad_probe", sites=4, ports=["A", "Y", "VDD", "VSS"], pins=[],
                    chains=[Chain("N", start, [Node("Y", "drain"), Gate("A", 0.5, "MN1"), Node("VSS", "rail")]),
                            Chain("P", start, [Node("Y", "drain"), Gate("A", 0.5, "MP1"), Node("VDD", "rail")])])
    through(0.535).route()
    with pytest.raises(LayoutError, match="strip contact"):
        through(0.53).route()


def test_a_routed_net_finds_no_track_past_a_strip_contact():
    def mirror(start):
        return Cell(name="clad_probe", sites=6, ports=["VDD", "VSS"], pins=[],
                    chains=[Chain("N", start, [Node("B", "drain"), Gate("B", 0.5, "MN1"), Node("VSS", "rail")])])
    mirror(0.535).route()
    with pytest.raises(LayoutError, match="no assignment of channel tracks"):
        mirror(0.53).route()


def test_the_router_keeps_stubs_off_a_resistors_rail_strap():
    # the plan check keeps chains away, so the strap is put beside a drain after it
    chain = Chain("N", 0.54, [Node("VSS", "rail"), Gate("A", 0.5, "MN1"), Node("Y", "drain"),
                              Gate("A", 0.5, "MN2"), Node("VSS", "rail")])
    cell = resistor_cell([], chains=[chain], sites=8)
    cell.route()
    drain = chain.positions()[2][0]
    # the Y drain's stub is 0.21 um wide and the strap 0.16 um
    strap_x = round(drain + 0.105 + 0.18 + 0.08, 3)
    cell.resistors.append(n_resistor(start=strap_x, l=1.0, right=Node("VSS", "rail")))
    cell.route()
    cell.resistors[-1] = n_resistor(start=round(strap_x - 0.005, 3), l=1.0, right=Node("VSS", "rail"))
    with pytest.raises(LayoutError, match="rail strap"):
        cell.route()


def test_pins_keep_clear_of_a_resistors_rail_strap():
    resistor = n_resistor()
    strap_right = resistor.start + 0.08
    resistor_cell([resistor], pins=[Pin("A", ((strap_right + 0.18, 0.7, strap_right + 0.39, 1.6),))])
    with pytest.raises(LayoutError, match="rail strap on VSS"):
        resistor_cell([resistor], pins=[Pin("A", ((strap_right + 0.175, 0.7, strap_right + 0.385, 1.6),))])


# resistor frame case

RESISTOR_PLAN = ROOT / "tests" / "cases" / "clad_resistor_frame.py"


@pytest.fixture(scope="module")
def resistor_plan():
    return runpy.run_path(str(RESISTOR_PLAN))


def test_resistor_frame_schematic_gives_each_resistor_as_the_plan_does(resistor_plan):
    frame = resistor_plan["FRAME"]
    lines = (ROOT / "tests" / "cases" / f"{frame.name}.spice").read_text().splitlines()
    assert [line for line in lines if line.startswith("X") and " rhigh " in line] == [
        r.spice_line() for r in frame.resistors]
    assert any(" l=0.5u " in line for line in lines if line.startswith("XMN"))


def test_resistor_frame_keeps_the_template_nwell_and_draws_each_resistor(resistor_plan):
    frame = resistor_plan["FRAME"]
    layout = frame.draw()
    t = TEMPLATE
    (nwell,) = boxes(layout, "NWell")
    assert (nwell.left, nwell.bottom) == (-round(t.nwell_side_extension * NM), round(t.nwell_edge * NM))
    assert nwell.right == round((frame.width + t.nwell_side_extension) * NM)
    bodies = sorted((b.width() / NM, b.height() / NM) for b in boxes(layout, "PolyRes"))
    assert bodies == sorted((r.l, r.w) for r in frame.resistors)
    assert boxes(layout, "nSD") == boxes(layout, "EXTBlock")


EXTRACTED = """* extracted
.subckt clad_resistor_frame_14 A Y VDD VSS
X0 VDD Y VDD rhigh l=3u w=0.5u
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 Y b VSS rhigh l=2u w=0.5u
.ends clad_resistor_frame_14
"""


def test_extracted_resistors_matching_the_plan_pass(resistor_plan, tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(EXTRACTED)
    assert len(resistor_plan["check_extracted"](netlist)) == 2


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("X3 Y b VSS rhigh l=2u w=0.5u\n", ""),
    lambda text: text.replace("l=2u", "l=2.1u"),
    lambda text: text.replace("X0 VDD Y VDD", "X0 VDD Y VSS"),
    lambda text: text.replace("l=3u", "l=3furlong"),
])
def test_extracted_resistors_missing_or_unlike_the_plan_fail(resistor_plan, tmp_path, edit):
    netlist = tmp_path / "x.spice"
    netlist.write_text(edit(EXTRACTED))
    with pytest.raises(resistor_plan["ExtractedError"]):
        resistor_plan["check_extracted"](netlist)


def test_extracted_check_of_a_missing_netlist_fails(resistor_plan, tmp_path):
    assert resistor_plan["main"](["extracted", str(tmp_path / "none.spice")]) == 1

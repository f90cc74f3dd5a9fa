import math

import pytest

from clad import template
from clad.template import ROW_TEMPLATE, TEMPLATE, Template, TemplateError

KIT_TRACK_UM = 0.42
KIT_HEIGHT_UM = 3.78
BANDS = ("nmos_band", "lower_gate_row", "p_strip", "n_strip", "upper_gate_row", "pmos_band")


def build(**changes):
    values = dict(ROW_TEMPLATE)
    values.update(changes)
    return Template.from_values(values)


def refusal(**changes) -> str:
    with pytest.raises(TemplateError) as raised:
        build(**changes)
    return str(raised.value)


# the template as drawn

def test_height_is_whole_tracks_above_the_kit_cells():
    assert TEMPLATE.track_pitch == KIT_TRACK_UM
    tracks = TEMPLATE.height / KIT_TRACK_UM
    assert math.isclose(tracks, round(tracks), abs_tol=1e-9)
    assert round(tracks) == TEMPLATE.tracks
    assert TEMPLATE.height > KIT_HEIGHT_UM


def test_site_width():
    assert TEMPLATE.site_width == 0.48
    assert TEMPLATE.width(3) == pytest.approx(1.44)


@pytest.mark.parametrize("name", BANDS)
def test_band_lies_inside_the_cell(name):
    low, high = getattr(TEMPLATE, name)
    assert 0 < low < high < TEMPLATE.height


def test_bands_run_from_vss_to_vdd():
    edges = [edge for name in BANDS for edge in getattr(TEMPLATE, name)]
    assert edges == sorted(edges)
    assert TEMPLATE.p_strip[1] < TEMPLATE.nwell_edge < TEMPLATE.n_strip[0]


def test_rail_taps_are_centred_on_the_cell_edges():
    assert sum(TEMPLATE.vss_tap) == pytest.approx(0)
    assert sum(TEMPLATE.vdd_tap) / 2 == pytest.approx(TEMPLATE.height)


def test_tracks_lie_inside_the_cell():
    assert len(TEMPLATE.horizontal_tracks()) == TEMPLATE.tracks
    assert all(0 < y < TEMPLATE.height for y in TEMPLATE.horizontal_tracks())
    width = TEMPLATE.width(2)
    assert TEMPLATE.vertical_tracks(width) == pytest.approx([0.24, 0.72])


def test_site_lef():
    text = template.site_lef()
    assert f"SITE {TEMPLATE.site_name}\n" in text
    assert "SIZE 0.480 BY 6.300 ;" in text
    assert "SYMMETRY Y ;" in text
    committed = template.root() / "lef" / "clad_site.lef"
    if committed.exists():
        assert committed.read_text() == text


# refusals

def test_one_track_short_is_refused():
    message = refusal(tracks=14)
    assert "Act.b" in message


def test_one_track_short_with_a_shorter_pmos_band_is_accepted():
    assert build(tracks=14, pmos_band=(3.97, 5.40)).height == pytest.approx(5.88)


def test_kit_height_is_refused():
    assert "tracks" in refusal(tracks=9)


def test_value_off_grid_is_refused():
    assert "grid" in refusal(nwell_edge=2.913)


def test_value_on_grid_is_accepted():
    assert build(nwell_edge=2.905).nwell_edge == 2.905


def test_nwell_edge_over_the_n_strip_is_refused():
    assert "NW.e" in refusal(nwell_edge=2.915)


@pytest.mark.parametrize("name", ["p_strip", "nwell_edge", "tracks", "site_name"])
def test_missing_value_is_named(name):
    values = dict(ROW_TEMPLATE)
    del values[name]
    with pytest.raises(TemplateError, match=f"'{name}' is missing"):
        Template.from_values(values)


def test_unknown_value_is_named():
    with pytest.raises(TemplateError, match="'rail_spacing' is unknown"):
        Template.from_values({**ROW_TEMPLATE, "rail_spacing": 0.2})


@pytest.mark.parametrize("name, value", [
    ("nwell_edge", "2.91"),
    ("rail_width", None),
    ("nmos_band", [0.48, 1.00, 1.78]),
    ("pmos_band", ("3.97", 5.82)),
    ("tracks", 15.0),
    ("tracks", True),
    ("site_name", "Clad Site"),
    ("rail_tap_width", math.nan),
])
def test_garbled_value_is_named(name, value):
    assert f"'{name}'" in refusal(**{name: value})


@pytest.mark.parametrize("name, value", [("nmos_band", 0.48), ("nwell_edge", (2.90, 3.00))])
def test_value_of_the_wrong_shape_is_named(name, value):
    assert f"{name}" in refusal(**{name: value})


def test_band_running_downwards_is_refused():
    assert "upwards" in refusal(nmos_band=(1.78, 0.48))


def test_first_plan_side_psd_is_refused():
    assert "pSD.a" in refusal(side_psd_extension=0.03)


def test_template_side_psd_is_accepted():
    assert build(side_psd_extension=0.16).side_psd_extension == 0.16


def test_first_plan_rail_taps_are_refused():
    message = refusal(rail_tap_width=0.36)
    assert "pSD.j" in message or "pSD.i" in message


def test_rail_taps_too_narrow_for_a_contact_are_refused():
    assert "Cnt.c" in refusal(rail_tap_width=0.28)


def test_nwell_short_of_the_vdd_tap_is_refused():
    assert "NW.e" in refusal(nwell_top_extension=0.385)


def test_nwell_just_enclosing_the_vdd_tap_is_accepted():
    assert build(nwell_top_extension=0.39).nwell_top == pytest.approx(6.69)


def test_device_clearance_just_inside_psd_d_is_accepted():
    assert build(device_side_clearance=0.34).device_side_clearance == 0.34


def test_device_clearance_past_psd_d_is_refused():
    assert "pSD.d" in refusal(device_side_clearance=0.335)


def test_pmos_band_too_close_to_the_vdd_tap_for_psd_is_refused():
    assert "pSD.i" in refusal(pmos_band=(3.97, 5.88))

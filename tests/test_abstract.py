import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from clad.abstract import HEADER, SITE_FILE, AbstractError, macro_lef, write_library
from clad.template import KIT_TRACKS, LAYERS, TEMPLATE, root, site_lef

DBU = 0.001
PROBE = "clad_probe_4"
PROBE_PINS = {PROBE: {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL")}}
WIDTH = TEMPLATE.width(4)
PROBE_LABELS = {"A": (0.60, 1.50), "Y": (1.30, 2.00)}
FLOP_LABELS = {"D": (0.60, 1.50), "CLK": (0.60, 3.50), "Q": (1.30, 2.00)}


def box(left, bottom, right, top):
    return db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU))


def label(text, x, y):
    return db.Text(text, db.Trans(round(x / DBU), round(y / DBU)))


def probe_layout(name=PROBE, signal_labels=PROBE_LABELS):
    """Four sites with both rails, a pin on 8/2, a pin of bare metal, an L-shaped wire and a Metal2 wire."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    shapes = {key: cell.shapes(layout.layer(*LAYERS[key])) for key in LAYERS}
    shapes["prBoundary"].insert(box(0, 0, WIDTH, TEMPLATE.height))
    for rail, text in ((TEMPLATE.vss_rail, "VSS"), (TEMPLATE.vdd_rail, "VDD")):
        shapes["Metal1"].insert(box(0, rail[0], WIDTH, rail[1]))
        shapes["Metal1.pin"].insert(box(0, rail[0], WIDTH, rail[1]))
        shapes["Metal1.label"].insert(label(text, WIDTH / 2, sum(rail) / 2))
    # stub hanging from the VDD rail, outside the pin shape
    shapes["Metal1"].insert(box(0.30, 5.00, 0.50, TEMPLATE.vdd_rail[0]))
    shapes["Metal1"].insert(box(0.50, 1.00, 0.70, 2.50))
    shapes["Metal1.pin"].insert(box(0.50, 1.00, 0.70, 2.50))
    shapes["Metal1"].insert(box(1.20, 1.00, 1.40, 4.00))
    shapes["Metal1"].insert(box(0.50, 3.00, 0.70, 4.50))
    shapes["Metal1"].insert(box(0.50, 4.30, 1.00, 4.50))
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(box(0.24, 2.00, 1.68, 2.20))
    for text, (x, y) in signal_labels.items():
        shapes["Metal1.label"].insert(label(text, x, y))
    return layout, cell


def write_gds(layout, directory, name=PROBE):
    path = Path(directory) / f"{name}.gds"
    layout.write(str(path))
    return path


def run_cli(gds_dir, lef_dir):
    return subprocess.run([sys.executable, "-m", "clad.abstract", str(gds_dir), str(lef_dir)],
                          cwd=root(), capture_output=True, text=True)


def parse_lef(text):
    macro = {"pins": {}, "obs": {}}
    pin = None
    rects = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0] == "#":
            continue
        if words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] in ("SITE", "SYMMETRY", "ORIGIN", "FOREIGN", "CLASS") and "MACRO" in macro:
            macro[words[0].lower()] = " ".join(words[1:])
        elif words[0] == "MACRO":
            macro["MACRO"] = words[1]
        elif words[0] == "PIN":
            pin = macro["pins"].setdefault(words[1], {"rects": []})
        elif words[0] in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[words[0].lower()] = words[1]
        elif words[0] == "OBS":
            pin = None
            rects = macro["obs"]
        elif words[0] == "LAYER" and rects is not None:
            layer = rects.setdefault(words[1], [])
        elif words[0] == "LAYER":
            assert words[1] == "Metal1"
        elif words[0] == "RECT":
            rect = tuple(float(word) for word in words[1:5])
            (layer if rects is not None else pin["rects"]).append(rect)
        elif words[0] == "END" and pin is not None and len(words) == 2 and words[1] in macro["pins"]:
            pin = None
    return macro


def area(rects):
    return sum((right - left) * (top - bottom) for left, bottom, right, top in rects)


def test_probe_cell_abstract(tmp_path):
    layout, _ = probe_layout()
    text = macro_lef(write_gds(layout, tmp_path), PROBE_PINS)
    assert text.splitlines()[0] == HEADER
    assert "VERSION 5.8 ;" in text
    assert 'BUSBITCHARS "[]" ;' in text and 'DIVIDERCHAR "/" ;' in text
    macro = parse_lef(text)
    assert macro["MACRO"] == PROBE
    assert macro["size"] == (WIDTH, TEMPLATE.height)
    assert macro["site"] == TEMPLATE.site_name
    assert macro["symmetry"] == "X Y"
    assert macro["origin"] == "0 0"
    assert macro["foreign"] == f"{PROBE} 0 0"
    assert macro["class"] == "CORE"

    pins = macro["pins"]
    assert set(pins) == {"A", "Y", "VDD", "VSS"}
    assert pins["A"] == {"direction": "INPUT", "use": "SIGNAL", "rects": [(0.5, 1.0, 0.7, 2.5)]}
    assert pins["Y"] == {"direction": "OUTPUT", "use": "SIGNAL", "rects": [(1.2, 1.0, 1.4, 4.0)]}
    assert pins["VSS"] == {"direction": "INOUT", "use": "GROUND", "shape": "ABUTMENT",
                           "rects": [(0.0, TEMPLATE.vss_rail[0], WIDTH, TEMPLATE.vss_rail[1])]}
    assert pins["VDD"] == {"direction": "INOUT", "use": "POWER", "shape": "ABUTMENT",
                           "rects": [(0.0, TEMPLATE.vdd_rail[0], WIDTH, TEMPLATE.vdd_rail[1])]}

    obs = macro["obs"]
    assert obs["Metal2"] == [(0.24, 2.0, 1.68, 2.2)]
    assert (0.3, 5.0, 0.5, TEMPLATE.vdd_rail[0]) in obs["Metal1"]
    # the L-shaped wire comes out as two rectangles of its own area
    wire = [rect for rect in obs["Metal1"] if rect[1] >= 3.0 and rect[3] <= 4.5]
    assert len(wire) == 2
    assert area(wire) == pytest.approx(0.2 * 1.5 + 0.3 * 0.2)
    assert len(obs["Metal1"]) == 3


def test_coordinates_have_three_decimals(tmp_path):
    layout, _ = probe_layout()
    text = macro_lef(write_gds(layout, tmp_path), PROBE_PINS)
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words and words[0] in ("RECT", "SIZE"):
            numbers = [word for word in words[1:] if word != "BY"]
            assert all(len(number.split(".")[1]) == 3 for number in numbers), line


def test_label_in_a_subcell_is_found(tmp_path):
    layout, cell = probe_layout(signal_labels={"Y": PROBE_LABELS["Y"]})
    child = layout.create_cell("clad_probe_label")
    child.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(label("A", 0, 0))
    x, y = PROBE_LABELS["A"]
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(round(x / DBU), round(y / DBU))))
    gds = write_gds(layout, tmp_path)
    assert parse_lef(macro_lef(gds, PROBE_PINS))["pins"]["A"]["rects"] == [(0.5, 1.0, 0.7, 2.5)]


def test_library_from_the_command_line(tmp_path):
    gds_dir, lef_dir = tmp_path / "gds", tmp_path / "lef"
    gds_dir.mkdir()
    write_gds(probe_layout("clad_tspcdff_1", FLOP_LABELS)[0], gds_dir, "clad_tspcdff_1")
    write_gds(probe_layout("clad_frame_4", {})[0], gds_dir, "clad_frame_4")

    result = run_cli(gds_dir, lef_dir)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in lef_dir.iterdir()) == ["clad_frame_4.lef", SITE_FILE, "clad_tspcdff_1.lef"]
    assert (lef_dir / SITE_FILE).read_text() == site_lef()

    flop = parse_lef((lef_dir / "clad_tspcdff_1.lef").read_text())
    pins = flop["pins"]
    assert (pins["D"]["direction"], pins["D"]["use"]) == ("INPUT", "SIGNAL")
    assert (pins["CLK"]["direction"], pins["CLK"]["use"]) == ("INPUT", "CLOCK")
    assert (pins["Q"]["direction"], pins["Q"]["use"]) == ("OUTPUT", "SIGNAL")
    assert len(pins["CLK"]["rects"]) == 2
    assert area(pins["CLK"]["rects"]) == pytest.approx(0.2 * 1.5 + 0.3 * 0.2)
    assert flop["obs"]["Metal1"] == [(0.3, 5.0, 0.5, TEMPLATE.vdd_rail[0])]

    frame = parse_lef((lef_dir / "clad_frame_4.lef").read_text())
    assert set(frame["pins"]) == {"VDD", "VSS"}
    assert len(frame["obs"]["Metal1"]) == 5


def assert_refused(tmp_path, layout, *words, name=PROBE):
    gds_dir, lef_dir = tmp_path / "gds", tmp_path / "lef"
    gds_dir.mkdir(exist_ok=True)
    gds = write_gds(layout, gds_dir, name)
    with pytest.raises(AbstractError) as error:
        write_library(gds_dir, lef_dir, PROBE_PINS)
    message = str(error.value)
    assert str(gds) in message
    for word in words:
        assert word in message
    assert not lef_dir.exists() or not list(lef_dir.iterdir())
    return message


def test_no_boundary_is_refused(tmp_path):
    layout, cell = probe_layout()
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).clear()
    assert_refused(tmp_path, layout, "no prBoundary", "189/4")


def test_label_without_metal_is_refused(tmp_path):
    layout, cell = probe_layout()
    cell.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(label("A", 1.00, 3.50))
    assert_refused(tmp_path, layout, "label A", "(1.000, 3.500)", "no Metal1")


def test_wrong_height_is_refused(tmp_path):
    layout, cell = probe_layout()
    boundary = cell.shapes(layout.layer(*LAYERS["prBoundary"]))
    boundary.clear()
    kit_height = KIT_TRACKS * TEMPLATE.track_pitch
    boundary.insert(box(0, 0, WIDTH, kit_height))
    assert_refused(tmp_path, layout, PROBE, f"{kit_height:.3f} um high", f"{TEMPLATE.height:.3f}")


def test_partial_site_width_is_refused(tmp_path):
    layout, cell = probe_layout()
    boundary = cell.shapes(layout.layer(*LAYERS["prBoundary"]))
    boundary.clear()
    boundary.insert(box(0, 0, WIDTH + TEMPLATE.site_width / 2, TEMPLATE.height))
    assert_refused(tmp_path, layout, "not a whole number", TEMPLATE.site_name)


def test_rail_outside_pin_shape_is_refused(tmp_path):
    layout, cell = probe_layout()
    pins = cell.shapes(layout.layer(*LAYERS["Metal1.pin"]))
    for shape in list(pins.each()):
        if shape.box.bottom < 0:
            pins.erase(shape)
    pins.insert(box(0, TEMPLATE.vss_rail[0], WIDTH / 2, TEMPLATE.vss_rail[1]))
    assert_refused(tmp_path, layout, "pin VSS does not cover its rail")


def test_unlisted_label_is_refused(tmp_path):
    layout, cell = probe_layout()
    cell.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(label("B", 0.60, 3.50))
    assert_refused(tmp_path, layout, "label B is not a pin")


def test_missing_pin_label_is_refused(tmp_path):
    layout, cell = probe_layout()
    labels = cell.shapes(layout.layer(*LAYERS["Metal1.label"]))
    for shape in list(labels.each()):
        if shape.text_string == "Y":
            labels.erase(shape)
    assert_refused(tmp_path, layout, "no Metal1 label for pin Y")


def test_two_pins_on_one_shape_are_refused(tmp_path):
    layout, cell = probe_layout()
    cell.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(label("A", 1.30, 3.00))
    assert_refused(tmp_path, layout, "labels A and Y sit on the same Metal1 shape")


def test_unknown_cell_is_refused(tmp_path):
    gds_dir, lef_dir = tmp_path / "gds", tmp_path / "lef"
    gds_dir.mkdir()
    layout, _ = probe_layout()
    gds = write_gds(layout, gds_dir)
    result = run_cli(gds_dir, lef_dir)
    assert result.returncode != 0
    assert str(gds) in result.stderr and f"cell {PROBE} is unknown" in result.stderr
    assert not lef_dir.exists() or not list(lef_dir.iterdir())


def test_top_cell_must_match_the_file_name(tmp_path):
    layout, _ = probe_layout("clad_other_4")
    assert_refused(tmp_path, layout, f"one top cell named {PROBE}", "clad_other_4")


def test_garbled_gds_is_refused_and_leaves_no_lef(tmp_path):
    gds_dir, lef_dir = tmp_path / "gds", tmp_path / "lef"
    gds_dir.mkdir()
    lef_dir.mkdir()
    write_gds(probe_layout("clad_frame_4", {})[0], gds_dir, "clad_frame_4")
    garbled = gds_dir / "clad_tspcdff_1.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))

    result = run_cli(gds_dir, lef_dir)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert "not a GDS file" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(lef_dir.iterdir()) == []


def test_truncated_gds_is_refused(tmp_path):
    layout, _ = probe_layout()
    gds = write_gds(layout, tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    with pytest.raises(AbstractError, match="no ENDLIB record"):
        macro_lef(gds, PROBE_PINS)


def test_corrupt_record_is_refused(tmp_path):
    layout, _ = probe_layout()
    gds = write_gds(layout, tmp_path)
    data = bytearray(gds.read_bytes())
    # the record after HEADER claims more bytes than the file holds
    data[6:8] = b"\xff\xf0"
    gds.write_bytes(bytes(data))
    with pytest.raises(AbstractError, match="not a readable GDS file"):
        macro_lef(gds, PROBE_PINS)


def test_empty_directory_is_refused(tmp_path):
    result = run_cli(tmp_path, tmp_path / "lef")
    assert result.returncode != 0
    assert "no GDS files" in result.stderr

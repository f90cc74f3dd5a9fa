from __future__ import annotations

import argparse
import dataclasses
import importlib
import math
import pkgutil
import runpy
import sys
from pathlib import Path

import klayout.db as kdb

from clad.files import write_atomically
from clad.layout import Cell
from clad.template import LAYERS, root

SOURCE = "clad/strike.py"
RULE = "STRIKE.1"
SPACING_UM = 2.0
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# The kit's poly resistor, called as a subcircuit with its two ends and its bulk. The
# match compares w and l within RESISTOR_TOLERANCE, as signoff's LVS does. The sheet
# resistance only turns w and l into R on both sides and takes no part in the match.
RESISTOR_MODELS = ("rhigh",)
RESISTOR_TOLERANCE = 0.01
RHIGH_SHEET_OHM = 1360.0
DIFFUSION_TERMINALS = ("S", "D")


class StrikeError(RuntimeError):
    """A cell cannot be checked against STRIKE.1."""


@dataclasses.dataclass(frozen=True)
class Spacing:
    first: str
    second: str
    distance_um: float
    # a nearest point on each net's diffusion, in um
    near: tuple[tuple[float, float], tuple[float, float]]

    @property
    def margin_um(self) -> float:
        return round(self.distance_um - SPACING_UM, 3)

    @property
    def violates(self) -> bool:
        return self.distance_um < SPACING_UM


@dataclasses.dataclass
class CellCheck:
    cell: str
    # (net, net) of every protected pair, or None while the cell has no valid pair list
    pairs: list | None = None
    spacings: list = dataclasses.field(default_factory=list)
    errors: list = dataclasses.field(default_factory=list)

    @property
    def violations(self) -> list:
        return [spacing for spacing in self.spacings if spacing.violates]


# pair lists


def _pairs_of(namespace: dict, source: str) -> dict:
    pairs = namespace.get("PROTECTED_PAIRS")
    if pairs is None:
        return {}
    if isinstance(pairs, dict):
        return dict(pairs)
    cells = [value.name for value in namespace.values() if isinstance(value, Cell)]
    if len(cells) != 1:
        raise StrikeError(f"{source}: PROTECTED_PAIRS is one list for {len(cells)} cells, so it must be"
                          " a dict of cell name to pair list")
    return {cells[0]: pairs}


def pair_lists(package: str = "clad.cells") -> dict:
    """Protected pairs of every cell, read from the generator modules of the package."""
    found = {}
    for module_info in pkgutil.iter_modules(importlib.import_module(package).__path__):
        module = importlib.import_module(f"{package}.{module_info.name}")
        found.update(_pairs_of(vars(module), module.__name__))
    return found


def read_pair_file(path: Path) -> dict:
    if not path.is_file():
        raise StrikeError(f"{path}: no such pair file")
    return _pairs_of(runpy.run_path(str(path)), str(path))


def _check_pair_list(cell: str, pairs) -> list:
    if not isinstance(pairs, (list, tuple)):
        raise StrikeError(f"{cell}: the pair list is a {type(pairs).__name__}, not a list")
    checked = []
    for entry in pairs:
        if (not isinstance(entry, (list, tuple)) or len(entry) != 3
                or not all(isinstance(part, str) and part.strip() for part in entry)):
            raise StrikeError(f"{cell}: protected pair {entry!r} is not (net, net, reason)")
        first, second, _ = entry
        if first.upper() == second.upper():
            raise StrikeError(f"{cell}: protected pair {first}, {second} names one net twice")
        checked.append((first, second))
    return checked


# geometry


def _point_to_segment(point, start, end):
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    foot = (ax + t * dx, ay + t * dy)
    return math.hypot(px - foot[0], py - foot[1]), foot


def _edge_ends(edge: kdb.Edge):
    return (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def polygon_distance(first: kdb.Polygon, second: kdb.Polygon):
    """Least edge-to-edge distance in database units, and a nearest point on each polygon."""
    overlap = kdb.Region(first) & kdb.Region(second)
    if not overlap.is_empty():
        centre = overlap.bbox().center()
        return 0.0, (centre.x, centre.y), (centre.x, centre.y)
    best = None
    for edge_a in first.each_edge():
        for edge_b in second.each_edge():
            if edge_a.intersects(edge_b):
                point = edge_a.intersection_point(edge_b) or edge_a.p1
                return 0.0, (point.x, point.y), (point.x, point.y)
            a1, a2 = _edge_ends(edge_a)
            b1, b2 = _edge_ends(edge_b)
            for point, start, end, on_first in ((a1, b1, b2, True), (a2, b1, b2, True),
                                                (b1, a1, a2, False), (b2, a1, a2, False)):
                distance, foot = _point_to_segment(point, start, end)
                if best is None or distance < best[0]:
                    best = (distance, point, foot) if on_first else (distance, foot, point)
    return best


def least_distance(first: list, second: list):
    """Least distance between any polygon of one list and any of the other, with its nearest points."""
    if not first or not second:
        raise StrikeError("least distance asked between an empty set of diffusion and another")
    best = None
    for polygon_a in first:
        for polygon_b in second:
            found = polygon_distance(polygon_a, polygon_b)
            if best is None or found[0] < best[0]:
                best = found
    return best


# schematic


class _SchematicReader(kdb.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS models and rhigh, called as subcircuits in cells/*.spice, as devices."""

    def wants_subcircuit(self, name):
        return name.lower() in MODELS + RESISTOR_MODELS

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "X" and model.lower() in RESISTOR_MODELS:
            return self._resistor(circuit, f"{element}{name}", name, model.lower(), nets, parameters)
        if element != "X" or model.lower() not in MODELS:
            return super().element(circuit, element, name, model, value, nets, parameters)
        label = f"{element}{name}"
        if len(nets) != 4:
            self.error(f"{label} has {len(nets)} terminals, a {model.lower()} has four")
        for key in ("W", "L", "M", "NG"):
            if key in parameters and not isinstance(parameters[key], float):
                self.error(f"{label} gives {key.lower()} = {parameters[key]}, which is not a number")
        for key in ("M", "NG"):
            if parameters.get(key, 1.0) != 1.0:
                self.error(f"{label} has {key.lower()} = {parameters[key]:g}, and only 1 is read")
        if "W" not in parameters or "L" not in parameters:
            self.error(f"{label} gives no w or no l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.lower())
        if device_class is None:
            device_class = kdb.DeviceClassMOS4Transistor()
            device_class.name = model.lower()
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters["W"] * 1e6)
        device.set_parameter("L", parameters["L"] * 1e6)
        return True

    def _resistor(self, circuit, label, name, model, nets, parameters):
        if len(nets) != 3:
            self.error(f"{label} has {len(nets)} terminals, an {model} has two ends and a bulk")
        for key in ("W", "L", "M"):
            if key in parameters and not isinstance(parameters[key], float):
                self.error(f"{label} gives {key.lower()} = {parameters[key]}, which is not a number")
        if parameters.get("M", 1.0) != 1.0:
            self.error(f"{label} has m = {parameters['M']:g}, and only 1 is read")
        if "W" not in parameters or "L" not in parameters:
            self.error(f"{label} gives no w or no l")
        if parameters["W"] <= 0 or parameters["L"] <= 0:
            self.error(f"{label} gives a w or an l that is not positive")
        device_class = _resistor_class(circuit.netlist(), model)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("A", "B", "W"), nets):
            device.connect_terminal(terminal, net)
        w, l = parameters["W"] * 1e6, parameters["L"] * 1e6
        device.set_parameter("W", w)
        device.set_parameter("L", l)
        device.set_parameter("R", RHIGH_SHEET_OHM * l / w)
        return True


def _resistor_class(netlist: kdb.Netlist, model: str) -> kdb.DeviceClass:
    device_class = netlist.device_class_by_name(model)
    if device_class is None:
        device_class = kdb.DeviceClassResistorWithBulk()
        device_class.name = model
        netlist.add(device_class)
    _compare_size(device_class)
    return device_class


def _compare_size(device_class: kdb.DeviceClass):
    # R is a primary parameter, which the comparer would otherwise hold to exact equality
    compare = kdb.EqualDeviceParameters.ignore(device_class.parameter_id("R"))
    for name in ("W", "L"):
        compare += kdb.EqualDeviceParameters(device_class.parameter_id(name), 0.0, RESISTOR_TOLERANCE)
    device_class.equal_parameters = compare


def read_schematic(path: Path, cell: str) -> kdb.Netlist:
    if not path.is_file():
        raise StrikeError(f"{cell}: no schematic at {path}")
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(_SchematicReader()))
    except RuntimeError as error:
        raise StrikeError(f"{cell}: cannot read {path}: {_first_line(error)}") from None
    if netlist.circuit_by_name(cell) is None:
        raise StrikeError(f"{cell}: {path} has no subcircuit {cell}")
    return netlist


# layout


def read_layout(path: Path, cell: str) -> kdb.Layout:
    if not path.is_file():
        raise StrikeError(f"{cell}: no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StrikeError(f"{cell}: cannot read {path}: {_first_line(error)}") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise StrikeError(f"{cell}: {path} holds the top cells {', '.join(tops) or 'none'}, not {cell} alone")
    layout.top_cell().flatten(True)
    return layout


def extract(layout: kdb.Layout) -> kdb.LayoutVsSchematic:
    top = layout.top_cell()
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return lvs.make_layer(layout.layer(*LAYERS[name]), name)

    activ = drawn("Activ")
    poly = drawn("GatPoly")
    polyres = drawn("PolyRes")
    contact = drawn("Cont")
    metal1 = drawn("Metal1")
    via1 = drawn("Via1")
    metal2 = drawn("Metal2")
    psd = drawn("pSD")
    nwell = drawn("NWell")
    labels = lvs.make_text_layer(layout.layer(*LAYERS["Metal1.label"]), "Metal1.label")

    # derived layers
    pactiv = activ & psd
    nactiv = activ - psd
    ngate = (nactiv & poly) - nwell
    pgate = pactiv & poly & nwell
    ndiffusion = nactiv - nwell - poly
    pdiffusion = (pactiv & nwell) - poly
    ntap = (nactiv & nwell) - poly
    ptap = pactiv - nwell - poly
    # An rhigh body is drawn on PolyRes and its heads on GatPoly beyond it. Poly under
    # PolyRes is cut from the wiring, so that a body drawn on both layers cannot join its ends.
    wiring = poly - polyres
    # The substrate is everything outside NWell, so it is cut from a box around the
    # cell rather than drawn.
    substrate = kdb.Region(top.bbox().enlarged(1000)) - nwell
    well_body = polyres & nwell
    substrate_body = polyres - nwell
    for region, name in ((ngate, "ngate"), (pgate, "pgate"), (ndiffusion, "ndiffusion"),
                         (pdiffusion, "pdiffusion"), (ntap, "ntap"), (ptap, "ptap"), (substrate, "substrate"),
                         (wiring, "wiring"), (well_body, "well_body"), (substrate_body, "substrate_body")):
        lvs.register(region, name)

    # devices
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                        {"SD": ndiffusion, "G": ngate, "tS": ndiffusion, "tD": ndiffusion, "tG": wiring,
                         "W": substrate})
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                        {"SD": pdiffusion, "G": pgate, "tS": pdiffusion, "tD": pdiffusion, "tG": wiring,
                         "W": nwell})
    # a resistor's bulk is the well or the substrate under its body
    for model in RESISTOR_MODELS:
        for bulk, resistor in ((nwell, well_body), (substrate, substrate_body)):
            lvs.extract_devices(kdb.DeviceExtractorResistorWithBulk(model, RHIGH_SHEET_OHM),
                                {"R": resistor, "C": wiring, "W": bulk})

    # connectivity
    for region in (ndiffusion, pdiffusion, ntap, ptap, wiring, contact, metal1, via1, metal2, nwell, substrate):
        lvs.connect(region)
    for region in (ndiffusion, pdiffusion, ntap, ptap, wiring):
        lvs.connect(region, contact)
    lvs.connect(contact, metal1)
    lvs.connect(metal1, via1)
    lvs.connect(via1, metal2)
    lvs.connect(metal1, labels)
    lvs.connect(ntap, nwell)
    lvs.connect(ptap, substrate)
    lvs.extract_netlist()

    netlist = lvs.netlist()
    for model in RESISTOR_MODELS:
        device_class = netlist.device_class_by_name(model)
        if device_class is not None:
            _compare_size(device_class)
    circuit = netlist.circuit_by_name(top.name)
    # make_top_level_pins skips a net with no device on it, which would leave the
    # rails of the tap and fill cells without pins, so every labelled net gets one here.
    if circuit.pin_count() == 0:
        for net in list(circuit.each_net()):
            if net.name:
                circuit.connect_pin(circuit.create_pin(net.name), net)
    return lvs


def _mismatch(lvs: kdb.LayoutVsSchematic) -> str:
    xref = lvs.xref()
    failed = (kdb.NetlistCrossReference.Mismatch, kdb.NetlistCrossReference.NoMatch)
    parts = []
    for circuits in xref.each_circuit_pair():
        if circuits.first() is None or circuits.second() is None:
            side = "layout" if circuits.first() is not None else "schematic"
            parts.append(f"the {side} circuit {(circuits.first() or circuits.second()).name} has no partner")
            continue
        for kind, pairs in (("nets", xref.each_net_pair(circuits)), ("devices", xref.each_device_pair(circuits))):
            names = [f"{_name(pair.first())}/{_name(pair.second())}" for pair in pairs if pair.status() in failed]
            if names:
                shown = ", ".join(names[:8]) + (f" and {len(names) - 8} more" if len(names) > 8 else "")
                parts.append(f"{kind} unmatched (layout/schematic) {shown}")
    return ", ".join(parts) or "the comparer names no net or device"


def _name(item) -> str:
    if item is None:
        return "none"
    return item.expanded_name()


def _unpaired(lvs: kdb.LayoutVsSchematic) -> list:
    # The comparer calls a schematic pin or net with no layout partner a match,
    # so a cell without labels would pass. These are listed as a mismatch instead.
    xref = lvs.xref()
    found = []
    for circuits in xref.each_circuit_pair():
        if circuits.first() is None or circuits.second() is None:
            continue
        found += [f"pin {pair.second().name()}" for pair in xref.each_pin_pair(circuits)
                  if pair.first() is None and pair.second() is not None]
        found += [f"net {pair.second().name}" for pair in xref.each_net_pair(circuits)
                  if pair.first() is None and pair.second() is not None]
    return found


def net_diffusion(lvs: kdb.LayoutVsSchematic, net: kdb.Net) -> list:
    region = kdb.Region()
    for terminal in net.each_terminal():
        if terminal.device().device_class().name not in MODELS:
            continue
        if terminal.terminal_def().name not in DIFFUSION_TERMINALS:
            continue
        for shapes in lvs.shapes_of_terminal(terminal).values():
            region += shapes
    region.merge()
    return list(region.each())


def schematic_nets(lvs: kdb.LayoutVsSchematic, cell: str) -> dict:
    """Layout net and match status of every schematic net, keyed by the name in upper case."""
    xref = lvs.xref()
    found = {}
    for circuits in xref.each_circuit_pair():
        if circuits.first() is None or circuits.first().name != cell:
            continue
        for pair in xref.each_net_pair(circuits):
            if pair.second() is not None and pair.first() is not None:
                found[pair.second().name.upper()] = (pair.first(), pair.status())
    return found


# the check


def check_cell(gds: Path, pairs, schematic: Path) -> CellCheck:
    cell = gds.stem
    result = CellCheck(cell)
    try:
        if pairs is None:
            raise StrikeError(f"{cell}: no pair list in its generator module")
        checked = _check_pair_list(cell, pairs)
        result.pairs = checked
        layout = read_layout(gds, cell)
        reference = read_schematic(schematic, cell)
        try:
            lvs = extract(layout)
            lvs.reference = reference
            matched = lvs.compare(kdb.NetlistComparer())
        except RuntimeError as error:
            raise StrikeError(f"{cell}: extraction or compare stopped: {_first_line(error)}") from None
        if not matched:
            raise StrikeError(f"{cell}: the layout does not match {schematic}: {_mismatch(lvs)}")
        unpaired = _unpaired(lvs)
        if unpaired:
            raise StrikeError(f"{cell}: the layout does not match {schematic}: schematic"
                              f" {', '.join(unpaired)} have no partner in the layout")
        nets = schematic_nets(lvs, cell)
        dbu = lvs.internal_layout().dbu
        diffusion = {}
        for first, second in checked:
            for name in (first, second):
                if name.upper() in diffusion:
                    continue
                if name.upper() not in nets:
                    result.errors.append(f"{cell}: protected net {name} is not a net of {schematic}")
                    diffusion[name.upper()] = []
                    continue
                net, status = nets[name.upper()]
                if status != kdb.NetlistCrossReference.Match:
                    result.errors.append(f"{cell}: protected net {name} was matched to the layout"
                                         " only by an ambiguous guess, so its diffusion is not known")
                    diffusion[name.upper()] = []
                    continue
                pieces = net_diffusion(lvs, net)
                if not pieces:
                    result.errors.append(f"{cell}: protected net {name} has no source or drain diffusion"
                                         " in the layout")
                diffusion[name.upper()] = pieces
            if diffusion[first.upper()] and diffusion[second.upper()]:
                distance, near_first, near_second = least_distance(diffusion[first.upper()],
                                                                   diffusion[second.upper()])
                near = tuple((round(x * dbu, 3), round(y * dbu, 3)) for x, y in (near_first, near_second))
                result.spacings.append(Spacing(first, second, round(distance * dbu, 6), near))
    except StrikeError as error:
        result.errors.append(str(error))
    return result


def check_cells(gds_paths: list, pairs: dict, schematics: Path) -> list:
    return [check_cell(path, pairs.get(path.stem), schematics / f"{path.stem}.spice") for path in gds_paths]


# report


def violation_lines(checks: list) -> list:
    lines = []
    for check in checks:
        for spacing in check.violations:
            (x1, y1), (x2, y2) = spacing.near
            lines.append(f"{RULE} violation: {check.cell} pair {spacing.first}, {spacing.second} is"
                         f" {spacing.distance_um:.3f} um apart, {-spacing.margin_um:.3f} um short of"
                         f" {SPACING_UM:.3f} um, nearest at ({x1:.3f}, {y1:.3f}) and ({x2:.3f}, {y2:.3f}) um")
    return lines


def error_lines(checks: list) -> list:
    return [f"{RULE} error: {error}" for check in checks for error in check.errors]


def report(checks: list, schematics: Path) -> str:
    rows = [("cell", "pair", "distance_um", "margin_um")]
    for check in sorted(checks, key=lambda check: check.cell):
        measured = {(spacing.first, spacing.second): spacing for spacing in check.spacings}
        if check.pairs is None:
            rows.append((check.cell, "not checked", "", ""))
            continue
        if not check.pairs:
            rows.append((check.cell, "none", "", ""))
            continue
        for first, second in check.pairs:
            spacing = measured.get((first, second))
            if spacing is None:
                rows.append((check.cell, f"{first} {second}", "not measured", ""))
            else:
                rows.append((check.cell, f"{first} {second}", f"{spacing.distance_um:.3f}",
                             f"{spacing.margin_um:+.3f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    table = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    violations = violation_lines(checks)
    errors = error_lines(checks)
    measured = sum(len(check.spacings) for check in checks)
    lines = [
        f"# generated by {SOURCE} from the cells' GDS and their schematics in {_shown(schematics)}",
        f"rule {RULE}: source and drain diffusion of the two nets of a protected pair at least"
        f" {SPACING_UM:.3f} um apart",
        "",
        *table,
        "",
        *violations,
        *errors,
        f"result: {measured} pairs measured in {len(checks)} cells, {len(violations)} violations,"
        f" {len(errors)} errors",
    ]
    return "\n".join(lines) + "\n"


def _shown(path: Path) -> Path:
    try:
        return path.resolve().relative_to(root())
    except ValueError:
        return path


def _first_line(error: Exception) -> str:
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m clad.strike",
        description=f"Check the strike spacing rule {RULE} on cell GDS files and write a report.")
    parser.add_argument("gds", type=Path, nargs="+", help="one GDS per cell, named after its top cell")
    parser.add_argument("--schematics", type=Path, default=root() / "cells",
                        help="folder of the schematics CELL.spice (default: cells/)")
    parser.add_argument("--pairs", type=Path,
                        help="a Python file whose PROTECTED_PAIRS is used instead of the generator modules")
    parser.add_argument("--report", type=Path, help="where to write the report")
    arguments = parser.parse_args(argv)
    try:
        pairs = read_pair_file(arguments.pairs) if arguments.pairs else pair_lists()
    except StrikeError as error:
        print(f"clad.strike: {RULE} error: {error}", file=sys.stderr)
        return 1
    checks = check_cells(arguments.gds, pairs, arguments.schematics)
    text = report(checks, arguments.schematics)
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        write_atomically(arguments.report, text)
    print(text, end="")
    failures = sum(len(check.violations) + len(check.errors) for check in checks)
    if failures:
        where = f", see {arguments.report}" if arguments.report else ""
        print(f"clad.strike: {RULE} fails in"
              f" {sum(1 for check in checks if check.violations or check.errors)} of {len(checks)} cells{where}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

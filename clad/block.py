from __future__ import annotations

import argparse
import dataclasses
import importlib
import math
import numbers
import re
import sys
from pathlib import Path

from clad.cells.physical import TAP
from clad.files import write_atomically
from clad.template import TEMPLATE, Template

TAP_CELL = TAP.name
TAP_SITES = TAP.sites
# the template's tap policy: a tap at both row ends, and neighbouring Metal1 ties to the rails at most this far apart
MAX_TAP_PITCH_UM = 20.0
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
# generator modules of the cells that tie their own strips to the rails
SELF_TIED_GENERATORS = ("clad.cells.dmp23", "clad.cells.cmldiv2")
# a placed cell whose x is mirrored, by its DEF orientation
MIRRORED = {"N": False, "FS": False, "FN": True, "S": True}
ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")

VERILOG_KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "supply0", "supply1",
                    "reg", "tri", "parameter", "localparam"}


class BlockError(RuntimeError):
    """The block's netlist, floorplan or routed result is wrong or cannot be read."""


# ties to the rails

def rail_bars(cell) -> tuple[float, ...]:
    """x of every Metal1 bar pair of a generated cell that joins both middle strips to their rails."""
    t = cell.t
    reach = {"VSS": set(), "VDD": set()}
    for net, (left, bottom, right, top) in cell.extra_metal1:
        if net == "VSS" and bottom <= 1e-9 and top >= t.p_strip[0] - 1e-9 or \
                net == "VDD" and bottom <= t.n_strip[1] + 1e-9 and top >= t.height - 1e-9:
            reach[net].add(round((left + right) / 2, 3))
    return tuple(sorted(reach["VSS"] & reach["VDD"]))


@dataclasses.dataclass(frozen=True)
class Ties:
    """The Metal1 ties of one cell, in um from its left edge as drawn."""
    cell: str
    width: float
    positions: tuple[float, ...]

    def placed(self, mirrored: bool) -> tuple[float, ...]:
        if not mirrored:
            return self.positions
        return tuple(sorted(round(self.width - x, 3) for x in self.positions))


def tap_ties() -> Ties:
    # A tap counts as one tie, at its left bar. Two taps are then held to the pitch
    # of their origins, and a gap beside a tap is never measured shorter than it is.
    bars = rail_bars(TAP)
    if not bars:
        raise BlockError(f"{TAP_CELL} has no Metal1 bar from a strip contact to its rails")
    return Ties(TAP_CELL, TAP.width, (bars[0],))


def self_tied(generators=SELF_TIED_GENERATORS) -> dict[str, Ties]:
    """Ties of each cell whose generator module lists STRIP_CONTACTS, by cell name."""
    if isinstance(generators, (str, bytes)) or not all(isinstance(name, str) and name for name in generators):
        raise BlockError(f"cannot read the generator list {generators!r}: it must be a list of module names")
    found = {}
    for name in generators:
        try:
            module = importlib.import_module(name)
        except ModuleNotFoundError:
            raise BlockError(f"generator {name}: no such module") from None
        except Exception as error:
            raise BlockError(f"generator {name} cannot be imported: {error}") from None
        cell = getattr(module, "CELL", None)
        contacts = getattr(module, "STRIP_CONTACTS", None)
        if cell is None or getattr(module, "NAME", None) != getattr(cell, "name", None):
            raise BlockError(f"generator {name} has no CELL named by its NAME")
        if contacts is None:
            raise BlockError(f"generator {name} lists no STRIP_CONTACTS")
        if isinstance(contacts, (str, bytes)) or not hasattr(contacts, "__iter__") or not contacts or not all(
                isinstance(x, numbers.Real) and not isinstance(x, bool) for x in contacts):
            raise BlockError(f"generator {name}: cannot read STRIP_CONTACTS {contacts!r}")
        positions = tuple(sorted(round(float(x), 3) for x in contacts))
        outside = [x for x in positions if not 0 < x < cell.width]
        if outside:
            raise BlockError(f"generator {name}: strip contact at {outside[0]:g} um lies outside the"
                             f" {cell.width} um cell")
        bars = rail_bars(cell)
        unbarred = [x for x in positions if not any(abs(x - bar) < 1e-6 for bar in bars)]
        if unbarred:
            raise BlockError(f"generator {name}: strip contact at {unbarred[0]:g} um has no Metal1 bar to both rails")
        if cell.name in found:
            raise BlockError(f"generator {name}: {cell.name} is listed twice")
        found[cell.name] = Ties(cell.name, cell.width, positions)
    return found


@dataclasses.dataclass(frozen=True)
class Tie:
    x: float  # um from the row's left end
    owner: str


def row_faults(row_sites: int, tap_starts: list[int], ties: list[Tie], tap_sites: int = TAP_SITES,
               site_width: float = TEMPLATE.site_width, max_pitch: float = MAX_TAP_PITCH_UM) -> list[str]:
    """What breaks the tap policy in one row, from the first sites of its taps and all its ties."""
    faults = []
    starts = sorted(tap_starts)
    if not starts:
        faults.append(f"no tap in a row of {row_sites} sites")
    else:
        if starts[0] != 0:
            faults.append(f"the first tap starts {starts[0] * site_width:.2f} um from the row's left end")
        if starts[-1] != row_sites - tap_sites:
            faults.append(f"the last tap ends {(row_sites - tap_sites - starts[-1]) * site_width:.2f} um"
                          " from the row's right end")
    ordered = sorted(ties, key=lambda tie: (tie.x, tie.owner))
    for left, right in zip(ordered, ordered[1:]):
        if right.x - left.x > max_pitch + 1e-9:
            faults.append(f"ties at {left.x:.3f} um ({left.owner}) and {right.x:.3f} um ({right.owner})"
                          f" are {right.x - left.x:.3f} um apart, more than {max_pitch:g} um")
    return faults


def tap_gaps(starts: list[int], row_sites: int, tap_sites: int = TAP_SITES, site_width: float = TEMPLATE.site_width,
             max_pitch: float = MAX_TAP_PITCH_UM) -> list[str]:
    """What breaks the tap policy in a row of taps alone."""
    offset = tap_ties().positions[0]
    ties = [Tie(round(start * site_width + offset, 3), f"tap at site {start}") for start in starts]
    return row_faults(row_sites, starts, ties, tap_sites, site_width, max_pitch)


def tap_sites(row_sites: int, tap_sites: int = TAP_SITES, site_width: float = TEMPLATE.site_width,
              max_pitch: float = MAX_TAP_PITCH_UM) -> list[int]:
    """First site of each tap in a row: one at each end and none further apart than max_pitch."""
    if tap_sites < 1 or row_sites < tap_sites:
        raise BlockError(f"a row of {row_sites} sites cannot hold a tap of {tap_sites} sites")
    pitch_sites = int(math.floor(max_pitch / site_width + 1e-9))
    if pitch_sites < tap_sites:
        raise BlockError(f"taps of {tap_sites} sites cannot lie {max_pitch} um apart on a {site_width} um site")
    last = row_sites - tap_sites
    if last == 0:
        return [0]
    if last < tap_sites:
        raise BlockError(f"a row of {row_sites} sites is too short for a tap at each end")
    intervals = math.ceil(last / pitch_sites)
    return sorted({round(k * last / intervals) for k in range(intervals + 1)})


@dataclasses.dataclass(frozen=True)
class Fixed:
    """A self-tied instance that the floorplan places before global placement."""
    instance: str
    cell: str
    row: int
    site: int
    mirrored: bool = False


def row_tap_sites(row_sites: int, fixed: list[tuple[int, Ties, bool, str]] = (),
                  site_width: float = TEMPLATE.site_width, max_pitch: float = MAX_TAP_PITCH_UM) -> list[int]:
    """First site of each tap in a row that holds these (site, ties, mirrored, instance) cells.

    Taps stand at both ends, and between two neighbouring ties only where those lie
    more than max_pitch apart, as few and as evenly spread as close the gap.
    """
    if not fixed:
        return tap_sites(row_sites, site_width=site_width, max_pitch=max_pitch)
    offset = tap_ties().positions[0]
    last = row_sites - TAP_SITES
    if last < TAP_SITES:
        raise BlockError(f"a row of {row_sites} sites is too short for a tap at each end")
    # (first site, site after its last, its ties from the row's left end, owner)
    pieces = [(0, TAP_SITES, (offset,), "the left end tap"),
              (last, row_sites, (round(last * site_width + offset, 3),), "the right end tap")]
    cell_ties = []
    for site, ties, mirrored, instance in fixed:
        positions = tuple(round(site * site_width + x, 3) for x in ties.placed(mirrored))
        pieces.append((site, site + round(ties.width / site_width), positions, instance))
        cell_ties += [Tie(x, instance) for x in positions]
    pieces.sort()
    for (_, end, _, owner), (start, _, _, next_owner) in zip(pieces, pieces[1:]):
        if start < end:
            raise BlockError(f"{next_owner} at site {start} overlaps {owner}, which ends at site {end}")
    starts = {0, last}
    for (_, end, ties, owner), (start, _, next_ties, next_owner) in zip(pieces, pieces[1:]):
        left, right = ties[-1], next_ties[0]
        if right - left <= max_pitch + 1e-9:
            continue
        room = range(end, start - TAP_SITES + 1)
        for count in range(1, len(room) // TAP_SITES + 1):
            wanted = [left + (right - left) * k / (count + 1) - offset for k in range(1, count + 1)]
            placed = [min(room, key=lambda site: abs(site * site_width - x)) for x in wanted]
            chain = [left, *(site * site_width + offset for site in placed), right]
            apart = all(b - a >= TAP_SITES for a, b in zip(placed, placed[1:]))
            if apart and all(b - a <= max_pitch + 1e-9 for a, b in zip(chain, chain[1:])):
                starts.update(placed)
                break
        else:
            raise BlockError(f"no taps between {owner} and {next_owner} close the {right - left:.3f} um"
                             " between their ties")
    ties = [Tie(round(start * site_width + offset, 3), f"tap at site {start}") for start in starts]
    faults = row_faults(row_sites, sorted(starts), ties + cell_ties, site_width=site_width, max_pitch=max_pitch)
    if faults:
        raise BlockError("the row's ties break the template's policy: " + "; ".join(faults))
    return sorted(starts)


@dataclasses.dataclass(frozen=True)
class Floorplan:
    rows: int
    row_sites: int
    # die margin around the core, in sites across and in rows up and down
    margin_sites: int
    margin_rows: int
    fixed: tuple[Fixed, ...] = ()
    template: Template = TEMPLATE

    def __post_init__(self):
        if self.rows < 1 or self.row_sites < 1 or self.margin_sites < 0 or self.margin_rows < 0:
            raise BlockError(f"floorplan of {self.rows} rows of {self.row_sites} sites,"
                             f" margins {self.margin_sites} sites and {self.margin_rows} rows, is not a floorplan")
        for place in self.fixed:
            if not 0 <= place.row < self.rows:
                raise BlockError(f"{place.instance} is fixed in row {place.row} of a floorplan of {self.rows} rows")

    @property
    def core(self) -> tuple[float, float, float, float]:
        t = self.template
        left = t.width(self.margin_sites)
        bottom = round(self.margin_rows * t.height, 3)
        return left, bottom, round(left + t.width(self.row_sites), 3), round(bottom + self.rows * t.height, 3)

    @property
    def die(self) -> tuple[float, float, float, float]:
        left, bottom, right, top = self.core
        return 0.0, 0.0, round(right + left, 3), round(top + bottom, 3)

    def tap_plan(self, ties: dict[str, Ties] | None = None) -> list[list[int]]:
        """First sites of the taps of every row, from the bottom row up."""
        ties = self_tied() if ties is None else ties
        unknown = sorted({place.cell for place in self.fixed} - set(ties))
        if unknown:
            raise BlockError(f"fixed cell {unknown[0]} is not listed as tying its own strips")
        plan = []
        for row in range(self.rows):
            fixed = [(place.site, ties[place.cell], place.mirrored, place.instance)
                     for place in self.fixed if place.row == row]
            plan.append(row_tap_sites(self.row_sites, fixed, self.template.site_width))
        return plan


# Every other cell of the library is an even number of sites wide, except the CML
# divider's 89, so a row of an odd number of sites leaves a gap that only clad_fill_1
# fills wherever the CML divider is not. A gap between two taps holds one movable cell
# at most. Both self-tied cells stand side by side in the bottom row, and rows of 157
# sites, the least that hold both between the end taps, hold every movable cell under
# the global placement's target density of 0.6, at 57.0% of the area left free. With
# the prescaler at site 2 and the CML divider at site 66 the ties across the gaps
# beside the end taps and between the two cells lie 10.635, 10.6 and 7.27 um apart,
# and the row needs no other tap.
FLOORPLAN = Floorplan(rows=3, row_sites=157, margin_sites=10, margin_rows=1,
                      fixed=(Fixed("prescaler", "clad_dmp23_1", row=0, site=2),
                             Fixed("quadrature", "clad_cmldiv2_1", row=0, site=66)))


# netlist

def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def netlist_instances(path: Path) -> list[tuple[str, str]]:
    """(cell, instance) of every instance in a structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    text = _strip_comments(path.read_text())
    if not re.search(r"\bmodule\b", text):
        raise BlockError(f"{path}: no module in the netlist")
    found = []
    for statement in text.split(";"):
        # endmodule takes no semicolon, so it opens the statement after it
        words = statement.split()
        while words and words[0] == "endmodule":
            words = words[1:]
        if not words or words[0] in VERILOG_KEYWORDS:
            continue
        head = re.match(r"(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", " ".join(words))
        if head is None:
            raise BlockError(f"{path}: cannot read the statement '{' '.join(words)[:60]}'")
        found.append((head.group(1), head.group(2)))
    return found


def lef_macros(paths: list[Path]) -> set[str]:
    names = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BlockError(f"{path}: no such LEF file")
        names.update(re.findall(r"^\s*MACRO\s+(\S+)", path.read_text(), flags=re.M))
    return names


def check_netlist(netlist: Path, lef_paths: list[Path]) -> list[tuple[str, str]]:
    instances = netlist_instances(netlist)
    if not instances:
        raise BlockError(f"{netlist}: the netlist has no cell instance")
    library = lef_macros(lef_paths)
    missing = sorted({cell for cell, _ in instances if cell not in library})
    if missing:
        first = {cell: next(name for c, name in instances if c == cell) for cell in missing}
        listed = ", ".join(f"{cell} (instance {first[cell]})" for cell in missing)
        raise BlockError(f"{netlist}: cell{'s' if len(missing) > 1 else ''} not in the library: {listed}")
    return instances


# floorplan script

def _numbers(box) -> str:
    return " ".join(f"{value:.3f}" for value in box)


def check_fixed(plan: Floorplan, instances: list[tuple[str, str]], ties: dict[str, Ties] | None = None):
    """Every fixed place names an instance of its cell, and every self-tied instance has a fixed place."""
    ties = self_tied() if ties is None else ties
    cells = {name: cell for cell, name in instances}
    for place in plan.fixed:
        if place.instance not in cells:
            raise BlockError(f"the floorplan fixes {place.instance}, which the netlist lacks")
        if cells[place.instance] != place.cell:
            raise BlockError(f"the floorplan fixes {place.instance} as {place.cell}, but the netlist makes it"
                             f" {cells[place.instance]}")
    fixed = {place.instance for place in plan.fixed}
    loose = [name for cell, name in instances if cell in ties and name not in fixed]
    if loose:
        raise BlockError(f"{loose[0]} ({cells[loose[0]]}) ties its own strips but has no fixed place in the floorplan")


def floorplan_tcl(plan: Floorplan = FLOORPLAN, ties: dict[str, Ties] | None = None) -> str:
    t = plan.template
    rows = plan.tap_plan(ties)
    lines = [
        "# generated by clad/block.py from clad/template.py",
        f"initialize_floorplan -site {t.site_name} -die_area {{{_numbers(plan.die)}}}"
        f" -core_area {{{_numbers(plan.core)}}}",
    ]
    left, bottom = plan.core[:2]
    x_offset = round((left + t.vertical_track_offset) % t.site_width, 3)
    y_offset = round((bottom + t.horizontal_track_offset) % t.track_pitch, 3)
    for layer in ROUTING_LAYERS:
        lines.append(f"make_tracks {layer} -x_offset {x_offset:.3f} -x_pitch {t.site_width:.3f}"
                     f" -y_offset {y_offset:.3f} -y_pitch {t.track_pitch:.3f}")
    fixed = " ".join(f"{{{place.instance} {place.row} {place.site} {int(place.mirrored)}}}" for place in plan.fixed)
    lines += [
        f"set rail_width {t.rail_width:.3f}",
        "# first sites of each row's taps, from the bottom row up",
        f"set tap_plan {{{' '.join('{' + ' '.join(map(str, starts)) + '}' for starts in rows)}}}",
        "# instance, row, first site and whether it is mirrored",
        f"set fixed {{{fixed}}}",
        "set block [ord::get_db_block]",
        "set units [$block getDbUnitsPerMicron]",
        f"if {{[llength [$block getRows]] != {plan.rows}}} {{",
        f"  error \"the floorplan made [llength [$block getRows]] rows, not {plan.rows}\"",
        "}",
        "foreach row [$block getRows] {",
        "  set origin [$row getOrigin]",
        "  set site_width [[$row getSite] getWidth]",
        "  set y [expr {[lindex $origin 1] / double($units)}]",
        f"  set row_index [expr {{round(($y - {bottom:.3f}) / {t.height:.3f})}}]",
        "  foreach start [lindex $tap_plan $row_index] {",
        "    set x [expr {([lindex $origin 0] + $start * $site_width) / double($units)}]",
        f"    place_inst -name tap_${{row_index}}_$start -cell {TAP_CELL} -location [list $x $y]"
        " -orientation [$row getOrient] -status LOCKED",
        "  }",
        "  foreach place $fixed {",
        "    lassign $place instance index start mirrored",
        "    if {$index != $row_index} continue",
        "    set x [expr {([lindex $origin 0] + $start * $site_width) / double($units)}]",
        "    set orientation [$row getOrient]",
        "    if {$mirrored} {",
        "      set orientation [dict get {R0 MY MX R180} $orientation]",
        "    }",
        "    place_inst -name $instance -location [list $x $y] -orientation $orientation -status LOCKED",
        "  }",
        "}",
        "",
    ]
    return "\n".join(lines)


# routed result

@dataclasses.dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str


@dataclasses.dataclass
class Routed:
    units: int
    components: list
    rows: list
    wire_length_um: float
    vias: int


def _def_tokens(text: str) -> list[str]:
    text = re.sub(r"#[^\n]*", " ", text)
    return re.findall(r'"[^"]*"|[()+;*]|[^\s()+;]+', text)


def read_def(path: Path) -> Routed:
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such DEF file")
    tokens = _def_tokens(path.read_text())
    units = None
    components: list[Component] = []
    rows = []
    length = 0
    vias = 0
    sections = set()
    i = 0

    def expect_statement_end(start):
        end = start
        while end < len(tokens) and tokens[end] != ";":
            end += 1
        if end == len(tokens):
            raise BlockError(f"{path}: a statement from token {start} has no ';'")
        return end

    try:
        while i < len(tokens):
            word = tokens[i]
            if word == "UNITS":
                end = expect_statement_end(i)
                try:
                    units = int(tokens[i + 3])
                except (IndexError, ValueError):
                    raise BlockError(f"{path}: cannot read UNITS DISTANCE MICRONS") from None
                i = end + 1
            elif word == "ROW":
                end = expect_statement_end(i)
                try:
                    rows.append((tokens[i + 1], int(tokens[i + 3]), int(tokens[i + 4]), tokens[i + 5],
                                 int(tokens[i + 7]), int(tokens[i + 9]), int(tokens[i + 11])))
                except (IndexError, ValueError):
                    raise BlockError(f"{path}: cannot read the row statement '{' '.join(tokens[i:end])}'") from None
                i = end + 1
            elif word == "COMPONENTS" and i + 1 < len(tokens) and tokens[i + 1] != ";" and "COMPONENTS" not in sections:
                sections.add("COMPONENTS")
                i = expect_statement_end(i) + 1
                while tokens[i] != "END":
                    end = expect_statement_end(i)
                    statement = tokens[i:end]
                    if statement[0] != "-" or len(statement) < 3:
                        raise BlockError(f"{path}: cannot read the component '{' '.join(statement)}'")
                    placed = [k for k, token in enumerate(statement) if token in ("PLACED", "FIXED", "FIRM")]
                    if not placed:
                        raise BlockError(f"{path}: component {statement[1]} is not placed")
                    k = placed[0]
                    try:
                        component = Component(statement[1], statement[2], int(statement[k + 2]),
                                              int(statement[k + 3]), statement[k + 5])
                    except (IndexError, ValueError):
                        raise BlockError(f"{path}: cannot read the place of component {statement[1]}") from None
                    if statement[k + 4] != ")" or component.orient not in ORIENTATIONS:
                        raise BlockError(f"{path}: cannot read the place of component {statement[1]}")
                    components.append(component)
                    i = end + 1
                i += 2
            elif word == "NETS" and "NETS" not in sections and i + 1 < len(tokens) and tokens[i + 1] != ";":
                sections.add("NETS")
                i = expect_statement_end(i) + 1
                while tokens[i] != "END":
                    end = expect_statement_end(i)
                    net_length, net_vias = _route_figures(path, tokens[i:end])
                    length += net_length
                    vias += net_vias
                    i = end + 1
                i += 2
            else:
                i += 1
    except IndexError:
        raise BlockError(f"{path}: the file ends inside a section") from None
    if units is None:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS")
    for section in ("COMPONENTS", "NETS"):
        if section not in sections:
            raise BlockError(f"{path}: no {section} section")
    return Routed(units, components, rows, length / units, vias)


def _route_figures(path: Path, statement: list[str]) -> tuple[int, int]:
    """Wire length in DEF units and via count of one net's routing."""
    length = 0
    vias = 0
    i = 0
    routing = False
    previous = None
    while i < len(statement):
        token = statement[i]
        if token == "+":
            keyword = statement[i + 1] if i + 1 < len(statement) else ""
            routing = keyword in ("ROUTED", "FIXED", "COVER", "NOSHIELD")
            previous = None
            # past the plus, the keyword and, for routing, its first layer
            i += 3 if routing else 1
            continue
        if not routing:
            i += 1
            continue
        if token == "NEW":
            previous = None
            i += 2
            continue
        if token == "(":
            if ")" not in statement[i:]:
                raise BlockError(f"{path}: a point of net {statement[1]} has no ')'")
            close = statement.index(")", i)
            values = statement[i + 1:close]
            if len(values) not in (2, 3):
                raise BlockError(f"{path}: cannot read the point '( {' '.join(values)} )' of net {statement[1]}")
            try:
                x = previous[0] if values[0] == "*" else int(values[0])
                y = previous[1] if values[1] == "*" else int(values[1])
            except (TypeError, ValueError):
                raise BlockError(f"{path}: cannot read the point '( {' '.join(values)} )' of net {statement[1]}") from None
            if previous is not None:
                length += abs(x - previous[0]) + abs(y - previous[1])
            previous = (x, y)
            i = close + 1
            continue
        if token in ("RECT", "VIRTUAL"):
            if ")" not in statement[i:]:
                raise BlockError(f"{path}: {token} of net {statement[1]} has no ')'")
            i = statement.index(")", i) + 1
            continue
        if token == "TAPER":
            i += 1
            continue
        if token in ("TAPERRULE", "STYLE", "SHAPE", "MASK"):
            i += 2
            continue
        if previous is not None:
            vias += 1
        i += 1
    return length, vias


def check_taps(routed: Routed, ties: dict[str, Ties] | None = None) -> list[str]:
    """Faults of the tap policy in every row of a placed block, counting the ties of self-tied cells."""
    ties = self_tied() if ties is None else ties
    if not routed.rows:
        return ["the block has no row"]
    tap = tap_ties()
    faults = []
    for name, x, y, orient, count, _, step in routed.rows:
        site_width = step / routed.units
        starts = []
        row_ties = []
        for component in routed.components:
            if component.y != y or not x <= component.x < x + count * step:
                continue
            if component.cell == TAP_CELL:
                drawn = tap
            elif component.cell in ties:
                drawn = ties[component.cell]
            else:
                continue
            offset = component.x - x
            if offset % step:
                faults.append(f"{name}: {component.name} at x = {component.x / routed.units:.3f} um is off the"
                              " row's sites")
            if component.orient not in MIRRORED:
                faults.append(f"{name}: {component.name} is turned to {component.orient}, which no row allows")
                continue
            placed = drawn.placed(MIRRORED[component.orient])
            if component.cell == TAP_CELL:
                starts.append(offset // step)
                placed = placed[:1]
            row_ties += [Tie(round(offset / routed.units + position, 3), component.name) for position in placed]
        faults += [f"{name}: {fault}" for fault in row_faults(count, starts, row_ties, site_width=site_width)]
    return faults


def drc_violations(path: Path) -> int:
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no detailed router report")
    text = path.read_text()
    count = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    unread = [line for line in text.splitlines() if line.strip() and not re.match(
        r"\s*(violation type:|srcs:|bbox = )", line)]
    if unread:
        raise BlockError(f"{path}: cannot read the line '{unread[0].strip()[:60]}'")
    return count


def router_totals(path: Path) -> tuple[float, int]:
    """Wire length and via count that the detailed router printed last."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no flow log")
    text = path.read_text()
    lengths = re.findall(r"^Total wire length = ([0-9.]+) um\.", text, flags=re.M)
    vias = re.findall(r"^Total number of vias = ([0-9]+)\.", text, flags=re.M)
    if not lengths or not vias:
        raise BlockError(f"{path}: the detailed router printed no total wire length or via count")
    return float(lengths[-1]), int(vias[-1])


def compare_totals(routed: Routed, printed: tuple[float, int]) -> list[str]:
    """Where the DEF's figures and the router's own disagree; the router prints whole um."""
    length, vias = printed
    faults = []
    if abs(routed.wire_length_um - length) > max(1.0, 0.01 * length):
        faults.append(f"wire length {routed.wire_length_um:.1f} um in the DEF against {length:g} um from the router")
    if routed.vias != vias:
        faults.append(f"{routed.vias} vias in the DEF against {vias} from the router")
    return faults


def report(routed: Routed, violations: int, cells: dict[str, int]) -> str:
    lines = [
        "# generated by clad/block.py from the routed block's DEF and the detailed router's report",
        f"wire_length_um {routed.wire_length_um:.1f}",
        f"vias {routed.vias}",
        f"router_violations {violations}",
    ]
    lines += [f"instances {cell} {count}" for cell, count in sorted(cells.items())]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m clad.block")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="check that every cell of the block's netlist is in the library")
    netlist.add_argument("netlist", type=Path)
    netlist.add_argument("lef", type=Path, nargs="+")
    floorplan = commands.add_parser("floorplan", help="write the floorplan, tap and fixed placement script")
    floorplan.add_argument("netlist", type=Path, help="the netlist whose instances the floorplan fixes")
    floorplan.add_argument("out", type=Path)
    result = commands.add_parser("report", help="check the taps of the routed block and write its figures")
    result.add_argument("def_path", type=Path)
    result.add_argument("drc", type=Path)
    result.add_argument("out", type=Path)
    result.add_argument("--router-log", type=Path, required=True,
                        help="the flow's log, whose router totals the DEF's figures must match")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            instances = check_netlist(arguments.netlist, arguments.lef)
            print(f"netlist: {len(instances)} instances, every cell in the library")
        elif arguments.command == "floorplan":
            ties = self_tied()
            check_fixed(FLOORPLAN, netlist_instances(arguments.netlist), ties)
            write_atomically(arguments.out, floorplan_tcl(FLOORPLAN, ties))
            print(f"wrote {arguments.out}")
        else:
            routed = read_def(arguments.def_path)
            faults = check_taps(routed)
            if faults:
                raise BlockError(f"{arguments.def_path}: taps break the template's policy: " + "; ".join(faults))
            mismatches = compare_totals(routed, router_totals(arguments.router_log))
            if mismatches:
                raise BlockError(f"{arguments.def_path}: " + "; ".join(mismatches))
            violations = drc_violations(arguments.drc)
            if violations:
                raise BlockError(f"{arguments.drc}: the detailed router left {violations} violations")
            cells = {}
            for component in routed.components:
                cells[component.cell] = cells.get(component.cell, 0) + 1
            text = report(routed, violations, cells)
            write_atomically(arguments.out, text)
            print(text, end="")
    except BlockError as error:
        print(f"clad.block: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

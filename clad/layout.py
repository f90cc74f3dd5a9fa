from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import klayout.db as kdb

from clad.template import (ACTIV_SPACE, CONTACT_ENCLOSURE, CONTACT_SIZE, GATE_TO_PSD, LAYERS, METAL1_AREA,
                           METAL1_SPACE, PSD_ENCLOSURE_PACTIV, TEMPLATE, TIE_EXTENSION, Template)

# half gate pitch beside each kind of diffusion node. A "bridged" node is contacted like a
# drain but left to the cell's own Metal1 rather than to the channel router.
HALF_PITCH = {"open": 0.24, "rail": 0.255, "contact": 0.255, "drain": 0.39, "bridged": 0.39}
# contact column centre to the end of the diffusion
END_EXTENSION = 0.15
CONTACT = CONTACT_SIZE
CONTACT_SPACE = 0.18
# Metal1 beyond a contact at a line end, M1.c1
METAL1_ENDCAP = 0.05
GATE_LENGTH = 0.13
PAD = 0.30
# every stub is wide enough to enclose a Via1 (0.19 um plus 0.01 um each side, V1.c)
STUB_WIDTH = 0.21
VIA = 0.19
VIA_END = 0.145
METAL2_WIDTH = 0.20
METAL2_SPACE = 0.21
METAL2_AREA = 0.144
# the cell's own Metal2 tracks, evenly spaced from the lower to the upper gate row
CHANNEL_TRACK_COUNT = 5
NM = 1000
# A contacted node between gates narrower than this gets a landing of this height, kept
# GATE_TO_ACTIV from the gate poly (Gat.d), so that keepers can be drawn at the least width.
CONTACTED_HEIGHT = 0.30
GATE_TO_ACTIV = 0.07
LANDING_HALF_PITCH = round(CONTACT / 2 + CONTACT_ENCLOSURE + GATE_TO_ACTIV + GATE_LENGTH / 2, 3)
# With the devices facing the channel, a rail node reaches this far toward its rail and
# takes one contact at that end, so that its strap stays clear of the gate pads (M1.b).
RAIL_LANDING_HEIGHT = 0.45
# a longer gate lengthens each step into or out of it by half the difference
GATE_LENGTH_STEP = 0.01

# rhigh poly resistor, as the kit's DRC and LVS recognise it
RESISTOR_WIDTH = 0.50
RESISTOR_MIN_WIDTH = 0.50  # Rhi.a
RESISTOR_MIN_LENGTH = 0.50  # Rhi.f
HEAD_CONTACT_SPACE = 0.20  # Rhi.d, both least and most
POLY_CONTACT_ENCLOSURE = 0.07  # Cnt.d
RESISTOR_IMPLANT_ENCLOSURE = 0.18  # Rhi.c for pSD and nSD, Rhi.e for EXTBlock
SALBLOCK_EXTENSION = 0.20  # Sal.c
SALBLOCK_SPACE = 0.20  # Sal.d
EXTBLOCK_SPACE_PSD = 0.31  # EXTB.c
IMPLANT_SPACE = 0.31  # pSD.b and EXTB.b
PSD_SPACE_NACTIV = 0.18  # pSD.d
# a head's contact column to the end of the body, and the head's poly beyond the body
HEAD_REACH = round(HEAD_CONTACT_SPACE + CONTACT_SIZE / 2, 3)
HEAD_LENGTH = round(HEAD_CONTACT_SPACE + CONTACT_SIZE + POLY_CONTACT_ENCLOSURE, 3)
# a head's contact column to the edge of the resistor's pSD, nSD and EXTBlock
IMPLANT_REACH = round(CONTACT_SIZE / 2 + POLY_CONTACT_ENCLOSURE + RESISTOR_IMPLANT_ENCLOSURE, 3)


class LayoutError(RuntimeError):
    """A cell's plan cannot be drawn on the template."""


@dataclasses.dataclass(frozen=True)
class Node:
    net: str
    kind: str = "open"
    # more diffusion on the right of the node, to line a gate up with the other band
    extra: float = 0.0


@dataclasses.dataclass(frozen=True)
class Gate:
    net: str
    w: float
    name: str
    # joined by poly in the gate row to the gate before it, with no contact of its own
    linked: bool = False
    l: float = GATE_LENGTH

    @property
    def growth(self) -> float:
        """How much longer each step into or out of this gate is than beside a gate of GATE_LENGTH."""
        return (self.l - GATE_LENGTH) / 2


@dataclasses.dataclass
class Chain:
    band: str
    start: float
    items: list

    # set by the cell: whether its devices face the channel
    facing_channel = False

    def landing_height(self, index: int) -> float:
        """Least height of a contacted node's diffusion."""
        node = self.items[index]
        if node.kind == "open":
            return 0.0
        if self.facing_channel and node.kind == "rail":
            return RAIL_LANDING_HEIGHT
        return CONTACTED_HEIGHT

    def landing(self, index: int) -> bool:
        """A contacted node whose neighbouring gates are lower than its diffusion must be."""
        widths = [self.items[k].w for k in (index - 1, index + 1)
                  if 0 <= k < len(self.items) and isinstance(self.items[k], Gate)]
        return bool(widths) and min(widths) < self.landing_height(index) - 1e-9

    def positions(self):
        x = self.start
        placed = []
        for index, item in enumerate(self.items):
            if index > 0:
                previous = self.items[index - 1]
                node_index = index if isinstance(item, Node) else index - 1
                node = self.items[node_index]
                gate = item if isinstance(item, Gate) else previous
                half = HALF_PITCH[node.kind]
                if self.landing(node_index):
                    half = max(half, LANDING_HALF_PITCH)
                half += gate.growth if isinstance(gate, Gate) else 0.0
                x = round(x + half + (previous.extra if isinstance(previous, Node) else 0.0), 3)
            placed.append((x, item))
        return placed

    @property
    def end(self):
        return self.positions()[-1][0]


@dataclasses.dataclass(frozen=True)
class Resistor:
    """A straight rhigh body along x in one band, with a contacted head at each end.

    start is the x of the left head's contact column and l the body's length. Each head is a
    Node: a "rail" head is strapped to its band's rail, a "drain" head is a terminal of its net
    for the channel router.
    """
    name: str
    band: str
    start: float
    l: float
    left: Node
    right: Node
    w: float = RESISTOR_WIDTH

    @property
    def end(self) -> float:
        """x of the right head's contact column."""
        return round(self.start + 2 * HEAD_REACH + self.l, 3)

    @property
    def heads(self) -> list:
        return [(self.start, self.left), (self.end, self.right)]

    @property
    def bulk(self) -> str:
        # the PMOS band lies in the template's NWell, the NMOS band on the substrate
        return "VDD" if self.band == "P" else "VSS"

    @property
    def implant_span(self) -> tuple:
        """Left and right edge of the resistor's pSD, nSD and EXTBlock."""
        return round(self.start - IMPLANT_REACH, 3), round(self.end + IMPLANT_REACH, 3)

    def spice_line(self) -> str:
        """The resistor as the schematic gives it: the kit's rhigh subcircuit, sizes in metres."""
        return f"X{self.name} {self.left.net} {self.right.net} {self.bulk} rhigh w={self.w:g}e-6 l={self.l:g}e-6"


@dataclasses.dataclass(frozen=True)
class Terminal:
    net: str
    side: str
    kind: str
    x: float
    low: float
    high: float


@dataclasses.dataclass(frozen=True)
class Pin:
    net: str
    rects: tuple


# least Metal1 around a Via1: 0.01 um across and 0.05 um along (V1.c, V1.c1)
ACCESS_ACROSS = 0.21
ACCESS_ALONG = 0.29
PIN_CROSSINGS = 2


def _snap(value: float) -> float:
    return round(round(value / 0.005) * 0.005, 3)


def _multiple(value: float, step: float) -> bool:
    return math.isclose(value / step, round(value / step), abs_tol=1e-6)


def _closer(a: tuple, b: tuple, space: float) -> bool:
    """Whether two boxes overlap or lie less than space apart in both x and y."""
    return (a[0] < b[2] + space - 1e-9 and b[0] < a[2] + space - 1e-9
            and a[1] < b[3] + space - 1e-9 and b[1] < a[3] + space - 1e-9)


def channel_tracks(template: Template = TEMPLATE) -> tuple:
    low = sum(template.lower_gate_row) / 2
    high = sum(template.upper_gate_row) / 2
    step = (high - low) / (CHANNEL_TRACK_COUNT - 1)
    return tuple(_snap(low + k * step) for k in range(CHANNEL_TRACK_COUNT))


class Cell:
    """One cell drawn on the template: devices with PDKMaster, frame with klayout.db."""

    def __init__(self, name: str, sites: int, chains: list, pins: list, ports: list,
                 template: Template = TEMPLATE, tracks: dict | None = None, extra_metal1: list | None = None,
                 strip_contacts: tuple = (), facing: str = "rails", resistors: list | None = None):
        self.name = name
        self.sites = sites
        self.chains = chains
        self.pins = pins
        self.ports = ports
        self.t = template
        self.width = template.width(sites)
        self.fixed_tracks = tracks or {}
        self.extra_metal1 = extra_metal1 or []
        self.inner_strip_contacts = tuple(strip_contacts)
        if facing not in ("rails", "channel"):
            raise LayoutError(f"{name}: devices face the rails or the channel, not {facing!r}")
        # Devices facing the channel sit against the gate rows, which keeps the drain
        # wiring short at the cost of longer rail straps.
        self.facing = facing
        for chain in chains:
            chain.facing_channel = facing == "channel"
        self.resistors = list(resistors or [])
        self._check_plan()

    # plan checks
    def _check_plan(self):
        t = self.t
        for chain in self.chains:
            placed = chain.positions()
            if not isinstance(placed[0][1], Node) or not isinstance(placed[-1][1], Node):
                raise LayoutError(f"{self.name}: a {chain.band} chain must begin and end with a node")
            for (_, a), (_, b) in zip(placed, placed[1:]):
                if isinstance(a, Node) == isinstance(b, Node):
                    raise LayoutError(f"{self.name}: {chain.band} chain does not alternate nodes and gates")
            left = placed[0][0] - END_EXTENSION
            right = placed[-1][0] + END_EXTENSION
            if left < t.device_side_clearance - 1e-9 or right > self.width - t.device_side_clearance + 1e-9:
                raise LayoutError(f"{self.name}: {chain.band} chain from {left:.3f} to {right:.3f} um comes closer"
                                  f" than {t.device_side_clearance} um to a side of the {self.width} um cell")
            for end in (placed[0][1], placed[-1][1]):
                if end.kind == "open":
                    raise LayoutError(f"{self.name}: chain end on net {end.net} has no contact")
            band = t.nmos_band if chain.band == "N" else t.pmos_band
            for _, item in placed:
                if isinstance(item, Gate) and item.w > band[1] - band[0] + 1e-9:
                    raise LayoutError(f"{self.name}: {item.name} W = {item.w} um does not fit the {chain.band} band")
                if isinstance(item, Gate) and item.l < GATE_LENGTH - 1e-9:
                    raise LayoutError(f"{self.name}: {item.name} L = {item.l} um is shorter than"
                                      f" {GATE_LENGTH} um (Gat.a)")
                # an odd number of 5 nm steps would put half the growth off the grid
                if isinstance(item, Gate) and not _multiple(item.l - GATE_LENGTH, GATE_LENGTH_STEP):
                    raise LayoutError(f"{self.name}: {item.name} L = {item.l} um is not {GATE_LENGTH} um plus a"
                                      f" multiple of {GATE_LENGTH_STEP} um")
        by_band = {"N": [], "P": []}
        for chain in self.chains:
            by_band[chain.band].append((chain.positions()[0][0] - END_EXTENSION, chain.end + END_EXTENSION))
        self._check_strip_contacts()
        for band, spans in by_band.items():
            spans.sort()
            for (_, right), (left, _) in zip(spans, spans[1:]):
                if left - right < ACTIV_SPACE - 1e-9:
                    raise LayoutError(f"{self.name}: two {band} chains are {left - right:.3f} um apart"
                                      f" (Act.b {ACTIV_SPACE})")
        self._check_resistors(by_band)

    def _check_resistors(self, chain_spans: dict):
        t = self.t
        # the edge columns' pSD and a neighbour's side pSD
        clearance = round(max(t.edge_column_width + t.implant_overlap, t.side_psd_extension) + EXTBLOCK_SPACE_PSD, 3)
        for resistor in self.resistors:
            name = f"{self.name}: resistor {resistor.name}"
            if resistor.band not in ("N", "P"):
                raise LayoutError(f"{name} lies in the N or the P band, not {resistor.band!r}")
            if resistor.w < RESISTOR_MIN_WIDTH - 1e-9:
                raise LayoutError(f"{name} W = {resistor.w} um is narrower than {RESISTOR_MIN_WIDTH} um (Rhi.a)")
            if resistor.l < RESISTOR_MIN_LENGTH - 1e-9:
                raise LayoutError(f"{name} L = {resistor.l} um is shorter than {RESISTOR_MIN_LENGTH} um (Rhi.f)")
            for label, value in (("start", resistor.start), ("L", resistor.l), ("W", resistor.w)):
                if not _multiple(value, 0.005):
                    raise LayoutError(f"{name} {label} = {value} um is off the 5 nm grid")
            rail = resistor.bulk
            for _, head in resistor.heads:
                if not isinstance(head, Node) or head.kind not in ("rail", "drain"):
                    raise LayoutError(f"{name} has a head that is neither a rail nor a drain node: {head!r}")
                if head.kind == "rail" and head.net != rail:
                    raise LayoutError(f"{name} in the {resistor.band} band can strap a head to {rail} only,"
                                      f" not to {head.net}")
            self._resistor_body(resistor)
            left, right = resistor.implant_span
            if left < clearance - 1e-9 or right > self.width - clearance + 1e-9:
                raise LayoutError(f"{name} has implants from {left:.3f} to {right:.3f} um, closer than {clearance} um"
                                  f" to a side of the {self.width} um cell (EXTB.c)")
            for other in self.resistors:
                if other is resistor or other.band != resistor.band:
                    continue
                gap = max(other.implant_span[0] - right, left - other.implant_span[1])
                if gap < IMPLANT_SPACE - 1e-9:
                    raise LayoutError(f"{name} and {other.name} have implants {gap:.3f} um apart"
                                      f" (pSD.b and EXTB.b {IMPLANT_SPACE})")
            for chain_left, chain_right in chain_spans[resistor.band]:
                gap = max(chain_left - right, left - chain_right)
                if gap < PSD_SPACE_NACTIV - 1e-9:
                    raise LayoutError(f"{name} has implants {gap:.3f} um from the diffusion of a {resistor.band}"
                                      f" chain (pSD.d {PSD_SPACE_NACTIV})")
        fixed = self.fixed_metal1()
        drawn = [(pin.net, shape) for pin in self.pins for shape in pin.rects] + list(self.extra_metal1)
        for net, shape in drawn:
            for other, strap in fixed:
                if other != net and _closer(shape, strap, METAL1_SPACE):
                    raise LayoutError(f"{self.name}: Metal1 of {net} comes closer than {METAL1_SPACE} um (M1.b)"
                                      f" to a strip contact or a resistor's rail strap on {other}")

    # resistors
    def _resistor_body(self, resistor) -> tuple:
        """Bottom and top of the resistor's poly, as near its band's rail as the ties beside the rail let it lie."""
        t = self.t
        w = resistor.w
        if resistor.band == "N":
            band = t.nmos_band
            bottom = _snap(max(band[0],
                               t.vss_tap[1] + t.implant_overlap + EXTBLOCK_SPACE_PSD + RESISTOR_IMPLANT_ENCLOSURE,
                               t.vss_tap[1] + SALBLOCK_SPACE + SALBLOCK_EXTENSION))
            top = round(bottom + w, 3)
            limits = ((top, band[1], "the N band"),
                      (top + RESISTOR_IMPLANT_ENCLOSURE, t.p_strip[0] - t.implant_overlap - EXTBLOCK_SPACE_PSD,
                       "EXTB.c below the p+ strip"),
                      (top + SALBLOCK_EXTENSION, t.p_strip[0] - SALBLOCK_SPACE, "Sal.d below the p+ strip"))
        else:
            band = t.pmos_band
            top = _snap(min(band[1], t.vdd_tap[0] - SALBLOCK_SPACE - SALBLOCK_EXTENSION))
            bottom = round(top - w, 3)
            limits = ((band[0], bottom, "the P band"),
                      (t.n_strip[1] + SALBLOCK_SPACE, bottom - SALBLOCK_EXTENSION, "Sal.d above the n+ strip"))
        for low, high, what in limits:
            if low > high + 1e-9:
                raise LayoutError(f"{self.name}: resistor {resistor.name} W = {w} um does not fit {what}")
        return bottom, top

    def _resistor_contacts(self, resistor) -> list:
        return self._contacts(*self._resistor_body(resistor), enclosure=POLY_CONTACT_ENCLOSURE)

    def _rail_strap(self, band, x, ys) -> tuple:
        t = self.t
        if band == "N":
            low, high = t.vss_rail[1] - METAL1_ENDCAP, ys[-1] + CONTACT / 2 + METAL1_ENDCAP
        else:
            low, high = ys[0] - CONTACT / 2 - METAL1_ENDCAP, t.vdd_rail[0] + METAL1_ENDCAP
        return _snap(x - CONTACT / 2), _snap(low), _snap(x + CONTACT / 2), _snap(high)

    def resistor_shapes(self, resistor) -> list:
        """(layer, net, box) of all that a resistor draws, but for the router's stubs on its drain heads."""
        bottom, top = self._resistor_body(resistor)
        body_left = round(resistor.start + HEAD_REACH, 3)
        body_right = round(resistor.end - HEAD_REACH, 3)
        left, right = resistor.implant_span
        implant = (left, round(bottom - RESISTOR_IMPLANT_ENCLOSURE, 3),
                   right, round(top + RESISTOR_IMPLANT_ENCLOSURE, 3))
        # PolyRes is the body and GatPoly only the heads, as the kit's PCell draws them
        shapes = [
            ("PolyRes", None, (body_left, bottom, body_right, top)),
            ("GatPoly", None, (round(body_left - HEAD_LENGTH, 3), bottom, body_left, top)),
            ("GatPoly", None, (body_right, bottom, round(body_right + HEAD_LENGTH, 3), top)),
            ("SalBlock", None, (body_left, round(bottom - SALBLOCK_EXTENSION, 3), body_right,
                                round(top + SALBLOCK_EXTENSION, 3))),
        ]
        shapes += [(name, None, implant) for name in ("pSD", "nSD", "EXTBlock")]
        ys = self._resistor_contacts(resistor)
        for x, head in resistor.heads:
            for y in ys:
                shapes.append(("Cont", head.net, (_snap(x - CONTACT / 2), _snap(y - CONTACT / 2),
                                                  _snap(x + CONTACT / 2), _snap(y + CONTACT / 2))))
            if head.kind == "rail":
                shapes.append(("Metal1", head.net, self._rail_strap(resistor.band, x, ys)))
        return shapes

    def fixed_metal1(self) -> list:
        """(net, box) of the strip contact patches and resistor rail straps, which stubs, pins and extra
        Metal1 keep clear of."""
        t = self.t
        found = []
        for strip, net in ((t.p_strip, "VSS"), (t.n_strip, "VDD")):
            centre = (strip[0] + strip[1]) / 2
            found += [(net, (_snap(x - CONTACT / 2), _snap(centre - t.strip_contact_patch / 2),
                             _snap(x + CONTACT / 2), _snap(centre + t.strip_contact_patch / 2)))
                      for x in self.strip_contacts()]
        return found + [(net, shape) for resistor in self.resistors
                        for layer, net, shape in self.resistor_shapes(resistor) if layer == "Metal1"]

    def strip_contacts(self) -> list:
        t = self.t
        if self.sites == 1:
            return [self.width / 2]
        return sorted([t.strip_contact_inset, *self.inner_strip_contacts, round(self.width - t.strip_contact_inset, 3)])

    def _check_strip_contacts(self):
        # a neighbour's contact lies strip_contact_inset beyond each side
        inset = self.t.strip_contact_inset
        xs = [-inset] + self.strip_contacts() + [self.width + inset]
        for left, right in zip(xs, xs[1:]):
            reach = round((right - left) / 2 - CONTACT / 2, 3)
            if reach > TIE_EXTENSION + 1e-9:
                raise LayoutError(f"{self.name}: the middle strips between contacts at {left:.3f} and {right:.3f} um"
                                  f" reach {reach:.3f} um beyond a contact, more than {TIE_EXTENSION} um"
                                  " (LU.d, LU.d1)")

    def pin_access(self, pin: Pin, wires: dict | None = None) -> list:
        """Crossings of the block flow's tracks where a router can land a Via1 on the pin."""
        t = self.t
        blocked = []
        for y, (left, right) in (wires or {}).values():
            blocked.append((left - METAL2_SPACE, y - METAL2_WIDTH / 2 - METAL2_SPACE,
                            right + METAL2_SPACE, y + METAL2_WIDTH / 2 + METAL2_SPACE))
        found = []
        for x in t.vertical_tracks(self.width):
            for y in t.horizontal_tracks():
                for half_x, half_y in ((ACCESS_ALONG / 2, ACCESS_ACROSS / 2), (ACCESS_ACROSS / 2, ACCESS_ALONG / 2)):
                    via = (x - half_x, y - half_y, x + half_x, y + half_y)
                    inside = any(r[0] <= via[0] + 1e-9 and r[1] <= via[1] + 1e-9 and via[2] <= r[2] + 1e-9
                                 and via[3] <= r[3] + 1e-9 for r in pin.rects)
                    pad = (x - ACCESS_ALONG / 2, y - METAL2_WIDTH / 2, x + ACCESS_ALONG / 2, y + METAL2_WIDTH / 2)
                    clear = not any(pad[0] < b[2] and b[0] < pad[2] and pad[1] < b[3] and b[1] < pad[3]
                                    for b in blocked)
                    if inside and clear:
                        found.append((x, y))
                        break
        return found

    def check_pins(self, wires: dict):
        for pin in self.pins:
            found = self.pin_access(pin, wires)
            if len(found) < PIN_CROSSINGS:
                raise LayoutError(f"{self.name}: pin {pin.net} offers {len(found)} track crossings for a via,"
                                  f" fewer than {PIN_CROSSINGS}")
            for left, bottom, right, top in pin.rects:
                if left < 1e-9 or right > self.width - 1e-9:
                    raise LayoutError(f"{self.name}: pin {pin.net} reaches a side of the cell")

    # geometry of a chain
    def _device_activ(self, chain):
        band = self.t.nmos_band if chain.band == "N" else self.t.pmos_band
        placed = chain.positions()
        shapes = []
        for index, (x, item) in enumerate(placed):
            if not isinstance(item, Gate):
                continue
            left_x = placed[index - 1][0]
            right_x = placed[index + 1][0]
            if index - 1 == 0:
                left_x -= END_EXTENSION
            if index + 1 == len(placed) - 1:
                right_x += END_EXTENSION
            bottom, top = self._extent(chain.band, item.w)
            shapes.append((item, x, left_x, right_x, bottom, top))
        return shapes

    def _node_height(self, chain, index):
        placed = chain.positions()
        widths = []
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(placed):
                widths.append(placed[neighbour][1].w)
        w = min(widths)
        if chain.landing(index):
            w = chain.landing_height(index)
        return self._extent(chain.band, w)

    def _extent(self, band_name, w):
        """Bottom and top of diffusion w high, against the rail side or the channel side of its band."""
        band = self.t.nmos_band if band_name == "N" else self.t.pmos_band
        if (band_name == "N") == (self.facing == "rails"):
            return band[0], round(band[0] + w, 3)
        return round(band[1] - w, 3), band[1]

    def _partner(self, chain, index):
        placed = chain.positions()
        x, gate = placed[index]
        partners = [(abs(px - x), px, k) for k, (px, other) in enumerate(placed)
                    if isinstance(other, Gate) and other is not gate and other.net == gate.net and not other.linked]
        if not partners:
            raise LayoutError(f"{self.name}: linked gate {gate.name} has no contacted gate of net {gate.net} in its chain")
        _, px, k = min(partners)
        return px, placed[k][1]

    def _node_contacts(self, chain, index):
        bottom, top = self._node_height(chain, index)
        # facing the channel, a drain takes one contact at its channel end and a rail node
        # one at its rail end, which keeps each strap short
        if chain.facing_channel and chain.items[index].kind in ("rail", "drain", "bridged"):
            end = CONTACT_ENCLOSURE + CONTACT / 2
            at_bottom = (chain.band == "N") == (chain.items[index].kind == "rail")
            return [_snap(bottom + end if at_bottom else top - end)]
        return self._contacts(bottom, top)

    def _contacts(self, bottom, top, enclosure=CONTACT_ENCLOSURE):
        usable = round(top - bottom - 2 * enclosure, 6)
        count = int((usable + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE) + 1e-9)
        if count < 1:
            raise LayoutError(f"{self.name}: diffusion {bottom}..{top} um is too narrow for a contact")
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        first = (bottom + top - span) / 2 + CONTACT / 2
        return [_snap(first + k * (CONTACT + CONTACT_SPACE)) for k in range(count)]

    # terminals that reach the channel
    def terminals(self):
        t = self.t
        lower_pad = sum(t.lower_gate_row) / 2
        upper_pad = sum(t.upper_gate_row) / 2
        found = []
        for chain in self.chains:
            placed = chain.positions()
            for index, (x, item) in enumerate(placed):
                if isinstance(item, Gate):
                    if item.linked:
                        continue
                    if chain.band == "N":
                        found.append(Terminal(item.net, "N", "gate", x, lower_pad - CONTACT / 2 - METAL1_ENDCAP,
                                              lower_pad + CONTACT / 2 + METAL1_ENDCAP))
                    else:
                        found.append(Terminal(item.net, "P", "gate", x, upper_pad - CONTACT / 2 - METAL1_ENDCAP,
                                              upper_pad + CONTACT / 2 + METAL1_ENDCAP))
                elif item.kind == "drain":
                    ys = self._node_contacts(chain, index)
                    found.append(Terminal(item.net, chain.band, "drain", x,
                                          round(ys[0] - CONTACT / 2 - METAL1_ENDCAP, 3),
                                          round(ys[-1] + CONTACT / 2 + METAL1_ENDCAP, 3)))
        for resistor in self.resistors:
            ys = self._resistor_contacts(resistor)
            for x, head in resistor.heads:
                if head.kind == "drain":
                    found.append(Terminal(head.net, resistor.band, "head", x,
                                          round(ys[0] - CONTACT / 2 - METAL1_ENDCAP, 3),
                                          round(ys[-1] + CONTACT / 2 + METAL1_ENDCAP, 3)))
        return found

    # channel tracks, one per net
    def merged_terminals(self):
        # an NMOS and a PMOS terminal of one net in one column become a single jumper
        found = self.terminals()
        merged = []
        used = set()
        for i, a in enumerate(found):
            if i in used:
                continue
            for j in range(i + 1, len(found)):
                b = found[j]
                if j not in used and b.net == a.net and abs(b.x - a.x) < 1e-6 and b.side != a.side:
                    used.add(j)
                    a = Terminal(a.net, "NP", "through", a.x, min(a.low, b.low), max(a.high, b.high))
                    break
            merged.append(a)
        return merged

    def route(self):
        terminals = self.merged_terminals()
        nets = {}
        for terminal in terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        routed = {net: ts for net, ts in nets.items() if len(ts) > 1}
        order = sorted(routed, key=lambda net: -(max(t.x for t in routed[net]) - min(t.x for t in routed[net])))
        choice = {}
        fixed = self.fixed_metal1()

        def clear(net, x, low, high):
            stub = (x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
            return not any(other != net and _closer(stub, strap, METAL1_SPACE) for other, strap in fixed)

        def extent(terminal, y):
            low = min(terminal.low, y - VIA_END)
            high = max(terminal.high, y + VIA_END)
            if high - low < METAL1_AREA / STUB_WIDTH:
                if terminal.side == "P":
                    low = high - METAL1_AREA / STUB_WIDTH
                else:
                    high = low + METAL1_AREA / STUB_WIDTH
            return low, high

        def span(net, y):
            xs = [t.x for t in routed[net]]
            left, right = min(xs) - VIA_END, max(xs) + VIA_END
            short = METAL2_AREA / METAL2_WIDTH - (right - left)
            if short > 0:
                left -= short / 2
                right += short / 2
            return left, right

        def fits(net, y):
            for other, other_y in choice.items():
                if other_y == y:
                    a, b = span(net, y), span(other, y)
                    if a[0] < b[1] + METAL2_SPACE and b[0] < a[1] + METAL2_SPACE:
                        return False
            placed = {n: choice[n] for n in choice}
            placed[net] = y
            mine = [(t, extent(t, y)) for t in routed[net]]
            if not all(clear(net, m.x, *me) for m, me in mine):
                return False
            for t in terminals:
                if t.net == net:
                    continue
                if t.net in routed and t.net not in placed:
                    continue
                e = extent(t, placed[t.net]) if t.net in routed else (t.low, t.high)
                for m, me in mine:
                    if abs(m.x - t.x) < STUB_WIDTH + METAL1_SPACE - 1e-9:
                        if me[0] < e[1] + METAL1_SPACE and e[0] < me[1] + METAL1_SPACE:
                            return False
            return True

        def solve(k):
            if k == len(order):
                return True
            net = order[k]
            candidates = [self.fixed_tracks[net]] if net in self.fixed_tracks else list(channel_tracks(self.t))
            for y in candidates:
                if fits(net, y):
                    choice[net] = y
                    if solve(k + 1):
                        return True
                    del choice[net]
            return False

        if not solve(0):
            raise LayoutError(f"{self.name}: no assignment of channel tracks to nets {sorted(routed)}")
        stubs = []
        for t in terminals:
            if t.net in routed:
                low, high = extent(t, choice[t.net])
            else:
                low, high = extent(t, t.low + VIA_END)
            stubs.append((t, _snap(low), _snap(high)))
            if not clear(t.net, t.x, low, high):
                raise LayoutError(f"{self.name}: the stub of {t.net} at x = {t.x} um comes closer than"
                                  f" {METAL1_SPACE} um (M1.b) to a strip contact or a resistor's rail strap")
        wires = {net: (choice[net], span(net, choice[net])) for net in routed}
        return stubs, wires

    # drawing
    def draw(self):
        from c4m.pdk import ihpsg13g2 as pdk
        from pdkmaster.technology import geometry as geo
        from pdkmaster.technology import property_ as prop
        from pdkmaster.io.klayout import export2db

        t = self.t
        prims = pdk.tech.primitives
        nmos, pmos = prims["sg13g2_lv_nmos"], prims["sg13g2_lv_pmos"]
        activ, poly, cont = prims["Activ"], prims["GatPoly"], prims["Cont"]
        metal1, via1, metal2 = prims["Metal1"], prims["Via1"], prims["Metal2"]
        psd, nwell = prims["pSD"], prims["NWell"]

        circuit = pdk.cktfab.new_circuit(name=self.name)
        ports = {}
        devices = []
        for chain in self.chains:
            placed = chain.positions()
            for index, (x, item) in enumerate(placed):
                if isinstance(item, Gate):
                    model = nmos if chain.band == "N" else pmos
                    inst = circuit.instantiate(model, name=item.name, w=item.w, l=item.l)
                    devices.append((chain, index, x, item, inst))
                    left, right = placed[index - 1][1], placed[index + 1][1]
                    bulk = "VSS" if chain.band == "N" else "VDD"
                    for port, net in (("gate", item.net), ("sourcedrain1", left.net),
                                      ("sourcedrain2", right.net), ("bulk", bulk)):
                        ports.setdefault(net, []).append(inst.ports[port])
        nets = {name: circuit.new_net(name=name, external=name in self.ports, childports=tuple(childports))
                for name, childports in ports.items()}
        for resistor in self.resistors:
            for _, head in resistor.heads:
                if head.net not in nets:
                    nets[head.net] = circuit.new_net(name=head.net, external=head.net in self.ports)
        for name in self.ports:
            if name not in nets:
                nets[name] = circuit.new_net(name=name, external=True)
        layouter = pdk.layoutfab.new_circuitlayouter(
            circuit=circuit, boundary=geo.Rect(left=0.0, bottom=0.0, right=self.width, top=t.height))
        vdd = nets["VDD"]

        def p_args(band):
            return dict(implant=psd, well=nwell, well_net=vdd) if band == "P" else {}

        def rect(left, bottom, right, top):
            return geo.Rect(left=_snap(left), bottom=_snap(bottom), right=_snap(right), top=_snap(top))

        # devices and their diffusion
        lower_pad = sum(t.lower_gate_row) / 2
        upper_pad = sum(t.upper_gate_row) / 2
        for chain, index, x, item, inst in devices:
            bottom, top = self._extent(chain.band, item.w)
            y = (bottom + top) / 2
            layouter.place(inst, x=x, y=_snap(y))
        for chain in self.chains:
            for item, x, left_x, right_x, bottom, top in self._device_activ(chain):
                layouter.add_wire(net=nets[chain.items[0].net], wire=activ,
                                  shape=rect(left_x, bottom, right_x, top), **p_args(chain.band))
                if chain.band == "N":
                    poly_shape = rect(x - item.l / 2, top, x + item.l / 2, lower_pad)
                    pad_y = lower_pad
                else:
                    poly_shape = rect(x - item.l / 2, upper_pad, x + item.l / 2, bottom)
                    pad_y = upper_pad
                layouter.add_wire(net=nets[item.net], wire=poly, shape=poly_shape)
                if item.linked:
                    continue
                layouter.add_wire(net=nets[item.net], wire=cont, bottom=poly, x=x, y=pad_y)
            placed = chain.positions()
            for index, (x, item) in enumerate(placed):
                if isinstance(item, Gate) and item.linked:
                    partner_x, partner = self._partner(chain, index)
                    pad_y = lower_pad if chain.band == "N" else upper_pad
                    layouter.add_wire(net=nets[item.net], wire=poly,
                                      shape=rect(min(x - item.l / 2, partner_x - partner.l / 2), pad_y - PAD / 2,
                                                 max(x + item.l / 2, partner_x + partner.l / 2), pad_y + PAD / 2))
                if not isinstance(item, Node) or item.kind == "open":
                    continue
                bottom, top = self._node_height(chain, index)
                if chain.landing(index):
                    half = CONTACT / 2 + CONTACT_ENCLOSURE
                    layouter.add_wire(net=nets[chain.items[0].net], wire=activ,
                                      shape=rect(x - half, bottom, x + half, top), **p_args(chain.band))
                ys = self._node_contacts(chain, index)
                for y in ys:
                    if chain.band == "N":
                        layouter.add_wire(net=nets[item.net], wire=cont, bottom=activ, x=x, y=y)
                    else:
                        layouter.add_wire(net=nets[item.net], wire=cont, bottom=activ, x=x, y=y,
                                          bottom_implant=psd, bottom_well=nwell, well_net=vdd)
                low, high = ys[0] - CONTACT / 2 - METAL1_ENDCAP, ys[-1] + CONTACT / 2 + METAL1_ENDCAP
                if item.kind == "rail":
                    if chain.band == "N":
                        low = t.vss_rail[1] - METAL1_ENDCAP
                    else:
                        high = t.vdd_rail[0] + METAL1_ENDCAP
                    layouter.add_wire(net=nets[item.net], wire=metal1,
                                      shape=rect(x - CONTACT / 2, low, x + CONTACT / 2, high))
                elif item.kind in ("contact", "bridged"):
                    layouter.add_wire(net=nets[item.net], wire=metal1,
                                      shape=rect(x - CONTACT / 2, low, x + CONTACT / 2, high))

        # stubs, vias and channel wires
        stubs, wires = self.route()
        self.check_pins(wires)
        for terminal, low, high in stubs:
            layouter.add_wire(net=nets[terminal.net], wire=metal1,
                              shape=rect(terminal.x - STUB_WIDTH / 2, low, terminal.x + STUB_WIDTH / 2, high))
            if terminal.net in wires:
                y = wires[terminal.net][0]
                layouter.add_wire(net=nets[terminal.net], wire=via1, x=terminal.x, y=y,
                                  bottom_enclosure=prop.Enclosure((0.01, 0.05)),
                                  top_enclosure=prop.Enclosure((0.05, 0.005)))
        for net, (y, (left, right)) in wires.items():
            layouter.add_wire(net=nets[net], wire=metal2,
                              shape=rect(left, y - METAL2_WIDTH / 2, right, y + METAL2_WIDTH / 2))
        for net, shape in self.extra_metal1:
            layouter.add_wire(net=nets[net], wire=metal1, shape=rect(*shape))
        for pin in self.pins:
            for shape in pin.rects:
                layouter.add_wire(net=nets[pin.net], wire=metal1, shape=rect(*shape))

        layout = export2db(layouter.layout, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers,
                           cell_name=self.name, add_pin_label=False)
        self._frame(layout)
        self.routing = wires
        return layout

    def _frame(self, layout: kdb.Layout):
        t = self.t
        cell = layout.top_cell()
        w = self.width

        def layer(name):
            number, datatype = LAYERS[name]
            return layout.layer(number, datatype)

        def box(name, left, bottom, right, top):
            cell.shapes(layer(name)).insert(kdb.Box(int(round(left * NM)), int(round(bottom * NM)),
                                                    int(round(right * NM)), int(round(top * NM))))

        # implants, wells and the outline come from the template, not from the device layouts
        for name in ("pSD", "NWell", "prBoundary"):
            cell.shapes(layer(name)).clear()

        column = t.edge_column_width
        # rails and rail taps
        for (bottom, top), net in ((t.vss_rail, "VSS"), (t.vdd_rail, "VDD")):
            box("Metal1", 0, bottom, w, top)
            box("Metal1.pin", 0, bottom, w, top)
            cell.shapes(layer("Metal1.label")).insert(
                kdb.Text(net, kdb.Trans(int(round(w / 2 * NM)), int(round((bottom + top) / 2 * NM)))))
        for bottom, top in (t.vss_tap, t.vdd_tap):
            box("Activ", 0, bottom, w, top)
            centre = (bottom + top) / 2
            for x in t.site_centres(self.sites):
                box("Cont", x - CONTACT / 2, centre - CONTACT / 2, x + CONTACT / 2, centre + CONTACT / 2)
        # middle strips
        box("Activ", 0, t.p_strip[0], w, t.p_strip[1])
        box("Activ", 0, t.n_strip[0], w, t.n_strip[1])
        # contacts near both sides, and inside a wide cell, keep every point of a strip within 6 um
        # of diffusion from a contact (LU.d, LU.d1)
        for strip in (t.p_strip, t.n_strip):
            centre = (strip[0] + strip[1]) / 2
            for x in self.strip_contacts():
                box("Cont", x - CONTACT / 2, centre - CONTACT / 2, x + CONTACT / 2, centre + CONTACT / 2)
                box("Metal1", x - CONTACT / 2, centre - t.strip_contact_patch / 2,
                    x + CONTACT / 2, centre + t.strip_contact_patch / 2)
        # edge columns
        if self.sites == 1:
            box("Activ", 0, t.vss_tap[0], w, t.p_strip[1])
            box("Activ", 0, t.n_strip[0], w, t.vdd_tap[1])
        else:
            for left in (0, w - column):
                box("Activ", left, t.vss_tap[0], left + column, t.p_strip[1])
                box("Activ", left, t.n_strip[0], left + column, t.vdd_tap[1])
        # pSD over the p+ ties
        over = t.implant_overlap
        side = t.side_psd_extension
        box("pSD", -side, t.vss_tap[0] - over, w + side, t.vss_tap[1] + over)
        box("pSD", -side, t.p_strip[0] - over, w + side, t.p_strip[1] + over)
        if self.sites == 1:
            box("pSD", -side, t.vss_tap[0] - over, w + side, t.p_strip[1] + over)
        else:
            box("pSD", -side, t.vss_tap[0] - over, column + over, t.p_strip[1] + over)
            box("pSD", w - column - over, t.vss_tap[0] - over, w + side, t.p_strip[1] + over)
        # pSD over the PMOS band
        if any(chain.band == "P" for chain in self.chains):
            box("pSD", t.device_side_clearance - PSD_ENCLOSURE_PACTIV, t.pmos_band[0] - GATE_TO_PSD,
                w - t.device_side_clearance + PSD_ENCLOSURE_PACTIV, t.pmos_band[1] + GATE_TO_PSD)
        # NWell
        box("NWell", -t.nwell_side_extension, t.nwell_edge, w + t.nwell_side_extension, t.nwell_top)
        box("prBoundary", 0, 0, w, t.height)
        # pins and labels
        for pin in self.pins:
            for shape in pin.rects:
                box("Metal1.pin", *shape)
            left, bottom, right, top = pin.rects[0]
            cell.shapes(layer("Metal1.label")).insert(
                kdb.Text(pin.net, kdb.Trans(int(round((left + right) / 2 * NM)), int(round((bottom + top) / 2 * NM)))))
        # resistors
        for resistor in self.resistors:
            for name, _, shape in self.resistor_shapes(resistor):
                box(name, *shape)
        # merge each layer so that the GDS holds one polygon set per layer
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype == 0:
                region = kdb.Region(cell.shapes(index))
                region.merge()
                cell.shapes(index).clear()
                cell.shapes(index).insert(region)

    def write(self, path: Path):
        layout = self.draw()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        scratch = path.with_name(f".{path.stem}.tmp.gds")
        layout.write(str(scratch))
        scratch.replace(path)
        return path

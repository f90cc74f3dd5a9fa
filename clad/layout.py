from __future__ import annotations

import dataclasses
from pathlib import Path

import klayout.db as kdb

from clad.template import (ACTIV_SPACE, CONTACT_ENCLOSURE, CONTACT_SIZE, GATE_TO_PSD, LAYERS, METAL1_AREA,
                           METAL1_SPACE, PSD_ENCLOSURE_PACTIV, TEMPLATE, TIE_EXTENSION, Template)

# half gate pitch beside each kind of diffusion node
HALF_PITCH = {"open": 0.24, "rail": 0.255, "contact": 0.255, "drain": 0.39}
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
                half = HALF_PITCH[node.kind]
                if self.landing(node_index):
                    half = max(half, LANDING_HALF_PITCH)
                x = round(x + half + (previous.extra if isinstance(previous, Node) else 0.0), 3)
            placed.append((x, item))
        return placed

    @property
    def end(self):
        return self.positions()[-1][0]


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


def channel_tracks(template: Template = TEMPLATE) -> tuple:
    low = sum(template.lower_gate_row) / 2
    high = sum(template.upper_gate_row) / 2
    step = (high - low) / (CHANNEL_TRACK_COUNT - 1)
    return tuple(_snap(low + k * step) for k in range(CHANNEL_TRACK_COUNT))


class Cell:
    """One cell drawn on the template: devices with PDKMaster, frame with klayout.db."""

    def __init__(self, name: str, sites: int, chains: list, pins: list, ports: list,
                 template: Template = TEMPLATE, tracks: dict | None = None, extra_metal1: list | None = None,
                 strip_contacts: tuple = (), facing: str = "rails"):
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
        partners = [(abs(px - x), px) for px, other in placed
                    if isinstance(other, Gate) and other is not gate and other.net == gate.net and not other.linked]
        if not partners:
            raise LayoutError(f"{self.name}: linked gate {gate.name} has no contacted gate of net {gate.net} in its chain")
        return min(partners)[1]

    def _node_contacts(self, chain, index):
        bottom, top = self._node_height(chain, index)
        # facing the channel, a drain takes one contact at its channel end and a rail node
        # one at its rail end, which keeps each strap short
        if chain.facing_channel and chain.items[index].kind in ("rail", "drain"):
            end = CONTACT_ENCLOSURE + CONTACT / 2
            at_bottom = (chain.band == "N") == (chain.items[index].kind == "rail")
            return [_snap(bottom + end if at_bottom else top - end)]
        return self._contacts(bottom, top)

    def _contacts(self, bottom, top):
        usable = round(top - bottom - 2 * CONTACT_ENCLOSURE, 6)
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
                    inst = circuit.instantiate(model, name=item.name, w=item.w, l=GATE_LENGTH)
                    devices.append((chain, index, x, item, inst))
                    left, right = placed[index - 1][1], placed[index + 1][1]
                    bulk = "VSS" if chain.band == "N" else "VDD"
                    for port, net in (("gate", item.net), ("sourcedrain1", left.net),
                                      ("sourcedrain2", right.net), ("bulk", bulk)):
                        ports.setdefault(net, []).append(inst.ports[port])
        nets = {name: circuit.new_net(name=name, external=name in self.ports, childports=tuple(childports))
                for name, childports in ports.items()}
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
                    poly_shape = rect(x - GATE_LENGTH / 2, top, x + GATE_LENGTH / 2, lower_pad)
                    pad_y = lower_pad
                else:
                    poly_shape = rect(x - GATE_LENGTH / 2, upper_pad, x + GATE_LENGTH / 2, bottom)
                    pad_y = upper_pad
                layouter.add_wire(net=nets[item.net], wire=poly, shape=poly_shape)
                if item.linked:
                    continue
                layouter.add_wire(net=nets[item.net], wire=cont, bottom=poly, x=x, y=pad_y)
            placed = chain.positions()
            for index, (x, item) in enumerate(placed):
                if isinstance(item, Gate) and item.linked:
                    partner = self._partner(chain, index)
                    pad_y = lower_pad if chain.band == "N" else upper_pad
                    layouter.add_wire(net=nets[item.net], wire=poly,
                                      shape=rect(min(x, partner) - GATE_LENGTH / 2, pad_y - PAD / 2,
                                                 max(x, partner) + GATE_LENGTH / 2, pad_y + PAD / 2))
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
                elif item.kind == "contact":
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

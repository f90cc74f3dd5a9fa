from __future__ import annotations

import dataclasses
import math
from pathlib import Path

SOURCE = "clad/template.py"
GRID_UM = 0.005

# the kit's own cells are 9 tracks of 0.42 um
KIT_TRACKS = 9

# layers as the kit's cells draw them: (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
    "nSD": (7, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

ROW_TEMPLATE = {
    "site_name": "CladSite",
    "site_width": 0.48,
    "track_pitch": 0.42,
    "tracks": 15,
    "rail_width": 0.60,
    "rail_tap_width": 0.30,
    "implant_overlap": 0.03,
    "nmos_band": (0.48, 1.78),
    "lower_gate_row": (1.85, 2.15),
    "p_strip": (2.30, 2.60),
    "nwell_edge": 2.91,
    "n_strip": (3.15, 3.45),
    "upper_gate_row": (3.60, 3.90),
    "pmos_band": (3.97, 5.82),
    "nwell_top_extension": 0.42,
    "nwell_side_extension": 0.24,
    "edge_column_width": 0.15,
    "side_psd_extension": 0.16,
    "device_side_clearance": 0.36,
    "strip_contact_inset": 0.17,
    "strip_contact_patch": 0.58,
    "vertical_track_offset": 0.24,
    "horizontal_track_offset": 0.21,
}

# kit rules the template is budgeted against (SG13G2 layout rules)
ACTIV_SPACE = 0.21  # Act.b
PSD_WIDTH = 0.31  # pSD.a
PSD_SPACE_TO_ACTIV = 0.18  # pSD.d
NWELL_ENCLOSURE_PACTIV = 0.31  # NW.c
NWELL_SPACE_NACTIV = 0.31  # NW.d
NWELL_ENCLOSURE_NTAP = 0.24  # NW.e
CONTACT_SIZE = 0.16  # Cnt.a
GATE_TO_PSD = 0.30  # pSD.i and pSD.j
PSD_SPACE_NWELL_NACTIV = 0.03  # pSD.d1
CONTACT_ENCLOSURE = 0.07  # Cnt.c
PSD_ENCLOSURE_PACTIV = 0.18  # pSD.c
NWELL_SPACE_PTAP = 0.24  # NW.f
METAL1_SPACE = 0.18  # M1.b
METAL1_AREA = 0.09  # M1.d
TIE_EXTENSION = 6.0  # LU.d and LU.d1


class TemplateError(ValueError):
    """A template value is missing, garbled or breaks a rule of the row."""


def _on_grid(value: float) -> bool:
    return math.isclose(value / GRID_UM, round(value / GRID_UM), abs_tol=1e-6)


@dataclasses.dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    track_pitch: float
    tracks: int
    rail_width: float
    rail_tap_width: float
    implant_overlap: float
    nmos_band: tuple[float, float]
    lower_gate_row: tuple[float, float]
    p_strip: tuple[float, float]
    nwell_edge: float
    n_strip: tuple[float, float]
    upper_gate_row: tuple[float, float]
    pmos_band: tuple[float, float]
    nwell_top_extension: float
    nwell_side_extension: float
    edge_column_width: float
    side_psd_extension: float
    device_side_clearance: float
    strip_contact_inset: float
    strip_contact_patch: float
    vertical_track_offset: float
    horizontal_track_offset: float
    source: str = SOURCE

    @classmethod
    def from_values(cls, values: dict, source: str = SOURCE) -> "Template":
        names = [f.name for f in dataclasses.fields(cls) if f.name != "source"]
        for name in names:
            if name not in values:
                raise TemplateError(f"{source}: template value '{name}' is missing")
        for name in values:
            if name not in names:
                raise TemplateError(f"{source}: template value '{name}' is unknown")
        for name in names:
            _check_type(source, name, values[name])
        return cls(**{name: _as_tuple(values[name]) for name in names}, source=source)

    def __post_init__(self):
        self._check()

    # derived
    @property
    def height(self) -> float:
        return round(self.tracks * self.track_pitch, 3)

    @property
    def vss_tap(self) -> tuple[float, float]:
        return _span(0.0, self.rail_tap_width)

    @property
    def vdd_tap(self) -> tuple[float, float]:
        return _span(self.height, self.rail_tap_width)

    @property
    def vss_rail(self) -> tuple[float, float]:
        return _span(0.0, self.rail_width)

    @property
    def vdd_rail(self) -> tuple[float, float]:
        return _span(self.height, self.rail_width)

    @property
    def nwell_top(self) -> float:
        return round(self.height + self.nwell_top_extension, 3)

    def width(self, sites: int) -> float:
        return round(sites * self.site_width, 3)

    def site_centres(self, sites: int) -> list[float]:
        return [round((k + 0.5) * self.site_width, 3) for k in range(sites)]

    def vertical_tracks(self, width: float) -> list[float]:
        count = int(math.floor((width - self.vertical_track_offset) / self.site_width + 1e-9)) + 1
        return [round(self.vertical_track_offset + k * self.site_width, 3) for k in range(count)
                if self.vertical_track_offset + k * self.site_width < width]

    def horizontal_tracks(self) -> list[float]:
        return [round(self.horizontal_track_offset + k * self.track_pitch, 3) for k in range(self.tracks)]

    # checks
    def _fail(self, name: str, value, why: str):
        raise TemplateError(f"{self.source}: {name} = {value} {why}")

    def _check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("site_name", "source", "tracks"):
                continue
            for number in (value if isinstance(value, tuple) else (value,)):
                if not _on_grid(number):
                    self._fail(field.name, value, f"is off the {GRID_UM * 1000:g} nm grid")
                if number < 0:
                    self._fail(field.name, value, "is negative")
            if isinstance(value, tuple) and not value[0] < value[1]:
                self._fail(field.name, value, "does not run upwards")
        if self.tracks <= KIT_TRACKS:
            self._fail("tracks", self.tracks, f"is not above the kit's {KIT_TRACKS} tracks")
        height = self.height
        # bands in order from the VSS tap to the VDD tap
        stack = [
            ("vss rail tap", self.vss_tap),
            ("nmos_band", self.nmos_band),
            ("p_strip", self.p_strip),
            ("n_strip", self.n_strip),
            ("pmos_band", self.pmos_band),
            ("vdd rail tap", self.vdd_tap),
        ]
        for (low_name, low), (high_name, high) in zip(stack, stack[1:]):
            if round(high[0] - low[1], 3) < ACTIV_SPACE:
                self._fail(high_name, high, f"is less than {ACTIV_SPACE} um (Act.b) above {low_name} {low}"
                           f" in a cell of {self.tracks} tracks ({height} um)")
        for name in ("nmos_band", "lower_gate_row", "p_strip", "n_strip", "upper_gate_row", "pmos_band"):
            low, high = getattr(self, name)
            if low < 0 or high > height:
                self._fail(name, (low, high), f"lies outside the cell of {height} um")
        if not (self.nmos_band[1] < self.lower_gate_row[0] and self.lower_gate_row[1] < self.p_strip[0]):
            self._fail("lower_gate_row", self.lower_gate_row, "is not between the NMOS band and the p+ strip")
        if not (self.n_strip[1] < self.upper_gate_row[0] and self.upper_gate_row[1] < self.pmos_band[0]):
            self._fail("upper_gate_row", self.upper_gate_row, "is not between the n+ strip and the PMOS band")
        if round(self.nwell_edge - self.p_strip[1], 3) < NWELL_SPACE_PTAP:
            self._fail("nwell_edge", self.nwell_edge, f"lies less than {NWELL_SPACE_PTAP} um (NW.f) above the p+ strip")
        if round(self.nwell_edge - self.nmos_band[1], 3) < NWELL_SPACE_NACTIV:
            self._fail("nwell_edge", self.nwell_edge, f"lies less than {NWELL_SPACE_NACTIV} um (NW.d) above the NMOS band")
        if round(self.pmos_band[0] - self.nwell_edge, 3) < NWELL_ENCLOSURE_PACTIV:
            self._fail("nwell_edge", self.nwell_edge, f"encloses the PMOS band by less than {NWELL_ENCLOSURE_PACTIV} um (NW.c)")
        for name, gap in (("pmos_band", round(self.vdd_tap[0] - self.pmos_band[1], 3)),
                          ("n_strip", round(self.pmos_band[0] - self.n_strip[1], 3))):
            if gap < GATE_TO_PSD + PSD_SPACE_NWELL_NACTIV:
                self._fail(name, getattr(self, name), f"leaves {gap} um between a PMOS gate and an n+ tie, less than"
                           f" {GATE_TO_PSD} um (pSD.i) plus {PSD_SPACE_NWELL_NACTIV} um (pSD.d1)")
        if round(self.n_strip[0] - self.nwell_edge, 3) < NWELL_ENCLOSURE_NTAP:
            self._fail("nwell_edge", self.nwell_edge, f"encloses the n+ strip by less than {NWELL_ENCLOSURE_NTAP} um (NW.e)")
        if self.nwell_top_extension < NWELL_ENCLOSURE_NTAP + self.rail_tap_width / 2 - 1e-9:
            self._fail("nwell_top_extension", self.nwell_top_extension,
                       f"encloses the VDD rail tap by less than {NWELL_ENCLOSURE_NTAP} um (NW.e)")
        if self.nwell_side_extension < NWELL_ENCLOSURE_NTAP - 1e-9:
            self._fail("nwell_side_extension", self.nwell_side_extension,
                       f"encloses the n+ edge column by less than {NWELL_ENCLOSURE_NTAP} um (NW.e)")
        if round(self.nmos_band[0] - self.vss_tap[1] - self.implant_overlap, 3) < GATE_TO_PSD:
            self._fail("nmos_band", self.nmos_band, f"puts NMOS gates less than {GATE_TO_PSD} um from the VSS tap's pSD (pSD.j)")
        lone_column_psd = round(self.edge_column_width + self.implant_overlap + self.side_psd_extension, 3)
        if lone_column_psd < PSD_WIDTH:
            self._fail("side_psd_extension", self.side_psd_extension,
                       f"leaves a lone edge column's pSD {lone_column_psd} um wide against {PSD_WIDTH} um (pSD.a)")
        if round(self.device_side_clearance - self.side_psd_extension, 3) < PSD_SPACE_TO_ACTIV:
            self._fail("device_side_clearance", self.device_side_clearance,
                       f"leaves a neighbour's side pSD less than {PSD_SPACE_TO_ACTIV} um (pSD.d) from a device")
        if not self.edge_column_width < self.device_side_clearance:
            self._fail("edge_column_width", self.edge_column_width, "reaches the device area")
        if self.rail_tap_width < CONTACT_SIZE + 2 * CONTACT_ENCLOSURE - 1e-9:
            self._fail("rail_tap_width", self.rail_tap_width, "cannot enclose a contact (Cnt.c)")
        if self.strip_contact_inset < METAL1_SPACE / 2 + CONTACT_SIZE / 2 - 1e-9:
            self._fail("strip_contact_inset", self.strip_contact_inset,
                       f"leaves the strip contacts of abutted cells less than {METAL1_SPACE} um apart in Metal1 (M1.b)")
        if round(self.strip_contact_patch * CONTACT_SIZE, 4) < METAL1_AREA:
            self._fail("strip_contact_patch", self.strip_contact_patch,
                       f"gives a Metal1 patch smaller than {METAL1_AREA} um2 (M1.d)")
        if not _on_grid(self.site_width / 2):
            self._fail("site_width", self.site_width, "has its centre off the grid")


def _span(centre: float, width: float) -> tuple[float, float]:
    return (round(centre - width / 2, 3), round(centre + width / 2, 3))


def _as_tuple(value):
    return tuple(value) if isinstance(value, list) else value


PAIRS = ("nmos_band", "lower_gate_row", "p_strip", "n_strip", "upper_gate_row", "pmos_band")


def _check_type(source: str, name: str, value):
    if name == "site_name":
        if not isinstance(value, str) or not value.isidentifier():
            raise TemplateError(f"{source}: template value '{name}' = {value!r} is not a name")
        return
    if name == "tracks":
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"{source}: template value '{name}' = {value!r} is not a whole number of tracks")
        return
    if name in PAIRS:
        if not isinstance(value, (tuple, list)) or len(value) != 2:
            raise TemplateError(f"{source}: template value '{name}' = {value!r} is not a pair of lengths in um")
        numbers = value
    else:
        if isinstance(value, (tuple, list)):
            raise TemplateError(f"{source}: template value '{name}' = {value!r} is not a single length in um")
        numbers = (value,)
    for number in numbers:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise TemplateError(f"{source}: template value '{name}' = {value!r} is not a length in um")


TEMPLATE = Template.from_values(ROW_TEMPLATE)


def site_lef() -> str:
    t = TEMPLATE
    return (
        f"# generated by clad/abstract.py from {SOURCE}\n"
        "VERSION 5.8 ;\n"
        f"SITE {t.site_name}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;\n"
        f"END {t.site_name}\n"
        "END LIBRARY\n"
    )


def root() -> Path:
    return Path(__file__).resolve().parent.parent

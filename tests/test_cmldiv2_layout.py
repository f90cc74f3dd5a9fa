from pathlib import Path

import pytest

from clad.cells import cmldiv2
from clad.layout import Gate, Node
from clad.template import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / f"{cmldiv2.NAME}.spice"
MODELS = {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}
BULKS = {"N": "VSS", "P": "VDD"}


class DeviceError(ValueError):
    """A device line of the schematic or the plan cannot be read."""


def _micrometres(text):
    value = text.lower()
    scale = 1.0
    if value.endswith("u"):
        value = value[:-1]
    elif value.endswith("e-6"):
        value = value[:-3]
    else:
        scale = 1e6
    try:
        return round(float(value) * scale, 4)
    except ValueError:
        raise DeviceError(f"size {text!r} is not a length") from None


def device(line):
    """(name, kind, ends, gate, bulk, w, l) of one device line, ends unordered; kind is a model or rhigh."""
    fields = line.split()
    sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    nets = [field for field in fields[1:] if "=" not in field]
    if "w" not in sizes or "l" not in sizes:
        raise DeviceError(f"{fields[0]} gives no w or no l")
    w, l = _micrometres(sizes["w"]), _micrometres(sizes["l"])
    if nets[-1] == "rhigh" and len(nets) == 4:
        return fields[0], "rhigh", frozenset(nets[:2]), None, nets[2], w, l
    if nets[-1] in MODELS.values() and len(nets) == 5:
        if sizes.get("ng", "1") != "1" or sizes.get("m", "1") != "1":
            raise DeviceError(f"{fields[0]} has more than one finger or multiplier")
        return fields[0], nets[4], frozenset((nets[0], nets[2])), nets[1], nets[3], w, l
    raise DeviceError(f"{fields[0]} is neither a MOS nor an rhigh line: {line!r}")


def schematic_devices(text):
    return sorted(device(line) for line in text.splitlines() if line[:1] in ("X", "x"))


def drawn_devices(cell):
    """Every device of the plan as device() reads it: the chains' gates and the resistors' schematic lines."""
    found = []
    for chain in cell.chains:
        items = chain.items
        for index, item in enumerate(items):
            if isinstance(item, Gate):
                ends = frozenset((items[index - 1].net, items[index + 1].net))
                found.append((f"X{item.name}", MODELS[chain.band], ends, item.net, BULKS[chain.band],
                              round(item.w, 4), round(item.l, 4)))
    found += [device(resistor.spice_line()) for resistor in cell.resistors]
    return sorted(found)


def differences(drawn, schematic):
    names = [entry[0] for entry in drawn]
    twice = sorted({name for name in names if names.count(name) > 1})
    return ([f"{name} drawn twice" for name in twice]
            + [f"drawn {entry}" for entry in sorted(set(drawn) - set(schematic))]
            + [f"not drawn {entry}" for entry in sorted(set(schematic) - set(drawn))])


@pytest.fixture(scope="module")
def drawn():
    return drawn_devices(cmldiv2.CELL)


def test_every_schematic_device_is_drawn_once_with_its_nets_and_size(drawn):
    schematic = schematic_devices(SCHEMATIC.read_text())
    assert len(schematic) == 62
    assert differences(drawn, schematic) == []


def test_the_loads_lie_in_the_pmos_band_over_nwell_with_vdd_heads_on_the_rail():
    for resistor in cmldiv2.RESISTORS:
        assert resistor.band == "P" and resistor.bulk == "VDD"
        assert [head.kind for _, head in resistor.heads if head.net == "VDD"] == ["rail"]
        assert (resistor.w, resistor.l) == (0.5, 3.2)


@pytest.mark.parametrize("edit, found", [
    (("XMT1 MT IB VSS VSS sg13_lv_nmos w=1.0u", "XMT1 MT IB VSS VSS sg13_lv_nmos w=1.01u"), "not drawn ('XMT1'"),
    (("XMX4 MP MN MH VSS sg13_lv_nmos w=1.0u l=0.13u", "XMX4 MP MN MH VSS sg13_lv_nmos w=1.0u l=0.14u"),
     "not drawn ('XMX4'"),
    (("XRS1 VDD SP VDD rhigh", "XRS1 VDD SP VSS rhigh"), "not drawn ('XRS1'"),
    (("XIN1 IM MN IT", "XIN1 IM MP IT"), "not drawn ('XIN1'"),
    (("XQNO Q QO VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1\n", ""), "drawn ('XQNO'"),
])
def test_a_schematic_unlike_the_plan_shows_the_device(drawn, edit, found):
    text = SCHEMATIC.read_text()
    assert edit[0] in text
    problems = differences(drawn, schematic_devices(text.replace(*edit)))
    assert any(problem.startswith(found) for problem in problems)


def test_a_device_drawn_twice_is_named(drawn):
    schematic = schematic_devices(SCHEMATIC.read_text())
    assert differences(drawn + [drawn[0]], schematic)[0] == f"{drawn[0][0]} drawn twice"


@pytest.mark.parametrize("line", [
    "XMB IB IB VSS VSS sg13_lv_nmos w=1.0u",
    "XMB IB IB VSS VSS sg13_lv_nmos w=1.0u l=half",
    "XMB IB IB VSS sg13_lv_nmos w=1.0u l=0.5u",
    "XMB IB IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=2",
])
def test_a_garbled_device_line_is_refused(line):
    with pytest.raises(DeviceError):
        device(line)


def test_the_cell_is_a_whole_number_of_sites_and_routes():
    cell = cmldiv2.CELL
    assert cell.width == pytest.approx(TEMPLATE.width(cell.sites))
    stubs, wires = cell.route()
    cell.check_pins(wires)
    assert {pin.net for pin in cell.pins} == {"I", "Q", "CLK", "IB"}


def test_the_cell_ties_its_strips_where_its_generator_lists_them():
    cell = cmldiv2.CELL
    bars = {round((left + right) / 2, 3) for net, (left, bottom, right, top) in cell.extra_metal1
            if net == "VDD" and top >= TEMPLATE.height - 1e-9}
    assert bars == set(cmldiv2.STRIP_CONTACTS)
    assert set(cmldiv2.STRIP_CONTACTS) < set(cell.strip_contacts())


def test_protected_pairs_name_latch_outputs_of_both_latches():
    nets = {item.net for chain in cmldiv2.CELL.chains for item in chain.items if isinstance(item, Node)}
    for first, second, reason in cmldiv2.PROTECTED_PAIRS:
        assert first in nets and second in nets and reason

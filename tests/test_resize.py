from pathlib import Path

import pytest

from clad import qcrit, resize
from clad.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """* cell
.subckt clad_tspcdff_1 Q D CLK VDD VSS
XMP1A a D VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN1 X D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 X CLK k1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""
EXTRACTED = """* extracted
.subckt clad_tspcdff_1 Q D CLK VDD VSS
X0 VDD D a VDD sg13_lv_pmos ad=0.3p pd=2u as=0.1p ps=1u w=0.9u l=0.13u pre_layout=0
X1 x D VSS VSS sg13_lv_nmos ad=60f pd=1u as=30f ps=1u w=0.6u l=0.13u pre_layout=0
X2 k1 CLK x VSS sg13_lv_nmos ad=20f pd=1u as=20f ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 x VSS 2e-15
Cw1 CLK x
+ 1e-15
.ends
"""


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_a_named_device_takes_its_new_width_and_scaled_areas():
    text = resize.resized(EXTRACTED, SCHEMATIC, {"MN2": 0.15})
    line = device(text, "X2")
    assert "w=0.15u" in line and "ad=10f" in line and "as=10f" in line and "pd=1u" in line
    assert device(text, "X1") == device(EXTRACTED, "X1")


def test_wiring_scales_every_capacitor_and_only_those():
    text = resize.resized(EXTRACTED, SCHEMATIC, {}, wiring=0.75)
    assert device(text, "Cw0") == "Cw0 x VSS 1.5e-15"
    assert device(text, "Cw1") == "Cw1 CLK x 7.5e-16"
    assert device(text, "X0") == device(EXTRACTED, "X0")


def test_an_unknown_or_unmatched_device_fails():
    with pytest.raises(BenchError, match="no device MN9"):
        resize.resized(EXTRACTED, SCHEMATIC, {"MN9": 0.15})
    with pytest.raises(BenchError, match="X2 matches no schematic device"):
        resize.resized(EXTRACTED.replace("X2 k1 CLK x", "X2 k1 D x"), SCHEMATIC, {})
    with pytest.raises(BenchError, match="no device matching MN2"):
        resize.resized(EXTRACTED.replace("X2 k1 CLK x VSS sg13_lv_nmos ad=20f pd=1u as=20f ps=1u w=0.3u l=0.13u "
                                         "pre_layout=0\n", ""), SCHEMATIC, {"MN2": 0.15})


def test_a_garbled_width_area_or_capacitor_fails():
    with pytest.raises(BenchError, match="X2: 'abcf' is not a number"):
        resize.resized(EXTRACTED.replace("ad=20f", "ad=abcf"), SCHEMATIC, {"MN2": 0.15})
    with pytest.raises(BenchError, match="X2 has no width"):
        resize.resized(EXTRACTED.replace("w=0.3u l=0.13u pre", "l=0.13u pre"), SCHEMATIC, {"MN2": 0.15})
    with pytest.raises(BenchError, match="Cw0: '-2e-15' is not a positive number"):
        resize.resized(EXTRACTED.replace("Cw0 x VSS 2e-15", "Cw0 x VSS -2e-15"), SCHEMATIC, {})
    with pytest.raises(BenchError, match="cannot read the capacitor line"):
        resize.resized(EXTRACTED.replace("Cw0 x VSS 2e-15", "Cw0 x VSS"), SCHEMATIC, {})


def test_a_missing_cell_fails():
    with pytest.raises(BenchError, match="no .subckt clad_tspcdff_1"):
        resize.resized(EXTRACTED, SCHEMATIC.replace("clad_tspcdff_1", "clad_other_1"), {})


def test_every_variant_names_devices_of_the_flip_flop():
    names = set(resize.schematic_devices((ROOT / "cells" / "clad_tspcdff_1.spice").read_text()).values())
    for variant in resize.VARIANTS:
        assert set(variant.widths) <= names, variant.name


def test_the_least_charge_comes_from_single_strikes_in_either_order():
    class Target:
        def __init__(self, name, state, strikes):
            self.name, self.state, self.strikes = name, state, strikes

    def found(charge):
        return qcrit.Critical(charge, charge / 1.002, 0.0)

    pair = Target("x+xb", 0, (1, 2))
    first = {Target("x", 0, (1,)): found(7.5), Target("qb", 1, (1,)): found(6.1), pair: found(2.0)}
    second = {Target("x", 0, (1,)): found(6.1), Target("qb", 1, (1,)): found(7.5), pair: found(2.0)}
    assert resize.least_charge(first) == ("qb q1", 6.1)
    assert resize.least_charge(second) == ("x q0", 6.1)


def test_a_missing_netlist_stops_the_study(tmp_path, capsys):
    assert resize.main([str(tmp_path / "report.txt"), "--extracted", str(tmp_path / "none.spice")]) == 1
    assert "resize: error" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from clad import kit, spice, swing
from clad.bench import BenchError
from clad.characterise.waveform import Waveform

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "clad_cmldiv2_1.spice"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIMITS = tomllib.loads((ROOT / "signoff" / "clad.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}
SWING_MIN = ROWS["cml_swing_min"]["min"]
SWING_MAX = ROWS["cml_swing_max"]["max"]
VDD = 1.2
PERIOD = 1e-9 / swing.CLOCK_GHZ
START = swing.SETTLE_CYCLES * PERIOD - swing.READ_BEFORE_PS * 1e-12
STOP = (swing.SETTLE_CYCLES + swing.COUNT_CYCLES) * PERIOD
STEP = 5e-12
# an output moves this long after the clock edge that it follows, over this ramp
LAG = 60e-12
RAMP = 40e-12


def output(high, low, stage="master", ratio=2, spike=0.0, start_high=True, bumps=()):
    """A latch output that divides the clock by ratio, switching after the rising edges for the master
    and the falling ones for the slave, with a spike over its high level just after every clock edge
    and bumps of (time, volts) added to it."""
    offset = 0.0 if stage == "master" else PERIOD / 2
    times = [index * STEP for index in range(int(STOP / STEP) + 1)]
    values = []
    for t in times:
        since = t - offset - LAG
        switches = math.floor(since / (PERIOD * ratio / 2)) + 1 if since >= 0 else 0
        high_now = start_high != (switches % 2 == 1)
        into = since - (switches - 1) * PERIOD * ratio / 2 if switches else math.inf
        share = min(1.0, into / RAMP)
        was = low if high_now else high
        now = high if high_now else low
        value = was + (now - was) * share
        edge = t % (PERIOD / 2)
        if high_now and share == 1.0 and 20e-12 < edge < 60e-12:
            value += spike
        value += sum(volts for when, volts in bumps if abs(t - when) < STEP / 2)
        values.append(value)
    return Waveform(times, values, "mp")


# levels

def test_a_clean_output_reads_its_two_levels():
    found = swing.levels(output(1.2, 0.8), START, PERIOD, swing.COUNT_CYCLES)
    assert found.high == pytest.approx(1.2, abs=1e-9)
    assert found.low == pytest.approx(0.8, abs=1e-9)
    assert found.swing == pytest.approx(0.4, abs=1e-9)
    assert len(found.low_times) == swing.COUNT_CYCLES // 2


def test_a_slave_output_reads_as_a_master_output_does():
    found = swing.levels(output(1.1, 0.75, stage="slave"), START, PERIOD, swing.COUNT_CYCLES)
    assert found.swing == pytest.approx(0.35, abs=1e-9)


def test_the_feedthrough_spike_at_every_edge_is_left_out():
    found = swing.levels(output(1.2, 0.8, spike=0.07), START, PERIOD, swing.COUNT_CYCLES)
    assert found.high == pytest.approx(1.2, abs=1e-9)


def test_one_glitch_at_a_read_time_does_not_set_the_figure():
    read = swing.read_times(START, PERIOD, swing.COUNT_CYCLES)
    for bumps in ([(read[5], 0.1)], [(read[5], -0.1)], [(read[6], -0.15)]):
        found = swing.levels(output(1.2, 0.8, bumps=bumps), START, PERIOD, swing.COUNT_CYCLES)
        assert found.swing == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("target, held", [
    (SWING_MIN - 0.001, False), (SWING_MIN + 0.001, True), (SWING_MAX - 0.001, True), (SWING_MAX + 0.001, False)])
def test_swings_just_inside_and_outside_the_window_read_on_their_side(target, held):
    found = swing.levels(output(1.2, 1.2 - target), START, PERIOD, swing.COUNT_CYCLES)
    assert found.swing == pytest.approx(target, abs=1e-6)
    assert (SWING_MIN <= found.swing <= SWING_MAX) == held


def test_an_output_that_does_not_toggle_fails():
    flat = Waveform([0.0, STOP], [0.8, 0.8], "sn")
    with pytest.raises(swing.NotToggling, match="SN does not toggle: .* within 0 mV"):
        swing.levels(flat, START, PERIOD, swing.COUNT_CYCLES)


@pytest.mark.parametrize("amount, toggles", [(swing.TOGGLE_FLOOR_V - 0.005, False),
                                             (swing.TOGGLE_FLOOR_V + 0.005, True)])
def test_a_swing_just_under_the_floor_fails(amount, toggles):
    wave = output(1.2, 1.2 - amount)
    if toggles:
        assert swing.levels(wave, START, PERIOD, swing.COUNT_CYCLES).swing == pytest.approx(amount, abs=1e-9)
    else:
        with pytest.raises(swing.NotToggling, match="under the 0.1 V floor"):
            swing.levels(wave, START, PERIOD, swing.COUNT_CYCLES)


def test_an_output_stuck_for_one_output_period_fails():
    read = swing.read_times(START, PERIOD, swing.COUNT_CYCLES)
    wave = output(1.2, 0.8)
    stuck = [1.2 if read[3] < t < read[8] else v for t, v in zip(wave.time, wave.value)]
    with pytest.raises(swing.NotToggling, match="MP does not toggle: its levels in output period 2"):
        swing.levels(Waveform(wave.time, stuck, "mp"), START, PERIOD, swing.COUNT_CYCLES)


def test_an_output_at_the_clock_rate_fails():
    with pytest.raises(swing.NotToggling, match="MP reads low at .* one input period later, so it does not divide"):
        swing.levels(output(1.2, 0.8, ratio=1), START, PERIOD, swing.COUNT_CYCLES)


def test_an_output_held_one_phase_too_long_fails():
    read = swing.read_times(START, PERIOD, swing.COUNT_CYCLES)
    wave = output(1.2, 0.8)
    late = [0.8 if read[5] < t <= read[6] + STEP else v for t, v in zip(wave.time, wave.value)]
    assert Waveform(wave.time, late, "mp").at(read[6]) == pytest.approx(0.8)
    with pytest.raises(swing.NotToggling, match="does not divide by 2"):
        swing.levels(Waveform(wave.time, late, "mp"), START, PERIOD, swing.COUNT_CYCLES)


def test_a_dip_through_the_middle_after_every_edge_is_left_out():
    # the held latch dips towards the middle at each clock edge, as the extracted cell does at the slow corner
    dips = []
    for edge in range(2 * (swing.SETTLE_CYCLES + swing.COUNT_CYCLES)):
        dips += [(edge * PERIOD / 2 + 40e-12 + k * STEP, -0.25) for k in range(6)]
    found = swing.levels(output(1.2, 0.8, bumps=dips), START, PERIOD, swing.COUNT_CYCLES)
    assert found.swing == pytest.approx(0.4, abs=1e-9)


def test_an_odd_count_of_cycles_or_a_run_too_short_fails():
    with pytest.raises(BenchError, match="no whole number of output periods"):
        swing.levels(output(1.2, 0.8), START, PERIOD, 9)
    with pytest.raises(BenchError, match="outside the run"):
        swing.levels(output(1.2, 0.8), START, PERIOD, swing.COUNT_CYCLES + 2)


def test_the_phase_of_the_low_reads():
    read = swing.read_times(START, PERIOD, 4)
    assert swing.phase(tuple(read[0::2]), START, PERIOD) == "CLK high"
    assert swing.phase(tuple(read[1::2]), START, PERIOD) == "CLK low"
    assert swing.phase(tuple(read[:2]), START, PERIOD) == "both"


# least and greatest over the four outputs

@pytest.mark.parametrize("order", [("mp", "mn", "sp", "sn"), ("sn", "sp", "mn", "mp")])
def test_the_least_and_greatest_in_either_order(order):
    values = {"mp": 0.41, "mn": 0.36, "sp": 0.44, "sn": 0.39}
    least, greatest = swing.least_and_greatest({name: values[name] for name in order})
    assert least == ("mn", 0.36)
    assert greatest == ("sp", 0.44)


@pytest.mark.parametrize("master, least, greatest", [({"mp": 0.30, "mn": 0.50}, "mp", "mn"),
                                                     ({"mp": 0.50, "mn": 0.30}, "mn", "mp")])
def test_the_pick_follows_the_values_not_the_names(master, least, greatest):
    found = swing.least_and_greatest(master | {"sp": 0.4, "sn": 0.4})
    assert found == ((least, 0.30), (greatest, 0.50))


def test_a_missing_or_unreadable_swing_fails():
    with pytest.raises(BenchError, match="no swing for SN"):
        swing.least_and_greatest({"mp": 0.4, "mn": 0.4, "sp": 0.4})
    with pytest.raises(BenchError, match="swing of SP is nan"):
        swing.least_and_greatest({"mp": 0.4, "mn": 0.4, "sp": math.nan, "sn": 0.4})


# second method

CONFIG = tomllib.loads((ROOT / "signoff" / "clad.toml").read_text())
APART_GOAL = next(goal["max"] for goal in CONFIG["goal"] if goal["figure"] == "spec.swing_apart")


def test_the_second_method_is_bounded_at_fifteen_percent_at_one_corner():
    row = next(row for row in CONFIG["spec"] if row["name"] == "swing_apart")
    assert row["figure"] == "swing.swing_apart_pct" and len(row["corners"]) == 1
    assert APART_GOAL == 15


@pytest.mark.parametrize("share, agrees", [(1 + APART_GOAL / 100 - 0.001, True), (1 + APART_GOAL / 100 + 0.001, False),
                                           (1 - APART_GOAL / 100 + 0.001, True), (1 - APART_GOAL / 100 - 0.001, False)])
def test_the_swing_against_the_tail_current_times_the_load(share, agrees):
    current, load = 36e-6, 10.7e3
    error = swing.disagreement(current * load * share, current, load)
    assert error == pytest.approx(share - 1)
    output, worst = swing.worst_disagreement({"mp": error, "mn": 0.0})
    assert output == "mp" and (abs(worst) * 100 <= APART_GOAL) == agrees


@pytest.mark.parametrize("errors, expected", [({"mp": -0.12, "sn": 0.05}, "mp"), ({"mp": 0.05, "sn": -0.12}, "sn"),
                                              ({"mn": 0.08, "sp": -0.03}, "mn"), ({"mn": -0.03, "sp": 0.08}, "sp")])
def test_the_worst_disagreement_is_picked_in_either_order(errors, expected):
    assert swing.worst_disagreement(errors)[0] == expected


def test_an_unreadable_disagreement_fails():
    with pytest.raises(BenchError, match="no output"):
        swing.worst_disagreement({})
    with pytest.raises(BenchError, match="gives nan for SP"):
        swing.worst_disagreement({"mp": 0.01, "sp": math.nan})


def test_no_tail_current_predicts_no_swing():
    with pytest.raises(BenchError, match="predicts no swing"):
        swing.disagreement(0.4, 0.0, 10.7e3)


def header(corner_name):
    corner = spice.corner(corner_name)
    return corner.model_lines() + f".param vdd={corner.vdd:g}\n"


@pytest.mark.parametrize("corner, per_um, head", [("typ_1p20V_25C", 3250, 161), ("slow_1p08V_125C", 3220, 127)])
def test_the_load_from_the_kit_model(corner, per_um, head):
    model = swing.rhigh_model(header(corner))
    celsius = spice.corner(corner).temp

    def load(length):
        words = ("xr", "vdd", "mp", "vdd", "rhigh", "w=0.5e-6", f"l={length}e-6")
        return swing.resistance(model, swing.Device("xr", "rhigh", swing.ROLES[-4], words, 1), celsius)

    assert (load(3.2) - load(1.0)) / 2.2 == pytest.approx(per_um, rel=0.003)
    assert load(1.0) - per_um == pytest.approx(2 * head, abs=3)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_the_computed_load_is_the_one_ngspice_simulates(tmp_path, corner):
    sizes = ["w=0.5e-6 l=3.2e-6", "w=0.5u l=1u", "w=1e-6 l=4e-6 b=1", "w=0.5e-6 l=2e-6 m=2"]
    lines = [f"* rhigh at {corner}", header(corner), "vtop top 0 0.5"]
    for index, size in enumerate(sizes):
        lines += [f"vprobe{index} top end{index} 0", f"xr{index} end{index} 0 top rhigh {size}"]
    lines += [".control", "op"] + [f"print 0.5 / i(vprobe{index})" for index in range(len(sizes))]
    lines += [".endc", ".end", ""]
    spice.prepare(tmp_path)
    (tmp_path / "r.sp").write_text("\n".join(lines))
    text = spice.simulate(tmp_path, "r.sp")
    simulated = [float(value) for value in re.findall(r"^0\.5 / i\(vprobe\d\) = (\S+)", text, re.M)]
    model = swing.rhigh_model(header(corner))
    for size, ohms in zip(sizes, simulated, strict=True):
        words = ("xr", "vdd", "mp", "vdd", "rhigh", *size.split())
        device = swing.Device("xr", "rhigh", swing.ROLES[-4], words, 1)
        assert swing.resistance(model, device, spice.corner(corner).temp) == pytest.approx(ohms, rel=0.002), size


def test_a_header_without_the_resistor_corner_or_temperature_fails():
    text = header("typ_1p20V_25C")
    with pytest.raises(BenchError, match="names cornerRES.lib 0 times"):
        swing.rhigh_model(re.sub(r"(?m)^.*cornerRES.*$", "", text))
    with pytest.raises(BenchError, match="sets .temp 0 times"):
        swing.temperature(re.sub(r"(?m)^\.temp.*$", "", text))


def test_a_resistor_model_that_the_bench_does_not_know_fails(tmp_path):
    models = kit.ngspice_models()
    (tmp_path / "cornerRES.lib").write_text((models / "cornerRES.lib").read_text())
    original = (models / "resistors_mod.lib").read_text()
    (tmp_path / "resistors_mod.lib").write_text(original.replace("+leff=(b+1)*l+", "+leff=(b+2)*l+"))
    text = f".lib {tmp_path}/cornerRES.lib res_typ\n.temp 25\n"
    with pytest.raises(BenchError, match="not the model that this bench computes"):
        swing.rhigh_model(text)
    (tmp_path / "resistors_mod.lib").unlink()
    with pytest.raises(BenchError, match="cannot read the kit's resistor model"):
        swing.rhigh_model(text)


# netlist

def kit_cells():
    text = kit.kit_path(KIT_NETLIST).read_text()
    blocks = []
    for cell in (swing.BUFFER, swing.INVERTER):
        found = re.search(rf"^\.subckt {cell} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        blocks.append(found.group(0))
    return "\n".join(blocks)


def extracted(text):
    """The schematic as Magic writes it: devices numbered, drain and source of each second MOS swapped."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            if "mos" in line and count % 2:
                words[1], words[3] = words[3], words[1]
            words[0] = f"X{count}"
            count += 1
            line = " ".join(words) + " ad=0.1p pd=1u as=0.1p ps=1u"
        lines.append(line)
    return "\n".join(lines)


def test_the_schematic_has_every_device_by_name():
    ports, body = swing.check_cells(SCHEMATIC.read_text() + kit_cells())
    found = swing.find_devices(body)
    names = {role.label: [device.name for device in devices] for role, devices in found.items()}
    assert names["master tail mt"] == ["xmt1", "xmt2"]
    assert names["slave clock sh"] == ["xsk2"]
    assert names["master input mn"] == ["xmi1"]
    assert names["slave cross sp"] == ["xsx3", "xsx4"]
    assert names["master load mp"] == ["xrm1"]
    assert sum(map(len, found.values())) == 24


def test_devices_are_found_by_nets_after_extraction():
    ports, body = swing.check_cells(extracted(SCHEMATIC.read_text()) + "\n" + kit_cells())
    found = swing.find_devices(body)
    assert sum(map(len, found.values())) == 24
    probed = swing.probed_subckt(ports, body, found)
    assert probed.count("\nvprobe_") == 24
    # each probe sits on the upper net, whichever place the extractor gave it
    for role, devices in found.items():
        for device in devices:
            assert f"vprobe_{device.name} {role.upper} probe_{device.name} 0" in probed
            line = next(line for line in probed.splitlines() if line.startswith(device.name + " "))
            words = line.split()
            terminals = (words[1], words[3]) if device.mos else (words[1], words[2])
            assert sorted(terminals) == sorted((f"probe_{device.name}", role.lower))


def test_a_missing_load_fails():
    text = re.sub(r"(?m)^XRM1 .*$", "", SCHEMATIC.read_text())
    _, body = swing.check_cells(text + kit_cells())
    with pytest.raises(BenchError, match="no device for the master load, an rhigh from VDD to MP"):
        swing.find_devices(body)


def test_a_tail_of_another_type_or_gate_fails():
    text = SCHEMATIC.read_text().replace("XST1 ST IB VSS VSS sg13_lv_nmos", "XST1 ST IB VSS VSS sg13_lv_pmos")
    text = text.replace("XST2 ST IB VSS", "XST2 ST VDD VSS")
    _, body = swing.check_cells(text + kit_cells())
    with pytest.raises(BenchError, match="no device for the slave tail device, an NMOS with gate IB between ST"):
        swing.find_devices(body)


def test_a_missing_cell_or_kit_cell_fails():
    with pytest.raises(BenchError, match="no .subckt clad_cmldiv2_1"):
        swing.check_cells(kit_cells())
    with pytest.raises(BenchError, match="no .subckt sg13g2_inv_1"):
        swing.check_cells(SCHEMATIC.read_text() + re.sub(r"(?is)\.subckt sg13g2_inv_1.*", "", kit_cells()))
    with pytest.raises(BenchError, match="has ports i q clk vdd vss"):
        swing.check_cells(SCHEMATIC.read_text().replace("I Q CLK IB VDD VSS", "I Q CLK VDD VSS") + kit_cells())


# ngspice output

def settings(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.read_text() + kit_cells())
    (tmp_path / "header.spice").write_text(header("typ_1p20V_25C"))
    return {"vdd": VDD, "folder": tmp_path / "run", "header": tmp_path / "header.spice", "netlist": netlist,
            "corner": "typ_1p20V_25C"}


def test_a_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    found = settings(tmp_path)
    ports, body = swing.check_cells(found["netlist"].read_text())
    devices = swing.find_devices(body)
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", lambda folder, deck: "")
    with pytest.raises(BenchError, match="ngspice wrote no such file"):
        swing.simulate(found, ports, body, devices)

    def garbled(folder, deck):
        (folder / "out.txt").write_text("0 0.5\n1e-12 abc\n")
        return ""

    monkeypatch.setattr(spice, "simulate", garbled)
    with pytest.raises(BenchError, match="fields where"):
        swing.simulate(found, ports, body, devices)


def test_a_failed_ngspice_run_fails(tmp_path, monkeypatch):
    found = settings(tmp_path)
    ports, body = swing.check_cells(found["netlist"].read_text())

    def failed(folder, deck):
        raise spice.SpiceError("ngspice exited with 1")

    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", failed)
    with pytest.raises(BenchError, match=f"clad_cmldiv2_1 at {swing.CLOCK_GHZ:g} GHz: ngspice exited with 1"):
        swing.simulate(found, ports, body, swing.find_devices(body))


# the whole bench on a stand-in for ngspice

TAILS = ("xmt1", "xmt2", "xst1", "xst2")
TAIL_UA = 18.0


def ideal_ngspice(drops, stuck=()):
    """Latch outputs that fall by their drop from VDD, 18 uA in each tail device and 0.2 V of Vdsat."""

    def simulate(folder, deck):
        text = (folder / deck).read_text()
        vectors = re.search(r"wrdata out.txt (.*)", text).group(1).split()
        waves = {net: output(VDD, VDD - drops[net], "master" if net[0] == "m" else "slave",
                             start_high=net[1] == "p") for net in swing.OUTPUTS}
        columns = []
        for vector in vectors:
            net = re.fullmatch(r"v\(xdut\.(\w+)\)", vector)
            probe = re.fullmatch(r"i\(v\.xdut\.vprobe_(\w+)\)", vector)
            if net and net.group(1) in waves:
                columns.append([0.8 if net.group(1) in stuck else v for v in waves[net.group(1)].value])
            elif probe:
                columns.append([TAIL_UA * 1e-6 if probe.group(1) in TAILS else 1e-7] * len(waves["mp"].time))
            elif vector.startswith("@"):
                columns.append([0.2] * len(waves["mp"].time))
            else:
                columns.append([0.4] * len(waves["mp"].time))
        rows = [" ".join(f"{value:.9e}" for value in (t, *row)) for t, *row in zip(waves["mp"].time, *columns)]
        (folder / "out.txt").write_text("\n".join(rows) + "\n")
        return ""

    return simulate


def environ_for(tmp_path):
    found = settings(tmp_path)
    return {"SIGNOFF_CORNER": found["corner"], "SIGNOFF_DIR": str(found["folder"]),
            "SIGNOFF_HEADER": str(found["header"]), "SIGNOFF_NETLIST": str(found["netlist"]), "SIGNOFF_VDD": "1.2"}


def load_volts():
    model = swing.rhigh_model(header("typ_1p20V_25C"))
    words = ("xr", "vdd", "mp", "vdd", "rhigh", "w=0.5e-6", "l=3.2e-6")
    ohms = swing.resistance(model, swing.Device("xr", "rhigh", swing.ROLES[-4], words, 1), 25)
    return 2 * TAIL_UA * 1e-6 * ohms


def run_main(tmp_path, monkeypatch, capsys, drops, stuck=()):
    monkeypatch.setattr(spice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "simulate", ideal_ngspice(drops, stuck))
    status = swing.main(environ_for(tmp_path))
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_the_bench_prints_its_figures_and_table(tmp_path, monkeypatch, capsys):
    volts = load_volts()
    drops = {"mp": volts, "mn": volts * 0.95, "sp": volts * 1.05, "sn": volts}
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, drops)
    assert status == 0, notes
    assert list(figures) == ["swing_min_v", "swing_max_v", "tail_master_ua", "tail_slave_ua", "tail_headroom_v",
                             "swing_apart_pct"]
    assert float(figures["swing_min_v"]) == pytest.approx(volts * 0.95, abs=1e-4)
    assert float(figures["swing_max_v"]) == pytest.approx(volts * 1.05, abs=1e-4)
    assert float(figures["tail_master_ua"]) == pytest.approx(2 * TAIL_UA)
    assert float(figures["tail_headroom_v"]) == pytest.approx(0.2)
    assert float(figures["swing_apart_pct"]) == pytest.approx(5, abs=0.05)
    assert "least MN, greatest SP, furthest from I x R MN at -5.0%, 1 run in" in notes
    assert len([line for line in notes.splitlines() if re.match(r"swing: x\w+ +(master|slave) ", line)]) == 24
    assert (tmp_path / "run" / "swing" / "probed.spice").is_file()


@pytest.mark.parametrize("share", [0.84, 1.16])
def test_a_swing_apart_from_the_tail_current_times_the_load_is_printed_for_the_goal(tmp_path, monkeypatch, capsys,
                                                                                     share):
    volts = load_volts()
    drops = {"mp": volts, "mn": volts, "sp": volts, "sn": volts * share}
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, drops)
    assert status == 0, notes
    assert float(figures["swing_apart_pct"]) == pytest.approx(16, abs=0.05)
    assert float(figures["swing_apart_pct"]) > APART_GOAL
    assert f"furthest from I x R SN at {share - 1:+.1%}" in notes


def test_an_output_that_does_not_toggle_fails_the_bench(tmp_path, monkeypatch, capsys):
    volts = load_volts()
    status, figures, notes = run_main(tmp_path, monkeypatch, capsys, dict.fromkeys(swing.OUTPUTS, volts),
                                      stuck=("sp",))
    assert status == 1
    assert figures == {}
    assert "swing: error: SP does not toggle" in notes


def test_the_bench_outside_signoff_fails(capsys):
    assert swing.main({}) == 1
    assert "not set: SIGNOFF_CORNER" in capsys.readouterr().err


# the bench itself on the schematic, at the slow corner

def test_the_schematic_at_the_slow_corner(tmp_path):
    corner = spice.corner("slow_1p08V_125C")
    (tmp_path / "header.spice").write_text(header(corner.name))
    (tmp_path / "cells.spice").write_text(SCHEMATIC.read_text() + "\n" + kit_cells() + "\n")
    environ = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_DIR=str(tmp_path / "run"),
                   SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                   SIGNOFF_VDD=f"{corner.vdd:g}")
    result = subprocess.run([sys.executable, "-m", "clad.swing"], cwd=ROOT, env=environ, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert swing.TOGGLE_FLOOR_V < figures["swing_min_v"] <= figures["swing_max_v"] < corner.vdd
    assert figures["swing_apart_pct"] <= APART_GOAL
    assert "slow_1p08V_125C, least" in result.stderr

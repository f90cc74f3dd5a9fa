from __future__ import annotations

import math
import re
import statistics
import sys
import time as clock_time
from dataclasses import dataclass
from pathlib import Path

from clad import spice
from clad.bench import BenchError, check_inputs, environment, subckt
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, read_columns

CELL = "clad_cmldiv2_1"
PROBED = "clad_cmldiv2_1_probed"
BUFFER = "sg13g2_buf_4"
INVERTER = "sg13g2_inv_1"
PORTS = {"i": "i", "q": "q", "clk": "clk", "ib": "ib", "vdd": "vdd", "vss": "0"}
# the cell's fixture, as in its Liberty
BIAS = "i1 vdd ib 20u"

# The swing is a static figure, so each phase must outlast the latch's settling. On the
# extracted cell at the slow corner a latch output still moved 400 ps after its edge, and at
# 1 GHz the bench read a swing 35% short of its tail current times its load. At 250 MHz each
# phase lasts 2 ns.
CLOCK_GHZ = 0.25
SOURCE_EDGE_PS = 20.0
SETTLE_CYCLES = 8
# five output periods, an odd count for the median of their levels
COUNT_CYCLES = 10
POINTS_PER_PERIOD = 40
# Levels are read this long before each edge of the source starts, at the settled end of a
# clock phase. Just after each edge the clock feeds through and lifts the high output about
# 70 mV over VDD, which a plain maximum of the waveform would take in.
READ_BEFORE_PS = 25.0
# Settled levels of an output that does not toggle lie within millivolts of each other, and
# a latch that steers its tail at all moves its outputs by several tenths of a volt.
TOGGLE_FLOOR_V = 0.1

NMOS = re.compile(r"sg13_[lh]v_nmos")
RESISTOR = "rhigh"
# ngspice's nominal temperature, which the kit's .spiceinit leaves as it is
NOMINAL_TEMPERATURE = 27.0
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NotToggling(BenchError):
    """A latch output that does not swing once up and once down in each output period."""


@dataclass(frozen=True)
class Role:
    group: str
    latch: str
    gate: str | None
    # current is read entering upper and leaving by lower
    upper: str
    lower: str

    @property
    def label(self) -> str:
        return f"{self.latch} {self.group} {self.lower if self.group == 'load' else self.upper}"


ROLES = (
    Role("tail", "master", "ib", "mt", "vss"),
    Role("tail", "slave", "ib", "st", "vss"),
    Role("clock", "master", "clkp", "ma", "mt"),
    Role("clock", "master", "clkb", "mh", "mt"),
    Role("clock", "slave", "clkb", "sa", "st"),
    Role("clock", "slave", "clkp", "sh", "st"),
    Role("input", "master", "sn", "mn", "ma"),
    Role("input", "master", "sp", "mp", "ma"),
    Role("input", "slave", "mp", "sn", "sa"),
    Role("input", "slave", "mn", "sp", "sa"),
    Role("cross", "master", "mp", "mn", "mh"),
    Role("cross", "master", "mn", "mp", "mh"),
    Role("cross", "slave", "sp", "sn", "sh"),
    Role("cross", "slave", "sn", "sp", "sh"),
    Role("load", "master", None, "vdd", "mp"),
    Role("load", "master", None, "vdd", "mn"),
    Role("load", "slave", None, "vdd", "sp"),
    Role("load", "slave", None, "vdd", "sn"),
)
OUTPUTS = ("mp", "mn", "sp", "sn")
LATCH = {"mp": "master", "mn": "master", "sp": "slave", "sn": "slave"}
# A latch holds while the other is transparent, and its cross-coupled pair then steers the
# whole tail current into one load. The master is transparent while CLK is high.
HOLDS_WHILE_CLK_HIGH = {"master": False, "slave": True}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    role: Role
    words: tuple
    # position of the upper terminal in words, where the current probe goes
    upper_at: int

    @property
    def mos(self) -> bool:
        return self.role.group != "load"

    def parameter(self, key: str, default: float | None = None) -> float:
        for word in self.words:
            name, _, value = word.partition("=")
            if name == key and value:
                return number(value)
        if default is None:
            raise BenchError(f"{CELL}: {self.name} has no {key}")
        return default


@dataclass(frozen=True)
class Levels:
    high: float
    low: float
    # when each output period's lowest level was read
    low_times: tuple = ()

    @property
    def swing(self) -> float:
        return self.high - self.low


def number(word: str) -> float:
    match = NUMBER.fullmatch(word.strip("'\"{}").lower())
    if not match:
        raise BenchError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


# devices

def model_and_nets(words: list[str]) -> tuple[str, list[str]]:
    nodes = [word for word in words[1:] if "=" not in word]
    return (nodes[-1], nodes[:-1]) if nodes else ("", [])


def match(words: list[str]) -> Device | None:
    """The role of one netlist line, found by its device type and nets."""
    if not words[0].startswith("x"):
        return None
    model, nets = model_and_nets(words)
    if NMOS.fullmatch(model) and len(nets) == 4:
        gate, terminals = nets[1], (nets[0], nets[2])
    elif model == RESISTOR and len(nets) == 3:
        gate, terminals = None, (nets[0], nets[1])
    else:
        return None
    for role in ROLES:
        if (role.group == "load") == (gate is None) and gate == role.gate \
                and sorted(terminals) == sorted((role.upper, role.lower)):
            at = 1 if terminals[0] == role.upper else (3 if gate else 2)
            return Device(words[0], model, role, tuple(words), at)
    return None


def find_devices(body: list[list[str]]) -> dict[Role, list[Device]]:
    found = {role: [] for role in ROLES}
    for words in body:
        device = match(words)
        if device:
            found[device.role].append(device)
    missing = [role for role, devices in found.items() if not devices]
    if missing:
        raise BenchError(f"{CELL} has no device for {', '.join(describe(role) for role in missing)}")
    return found


def describe(role: Role) -> str:
    if role.group == "load":
        return f"the {role.latch} load, an {RESISTOR} from VDD to {role.lower.upper()}"
    return (f"the {role.latch} {role.group} device, an NMOS with gate {role.gate.upper()} between"
            f" {role.upper.upper()} and {role.lower.upper()}")


def probed_subckt(ports: list[str], body: list[list[str]], devices: dict[Role, list[Device]]) -> str:
    """The cell again under another name, with a 0 V source in series with each device read."""
    probed = {device.words: device for found in devices.values() for device in found}
    lines = [f".subckt {PROBED} {' '.join(ports)}"]
    for words in body:
        device = probed.get(tuple(words))
        if device is None:
            lines.append(" ".join(words))
            continue
        changed = list(words)
        changed[device.upper_at] = probe_node(device)
        lines.append(f"{probe_source(device)} {words[device.upper_at]} {probe_node(device)} 0")
        lines.append(" ".join(changed))
    lines.append(f".ends {PROBED}")
    return "\n".join(lines) + "\n"


def probe_node(device: Device) -> str:
    return f"probe_{device.name}"


def probe_source(device: Device) -> str:
    return f"vprobe_{device.name}"


# load resistance from the kit's model

def corner_section(header: str) -> tuple[Path, str]:
    found = re.findall(r"(?im)^\.lib\s+['\"]?(\S*?cornerRES\.lib)['\"]?\s+(\w+)", header)
    if len(found) != 1:
        raise BenchError(f"the header names cornerRES.lib {len(found)} times, not once")
    return Path(found[0][0]), found[0][1]


def temperature(header: str) -> float:
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header)
    if len(found) != 1:
        raise BenchError(f"the header sets .temp {len(found)} times, not once")
    return number(found[0])


def spice_lines(text: str) -> list[str]:
    """Logical lines without comments. A ';' comment ends its physical line only."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def block(text: str, start: str, end: str, what: str) -> list[str]:
    lines = spice_lines(text)
    opened = [index for index, line in enumerate(lines) if re.match(start, line, re.I)]
    if len(opened) != 1:
        raise BenchError(f"{what} is defined {len(opened)} times, not once")
    for index in range(opened[0], len(lines)):
        if re.match(end, lines[index], re.I):
            return lines[opened[0]:index + 1]
    raise BenchError(f"{what} has no end")


def assignments(lines: list[str]) -> dict[str, str]:
    found = {}
    for line in lines:
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            found.setdefault(name.lower(), value.lower())
    return found


def rhigh_model(header: str) -> dict[str, float]:
    """Sheet and head resistance of rhigh at the header's corner, and how the model takes w and l."""
    path, section = corner_section(header)
    try:
        corner_text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's resistor corners: {error}") from None
    lines = block(corner_text, rf"\.lib\s+{section}\b", r"\.endl\b", f"{path.name} section {section}")
    values = assignments(lines)
    includes = [line.split()[1].strip("'\"") for line in lines if line.lower().startswith(".include")]
    if "rsh_rhigh" not in values or len(includes) != 1:
        raise BenchError(f"{path.name} section {section} gives no rsh_rhigh, or not one model file")
    model_path = path.parent / includes[0]
    try:
        model_text = model_path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's resistor model: {error}") from None
    lines = block(model_text, r"\.subckt\s+rhigh\b", r"\.ends\b", f"{model_path.name} rhigh")
    cards = [line for line in lines if re.match(r"\.model\s+rmod_rhigh\b", line, re.I)]
    if len(cards) != 1:
        raise BenchError(f"{model_path.name}: rhigh has {len(cards)} models rmod_rhigh, not one")
    inside = assignments([line for line in lines if line.lower().startswith(".param")])
    card = assignments(cards)
    # The resistance below follows these expressions; a kit with others stops the bench.
    expected = {"leff": "(b+1)*l+(2/kappa*weff+ps)*b", "rz": "rzspec/w-(postsim>0)*rqrc/w"}
    cut = re.fullmatch(r"w-(\S+)", inside.get("weff", ""))
    if not cut or any(inside.get(key) != value for key, value in expected.items()) \
            or card.get("rsh") != "rsh_rhigh" or card.get("rc") != "rz":
        raise BenchError(f"{model_path.name}: rhigh is not the model that this bench computes its resistance from")
    try:
        model = {key: number(inside[key]) for key in ("kappa", "ps", "rzspec", "rqrc")}
        model |= {key: number(card.get(key, "0")) for key in ("tc1", "tc2", "tc1rc", "tc2rc")}
        model |= {"sheet": number(values["rsh_rhigh"]), "cut": number(cut.group(1)),
                  # the kit gives the model's own narrowing in um
                  "xw": number(card.get("xw", "0")) * 1e-6,
                  "tnom": number(card.get("tnom", str(NOMINAL_TEMPERATURE)))}
    except KeyError as error:
        raise BenchError(f"{model_path.name}: rhigh gives no {error}") from None
    return model


def resistance(model: dict[str, float], device: Device, celsius: float) -> float:
    """Resistance of one rhigh instance: the body's squares and a head at each end."""
    width, length = device.parameter("w"), device.parameter("l")
    bends = device.parameter("b", 0.0)
    space = device.parameter("ps", model["ps"])
    postsim = device.parameter("postsim", 0.0)
    count = device.parameter("m", 1.0)
    narrowed = width - model["cut"]
    squares = ((bends + 1) * length + (2 / model["kappa"] * narrowed + space) * bends) / (narrowed + model["xw"])
    rise = celsius - model["tnom"]
    body = model["sheet"] * (1 + model["tc1"] * rise + model["tc2"] * rise ** 2) * squares
    head = (model["rzspec"] - (postsim > 0) * model["rqrc"]) / width \
        * (1 + model["tc1rc"] * rise + model["tc2rc"] * rise ** 2)
    return (body + 2 * head) / count


def parallel(values: list[float]) -> float:
    return 1 / sum(1 / value for value in values)


# levels

def read_times(start: float, period: float, cycles: int) -> list[float]:
    """The end of each clock phase after start. Odd places end a CLK high phase."""
    return [start + index * period / 2 for index in range(1, 2 * cycles + 1)]


def levels(wave: Waveform, start: float, period: float, cycles: int) -> Levels:
    """High and low level over whole output periods, each the median over the periods of the highest and
    lowest of the four levels read at the ends of its clock phases."""
    if cycles < 2 or cycles % 2:
        raise BenchError(f"{cycles} cycles are no whole number of output periods")
    name = wave.name.upper()
    try:
        reads = [(wave.at(when), when) for when in read_times(start, period, cycles)]
    except MeasureError as error:
        raise BenchError(str(error)) from None
    periods = [reads[index:index + 4] for index in range(0, len(reads), 4)]
    for index, group in enumerate(periods, start=1):
        spread = max(group)[0] - min(group)[0]
        if spread < TOGGLE_FLOOR_V:
            raise NotToggling(f"{name} does not toggle: its levels in output period {index} lie within"
                              f" {spread * 1e3:.0f} mV, under the {TOGGLE_FLOOR_V:g} V floor")
    found = Levels(statistics.median(max(group)[0] for group in periods),
                   statistics.median(min(group)[0] for group in periods),
                   tuple(min(group)[1] for group in periods))
    # A divided output changes once per input period, so each read differs from the read two
    # phase ends later. Only the reads are judged: at each clock edge the latch that starts to
    # hold dips towards the middle before its cross-coupled pair takes the current, and on the
    # extracted cell at the slow corner that dip crosses the middle.
    middle = (found.high + found.low) / 2
    bits = [value > middle for value, _ in reads]
    for index in range(len(bits) - 2):
        if bits[index] == bits[index + 2]:
            raise NotToggling(f"{name} reads {'high' if bits[index] else 'low'} at {reads[index][1] * 1e9:.3f} ns"
                              f" and again one input period later, so it does not divide by 2")
    return found


def phase(times: tuple, start: float, period: float) -> str:
    """The clock phase whose ends the times are, as read_times places them."""
    high = [round((when - start) / (period / 2)) % 2 == 1 for when in times]
    return "CLK high" if all(high) else "CLK low" if not any(high) else "both"


def least_and_greatest(swings: dict[str, float]) -> tuple[tuple[str, float], tuple[str, float]]:
    missing = [output for output in OUTPUTS if output not in swings]
    if missing:
        raise BenchError(f"no swing for {', '.join(output.upper() for output in missing)}")
    for output, value in swings.items():
        if not math.isfinite(value):
            raise BenchError(f"the swing of {output.upper()} is {value}")
    least = min(swings.items(), key=lambda item: (item[1], item[0]))
    greatest = max(swings.items(), key=lambda item: (item[1], item[0]))
    return least, greatest


# second method

def disagreement(swing: float, current: float, load: float) -> float:
    """The swing's relative distance from the tail current times the load."""
    predicted = current * load
    if not (math.isfinite(predicted) and predicted > 0):
        raise BenchError(f"a tail current of {current * 1e6:.4g} uA through {load:.4g} Ohm predicts no swing")
    return swing / predicted - 1


def worst_disagreement(errors: dict[str, float]) -> tuple[str, float]:
    """The output whose swing lies furthest from its tail current times its load."""
    if not errors:
        raise BenchError("no output to set against its tail current")
    for output, error in errors.items():
        if not math.isfinite(error):
            raise BenchError(f"the second method gives {error} for {output.upper()}")
    return max(errors.items(), key=lambda item: (abs(item[1]), item[0]))


# run

def check_cells(text: str) -> tuple[list[str], list[list[str]]]:
    ports, body = subckt(text, CELL)
    unknown = [port for port in ports if port not in PORTS]
    missing = [port for port in PORTS if port not in ports]
    if unknown or missing:
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    for cell, expected in ((BUFFER, ["x", "a", "vdd", "vss"]), (INVERTER, ["y", "a", "vdd", "vss"])):
        found, _ = subckt(text, cell)
        if found != expected:
            raise BenchError(f"{cell} has ports {' '.join(found)}, not {' '.join(expected)}")
    return ports, body


def node(net: str) -> str:
    return PORTS[net] if net in PORTS else f"xdut.{net}"


def columns(devices: dict[Role, list[Device]]) -> dict[str, str]:
    """Each saved vector under the name it is read by."""
    nets = set(OUTPUTS)
    for role in ROLES:
        nets.update(net for net in (role.gate, role.upper, role.lower) if net and net != "vss")
    vectors = {net: f"v({node(net)})" for net in sorted(nets)}
    for found in devices.values():
        for device in found:
            vectors[f"i_{device.name}"] = f"i(v.xdut.{probe_source(device)})"
            if device.mos:
                # PSP's own saturation voltage, from the instance inside the kit's wrapper
                vectors[f"vdsat_{device.name}"] = f"@n.xdut.{device.name}.n{device.model}[vdss]"
    return vectors


def deck(ports: list[str], settings: dict, vectors: dict[str, str]) -> str:
    vdd = settings["vdd"]
    period_ps = 1000 / CLOCK_GHZ
    edge = SOURCE_EDGE_PS
    stop_ps = (SETTLE_CYCLES + COUNT_CYCLES) * period_ps
    saturation = [vector for vector in vectors.values() if vector.startswith("@")]
    lines = [
        f"* {CELL} clocked at {CLOCK_GHZ:g} GHz",
        f'.include "{Path(settings["header"]).resolve()}"',
        f'.include "{Path(settings["netlist"]).resolve()}"',
        ".include probed.spice",
        f"vdd vdd 0 {vdd:g}",
        BIAS,
        f"vin in 0 pulse(0 {vdd:g} 0 {edge:g}p {edge:g}p {period_ps / 2 - edge:.6g}p {period_ps:.6g}p)",
        f"xbuffer clk in vdd 0 {BUFFER}",
        f"xdut {' '.join(PORTS[port] for port in ports)} {PROBED}",
        f"xloadi loadi i vdd 0 {INVERTER}",
        f"xloadq loadq q vdd 0 {INVERTER}",
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "save all " + " ".join(saturation),
        f"tran {period_ps / POINTS_PER_PERIOD:.6g}p {stop_ps:.6g}p",
        f"wrdata out.txt {' '.join(vectors.values())}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(settings: dict, ports: list[str], body: list[list[str]],
             devices: dict[Role, list[Device]]) -> dict[str, Waveform]:
    folder = settings["folder"] / "swing"
    spice.prepare(folder)
    vectors = columns(devices)
    (folder / "probed.spice").write_text(probed_subckt(ports, body, devices))
    (folder / "run.sp").write_text(deck(ports, settings, vectors))
    try:
        spice.simulate(folder, "run.sp")
        return read_columns(folder / "out.txt", list(vectors))
    except (spice.SpiceError, MeasureError) as error:
        raise BenchError(f"{CELL} at {CLOCK_GHZ:g} GHz: {error}") from None


def voltage(waves: dict[str, Waveform], net: str, when: float) -> float:
    return 0.0 if net == "vss" else waves[net].at(when)


def operating_point(waves: dict[str, Waveform], device: Device, when: float) -> dict[str, float]:
    role = device.role
    lower = voltage(waves, role.lower, when)
    point = {"v": voltage(waves, role.upper, when) - lower, "i": waves[f"i_{device.name}"].at(when)}
    if device.mos:
        point |= {"vgs": voltage(waves, role.gate, when) - lower, "vdsat": waves[f"vdsat_{device.name}"].at(when)}
    return point


def tail_current(waves: dict[str, Waveform], devices: dict[Role, list[Device]], latch: str,
                 times: tuple) -> float:
    """The latch's tail current, the median over the given times."""
    tails = [device for role, found in devices.items() if role.group == "tail" and role.latch == latch
             for device in found]
    if not times:
        raise BenchError(f"no time to read the {latch} tail current at")
    return statistics.median(sum(waves[f"i_{device.name}"].at(when) for device in tails) for when in times)


def table(waves: dict[str, Waveform], devices: dict[Role, list[Device]], times: list[float]) -> tuple[list[str], float]:
    """Operating point lines at the ends of the last CLK high and CLK low phases, and the least
    Vds - Vdsat of the tail devices there."""
    moments = (("CLK high", times[-2]), ("CLK low", times[-1]))
    lines = [f"operating point at {moments[0][1] * 1e9:.4g} ns (end of CLK high) and {moments[1][1] * 1e9:.4g} ns"
             " (end of CLK low), V and uA",
             f"{'device':8} {'role':18}" + "".join(f" | {label + ':':9} {'Vgs':>6} {'Vds':>6} {'Vdsat':>6} {'Id':>6}"
                                                   for label, _ in moments)]
    headroom = math.inf
    for role, found in devices.items():
        for device in found:
            row = f"{device.name:8} {role.label:18}"
            for label, when in moments:
                point = operating_point(waves, device, when)
                if device.mos:
                    row += (f" | {'':9} {point['vgs']:6.3f} {point['v']:6.3f} {point['vdsat']:6.3f}"
                            f" {point['i'] * 1e6:6.2f}")
                else:
                    row += f" | {'':9} {'':>6} {point['v']:6.3f} {'':>6} {point['i'] * 1e6:6.2f}"
                if role.group == "tail":
                    headroom = min(headroom, point["v"] - point["vdsat"])
            lines.append(row)
    return lines, headroom


def main(environ=None, out=None, notes=None) -> int:
    out = sys.stdout if out is None else out
    notes = sys.stderr if notes is None else notes
    started = clock_time.monotonic()
    try:
        settings = environment(environ)
        check_inputs(settings)
        header = settings["header"].read_text()
        celsius = temperature(header)
        model = rhigh_model(header)
        ports, body = check_cells(settings["netlist"].read_text())
        devices = find_devices(body)
        loads = {role.lower: parallel([resistance(model, device, celsius) for device in found])
                 for role, found in devices.items() if role.group == "load"}
        waves = simulate(settings, ports, body, devices)
        period = 1e-9 / CLOCK_GHZ
        start = SETTLE_CYCLES * period - READ_BEFORE_PS * 1e-12
        times = read_times(start, period, COUNT_CYCLES)
        found = {output: levels(waves[output], start, period, COUNT_CYCLES) for output in OUTPUTS}
        (least_name, least), (greatest_name, greatest) = least_and_greatest(
            {output: value.swing for output, value in found.items()})
        tails = {latch: tail_current(waves, devices, latch, tuple(times[0 if high else 1::2]))
                 for latch, high in HOLDS_WHILE_CLK_HIGH.items()}
        # The bias ripples by a few percent from one phase end to the next, so each output's
        # swing is set against the tail current at the times its low level was read.
        currents = {output: tail_current(waves, devices, LATCH[output], found[output].low_times)
                    for output in OUTPUTS}
        errors = {output: disagreement(found[output].swing, currents[output], loads[output])
                  for output in OUTPUTS}
        apart_name, apart = worst_disagreement(errors)
        lines, headroom = table(waves, devices, times)
    except (BenchError, MeasureError, OSError) as error:
        print(f"swing: error: {error}", file=notes)
        return 1
    print(f"swing: {settings['corner']} at {celsius:g} C, CLK at {CLOCK_GHZ:g} GHz, levels read"
          f" {READ_BEFORE_PS:g} ps before each clock edge over {COUNT_CYCLES // 2} output periods", file=notes)
    print(f"swing: {'output':6} {'high V':>7} {'low V':>7} {'low at':>8} {'swing V':>8} {'tail uA':>8}"
          f" {'load kOhm':>10} {'I x R V':>8} {'apart':>7}", file=notes)
    for output in OUTPUTS:
        current, load = currents[output], loads[output]
        print(f"swing: {output.upper():6} {found[output].high:7.3f} {found[output].low:7.3f}"
              f" {phase(found[output].low_times, start, period):>8} {found[output].swing:8.3f}"
              f" {current * 1e6:8.2f} {load / 1e3:10.3f} {current * load:8.3f} {errors[output]:+7.1%}", file=notes)
    for line in lines:
        print(f"swing: {line}", file=notes)
    print(f"swing_min_v = {least:.4g}", file=out)
    print(f"swing_max_v = {greatest:.4g}", file=out)
    print(f"tail_master_ua = {tails['master'] * 1e6:.4g}", file=out)
    print(f"tail_slave_ua = {tails['slave'] * 1e6:.4g}", file=out)
    print(f"tail_headroom_v = {headroom:.4g}", file=out)
    print(f"swing_apart_pct = {abs(apart) * 100:.3g}", file=out)
    print(f"swing: {settings['corner']}, least {least_name.upper()}, greatest {greatest_name.upper()},"
          f" furthest from I x R {apart_name.upper()} at {apart:+.1%},"
          f" 1 run in {clock_time.monotonic() - started:.0f} s", file=notes)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

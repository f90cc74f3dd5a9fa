import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from clad import spice
from clad.characterise import liberty
from clad.characterise.flipflop import ramp as slew_ramp
from clad.characterise.waveform import MeasureError, read_columns
from clad.speed import divides

ROOT = Path(__file__).resolve().parent.parent
CELL = "clad_dmp23_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LOAD = 1e-15
# output periods left to settle from the starting state, then output periods judged
SETTLE = 2
COUNTED = 5
# the clock at this share of the least period that the Liberty allows must already fail
BELOW = 0.8
RATIOS = {1: 3, 0: 2}


@dataclass(frozen=True)
class Bounds:
    slew: float
    high: float
    low: float
    period: float

    def clocks(self) -> list[tuple[float, float]]:
        """The steady clocks at the corners of what STA accepts, as high and low phase: the least period
        with the least high phase and with the least low phase."""
        if self.period <= self.high + self.low:
            return [(self.high, self.low)]
        return [(self.high, self.period - self.high), (self.period - self.low, self.low)]


def bounds(text: str) -> Bounds:
    """The clock bounds of the prescaler's Liberty at the first slew of its pulse-width index, in s.
    A missing min_period leaves the period to the two widths, as STA does."""
    try:
        pin = liberty.parse(text).one("cell", CELL).one("pin", "CLK")
        width = liberty.timing(pin, "CLK", "min_pulse_width")
        slews = [width.one(table).numbers("index_1") for table in ("rise_constraint", "fall_constraint")]
        high, low = (width.one(table).numbers("values")[0] for table in ("rise_constraint", "fall_constraint"))
        period = float(pin.attributes.get("min_period", "0"))
    except (liberty.LibertyError, ValueError) as error:
        raise AssertionError(f"the Liberty's clock bounds cannot be read: {error}") from None
    if slews[0][0] != slews[1][0]:
        raise AssertionError(f"the high and low widths start at slews {slews[0][0]} and {slews[1][0]} ns")
    if not all(math.isfinite(value) for value in (high, low, period)) or min(high, low) <= 0 or period < 0:
        raise AssertionError(f"the Liberty bounds the clock by {high}, {low} and {period} ns")
    return Bounds(slews[0][0] * 1e-9, high * 1e-9, low * 1e-9, period * 1e-9)


def steady_clock(folder: Path, corner: spice.Corner, bounds: Bounds, high: float, low: float, mode: int,
                 load: float = LOAD) -> bool:
    """Whether the extracted cell divides on a steady clock from state 00, as the speed bench judges it,
    over COUNTED output periods."""
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make extract")
    spice.prepare(folder)
    vdd = corner.vdd
    ramp = slew_ramp(bounds.slew)
    period = high + low
    ratio = RATIOS[mode]
    # the window starts and ends half an input period before a rising edge
    start = low + (SETTLE * ratio - 0.5) * period
    stop = start + (COUNTED + 1) * ratio * period
    deck = "\n".join([
        f"* {CELL} on a steady clock, high {high * 1e12:.1f} ps and low {low * 1e12:.1f} ps",
        corner.model_lines().rstrip(),
        f".include {EXTRACTED}",
        f"vvdd VDD 0 {vdd:g}",
        "vvss VSS 0 0",
        f"vclk CLK 0 pulse(0 {vdd:g} {low - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {high - ramp:.6e} {period:.6e})",
        f"vmc MC 0 {mode * vdd:g}",
        f"xdut Q CLK MC VDD VSS {CELL}",
        f"cload Q 0 {load:g}",
        f".ic v(xdut.AB)={vdd:g} v(xdut.A)=0 v(xdut.QB)={vdd:g} v(xdut.S)=0 v(Q)=0",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 10p",
        "wrdata steady.txt v(CLK) v(Q)",
        ".endc",
        ".end",
        "",
    ])
    (folder / "steady.sp").write_text(deck)
    spice.simulate(folder, "steady.sp")
    try:
        waves = read_columns(folder / "steady.txt", ["v(CLK)", "v(Q)"])
    except MeasureError as error:
        raise AssertionError(f"{folder / 'steady.sp'}: {error}") from None
    return divides(waves["v(Q)"], vdd, period, start, COUNTED * ratio, ratio)


def committed_bounds(name: str) -> Bounds:
    path = LIBERTY / f"clad_{name}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty at {path}")
    return bounds(path.read_text())


# the Liberty's bounds

def liberty_text(high="0.103, 0.108", low="0.209, 0.211", period=None, cell=CELL):
    extra = "" if period is None else f"min_period : {period};"
    return f"""library (test) {{ cell ({cell}) {{ pin (CLK) {{ direction : input; {extra}
      timing () {{ related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (w) {{ index_1 ("0.01, 0.02"); values ("{high}"); }}
        fall_constraint (w) {{ index_1 ("0.01, 0.02"); values ("{low}"); }} }} }} }} }}"""


def test_without_a_min_period_the_widths_alone_set_the_clock():
    found = bounds(liberty_text())
    assert found.clocks() == [(pytest.approx(103e-12), pytest.approx(209e-12))]


@pytest.mark.parametrize("period, expected", [(0.4, 400e-12), (0.3, 312e-12)])
def test_the_period_is_the_greater_of_min_period_and_the_two_widths(period, expected):
    clocks = bounds(liberty_text(period=period)).clocks()
    assert [high + low for high, low in clocks] == [pytest.approx(expected)] * len(clocks)
    if expected > 312e-12:
        assert clocks == [(pytest.approx(103e-12), pytest.approx(297e-12)),
                          (pytest.approx(191e-12), pytest.approx(209e-12))]


@pytest.mark.parametrize("text", [
    liberty_text(period="fast"),
    liberty_text(high="0.103, wide"),
    liberty_text(cell="other"),
    liberty_text(low="-0.2, 0.2"),
    liberty_text()[:-10],
])
def test_a_garbled_or_missing_bound_fails(text):
    with pytest.raises(AssertionError, match="clock bounds cannot be read|bounds the clock by"):
        bounds(text)


# the extracted cell at the Liberty's bounds

@pytest.mark.parametrize("mode", [1, 0])
@pytest.mark.parametrize("name", CORNERS)
def test_the_extracted_cell_divides_at_the_clock_bounds_of_its_liberty(tmp_path, name, mode):
    corner = spice.corner(name)
    found = committed_bounds(name)
    for index, (high, low) in enumerate(found.clocks()):
        assert steady_clock(tmp_path / str(index), corner, found, high, low, mode), (
            f"{name}, MC {mode}: a steady clock {high * 1e12:.1f} ps high and {low * 1e12:.1f} ps low does not"
            f" divide by {RATIOS[mode]} over {COUNTED} output periods")


@pytest.mark.parametrize("name", CORNERS)
def test_the_bounds_are_tight_enough_that_a_faster_clock_fails(tmp_path, name):
    corner = spice.corner(name)
    found = committed_bounds(name)
    high, low = found.clocks()[0]
    assert not steady_clock(tmp_path, corner, found, BELOW * high, BELOW * low, 1), (
        f"{name}: the cell still divides at {BELOW} of the least period that its Liberty allows")


@pytest.mark.xfail(strict=True, reason="at the least period that the Liberty allows, Q is high for one input period, "
                   "too short for its rise into the Liberty's max_capacitance to pass 80% of VDD, although the "
                   "registers still divide; the steady-clock search runs with 1 fF on Q")
@pytest.mark.parametrize("name", CORNERS)
def test_q_swings_into_its_max_capacitance_at_the_clock_bounds(tmp_path, name):
    corner = spice.corner(name)
    found = committed_bounds(name)
    path = LIBERTY / f"clad_{name}.lib"
    load = float(liberty.read(path).one("cell", CELL).one("pin", "Q").attribute("max_capacitance")) * 1e-12
    high, low = found.clocks()[0]
    assert steady_clock(tmp_path, corner, found, high, low, 1, load)

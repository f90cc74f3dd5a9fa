import math

import pytest

from clad.characterise.search import SearchError, least_passing
from clad.characterise.waveform import FALL, RISE, MeasureError, Waveform, crossings, delay, integral, \
    read_columns, settles, transition

SUPPLY = 1.2


def ramp_wave(name, edges, stop=10e-9):
    """Straight ramps between the rails: each edge is (start, length, level it moves to)."""
    level = (1 - edges[0][2]) * SUPPLY
    times, values = [0.0], [level]
    for start, length, target in edges:
        times += [start, start + length]
        values += [level, target * SUPPLY]
        level = target * SUPPLY
    times.append(stop)
    values.append(level)
    return Waveform(times, values, name)


def test_rising_input_to_falling_output():
    clock = ramp_wave("clk", [(1e-9, 0.1e-9, 1)])
    output = ramp_wave("q", [(1.2e-9, 0.2e-9, 0)])
    # 50% of the clock at 1.05 ns, of Q at 1.3 ns
    assert delay(clock, RISE, output, FALL, SUPPLY, 0) == pytest.approx(0.25e-9, rel=1e-3)


def test_falling_input_to_rising_output():
    clock = ramp_wave("clk", [(1e-9, 0.1e-9, 1), (3e-9, 0.1e-9, 0)])
    output = ramp_wave("q", [(3.5e-9, 0.4e-9, 1)])
    assert delay(clock, FALL, output, RISE, SUPPLY, 0) == pytest.approx(0.65e-9, rel=1e-3)


def test_the_edge_after_the_start_is_taken_in_either_order():
    clock = ramp_wave("clk", [(1e-9, 0.1e-9, 1), (3e-9, 0.1e-9, 0), (5e-9, 0.1e-9, 1)])
    output = ramp_wave("q", [(1.2e-9, 0.1e-9, 1), (5.4e-9, 0.1e-9, 0)])
    assert delay(clock, RISE, output, RISE, SUPPLY, 0) == pytest.approx(0.2e-9, rel=1e-3)
    assert delay(clock, RISE, output, FALL, SUPPLY, 4e-9) == pytest.approx(0.4e-9, rel=1e-3)
    # an output edge before the input edge is never taken as the response
    early = ramp_wave("q", [(0.5e-9, 0.1e-9, 1), (2e-9, 0.1e-9, 0)])
    assert delay(clock, RISE, early, FALL, SUPPLY, 0) == pytest.approx(1.0e-9, rel=1e-3)


def test_slew_of_a_straight_ramp_in_both_directions():
    rising = ramp_wave("q", [(1e-9, 0.5e-9, 1)])
    falling = ramp_wave("q", [(1e-9, 0.5e-9, 1), (4e-9, 1.0e-9, 0)])
    assert transition(rising, RISE, SUPPLY, 0) == pytest.approx(0.3e-9, rel=1e-3)
    assert transition(falling, FALL, SUPPLY, 2e-9) == pytest.approx(0.6e-9, rel=1e-3)


def test_a_waveform_that_never_crosses_the_threshold_fails():
    clock = ramp_wave("clk", [(1e-9, 0.1e-9, 1)])
    runt = Waveform([0, 1e-9, 2e-9, 3e-9], [0, 0.55, 0.1, 0], "q")
    with pytest.raises(MeasureError, match="q never rises through 0.6 V"):
        delay(clock, RISE, runt, RISE, SUPPLY, 0)
    with pytest.raises(MeasureError, match="never rises"):
        transition(runt, RISE, SUPPLY, 0)
    # a slew needs the second threshold too
    partial = Waveform([0, 1e-9, 2e-9], [0, 0.7, 0.7], "q")
    with pytest.raises(MeasureError, match="through 0.96 V"):
        transition(partial, RISE, SUPPLY, 0)


def test_crossings_count_both_edges_of_a_glitch():
    glitch = Waveform([0, 1, 2, 3, 4], [0, 1.0, 0, 0, 0], "q")
    assert crossings(glitch, 0.6, RISE) == [pytest.approx(0.6)]
    assert crossings(glitch, 0.6, FALL) == [pytest.approx(1.4)]


def test_settling_catches_a_runt_after_the_rail_is_reached():
    clean = Waveform([0, 1, 2, 3, 4], [1.2, 1.2, 0.05, 0.0, 0.0], "q")
    assert settles(clean, 0.0, 0.12, 0.5)
    # a runt to 0.4 V never crosses VDD/2 again, yet leaves the band
    runt = Waveform([0, 1, 2, 3, 4, 5], [1.2, 1.2, 0.05, 0.4, 0.0, 0.0], "q")
    assert not settles(runt, 0.0, 0.12, 0.5)
    # just inside and just outside the band at the end
    assert settles(Waveform([0, 1, 2], [1.2, 0.0, 0.119], "q"), 0.0, 0.12, 0.5)
    assert not settles(Waveform([0, 1, 2], [1.2, 0.0, 0.121], "q"), 0.0, 0.12, 0.5)
    assert not settles(Waveform([0, 1, 2], [1.2, 1.2, 1.2], "q"), 0.0, 0.12, 0.5)


def test_integral_of_a_triangle():
    pulse = Waveform([0, 1, 2, 3], [0, 0, 2, 0], "i")
    assert integral(pulse, 0, 3) == pytest.approx(2.0)
    assert integral(pulse, 1.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="outside the run"):
        integral(pulse, 1, 4)
    with pytest.raises(MeasureError, match="empty interval"):
        integral(pulse, 2, 2)


def test_a_waveform_with_time_going_back_fails():
    with pytest.raises(MeasureError, match="time does not increase"):
        Waveform([0, 1, 1, 2], [0, 0, 0, 0], "v")
    with pytest.raises(MeasureError, match="3 times but 2 values"):
        Waveform([0, 1, 2], [0, 0], "v")


def test_columns_are_read(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 0.0 1.2\n 1e-9 0.6 1.2\n 2e-9 1.2 0.0\n")
    waves = read_columns(path, ["v(clk)", "v(q)"])
    assert waves["v(clk)"].value == [0.0, 0.6, 1.2]
    assert waves["v(q)"].time == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("text, reason", [
    ("0.0 0.0 1.2\n1e-9 0.6\n", "2 fields where 3 were written"),
    ("0.0 0.0 1.2\n1e-9 nonsense 1.2\n", "not a number"),
    ("0.0 0.0 1.2\n1e-9 nan 1.2\n", "not finite"),
    ("0.0 0.0 1.2\n", "fewer than two rows"),
    ("", "fewer than two rows"),
])
def test_a_garbled_output_file_fails(tmp_path, text, reason):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_columns(path, ["v(clk)", "v(q)"])


def test_a_missing_output_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice wrote no such file"):
        read_columns(tmp_path / "run.txt", ["v(clk)"])


def test_bisection_finds_the_least_passing_setup():
    limit = 123.4e-12
    bracket = least_passing(lambda setup: setup >= limit, -200e-12, 600e-12, 9)
    assert bracket.failing < limit <= bracket.passing
    assert bracket.width == pytest.approx(800e-12 / 2 ** 9)


def test_bisection_stops_on_a_case_just_past_either_end():
    high = 600e-12
    with pytest.raises(SearchError, match="fails even at the high end"):
        least_passing(lambda setup: setup >= high + 1e-15, -200e-12, high, 9)
    low = -200e-12
    with pytest.raises(SearchError, match="passes already at the low end"):
        least_passing(lambda setup: setup >= low - 1e-15, low, 600e-12, 9)
    with pytest.raises(SearchError, match="not above"):
        least_passing(lambda setup: True, 1.0, 1.0, 9)


def test_bisection_runs_a_fixed_number_of_trials():
    tried = []

    def passes(value):
        tried.append(value)
        return value >= 0.3

    least_passing(passes, 0.0, 1.0, 7)
    assert len(tried) == 2 + 7
    assert not math.isnan(sum(tried))

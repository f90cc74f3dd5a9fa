import itertools

STATES = [(a, b) for a in (0, 1) for b in (0, 1)]


def rising_functions(count: int) -> list[tuple[int, ...]]:
    """Truth tables over count inputs that never fall when an input rises."""
    size = 2 ** count
    found = []
    for table in itertools.product((0, 1), repeat=size):
        if all(table[low] <= table[high] for low in range(size) for high in range(size) if low & high == low):
            found.append(table)
    return found


def step(state, mc, first, second, inputs):
    levels = inputs(state, mc)
    index = sum(level << bit for bit, level in enumerate(levels))
    return first[index], second[index]


def loops(first, second, mc, inputs) -> set:
    found = set()
    for state in STATES:
        for _ in range(4):
            state = step(state, mc, first, second, inputs)
        cycle = {state}
        for _ in range(4):
            state = step(state, mc, first, second, inputs)
            cycle.add(state)
        found.add(frozenset(cycle))
    return found


def divides(first, second, inputs) -> bool:
    """One loop of three states with MC high and one of two with MC low."""
    return all(len(found) == 1 and len(next(iter(found))) == period
               for mc, period in ((1, 3), (0, 2)) for found in [loops(first, second, mc, inputs)])


def inverted_only(state, mc):
    a, b = state
    return 1 - a, 1 - b, mc, 1 - mc


def test_no_pair_of_first_stages_on_inverted_state_bits_divides_by_two_and_three():
    functions = rising_functions(4)
    assert len(functions) == 168
    assert not any(divides(first, second, inverted_only) for first in functions for second in functions)


def chosen(state, mc):
    a, b = state
    return int(b and mc), int(not a and not b)


def test_the_chosen_next_state_gives_the_documented_table():
    table = {(1, "00"): "01", (1, "01"): "10", (1, "10"): "00", (1, "11"): "10",
             (0, "00"): "01", (0, "01"): "00", (0, "10"): "00", (0, "11"): "00"}
    for (mc, state), after in table.items():
        a, b = (int(bit) for bit in state)
        assert "".join(map(str, chosen((a, b), mc))) == after


def test_a_search_that_may_read_a_true_state_bit_finds_the_chosen_cell():
    def with_true_b(state, mc):
        a, b = state
        return 1 - a, 1 - b, mc, b

    functions = rising_functions(4)
    first = tuple(int(index >> 2 & 1 and index >> 3 & 1) for index in range(16))
    second = tuple(int(index & 1 and index >> 1 & 1) for index in range(16))
    assert first in functions and second in functions
    assert divides(first, second, with_true_b)

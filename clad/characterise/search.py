from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass


class SearchError(ValueError):
    """A bisection bracket does not hold: its low end passes or its high end fails."""


@dataclass(frozen=True)
class Bracket:
    failing: float
    passing: float

    @property
    def width(self) -> float:
        return abs(self.passing - self.failing)


def least_passing(passes: Callable[[float], bool], low: float, high: float, steps: int,
                  what: str = "the search") -> Bracket:
    """Bisect for the least value that passes, where values above it pass and values below it fail.

    Both ends are tried first, so a search whose bracket does not hold stops with an error
    instead of returning an end. Each of the fixed number of steps halves the bracket.
    """
    if not high > low:
        raise SearchError(f"{what}: the high end {high:.6g} is not above the low end {low:.6g}")
    if steps < 1:
        raise SearchError(f"{what}: {steps} steps")
    if not passes(high):
        raise SearchError(f"{what}: fails even at the high end {high:.6g}")
    if passes(low):
        raise SearchError(f"{what}: passes already at the low end {low:.6g}")
    failing, passing = low, high
    for _ in range(steps):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return Bracket(failing, passing)

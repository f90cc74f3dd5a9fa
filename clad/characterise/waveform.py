from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

RISE = "rise"
FALL = "fall"


class MeasureError(ValueError):
    """A waveform does not show the event that a measure needs."""


@dataclass(frozen=True)
class Waveform:
    time: Sequence[float]
    value: Sequence[float]
    name: str = "v"

    def __post_init__(self):
        if len(self.time) != len(self.value):
            raise MeasureError(f"{self.name}: {len(self.time)} times but {len(self.value)} values")
        if len(self.time) < 2:
            raise MeasureError(f"{self.name}: fewer than two points")
        for earlier, later in zip(self.time, self.time[1:]):
            if not later > earlier:
                raise MeasureError(f"{self.name}: time does not increase at {later:.6g} s")

    def at(self, when: float) -> float:
        time, value = self.time, self.value
        if not time[0] <= when <= time[-1]:
            raise MeasureError(f"{self.name}: {when:.6g} s lies outside the run")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        span = time[high] - time[low]
        share = (when - time[low]) / span
        return value[low] + share * (value[high] - value[low])

    def final(self) -> float:
        return self.value[-1]

    def window(self, start: float, stop: float) -> list[float]:
        return [v for t, v in zip(self.time, self.value) if start <= t <= stop]


def crossings(wave: Waveform, level: float, direction: str, start: float = -math.inf,
              stop: float = math.inf) -> list[float]:
    if direction not in (RISE, FALL):
        raise ValueError(f"direction must be {RISE} or {FALL}, not {direction!r}")
    found = []
    points = list(zip(wave.time, wave.value))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if direction == RISE:
            crossed = v0 < level <= v1
        else:
            crossed = v0 > level >= v1
        if not crossed:
            continue
        when = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
        if start <= when <= stop:
            found.append(when)
    return found


def first_crossing(wave: Waveform, level: float, direction: str, start: float = -math.inf,
                   stop: float = math.inf) -> float:
    found = crossings(wave, level, direction, start, stop)
    if not found:
        raise MeasureError(
            f"{wave.name} never {direction}s through {level:.4g} V between {start:.6g} s and {stop:.6g} s")
    return found[0]


def opposite(direction: str) -> str:
    return FALL if direction == RISE else RISE


def delay(source: Waveform, source_direction: str, target: Waveform, target_direction: str,
          supply: float, start: float, share: float = 0.5) -> float:
    edge = first_crossing(source, share * supply, source_direction, start)
    return first_crossing(target, share * supply, target_direction, edge) - edge


def transition(wave: Waveform, direction: str, supply: float, start: float,
               lower: float = 0.2, upper: float = 0.8) -> float:
    if direction == RISE:
        first = first_crossing(wave, lower * supply, RISE, start)
        second = first_crossing(wave, upper * supply, RISE, first)
    else:
        first = first_crossing(wave, upper * supply, FALL, start)
        second = first_crossing(wave, lower * supply, FALL, first)
    return second - first


def settles(wave: Waveform, level: float, band: float, start: float, stop: float = math.inf) -> bool:
    """Whether the waveform comes within band of level after start and stays there until stop, or to
    its end."""
    inside = False
    for time, value in zip(wave.time, wave.value):
        if time <= start:
            continue
        if time > stop:
            break
        close = abs(value - level) <= band
        if inside and not close:
            return False
        inside = inside or close
    return inside


def integral(wave: Waveform, start: float, stop: float) -> float:
    if not stop > start:
        raise MeasureError(f"{wave.name}: empty interval {start:.6g} s to {stop:.6g} s")
    times = [start] + [t for t in wave.time if start < t < stop] + [stop]
    values = [wave.at(t) for t in times]
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def read_columns(path: Path, names: Sequence[str]) -> dict[str, Waveform]:
    """Read a wrdata file written with wr_singlescale: time, then one column per vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no such file")
    columns = len(names) + 1
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {columns} were written")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    time = [row[0] for row in rows]
    return {name: Waveform(time, [row[index] for row in rows], name)
            for index, name in enumerate(names, start=1)}

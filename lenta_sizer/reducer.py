"""The worst value of every specification row over its corners and conditions, and the score of a candidate."""

import dataclasses
import itertools
import math
import numbers


class ReducerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    at: tuple = ()  # ((name, value), ...) sorted by name

    def __str__(self):
        conditions = ", ".join(f"{name} = {value}" for name, value in self.at)
        return f"{self.corner} ({conditions})" if conditions else self.corner


@dataclasses.dataclass(frozen=True)
class Worst:
    least: float
    least_at: Point
    greatest: float
    greatest_at: Point


@dataclasses.dataclass(frozen=True)
class Judgement:
    row: object
    worst: Worst | None  # None when the row was not run
    margin: float | None
    met: bool | None
    gates: bool

    @property
    def value(self):
        """The deciding value: the least for a min row, the greatest for a max row."""
        return None if self.worst is None else _deciding(self.row, self.worst)[0]

    @property
    def at(self):
        return None if self.worst is None else _deciding(self.row, self.worst)[1]


# POINTS
def combinations(row):
    if not isinstance(row.at, dict):
        raise ReducerError(f"row {row.name}: at = {row.at!r} is not a table")
    choices = []
    for name in sorted(row.at):
        values = row.at[name]
        values = list(values) if isinstance(values, (list, tuple)) else [values]
        if not values:
            raise ReducerError(f"row {row.name}: at {name} is an empty list")
        if any(isinstance(value, (dict, list, tuple)) for value in values):
            raise ReducerError(f"row {row.name}: at {name} = {row.at[name]!r} is not a value or a list of values")
        choices.append([(name, value) for value in values])
    return [tuple(combination) for combination in itertools.product(*choices)]


def points(row, corners):
    if unknown := [name for name in row.corners if name not in corners]:
        raise ReducerError(f"row {row.name} names the unknown corner {', '.join(unknown)}")
    return [Point(corner, at) for corner in (row.corners or corners) for at in combinations(row)]


def key(row):
    return f"{row.figure}:{row.statistic}" if row.statistic else row.figure


# WORST VALUE
def _values(row, readings, point):
    found = readings.get((key(row), point))
    if found is None:
        raise ReducerError(f"row {row.name}: no {key(row)} at {point}")
    if not isinstance(found, (list, tuple)) or not found:
        raise ReducerError(f"row {row.name}: {key(row)} at {point} is {found!r}, not a list of values")
    for value in found:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ReducerError(f"row {row.name}: {key(row)} at {point} is {value!r}, not a finite number")
    return [float(value) for value in found]


def worst(row, readings, corners):
    everywhere = points(row, corners)
    if not everywhere:
        raise ReducerError(f"row {row.name} has no corner")
    least = greatest = None
    for point in everywhere:
        for value in _values(row, readings, point):
            if least is None or value < least[0]:
                least = (value, point)
            if greatest is None or value > greatest[0]:
                greatest = (value, point)
    return Worst(least[0], least[1], greatest[0], greatest[1])


# MARGIN
def is_flag(row):
    return row.min == 1 and row.max is None and not row.unit


def _scale(limit):
    return abs(limit) or 1.0


def _met(row, found):
    return (row.min is None or found.least >= row.min) and (row.max is None or found.greatest <= row.max)


def _deciding(row, found):
    if row.max is None:
        return found.least, found.least_at
    if row.min is None:
        return found.greatest, found.greatest_at
    if found.least - row.min <= row.max - found.greatest:
        return found.least, found.least_at
    return found.greatest, found.greatest_at


def margin(row, found):
    """The normalised signed margin of the worst value, negative when the row fails."""
    if is_flag(row):
        return None if _met(row, found) else -1.0
    if row.max is None:
        return (found.least - row.min) / _scale(row.min)
    if row.min is None:
        return (row.max - found.greatest) / _scale(row.max)
    if row.max <= row.min:
        raise ReducerError(f"row {row.name}: min = {row.min} is not below max = {row.max}")
    return min(found.least - row.min, row.max - found.greatest) / ((row.max - row.min) / 2)


# JUDGEMENT
def judge(rows, readings, corners):
    judgements = []
    for row in rows:
        gates = not row.stretch and not row.out_of_reach
        if not gates and not any((key(row), point) in readings for point in points(row, corners)):
            judgements.append(Judgement(row, None, None, None, gates))
            continue
        found = worst(row, readings, corners)
        judgements.append(Judgement(row, found, margin(row, found), _met(row, found), gates))
    return judgements


def score(judgements):
    """The least margin over the gating rows, negative when one of them fails."""
    margins = []
    for judgement in judgements:
        if not judgement.gates:
            continue
        if judgement.worst is None:
            raise ReducerError(f"row {judgement.row.name} gates the score but was not run")
        if judgement.margin is not None:
            margins.append(judgement.margin)
    if not margins:
        raise ReducerError("no gating row has a margin")
    return min(margins)

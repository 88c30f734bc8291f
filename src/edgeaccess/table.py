"""Two-dimensional delay and transition tables (slew in ns by load in pF)."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np


class TableError(ValueError):
    pass


def _axis(values: Sequence[float], name: str) -> tuple[float, ...]:
    axis = tuple(float(value) for value in values)
    if len(axis) < 2:
        raise TableError(f"{name} needs at least two points, has {len(axis)}")
    for value in axis:
        if not math.isfinite(value):
            raise TableError(f"{name} holds {value}")
        if value < 0:
            raise TableError(f"{name} holds negative value {value}")
    for lower, upper in zip(axis, axis[1:]):
        if not lower < upper:
            raise TableError(f"{name} is not strictly increasing at {lower}, {upper}")
    return axis


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __init__(self, index_1: Sequence[float], index_2: Sequence[float],
                 values: Sequence[Sequence[float]]):
        first = _axis(index_1, "index_1")
        second = _axis(index_2, "index_2")
        rows = tuple(tuple(float(value) for value in row) for row in values)
        if len(rows) != len(first):
            raise TableError(f"values has {len(rows)} rows, index_1 has {len(first)} points")
        for number, row in enumerate(rows):
            if len(row) != len(second):
                raise TableError(f"values row {number} has {len(row)} entries, "
                                 f"index_2 has {len(second)} points")
            for column, value in enumerate(row):
                if not math.isfinite(value):
                    raise TableError(f"values[{number}][{column}] is {value}")
        object.__setattr__(self, "index_1", first)
        object.__setattr__(self, "index_2", second)
        object.__setattr__(self, "values", rows)

    @property
    def array(self) -> np.ndarray:
        return np.array(self.values)

    def lookup(self, slew: float, load: float) -> float:
        """Bilinear inside the grid, linear on the edge intervals outside it, as OpenSTA does."""
        if not (math.isfinite(slew) and math.isfinite(load)):
            raise TableError(f"lookup at slew {slew}, load {load}")
        row, row_fraction = _interval(self.index_1, slew)
        column, column_fraction = _interval(self.index_2, load)
        corner_00 = self.values[row][column]
        corner_10 = self.values[row + 1][column]
        corner_01 = self.values[row][column + 1]
        corner_11 = self.values[row + 1][column + 1]
        return ((1 - row_fraction) * (1 - column_fraction) * corner_00
                + row_fraction * (1 - column_fraction) * corner_10
                + (1 - row_fraction) * column_fraction * corner_01
                + row_fraction * column_fraction * corner_11)


def _interval(axis: tuple[float, ...], value: float) -> tuple[int, float]:
    # Clamp the interval, never the fraction, so points off the grid extrapolate
    # along the first or last interval.
    index = bisect.bisect_right(axis, value) - 1
    index = min(max(index, 0), len(axis) - 2)
    lower, upper = axis[index], axis[index + 1]
    return index, (value - lower) / (upper - lower)

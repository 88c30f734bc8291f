"""Crossings, transitions and read values on sampled waveforms."""

from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value vectors of two points or more")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def crossing(time, values, level: float, edge: str, after: float = 0.0, before: float | None = None) -> float:
    """First time after `after` at which the waveform crosses `level` upward ('rise') or downward ('fall')."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, values = _check(time, values)
    above = values >= level if edge == "rise" else values <= level
    for index in range(1, time.size):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            start, stop = values[index - 1], values[index]
            share = (level - start) / (stop - start)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment < after:
                continue
            if before is not None and moment > before:
                break
            return float(moment)
    window = f"between {after:.4g} s and {before:.4g} s" if before is not None else f"after {after:.4g} s"
    raise MeasureError(f"no {edge} through {level:.4g} {window}")


def crossings(time, values, level: float, after: float = 0.0) -> list[tuple[float, str]]:
    """Every crossing of `level` after `after`, in order, as (time, 'rise' or 'fall')."""
    found = []
    for edge in ("rise", "fall"):
        moment = after
        while True:
            try:
                moment = crossing(time, values, level, edge, moment)
            except MeasureError:
                break
            found.append((moment, edge))
            moment += 1e-18
    return sorted(found)


def transition(time, values, vdd: float, edge: str, lower: float = 0.1, upper: float = 0.9, after: float = 0.0,
               settle: bool = False) -> float:
    """Lower-to-upper threshold time of the first `edge` after `after` (10-90% by default).

    With `settle`, the edge ends at its last crossing of the far threshold before the waveform turns back through
    50%. An edge that stalls near its far threshold and crosses it again later (as dout does when it reaches 89%
    before s_en and dips at the latch's kick) is then timed to where it settles, not to whichever side of the
    threshold the stall happens to land.
    """
    if not 0 < lower < upper < 1:
        raise MeasureError(f"thresholds {lower}, {upper} are not 0 < lower < upper < 1")
    near, far = (lower, upper) if edge == "rise" else (upper, lower)
    start = crossing(time, values, near * vdd, edge, after)
    stop = crossing(time, values, far * vdd, edge, start)
    if not settle:
        return stop - start
    try:
        end = crossing(time, values, vdd / 2, "fall" if edge == "rise" else "rise", stop)
    except MeasureError:
        end = None
    while True:
        try:
            later = crossing(time, values, far * vdd, edge, stop + 1e-18, before=end)
        except MeasureError:
            return stop - start
        stop = later


def value_at(time, values, moment: float) -> float:
    time, values = _check(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def logic_at(time, values, moment: float, vdd: float, low: float = 0.1, high: float = 0.9) -> int:
    """The logic value at `moment`; a level between `low` and `high` (shares of vdd) is no value and raises."""
    if not 0 < low < high < 1:
        raise MeasureError(f"thresholds {low}, {high} are not 0 < low < high < 1")
    level = value_at(time, values, moment)
    if level >= high * vdd:
        return 1
    if level <= low * vdd:
        return 0
    raise MeasureError(f"level {level:.3f} V at {moment:.4g} s is neither 0 nor 1")

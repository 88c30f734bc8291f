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


def transition(time, values, vdd: float, edge: str, lower: float = 0.1, upper: float = 0.9, after: float = 0.0) -> float:
    """Lower-to-upper threshold time of the first `edge` after `after` (10-90% by default)."""
    if not 0 < lower < upper < 1:
        raise MeasureError(f"thresholds {lower}, {upper} are not 0 < lower < upper < 1")
    if edge == "rise":
        start = crossing(time, values, lower * vdd, "rise", after)
        stop = crossing(time, values, upper * vdd, "rise", start)
    else:
        start = crossing(time, values, upper * vdd, "fall", after)
        stop = crossing(time, values, lower * vdd, "fall", start)
    return stop - start


def value_at(time, values, moment: float) -> float:
    time, values = _check(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


def logic_at(time, values, moment: float, vdd: float) -> int:
    """The logic value at `moment`; a level between 10% and 90% of vdd is no value and raises."""
    level = value_at(time, values, moment)
    if level >= 0.9 * vdd:
        return 1
    if level <= 0.1 * vdd:
        return 0
    raise MeasureError(f"level {level:.3f} V at {moment:.4g} s is neither 0 nor 1")

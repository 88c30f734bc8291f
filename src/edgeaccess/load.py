"""The load law dt = g*h + p, with h = C / C_ref."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .sense import FitError


@dataclass(frozen=True)
class LoadLaw:
    g: float
    p: float
    reference: float
    h_min: float
    h_max: float
    worst: float

    def delay(self, h):
        return self.g * np.asarray(h, dtype=float) + self.p

    def at_load(self, capacitance):
        return self.delay(np.asarray(capacitance, dtype=float) / self.reference)

    def as_dict(self) -> dict:
        return {"g": self.g, "p": self.p, "reference": self.reference, "h_min": self.h_min, "h_max": self.h_max,
                "worst": self.worst}


def fit(capacitance, delay, reference: float) -> LoadLaw:
    """Linear regression of delay on h = C / reference."""
    capacitance = np.asarray(capacitance, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if reference <= 0 or not np.isfinite(reference):
        raise FitError(f"reference load {reference} is not a positive number")
    if capacitance.shape != delay.shape or capacitance.size < 3:
        raise FitError("the load law needs three points or more")
    if not (np.all(np.isfinite(capacitance)) and np.all(np.isfinite(delay))) or np.any(capacitance <= 0):
        raise FitError("a load point is not a finite positive load with a finite delay")
    if np.unique(capacitance).size != capacitance.size:
        raise FitError("two load points share one load")
    h = capacitance / reference
    g, p = np.polyfit(h, delay, 1)
    worst = float(np.max(np.abs(g * h + p - delay)))
    return LoadLaw(float(g), float(p), reference, float(h.min()), float(h.max()), worst)


@dataclass(frozen=True)
class PiecewiseLoad:
    """The load law fitted per interval of the load index: g_k * h + p_k between neighbouring index loads."""
    loads: tuple[float, ...]    # F, increasing
    deltas: tuple[float, ...]   # s, figure minus its value at the reference load
    reference: float

    def __post_init__(self):
        if len(self.loads) < 2 or len(self.loads) != len(self.deltas):
            raise FitError("a piecewise load law needs two loads or more, each with its delta")
        if any(b <= a for a, b in zip(self.loads, self.loads[1:])):
            raise FitError("the loads of a piecewise law must increase")
        if not all(np.isfinite(self.deltas)):
            raise FitError("a delta of the piecewise law is not finite")

    def at_load(self, capacitance):
        capacitance = np.asarray(capacitance, dtype=float)
        if np.any(capacitance < self.loads[0] * (1 - 1e-9)) or np.any(capacitance > self.loads[-1] * (1 + 1e-9)):
            raise FitError(f"load {capacitance} F lies outside the fitted {self.loads[0]:.4g} to {self.loads[-1]:.4g} F")
        return np.interp(capacitance, self.loads, self.deltas)

    def segments(self) -> list[tuple[float, float]]:
        """(g, p) of each interval, in seconds, for h = C / reference."""
        result = []
        for (c0, d0), (c1, d1) in zip(zip(self.loads, self.deltas), zip(self.loads[1:], self.deltas[1:])):
            g = (d1 - d0) / ((c1 - c0) / self.reference)
            result.append((g, d0 - g * c0 / self.reference))
        return result

    def as_dict(self) -> dict:
        return {"loads": list(self.loads), "deltas": list(self.deltas), "reference": self.reference}

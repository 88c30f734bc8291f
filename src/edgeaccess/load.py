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

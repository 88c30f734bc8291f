"""The latch-comparator law t = a / sqrt(dV - b) + c and its fit."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares



class FitError(ValueError):
    pass


@dataclass(frozen=True)
class SenseLaw:
    a: float
    b: float
    c: float
    dv_min: float
    dv_max: float
    worst_pct: float

    def delay(self, dv):
        # the law is stated on its fitted range only: below it the latch was seen to fail, or was not measured
        dv = np.asarray(dv, dtype=float)
        outside = dv[(dv < self.dv_min) | (dv > self.dv_max) | ~np.isfinite(dv)]
        if outside.size:
            raise FitError(f"dV {outside.flat[0]:.4g} V is outside the law's range, {self.dv_min:.4g} to "
                           f"{self.dv_max:.4g} V")
        return self.a / np.sqrt(dv - self.b) + self.c

    def as_dict(self) -> dict:
        return {"a": self.a, "b": self.b, "c": self.c, "dv_min": self.dv_min, "dv_max": self.dv_max,
                "worst_pct": self.worst_pct}


def fit(dv, delay, floor: float | None = None) -> SenseLaw:
    """Least-squares fit of a/sqrt(dV-b)+c, relative error weighted, over the law's domain: the fitted points.

    `floor` is the largest differential that did not resolve, and it must lie below every fitted point. It bounds
    the domain, not b: one law of this shape cannot follow both the steep rise just above the floor and the slow
    fall at large dV, and with b held at the floor it bent away from the points inside its range (design review,
    "The latch law's floor").
    """
    dv = np.asarray(dv, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if dv.shape != delay.shape or dv.size < 4:
        raise FitError("the sense law needs four points or more")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(delay))):
        raise FitError("a sense point is not finite")
    if np.any(delay <= 0):
        raise FitError("a sense delay is not positive")
    if np.unique(dv).size != dv.size:
        raise FitError("two sense points share one dV")
    order = np.argsort(dv)
    dv, delay = dv[order], delay[order]

    if delay[0] <= delay[-1]:
        raise FitError("the sense delays do not fall as dV grows, so the latch law does not describe them")

    upper = dv[0] * (1 - 1e-6)
    if floor is not None and floor >= dv[0]:
        raise FitError(f"the floor {floor:.4g} V is not below the smallest fitted dV {dv[0]:.4g} V")
    scale = delay.max()
    b0 = min(0.0, dv[0] * 0.5)
    start = np.array([(delay[0] - delay[-1]) / scale * np.sqrt(max(dv[0] - b0, 1e-9)) + 1e-3, b0, delay[-1] / scale * 0.5])

    def residual(params):
        a, b, c = params
        model = a / np.sqrt(np.maximum(dv - b, 1e-12)) + c
        return (model * scale - delay) / delay

    bounds = ([0.0, -10.0 * dv[-1], -np.inf], [np.inf, upper, np.inf])
    start[0] = max(start[0], 1e-3)
    start[1] = np.clip(start[1], bounds[0][1] + 1e-12, bounds[1][1] - 1e-12)
    result = least_squares(residual, start, bounds=bounds, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not result.success:
        raise FitError(f"the sense fit did not converge: {result.message}")
    a, b, c = result.x
    # a fit that rests on a bound of b is not determined by the points: a line, or a wall at the first point
    for bound in (bounds[0][1], upper):
        if abs(b - bound) <= 1e-9 * abs(bound):
            raise FitError(f"b rests on its bound {bound:.4g} V, so the points do not determine the law")
    if a <= 0:
        raise FitError("the fitted law does not fall as dV grows")
    law = SenseLaw(a * scale, b, c * scale, float(dv[0]), float(dv[-1]), 0.0)
    worst = float(np.max(np.abs(law.delay(dv) - delay) / delay) * 100)
    return SenseLaw(law.a, law.b, law.c, law.dv_min, law.dv_max, worst)

"""The kit-median gate: our delay and transition tables against the kit's shipped macro Liberty."""

from __future__ import annotations

import statistics
from dataclasses import dataclass

from .table import Table

# Median relative error allowed over the shipped grid, for netlists without wiring parasitics (%)
BOUND_PCT = 25.0


class ShippedError(ValueError):
    pass


@dataclass(frozen=True)
class Median:
    """One table that both libraries state, over the shipped grid."""
    pin: str
    related_pin: str
    timing_type: str
    table: str
    median_pct: float       # median of the absolute relative errors
    signed_pct: float       # median of the signed relative errors
    points: int

    @property
    def arc(self) -> tuple[str, str, str]:
        return self.pin, self.related_pin, self.timing_type

    @property
    def misses(self) -> bool:
        return self.median_pct > BOUND_PCT


def medians(ours: dict[tuple, Table], shipped: dict[tuple, Table]) -> list[Median]:
    """Every table both state, ours looked up at each point of the shipped grid."""
    found = []
    for key in sorted(set(ours) & set(shipped)):
        reference = shipped[key]
        errors = []
        for row, slew in enumerate(reference.index_1):
            for column, load in enumerate(reference.index_2):
                value = reference.values[row][column]
                if not value > 0:
                    raise ShippedError(f"the shipped {key[3]} of {key[0]} {key[2]} holds {value} at slew {slew} "
                                       f"and load {load}, so no relative error can be taken")
                errors.append((ours[key].lookup(slew, load) - value) / value * 100)
        found.append(Median(*key, statistics.median(abs(error) for error in errors), statistics.median(errors),
                            len(errors)))
    return found


def left_out(found: list[Median]) -> dict[tuple[str, str, str], list[Median]]:
    """Arcs with a table past the bound, each with every compared table of it."""
    missed = {median.arc for median in found if median.misses}
    return {arc: [median for median in found if median.arc == arc] for arc in sorted(missed)}


# What a left-out access arc costs a timing tool, shown by a case that runs in the tests
UNTIMED_ACCESS = ("with no access arc written, OpenSTA times read data by the reset after the clock's rise alone "
                  "(tests/cases/wrapper_4ns.tcl at tt: at a 4-ns clock the path from dout0[0] is met by 1.83 ns while "
                  "the calculator's access of port 1 arrives 0.29 ns after the capture edge)")


def pending_rows(corner: str, found: list[Median], reference: str) -> list[str]:
    rows = []
    for (pin, related, timing_type), tables in left_out(found).items():
        figures = " and ".join(f"{median.table} {median.signed_pct:+.0f}%" for median in tables)
        consequence = f"; {UNTIMED_ACCESS}" if timing_type == "falling_edge" else ""
        rows.append(f"plan:shipped-median:{corner}/{pin}/{related}/{timing_type}  left out of the Liberty: the median "
                    f"errors against {reference} over its grid are {figures} (bound {BOUND_PCT:g}%); the "
                    f"calculator's figures stay in model.json and the readpath bench{consequence}")
    return rows


def constraint_differences(ours: dict[tuple, Table], shipped: dict[tuple, Table]) -> list[dict]:
    """Every setup and hold table both state, ours looked up at each point of the shipped grid: the median of the
    differences in ps, and the median relative error where every shipped value is positive. These are reported
    beside the gate and leave nothing out, because a hold near zero makes a relative error meaningless."""
    found = []
    for key in sorted(set(ours) & set(shipped)):
        reference = shipped[key]
        differences, relative = [], []
        for row, related in enumerate(reference.index_1):
            for column, constrained in enumerate(reference.index_2):
                value = reference.values[row][column]
                ours_value = ours[key].lookup(related, constrained)
                differences.append((ours_value - value) * 1e3)
                relative.append((ours_value - value) / value * 100 if value > 0 else None)
        found.append({"pin": key[0], "related_pin": key[1], "timing_type": key[2], "table": key[3],
                      "median_difference_ps": statistics.median(differences),
                      "median_pct": (statistics.median(abs(error) for error in relative)
                                     if None not in relative else None), "points": len(differences)})
    return found

"""The read arcs of one port: path-deck figures at the reference load, carried over the load axis by the load laws."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import liberty
from .load import PiecewiseLoad
from .read_path import PathRead
from .table import Table

# Index values of the kit's CELL_TABLE template, in ns and pF, with points added where 5% between points needs them
# The clock slew reaches 160 ps because the registers of a real design drive the macro's inputs with up to 78 ps.
SLEWS_NS = (0.00125, 0.005, 0.04, 0.16)
LOADS_PF = (0.0017225, 0.003445, 0.00689, 0.01378, 0.02067, 0.02756)

FIGURES = ("access", "rise_transition", "reset", "fall_transition")
TABLES = {"access": "cell_rise", "rise_transition": "rise_transition", "reset": "cell_fall",
          "fall_transition": "fall_transition"}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class PortModel:
    port: int
    slews: tuple[float, ...]            # s, the path deck's clock slews at the reference load
    figures: dict[str, tuple[float, ...]]   # s, per figure, one value per slew at the reference load
    laws: dict[str, PiecewiseLoad]      # per figure, the stage's delta over load
    reference: float                    # F

    def value(self, figure: str, slew: float, load: float) -> float:
        """The model's figure at any slew (linear between path points) and load (s, F)."""
        if figure not in self.figures:
            raise ModelError(f"no figure {figure}")
        slews = np.asarray(self.slews)
        values = np.asarray(self.figures[figure])
        if not slews[0] <= slew <= slews[-1]:
            raise ModelError(f"slew {slew:.4g} s lies outside the path points {slews[0]:.4g} to {slews[-1]:.4g} s")
        base = float(np.interp(slew, slews, values))
        law = self.laws[figure]
        return base + float(law.at_load(load) - law.at_load(self.reference))

    def table(self, figure: str, slews_ns=SLEWS_NS, loads_pf=LOADS_PF) -> Table:
        values = [[self.value(figure, slew * 1e-9, load * 1e-12) * 1e9 for load in loads_pf] for slew in slews_ns]
        return Table(tuple(slews_ns), tuple(loads_pf), tuple(tuple(row) for row in values))


def port_model(port: int, reads: list, reference: float, load_slew: float) -> PortModel:
    """From path reads: over clock slew at the reference load, and over load at `load_slew`.

    The load dependence is the path deck's own, taken per interval of the load index (g*h + p between
    neighbouring loads), because the sense stage's rise does not match the path deck's (doc/readpath.md).
    """
    mine = [read for read in reads if read.port == port]
    at_reference = sorted((read for read in mine if abs(read.cload - reference) < 1e-20), key=lambda read: read.slew)
    if len(at_reference) < 2:
        raise ModelError(f"port {port}: the model needs path reads at two slews or more at the reference load")
    slews = tuple(read.slew for read in at_reference)
    if len(set(slews)) != len(slews):
        raise ModelError(f"port {port}: two path reads share one slew")
    over_load = sorted((read for read in mine if abs(read.slew - load_slew) < 1e-18), key=lambda read: read.cload)
    loads = tuple(read.cload for read in over_load)
    if len(loads) < 2 or len(set(loads)) != len(loads) or not any(abs(load - reference) < 1e-20 for load in loads):
        raise ModelError(f"port {port}: the model needs path reads at two loads or more, the reference among them")
    figures, laws = {}, {}
    for figure in FIGURES:
        figures[figure] = tuple(getattr(read, figure) for read in at_reference)
        base = next(getattr(read, figure) for read in over_load if abs(read.cload - reference) < 1e-20)
        laws[figure] = PiecewiseLoad(loads, tuple(getattr(read, figure) - base for read in over_load), reference)
    return PortModel(port, slews, figures, laws, reference)


def max_capacitance(loads: list[float], transitions: dict[str, list[float]], limit: float) -> float:
    """Going up from the smallest load, the first load at which any edge's transition reaches `limit`, linear
    between grid loads; 0 when an edge is at the limit already at the smallest load, and the largest load when
    none reaches it. Loads in F, times in s.

    The first crossing and not the largest passing load, because a transition need not grow with load (the tt
    rise of port 0 falls from 1148 to 1120 ps and climbs again)."""
    if not (np.isfinite(limit) and limit > 0):
        raise ModelError(f"the transition limit {limit} must be positive")
    if not loads or any(not later > earlier for earlier, later in zip(loads, loads[1:])):
        raise ModelError("the loads must rise from one to the next")
    if not transitions:
        raise ModelError("no transition to hold against the limit")
    for edge, values in transitions.items():
        if len(values) != len(loads):
            raise ModelError(f"{edge}: {len(values)} transitions for {len(loads)} loads")
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"{edge}: a transition that is not a positive number")
    if any(values[0] >= limit for values in transitions.values()):
        return 0.0
    for index in range(1, len(loads)):
        crossings = []
        for values in transitions.values():
            before, after = values[index - 1], values[index]
            if after >= limit:
                share = (limit - before) / (after - before)
                crossings.append(loads[index - 1] + share * (loads[index] - loads[index - 1]))
        if crossings:
            return min(crossings)
    return loads[-1]


def port_models(result: dict) -> list[PortModel]:
    """Each port's model from a build's result, as model.json holds it."""
    models = []
    for port, entry in sorted(result["ports"].items()):
        reads = [PathRead(**read) if isinstance(read, dict) else read for read in entry["path"]]
        models.append(port_model(int(port), reads, result["c_ref"], entry["load_slew"]))
    return models


def dout_limits(structure, header, models: list[PortModel], result: dict) -> dict[str, dict[str, float]]:
    """max_capacitance of each dout bus (pF) from every measured transition at the largest table slew against the
    pin's max_transition, or else the header's default_max_transition."""
    limits, found = {}, {}
    loads = [load * 1e-12 for load in LOADS_PF]
    slew = SLEWS_NS[-1] * 1e-9
    for port_model in models:
        bus = f"dout{port_model.port}"
        port = structure.port(bus)
        limit = (port.max_transition if port is not None and port.max_transition is not None
                 else header.default_max_transition) * header.time_unit.si
        transitions = {figure: [port_model.value(figure, slew, load) for load in loads]
                       for figure in ("rise_transition", "fall_transition")}
        value = max_capacitance(loads, transitions, limit)
        limits[bus] = {"max_capacitance": value * 1e12}
        found[bus] = {"limit": limit, "slew": slew, "loads": loads, "transitions": transitions,
                      "max_capacitance": value}
    result["max_capacitance"] = found
    return limits


def arcs(models: list[PortModel]) -> list[liberty.Arc]:
    written = []
    for port_model in models:
        port = port_model.port
        access = {TABLES[name]: port_model.table(name) for name in ("access", "rise_transition")}
        reset = {TABLES[name]: port_model.table(name) for name in ("reset", "fall_transition")}
        written.append(liberty.Arc(f"dout{port}", f"clk{port}", "falling_edge", "negative_unate", access))
        written.append(liberty.Arc(f"dout{port}", f"clk{port}", "rising_edge", "negative_unate", reset))
    return written


def arc_tables(written: list[liberty.Arc]) -> dict[tuple, Table]:
    return {arc.key + (name,): table for arc in written for name, table in arc.tables.items()}

"""The main job: characterise a macro at a corner and write its Liberty, model and error report."""

from __future__ import annotations

import hashlib
import json
import shutil
import tempfile
import textwrap
from dataclasses import asdict
from pathlib import Path

from . import (budget, capacitance, figures, flow, folders, full_read, kit, liberty, load, model, period, read_path,
               records, sense_stage, sequential, shipped, sta)
from .header import Corner, LibertyError, read_header, read_text
from .sense import FitError, SenseLaw
from .table import Table


def path_interval(reads) -> float:
    """Wordline 50% to s_en 50% on the path deck, rounded to 10 ps."""
    intervals = [read.timeline["s_en"] - read.timeline["wl"] for read in reads]
    return round(sum(intervals) / len(intervals), 11)


LAW_FIGURES = {
    # model figure: stage figure
    "access": "wl_to_dout",
    "rise_transition": "rise_transition",
    "reset": "reset",
    "fall_transition": "fall_transition",
}


def law_from(reads: dict, loads: list[float], figure: str) -> load.PiecewiseLoad:
    stage_figure = LAW_FIGURES[figure]
    base = getattr(reads[flow.C_REF], stage_figure)
    return load.PiecewiseLoad(tuple(loads), tuple(getattr(reads[cload], stage_figure) - base for cload in loads), flow.C_REF)


def midpoints(loads: list[float]) -> list[float]:
    return [round((low + high) / 2, 21) for low, high in zip(loads, loads[1:])]


def stage_load_laws(setup: flow.Setup, intervals: dict[int, float]) -> dict[int, dict]:
    """The stage's load laws per interval of their own load grid, refined where a check halfway between two
    loads misses, for flow.REFINE rounds. The last round's checks are points that the final laws never saw."""
    grids = {port: list(flow.LOAD_INDEX) for port in intervals}
    reads = {port: {} for port in intervals}
    for round_number in range(flow.REFINE + 1):
        requests = {}
        for port, grid in grids.items():
            wanted = [cload for cload in [*grid, *midpoints(grid)] if cload not in reads[port]]
            if wanted:
                requests[port] = [(intervals[port], cload) for cload in wanted]
        if requests:
            for port, found in sense_stage.sense_batches(setup, requests, f"loads round {round_number}").items():
                for (delay, cload), read in zip(requests[port], found):
                    if not read.resolved:
                        raise FitError(f"{sense_stage.failure_name(setup.corner.name, port, read)}, "
                                       f"{cload * 1e15:.2f} fF: a load-law point may not fail")
                    reads[port][cload] = read
        checks, added = {}, False
        for port, grid in grids.items():
            checks[port] = []
            for figure, stage_figure in LAW_FIGURES.items():
                law = law_from(reads[port], grid, figure)
                base = getattr(reads[port][flow.C_REF], stage_figure)
                for cload in midpoints(grid):
                    measured = getattr(reads[port][cload], stage_figure)
                    predicted = base + float(law.at_load(cload))
                    checks[port].append({"figure": figure, "delay": intervals[port], "cload": cload,
                                         "ngspice": measured, "law": predicted,
                                         "miss": not flow.within(predicted, measured)})
            missed = sorted({check["cload"] for check in checks[port] if check["miss"]})
            if missed and round_number < flow.REFINE:
                grids[port] = sorted({*grid, *missed})
                added = True
        if not added:
            break
    result = {}
    for port, grid in grids.items():
        laws = {figure: law_from(reads[port], grid, figure) for figure in LAW_FIGURES}
        lines = {}
        for figure, stage_figure in LAW_FIGURES.items():
            index = list(flow.LOAD_INDEX)
            base = getattr(reads[port][flow.C_REF], stage_figure)
            line = load.fit(index, [getattr(reads[port][cload], stage_figure) - base for cload in index], flow.C_REF)
            worst = max(abs(base + float(line.at_load(cload)) - getattr(reads[port][cload], stage_figure))
                        / getattr(reads[port][cload], stage_figure) * 100 for cload in midpoints(index))
            lines[figure] = line.as_dict() | {"held_out_worst_pct": worst}
        result[port] = {"laws": laws, "checks": checks[port], "lines": lines}
    return result


def stage_check(path: list, laws: dict, reference: float, load_slew: float) -> dict:
    """Each stage load law against the path deck over the load index at the path's own interval: the path read at
    the reference load plus the law's delta must be within the bound of the path read at each load. A law that
    misses anywhere is left out, so that no table can rest on it."""
    over_load = sorted((read for read in path if abs(read.slew - load_slew) < 1e-18), key=lambda read: read.cload)
    base = next(read for read in over_load if abs(read.cload - reference) < 1e-20)
    result = {}
    for figure, law in laws.items():
        points = []
        for read in over_load:
            value = getattr(base, figure) + float(law.at_load(read.cload))
            measured = getattr(read, figure)
            points.append({"cload": read.cload, "ngspice": measured, "law": value,
                           "error_pct": (value - measured) / measured * 100, "miss": not flow.within(value, measured)})
        worst = max(points, key=lambda point: abs(point["error_pct"]))
        result[figure] = {"kept": not any(point["miss"] for point in points), "worst_pct": worst["error_pct"],
                          "worst_cload": worst["cload"], "points": points}
    return result


def left_out_laws(result: dict) -> list[str]:
    """Pending-list keys of the stage load laws that the path deck left out, with their measured error."""
    rows = []
    for port, entry in sorted(result["ports"].items()):
        for figure, check in entry["stage_check"].items():
            if not check["kept"]:
                rows.append(f"plan:stage-check:{result['corner']}/port{port}/{figure}  left out: the stage load law "
                            f"misses the path deck by {check['worst_pct']:+.1f}% at {check['worst_cload'] * 1e15:.2f} "
                            "fF, so no table may rest on it")
    return rows


def characterise(setup: flow.Setup) -> dict:
    result = {"macro": setup.macro, "corner": setup.corner.name, "c_ref": flow.C_REF, "ports": {}}

    # path reads: over clock slew at the reference load, and over the load index at the middle slew
    load_slew = model.SLEWS_NS[1] * 1e-9
    points = [(slew * 1e-9, flow.C_REF) for slew in model.SLEWS_NS]
    points += [(load_slew, cload) for cload in flow.LOAD_INDEX if cload != flow.C_REF]
    path = read_path.path_points(setup, points)
    intervals = {port: path_interval([read for read in path if read.port == port and read.cload == flow.C_REF])
                 for port in records.PORTS}

    # coarse sense sweep, then the fine sweep
    coarse_pairs = [(delay, flow.C_REF) for delay in sense_stage.SENSE_DELAYS]
    coarse = sense_stage.sense_batches(setup, {port: coarse_pairs for port in records.PORTS}, "coarse")
    fine = sense_stage.sense_batches(setup, {port: [(delay, flow.C_REF) for delay in sense_stage.fine_delays(coarse[port])]
                                      for port in records.PORTS}, "fine")
    stage_laws = stage_load_laws(setup, intervals)

    for port in records.PORTS:
        sweep = coarse[port] + fine[port]
        failures = [sense_stage.failure_name(setup.corner.name, port, read) for read in sweep if not read.resolved]
        invariant = sense_stage.worst_at_smallest(sweep)
        law, fitted, held, floor = sense_stage.fit_sense(sweep)
        sense_misses = sense_stage.law_misses(law, held)
        port_path = [read for read in path if read.port == port]
        before = [read.before_en for read in port_path]
        mechanism = "before s_en" if all(before) else "after s_en" if not any(before) else "before or after s_en by load"
        entry = stage_laws[port]
        result["ports"][str(port)] = {
            "path": port_path, "mechanism": mechanism, "law_delay": intervals[port], "load_slew": load_slew,
            "sense_law": law.as_dict(), "sense_fitted": fitted, "sense_held": held, "sense_floor": floor,
            "sense_misses": sense_misses, "load_laws": {name: value.as_dict() for name, value in entry["laws"].items()},
            "load_lines": entry["lines"], "load_checks": entry["checks"], "read_failures": failures,
            "stage_check": stage_check(port_path, entry["laws"], flow.C_REF, load_slew),
            "worst_at_smallest": invariant,
        }
    result["runs"] = setup.records
    return result


def arcs(models: list[model.PortModel]) -> list[liberty.Arc]:
    written = []
    for port_model in models:
        port = port_model.port
        access = {model.TABLES[name]: port_model.table(name) for name in ("access", "rise_transition")}
        reset = {model.TABLES[name]: port_model.table(name) for name in ("reset", "fall_transition")}
        written.append(liberty.Arc(f"dout{port}", f"clk{port}", "falling_edge", "negative_unate", access))
        written.append(liberty.Arc(f"dout{port}", f"clk{port}", "rising_edge", "negative_unate", reset))
    return written


def arc_tables(written: list[liberty.Arc]) -> dict[tuple, Table]:
    return {arc.key + (name,): table for arc in written for name, table in arc.tables.items()}


def write_outputs(setup: flow.Setup, result: dict, out: Path) -> Path:
    views = setup.views
    header = read_header(views.liberty)
    structure = liberty.read_structure(views.liberty)
    area = liberty.lef_area(views.lef, setup.macro)
    out.mkdir(parents=True, exist_ok=True)
    path = out / folders.library_name(setup.macro, setup.corner.name)
    every = arcs(model.port_models(result))
    found = shipped.medians(arc_tables(every), liberty.shipped_tables(views.liberty))
    dropped = shipped.left_out(found)
    result["shipped_medians"] = found
    result["left_out_arcs"] = [list(arc) for arc in dropped]
    compared = {median.arc for median in found}
    result["no_kit_reference"] = [list(arc.key) for arc in every if arc.key not in compared]
    written = [arc for arc in every if arc.key not in dropped]
    record = constraint_record(setup.macro, setup.corner.name)
    constraints, input_limit = [], None
    if record is not None:
        constraints = sequential.liberty_constraints(record)
        # Inputs are limited to the slowest edge that their tables measured, so that a slower one is flagged
        # instead of extrapolated.
        input_limit = min(max(sequential.SLEWS), max(model.SLEWS_NS) * 1e-9) * 1e9
        shipped_tables = liberty.shipped_constraints(views.liberty)
        ours = {constraint.key + (name,): table for constraint in constraints
                for name, table in constraint.tables.items()}
        result["constraints"] = {"record": record_digest(record), "centre": sequential.centre_figures(record),
                                 "shipped": shipped.constraint_differences(ours, shipped_tables)}
    checks = []
    record = period_record(setup, result)
    if record is not None:
        checks = period.clock_checks(record)
        result["period"] = {"record": record_digest(record), "searches": record["searches"]}
    attributes = dout_limits(structure, header, model.port_models(result), result)
    record = capacitance_record(setup)
    if record is not None:
        attributes.update(capacitance.liberty_attributes(record["pins"]))
        result["capacitance"] = {"record": record_digest(record), "pins": record["pins"],
                                 "slow_ramp_check": record["slow_ramp_check"]}
    shipped_attributes, shipped_checks = liberty.shipped_pins(views.liberty)
    result["shipped_pins"] = {"attributes": shipped_attributes,
                              "checks": [asdict(check) for check in shipped_checks]}
    liberty.write_library(path, setup.macro, header, setup.corner, area, structure, written,
                          constraints=constraints, clock_checks=checks, pin_attributes=attributes,
                          notes=library_notes(setup.corner.name, written, dropped, result["max_capacitance"]),
                          input_max_transition=input_limit)
    flow.write_json(out / "model.json", result)
    (out / "errors.md").write_text(errors_report(result))
    return path


def library_notes(corner: str, written: list[liberty.Arc], dropped: dict, limits: dict) -> list[str]:
    """What the written library times and what it does not, for the comment at its top."""
    paragraphs = [f"Written by edgeaccess from its own ngspice runs of the kit netlist at {corner}. model.json and "
                  "errors.md beside the sample give every figure with its run."]
    if dropped:
        arcs = "; ".join(f"{pin} from {related} on the {timing_type.replace('_', ' ')} ("
                         + ", ".join(f"{median.table} {median.signed_pct:+.0f}%" for median in tables) + ")"
                         for (pin, related, timing_type), tables in dropped.items())
        paragraphs.append(f"Left out, because a table misses the shipped library's by a median past "
                          f"{shipped.BOUND_PCT:g}%: {arcs}.")
    reset_only = [bus for bus in sorted({arc.bus for arc in written})
                  if {arc.timing_type for arc in written if arc.bus == bus} == {"rising_edge"}]
    if reset_only:
        paragraphs.append(f"{' and '.join(reset_only)} carry only the reset arc after the clock's rise, so a timing "
                          "tool times read data by the reset alone and can report a path from dout as met while the "
                          "access, which follows the clock's fall, arrives after the capture edge "
                          "(tests/cases/wrapper_4ns.tcl).")
    over = [bus for bus, entry in sorted(limits.items()) if entry["max_capacitance"] == 0]
    if over:
        paragraphs.append(f"max_capacitance is 0 on {' and '.join(over)}: at the largest table slew the measured "
                          "transition is over the limit at every load, so every such net is reported as a "
                          "violation.")
    notes = []
    for paragraph in paragraphs:
        notes += ([""] if notes else []) + textwrap.wrap(paragraph, 100)
    return notes


def errors_report(result: dict) -> str:
    lines = [f"# Fit errors, {result['macro']} at {result['corner']}", "",
             f"Made by `edgeaccess build --macro {result['macro']} --corner {result['corner']}` from the runs in "
             "`model.json`, which `edgeaccess refit` reads to write it again.", ""]
    lines += ["## Against the shipped Liberty", "",
              f"Median relative error over the shipped grid of each table that both libraries state; an arc with a "
              f"table past {shipped.BOUND_PCT:g}% is left out of the written Liberty.", "",
              "| pin | related pin | timing type | table | median of the absolute errors | signed median | "
              "written |", "|---|---|---|---|---:|---:|---|"]
    left = {tuple(arc) for arc in result["left_out_arcs"]}
    for median in result["shipped_medians"]:
        median = median if isinstance(median, dict) else asdict(median)
        arc = (median["pin"], median["related_pin"], median["timing_type"])
        lines.append(f"| {arc[0]} | {arc[1]} | {arc[2]} | {median['table']} | {median['median_pct']:.1f}% | "
                     f"{median['signed_pct']:+.1f}% | {'no, left out' if arc in left else 'yes'} |")
    lines.append("")
    for arc in result["no_kit_reference"]:
        lines.append(f"{arc[0]} from {arc[1]} on the {arc[2].replace('_', ' ')} has no table in the shipped library, "
                     "so it has no kit reference.")
    lines.append("")
    for port, entry in sorted(result["ports"].items()):
        law = entry["sense_law"]
        lines += [f"## Port {port}", "",
                  f"dout crosses 50% {entry['mechanism']} on the path deck.", "",
                  "| law | parameters | fitted range | worst fit error | held-out misses |", "|---|---|---|---|---|",
                  f"| sense | a {law['a'] * 1e12:.2f} ps·V^0.5, b {law['b']:.4f} V, c {law['c'] * 1e12:.2f} ps "
                  f"| {law['dv_min']:.3f} to {law['dv_max']:.3f} V | {law['worst_pct']:.2f}% | {len(entry['sense_misses'])} |"]
        for name, value in entry["load_laws"].items():
            misses = sum(check["miss"] for check in entry["load_checks"] if check["figure"] == name)
            piecewise = load.PiecewiseLoad(tuple(value["loads"]), tuple(value["deltas"]), value["reference"])
            segments = ", ".join(f"{g * 1e12:.1f}h{p * 1e12:+.1f}" for g, p in piecewise.segments())
            line = entry["load_lines"][name]
            lines.append(f"| load, {name} | per interval (ps): {segments} | {value['loads'][0] * 1e15:.2f} to "
                         f"{value['loads'][-1] * 1e15:.2f} fF | one line: {line['held_out_worst_pct']:.2f}% held out | {misses} |")
        lines += ["", "Stage load laws against the path deck at the same interval, over the load index at "
                  f"{entry['load_slew'] * 1e12:g} ps:", "", "| law | worst error | at | kept |", "|---|---:|---:|---|"]
        for figure, check in entry["stage_check"].items():
            lines.append(f"| {figure} | {check['worst_pct']:+.2f}% | {check['worst_cload'] * 1e15:.2f} fF | "
                         f"{'yes' if check['kept'] else 'no, left out'} |")
        invariant = entry["worst_at_smallest"]
        lines += ["", "EN to dout over the sweep is greatest at the smallest resolving dV." if invariant is None
                  else f"Invariant broken: {invariant}."]
        lines += ["", "Read failures of the sweep, which give no fit point:", ""]
        lines += [f"- {failure}" for failure in entry["read_failures"]] or ["- none"]
        lines += ["", "| held-out point | ngspice (ps) | law (ps) | error |", "|---|---:|---:|---:|"]
        for read in entry["sense_held"]:
            dv = read["dv"] if isinstance(read, dict) else read.dv
            measured = read["sense"] if isinstance(read, dict) else read.sense
            predicted = float(SenseLaw(**law).delay(dv))
            lines.append(f"| sense, dV {dv:.3f} V | {measured * 1e12:.2f} | {predicted * 1e12:.2f} | "
                         f"{(predicted - measured) / measured * 100:+.2f}% |")
        for check in entry["load_checks"]:
            lines.append(f"| {check['figure']}, {check['cload'] * 1e15:.2f} fF | {check['ngspice'] * 1e12:.2f} | "
                         f"{check['law'] * 1e12:.2f} | {(check['law'] - check['ngspice']) / check['ngspice'] * 100:+.2f}% |")
        lines.append("")
    if result.get("constraints"):
        lines += ["## Setup and hold against the path deck", "",
                  "Each bus's worst bit at the grid's centre (5 ps clock, 5 ps data), from the committed "
                  "constraint record:", "",
                  "| port | input | constraint | flop slice (ps) | path deck (ps) | difference (ps) | spread on the path deck (ps) |",
                  "|---:|---|---|---:|---:|---:|---:|"]
        for row in result["constraints"]["centre"]:
            lines.append(f"| {row['port']} | {row['bus']} | {row['kind']} {row['edge']} | {row['slice'] * 1e12:.2f} | "
                         f"{row['path'] * 1e12:.2f} | {(row['slice'] - row['path']) * 1e12:+.2f} | "
                         f"{row['spread'] * 1e12:.2f} |")
        lines += ["", "Against the shipped Liberty, over its grid (reported, not gated; no constraint is left out):", "",
                  "| input | constraint | median difference (ps) | median error |", "|---|---|---:|---:|"]
        for row in result["constraints"]["shipped"]:
            error = "no relative error: a shipped value is not positive" if row["median_pct"] is None \
                else f"{row['median_pct']:.1f}%"
            lines.append(f"| {row['pin']} from {row['related_pin']} | {row['timing_type']} {row['table']} | "
                         f"{row['median_difference_ps']:+.1f} | {error} |")
        lines.append("")
    lines += pin_report(result)
    return "\n".join(lines) + "\n"


def pin_report(result: dict) -> list[str]:
    shipped_attributes = result["shipped_pins"]["attributes"]
    shipped_checks = {(check["pin"], check["timing_type"]): check for check in result["shipped_pins"]["checks"]}
    lines = ["## Pins", ""]
    if result.get("capacitance"):
        pins = result["capacitance"]["pins"]
        lines += ["Input capacitance, charge over swing on the path deck with 40-ps ramps, the largest bit of each bus, "
                  "against the shipped Liberty (reported, not gated):", "",
                  "| pin | bits | rise (fF) | fall (fF) | written capacitance (fF) | shipped (fF) |",
                  "|---|---:|---:|---:|---:|---:|"]
        for bus, values in capacitance.liberty_attributes(pins).items():
            bits = sum(1 for pin in pins if capacitance.bus_of(pin) == bus)
            kit = shipped_attributes.get(bus, {}).get("capacitance")
            lines.append(f"| {bus} | {bits} | {values['rise_capacitance'] * 1e3:.3f} | "
                         f"{values['fall_capacitance'] * 1e3:.3f} | {values['capacitance'] * 1e3:.3f} | "
                         f"{'none' if kit is None else f'{kit * 1e3:.3f}'} |")
        check = result["capacitance"]["slow_ramp_check"]
        worst = max(check["pins"], key=lambda row: max(abs(row["rise_pct"]), abs(row["fall_pct"])))
        lines += ["", f"Port {check['port']} again with 200-ps ramps: the worst pin is {worst['pin']}, "
                  f"{worst['rise_pct']:+.2f}% on its rise and {worst['fall_pct']:+.2f}% on its fall.", ""]
    else:
        lines += ["No capacitance record: `edgeaccess capacitance` writes it.", ""]
    lines += ["max_capacitance, the first load at which a dout transition at the largest table slew reaches the "
              "limit:", "", "| pin | limit (ps) | rise transition (ps) | fall transition (ps) | written (fF) | "
              "shipped (fF) |", "|---|---:|---|---|---:|---:|"]
    for bus, entry in sorted(result["max_capacitance"].items()):
        rise = ", ".join(f"{value * 1e12:.0f}" for value in entry["transitions"]["rise_transition"])
        fall = ", ".join(f"{value * 1e12:.0f}" for value in entry["transitions"]["fall_transition"])
        kit = shipped_attributes.get(bus, {}).get("max_capacitance")
        lines.append(f"| {bus} | {entry['limit'] * 1e12:.0f} | {rise} | {fall} | {entry['max_capacitance'] * 1e15:.2f} | "
                     f"{'none' if kit is None else f'{kit * 1e3:.2f}'} |")
    lines += ["", "Loads of the transitions (fF): " + ", ".join(
        f"{load * 1e15:g}" for load in next(iter(result["max_capacitance"].values()))["loads"]) + ".", ""]
    if result.get("period"):
        lines += ["Clock checks, each a pass with the run 1 ps shorter failing, against the shipped Liberty "
                  "(reported, not gated):", "",
                  "| clock | check | passes (ps) | fails (ps) | shipped (ps) |", "|---|---|---:|---:|---:|"]
        names = {"high": ("min_pulse_width", "rise", "high pulse"), "low": ("min_pulse_width", "fall", "low pulse"),
                 "period": ("minimum_period", "rise", "period")}
        for search in result["period"]["searches"]:
            timing_type, edge, name = names[search["kind"]]
            kit = shipped_checks.get((f"clk{search['port']}", timing_type))
            lines.append(f"| clk{search['port']} | {name} | {search['passing_ps']} | {search['failing_ps']} | "
                         f"{'none' if kit is None else f'{kit[edge] * 1e3:.1f}'} |")
        lines.append("")
    else:
        lines += ["No period record: `edgeaccess period` writes it.", ""]
    return lines


def check_tools(path: Path, result: dict) -> None:
    """OpenSTA and Yosys read the Liberty with no warning; Yosys maps the wrapper with it, and OpenSTA times the
    wrapper with it and with the SDF written beside it."""
    liberty.check_opensta(path)
    liberty.check_yosys(path)
    sta.write_wrapper(path, {port_model.port: port_model for port_model in model.port_models(result)}, path.parent)


def build(macro: str, corner_name: str, out: Path | None = None, cores: int | None = None,
          reuse: bool = False) -> Path:
    """With `reuse`, every run whose key a committed run of the corner has is taken from the committed sample, so
    that a point added to a grid costs only its own runs."""
    corner = folders.check_inputs(macro, corner_name)
    committed = {}
    if reuse:
        source = folders.committed_folder(macro, corner_name) / "model.json"
        committed = {run["key"]: run for run in records.load_result(source, macro, corner_name)["runs"]}
    setup = flow.Setup(macro, corner, cores=cores, reuse=committed)
    out = out or folders.out_folder(macro, corner_name)
    result = characterise(setup)
    path = write_outputs(setup, result, out)
    check_tools(path, result)
    print(setup.ledger.table())
    print(f"wrote {path}")
    return path


def constraint_record(macro: str, corner: str) -> dict | None:
    """The setup and hold record of the corner: the build folder's, made by `edgeaccess constraints`, or else the
    committed one; None where neither exists."""
    path = folders.separate_record(macro, corner, folders.CONSTRAINT_RECORD)
    return None if path is None else sequential.load_record(path, macro, corner)


def period_record(setup: flow.Setup, result: dict) -> dict | None:
    path = folders.separate_record(setup.macro, setup.corner.name, folders.PERIOD_RECORD)
    if path is None:
        return None
    return period.load_record(path, setup.macro, setup.corner.name, period.references(result))


def capacitance_record(setup: flow.Setup) -> dict | None:
    path = folders.separate_record(setup.macro, setup.corner.name, folders.CAPACITANCE_RECORD)
    if path is None:
        return None
    inputs = [pin for port in (0, 1) for pin in capacitance.port_inputs(setup, port)]
    return capacitance.load_record(path, setup.macro, setup.corner.name, inputs)


def dout_limits(structure, header, models: list[model.PortModel], result: dict) -> dict[str, dict[str, float]]:
    """max_capacitance of each dout bus (pF) from every measured transition at the largest table slew against the
    pin's max_transition, or else the header's default_max_transition."""
    limits, found = {}, {}
    loads = [load * 1e-12 for load in model.LOADS_PF]
    slew = model.SLEWS_NS[-1] * 1e-9
    for port_model in models:
        bus = f"dout{port_model.port}"
        port = structure.port(bus)
        limit = (port.max_transition if port is not None and port.max_transition is not None
                 else header.default_max_transition) * header.time_unit.si
        transitions = {figure: [port_model.value(figure, slew, load) for load in loads]
                       for figure in ("rise_transition", "fall_transition")}
        value = model.max_capacitance(loads, transitions, limit)
        limits[bus] = {"max_capacitance": value * 1e12}
        found[bus] = {"limit": limit, "slew": slew, "loads": loads, "transitions": transitions,
                      "max_capacitance": value}
    result["max_capacitance"] = found
    return limits


def record_digest(record: dict) -> str:
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


# The fixed fresh sample: the path reads at the reference load at three clock slews, and the first fine-sweep job
# of each port
FRESH_PATHS = tuple(f"path slew {slew:g}ps load {flow.C_REF * 1e15:g}fF after opposite" for slew in (1.25, 5, 40))
FRESH_SENSE_SUFFIX = " fine points 0-2 after opposite"


def in_fresh_sample(label: str) -> bool:
    return label in FRESH_PATHS or (label.startswith("sense ") and label.endswith(FRESH_SENSE_SUFFIX))


def replayed(macro: str, corner_name: str, strict: bool, cores: int | None = None, fresh=None,
             source: Path | None = None) -> flow.Setup:
    """A set-up that replays the runs of `source`, the committed model unless another is named."""
    corner = folders.check_inputs(macro, corner_name)
    source = source or folders.committed_folder(macro, corner_name) / "model.json"
    result = records.load_result(source, macro, corner_name)
    replay = records.Replay(result["runs"], str(source), strict=strict, fresh=fresh)
    return flow.Setup(macro, corner, cores=cores, replay=replay)


def stale_records(setup: flow.Setup, result: dict) -> list[str]:
    """Every run of every record made apart from the build that the current code can build again, its key against
    the record's; a line for each one that is stale or missing."""
    macro, corner = setup.macro, setup.corner.name
    lines = []
    path = folders.separate_record(macro, corner, folders.CONSTRAINT_RECORD)
    if path is not None:
        lines += sequential.relaxed_keys(setup, sequential.load_record(path, macro, corner), str(path))
    path = folders.separate_record(macro, corner, folders.CAPACITANCE_RECORD)
    if path is not None:
        inputs = [pin for port in records.PORTS for pin in capacitance.port_inputs(setup, port)]
        lines += capacitance.stale_runs(setup, capacitance.load_record(path, macro, corner, inputs), str(path))
    path = folders.separate_record(macro, corner, folders.PERIOD_RECORD)
    if path is not None:
        record = period.load_record(path, macro, corner, period.references(result))
        lines += period.stale_runs(setup, record, str(path))
    path = folders.separate_record(macro, corner, folders.FULL_RECORD)
    if path is not None:
        lines += full_read.stale_runs(macro, corner, full_read.load_record(path, macro, corner), str(path))
    return lines


def refit(macro: str, corner_name: str, out: Path | None = None, source: Path | None = None) -> Path:
    """The corner's Liberty, model and error report from its committed runs alone, or from the runs of another
    model.json, with no simulation."""
    setup = replayed(macro, corner_name, strict=True, source=source)
    result = characterise(setup)
    unused = setup.replay.unused()
    if unused:
        raise records.RecordError(f"{unused[0]} ({len(unused)} in all); build the corner again")
    stale = stale_records(setup, result)
    if stale:
        raise records.RecordError(f"{stale[0]} ({len(stale)} in all); run the command that made the record again")
    path = write_outputs(setup, result, out or folders.out_folder(macro, corner_name))
    check_tools(path, result)
    print(f"refit {len(setup.records)} committed runs; wrote {path}")
    return path


def keys(macro: str, corner_name: str) -> int:
    """Every committed run's key against the one the current code and kit give; 1 when any differs."""
    setup = replayed(macro, corner_name, strict=False)
    result = characterise(setup)
    stale = setup.replay.stale + setup.replay.unused() + stale_records(setup, result)
    for line in stale:
        print(line)
    print(f"keys: {len(setup.replay.used)} runs regenerated, {len(stale)} stale")
    return 1 if stale else 0


def fresh(macro: str, corner_name: str, cores: int | None = None) -> int:
    """The fixed fresh sample simulated again with no cache; 1 when a figure moved past 0.5 ps."""
    setup = replayed(macro, corner_name, strict=True, cores=cores, fresh=in_fresh_sample)
    characterise(setup)
    chosen = setup.replay.chosen
    if not chosen:
        raise records.RecordError(f"{corner_name}: the fresh sample holds no run")
    with tempfile.TemporaryDirectory(prefix="edgeaccess-fresh-") as cache:
        waves = setup.run([item.job for item in chosen], cache_dir=cache)
    first_path = next((entry for label, entry in setup.ledger.entries.items() if label.startswith("path ")), None)
    if first_path is not None:
        budget.log(budget.SPEED, first_path.cpu_seconds)
    differences, compared = [], 0
    for item, job_waves in zip(chosen, waves):
        for point, (committed, wave) in enumerate(zip(item.committed, job_waves)):
            found = flow.to_json(item.read(point, wave))
            if len(found) != len(committed["reads"]):
                differences.append(f"run '{committed['run']}': {len(found)} reads, committed {len(committed['reads'])}")
                continue
            for old, new in zip(committed["reads"], found):
                compared += 1
                differences += [f"run '{committed['run']}': {text}" for text in records.compare_read(item.kind, old, new)]
    print(setup.ledger.table())
    for line in differences:
        print(line)
    print(f"fresh: {compared} reads of {sum(len(item.committed) for item in chosen)} runs compared, "
          f"{len(differences)} differences")
    return 1 if differences else 0


def sample(macro: str, corner: str) -> Path:
    """Replace the committed sample of one corner, as a whole, once every file of the build reads back and a
    refit from the build folder writes the same figures."""
    kit.views(macro)
    Corner.parse(corner)
    source = folders.out_folder(macro, corner)
    library = source / folders.library_name(macro, corner)
    read = liberty.read_library(library)
    if read.cell != macro:
        raise LibertyError(f"{library}: the cell is {read.cell}, not {macro}")
    report = source / "errors.md"
    if not read_text(report, "error report").strip():
        raise records.ResultError(f"{report} is empty")
    records.load_result(source / "model.json", macro, corner)

    # A refit from the build folder's runs loads every record with its own loader and checks every key, and must
    # give the model and report that the build folder holds.
    with tempfile.TemporaryDirectory(prefix="edgeaccess-sample-") as scratch:
        try:
            refit(macro, corner, Path(scratch), source / "model.json")
        except (ValueError, RuntimeError, OSError) as error:
            raise records.ResultError(f"the build folder does not refit, so nothing was sampled: {error}") from None
        for name in ("model.json", "errors.md", library.name):
            problems = figures.compare(source / name, Path(scratch) / name)
            if problems:
                raise records.ResultError(f"{source / name} is not what a refit from the build folder's runs writes "
                                  f"({problems[0]}, {len(problems)} in all), so nothing was sampled")

    target = folders.committed_folder(macro, corner)
    staged = target.with_name(f".{corner}.new")
    retired = target.with_name(f".{corner}.old")
    for folder in (staged, retired):
        shutil.rmtree(folder, ignore_errors=True)
    staged.mkdir(parents=True)
    for name in (library.name, report.name, "model.json"):
        shutil.copyfile(source / name, staged / name)
    # the whole-macro and constraint records are made apart from the build, so a committed one stays unless a new
    # one was made
    for name in folders.SEPARATE_RECORDS:
        for folder in (source, target):
            if (folder / name).is_file():
                shutil.copyfile(folder / name, staged / name)
                break
    if target.exists():
        target.rename(retired)
    staged.rename(target)
    shutil.rmtree(retired, ignore_errors=True)
    return target

"""The error report and the comment at the top of a written library."""

from __future__ import annotations

import csv
import textwrap
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import load, model, registry, shipped
from .sense import SenseLaw

# Error histograms
HISTOGRAM_CSV = "histograms.csv"
HISTOGRAM_PNG = "histograms.png"
CSV_COLUMNS = ("figure", "port", "point", "error", "unit")
BINS = 12


def field(read, name: str) -> float:
    """A figure of a read, as the build holds it or as model.json does."""
    return read[name] if isinstance(read, dict) else getattr(read, name)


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


def library_notes(corner: str, written: list[liberty.Arc], dropped: dict, limits: dict, reference: str,
                  parts: list[str] = (), lacking: list = ()) -> list[str]:
    """What the written library times and what it does not, for the comment at its top, with the paragraphs that
    the records' parts add and one for each record arc in `lacking`, whose record the corner does not have."""
    paragraphs = [f"Written by edgeaccess from its own ngspice runs of the kit netlist at {corner}. model.json and "
                  "errors.md beside the sample give every figure with its run."]
    if dropped:
        arcs = "; ".join(f"{pin} from {related} on the {timing_type.replace('_', ' ')} ("
                         + ", ".join(f"{median.table} {median.signed_pct:+.0f}%" for median in tables) + ")"
                         for (pin, related, timing_type), tables in dropped.items())
        paragraphs.append(f"Left out, because a table misses the kit's by a median past {shipped.BOUND_PCT:g}% "
                          f"(the reference is {reference}): {arcs}.")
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
    paragraphs += parts
    paragraphs += [f"{corner} has no {arc.RECORD}, so {arc.UNCHECKED}." for arc in lacking]
    notes = []
    for paragraph in paragraphs:
        notes += ([""] if notes else []) + textwrap.wrap(paragraph, 100)
    return notes


def errors_report(result: dict) -> str:
    lines = [f"# Fit errors, {result['macro']} at {result['corner']}", "",
             f"Made by `edgeaccess build --macro {result['macro']} --corner {result['corner']}` from the runs in "
             "`model.json`, which `edgeaccess refit` reads to write it again.", ""]
    lines += shipped_section(result)
    for port, entry in sorted(result["ports"].items()):
        lines += port_section(port, entry)
    lines += max_capacitance_section(result)
    for arc in registry.RECORD_ARCS:
        lines += arc.report_section(result)
    return "\n".join(lines) + "\n"


def shipped_section(result: dict) -> list[str]:
    lines = ["## Against the shipped Liberty", "",
             f"Median relative error over the shipped grid of each table that both libraries state; an arc with a "
             f"table past {shipped.BOUND_PCT:g}% is left out of the written Liberty. The reference is "
             f"{result['reference']}, whose tables the kit computed analytically.", "",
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
    return lines


def port_section(port: str, entry: dict) -> list[str]:
    law = entry["sense_law"]
    lines = [f"## Port {port}", "",
             f"dout crosses 50% {entry['mechanism']} on the path deck.", "",
             "| law | parameters | fitted range | worst fit error | held-out misses |", "|---|---|---|---|---|",
             f"| sense | a {law['a'] * 1e12:.2f} ps·V^0.5, b {law['b']:.4f} V, c {law['c'] * 1e12:.2f} ps "
             f"| {law['dv_min']:.3f} to {law['dv_max']:.3f} V | {law['worst_pct']:.2f}% | "
             f"{len(entry['sense_misses'])} |"]
    for name, value in entry["load_laws"].items():
        misses = sum(check["miss"] for check in entry["load_checks"] if check["figure"] == name)
        piecewise = load.PiecewiseLoad(tuple(value["loads"]), tuple(value["deltas"]), value["reference"])
        segments = ", ".join(f"{g * 1e12:.1f}h{p * 1e12:+.1f}" for g, p in piecewise.segments())
        line = entry["load_lines"][name]
        lines.append(f"| load, {name} | per interval (ps): {segments} | {value['loads'][0] * 1e15:.2f} to "
                     f"{value['loads'][-1] * 1e15:.2f} fF | one line: {line['held_out_worst_pct']:.2f}% held out | "
                     f"{misses} |")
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
        dv, measured = field(read, "dv"), field(read, "sense")
        predicted = float(SenseLaw(**law).delay(dv))
        lines.append(f"| sense, dV {dv:.3f} V | {measured * 1e12:.2f} | {predicted * 1e12:.2f} | "
                     f"{(predicted - measured) / measured * 100:+.2f}% |")
    for check in entry["load_checks"]:
        lines.append(f"| {check['figure']}, {check['cload'] * 1e15:.2f} fF | {check['ngspice'] * 1e12:.2f} | "
                     f"{check['law'] * 1e12:.2f} | "
                     f"{(check['law'] - check['ngspice']) / check['ngspice'] * 100:+.2f}% |")
    lines.append("")
    return lines


def max_capacitance_section(result: dict) -> list[str]:
    shipped_attributes = result["shipped_pins"]["attributes"]
    lines = ["## Output load limits", "",
             "max_capacitance, the first load at which a dout transition at the largest table slew reaches the limit:",
             "", "| pin | limit (ps) | rise transition (ps) | fall transition (ps) | written (fF) | shipped (fF) |",
             "|---|---:|---|---|---:|---:|"]
    for bus, entry in sorted(result["max_capacitance"].items()):
        rise = ", ".join(f"{value * 1e12:.0f}" for value in entry["transitions"]["rise_transition"])
        fall = ", ".join(f"{value * 1e12:.0f}" for value in entry["transitions"]["fall_transition"])
        kit = shipped_attributes.get(bus, {}).get("max_capacitance")
        lines.append(f"| {bus} | {entry['limit'] * 1e12:.0f} | {rise} | {fall} | "
                     f"{entry['max_capacitance'] * 1e15:.2f} | "
                     f"{'none' if kit is None else f'{kit * 1e3:.2f}'} |")
    lines += ["", "Loads of the transitions (fF): " + ", ".join(
        f"{cload * 1e15:g}" for cload in next(iter(result["max_capacitance"].values()))["loads"]) + ".", ""]
    return lines


# Error histograms

def unseen_errors(result: dict, table_reads=()) -> list[dict]:
    """Every error that the result holds at a point that no fit saw, as rows of CSV_COLUMNS, and the calculator's
    against each of `table_reads`, the readpath bench's reads, that is not one of the build's own path reads."""
    rows = []

    def add(figure, port, point, error, unit):
        rows.append({"figure": figure, "port": str(port), "point": point, "error": float(error), "unit": unit})

    # laws, per port
    for port, entry in sorted(result["ports"].items()):
        law = SenseLaw(**entry["sense_law"])
        for read in entry["sense_held"]:
            dv, measured = field(read, "dv"), field(read, "sense")
            add("sense law", port, f"dV {dv:.4f} V", (float(law.delay(dv)) - measured) / measured * 100, "%")
        for check in entry["load_checks"]:
            add(f"load law, {check['figure']}", port, f"{check['cload'] * 1e15:.2f} fF",
                (check["law"] - check["ngspice"]) / check["ngspice"] * 100, "%")
        # sorted, because model.json keeps its keys sorted
        for figure, check in sorted(entry["stage_check"].items()):
            for point in check["points"]:
                if abs(point["cload"] - result["c_ref"]) > 1e-20:
                    add(f"stage law against the path deck, {figure}", port, f"{point['cload'] * 1e15:.2f} fF",
                        point["error_pct"], "%")

    # records
    for row in result.get("constraints", {}).get("centre", []):
        add("setup and hold, flop slice against the path deck", row["port"],
            f"{row['bus']} {row['kind']} {row['edge']}", (row["slice"] - row["path"]) * 1e12, "ps")
    for row in result.get("fullread", {}).get("rows", []):
        point = f"{row['slew'] * 1e12:g} ps, {row['load'] * 1e15:g} fF"
        if "calculator" in row:
            add(f"calculator against the whole macro, {row['figure']}", row["port"], point, row["calculator_pct"], "%")
        add(f"path deck against the whole macro, {row['figure']}", row["port"], point, row["path_pct"], "%")
    check = result.get("capacitance", {}).get("slow_ramp_check")
    for row in check["pins"] if check else []:
        for edge in ("rise", "fall"):
            add("input capacitance, slow ramp against the table's", check["port"], f"{row['pin']} {edge}",
                row[f"{edge}_pct"], "%")

    # table check points
    models = {port_model.port: port_model for port_model in model.port_models(result)} if table_reads else {}
    for read in table_reads:
        # The grid point is read by the build too, so the calculator holds that very read there.
        if any(abs(field(built, "slew") - read.slew) < 1e-18 and abs(field(built, "cload") - read.cload) < 1e-20
               for built in result["ports"][str(read.port)]["path"]):
            continue
        for figure in model.FIGURES:
            measured = getattr(read, figure)
            add(f"calculator against path reads off the grid, {figure}", read.port,
                f"{read.slew * 1e12:g} ps, {read.cload * 1e15:g} fF",
                (models[read.port].value(figure, read.slew, read.cload) - measured) / measured * 100, "%")
    return rows


def histogram_groups(rows: list[dict]) -> dict[str, list[float]]:
    """Errors by the part of their figure before the comma, one histogram each."""
    groups: dict[str, list[float]] = {}
    for row in rows:
        groups.setdefault(f"{row['figure'].split(',')[0]} ({row['unit']})", []).append(row["error"])
    return groups


def histogram_figure(rows: list[dict], title: str):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    groups = histogram_groups(rows)
    figure = Figure(figsize=(8, 1.8 * len(groups) + 0.6), dpi=72)
    figure.suptitle(title, fontsize=10)
    for index, (name, values) in enumerate(groups.items()):
        axes = figure.add_subplot(len(groups), 1, index + 1)
        counts, edges = np.histogram(values, bins=BINS)
        axes.bar(edges[:-1], counts, width=np.diff(edges), align="edge", edgecolor="black", linewidth=0.5)
        axes.set_title(f"{name}, {len(values)} points", fontsize=9)
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    return figure


def write_histograms(result: dict, out: Path, table_reads=()) -> tuple[Path, Path]:
    rows = unseen_errors(result, table_reads)
    if not rows:
        raise ValueError(f"{result['corner']}: the result holds no error at an unseen point")
    table = out / HISTOGRAM_CSV
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows({**row, "error": repr(row["error"])} for row in rows)
    picture = out / HISTOGRAM_PNG
    histogram_figure(rows, f"Errors at unseen points, {result['macro']} at {result['corner']}").savefig(
        picture, metadata={"Software": None})
    return table, picture


def read_histograms(path: Path) -> list[dict]:
    """The rows of a histogram CSV; a missing or garbled file fails."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != CSV_COLUMNS:
                raise ValueError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(CSV_COLUMNS)}")
            rows = []
            for number, row in enumerate(reader, 2):
                try:
                    rows.append({**row, "error": float(row["error"])})
                except (TypeError, ValueError):
                    raise ValueError(f"{path}, line {number}: error {row['error']!r} is not a number") from None
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows:
        raise ValueError(f"{path} holds no row")
    return rows

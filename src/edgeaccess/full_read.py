"""Whole-macro reference reads: the kit macro uncut, compiled, with the path deck's stimulus, beside the path deck
at the same address and points, and the calculator against them."""

from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

from . import flow, folders, measure, model, read_path, records
from .kit import MACROS
from .read_path import HISTORIES, PathRead

# (slew, load) of the reference reads: one on the table grid, one off it in both axes
POINTS = ((5e-12, 6.89e-15), (20e-12, 18e-15))

# Figures of the gate, and those that the path deck is held to against the whole macro
GATED = ("access", "reset")
FIGURES = ("access", "reset", "rise_transition", "fall_transition")

# Bounds (%): the calculator against the whole macro (the spec row's), and the path deck against the whole macro
# at the same address on every figure
GATE_PCT = 10.0
CUT_BOUND_PCT = 5.0

# Record, command and bench
NAME = "fullread"
RECORD = "fullread.json"
HELP = "read the whole macro at the reference points and record it"
# The library's groups that the record gives, and what a corner without it leaves unchecked
GROUPS = ()
UNCHECKED = "the calculator behind the library is not held to reads of the whole macro"
EVERY_RUN = True


class FullReadError(ValueError):
    pass


def jobs(setup: flow.Setup) -> list[tuple[tuple[float, float, str], tuple]]:
    """((slew, load, deck), (job, deck)) of every reference run: the full deck and the path deck, after either
    history, at every point."""
    facts = MACROS[setup.macro]
    addresses, bit = facts.measured("reference_words"), facts.measured("reference_bit")
    built = []
    for slew, cload in POINTS:
        for history in HISTORIES:
            for whole in (True, False):
                read = read_path.table_read(setup, slew, cload, history)
                job = read_path.path_job(setup, replace(read, addresses=addresses, bit=bit, whole=whole))
                built.append(((slew, cload, "full" if whole else "path"), job))
    return built


def reads(setup: flow.Setup) -> dict[tuple[float, float, str], list[PathRead]]:
    """Per (slew, load, deck) the reads of both ports, each the worse of the two histories."""
    built = jobs(setup)
    vdd = setup.corner.vdd

    def read(index, _, wave):
        (slew, cload, kind), (job, deck) = built[index]
        try:
            return [read_path.read_path(wave, deck.for_port(port), vdd, port, slew, cload)
                    for port in sorted(deck.ports)]
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{setup.corner.name}, {job.label}: {error}") from None

    found = setup.measure([job for _, (job, _) in built], "path", PathRead, read)
    grouped: dict[tuple, dict[int, list[PathRead]]] = {}
    for (point, _), job_reads in zip(built, found):
        for path_read in job_reads[0]:
            grouped.setdefault(point, {}).setdefault(path_read.port, []).append(path_read)
    return {point: [read_path.worse(group) for _, group in sorted(ports.items())] for point, ports in grouped.items()}


# Record

def run_record(setup: flow.Setup) -> Path:
    """Run the reference reads and write their record into the build folder, each run with its CPU seconds."""
    macro, corner = setup.macro, setup.corner.name
    facts = MACROS[macro]
    reads(setup)
    earlier = {}
    for folder in (folders.out_folder(macro, corner), folders.committed_folder(macro, corner)):
        path = folder / RECORD
        if path.is_file():
            earlier |= {run["key"]: run for run in json.loads(path.read_text())["runs"]}
    runs = []
    for run in setup.records:
        label = run["run"].rsplit(" #", 1)[0]
        entry = setup.ledger.entries[label]
        if entry.runs:
            cpu = entry.cpu_seconds
        elif run["key"] in earlier:
            cpu = earlier[run["key"]]["cpu_seconds"]
        else:
            raise FullReadError(f"{run['run']} came from the cache and no record gives its CPU seconds; "
                                "delete its cache entry and run again")
        runs.append(run | {"cpu_seconds": cpu})
    record = {"generator": f"edgeaccess fullread --macro {macro} --corner {corner}",
              "macro": macro, "corner": corner, "addresses": list(facts.reference_words),
              "bit": facts.reference_bit,
              "points": [list(point) for point in POINTS], "runs": runs}
    path = folders.out_folder(macro, corner) / RECORD
    flow.write_json(path, record)
    print(setup.ledger.table())
    print(f"wrote {path}")
    return path


def load_record(path: Path, setup: flow.Setup, result: dict) -> dict:
    return check_record(path, setup.macro, setup.corner.name)


def check_record(path: Path, macro: str, corner: str) -> dict:
    record = records.read_record(path, macro, corner, {"addresses": "list", "bit": "whole number", "points": "list"},
                                 NAME, FullReadError)
    facts = MACROS[macro]
    addresses, bit = facts.measured("reference_words"), facts.measured("reference_bit")
    if (tuple(record["addresses"]), record["bit"]) != (addresses, bit):
        raise FullReadError(f"{path} reads words {record['addresses']} bit {record['bit']}, the code "
                            f"{list(addresses)} bit {bit}")
    if [tuple(point) for point in record["points"]] != list(POINTS):
        raise FullReadError(f"{path} holds the points {record['points']}, the code {[list(p) for p in POINTS]}")
    for index, run in enumerate(record["runs"]):
        records.check_type(run, "object", f"{path}: runs[{index}]", FullReadError)
        if not isinstance(run.get("cpu_seconds"), (int, float)) or run["cpu_seconds"] <= 0:
            raise FullReadError(f"{path}: run '{run.get('run')}' gives no CPU seconds")
    return record


def replayed_reads(macro: str, corner: str, record: dict, source: str, strict: bool = True) -> dict:
    """The recorded reads, each run's key regenerated from the current code and kit; a stale run fails. Not
    strict, a stale run's recorded reads stand in, found by its name, and the refit's key check names it."""
    setup = flow.Setup(macro, folders.check_inputs(macro, corner),
                       replay=records.Replay(record["runs"], source, strict=strict))
    found = reads(setup)
    unused = setup.replay.unused()
    if unused:
        raise records.RecordError(f"{unused[0]} ({len(unused)} in all)")
    return found


def record_jobs(setup: flow.Setup, record: dict) -> list:
    return [job for _, (job, _) in jobs(setup)]


def liberty_part(record: dict, setup: flow.Setup, result: dict) -> records.LibertyPart:
    """The whole-macro reads judge the path deck and the calculator and add nothing to the library. model.json
    keeps the comparison, row by row, for the error report and the histograms; the fullread bench makes it again
    from the committed record with every key checked."""
    found = replayed_reads(setup.macro, setup.corner.name, record, RECORD, strict=False)
    compared = compare(found, {port_model.port: port_model for port_model in model.port_models(result)})
    return records.LibertyPart({"record": records.digest(record), "addresses": record["addresses"],
                                "bit": record["bit"], "rows": compared["rows"]})


def report_section(result: dict) -> list[str]:
    """The calculator and the path deck against the whole macro at each reference point."""
    if not result.get(NAME):
        return ["## Whole-macro reads", "", "No whole-macro record: `edgeaccess fullread` writes it.", ""]
    summary = result[NAME]
    lines = ["## Whole-macro reads", "",
             f"The kit macro uncut against the calculator (bound {GATE_PCT:g}%) and against the path deck (bound "
             f"{CUT_BOUND_PCT:g}%), both ports reading bit {summary['bit']} of words "
             f"{' and '.join(map(str, summary['addresses']))}, from the committed record:", "",
             "| port | slew (ps) | load (fF) | figure | whole macro (ps) | path deck (ps) | path deck | calculator (ps) "
             "| calculator |", "|---|---:|---:|---|---:|---:|---:|---:|---:|"]
    for row in summary["rows"]:
        calculator = (f"{row['calculator'] * 1e12:.1f} | {row['calculator_pct']:+.1f}%" if "calculator" in row
                      else "not gated | ")
        lines.append(f"| {row['port']} | {row['slew'] * 1e12:g} | {row['load'] * 1e15:g} | {row['figure']} | "
                     f"{row['full'] * 1e12:.1f} | {row['path'] * 1e12:.1f} | {row['path_pct']:+.1f}% | {calculator} |")
    return lines + [""]


# Comparison

def compare(found: dict, models: dict) -> dict:
    """The calculator against the whole macro on the gated figures, and the path deck against the whole macro
    on every figure, per point and port."""
    rows = []
    for slew, cload in POINTS:
        full = {read.port: read for read in found.get((slew, cload, "full"), [])}
        path = {read.port: read for read in found.get((slew, cload, "path"), [])}
        for port in sorted(models):
            if port not in full or port not in path:
                raise FullReadError(f"no {'full' if port not in full else 'path'}-deck read of port {port} at "
                                    f"{slew * 1e12:g} ps, {cload * 1e15:g} fF")
            for figure in FIGURES:
                reference = getattr(full[port], figure)
                row = {"port": port, "slew": slew, "load": cload, "figure": figure, "full": reference,
                       "path": getattr(path[port], figure),
                       "path_pct": percent(getattr(path[port], figure), reference)}
                if figure in GATED:
                    value = models[port].value(figure, slew, cload)
                    row |= {"calculator": value, "calculator_pct": percent(value, reference)}
                row["cut_miss"] = abs(row["path_pct"]) > CUT_BOUND_PCT
                rows.append(row)
    gated = [row for row in rows if "calculator" in row]
    if not gated:
        raise FullReadError("no calculator figure was compared with a whole-macro read")
    return {"fullread_worst_pct": max(abs(row["calculator_pct"]) for row in gated),
            "fullread_points": len(gated),
            "fullread_path_worst_pct": max(abs(row["path_pct"]) for row in rows),
            "fullread_path_misses": sum(row["cut_miss"] for row in rows),
            "rows": [row | {"miss": "calculator" in row and abs(row["calculator_pct"]) > GATE_PCT} for row in rows]}


def percent(value: float, reference: float) -> float:
    return (value - reference) / reference * 100


def bench(setup: flow.Setup) -> dict:
    """The committed record, its keys checked, against the calculator of the built model. The record's decks are
    built again from the kit netlist with the kit's model header, exactly as the build made them, so that each
    run's key can be compared."""
    macro, corner = setup.macro, setup.corner.name
    path = folders.committed_folder(macro, corner) / RECORD
    record = check_record(path, macro, corner)
    found = replayed_reads(macro, corner, record, str(path))
    result = records.load_result(folders.out_folder(macro, corner) / "model.json", macro, corner)
    models = {port_model.port: port_model for port_model in model.port_models(result)}
    return compare(found, models)

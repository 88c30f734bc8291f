"""Committed measurements: each run's figures beside its cache key, replayed for refits and key checks."""

from __future__ import annotations

import dataclasses
import functools
import hashlib
import importlib
import json
import types
import typing
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import runs

# Parts of a key that a stale run is told apart by
KEY_PARTS = ("deck", "commands", "vectors", "spinit", "version", "models", "format")

# Fields of a committed run, by type; cpu_seconds only where a record keeps its costs
RUN_FIELDS = {"run": str, "type": str, "key": str, "reads": list, "deck": str, "commands": list[list[str]],
              "vectors": list[str], "spinit": list[str], "version": str, "models": str, "format": int}
OPTIONAL_RUN_FIELDS = {"cpu_seconds": float}

# The class of a run's reads, by run type. Their modules import this one, so each is imported when first asked for.
READ_CLASSES = {"path": ("read_path", "PathRead"), "early": ("read_path", "EarlyRead"),
                "edges": ("read_path", "DeckEdges"), "sense": ("sense_stage", "SenseRead"),
                "pair": ("sense_stage", "PairRead"), "capacitance": ("capacitance", "PinCapacitance"),
                "period": ("period", "Verdict"), "constraint slice": ("sequential", "SliceRead"),
                "constraint path": ("sequential", "SliceRead")}

# A port's lists in model.json, with the run type of the reads each holds
PORT_READS = {"path": "path", "sense_fitted": "sense", "sense_held": "sense"}
LOAD_CHECK = {"figure": str, "delay": float, "cload": float, "ngspice": float, "law": float, "miss": bool}

# Fresh reads must equal the committed ones within this (s)
FRESH_TOLERANCE = 0.5e-12

# Figures compared in the fresh sample, by read type: times (s), then flags and inputs that must be equal.
# The latch differential is in volts and is compared to 0.5 mV.
TIME_FIELDS = {
    "path": ("access", "rise_transition", "reset", "fall_transition"),
    "sense": ("en", "sense", "wl_to_dout", "rise_transition", "reset", "fall_transition"),
}
EQUAL_FIELDS = {
    "path": ("port", "slew", "cload", "before_en"),
    "sense": ("tdelay", "cload", "resolved", "before_en", "moved"),
}
VOLT_TOLERANCE = 0.5e-3


class RecordError(ValueError):
    pass


class ResultError(ValueError):
    pass


class BenchError(RuntimeError):
    pass


PORTS = (0, 1)

# What the build writes for each port, and for the corner
PORT_KEYS = ("path", "mechanism", "law_delay", "load_slew", "sense_law", "sense_fitted", "sense_held",
             "read_failures", "worst_at_smallest", "stage_check",
             "sense_floor", "sense_misses", "load_laws", "load_lines", "load_checks")
RESULT_KEYS = ("macro", "corner", "c_ref", "ports", "runs", "shipped_medians", "left_out_arcs", "no_kit_reference")


def run_name(job: runs.Job, point: int) -> str:
    return f"{job.label} #{point}"


def record(job: runs.Job, point: int, parts: dict, kind: str, reads: list) -> dict:
    return {"run": run_name(job, point), "type": kind, **parts, "reads": reads}


def differing_parts(committed: dict, fresh: dict) -> list[str]:
    return [part for part in KEY_PARTS if committed.get(part) != fresh.get(part)]


def stale_reason(committed, fresh: dict) -> str:
    """Why a committed run's key is not the one that the current code and kit give, in words."""
    if not isinstance(committed, dict):
        return "its key differs from the one the current code and kit give (the record keeps keys only)"
    parts = differing_parts(committed, fresh)
    if parts:
        return f"its {', '.join(parts)} changed"
    return "its key does not match its own parts, so the record was edited"


def stale_runs(expected: list[dict], committed: list, source: str) -> list[str]:
    """Each expected run (its name under "run", its key and parts) against the committed runs, which are
    [name, key] pairs or whole run records; a line for every run that is missing or whose key differs."""
    by_name = {}
    for run in committed:
        name, key = (run["run"], run["key"]) if isinstance(run, dict) else run
        by_name[name] = run if isinstance(run, dict) else key
    lines = []
    for fresh in expected:
        found = by_name.get(fresh["run"])
        if found is None:
            lines.append(f"{source}: run '{fresh['run']}' is not in the record")
        elif (found["key"] if isinstance(found, dict) else found) != fresh["key"]:
            lines.append(f"{source}: run '{fresh['run']}' is stale: {stale_reason(found, fresh)}")
    return lines


def stale_keys(setup, jobs: list[runs.Job], committed: list, source: str, every_run: bool) -> list[str]:
    """Every point of `jobs` built again by `setup` against a record's runs; a line for each one that is missing or
    whose key differs, and with `every_run`, for each run of the record that no job makes."""
    expected = [{"run": run_name(job, point), **parts} for job in jobs
                for point, parts in enumerate(runs.point_records(job, setup.spinit, setup.version))]
    if not expected:
        raise RecordError(f"{source}: the code builds none of its runs again, so no key can be checked")
    names = [run["run"] if isinstance(run, dict) else run[0] for run in committed]
    lines = [f"{source}: run '{name}' stands {names.count(name)} times in the record"
             for name in sorted({name for name in names if names.count(name) > 1})]
    lines += stale_runs(expected, committed, source)
    if every_run:
        made = {run["run"] for run in expected}
        for run in committed:
            name = run["run"] if isinstance(run, dict) else run[0]
            if name not in made:
                lines.append(f"{source}: run '{name}' is no longer asked for")
    return lines


def require_fresh_keys(setup, jobs: list[runs.Job], record: dict, source: str, every_run: bool, command: str) -> None:
    """A bench's check of the record it judges against: every key that the code can build again must match."""
    stale = stale_keys(setup, jobs, record["runs"], source, every_run)
    if stale:
        raise BenchError(f"{len(stale)} runs are stale or missing, the first: {stale[0]}; run edgeaccess {command} "
                         "again")


def digest(record: dict) -> str:
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


@dataclass
class LibertyPart:
    """What one record adds to the written library, and the summary that model.json keeps of it."""
    summary: dict
    constraints: list = field(default_factory=list)
    clock_checks: list = field(default_factory=list)
    pin_attributes: dict = field(default_factory=dict)
    input_max_transition: float | None = None
    notes: list[str] = field(default_factory=list)


def merge_pin_attributes(attributes: dict, added: dict, source: str) -> None:
    """Add one part's pin attributes to the library's; an attribute that two parts write fails."""
    for pin, values in added.items():
        clash = set(values) & set(attributes.get(pin, {}))
        if clash:
            raise ResultError(f"{source} writes {', '.join(sorted(clash))} of {pin}, which another part of the "
                              "library writes")
        attributes.setdefault(pin, {}).update(values)


def compare_read(kind: str, committed: dict, fresh: dict) -> list[str]:
    """What differs between a committed read and a fresh one, in words; empty when they agree."""
    differences = []
    for name in EQUAL_FIELDS[kind]:
        if committed.get(name) != fresh.get(name):
            differences.append(f"{name} {committed.get(name)} against {fresh.get(name)}")
    times = list(TIME_FIELDS[kind])
    if kind == "path":
        timeline = sorted(set(committed["timeline"]) | set(fresh["timeline"]))
        pairs = [(name, committed.get(name), fresh.get(name)) for name in times]
        pairs += [(f"timeline {name}", committed["timeline"].get(name), fresh["timeline"].get(name))
                  for name in timeline]
    else:
        pairs = [(name, committed.get(name), fresh.get(name)) for name in times]
    for name, old, new in pairs:
        if old is None and new is None:
            continue
        if old is None or new is None:
            differences.append(f"{name} {old} against {new}")
        elif abs(new - old) > FRESH_TOLERANCE:
            differences.append(f"{name} moved {(new - old) * 1e12:+.3f} ps ({old * 1e12:.3f} to {new * 1e12:.3f})")
    old, new = committed.get("dv"), fresh.get("dv")
    if (old is None) != (new is None) or (old is not None and abs(new - old) > VOLT_TOLERANCE):
        differences.append(f"dv {old} against {new} V")
    return differences


@dataclass
class Chosen:
    """A job of the fresh sample: run again, and compared read by read with its committed records."""
    job: runs.Job
    committed: list[dict]
    read: Callable[[int, dict], list]
    kind: str


@dataclass
class Replay:
    """Committed runs in place of ngspice. Strict, a run whose key is not committed stops the replay;
    otherwise it is noted as stale and its committed reads, found by the run's name, stand in."""
    runs: list[dict]
    source: str
    strict: bool = True
    fresh: Callable[[str], bool] | None = None
    used: list[dict] = field(default_factory=list)
    stale: list[str] = field(default_factory=list)
    chosen: list[Chosen] = field(default_factory=list)

    def __post_init__(self):
        self.by_key = {run["key"]: run for run in self.runs}
        self.by_name = {run["run"]: run for run in self.runs}

    def take(self, job: runs.Job, parts: list[dict], kind: str, read_class: type,
             read: Callable[[int, dict], list]) -> list[list]:
        found = []
        for point, fresh in enumerate(parts):
            name = run_name(job, point)
            committed = self.by_key.get(fresh["key"])
            if committed is None:
                earlier = self.by_name.get(name)
                reason = stale_reason(earlier, fresh) if earlier is not None else "no committed run has this name"
                message = f"{self.source}: run '{name}' is stale: {reason}"
                if self.strict or earlier is None:
                    raise RecordError(message + "; build the corner again")
                self.stale.append(message)
                committed = earlier
            self.used.append(committed)
            found.append(committed)
        if self.fresh is not None and self.fresh(job.label):
            self.chosen.append(Chosen(job, found, read, kind))
        return [reads_of(run, kind, read_class) for run in found]

    def unused(self) -> list[str]:
        taken = {id(run) for run in self.used}
        return [f"{self.source}: run '{run['run']}' is no longer asked for" for run in self.runs
                if id(run) not in taken]


def reads_of(run: dict, kind: str, read_class: type) -> list:
    if run.get("type") != kind:
        raise RecordError(f"run '{run.get('run')}' is of type {run.get('type')!r}, not {kind}")
    try:
        return [read_class(**read) for read in run["reads"]]
    except (TypeError, KeyError) as error:
        raise RecordError(f"run '{run.get('run')}': a read does not fit {kind}: {error}") from None


# JSON types by the words an error uses for them
KINDS = {"object": dict, "list": list, "string": str, "number": (int, float), "whole number": int,
         "boolean": bool}
# The same by Python type, for the fields of a read class
HINT_KINDS = {float: "number", int: "whole number", str: "string", bool: "boolean", dict: "object", list: "list",
              tuple: "list"}


def check_type(value, kind: str, where: str, error: type[Exception]):
    """`value` when it is of `kind` (a key of KINDS), else `error` naming `where`. true and false are no number."""
    if isinstance(value, bool) and kind in ("number", "whole number") or not isinstance(value, KINDS[kind]):
        raise error(f"{where} is {json.dumps(value)[:40]}, not a{'n' if kind[0] in 'aeiou' else ''} {kind}")
    return value


def check_value(value, hint, where: str, error: type[Exception]) -> None:
    """`value` against a field's type hint: float is any number, int a whole one, `X | None` also null, and the
    items of a list, tuple or dict each against their own hint."""
    origin, arguments = typing.get_origin(hint), typing.get_args(hint)
    if origin in (typing.Union, types.UnionType):
        if value is None and type(None) in arguments:
            return
        [hint] = [argument for argument in arguments if argument is not type(None)]
        origin, arguments = typing.get_origin(hint), typing.get_args(hint)
    check_type(value, HINT_KINDS[origin or hint], where, error)
    if origin is dict:
        for name, item in value.items():
            check_value(item, arguments[1], f"{where}.{name}", error)
    elif origin in (list, tuple) and arguments:
        if origin is tuple and arguments[-1] is not Ellipsis and len(value) != len(arguments):
            raise error(f"{where} holds {len(value)} items, not {len(arguments)}")
        for index, item in enumerate(value):
            item_hint = arguments[0] if origin is list or arguments[-1] is Ellipsis else arguments[index]
            check_value(item, item_hint, f"{where}[{index}]", error)


def check_fields(value, hints: dict, required, where: str, error: type[Exception], joiner: str = ".") -> None:
    """An object whose every field is one of `hints` and of its type, and which has every `required` one."""
    check_type(value, "object", where, error)
    unknown = sorted(set(value) - set(hints))
    if unknown:
        raise error(f"{where} has {', '.join(unknown)}, which no reader takes")
    missing = [name for name in required if name not in value]
    if missing:
        raise error(f"{where} lacks {', '.join(missing)}")
    for name, hint in hints.items():
        if name in value:
            check_value(value[name], hint, f"{where}{joiner}{name}", error)


def read_class(kind: str, where: str, error: type[Exception]) -> type:
    if kind not in READ_CLASSES:
        raise error(f"{where} is of type {kind!r}, which no reader takes")
    module, name = READ_CLASSES[kind]
    return getattr(importlib.import_module(f"{__package__}.{module}"), name)


@functools.cache
def read_fields(found: type) -> tuple[dict, list[str]]:
    """A read class's fields with their type hints, and those that have no default."""
    required = [item.name for item in dataclasses.fields(found)
                if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING]
    return typing.get_type_hints(found), required


def check_read(read, kind: str, where: str, error: type[Exception]) -> None:
    """A read as its run type's class takes it: every field without a default present, each of its type."""
    check_fields(read, *read_fields(read_class(kind, where, error)), where, error)


def check_runs(record: dict, path: Path, error: type[Exception]) -> list:
    """A record's runs: a list that is not empty, of [name, key] pairs or of whole run records."""
    found = check_type(record["runs"], "list", f"{path}: runs", error)
    if not found:
        raise error(f"{path}: runs is empty, so no run of the record can be checked")
    for index, run in enumerate(found):
        if isinstance(run, dict):
            check_run_fields([run], str(path), error)
        elif not (isinstance(run, list) and len(run) == 2 and all(isinstance(part, str) for part in run)):
            raise error(f"{path}: runs[{index}] is {json.dumps(run)[:40]}, not a [name, key] pair")
    return found


def read_record(path: Path, macro: str, corner: str, fields: dict[str, str], command: str,
                error: type[Exception]) -> dict:
    """A record made apart from the build (`command` writes it): present, a JSON object whose `fields` have their
    kinds (KINDS), with runs, and of this macro and corner; anything else raises `error` naming the file and
    field."""
    if not path.is_file():
        raise error(f"{path} is missing; edgeaccess {command} writes it and sample commits it")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path} is not JSON: {problem}") from None
    if not isinstance(record, dict):
        raise error(f"{path} is not a JSON object")
    for key, kind in {"macro": "string", "corner": "string", "runs": "list", **fields}.items():
        if key not in record:
            raise error(f"{path} has no {key}")
        check_type(record[key], kind, f"{path}: {key}", error)
    if (record["macro"], record["corner"]) != (macro, corner):
        raise error(f"{path} holds {record['macro']} {record['corner']}, not {macro} {corner}")
    check_runs(record, path, error)
    return record


def method_changes(current: dict, recorded: dict) -> list[str]:
    """The settings of a search or measurement that differ between the code and a record."""
    return sorted(name for name in set(current) | set(recorded) if current.get(name) != recorded.get(name))


# The model that a build writes

def check_result(result, macro: str, corner: str, source: str) -> dict:
    """A model as build writes it: both ports, each with its path reads, sense points and load checks."""
    if not isinstance(result, dict):
        raise ResultError(f"{source}: the model is not a JSON object")
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise ResultError(f"{source}: the model lacks {', '.join(missing)}")
    if (result["macro"], result["corner"]) != (macro, corner):
        raise ResultError(f"{source}: the model is of {result['macro']} at {result['corner']}, "
                          f"not {macro} at {corner}")
    ports = result["ports"]
    if not isinstance(ports, dict) or sorted(ports) != [str(port) for port in PORTS]:
        found = ", ".join(sorted(ports)) if isinstance(ports, dict) and ports else "none"
        raise ResultError(f"{source}: the model holds ports {found}, not {', '.join(map(str, PORTS))}")
    for port, entry in sorted(ports.items()):
        missing = [key for key in PORT_KEYS if key not in entry]
        if missing:
            raise ResultError(f"{source}: port {port} lacks {', '.join(missing)}")
        for key in ("path", "sense_fitted", "sense_held", "load_checks"):
            check_type(entry[key], "list", f"{source}: port {port} {key}", ResultError)
            if not entry[key]:
                raise ResultError(f"{source}: port {port} has no {key}")
        for key, kind in PORT_READS.items():
            for index, read in enumerate(entry[key]):
                check_read(read, kind, f"{source}: port {port} {key}[{index}]", ResultError)
        for index, check in enumerate(entry["load_checks"]):
            check_fields(check, LOAD_CHECK, LOAD_CHECK, f"{source}: port {port} load_checks[{index}]", ResultError)
    if not isinstance(result["runs"], list) or not result["runs"]:
        raise ResultError(f"{source}: the model holds no runs")
    check_run_fields(result["runs"], source, ResultError)
    return result


def check_run_fields(runs: list, source: str, error: type[Exception]) -> None:
    """Every committed run must carry its name, type, key, reads and the parts of its key, each of its type, and
    every read the fields of its type's class."""
    for run in runs:
        missing = [key for key in RUN_FIELDS if not isinstance(run, dict) or key not in run]
        if missing:
            name = run.get("run", "unnamed") if isinstance(run, dict) else "unnamed"
            raise error(f"{source}: run '{name}' lacks {', '.join(missing)}")
        name = run["run"] if isinstance(run["run"], str) else json.dumps(run["run"])[:40]
        where = f"{source}: run '{name}'"
        check_fields(run, RUN_FIELDS | OPTIONAL_RUN_FIELDS, RUN_FIELDS, where, error, joiner=" ")
        read_class(run["type"], where, error)
        for index, read in enumerate(run["reads"]):
            check_read(read, run["type"], f"{where} reads[{index}]", error)


def load_result(path: Path, macro: str, corner: str) -> dict:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultError(f"{path} is missing; run the build first") from None
    except UnicodeDecodeError as error:
        raise ResultError(f"{path}: byte {error.start} is not UTF-8 text") from None
    try:
        result = json.loads(text)
    except json.JSONDecodeError as error:
        raise ResultError(f"{path}: not JSON ({error})") from None
    return check_result(result, macro, corner, str(path))

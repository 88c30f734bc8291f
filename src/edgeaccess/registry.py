"""The arcs whose figures come from records made apart from the build."""

from __future__ import annotations

from pathlib import Path

from . import capacitance, folders, full_read, period, records, sequential

# Arcs with records made apart from the build
RECORD_ARCS = (sequential, period, capacitance, full_read)
BY_NAME = {arc.NAME: arc for arc in RECORD_ARCS}

# An arc's NAME is its command, its bench and its key in model.json, so it may not be one that is taken already
TAKEN = {"build", "sample", "refit", "keys", "fresh", "budget", "figures", "bench",
         "readpath", "laws", "stage", "kitsense", "sense", "shipped", "wrapper",
         *records.RESULT_KEYS, "max_capacitance", "shipped_pins"}


def check_names(arcs=RECORD_ARCS) -> None:
    names = [arc.NAME for arc in arcs]
    clashes = sorted({name for name in names if name in TAKEN or names.count(name) > 1})
    if clashes:
        raise ValueError(f"record arcs named {', '.join(clashes)}, a name that a command, bench or model key has")
    files = [arc.RECORD for arc in arcs]
    if len(set(files)) != len(files):
        raise ValueError("two record arcs write the same record file")


check_names()


def stale(arc, setup, record: dict, source: str | Path) -> list[str]:
    """A line for each run of the record whose key the current code and kit do not give."""
    return records.stale_keys(setup, arc.record_jobs(setup, record), record["runs"], str(source), arc.EVERY_RUN)


def found(setup, result: dict):
    """(arc, path, record) of each record of the corner, the build folder's or else the committed one, loaded
    and checked by its own arc."""
    for arc in RECORD_ARCS:
        path = folders.separate_record(setup.macro, setup.corner.name, arc.RECORD)
        if path is not None:
            yield arc, path, arc.load_record(path, setup, result)

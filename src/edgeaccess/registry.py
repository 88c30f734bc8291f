"""The arcs whose figures come from records made apart from the build."""

from __future__ import annotations

from pathlib import Path

from . import capacitance, folders, full_read, period, records, sequential

# Each module gives NAME (its command and bench), RECORD (the file beside the committed sample), HELP,
# EVERY_RUN (whether record_jobs builds every run of the record again), run_record(setup),
# load_record(path, setup, result), record_jobs(setup, record), liberty_part(record, setup) and bench(setup).
RECORD_ARCS = (sequential, period, capacitance, full_read)
BY_NAME = {arc.NAME: arc for arc in RECORD_ARCS}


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

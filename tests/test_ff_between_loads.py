"""ff's dout figures between the grid's loads at 5 ps, where port 0's committed rise transition dips at 6.89 fF."""

import csv
from pathlib import Path

import pytest

from edgeaccess import benches, liberty, model, records
from edgeaccess.read_path import HISTORIES, PathRead

ROOT = Path(__file__).resolve().parents[1]
READS = ROOT / "tests" / "cases" / "ff_between_loads.csv"
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "ff_025C_1v80"
COMMITTED = ROOT / "results" / MACRO / CORNER
PENDING = ROOT / "signoff" / "pending"
LOADS = (5.1675e-15, 10.335e-15)


def rows() -> list[dict]:
    lines = [line for line in READS.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def path_read(row: dict) -> PathRead:
    figures = {figure: float(row[f"{figure}_s"]) for figure in model.FIGURES}
    return PathRead(int(row["port"]), float(row["slew_s"]), float(row["cload_f"]), timeline={},
                    before_en=bool(int(row["before_en"])), dv=float("nan"), history=row["history"], **figures)


def compared() -> list[dict]:
    """The readpath bench's comparison at the worse of each point's two reads: written tables by lookup, the
    left-out arcs through the calculator."""
    library = liberty.read_library(COMMITTED / f"{MACRO}__{CORNER}.lib")
    result = records.load_result(COMMITTED / "model.json", MACRO, CORNER)
    models = {port_model.port: port_model for port_model in model.port_models(result)}
    reads = [path_read(row) for row in rows() if row["history"] == "worse"]
    return benches.compare_tables(library.tables, reads, models)["rows"]


def pending_name(port: int, figure: str) -> str:
    return f"plan:read-arcs:{CORNER}/dout{port}/{figure}/between-loads"


def test_reads_are_whole():
    found = rows()
    assert len(found) == 2 * 2 * 3
    assert {float(row["slew_s"]) for row in found} == {5e-12}
    assert sorted({float(row["cload_f"]) for row in found}) == pytest.approx(LOADS, rel=1e-6, abs=0)
    for port in (0, 1):
        for load in LOADS:
            mine = {row["history"]: row for row in found
                    if int(row["port"]) == port and float(row["cload_f"]) == pytest.approx(load, rel=1e-6, abs=0)}
            assert set(mine) == {*HISTORIES, "worse"}
            # the worse read: the later access, each transition and the reset the larger of the two
            for figure in ("rise_transition", "reset", "fall_transition"):
                assert float(mine["worse"][f"{figure}_s"]) == max(float(mine[history][f"{figure}_s"])
                                                                  for history in HISTORIES)
            assert float(mine["worse"]["access_s"]) == max(float(mine[history]["access_s"]) for history in HISTORIES)


def test_every_figure_is_compared_at_both_loads():
    found = compared()
    assert len(found) == 2 * 2 * len(model.FIGURES)
    assert all(row["ngspice"] is not None and "figure" in row for row in found)


def test_each_miss_between_loads_stands_on_the_pending_list():
    """A figure that misses at a load between the grid's must stand on the pending list by name with its measured
    error at each load, and one that passes must not."""
    text = PENDING.read_text().splitlines()
    for port in (0, 1):
        for figure in model.FIGURES:
            misses = []
            for row in compared():
                if row["port"] != port or row["figure"] != figure or not row["miss"]:
                    continue
                error = (row["liberty"] - row["ngspice"]) / row["ngspice"] * 100
                misses.append(f"at {row['load'] * 1e15:g} fF the {row['source']} gives "
                              f"{row['liberty'] * 1e12:.0f} ps against the path deck's {row['ngspice'] * 1e12:.0f} "
                              f"({error:+.1f}%)")
            listed = [line for line in text if line.startswith(pending_name(port, figure) + " ")]
            if misses:
                assert len(listed) == 1, f"{pending_name(port, figure)} is not on the pending list"
                for miss in misses:
                    assert miss in listed[0], miss
            else:
                assert not listed, f"{pending_name(port, figure)} is listed but no longer misses"

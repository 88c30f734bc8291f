"""ff's path-deck reads off the reference load at 25 and 40 ps, against the committed reads at 5 ps."""

import csv
import json
from pathlib import Path

import pytest

from edgeaccess.read_path import HISTORIES

ROOT = Path(__file__).resolve().parents[1]
READS = ROOT / "tests" / "cases" / "ff_off_reference.csv"
MODEL = ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "ff_025C_1v80" / "model.json"
FIGURES = ("access", "rise_transition", "reset", "fall_transition")


def rows() -> list[dict]:
    return list(csv.DictReader(line for line in READS.read_text().splitlines() if not line.startswith("#")))


def near(value: float):
    # pytest.approx would take any two loads or slews as equal within its 1e-12 default
    return pytest.approx(value, rel=1e-6, abs=0)


def worse(port: int, slew: float, load: float) -> dict:
    [row] = [row for row in rows() if row["history"] == "worse" and int(row["port"]) == port
             and float(row["slew_s"]) == near(slew) and float(row["cload_f"]) == near(load)]
    return row


def test_reads_are_whole_and_the_worse_is_the_larger():
    found = rows()
    assert len(found) == 5 * 2 * 3
    for row in found:
        if row["history"] != "worse":
            continue
        pair = [other for other in found if other["history"] in HISTORIES and other["port"] == row["port"]
                and other["slew_s"] == row["slew_s"] and other["cload_f"] == row["cload_f"]]
        assert len(pair) == 2
        for figure in FIGURES:
            assert float(row[f"{figure}_s"]) == max(float(other[f"{figure}_s"]) for other in pair)


@pytest.mark.parametrize("load", [6.89e-15, 13.78e-15, 20.67e-15])
def test_port_0_rise_hardly_moves_with_slew(load):
    # the calculator's slew axis, taken at 6.89 fF, carries no error here: the rise at 25 ps lies within 1 ps of
    # the committed read at 5 ps at each load, so the check point's miss at 20 fF comes from the load axis
    committed = json.loads(MODEL.read_text())["ports"]["0"]["path"]
    at_5ps = max(read["rise_transition"] for read in committed
                 if read["slew"] == near(5e-12) and read["cload"] == near(load))
    assert float(worse(0, 25e-12, load)["rise_transition_s"]) == pytest.approx(at_5ps, abs=1e-12)

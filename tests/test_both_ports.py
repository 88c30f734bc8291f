"""Second review, case 1: the calculator's access covers a read with the other port on the same row."""

import csv
import json
from pathlib import Path

import pytest

from edgeaccess import model

CASE = Path(__file__).parent / "cases" / "both_ports.csv"
MODEL = (Path(__file__).parent.parent / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80"
         / "model.json")


def reads():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_both_ports_reading_is_slower_than_a_lone_read():
    rows = {(int(row["port"]), int(row["other_port_reads"])): float(row["access_s"]) for row in reads()}
    for port in (0, 1):
        assert rows[(port, 1)] > rows[(port, 0)] * 1.05


@pytest.mark.parametrize("port", [0, 1])
def test_calculator_access_covers_the_slower_read(port):
    # the access arc is left out of the tt Liberty against the shipped tables, so the calculator holds it
    models = {port_model.port: port_model for port_model in model.port_models(json.loads(MODEL.read_text()))}
    slower = next(float(row["access_s"]) for row in reads() if int(row["port"]) == port and row["other_port_reads"] == "1")
    assert models[port].value("access", 5e-12, 6.89e-15) >= slower * (1 - 1e-4)

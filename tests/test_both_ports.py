"""Second review, case 1: the Liberty's access covers a read with the other port on the same row."""

import csv
from pathlib import Path

import pytest

from edgeaccess import liberty

CASE = Path(__file__).parent / "cases" / "both_ports.csv"
SAMPLE = (Path(__file__).parent.parent / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80"
          / "sky130_sram_1kbyte_1rw1r_32x256_8__tt_025C_1v80.lib")


def reads():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_both_ports_reading_is_slower_than_a_lone_read():
    rows = {(int(row["port"]), int(row["other_port_reads"])): float(row["access_s"]) for row in reads()}
    for port in (0, 1):
        assert rows[(port, 1)] > rows[(port, 0)] * 1.05


@pytest.mark.parametrize("port", [0, 1])
def test_liberty_access_covers_the_slower_read(port):
    library = liberty.read_library(SAMPLE)
    table = library.tables[(f"dout{port}", f"clk{port}", "falling_edge", "cell_rise")]
    slower = next(float(row["access_s"]) for row in reads() if int(row["port"]) == port and row["other_port_reads"] == "1")
    assert table.lookup(0.005, 0.00689) * 1e-9 >= slower * (1 - 1e-4)

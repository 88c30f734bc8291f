import pytest

from edgeaccess import benches, read_path
from edgeaccess.table import Table

FLAT = Table((0.001, 0.04), (0.001, 0.03), ((2.0, 2.0), (2.0, 2.0)))


def tables(port=0):
    return {(f"dout{port}", f"clk{port}", timing, name): FLAT for _, timing, name in benches.FIGURE_TABLES}


def read(access, port=0):
    return read_path.PathRead(port, 5e-12, 6.89e-15, access, 2e-9, 2e-9, 2e-9, {}, True, 0.0)


@pytest.mark.parametrize("order", [(2.05e-9, 2.2e-9), (2.2e-9, 2.05e-9)])
def test_worst_and_misses_in_both_orders(order):
    result = benches.compare_tables(tables(), [read(value) for value in order])
    # 2.2 ns against a table of 2.0 ns is 9.1% off, 2.05 ns is 2.4% off
    assert result["table_misses"] == 1
    assert result["table_worst_pct"] == pytest.approx(0.2 / 2.2 * 100)
    assert result["table_points"] == 8


def test_just_past_the_bound_misses():
    inside = benches.compare_tables(tables(), [read(2.0e-9 / 0.95)])
    outside = benches.compare_tables(tables(), [read(2.0e-9 / 0.95 * 1.001)])
    assert inside["table_misses"] == 0
    assert outside["table_misses"] == 1


def test_missing_table_fails():
    with pytest.raises(benches.BenchError, match="no cell_rise"):
        benches.compare_tables(tables(port=1), [read(2e-9, port=0)])


def test_no_point_fails():
    with pytest.raises(benches.BenchError):
        benches.compare_tables(tables(), [])


def test_header_loses_only_its_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /models/x.spice\n.temp 25\n.param vdd=1.8\n")
    text = benches.signed_off_header(str(header), 1.8)
    assert ".param vdd" not in text and ".temp 25" in text
    with pytest.raises(benches.BenchError, match="sets vdd"):
        benches.signed_off_header(str(header), 1.7)
    header.write_text(".temp 25\n")
    with pytest.raises(benches.BenchError, match="sets no vdd"):
        benches.signed_off_header(str(header), 1.8)

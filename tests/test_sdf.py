import dataclasses

import pytest

from edgeaccess import sdf
from edgeaccess.header import Unit, read_header
from edgeaccess.liberty import Arc, ClockCheck, Constraint
from edgeaccess.sdf import Delay, SdfError
from edgeaccess.table import Table
from test_liberty import SHIPPED

AXIS = (0.00125, 0.005, 0.04)
LOADS = (0.0017225, 0.00689)
# made-up, rise and fall unlike each other
RESET = Table(AXIS, LOADS, [[1.87, 1.98], [1.88, 1.99], [1.89, 2.00]])
RESET_SLEW = Table(AXIS, LOADS, [[0.23, 0.35], [0.24, 0.36], [0.25, 0.37]])
ACCESS = Table(AXIS, LOADS, [[2.01, 2.10], [2.02, 2.11], [2.03, 2.12]])
ACCESS_SLEW = Table(AXIS, LOADS, [[1.2, 1.3], [1.2, 1.3], [1.2, 1.3]])
ARCS = [Arc("dout0", "clk0", "rising_edge", "negative_unate", {"cell_fall": RESET, "fall_transition": RESET_SLEW}),
        Arc("dout0", "clk0", "falling_edge", "negative_unate", {"cell_rise": ACCESS, "rise_transition": ACCESS_SLEW})]
SETUP = Table(AXIS, AXIS, [[-0.2, -0.19, -0.18], [-0.21, -0.2, -0.19], [-0.22, -0.21, -0.2]])
HOLD = Table(AXIS, AXIS, [[0.23, 0.22, 0.21], [0.24, 0.23, 0.22], [0.25, 0.24, 0.23]])


@pytest.fixture(scope="module")
def header():
    return read_header(SHIPPED)


def lookup(arc, table, slew, load):
    return arc.tables[table].lookup(slew * 1e9, load * 1e12) * 1e-9


def test_iopath_by_clock_edge_with_the_missing_edge_empty():
    delays = sdf.iopaths(ARCS, lookup, {"dout0[1]": 0.00689e-12, "dout0[0]": 0.0017225e-12}, {"clk0": 5e-12})
    assert [(item.edge, item.output) for item in delays] == [("posedge", "dout0[0]"), ("posedge", "dout0[1]"),
                                                             ("negedge", "dout0[0]"), ("negedge", "dout0[1]")]
    assert delays[0].rise is None and delays[0].fall == pytest.approx(1.88e-9)
    assert delays[3].fall is None and delays[3].rise == pytest.approx(2.11e-9)


def test_text_in_the_header_unit(header):
    delays = [Delay("clk0", "posedge", "dout0[0]", None, 1.9634e-9)]
    text = sdf.write("macro", "sram", "top", header, delays)
    assert "(TIMESCALE 1ns)" in text
    assert "(IOPATH (posedge clk0) dout0[0] () (1.9634:1.9634:1.9634))" in text
    picoseconds = dataclasses.replace(header, time_unit=Unit(1, "ps"))
    text = sdf.write("macro", "sram", "top", picoseconds, delays)
    assert "(TIMESCALE 1ps)" in text and "(1963.4:1963.4:1963.4)" in text


def test_setuphold_pairs_setup_with_hold_by_data_edge(header):
    setup = Constraint("addr0", "clk0", "setup_rising", {"rise_constraint": SETUP, "fall_constraint": HOLD})
    hold = Constraint("addr0", "clk0", "hold_rising", {"rise_constraint": HOLD, "fall_constraint": SETUP})
    rows = [(item, "addr0[0]", 5e-12, 40e-12) for item in (setup, hold)]
    text = sdf.write("macro", "sram", "top", header, [], rows)
    # the data's rise takes each rise_constraint, its fall each fall_constraint, at (5 ps, 40 ps)
    assert "(SETUPHOLD (posedge addr0[0]) (posedge clk0) (-0.19:-0.19:-0.19) (0.22:0.22:0.22))" in text
    assert "(SETUPHOLD (negedge addr0[0]) (posedge clk0) (0.22:0.22:0.22) (-0.19:-0.19:-0.19))" in text


def test_width_high_and_low_and_period(header):
    checks = [ClockCheck("clk0", "min_pulse_width", 0.944, 2.746), ClockCheck("clk0", "minimum_period", 3.813, 3.813)]
    text = sdf.write("macro", "sram", "top", header, [], [], checks)
    assert "(WIDTH (posedge clk0) (0.944:0.944:0.944))" in text
    assert "(WIDTH (negedge clk0) (2.746:2.746:2.746))" in text
    assert "(PERIOD (posedge clk0) (3.813:3.813:3.813))" in text


def test_setup_or_hold_without_the_other_is_written_alone(header):
    setup = Constraint("addr0", "clk0", "setup_rising", {"rise_constraint": SETUP})
    hold = Constraint("addr0", "clk0", "hold_rising", {"fall_constraint": HOLD})
    text = sdf.write("macro", "sram", "top", header, [], [(item, "addr0[0]", 5e-12, 40e-12) for item in (setup, hold)])
    assert "(SETUP (posedge addr0[0]) (posedge clk0) (-0.19:-0.19:-0.19))" in text
    assert "(HOLD (negedge addr0[0]) (posedge clk0) (0.22:0.22:0.22))" in text
    assert "SETUPHOLD" not in text


@pytest.mark.parametrize("loads, slews, message", [
    ({"dout0[0]": 1e-15}, {}, "no slew at clk0"),
    ({"dout1[0]": 1e-15}, {"clk0": 5e-12}, "no load on any bit of dout0"),
])
def test_missing_slew_or_load_fails(loads, slews, message):
    with pytest.raises(SdfError, match=message):
        sdf.iopaths(ARCS, lookup, loads, slews)

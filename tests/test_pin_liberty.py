import re
import subprocess

import pytest

from edgeaccess.header import LibertyError
from edgeaccess.liberty import ClockCheck, check_opensta, check_yosys, read_library, write_library
from test_liberty import ARCS, CELL, SHIPPED, TT, area, constraints, edited, header, structure, with_units  # noqa: F401

# Made-up figures, high and low pulse unequal and the two clocks apart
CHECKS = [ClockCheck("clk0", "min_pulse_width", 0.912, 2.804), ClockCheck("clk0", "minimum_period", 3.731, 3.731),
          ClockCheck("clk1", "min_pulse_width", 0.874, 2.951), ClockCheck("clk1", "minimum_period", 3.842, 3.842)]
ATTRIBUTES = {"din0": {"capacitance": 0.004677, "rise_capacitance": 0.004677, "fall_capacitance": 0.00459},
              "clk0": {"capacitance": 0.001843, "rise_capacitance": 0.001826, "fall_capacitance": 0.001843},
              "dout0": {"max_capacitance": 0.0}, "dout1": {"max_capacitance": 0.0183}}


@pytest.fixture
def pins(tmp_path, structure, header, area):
    return write_library(tmp_path, CELL, header, TT, area, structure, ARCS, constraints=constraints(),
                         clock_checks=CHECKS, pin_attributes=ATTRIBUTES, shipped=SHIPPED)


def test_round_trip(pins):
    library = read_library(pins)
    assert library.clock_checks == tuple(CHECKS)
    assert library.pin_attributes == ATTRIBUTES


def test_written_text(pins):
    text = pins.read_text()
    assert re.search(r"pin \(clk0\) \{\n\s+direction : input;\n\s+clock : true;\n\s+capacitance : 0\.001843;", text)
    assert re.search(r"timing_type : min_pulse_width;\n\s+rise_constraint \(scalar\) \{\n\s+values \(\"0\.912\"\);"
                     r"\n\s+\}\n\s+fall_constraint \(scalar\) \{\n\s+values \(\"2\.804\"\);", text)
    assert "max_capacitance : 0;" in text


def test_ps_and_ff_scale_both(tmp_path, structure, header, area):
    picoseconds = with_units(header, (1, "ps"), (1, "ff"))
    path = write_library(tmp_path, CELL, picoseconds, TT, area, structure, ARCS, clock_checks=CHECKS,
                         pin_attributes=ATTRIBUTES, shipped=SHIPPED)
    text = path.read_text()
    assert 'values ("912");' in text and "capacitance : 4.677;" in text and "max_capacitance : 18.3;" in text
    library = read_library(path)
    assert library.clock_checks == tuple(CHECKS)
    assert library.pin_attributes["din0"]["fall_capacitance"] == pytest.approx(0.00459, rel=1e-12)


# what OpenSTA takes from them

PROBE = """\
read_liberty {liberty}
read_verilog {netlist}
link_design top
create_clock -name clk -period {period} -waveform {{0 {high}}} [get_ports clk0]
report_check_types -min_period -min_pulse_width -verbose -digits 4
report_net -digits 6 {{d0[0]}}
"""

NETLIST = f"""\
module top (clk0, d0, q);
  input clk0;
  input [31:0] d0;
  output [31:0] q;
  {CELL} macro (.clk0(clk0), .din0(d0), .dout0(q));
endmodule
"""


def opensta_report(tmp_path, liberty, period, high):
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "probe.tcl"
    script.write_text(PROBE.format(liberty=liberty, netlist=netlist, period=period, high=high))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=300)
    assert result.returncode == 0, result.stdout
    assert not re.search(r"\b(Warning|Error)\b", result.stdout), result.stdout
    return result.stdout


def test_opensta_takes_high_pulse_from_rise_and_period(tmp_path, pins):
    report = opensta_report(tmp_path, pins, 3.5, 0.5)
    assert re.search(r"0\.9120\s+required pulse width \(high\)", report), report
    assert re.search(r"-?3\.7310\s+min period", report), report
    assert re.search(r"slack \(VIOLATED\)", report)


def test_opensta_takes_low_pulse_from_fall(tmp_path, pins):
    # a wide high phase leaves the low phase as the narrower check
    report = opensta_report(tmp_path, pins, 4.0, 3.5)
    assert re.search(r"2\.8040\s+required pulse width \(low\)", report), report


def test_opensta_pin_capacitance_of_a_bus_bit(tmp_path, pins):
    report = opensta_report(tmp_path, pins, 4.0, 1.0)
    # fall_capacitance to rise_capacitance
    assert re.search(r"Pin capacitance: 0\.004590-0\.004677", report), report


def test_tools_read_without_warning(pins):
    assert check_opensta(pins) == [CELL]
    assert check_yosys(pins) == 1


# refusals

@pytest.mark.parametrize("checks, attributes, message", [
    ([ClockCheck("din0", "minimum_period", 3.0, 3.0)], {}, "not a clock"),
    ([CHECKS[0], CHECKS[0]], {}, "two min_pulse_width checks on clk0"),
    ([], {"din0": {"max_capacitance": 0.01}}, "max_capacitance on input din0"),
    ([], {"dout0": {"capacitance": 0.01}}, "capacitance on output dout0"),
    ([], {"din9": {"capacitance": 0.01}}, "does not have"),
    ([], {"din0": {"capacitance": -0.001}}, "not a capacitance"),
    ([], {"din0": {"capacitance": float("nan")}}, "not a capacitance"),
])
def test_writer_refuses(tmp_path, structure, header, area, checks, attributes, message):
    with pytest.raises(ValueError, match=message):
        write_library(tmp_path, CELL, header, TT, area, structure, ARCS, clock_checks=checks,
                      pin_attributes=attributes, shipped=SHIPPED)


@pytest.mark.parametrize("timing_type, rise, fall, message", [
    ("setup_rising", 1.0, 1.0, "is not minimum_period or min_pulse_width"),
    ("minimum_period", 0.0, 1.0, "must be positive"),
    ("min_pulse_width", 1.0, float("inf"), "must be positive"),
])
def test_clock_check_refuses(timing_type, rise, fall, message):
    with pytest.raises(ValueError, match=message):
        ClockCheck("clk0", timing_type, rise, fall)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'(timing_type : min_pulse_width;\n(\s+)rise_constraint \(scalar\) \{\n\s+values \("0\.912"\);\n\s+\}\n)'
     r'\s+fall_constraint \(scalar\) \{\n\s+values \("2\.804"\);\n\s+\}\n', r"\1", "needs both"),
    (r'values \("0\.912"\);', 'values ("0.912, 1.0");', "must hold one value"),
    (r'values \("0\.912"\);', 'values ("fast");', "not a number"),
    (r"rise_constraint \(scalar\) \{\n(\s+)values \(\"0\.912\"\)", r'rise_constraint (other) {\n\1values ("0.912")',
     "not a scalar constraint"),
])
def test_reader_refuses_garbled_clock_check(pins, pattern, replacement, message):
    edited(pins, pattern, replacement)
    with pytest.raises(LibertyError, match=message):
        read_library(pins)


def test_reader_refuses_clock_check_related_to_another_pin(pins):
    text = pins.read_text()
    first = text.index('related_pin : "clk0";\n                timing_type : min_pulse_width;')
    pins.write_text(text[:first] + text[first:].replace('related_pin : "clk0";', 'related_pin : "clk1";', 1))
    with pytest.raises(LibertyError, match="related to clk1"):
        read_library(pins)


def test_reader_refuses_garbled_capacitance(pins):
    edited(pins, r"(clock : true;\n\s+)capacitance : 0\.001843;", r"\1capacitance : 1.8f;")
    with pytest.raises(LibertyError, match="clk0 capacitance '1.8f' is not a number"):
        read_library(pins)

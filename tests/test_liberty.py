import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from edgeaccess.header import (
    ConditionsError, Corner, HeaderError, LibertyError, Unit, parse_liberty, read_header, shipped_conditions,
)
from edgeaccess.kit import reference
from edgeaccess.liberty import (
    Arc, Constraint, ToolError, check_opensta, check_yosys, lef_area, read_library, read_structure, shipped_constraints,
    shipped_pins, shipped_tables, write_library,
)
from edgeaccess.table import Table, TableError

MACROS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
SHIPPED = MACROS / "lib" / f"{CELL}_TT_1p8V_25C.lib"
LEGACY_1V7 = MACROS / "lib" / "sram_1rw1r_32_256_8_sky130_TT_1p7V_25C.lib"
LEGACY_TT = MACROS / "lib" / "sram_1rw1r_32_256_8_sky130_TT_1p8V_25C.lib"
LEF = MACROS / "lef" / f"{CELL}.lef"
TT = Corner.parse("tt_025C_1v80")
LIBRARY_FILE = f"{CELL}__tt_025C_1v80.lib"

# Made-up grids and laws, deliberately unlike the shipped template and tables.
SLEWS = (0.01, 0.04, 0.16, 0.64)
LOADS = (0.001, 0.005, 0.02, 0.08)
RESET_SLEWS = (0.02, 0.3)
RESET_LOADS = (0.0017225, 0.05)


def law(base, per_slew, per_load):
    return [[round(base + per_slew * slew + per_load * load, 6) for load in LOADS] for slew in SLEWS]


ACCESS = Table(SLEWS, LOADS, law(0.61, 0.35, 2.4))
ACCESS_SLEW = Table(SLEWS, LOADS, law(0.012, 0.05, 3.1))
RESET = Table(RESET_SLEWS, RESET_LOADS, [[0.21, 0.33], [0.29, 0.41]])
RESET_SLEW = Table(RESET_SLEWS, RESET_LOADS, [[0.015, 0.16], [0.03, 0.18]])


def read_arcs(port="0"):
    return [
        Arc(f"dout{port}", f"clk{port}", "falling_edge", "negative_unate",
            {"cell_rise": ACCESS, "rise_transition": ACCESS_SLEW}),
        Arc(f"dout{port}", f"clk{port}", "rising_edge", "negative_unate",
            {"cell_fall": RESET, "fall_transition": RESET_SLEW}),
    ]


ARCS = read_arcs("0") + read_arcs("1")


@pytest.fixture(scope="module")
def structure():
    return read_structure(SHIPPED)


@pytest.fixture(scope="module")
def header():
    return read_header(SHIPPED)


@pytest.fixture(scope="module")
def area():
    return lef_area(LEF, CELL)


@pytest.fixture
def written(tmp_path, structure, header, area):
    return write_library(tmp_path, CELL, header, TT, area, structure, ARCS, shipped=SHIPPED)


def with_units(header, time, load):
    """Header with other time and load units; default_max_transition keeps its 0.5 ns."""
    time_unit = Unit(*time)
    return dataclasses.replace(header, time_unit=time_unit, capacitive_load_unit=Unit(*load),
                               default_max_transition=0.5e-9 / time_unit.si)


def edited(path, pattern, replacement, count=1):
    text, found = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE)
    assert found == count, f"{pattern} matched {found} times"
    path.write_text(text)
    return path


# structure and area

def test_structure_from_shipped(structure):
    assert structure.cell == CELL
    assert (structure.memory.type, structure.memory.address_width, structure.memory.word_width) == ("ram", 8, 32)
    assert dict(structure.flags) == {flag: "true" for flag in
                                     ("interface_timing", "dont_use", "map_only", "dont_touch")}
    assert [(bus_type.name, bus_type.bit_from, bus_type.bit_to) for bus_type in structure.bus_types] == \
        [("data", 31, 0), ("addr", 7, 0), ("wmask", 3, 0)]
    assert [pin.name for pin in structure.pg_pins] == ["vccd1", "vssd1"]
    assert [port.name for port in structure.ports] == \
        ["din0", "dout0", "addr0", "wmask0", "csb0", "web0", "clk0", "dout1", "addr1", "csb1", "clk1"]
    assert [port.name for port in structure.ports if port.clock] == ["clk0", "clk1"]
    assert structure.port("dout1").direction == "output"
    assert structure.port("dout1").memory[0].kind == "memory_read"
    assert dict(structure.port("din0").memory[0].attributes) == {"address": "addr0", "clocked_on": "clk0"}


def test_structure_of_garbled_library_raises(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SHIPPED.read_text().replace("bus_type  : addr;", "bus_type  : address;", 1))
    with pytest.raises(LibertyError, match="address"):
        read_structure(path)


def test_lef_area():
    assert lef_area(LEF, CELL) == pytest.approx(479.78 * 397.5, rel=1e-12)
    assert lef_area(LEF, CELL) == 190712.55


@pytest.mark.parametrize("size, message", [("SIZE 479.78 BY abc ;", "does not parse"),
                                           ("SIZE 479.78 397.5 ;", "does not parse"),
                                           ("SIZE 0 BY 397.5 ;", "positive"),
                                           ("SIZE 479.78 BY -1 ;", "positive"),
                                           ("", "0 SIZE")])
def test_lef_area_garbled(tmp_path, size, message):
    path = tmp_path / "macro.lef"
    path.write_text(LEF.read_text().replace("SIZE 479.78 BY 397.5 ;", size, 1))
    with pytest.raises(LibertyError, match=message):
        lef_area(path, CELL)


def test_lef_area_unknown_macro():
    with pytest.raises(LibertyError, match="nokit_macro"):
        lef_area(LEF, "nokit_macro")


# writing and reading back

def test_file_and_library_names(written):
    assert written.name == LIBRARY_FILE
    assert read_library(written).name == f"{CELL}__tt_025C_1v80"
    assert read_library(written).cell == CELL


def test_round_trip(written, structure, header, area):
    library = read_library(written)
    assert library.arcs == tuple(ARCS)
    assert library.header == header
    assert library.area == area
    assert library.conditions.name == "tt_025C_1v80"
    assert (library.conditions.process, library.conditions.voltage, library.conditions.temperature) == \
        (1.0, 1.8, 25.0)
    assert library.conditions.voltage_map == (("VCCD1", 1.8), ("VSSD1", 0.0))
    assert library.tables[("dout1", "clk1", "falling_edge", "cell_rise")] == ACCESS
    assert library.tables[("dout0", "clk0", "rising_edge", "fall_transition")] == RESET_SLEW
    assert len(library.tables) == 8
    assert read_structure(written) == structure


def test_values_keep_six_significant_digits(tmp_path, structure, header, area):
    table = Table([0.0123456789, 0.2], [0.00123456789, 0.05], [[0.123456789, 1.23456789], [12.3456789, 0.5]])
    arc = Arc("dout0", "clk0", "falling_edge", "negative_unate", {"cell_rise": table, "rise_transition": table})
    path = write_library(tmp_path, CELL, header, TT, area, structure, [arc], shipped=SHIPPED)
    read = read_library(path).tables[("dout0", "clk0", "falling_edge", "cell_rise")]
    assert read.index_1[0] == 0.0123457
    assert read.index_2[0] == 0.00123457
    assert read.values == ((0.123457, 1.23457), (12.3457, 0.5))


def test_written_text(written):
    text = written.read_text()
    assert "delay_model : table_lookup;" in text
    assert "capacitive_load_unit (1, pF);" in text
    assert "default_max_transition : 0.5;" in text
    assert "slew_derate_from_library" not in text
    for line in ("nom_process : 1.0;", "nom_voltage : 1.8;", "nom_temperature : 25.0;", "process : 1.0;",
                 "voltage : 1.8;", "temperature : 25.0;", "operating_conditions (tt_025C_1v80)",
                 "default_operating_conditions : tt_025C_1v80;", "voltage_map (VCCD1, 1.8);",
                 "voltage_map (VSSD1, 0.0);", "area : 190712.55;", "pg_pin (vccd1)", "pg_pin (vssd1)",
                 "pin (dout0[31:0])", "memory_write ()", "clocked_on : clk0;"):
        assert line in text, line
    assert text.count("clock : true;") == 2

    # nothing numeric beyond the delay tables comes across from the shipped library
    for word in ("capacitance", "max_capacitance", "min_capacitance", "max_transition", "internal_power",
                 "leakage_power", "cell_leakage_power", "rise_constraint", "fall_constraint"):
        assert not re.search(rf"^\s*{word}\b", text, re.MULTILINE), word
    assert "CELL_TABLE" not in text


def test_templates_named_by_shape(written):
    text = written.read_text()
    templates = re.findall(r"lu_table_template \((\w+)\)", text)
    assert templates == ["delay_template_4x4", "delay_template_2x2"]
    assert 'index_1 ("0.01, 0.04, 0.16, 0.64");' in text
    assert 'index_2 ("0.0017225, 0.05");' in text
    assert text.count("cell_rise (delay_template_4x4)") == 2
    assert text.count("cell_fall (delay_template_2x2)") == 2


def template_axes(text):
    """Index lines of each lu_table_template by name."""
    return dict(re.findall(r"lu_table_template \((\w+)\) \{\n.*\n.*\n\s*(index_1 .*\n\s*index_2 .*)\n", text))


@pytest.mark.parametrize("first", ["narrow", "wide"])
def test_same_shape_other_indices_get_a_suffix_in_order_of_use(tmp_path, structure, header, area, first):
    tables = {"narrow": Table(RESET_SLEWS, RESET_LOADS, RESET.values),
              "wide": Table((0.05, 0.5), (0.004, 0.1), RESET.values)}
    order = [first, "wide" if first == "narrow" else "narrow"]
    arcs = [Arc(f"dout{port}", f"clk{port}", "rising_edge", "negative_unate",
                {"cell_fall": tables[name], "fall_transition": tables[name]}) for port, name in enumerate(order)]
    path = write_library(tmp_path, CELL, header, TT, area, structure, arcs, shipped=SHIPPED)
    text = path.read_text()

    axes = template_axes(text)
    assert list(axes) == ["delay_template_2x2", "delay_template_2x2_2"]
    assert ("0.05, 0.5" in axes["delay_template_2x2"]) is (first == "wide")
    dout1 = text[text.index("bus (dout1)"):text.index("bus (addr1)")]
    assert "cell_fall (delay_template_2x2_2)" in dout1
    assert read_library(path).arcs == tuple(arcs)


@pytest.mark.parametrize("first", ["kit", "wide"])
def test_constraint_templates_of_one_shape_get_a_suffix_in_order_of_use(tmp_path, structure, header, area, first):
    tables = {"kit": SETUP, "wide": Table((0.01, 0.05, 0.16), (0.01, 0.05, 0.16), SETUP.values)}
    order = [first, "wide" if first == "kit" else "kit"]
    found = [Constraint(bus, "clk0", "setup_rising", {"rise_constraint": tables[name]})
             for bus, name in zip(("addr0", "csb0"), order)]
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, constraints=found, shipped=SHIPPED)
    text = path.read_text()

    axes = template_axes(text)
    assert list(axes) == ["delay_template_4x4", "delay_template_2x2", "constraint_template_3x3",
                          "constraint_template_3x3_2"]
    assert ("0.01, 0.05, 0.16" in axes["constraint_template_3x3"]) is (first == "wide")
    csb0 = text[text.index("pin (csb0)"):text.index("pin (web0)")]
    assert "rise_constraint (constraint_template_3x3_2)" in csb0
    assert read_library(path).constraints == tuple(found)
    check_opensta(path)


def test_bus_without_arcs_has_no_timing(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, header, TT, area, structure, read_arcs("0"), shipped=SHIPPED)
    text = path.read_text()
    dout1 = text[text.index("bus (dout1)"):text.index("bus (addr1)")]
    assert "timing" not in dout1 and "pin (dout1" not in dout1
    assert text.count("timing ()") == 2
    assert {arc.bus for arc in read_library(path).arcs} == {"dout0"}


def test_no_arcs_at_all(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, header, TT, area, structure, [], shipped=SHIPPED)
    assert "timing ()" not in path.read_text()
    assert read_library(path).arcs == ()


def test_notes_are_a_comment_that_the_tools_read_past(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, notes=["first line", "", "second"],
                         shipped=SHIPPED)
    assert path.read_text().startswith("/*\n * first line\n *\n * second\n */\nlibrary (")
    assert read_library(path).cell == CELL
    assert check_opensta(path) == [CELL]
    check_yosys(path)
    with pytest.raises(ValueError, match="may not close the comment"):
        write_library(tmp_path, CELL, header, TT, area, structure, ARCS, notes=["a */ b"], shipped=SHIPPED)


def test_notes_say_what_the_library_times():
    from edgeaccess import report, shipped

    table = Table((0.001, 0.04), (0.001, 0.03), ((2.0, 2.0), (2.0, 2.0)))
    access = Arc("dout0", "clk0", "falling_edge", "negative_unate", {"cell_rise": table, "rise_transition": table})
    reset = Arc("dout0", "clk0", "rising_edge", "negative_unate", {"cell_fall": table, "fall_transition": table})
    median = shipped.Median("dout0", "clk0", "falling_edge", "cell_rise", 463.5, 463.5, 9)
    limits = {"dout0": {"max_capacitance": 0.0}, "dout1": {"max_capacitance": 2e-14}}
    text = " ".join(report.library_notes("tt_025C_1v80", [reset], {median.arc: [median]}, limits, "the kit's X.lib"))
    assert "dout0 from clk0 on the falling edge (cell_rise +464%)" in text
    assert "(the reference is the kit's X.lib)" in text
    assert "dout0 carry only the reset arc" in text and "tests/cases/wrapper_4ns.tcl" in text
    assert "max_capacitance is 0 on dout0:" in text
    both = " ".join(report.library_notes("tt_025C_1v80", [access, reset], {}, {"dout0": {"max_capacitance": 2e-14}},
                                         "the kit's X.lib"))
    assert "Left out" not in both and "only the reset" not in both and "max_capacitance" not in both


def test_input_max_transition_on_every_input_only(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, input_max_transition=0.16, shipped=SHIPPED)
    text = path.read_text()
    inputs = [port.name for port in structure.ports if port.direction == "input"]
    assert text.count("max_transition : 0.16;") == len(inputs) > 0
    assert "max_transition" not in text[text.index("bus (dout0)"):text.index("bus (dout0)") + 200]
    assert {port.name: port.max_transition for port in read_structure(path).ports if port.direction == "input"} \
        == dict.fromkeys(inputs, 0.16)
    assert read_library(path).max_transitions == dict.fromkeys(inputs, 0.16)
    assert check_opensta(path) == [CELL]
    for bad in (0.0, -1.0, math.inf):
        with pytest.raises(ValueError, match="input max_transition"):
            write_library(tmp_path, CELL, header, TT, area, structure, ARCS, input_max_transition=bad, shipped=SHIPPED)


def test_input_max_transition_in_picoseconds(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, with_units(header, (1.0, "ps"), (1.0, "ff")), TT, area, structure, ARCS,
                         input_max_transition=0.16, shipped=SHIPPED)
    assert "max_transition : 160;" in path.read_text()
    assert set(read_library(path).max_transitions.values()) == {0.16}


def test_groups_name_every_table_check_and_pin_attribute(tmp_path, structure, header, area):
    from edgeaccess.liberty import ClockCheck

    checks = [ClockCheck("clk0", "minimum_period", 3.5, 3.5), ClockCheck("clk0", "min_pulse_width", 0.8, 2.5)]
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS[:2], clock_checks=checks,
                         pin_attributes={"din0": {"capacitance": 0.004}, "dout0": {"max_capacitance": 0.0}},
                         input_max_transition=0.16, shipped=SHIPPED)
    groups = read_library(path).groups()
    assert {name: kind for name, kind in groups.items() if not name.endswith("/max_transition")} == {
        "dout0/clk0/falling_edge/cell_rise": "falling_edge", "dout0/clk0/falling_edge/rise_transition": "falling_edge",
        "dout0/clk0/rising_edge/cell_fall": "rising_edge", "dout0/clk0/rising_edge/fall_transition": "rising_edge",
        "clk0/minimum_period": "minimum_period", "clk0/min_pulse_width": "min_pulse_width",
        "din0/capacitance": "capacitance", "dout0/max_capacitance": "max_capacitance"}
    assert groups["addr0/max_transition"] == "max_transition"
    assert "dout0/max_transition" not in groups


def test_slew_derate_written_when_present(tmp_path, structure, header, area):
    derated = dataclasses.replace(header, slew_derate_from_library=0.6)
    path = write_library(tmp_path, CELL, derated, TT, area, structure, ARCS, shipped=SHIPPED)
    assert "slew_derate_from_library : 0.6;" in path.read_text()
    assert read_library(path).header.slew_derate_from_library == 0.6


def test_wrong_file_name_raises(tmp_path, structure, header, area):
    with pytest.raises(ValueError, match=LIBRARY_FILE):
        write_library(tmp_path / "sram.lib", CELL, header, TT, area, structure, ARCS, shipped=SHIPPED)
    path = write_library(tmp_path / LIBRARY_FILE, CELL, header, TT, area, structure, ARCS, shipped=SHIPPED)
    assert path == tmp_path / LIBRARY_FILE


# units

def test_ns_and_pf_read_back_as_seconds_and_farads(written):
    text = written.read_text()
    assert '"0.0017225, 0.05"' in text
    assert '"0.21, 0.33", \\' in text
    library = read_library(written)
    reset = library.tables[("dout0", "clk0", "rising_edge", "cell_fall")]
    assert library.header.seconds(reset.values[0][0]) == pytest.approx(0.21e-9, rel=1e-12)
    assert library.header.farads(reset.index_2[0]) == pytest.approx(1.7225e-15, rel=1e-12)
    assert library.header.seconds(reset.index_1[1]) == pytest.approx(0.3e-9, rel=1e-12)


def test_ps_and_ff_units_scale_the_numbers(tmp_path, structure, header, area):
    picoseconds = with_units(header, (1, "ps"), (1, "ff"))
    path = write_library(tmp_path, CELL, picoseconds, TT, area, structure, ARCS, shipped=SHIPPED)
    text = path.read_text()
    assert 'time_unit : "1ps";' in text and "capacitive_load_unit (1, ff);" in text
    assert '"1.7225, 50"' in text
    assert '"210, 330", \\' in text
    assert "default_max_transition : 500.0;" in text
    library = read_library(path)
    assert library.arcs == tuple(ARCS)
    assert library.header.seconds(330) == pytest.approx(0.33e-9, rel=1e-12)


# OpenSTA and Yosys

def test_opensta_reads_without_warning(written):
    assert check_opensta(written) == [CELL]


def test_yosys_reads_without_warning(written):
    assert check_yosys(written) == 1


def test_tools_read_ps_ff_library(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, with_units(header, (1, "ps"), (1, "ff")), TT, area, structure, ARCS,
                         shipped=SHIPPED)
    assert check_opensta(path) == [CELL]
    assert check_yosys(path) == 1


def test_opensta_warning_fails_the_check(written):
    edited(written, r'related_pin : "clk1";', 'related_pin : "clk9";', count=2)
    with pytest.raises(ToolError, match="clk9"):
        check_opensta(written)


def test_yosys_complaint_fails_the_check(written):
    edited(written, r"bus_type : addr;", "bus_type : addrx;", count=2)
    with pytest.raises(ToolError, match="addr0"):
        check_yosys(written)


def test_missing_tools_fail(written, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolError, match="sta"):
        check_opensta(written)
    with pytest.raises(ToolError, match="yosys"):
        check_yosys(written)


def test_missing_opensta_script_fails(written, tmp_path):
    with pytest.raises(ToolError, match="script"):
        check_opensta(written, tmp_path / "none.tcl")


PROBE = """\
read_liberty {liberty}
read_verilog {netlist}
link_design top
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period 20 [get_ports clk0]
set_clock_transition {slew} [get_clocks clk]
set_load {load} [get_ports {{q[0]}}]
report_dcalc -from macro/clk0 -to {{macro/dout0[0]}} -digits 6
"""

NETLIST = f"""\
module top (clk0, q);
  input clk0;
  output [31:0] q;
  {CELL} macro (.clk0(clk0), .dout0(q));
endmodule
"""


def opensta_arcs(tmp_path, liberty, slew, load):
    """What OpenSTA reports for clk0 -> dout0[0] per output edge, in the library's own units."""
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    script = tmp_path / "probe.tcl"
    script.write_text(PROBE.format(liberty=liberty, netlist=netlist, slew=slew, load=load))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    assert result.returncode == 0, result.stdout
    assert not re.search(r"\b(Warning|Error)\b", result.stdout), result.stdout

    found = {}
    for block in re.split(r"^(?=clk0 [v^] -> dout0\[0\] [v^])", result.stdout, flags=re.MULTILINE)[1:]:
        edge = "rise" if block.split("\n", 1)[0].endswith("^") else "fall"
        numbers = {name: float(re.search(rf"{name} = (\S+)", block).group(1))
                   for name in ("input_net_transition", "total_output_net_capacitance", "Delay", "Slew")}
        found[edge] = numbers
    assert set(found) == {"rise", "fall"}, result.stdout
    return found


@pytest.mark.parametrize("units", [((1, "ns"), (1, "pF")), ((1, "ps"), (1, "ff"))], ids=["ns_pf", "ps_ff"])
@pytest.mark.parametrize("slew, load", [(0.1, 0.03), (0.9, 0.12), (0.005, 0.0005), (0.3, 0.001)])
def test_opensta_lookup_matches_table(tmp_path, structure, header, area, units, slew, load):
    written_header = with_units(header, *units)
    path = write_library(tmp_path, CELL, written_header, TT, area, structure, ARCS, shipped=SHIPPED)
    found = opensta_arcs(tmp_path, path, slew, load)

    # OpenSTA prints library units and keeps single-precision floats
    nanoseconds = written_header.seconds(1.0) / 1e-9
    picofarads = written_header.farads(1.0) / 1e-12
    expected = {"rise": (ACCESS, ACCESS_SLEW), "fall": (RESET, RESET_SLEW)}
    for edge, (delay, transition) in expected.items():
        numbers = found[edge]
        assert numbers["input_net_transition"] * nanoseconds == pytest.approx(slew, rel=1e-6)
        assert numbers["total_output_net_capacitance"] * picofarads == pytest.approx(load, rel=1e-6)
        assert numbers["Delay"] * nanoseconds == pytest.approx(delay.lookup(slew, load), rel=1e-5, abs=1e-6)
        assert numbers["Slew"] * nanoseconds == pytest.approx(transition.lookup(slew, load), rel=1e-5, abs=1e-6)


# operating conditions

def test_conditions_disagreeing_with_shipped_raise(tmp_path, structure, header, area):
    with pytest.raises(ConditionsError) as caught:
        write_library(tmp_path, CELL, header, TT, area, structure, ARCS, shipped=LEGACY_1V7)
    assert "1.7" in str(caught.value) and "1.8" in str(caught.value)
    assert not list(tmp_path.iterdir())


def test_legacy_supplies_do_not_match_voltage_map(tmp_path, header, area):
    legacy = read_structure(LEGACY_TT)
    with pytest.raises(ValueError, match="VDD"):
        write_library(tmp_path, legacy.cell, header, TT, area, legacy, [], shipped=SHIPPED)


def kit_copy(tmp_path, changes):
    text = SHIPPED.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "kit" / SHIPPED.name
    path.parent.mkdir()
    path.write_text(text)
    return path


def test_another_nom_process_is_written(tmp_path, structure, header, area):
    shipped = kit_copy(tmp_path, [("nom_process : 1.0;", "nom_process : 1.1;"), ("process : 1.0 ;", "process : 1.1 ;")])
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, shipped=shipped)
    assert read_library(path).conditions.process == 1.1
    assert "    nom_process : 1.1;" in path.read_text() and "        process : 1.1;" in path.read_text()


@pytest.mark.parametrize("changes, message", [
    ([("nom_process : 1.0;", "")], "the library header states no nom_process"),
    ([("nom_process : 1.0;", "nom_process : one;")], "nom_process in the library header is 'one', not a number"),
    ([("nom_process : 1.0;", "nom_process : 1.1;")],
     "nom_process 1.1 differs from operating_conditions (OC) process 1"),
])
def test_a_missing_or_garbled_nom_process_writes_nothing(tmp_path, structure, header, area, changes, message):
    shipped = kit_copy(tmp_path, changes)
    (tmp_path / "out").mkdir()
    with pytest.raises(ConditionsError) as caught:
        write_library(tmp_path / "out", CELL, header, TT, area, structure, ARCS, shipped=shipped)
    assert str(caught.value) == f"{shipped}: {message}"
    assert not list((tmp_path / "out").iterdir())


def test_a_stated_tree_type_is_written(tmp_path, structure, header, area):
    shipped = kit_copy(tmp_path, [("process : 1.0 ;", "process : 1.0 ;\n    tree_type : balanced_tree ;")])
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, shipped=shipped)
    assert read_library(path).conditions.tree_type == "balanced_tree"
    assert "        tree_type : balanced_tree;" in path.read_text()
    check_opensta(path)


COMMITTED = sorted(Path(__file__).parent.parent.glob("results/*/*/*__*.lib"))


def test_every_committed_corner_is_held_to_its_kit_library():
    assert {path.parent.name for path in COMMITTED} >= {"tt_025C_1v80", "ss_025C_1v80", "ff_025C_1v80"}


@pytest.mark.parametrize("written", COMMITTED, ids=[path.parent.name for path in COMMITTED])
def test_written_header_values_equal_the_kit_library_of_the_corner(written):
    macro, corner = written.parent.parent.name, Corner.parse(written.parent.name)
    kit_path = reference(macro, corner).path
    kit_values = shipped_conditions(kit_path)
    kit_group = parse_liberty(kit_path.read_text(), stop_at_cell=True)
    library = read_library(written)
    group = parse_liberty(written.read_text(), stop_at_cell=True)

    # units, thresholds and limits
    assert library.header == read_header(kit_path)
    assert group.attribute("delay_model") == kit_group.attribute("delay_model") == "table_lookup"

    # conditions, nominal values and supplies
    conditions = library.conditions
    assert (conditions.process, conditions.voltage, conditions.temperature, conditions.tree_type) == \
        (kit_values.process, kit_values.voltage, kit_values.temperature, kit_values.tree_type)
    assert float(group.attribute("nom_process")) == float(kit_group.attribute("nom_process"))
    assert float(group.attribute("nom_voltage")) == kit_values.voltage
    assert float(group.attribute("nom_temperature")) == kit_values.temperature
    assert conditions.voltage_map == (("VCCD1", kit_values.voltage), ("VSSD1", 0.0))


# bad input

def test_nan_in_table_raises():
    with pytest.raises(TableError, match="nan"):
        Table(RESET_SLEWS, RESET_LOADS, [[0.21, math.nan], [0.29, 0.41]])


def test_nan_in_written_file_raises(written):
    edited(written, r'"0.21, 0.33"', '"0.21, nan"', count=2)
    with pytest.raises(LibertyError, match="nan"):
        read_library(written)


@pytest.mark.parametrize("pattern, replacement, count, message", [
    (r'"0.21, 0.33"', '"0.21, 0.33, 0.4"', 2, "row 0"),
    (r'"0.21, 0.33"', '"0.21, fast"', 2, "fast"),
    (r"lu_table_template \(delay_template_2x2\)", "lu_table_template (other)", 1, "delay_template_2x2"),
    (r'time_unit : "1ns";', 'time_unit : "1 parsec";', 1, "time_unit"),
    (r"timing_sense : negative_unate;\n(\s*cell_fall)", r"\1", 2, "timing_sense"),
    (r"area : 190712.55;", "area : big;", 1, "area"),
    (r"nom_voltage : 1.8;", "nom_voltage : 1.7;", 1, "nom_voltage"),
    (r"voltage_map \(VSSD1, 0.0\);", "voltage_map (VSSD1);", 1, "voltage_map"),
    (r"^}\s*\Z", "", 1, "never closed"),
])
def test_garbled_file_raises(written, pattern, replacement, count, message):
    edited(written, pattern, replacement, count)
    with pytest.raises(LibertyError, match=message):
        read_library(written)


@pytest.mark.parametrize("reader", [read_library, shipped_tables, shipped_constraints, shipped_pins])
@pytest.mark.parametrize("pattern, replacement, message", [
    (None, None, "the library does not exist"),
    (r"\A[\s\S]*", "no library here", "expected 'library'"),
    (r"^\s*capacitive_load_unit .*$", "", "capacitive_load_unit: missing"),
    (r'index_2 \("0.0017225, 0.05"\);', 'index_2 ("0.0017225, wide");', "'wide' is not a number"),
    (r"^    cell \(", "    macro (", "expected exactly one cell, found 0"),
    (r"capacitance : 0.0047;", "capacitance : lots;", "din0 capacitance 'lots' is not a number"),
])
def test_every_reader_names_the_file_of_a_garbled_or_missing_library(tmp_path, structure, header, area, reader,
                                                                      pattern, replacement, message):
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, constraints=constraints(),
                         pin_attributes={"din0": {"capacitance": 0.0047}}, shipped=SHIPPED)
    if pattern is None:
        path.unlink()
    else:
        edited(path, pattern, replacement)
    with pytest.raises(LibertyError) as caught:
        reader(path)
    assert str(caught.value).startswith(f"{path}: ") and message in str(caught.value)
    assert "\n" not in str(caught.value)


def test_garbled_header_names_attribute(written):
    edited(written, r"default_max_transition : 0.5;", "default_max_transition : abc;")
    with pytest.raises(HeaderError, match="default_max_transition"):
        read_library(written)


@pytest.mark.parametrize("arc, message", [
    (Arc("dout7", "clk0", "falling_edge", "negative_unate", {"cell_rise": RESET, "rise_transition": RESET}),
     "dout7"),
    (Arc("dout0", "clk9", "falling_edge", "negative_unate", {"cell_rise": RESET, "rise_transition": RESET}),
     "clk9"),
    (Arc("din0", "clk0", "falling_edge", "negative_unate", {"cell_rise": RESET, "rise_transition": RESET}),
     "input"),
    (Arc("dout0", "csb0", "falling_edge", "negative_unate", {"cell_rise": RESET, "rise_transition": RESET}),
     "not a clock"),
])
def test_arcs_outside_the_structure_raise(tmp_path, structure, header, area, arc, message):
    with pytest.raises(ValueError, match=message):
        write_library(tmp_path, CELL, header, TT, area, structure, [arc], shipped=SHIPPED)


def test_duplicate_arcs_raise(tmp_path, structure, header, area):
    with pytest.raises(ValueError, match="two arcs"):
        write_library(tmp_path, CELL, header, TT, area, structure, ARCS + read_arcs("1")[:1], shipped=SHIPPED)


@pytest.mark.parametrize("timing_type, timing_sense, tables, message", [
    ("setup_rising", "negative_unate", {"cell_rise": RESET, "rise_transition": RESET}, "setup_rising"),
    ("falling_edge", "unate", {"cell_rise": RESET, "rise_transition": RESET}, "unate"),
    ("falling_edge", "negative_unate", {}, "no tables"),
    ("falling_edge", "negative_unate", {"cell_rise": RESET}, "rise_transition"),
    ("falling_edge", "negative_unate", {"fall_transition": RESET}, "cell_fall"),
    ("falling_edge", "negative_unate", {"rise_constraint": RESET}, "rise_constraint"),
    ("falling_edge", "negative_unate", {"cell_rise": RESET, "rise_transition": [[0.1]]}, "Table"),
])
def test_bad_arcs_raise(timing_type, timing_sense, tables, message):
    with pytest.raises(ValueError, match=message):
        Arc("dout0", "clk0", timing_type, timing_sense, tables)


@pytest.mark.parametrize("second, good", [(0.100001, True), (0.1000001, False)])
def test_index_points_must_stay_apart_when_written(tmp_path, structure, header, area, second, good):
    table = Table([0.1, second], RESET_LOADS, [[0.2, 0.3], [0.2, 0.3]])
    arcs = [Arc("dout0", "clk0", "falling_edge", "negative_unate", {"cell_rise": table, "rise_transition": table})]
    if good:
        write_library(tmp_path, CELL, header, TT, area, structure, arcs, shipped=SHIPPED)
    else:
        with pytest.raises(ValueError, match="6 significant digits"):
            write_library(tmp_path, CELL, header, TT, area, structure, arcs, shipped=SHIPPED)


@pytest.mark.parametrize("value, good", [(1e-6, True), (0.0, False), (-1.0, False), (math.nan, False)])
def test_area_must_be_positive(tmp_path, structure, header, value, good):
    if good:
        path = write_library(tmp_path, CELL, header, TT, value, structure, ARCS, shipped=SHIPPED)
        assert read_library(path).area == value
    else:
        with pytest.raises(ValueError, match="area"):
            write_library(tmp_path, CELL, header, TT, value, structure, ARCS, shipped=SHIPPED)


def test_cell_must_match_structure(tmp_path, structure, header, area):
    with pytest.raises(ValueError, match="nokit_macro"):
        write_library(tmp_path, "nokit_macro", header, TT, area, structure, ARCS, shipped=SHIPPED)


# setup and hold

CONSTRAINT_SLEWS = (0.00125, 0.005, 0.04)
SETUP = Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, [[-0.031, -0.028, -0.012], [-0.030, -0.027, -0.011],
                                                   [-0.021, -0.018, -0.002]])
HOLD = Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, [[0.052, 0.050, 0.041], [0.053, 0.051, 0.042],
                                                  [0.061, 0.059, 0.050]])


def constraints():
    found = []
    for bus in ("addr0", "csb0"):
        found.append(Constraint(bus, "clk0", "setup_rising", {"rise_constraint": SETUP, "fall_constraint": HOLD}))
        found.append(Constraint(bus, "clk0", "hold_rising", {"rise_constraint": HOLD, "fall_constraint": SETUP}))
    return found


def test_constraints_round_trip_and_tools_read_them(tmp_path, structure, header, area):
    path = write_library(tmp_path, CELL, header, TT, area, structure, ARCS, constraints=constraints(), shipped=SHIPPED)
    text = path.read_text()
    assert "variable_1 : related_pin_transition;" in text and "variable_2 : constrained_pin_transition;" in text
    assert "pin (addr0[7:0]) {" in text
    library = read_library(path)
    (tmp_path / "arcs").mkdir()
    assert library.arcs == read_library(write_library(tmp_path / "arcs", CELL, header, TT, area, structure,
                                                      ARCS, shipped=SHIPPED)).arcs
    read = {constraint.key: constraint for constraint in library.constraints}
    assert len(read) == 4
    assert read[("addr0", "clk0", "setup_rising")].tables["rise_constraint"].values[2][0] == pytest.approx(-0.021)
    assert read[("csb0", "clk0", "hold_rising")].tables["rise_constraint"].index_2 == CONSTRAINT_SLEWS
    check_opensta(path)
    check_yosys(path)


def test_constraint_on_an_output_or_a_data_pin_is_refused(tmp_path, structure, header, area):
    with pytest.raises(ValueError, match="not an input"):
        write_library(tmp_path, CELL, header, TT, area, structure, ARCS, shipped=SHIPPED,
                      constraints=[Constraint("dout0", "clk0", "setup_rising", {"rise_constraint": SETUP})])
    with pytest.raises(ValueError, match="not a clock"):
        write_library(tmp_path, CELL, header, TT, area, structure, ARCS, shipped=SHIPPED,
                      constraints=[Constraint("addr0", "csb0", "setup_rising", {"rise_constraint": SETUP})])
    with pytest.raises(ValueError, match="not a constraint"):
        Constraint("addr0", "clk0", "rising_edge", {"rise_constraint": SETUP})
    with pytest.raises(ValueError, match="tables must be"):
        Constraint("addr0", "clk0", "setup_rising", {"cell_rise": SETUP})

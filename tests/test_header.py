import os
import re
from pathlib import Path

import pytest

from edgeaccess.header import (
    THRESHOLDS, ConditionsError, Corner, HeaderError, LibertyError, Unit, operating_conditions,
    parse_liberty, read_header, shipped_conditions,
)

CASES = Path(__file__).parent / "cases"
LIB_DIR = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros/lib"
SHIPPED = LIB_DIR / "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib"
LEGACY = {pvt: LIB_DIR / f"sram_1rw1r_32_256_8_sky130_{pvt}.lib"
          for pvt in ("TT_1p8V_25C", "FF_1p8V_25C", "SS_1p8V_25C", "TT_1p7V_25C",
                      "TT_1p9V_25C", "TT_1p8V_0C", "TT_1p8V_100C")}

REQUIRED = ("time_unit", "voltage_unit", "current_unit", "resistance_unit", "pulling_resistance_unit",
            "leakage_power_unit", "capacitive_load_unit", "default_max_transition") + THRESHOLDS


def edited(tmp_path, pattern, replacement, source=SHIPPED):
    """Copy of a library with one regex edit, which must match exactly once."""
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern} matched {count} times"
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


# shipped headers

def test_shipped_header():
    header = read_header(SHIPPED)
    assert header.time_unit == (1, "ns")
    assert header.voltage_unit == (1, "V")
    assert header.current_unit == (1, "mA")
    assert header.resistance_unit == (1, "kohm")
    assert header.pulling_resistance_unit == (1, "kohm")
    assert header.leakage_power_unit == (1, "mW")
    assert header.capacitive_load_unit == (1, "pF")
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 10.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 90.0
    assert header.default_max_transition == 0.5
    assert header.slew_derate_from_library is None


@pytest.mark.parametrize("path", [SHIPPED, *LEGACY.values()], ids=lambda path: path.stem)
def test_every_shipped_library_parses(path):
    assert read_header(path).time_unit.si == pytest.approx(1e-9, rel=1e-12)
    assert parse_liberty(path.read_text()).groups("cell")


def test_unit_scales():
    header = read_header(SHIPPED)
    assert header.time_unit.si == pytest.approx(1e-9, rel=1e-15)
    assert header.capacitive_load_unit.si == pytest.approx(1e-12, rel=1e-15)
    assert header.voltage_unit.si == 1.0
    assert header.current_unit.si == pytest.approx(1e-3, rel=1e-15)
    assert header.resistance_unit.si == pytest.approx(1e3, rel=1e-15)
    assert header.leakage_power_unit.si == pytest.approx(1e-3, rel=1e-15)


def test_conversions_ns_pf():
    header = read_header(SHIPPED)
    assert header.seconds(0.339) == pytest.approx(3.39e-10, rel=1e-12)
    assert header.from_seconds(3.39e-10) == pytest.approx(0.339, rel=1e-12)
    assert header.farads(0.0017225) == pytest.approx(1.7225e-15, rel=1e-12)
    assert header.from_farads(1.7225e-15) == pytest.approx(0.0017225, rel=1e-12)


def test_header_with_derate_and_ps_ff_units():
    header = read_header(CASES / "header_ps_ff.lib")
    assert header.time_unit == (1, "ps")
    assert header.capacitive_load_unit == (1, "ff")
    assert header.voltage_unit.si == pytest.approx(1e-3, rel=1e-15)
    assert header.slew_derate_from_library == 0.6
    assert header.slew_lower_threshold_pct_rise == 20.0

    # the second default_max_transition follows the cell, so it neither counts nor clashes
    assert header.default_max_transition == 1500.0
    assert header.seconds(339) == pytest.approx(3.39e-10, rel=1e-12)
    assert header.farads(1.7225) == pytest.approx(1.7225e-15, rel=1e-12)


def test_attribute_only_after_cell_is_missing():
    with pytest.raises(HeaderError, match="default_max_transition"):
        read_header(CASES / "header_after_cell.lib")


# missing and garbled

@pytest.mark.parametrize("name", REQUIRED)
def test_missing_attribute_is_named(tmp_path, name):
    pattern = rf"^\s*{name}\b.*;\s*$" if name != "capacitive_load_unit" else r"^\s*capacitive_load_unit.*$"
    with pytest.raises(HeaderError, match=name):
        read_header(edited(tmp_path, pattern, ""))


@pytest.mark.parametrize("pattern, replacement, name", [
    (r'time_unit : "1ns"', 'time_unit : "1 parsec"', "time_unit"),
    (r'time_unit : "1ns"', 'time_unit : "1nV"', "time_unit"),
    (r'time_unit : "1ns"', 'time_unit : "0ns"', "time_unit"),
    (r'voltage_unit : "1V"', 'voltage_unit : "1"', "voltage_unit"),
    (r'current_unit : "1mA"', 'current_unit : "mA"', "current_unit"),
    (r'resistance_unit : "1kohm"', 'resistance_unit : "1xohm"', "resistance_unit"),
    (r'leakage_power_unit : "1mW"', 'leakage_power_unit : "1mJ"', "leakage_power_unit"),
    (r"capacitive_load_unit\(1, pF\)", "capacitive_load_unit(1, parsec)", "capacitive_load_unit"),
    (r"capacitive_load_unit\(1, pF\)", "capacitive_load_unit(1)", "capacitive_load_unit"),
    (r"capacitive_load_unit\(1, pF\)", "capacitive_load_unit(1, F)", "capacitive_load_unit"),
    (r"capacitive_load_unit\(1, pF\)", "capacitive_load_unit(1, nf)", "capacitive_load_unit"),
    (r"capacitive_load_unit\(1, pF\)", "capacitive_load_unit(2, pf)", "capacitive_load_unit"),
    (r"capacitive_load_unit\(1, pF\)", "capacitive_load_unit(one, pf)", "capacitive_load_unit"),
    (r'time_unit : "1ns"', 'time_unit : "1nS"', "time_unit"),
    (r'time_unit : "1ns"', 'time_unit : "10ns"', "time_unit"),
    (r'time_unit : "1ns"', 'time_unit : "1s"', "time_unit"),
    (r'voltage_unit : "1V"', 'voltage_unit : "1kV"', "voltage_unit"),
    (r'leakage_power_unit : "1mW"', 'leakage_power_unit : "1W"', "leakage_power_unit"),
    (r"default_max_transition   : 0.5", "default_max_transition : abc", "default_max_transition"),
    (r"default_max_transition   : 0.5", "default_max_transition : nan", "default_max_transition"),
    (r"input_threshold_pct_rise       :  50.0", "input_threshold_pct_rise : fifty",
     "input_threshold_pct_rise"),
    (r"slew_upper_threshold_pct_fall  :  90.0 ;", "slew_upper_threshold_pct_fall  :  90.0",
     "slew_upper_threshold_pct_fall"),
    (r'(time_unit : "1ns" ;)', r'\1 time_unit : "1ps" ;', "time_unit"),
])
def test_garbled_attribute_is_named(tmp_path, pattern, replacement, name):
    with pytest.raises(HeaderError, match=name):
        read_header(edited(tmp_path, pattern, replacement))


def test_unclosed_comment_raises(tmp_path):
    with pytest.raises(HeaderError, match="comment"):
        read_header(edited(tmp_path, r'^(\s*time_unit)', r"/* \1"))


def test_not_a_library_raises(tmp_path):
    path = tmp_path / "not.lib"
    path.write_text("cell (x) { area : 1; }\n")
    with pytest.raises(HeaderError, match="library"):
        read_header(path)


def test_parse_rejects_trailing_text():
    with pytest.raises(LibertyError, match="after the library"):
        parse_liberty("library (x) { time_unit : \"1ns\"; } extra : 1;")


# limits

def header_text(tmp_path, **values):
    """Shipped header with some library-level values replaced."""
    path = tmp_path / "limits.lib"
    text = SHIPPED.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\s*{name}\s*:\s*)[^;]*;", rf"\g<1>{value};", text, count=1,
                              flags=re.MULTILINE)
        if count == 0:
            text = text.replace("delay_model", f"{name} : {value};\n    delay_model", 1)
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", THRESHOLDS[:4])
@pytest.mark.parametrize("value, good", [(100, True), (100.001, False), (0, True), (-0.001, False)])
def test_threshold_range(tmp_path, name, value, good):
    path = header_text(tmp_path, **{name: value})
    if good:
        assert getattr(read_header(path), name) == value
    else:
        with pytest.raises(HeaderError, match=name):
            read_header(path)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper, good", [(10, 90, True), (89.999, 90, True), (90, 90, False),
                                                (90.001, 90, False), (90, 10, False)])
def test_slew_thresholds_ordered(tmp_path, edge, lower, upper, good):
    path = header_text(tmp_path, **{f"slew_lower_threshold_pct_{edge}": lower,
                                    f"slew_upper_threshold_pct_{edge}": upper})
    if good:
        assert getattr(read_header(path), f"slew_lower_threshold_pct_{edge}") == lower
    else:
        with pytest.raises(HeaderError, match=f"slew_lower_threshold_pct_{edge}"):
            read_header(path)


@pytest.mark.parametrize("value, good", [(1e-6, True), (0, False), (-0.5, False)])
def test_default_max_transition_positive(tmp_path, value, good):
    path = header_text(tmp_path, default_max_transition=value)
    if good:
        assert read_header(path).default_max_transition == value
    else:
        with pytest.raises(HeaderError, match="default_max_transition"):
            read_header(path)


@pytest.mark.parametrize("value, good", [(1, True), (0.001, True), (1.001, False), (0, False)])
def test_slew_derate_range(tmp_path, value, good):
    path = header_text(tmp_path, slew_derate_from_library=value)
    if good:
        assert read_header(path).slew_derate_from_library == value
    else:
        with pytest.raises(HeaderError, match="slew_derate_from_library"):
            read_header(path)


@pytest.mark.parametrize("text", ["1ps", "10ps", "100ps", "1ns"])
def test_every_liberty_time_unit_reads(tmp_path, text):
    path = edited(tmp_path, r'time_unit : "1ns"', f'time_unit : "{text}"')
    assert read_header(path).time_unit.text == text


@pytest.mark.parametrize("value, symbol, farads", [("1", "ff", 1e-15), ("10", "pf", 1e-11), ("100", "fF", 1e-13),
                                                   ("1.000000", '"pf"', 1e-12)])
def test_liberty_capacitive_load_units_read(tmp_path, value, symbol, farads):
    path = edited(tmp_path, r"capacitive_load_unit\(1, pF\)", f"capacitive_load_unit({value}, {symbol})")
    assert read_header(path).capacitive_load_unit.si == pytest.approx(farads, rel=1e-12)


def test_unit_rejects_unknown_symbol():
    with pytest.raises(HeaderError):
        Unit(1, "parsec").si


# corners

@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_025C_1v80", "tt", 1.8, 25),
    ("ss_n40C_1v95", "ss", 1.95, -40),
    ("ff_100C_1v65", "ff", 1.65, 100),
    ("sf_000C_1v60", "sf", 1.6, 0),
    ("fs_n05C_1v28", "fs", 1.28, -5),
])
def test_corner_names(name, process, vdd, temp):
    corner = Corner.parse(name)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == (name, process, vdd, temp)
    assert Corner.make(process, vdd, temp) == corner


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "TT_025C_1v80", "tt_25C_1v80", "tt_025C_1v8",
                                  "tt_-40C_1v80", "tt_n040C_1v80", "tt_025C_1v80_x", "tt_025_1v80", ""])
def test_bad_corner_names_raise(name):
    with pytest.raises(ValueError):
        Corner.parse(name)


def test_corner_fields_must_match_name():
    with pytest.raises(ValueError, match="tt_025C_1v80"):
        Corner("tt_025C_1v80", "ss", 1.8, 25)
    with pytest.raises(ValueError, match="10 mV"):
        Corner.make("tt", 1.805, 25)
    with pytest.raises(ValueError, match="whole number"):
        Corner.make("tt", 1.8, 25.5)
    with pytest.raises(ValueError, match="process"):
        Corner.make("nokit", 1.8, 25)


# operating conditions

def edits(tmp_path, changes, source=SHIPPED):
    """Copy of a library with several regex edits, each of which must match exactly once."""
    text = source.read_text()
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count == 1, f"{pattern} matched {count} times"
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return path


def test_conditions_come_from_the_kit_library():
    conditions = operating_conditions(Corner.parse("ss_025C_1v80"), LEGACY["SS_1p8V_25C"])
    assert conditions.name == "ss_025C_1v80"
    assert (conditions.process, conditions.voltage, conditions.temperature) == (1.0, 1.8, 25.0)
    assert conditions.voltage_map == (("VCCD1", 1.8), ("VSSD1", 0.0))
    assert conditions.tree_type is None


def test_conditions_need_a_kit_library():
    with pytest.raises(TypeError):
        operating_conditions(Corner.parse("tt_025C_1v80"))


@pytest.mark.parametrize("corner, pvt", [("tt_025C_1v80", "TT_1p8V_25C"), ("tt_025C_1v70", "TT_1p7V_25C"),
                                         ("tt_025C_1v90", "TT_1p9V_25C"), ("tt_000C_1v80", "TT_1p8V_0C"),
                                         ("tt_100C_1v80", "TT_1p8V_100C")])
def test_conditions_agree_with_shipped(corner, pvt):
    conditions = operating_conditions(Corner.parse(corner), LEGACY[pvt])
    found = shipped_conditions(LEGACY[pvt])
    assert conditions.name == corner
    assert (conditions.process, conditions.voltage, conditions.temperature, conditions.tree_type) == \
        (found.process, found.voltage, found.temperature, found.tree_type)


@pytest.mark.parametrize("corner, pvt, shown", [
    ("tt_025C_1v80", "TT_1p7V_25C", ("1.7", "1.8")),
    ("tt_025C_1v80", "TT_1p9V_25C", ("1.9", "1.8")),
    ("tt_025C_1v70", "TT_1p8V_25C", ("1.8", "1.7")),
    ("tt_025C_1v80", "TT_1p8V_0C", ("0 C", "25 C")),
    ("tt_025C_1v80", "TT_1p8V_100C", ("100 C", "25 C")),
    ("tt_100C_1v80", "TT_1p8V_25C", ("25 C", "100 C")),
])
def test_conditions_disagreeing_with_shipped_raise(corner, pvt, shown):
    with pytest.raises(ConditionsError) as caught:
        operating_conditions(Corner.parse(corner), LEGACY[pvt])
    for value in shown:
        assert value in str(caught.value)


@pytest.mark.parametrize("voltage, good", [("1.8000000005", True), ("1.800000002", False),
                                           ("1.799999998", False)])
def test_conditions_tolerance(tmp_path, voltage, good):
    path = edited(tmp_path, r"voltage : 1.8 ;", f"voltage : {voltage} ;")
    corner = Corner.parse("tt_025C_1v80")
    if good:
        assert operating_conditions(corner, path).voltage == float(voltage)
    else:
        with pytest.raises(ConditionsError, match="voltage"):
            operating_conditions(corner, path)


def test_shipped_without_conditions_raises():
    with pytest.raises(ConditionsError, match="operating_conditions"):
        operating_conditions(Corner.parse("tt_025C_1v80"), CASES / "no_operating_conditions.lib")


def test_shipped_with_garbled_voltage_raises(tmp_path):
    path = edited(tmp_path, r"voltage : 1.8 ;", "voltage : high ;")
    with pytest.raises(ConditionsError, match="voltage"):
        operating_conditions(Corner.parse("tt_025C_1v80"), path)


# nom_process and the other header values of the kit library

@pytest.mark.parametrize("process", ["1.1", "0.9"])
def test_another_process_is_carried_through(tmp_path, process):
    path = edits(tmp_path, [(r"nom_process : 1.0;", f"nom_process : {process};"),
                            (r"process : 1.0 ;", f"process : {process} ;")])
    assert operating_conditions(Corner.parse("tt_025C_1v80"), path).process == float(process)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\s*nom_process : 1.0;\n", "", "the library header states no nom_process"),
    (r"nom_process : 1.0;", "nom_process : typical;", "nom_process in the library header is 'typical', not a number"),
    (r"nom_process : 1.0;", "nom_process : nan;", "nom_process in the library header is 'nan', not a number"),
    (r"nom_process : 1.0;", "nom_process : 1.1;", "nom_process 1.1 differs from operating_conditions (OC) process 1"),
    (r"^\s*process : 1.0 ;\n", "", "operating_conditions (OC) states no process"),
    (r"^\s*temperature : 25;\n", "", "operating_conditions (OC) states no temperature"),
    (r'^\s*delay_model : "table_lookup";\n', "", "the library header states no delay_model"),
    (r'delay_model : "table_lookup";', "delay_model : generic_cmos;", "delay_model is 'generic_cmos'"),
    (r"process : 1.0 ;", "process : 1.0 ;\n    tree_type : nokit_tree ;", "tree_type is 'nokit_tree'"),
    (r"default_operating_conditions : OC;", "default_operating_conditions : nokit;", "'nokit' is defined 0 times"),
])
def test_a_garbled_or_missing_header_value_fails_naming_file_and_attribute(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, pattern, replacement)
    with pytest.raises(ConditionsError) as caught:
        operating_conditions(Corner.parse("tt_025C_1v80"), path)
    text = str(caught.value)
    assert text.startswith(f"{path}: ") and message in text and len(text.splitlines()) == 1, text


@pytest.mark.parametrize("corner, pvt", [("tt_025C_1v70", "TT_1p7V_25C"), ("tt_025C_1v90", "TT_1p9V_25C"),
                                         ("tt_000C_1v80", "TT_1p8V_0C"), ("tt_100C_1v80", "TT_1p8V_100C")])
def test_nominal_supply_and_temperature_follow_the_operating_conditions(corner, pvt):
    """These kit libraries keep nom_voltage 1.8, nom_temperature 25 and VDD at 1.8 V whatever their PVT."""
    text = LEGACY[pvt].read_text()
    assert "nom_voltage : 1.8;" in text and "nom_temperature : 25;" in text and "voltage_map ( VDD, 1.8 );" in text
    parsed = Corner.parse(corner)
    conditions = operating_conditions(parsed, LEGACY[pvt])
    assert (conditions.voltage, conditions.temperature) == (parsed.vdd, parsed.temp)
    assert conditions.voltage_map == (("VCCD1", parsed.vdd), ("VSSD1", 0.0))


@pytest.mark.parametrize("tree", ["best_case_tree", "balanced_tree", "worst_case_tree"])
def test_a_stated_tree_type_is_carried_through(tmp_path, tree):
    path = edited(tmp_path, r"process : 1.0 ;", f"process : 1.0 ;\n    tree_type : {tree} ;")
    assert operating_conditions(Corner.parse("tt_025C_1v80"), path).tree_type == tree

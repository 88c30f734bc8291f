"""The kit's Liberty that each corner is measured against."""

import pytest

from edgeaccess import kit
from edgeaccess.header import Corner

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


@pytest.mark.parametrize("name, pvt", [("tt_025C_1v80", "TT_1p8V_25C"), ("ss_025C_1v80", "SS_1p8V_25C"),
                                       ("ff_025C_1v80", "FF_1p8V_25C"), ("tt_025C_1v70", "TT_1p7V_25C"),
                                       ("tt_100C_1v80", "TT_1p8V_100C"), ("tt_000C_1v80", "TT_1p8V_0C"),
                                       ("tt_025C_1v95", "TT_1p95V_25C"), ("ff_n40C_1v95", "FF_1p95V_-40C")])
def test_pvt_as_the_kit_names_it(name, pvt):
    assert kit.pvt_name(Corner.parse(name)) == pvt


def test_tt_is_the_macros_own_library():
    found = kit.reference(MACRO, Corner.parse("tt_025C_1v80"))
    assert found.own and found.path.name == f"{MACRO}_TT_1p8V_25C.lib"
    assert found.says == f"the kit's {MACRO}_TT_1p8V_25C.lib"


@pytest.mark.parametrize("name, file", [("ss_025C_1v80", "sram_1rw1r_32_256_8_sky130_SS_1p8V_25C.lib"),
                                        ("ff_025C_1v80", "sram_1rw1r_32_256_8_sky130_FF_1p8V_25C.lib")])
def test_other_corners_are_the_earlier_layouts(name, file):
    found = kit.reference(MACRO, Corner.parse(name))
    assert not found.own and found.path.name == file and found.path.is_file()
    assert "earlier layout sram_1rw1r_32_256_8_sky130" in found.says


def test_a_corner_the_kit_ships_no_library_for_fails():
    with pytest.raises(kit.KitError, match="ships no Liberty of sram_1rw1r_32_256_8_sky130 at SS_1p6V_100C"):
        kit.reference(MACRO, Corner.parse("ss_100C_1v60"))


def test_a_macro_with_no_earlier_layout_named_fails():
    with pytest.raises(kit.KitError, match="earlier_layout is not measured"):
        kit.reference("sky130_sram_2kbyte_1rw1r_32x512_8", Corner.parse("ss_025C_1v80"))
    with pytest.raises(kit.KitError, match="unknown macro nokit"):
        kit.reference("nokit", Corner.parse("ss_025C_1v80"))

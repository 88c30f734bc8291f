import os
import re
from pathlib import Path

import pytest

from edgeaccess import flow, netlist, read_path, slicer
from edgeaccess.header import Corner

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros/spice/sky130_sram_1kbyte_1rw1r_32x256_8.spice"
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


@pytest.fixture(scope="module")
def kit():
    return netlist.read(KIT)


def test_address_mapping():
    # 2:1 mux: word 10 is row 5, column select 0; bit 3 of word 11 sits in physical column 7
    assert slicer.row_of(10, 2) == 5
    assert slicer.column_of(10, 0, 2) == 0
    assert slicer.column_of(11, 3, 2) == 7


def test_cut_keeps_rows_and_column(kit):
    sliced = slicer.path_cells(kit, MACRO, [slicer.Access(0, 2, 0), slicer.Access(0, 10, 0)], 2)
    cells = re.findall(r"(?m)^Xbit_r(\d+)_c(\d+) ", sliced.text.split(".SUBCKT dummy_array__cut")[0])
    kept = {(int(row), int(col)) for row, col in cells}
    assert len(kept) == 64 + 64 + 128 - 2
    assert all(row in (1, 5) or col == 0 for row, col in kept)
    assert sliced.cells == 254
    # port 1's replica column keeps the two replica-wordline cells and the two addressed rows
    replica = sliced.text.split(".SUBCKT replica_column_0__cut")[1].split(".ENDS")[0]
    assert sorted(re.findall(r"(?m)^Xrbc_(\d+) ", replica)) == sorted(["1", "3", "7", "130"])
    assert sliced.devices == 13374


def test_cut_of_other_port_keeps_the_other_replica(kit):
    sliced = slicer.path_cells(kit, MACRO, [slicer.Access(1, 2, 0), slicer.Access(1, 10, 0)], 2)
    assert ".SUBCKT replica_column__cut" in sliced.text
    assert ".SUBCKT replica_column_0__cut" not in sliced.text


def test_path_deck_refuses_same_row(kit):
    setup = flow.Setup(MACRO, Corner.parse("tt_025C_1v80"), netlist=kit, header=".temp 25\n")
    clocking = read_path.Clocking(5e-9, 2e-9, 5e-12)
    with pytest.raises(ValueError, match="another row"):
        read_path.path_deck(setup, read_path.PathStimulus(0, (10, 11), 0, "opposite", clocking, 6.89e-15))


def test_pwl_ramp_is_centred_and_ten_ninety():
    clocking = read_path.Clocking(5e-9, 2e-9, 8e-12)
    assert clocking.ramp() == pytest.approx(10e-12, rel=1e-6, abs=0)
    text = read_path.pwl([(0.0, 0), (1e-9, 1)], clocking.ramp())
    assert text == "pwl(0 0 9.95e-10 0 1.005e-09 {supply})"


def test_no_parameter_named_vdd_in_decks():
    # a parameter named vdd takes the place of the net vdd inside the kit's subcircuits in ngspice 45
    for deck in Path(flow.DECKS).glob("*.sp"):
        assert not re.search(r"(?im)^\.param\s+vdd\b", deck.read_text()), deck
        assert "{vdd}" not in deck.read_text(), deck

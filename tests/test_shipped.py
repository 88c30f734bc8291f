import json
import os
from pathlib import Path

import pytest

from edgeaccess import benches, liberty, read_path, shipped
from edgeaccess.liberty import Arc
from edgeaccess.table import Table

CASES = Path(__file__).parent / "cases"
KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros/lib"
           / "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib")
SLEWS, LOADS = (0.00125, 0.005, 0.04), (0.0017225, 0.00689, 0.02756)
KEY = ("dout0", "clk0", "falling_edge", "cell_rise")


def grid(values):
    return Table(SLEWS, LOADS, tuple(tuple(row) for row in values))


def flat(value):
    return grid([[value] * 3] * 3)


# medians

@pytest.mark.parametrize("reverse", [False, True])
def test_median_of_unequal_errors_in_both_orders(reverse):
    # errors +10, -20, +30 % on the first row, 0 elsewhere: the absolute median is 0, the signed one 0
    rows = [[1.1, 0.8, 1.3], [1.0] * 3, [1.0] * 3]
    ours = grid(rows[::-1] if reverse else rows)
    [median] = shipped.medians({KEY: ours}, {KEY: flat(1.0)})
    assert (median.median_pct, median.signed_pct, median.points) == (pytest.approx(0.0), pytest.approx(0.0), 9)
    rows = [[1.1, 0.8, 1.3], [1.1, 0.8, 1.3], [1.1, 1.1, 1.3]]
    [median] = shipped.medians({KEY: grid(rows[::-1] if reverse else rows)}, {KEY: flat(1.0)})
    # absolute errors 10 10 10 10 20 20 30 30 30 give 20; signed -20 -20 10 10 10 10 30 30 30 give 10
    assert median.median_pct == pytest.approx(20.0) and median.signed_pct == pytest.approx(10.0)


@pytest.mark.parametrize("value, left", [(1.2499, False), (1.2501, True), (0.7501, False), (0.7499, True)])
def test_arc_just_past_the_bound_is_left_out(value, left):
    found = shipped.medians({KEY: flat(value)}, {KEY: flat(1.0)})
    assert (KEY[:3] in shipped.left_out(found)) is left


def test_hand_value_against_the_kit_access():
    # the kit's 0.339 ns against 2.0 ns is +490.0%
    kit = liberty.shipped_tables(KIT_LIB)
    [median] = shipped.medians({KEY: flat(2.0)}, {KEY: kit[KEY]})
    assert median.signed_pct == pytest.approx((2.0 - 0.368) / 0.368 * 100)
    rows = shipped.pending_rows("tt_025C_1v80", [median], "the kit's X.lib")
    assert rows == ["plan:shipped-median:tt_025C_1v80/dout0/clk0/falling_edge  left out of the Liberty: the median "
                    "errors against the kit's X.lib over its grid are cell_rise +443% (bound 25%); the "
                    "calculator's figures stay in model.json and the readpath bench; " + shipped.UNTIMED_ACCESS]


def test_shipped_zero_fails():
    with pytest.raises(shipped.ShippedError, match="holds 0.0"):
        shipped.medians({KEY: flat(1.0)}, {KEY: flat(0.0)})


def test_missing_or_garbled_shipped_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="does not exist"):
        liberty.shipped_tables(tmp_path / "missing.lib")
    with pytest.raises(liberty.LibertyError, match="garbage.lib"):
        liberty.shipped_tables(CASES / "garbage.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(KIT_LIB.read_text().replace('values("0.339, 0.368, 0.484",', 'values("0.339, 0.368",', 1))
    with pytest.raises(liberty.LibertyError, match="garbled.lib"):
        liberty.shipped_tables(garbled)


def test_no_common_table_fails():
    with pytest.raises(benches.BenchError, match="no table of ours"):
        benches.compare_shipped({}, {("dout0", "clk0", "rising_edge", "cell_fall"): flat(2.0)}, {KEY: flat(1.0)})


def test_shipped_misses_count_written_arcs_only():
    every = {KEY: flat(2.0), ("dout0", "clk0", "rising_edge", "cell_fall"): flat(2.0)}
    written = {("dout0", "clk0", "rising_edge", "cell_fall"): flat(2.0)}
    figures = benches.compare_shipped(written, every, {KEY: flat(1.0)})
    assert figures["shipped_misses"] == 0 and figures["median_dout0_falling_edge_cell_rise_pct"] == pytest.approx(100)
    figures = benches.compare_shipped(every, every, {KEY: flat(1.0)})
    assert figures["shipped_misses"] == 1


# sense check

def arc(timing_type, sense, names):
    return Arc("dout0", "clk0", timing_type, sense, {name: flat(1.0) for name in names})


DECK = [read_path.DeckEdges(0, "opposite", (("fall", "rise"), ("rise", "fall"))),
        read_path.DeckEdges(0, "same", (("fall", "rise"), ("rise", "fall")))]
RESET = ("cell_fall", "fall_transition")
ACCESS = ("cell_rise", "rise_transition")


def test_written_arcs_agree_with_the_deck():
    figures = benches.compare_senses([arc("rising_edge", "negative_unate", RESET),
                                      arc("falling_edge", "negative_unate", ACCESS)], DECK)
    assert figures["sense_mismatches"] == 0 and figures["sense_arcs"] == 2


@pytest.mark.parametrize("timing_sense", ["positive_unate", "non_unate"])
def test_a_wrong_sense_is_a_mismatch(timing_sense):
    figures = benches.compare_senses([arc("rising_edge", timing_sense, RESET)], DECK)
    assert figures["sense_mismatches"] == 1
    assert figures["rows"][0]["problems"] == ["the path deck makes it negative_unate"]


def test_swapped_tables_are_a_mismatch():
    figures = benches.compare_senses([arc("rising_edge", "negative_unate", ACCESS)], DECK)
    assert figures["sense_mismatches"] == 1
    assert [problem.split()[0] for problem in figures["rows"][0]["problems"]] == ["cell_rise", "rise_transition"]


def test_both_directions_after_one_edge_make_it_non_unate():
    deck = [read_path.DeckEdges(0, "opposite", (("rise", "fall"), ("rise", "rise")))]
    assert benches.expected_sense("rise", {"rise", "fall"}) == "non_unate"
    figures = benches.compare_senses([arc("rising_edge", "non_unate", RESET + ACCESS)], deck)
    assert figures["sense_mismatches"] == 0


def test_sense_check_on_nothing_fails():
    with pytest.raises(benches.BenchError, match="no dout arc"):
        benches.compare_senses([], DECK)
    with pytest.raises(benches.BenchError, match="no edges of port 0"):
        benches.compare_senses([arc("rising_edge", "negative_unate", RESET)], [])


COMMITTED_MODELS = sorted((Path(__file__).resolve().parents[1] / "results").glob("*/*/model.json"))


@pytest.mark.parametrize("source", COMMITTED_MODELS, ids=lambda path: path.parent.name)
def test_left_out_arcs_stand_on_the_pending_list(source):
    root = Path(__file__).resolve().parents[1]
    model = json.loads(source.read_text())
    expected = shipped.pending_rows(model["corner"], [shipped.Median(**median) for median in model["shipped_medians"]],
                                    model["reference"])
    listed = [line for line in (root / "signoff" / "pending").read_text().splitlines()
              if line.startswith(f"plan:shipped-median:{model['corner']}/")]
    assert sorted(listed) == sorted(expected)
    assert sorted(map(tuple, model["left_out_arcs"])) == sorted(tuple(line.split()[0].split(":")[2].split("/")[1:])
                                                               for line in listed)


# setup and hold against the shipped library

def test_shipped_constraints_are_read_from_every_input():
    from edgeaccess.liberty import shipped_constraints
    found = shipped_constraints(KIT_LIB)
    pins = {key[0] for key in found}
    assert pins == {"addr0", "addr1", "csb0", "csb1", "din0", "web0", "wmask0"}
    assert found[("din0", "clk0", "setup_rising", "rise_constraint")].values[1][1] == pytest.approx(0.103)
    assert found[("din0", "clk0", "hold_rising", "fall_constraint")].values[0][2] == pytest.approx(-0.056)


def test_constraint_differences_by_hand():
    grid = (0.00125, 0.005, 0.04)
    ours = {("din0", "clk0", "setup_rising", "rise_constraint"): Table(grid, grid, [[-0.2] * 3] * 3),
            ("din0", "clk0", "hold_rising", "rise_constraint"): Table(grid, grid, [[0.25] * 3] * 3)}
    theirs = {("din0", "clk0", "setup_rising", "rise_constraint"): Table(grid, grid, [[0.1] * 3] * 3),
              ("din0", "clk0", "hold_rising", "rise_constraint"): Table(grid, grid, [[-0.05] * 3] * 3)}
    setup, hold = sorted(shipped.constraint_differences(ours, theirs), key=lambda row: row["timing_type"],
                         reverse=True)
    # -200 ps against 100 ps is -300 ps and 300%; 250 ps against -50 ps is +300 ps with no relative error
    assert setup["median_difference_ps"] == pytest.approx(-300) and setup["median_pct"] == pytest.approx(300)
    assert hold["median_difference_ps"] == pytest.approx(300) and hold["median_pct"] is None

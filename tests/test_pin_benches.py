import pytest

from edgeaccess.capacitance import compare_capacitances
from edgeaccess.liberty import ClockCheck
from edgeaccess.period import Verdict, compare_periods
from edgeaccess.records import BenchError

FF = 1e-15
COMMITTED = {"csb1": {"rise": 4.548 * FF, "fall": 4.624 * FF}}
EXPECTED = {"csb1": {"capacitance": 0.004624, "rise_capacitance": 0.004548, "fall_capacitance": 0.004624},
            "dout1": {"max_capacitance": 0.0}}


def test_capacitances_that_agree():
    found = compare_capacitances(EXPECTED, EXPECTED, COMMITTED, COMMITTED)
    assert found["cap_misses"] == 0 and found["cap_points"] == 4
    assert found["cap_worst_pct"] == 0 and found["cap_fresh_moved_pct"] == 0


@pytest.mark.parametrize("factor, misses", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_capacitance_just_inside_and_past_five_percent(factor, misses):
    written = {"csb1": dict(EXPECTED["csb1"], rise_capacitance=0.004548 * factor), "dout1": {"max_capacitance": 0.0}}
    found = compare_capacitances(written, EXPECTED, COMMITTED, COMMITTED)
    assert found["cap_misses"] == misses
    assert found["cap_worst_pct"] == pytest.approx(abs(factor - 1) * 100)


def test_capacitance_written_but_not_measured_and_the_reverse_both_miss():
    written = {"csb1": EXPECTED["csb1"], "csb0": {"capacitance": 0.0046}}
    found = compare_capacitances(written, EXPECTED, COMMITTED, COMMITTED)
    whys = sorted(row["why"] for row in found["rows"] if row["miss"])
    assert whys == ["measured but not written", "written but not measured"]


def test_max_capacitance_written_where_zero_is_measured_misses():
    written = {"csb1": EXPECTED["csb1"], "dout1": {"max_capacitance": 0.01}}
    assert compare_capacitances(written, EXPECTED, COMMITTED, COMMITTED)["cap_misses"] == 1


def test_fresh_capacitance_move_is_reported():
    fresh = {"csb1": {"rise": 4.548 * FF * 1.01, "fall": 4.624 * FF}}
    found = compare_capacitances(EXPECTED, EXPECTED, COMMITTED, fresh)
    assert found["cap_fresh_moved_pct"] == pytest.approx(1.0)


def test_no_capacitance_compared_fails():
    with pytest.raises(BenchError, match="no capacitance"):
        compare_capacitances({}, {}, COMMITTED, COMMITTED)
    with pytest.raises(BenchError, match="no pin was measured afresh"):
        compare_capacitances(EXPECTED, EXPECTED, {}, {})


# clock checks

RECORDED = [ClockCheck("clk0", "min_pulse_width", 0.938, 2.734), ClockCheck("clk0", "minimum_period", 3.7, 3.7)]


def verdict(port, misses=()):
    return Verdict(port, 0.9e-9, 2.8e-9, 2.07e-9, 1.98e-9, tuple(misses))


COMMITTED_PROBES = {("period", 3700): {"verdicts": [{"misses": []}, {"misses": []}]},
                    ("period", 3699): {"verdicts": [{"misses": ["cycle 2: reset"]}, {"misses": []}]}}


def test_periods_that_agree():
    fresh = [(3700, [verdict(0), verdict(1)]), (3699, [verdict(0, ["cycle 2: reset"]), verdict(1)])]
    found = compare_periods(RECORDED, RECORDED, fresh, COMMITTED_PROBES)
    assert found["period_mismatches"] == 0 and found["period_points"] == 6
    assert found["clk0_period_ns"] == 3.7 and found["clk0_pulse_low_ns"] == 2.734


@pytest.mark.parametrize("value, port", [(3700, 0), (3699, 0), (3700, 1)])
def test_a_fresh_verdict_that_turns_is_a_mismatch(value, port):
    fresh = {3700: [verdict(0), verdict(1)], 3699: [verdict(0, ["cycle 2: reset"]), verdict(1)]}
    turned = verdict(port, [] if fresh[value][port].misses else ["cycle 4: 1 bits wrong"])
    fresh[value][port] = turned
    found = compare_periods(RECORDED, RECORDED, list(fresh.items()), COMMITTED_PROBES)
    assert found["period_mismatches"] == 1


def test_written_check_off_the_record_or_missing_is_a_mismatch():
    written = [ClockCheck("clk0", "min_pulse_width", 0.939, 2.734)]
    found = compare_periods(written, RECORDED, [], COMMITTED_PROBES)
    assert found["period_mismatches"] == 2


def test_fresh_probe_missing_from_the_record_fails():
    with pytest.raises(BenchError, match="no period probe at 3701 ps"):
        compare_periods(RECORDED, RECORDED, [(3701, [verdict(0)])], COMMITTED_PROBES)


def test_no_clock_check_compared_fails():
    with pytest.raises(BenchError, match="no clock check was compared"):
        compare_periods([], [], [], COMMITTED_PROBES)

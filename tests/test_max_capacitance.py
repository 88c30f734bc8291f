import json
from pathlib import Path

import pytest

from edgeaccess import build, model
from edgeaccess.model import ModelError, max_capacitance

COMMITTED = Path("results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/model.json")
LOADS = [load * 1e-12 for load in model.LOADS_PF]
PS = 1e-12


def tt_transitions(port):
    """The tt fit's dout transitions of one port at the largest table slew, as the build takes them."""
    result = json.loads(COMMITTED.read_text())
    port_model = {item.port: item for item in model.port_models(result)}[port]
    slew = model.SLEWS_NS[-1] * 1e-9
    return {figure: [port_model.value(figure, slew, load) for load in LOADS]
            for figure in ("rise_transition", "fall_transition")}


# the tt fit

@pytest.mark.parametrize("port", [0, 1])
def test_tt_rise_is_over_every_limit_tried_at_the_smallest_load(port):
    transitions = tt_transitions(port)
    # port 0's rise at the largest slew (160 ps) is 1324 ps at 1.72 fF and port 1's 1219 ps, both over 1.15 ns
    assert transitions["rise_transition"][0] > 1.15e-9
    for limit in (1.15e-9, 1.14e-9, 0.5e-9):
        assert max_capacitance(LOADS, transitions, limit) == 0.0


def test_tt_rise_is_not_monotone_in_load():
    rise = tt_transitions(0)["rise_transition"]
    assert rise[3] < rise[0] and rise[5] > rise[3]


def test_tt_limit_above_every_edge_gives_the_largest_load():
    transitions = tt_transitions(0)
    assert max_capacitance(LOADS, transitions, 1.4e-9) == LOADS[-1]


def test_tt_tighter_limit_never_gives_a_larger_value():
    transitions = tt_transitions(0)
    limits = [1.4e-9, 1.33e-9, 1.15e-9, 1.14e-9, 0.9e-9, 0.5e-9, 0.2e-9]
    values = [max_capacitance(LOADS, transitions, limit) for limit in limits]
    for looser, tighter in zip(values, values[1:]):
        assert tighter <= looser
    values_back = [max_capacitance(LOADS, transitions, limit) for limit in reversed(limits)]
    assert values_back == list(reversed(values))


# the first crossing

def test_first_crossing_not_the_largest_passing_load():
    # the rise dips under the limit again after crossing it
    transitions = {"rise": [900 * PS, 1010 * PS, 980 * PS, 990 * PS]}
    loads = [1e-15, 2e-15, 3e-15, 4e-15]
    assert max_capacitance(loads, transitions, 1000 * PS) == pytest.approx(1e-15 + 100 / 110 * 1e-15, rel=1e-6, abs=0)


def test_crossing_in_the_last_interval_by_hand():
    transitions = {"rise": [100 * PS, 200 * PS, 300 * PS], "fall": [50 * PS, 60 * PS, 70 * PS]}
    loads = [1e-15, 5e-15, 13e-15]
    # 250 ps lies a half of the way from 200 to 300 ps, so 5 + 0.5 * 8 = 9 fF
    assert max_capacitance(loads, transitions, 250 * PS) == pytest.approx(9e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_earlier_of_two_crossings_in_one_interval(order):
    edges = [("rise", [100 * PS, 300 * PS]), ("fall", [100 * PS, 500 * PS])]
    transitions = dict(edges if order == "rise first" else reversed(edges))
    # rise reaches 200 ps halfway (1.5 fF), fall a quarter of the way (1.25 fF)
    assert max_capacitance([1e-15, 2e-15], transitions, 200 * PS) == pytest.approx(1.25e-15, rel=1e-6, abs=0)


def test_limit_just_past_the_smallest_load_transition():
    transitions = {"rise": [500 * PS, 600 * PS]}
    assert max_capacitance([1e-15, 2e-15], transitions, 500 * PS) == 0.0
    assert max_capacitance([1e-15, 2e-15], transitions, 500.001 * PS) == pytest.approx(1e-15, rel=1e-4)


def test_limit_exactly_at_a_grid_load():
    transitions = {"rise": [100 * PS, 200 * PS, 300 * PS]}
    assert max_capacitance([1e-15, 2e-15, 3e-15], transitions, 200 * PS) == pytest.approx(2e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("loads, transitions, limit, message", [
    ([1e-15, 2e-15], {"rise": [1e-10]}, 1e-9, "1 transitions for 2 loads"),
    ([2e-15, 1e-15], {"rise": [1e-10, 2e-10]}, 1e-9, "must rise"),
    ([], {"rise": []}, 1e-9, "must rise"),
    ([1e-15, 2e-15], {}, 1e-9, "no transition"),
    ([1e-15, 2e-15], {"rise": [1e-10, float("nan")]}, 1e-9, "not a positive number"),
    ([1e-15, 2e-15], {"rise": [1e-10, 2e-10]}, 0.0, "must be positive"),
    ([1e-15, 2e-15], {"rise": [1e-10, 2e-10]}, float("inf"), "must be positive"),
])
def test_garbled_input_raises(loads, transitions, limit, message):
    with pytest.raises(ModelError, match=message):
        max_capacitance(loads, transitions, limit)


# the pending list

@pytest.mark.parametrize("source", sorted(Path("results").glob("*/*/model.json")), ids=lambda path: path.parent.name)
def test_a_zero_max_capacitance_stands_on_the_pending_list_with_its_transitions(source):
    result = json.loads(source.read_text())
    pending = Path("signoff/pending").read_text().splitlines()
    for bus, entry in result["max_capacitance"].items():
        listed = [line for line in pending if line.startswith(f"plan:max-capacitance:{result['corner']}/{bus} ")]
        if entry["max_capacitance"] > 0:
            assert not listed, f"{bus} meets its limit and must not be listed"
            continue
        assert len(listed) == 1, f"{bus} writes 0 and is not listed"
        rise = entry["transitions"]["rise_transition"]
        assert f"{min(rise) * 1e12:.0f} to {max(rise) * 1e12:.0f} ps" in listed[0]
        assert f"{entry['limit'] * 1e12:.0f} ps" in listed[0]

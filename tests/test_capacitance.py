import json

import numpy as np
import pytest

from edgeaccess import capacitance, flow, measure
from edgeaccess.capacitance import CapacitanceDeck, CapacitanceError, Move, charge_capacitance
from edgeaccess.header import Corner

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
VDD = 1.8
FF = 1e-15
PS = 1e-12


def ramp_current(time, start, ramp, farads, swing):
    """The branch current of a source that ramps `swing` volts into `farads` from `start` over `ramp` (A, the
    ngspice sign: negative while the source charges its node)."""
    return np.where((time >= start) & (time < start + ramp), -farads * swing / ramp, 0.0)


# charge over swing

def test_hand_calculation_of_a_rise_and_a_fall():
    time = np.arange(0, 400e-12, 0.5e-12)
    # 4.7 fF charged by 1.8 V in 50 ps draws 169.2 uA
    rise = ramp_current(time, 100e-12, 50e-12, 4.7 * FF, VDD)
    assert -rise.min() == pytest.approx(169.2e-6)
    assert charge_capacitance(time, rise, 80e-12, 230e-12, VDD) == pytest.approx(4.7 * FF, rel=1e-2)
    fall = ramp_current(time, 100e-12, 50e-12, 4.7 * FF, -VDD)
    assert charge_capacitance(time, fall, 80e-12, 230e-12, -VDD) == pytest.approx(4.7 * FF, rel=1e-2)
    # the wrong swing's sign gives a negative figure, which the port reader refuses
    assert charge_capacitance(time, fall, 80e-12, 230e-12, VDD) < 0


def test_window_interpolates_inside_a_step():
    time = np.array([0.0, 1e-12, 2e-12])
    current = np.array([-1e-3, -1e-3, -1e-3])
    assert charge_capacitance(time, current, 0.25e-12, 1.75e-12, 1.0) == pytest.approx(1.5e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("time, current, start, stop, swing, message", [
    ([0, 1e-12], [0.0], 0, 1e-12, 1.0, "one length"),
    ([0, 1e-12], [0.0, float("nan")], 0, 1e-12, 1.0, "not finite"),
    ([0, 1e-12], [0.0, 0.0], 0, 2e-12, 1.0, "outside the run"),
    ([0, 1e-12], [0.0, 0.0], 0.5e-12, 0.5e-12, 1.0, "outside the run"),
    ([0, 1e-12], [0.0, 0.0], 0, 1e-12, 0.0, "no swing"),
    ([0], [0.0], 0, 1e-12, 1.0, "two points"),
])
def test_garbled_input_fails(time, current, start, stop, swing, message):
    with pytest.raises(CapacitanceError, match=message):
        charge_capacitance(time, current, start, stop, swing)


# a port run's reader

def synthetic_run(moves, stop, farads):
    time = np.arange(0, stop, 1e-12)
    wave = {"time": time}
    for move, (rise, fall) in zip(moves, farads):
        sign = 1 if move.rest == 0 else -1
        away = rise if move.rest == 0 else fall
        back = fall if move.rest == 0 else rise
        current = ramp_current(time, move.away, move.ramp, away, sign * VDD)
        current += ramp_current(time, move.back, move.ramp, back, -sign * VDD)
        wave[f"i({capacitance.source(move.pin)})"] = current
    return wave


MOVES = [Move("addr1[0]", 0, 3.0e-9, 3.15e-9, 50 * PS), Move("csb1", 1, 3.3e-9, 3.45e-9, 50 * PS),
         Move("clk1", 0, 3.6e-9, 4.6e-9, 50 * PS)]
DECK = CapacitanceDeck("", 1, MOVES, 5.6e-9)


def test_reader_gives_each_pin_its_rise_and_fall():
    farads = [(4.67 * FF, 4.59 * FF), (4.55 * FF, 4.62 * FF), (1.83 * FF, 1.84 * FF)]
    found = capacitance.read_capacitance(synthetic_run(MOVES, 5.6e-9, farads), DECK, VDD)
    assert [pin.pin for pin in found] == ["addr1[0]", "csb1", "clk1"]
    for pin, (rise, fall) in zip(found, farads):
        assert pin.rise == pytest.approx(rise, rel=1e-2)
        assert pin.fall == pytest.approx(fall, rel=1e-2)


def test_reader_refuses_a_missing_current():
    wave = synthetic_run(MOVES, 5.6e-9, [(1 * FF, 1 * FF)] * 3)
    del wave["i(vcsb1)"]
    with pytest.raises(measure.MeasureError, match=r"the run gave no i\(vcsb1\)"):
        capacitance.read_capacitance(wave, DECK, VDD)


def test_reader_refuses_a_source_that_takes_charge_back():
    wave = synthetic_run(MOVES, 5.6e-9, [(1 * FF, 1 * FF), (-1 * FF, 1 * FF), (1 * FF, 1 * FF)])
    with pytest.raises(measure.MeasureError, match="csb1 rise gives -1"):
        capacitance.read_capacitance(wave, DECK, VDD)


# the port decks

@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


def test_port_inputs_clock_last(setup):
    zero, one = capacitance.port_inputs(setup, 0), capacitance.port_inputs(setup, 1)
    assert len(zero) == 47 and len(one) == 10
    assert zero[-1] == "clk0" and one[-1] == "clk1"
    assert {"web0", "csb0", "wmask0[3]", "din0[31]", "addr0[7]"} <= set(zero)
    assert not any(pin.endswith("0") or "0[" in pin for pin in one)


def test_port_deck_moves_every_pin_in_its_own_slot(setup):
    deck = capacitance.capacitance_deck(setup, capacitance.CapacitanceStimulus(1))
    moves = deck.moves
    for earlier, later in zip(moves, moves[1:]):
        assert later.away - earlier.back >= capacitance.SLOT / 2 - 1e-15
    # the clock pulses once with the port deselected before its measured move
    assert "vclk1 clk1 0 pwl(0 0 1.75e-10 0 2.25e-10 {supply}" in deck.text
    assert "vcsb1 csb1 0 pwl(0 {supply} 5.4e-09 {supply} 5.45e-09 0" in deck.text
    assert "vclk0 clk0 0 pwl(0 0)" in deck.text and "vcsb0 csb0 0 pwl(0 {supply})" in deck.text
    assert ".save" in deck.text and "i(vaddr1_0)" in deck.text


def test_slow_ramp_gets_longer_slots(setup):
    moves = capacitance.port_moves(setup, 1, capacitance.SLOW_RAMP)
    assert moves[1].away - moves[0].away == pytest.approx(capacitance.SLOTS_PER_RAMP * capacitance.SLOW_RAMP)


def test_ss_moves_get_longer_slots_and_say_so_in_the_method():
    ss = flow.Setup(MACRO, Corner.parse("ss_025C_1v80"))
    moves = capacitance.port_moves(ss, 1)
    assert moves[1].away - moves[0].away == pytest.approx(0.6e-9)
    assert capacitance.method("ss")["slot"] == 0.6e-9
    assert capacitance.method("tt")["slot"] == capacitance.method("ff")["slot"] == 0.3e-9


def test_a_record_made_with_tts_slot_is_refused_at_ss(tmp_path):
    path = write_record(tmp_path, INPUTS, method=capacitance.method("tt"), corner="ss_025C_1v80")
    with pytest.raises(capacitance.CapacitanceError, match="another slot"):
        capacitance.check_record(path, MACRO, "ss_025C_1v80", INPUTS)


# Liberty figures and the record

@pytest.mark.parametrize("order", [1, -1])
def test_bus_takes_the_largest_bit_of_each_edge(order):
    pins = dict(list({"din0[0]": {"rise": 4.6 * FF, "fall": 4.8 * FF},
                      "din0[1]": {"rise": 4.7 * FF, "fall": 4.5 * FF},
                      "clk0": {"rise": 1.83 * FF, "fall": 1.84 * FF}}.items())[::order])
    found = capacitance.liberty_attributes(pins)
    assert found["din0"] == pytest.approx({"capacitance": 0.0048, "rise_capacitance": 0.0047,
                                           "fall_capacitance": 0.0048})
    assert found["clk0"]["capacitance"] == pytest.approx(0.00184)


def write_record(tmp_path, inputs, **changes):
    found = {"macro": MACRO, "corner": CORNER, "method": capacitance.method("tt"),
             "pins": {pin: {"rise": 4.6 * FF, "fall": 4.5 * FF} for pin in inputs},
             "slow_ramp_check": {"port": 1, "pins": [{"pin": "csb1", "rise_pct": 3.87, "fall_pct": 2.74}]},
             "runs": [["pin capacitance port 0 ramp 50ps #0", "0" * 64]]}
    found.update(changes)
    path = tmp_path / "capacitance.json"
    path.write_text(json.dumps(found))
    return path


INPUTS = ["addr1[0]", "csb1", "clk1"]


def test_record_reads(tmp_path):
    record = capacitance.check_record(write_record(tmp_path, INPUTS), MACRO, CORNER, INPUTS)
    assert record["pins"]["csb1"]["rise"] == 4.6 * FF


def test_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="is missing"):
        capacitance.check_record(tmp_path / "capacitance.json", MACRO, CORNER, INPUTS)
    path = tmp_path / "capacitance.json"
    path.write_text("[1, 2]")
    with pytest.raises(CapacitanceError, match="not a JSON object"):
        capacitance.check_record(path, MACRO, CORNER, INPUTS)


def test_record_of_another_method_fails(tmp_path):
    path = write_record(tmp_path, INPUTS, method={**capacitance.method("tt"), "ramp": 5e-12})
    with pytest.raises(CapacitanceError, match="another ramp"):
        capacitance.check_record(path, MACRO, CORNER, INPUTS)


def test_record_missing_a_pin_fails(tmp_path):
    path = write_record(tmp_path, INPUTS[:2] + ["addr1[9]"])
    with pytest.raises(CapacitanceError, match=r"missing clk1, not inputs addr1\[9\]"):
        capacitance.check_record(path, MACRO, CORNER, INPUTS)


@pytest.mark.parametrize("value", [0.0, -1e-15, 2e-12, "4.6f"])
def test_record_with_a_figure_that_is_no_capacitance_fails(tmp_path, value):
    pins = {pin: {"rise": 4.6 * FF, "fall": 4.5 * FF} for pin in INPUTS}
    pins["csb1"]["fall"] = value
    path = write_record(tmp_path, INPUTS, pins=pins)
    with pytest.raises(CapacitanceError, match="csb1 fall is"):
        capacitance.check_record(path, MACRO, CORNER, INPUTS)


@pytest.mark.parametrize("rise, passes", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_record_slow_ramp_check_just_inside_and_past_five_percent(tmp_path, rise, passes):
    path = write_record(tmp_path, INPUTS, slow_ramp_check={"port": 1, "pins": [
        {"pin": "csb1", "rise_pct": 1.0, "fall_pct": 1.0}, {"pin": "clk1", "rise_pct": rise, "fall_pct": 0.5}]})
    if passes:
        capacitance.check_record(path, MACRO, CORNER, INPUTS)
    else:
        with pytest.raises(CapacitanceError, match="clk1 rise moves"):
            capacitance.check_record(path, MACRO, CORNER, INPUTS)


def test_record_without_a_slow_ramp_check_fails(tmp_path):
    path = write_record(tmp_path, INPUTS, slow_ramp_check={"port": 1, "pins": []})
    with pytest.raises(CapacitanceError, match="holds no pin"):
        capacitance.check_record(path, MACRO, CORNER, INPUTS)

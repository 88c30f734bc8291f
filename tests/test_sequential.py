import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from edgeaccess import flow, measure, registry, runs, sequential
from edgeaccess.header import Corner
from edgeaccess.sequential import Bracket, Case, SliceStimulus

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
VDD = 1.8


def ramp(time, start, rise, low=0.0, high=VDD):
    return np.clip(low + (high - low) * (time - start) / rise, min(low, high), max(low, high))


def waves(delay, captured=1, settle=True):
    """A clock rising at the measured edge and a flop output that reaches `captured` `delay` after it."""
    time = np.linspace(0.0, sequential.STOP, 3501)
    edge = sequential.MEASURED_EDGE
    clock = ramp(time, edge - 5e-12, 10e-12)
    if delay is None:
        output = np.full_like(time, 0.0 if captured else VDD)
    else:
        start = edge + delay - 25e-12
        output = ramp(time, start, 50e-12) if captured else VDD - ramp(time, start, 50e-12)
        if not settle:
            output = np.where(time > edge + delay + 200e-12, VDD - output, output)
    return time, clock, output


# pushout judge

def test_clock_to_output_by_hand():
    time, clock, output = waves(350e-12)
    assert sequential.clock_to_output(time, clock, output, VDD, 1) == pytest.approx(350e-12, abs=0.5e-12)
    time, clock, output = waves(410e-12, captured=0)
    assert sequential.clock_to_output(time, clock, output, VDD, 0) == pytest.approx(410e-12, abs=0.5e-12)


def test_an_output_that_never_moves_or_turns_back_captured_nothing():
    assert sequential.clock_to_output(*waves(None), VDD, 1) is None
    assert sequential.clock_to_output(*waves(350e-12, settle=False), VDD, 1) is None
    # an output moving the wrong way is no capture of 1, and one left halfway at the end is metastable
    assert sequential.clock_to_output(*waves(350e-12, captured=0), VDD, 1) is None
    time, clock, output = waves(350e-12)
    assert sequential.clock_to_output(time, clock, np.minimum(output, 0.85 * VDD), VDD, 1) is None


@pytest.mark.parametrize("relaxed", [350e-12, 420e-12])
def test_pushout_just_inside_and_just_past_ten_percent(relaxed):
    assert sequential.passes(relaxed * 1.0999, relaxed)
    assert sequential.passes(relaxed * 1.10, relaxed)
    assert not sequential.passes(relaxed * 1.1001, relaxed)
    assert not sequential.passes(None, relaxed)


def test_pushout_without_a_relaxed_delay_fails():
    with pytest.raises(sequential.SearchError, match="relaxed run"):
        sequential.passes(300e-12, None)


def test_a_garbled_waveform_fails():
    time, clock, output = waves(350e-12)
    output[100] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        sequential.clock_to_output(time, clock, output, VDD, 1)
    with pytest.raises(measure.MeasureError):
        sequential.clock_to_output(time[:1], clock[:1], output[:1], VDD, 1)


# bisection steps

def test_a_step_moves_the_end_that_the_run_decides():
    bracket = Bracket(passing=100e-12, failing=-100e-12, relaxed=350e-12)
    inside = sequential.step(bracket, 0.0, 360e-12)
    assert (inside.passing, inside.failing) == (0.0, -100e-12)
    outside = sequential.step(bracket, 0.0, 390e-12)
    assert (outside.passing, outside.failing) == (100e-12, 0.0)
    nothing = sequential.step(bracket, 0.0, None)
    assert nothing.failing == 0.0


def test_bisection_on_a_known_threshold_stops_within_a_quarter_picosecond():
    threshold = -37.3e-12
    bracket = Bracket(*reversed(sequential.BRACKET), relaxed=350e-12)
    rounds = 0
    while not bracket.done():
        offset = bracket.probe()
        bracket = sequential.step(bracket, offset, 350e-12 if offset >= threshold else None)
        rounds += 1
    assert rounds <= sequential.MAX_ROUNDS
    assert threshold <= bracket.passing <= threshold + sequential.STOP_WIDTH


# cases and levels

@pytest.mark.parametrize("kind, edge, levels", [("setup", "rise", (0, 1)), ("setup", "fall", (1, 0)),
                                                ("hold", "rise", (1, 0)), ("hold", "fall", (0, 1))])
def test_levels_follow_liberty_rise_and_fall_constraints(kind, edge, levels):
    assert Case(0, kind, edge, 5e-12, 5e-12).levels() == levels


def test_an_unknown_kind_is_refused():
    with pytest.raises(ValueError):
        Case(0, "recovery", "rise", 5e-12, 5e-12)


# the flop slice

@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


def test_port_pins_are_every_flopped_input(setup):
    zero = sequential.port_pins(setup.kit, setup.macro, 0)
    one = sequential.port_pins(setup.kit, setup.macro, 1)
    assert sorted({pin.bus for pin in zero}) == ["addr0", "csb0", "din0", "web0", "wmask0"]
    assert len(zero) == 8 + 32 + 4 + 2
    assert sorted({pin.bus for pin in one}) == ["addr1", "csb1"]
    assert len(one) == 9
    outputs = {pin.name: pin.output for pin in zero}
    assert outputs["addr0[0]"] == "xmacro.a0[0]" and outputs["din0[7]"] == "xmacro.bank_din0[7]"
    assert outputs["csb0"] == "xmacro.xcontrol0.cs_bar"


def test_slice_keeps_the_control_and_every_flop_on_the_clock_buffer(setup):
    case = Case(0, "setup", "rise", 5e-12, 5e-12)
    pins = sequential.port_pins(setup.kit, setup.macro, 0)
    deck = sequential.slice_deck(setup, SliceStimulus(case, {pin.name: 20e-12 for pin in pins}))
    for instance in ("Xcontrol0", "Xrow_address0", "Xcol_address0", "Xwmask_dff0", "Xdata_dff0"):
        assert f"\n{instance} " in deck.text
    assert "\nXbank0 " not in deck.text and "\nXcontrol1 " not in deck.text
    assert "vrbl0 rbl_bl0 vccd1 0" in deck.text
    assert "vcsb1 csb1 0 {supply}" in deck.text


def test_slice_without_an_offset_for_a_pin_fails(setup):
    case = Case(1, "hold", "fall", 5e-12, 5e-12)
    with pytest.raises(sequential.SearchError, match="no offset for addr1"):
        sequential.slice_deck(setup, SliceStimulus(case, {"csb1": 0.0}))


# the record

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_a_bus_is_its_largest_bit_in_either_order(order):
    values = {"addr0[0]": -12.5e-12, "addr0[1]": -10.25e-12, "addr0[2]": -11e-12, "csb0": 30e-12}
    items = dict(list(values.items())[::order])
    buses = sequential.by_bus(items)
    assert buses["addr0"] == {"worst": -10.25e-12, "bit": "addr0[1]", "spread": pytest.approx(2.25e-12)}
    assert buses["csb0"]["worst"] == 30e-12 and buses["csb0"]["spread"] == 0


# one committed figure against a separate ngspice run

RECORD = Path(__file__).resolve().parents[1] / "results" / MACRO / CORNER / "constraints.json"


def batch_delay(setup, case, offsets, pin, tmp_path, name):
    """Clock to flop output by ngspice's own .meas in a batch run of the slice deck."""
    deck = sequential.slice_deck(setup, SliceStimulus(case, offsets))
    output = next(item.output for item in deck.pins if item.name == pin)
    captured = deck.levels[pin][1]
    spinit = [line.strip() for line in (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit")
              .read_text().splitlines() if line.strip().startswith("set ")]
    control = [".option num_threads=1", ".control", *spinit, sequential.SLICE_TRAN,
               f"meas tran clock when v(clk{case.port})=0.9 rise=2",
               f"meas tran output when v({output})=0.9 {'rise' if captured else 'fall'}=last",
               f"print v({output})[length(v({output}))-1]", ".endc", ".end"]
    path = tmp_path / f"{name}.sp"
    path.write_text(deck.text + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(clock|output)\s*=\s*(\S+)", result.stdout))
    final = float(re.search(r"\]\s*=\s*(\S+)", result.stdout)[1])
    if "clock" not in found:
        raise AssertionError(f"ngspice gave no clock crossing:\n{result.stdout[-2000:]}")
    if "output" not in found or abs(final - captured * VDD) > 0.1 * VDD:
        return None
    return float(found["output"]) - float(found["clock"])


def test_one_setup_figure_against_a_separate_batch_run(setup, tmp_path):
    record = json.loads(RECORD.read_text())
    entry = next(item for item in record["cases"] if item["port"] == 1 and item["kind"] == "setup"
                 and item["edge"] == "rise" and (item["clock_slew"], item["data_slew"]) == sequential.CENTRE)
    figure = entry["slice"]["csb1"]
    case = Case(1, "setup", "rise", *sequential.CENTRE)
    pins = [pin.name for pin in sequential.port_pins(setup.kit, setup.macro, 1)]
    relaxed = batch_delay(setup, case, dict.fromkeys(pins, sequential.RELAXED), "csb1", tmp_path, "relaxed")
    at = batch_delay(setup, case, dict(entry["slice"]), "csb1", tmp_path, "at")
    early = batch_delay(setup, case, dict(entry["slice"], csb1=figure - 1e-12), "csb1", tmp_path, "early")
    assert relaxed is not None and at is not None
    assert at <= sequential.PUSHOUT * relaxed
    assert early is None or early > sequential.PUSHOUT * relaxed


def test_committed_relaxed_runs_keep_their_keys(setup):
    record = sequential.check_record(RECORD, MACRO, CORNER)
    assert registry.stale(sequential, setup, record, "constraints.json") == []
    changed = dict(record, runs=[[name, "0" * 64 if "port 1 hold fall clock 160ps data 1.25ps relaxed" in name
                                  else key] for name, key in record["runs"]])
    assert registry.stale(sequential, setup, changed, "constraints.json") == [
        "constraints.json: run 'flop slice port 1 hold fall clock 160ps data 1.25ps relaxed #0' is stale: its key "
        "differs from the one the current code and kit give (the record keeps keys only)"]


def test_relaxed_keys_cover_every_case_and_the_path_deck_at_the_centre(setup):
    record = sequential.check_record(RECORD, MACRO, CORNER)
    emptied = dict(record, runs=[])
    assert len(registry.stale(sequential, setup, emptied, "constraints.json")) == 2 * 4 * 16 + 2 * 4


def test_tables_are_each_bus_worst_bit_by_edge(setup):
    record = sequential.check_record(RECORD, MACRO, CORNER)
    written = {constraint.key: constraint for constraint in sequential.liberty_constraints(record)}
    assert len(written) == 2 * 7
    entry = next(item for item in record["cases"] if item["port"] == 0 and item["kind"] == "hold"
                 and item["edge"] == "fall" and item["clock_slew"] == 40e-12 and item["data_slew"] == 1.25e-12)
    table = written[("din0", "clk0", "hold_rising")].tables["fall_constraint"]
    assert table.values[2][0] == pytest.approx(max(value for pin, value in entry["slice"].items()
                                                    if pin.startswith("din0[")) * 1e9)
    assert table.index_1 == table.index_2 == (0.00125, 0.005, 0.04, 0.16)
    rise = written[("din0", "clk0", "hold_rising")].tables["rise_constraint"]
    assert rise.values[2][0] != table.values[2][0]


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("cases"), "has no cases"),
    (lambda record: record.update(corner="ss_100C_1v60"), "holds .* ss_100C_1v60"),
    (lambda record: record["cases"].pop(5), "does not hold the whole grid"),
    (lambda record: next(item for item in record["cases"] if item["clock_slew"] == 5e-12
                         and item["data_slew"] == 5e-12).pop("path"), "has no path-deck figure"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    record = json.loads(RECORD.read_text())
    change(record)
    (tmp_path / "constraints.json").write_text(json.dumps(record))
    with pytest.raises(sequential.RecordError, match=message):
        sequential.check_record(tmp_path / "constraints.json", MACRO, CORNER)


def test_a_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(sequential.RecordError, match="is missing"):
        sequential.check_record(tmp_path / "constraints.json", MACRO, CORNER)
    (tmp_path / "constraints.json").write_text("[1, 2")
    with pytest.raises(sequential.RecordError, match="is not JSON"):
        sequential.check_record(tmp_path / "constraints.json", MACRO, CORNER)


# the lock-step search on a made-up flop

def threshold_rounds(monkeypatch, thresholds):
    """run_round replaced by flops that capture, 300 ps after the clock, whenever the offset reaches their pin's
    threshold, and capture nothing otherwise."""
    calls = []

    def fake(setup, plan, round_name, deck="slice"):
        calls.append(round_name)
        return [{pin: (300e-12 if offset >= thresholds(pin) else None) for pin, offset in offsets.items()}
                for _, offsets in plan]

    monkeypatch.setattr(sequential, "run_round", fake)
    return calls


def test_search_finds_each_bits_threshold(setup, monkeypatch):
    levels = {pin.name: -150e-12 + 3.7e-12 * index
              for index, pin in enumerate(sequential.port_pins(setup.kit, setup.macro, 1))}
    calls = threshold_rounds(monkeypatch, levels.get)
    case = Case(1, "setup", "rise", *sequential.CENTRE)
    found = sequential.search(setup, [case])[case]
    for pin, level in levels.items():
        assert level <= found[pin] <= level + sequential.STOP_WIDTH
    assert calls[:2] == ["relaxed", "failing end 1"] and len(calls) <= 2 + sequential.MAX_ROUNDS


def test_seeded_search_widens_an_end_that_does_not_hold(setup, monkeypatch):
    calls = threshold_rounds(monkeypatch, lambda pin: 40e-12)
    case = Case(1, "hold", "fall", *sequential.CENTRE)
    seeds = {case: dict.fromkeys((pin.name for pin in sequential.port_pins(setup.kit, setup.macro, 1)), 0.0)}
    found = sequential.search(setup, [case], seeds)[case]
    assert all(40e-12 <= value <= 40e-12 + sequential.STOP_WIDTH for value in found.values())
    assert "passing end 2" in calls


def test_a_search_that_never_brackets_is_named(setup, monkeypatch):
    threshold_rounds(monkeypatch, lambda pin: -1.0)
    case = Case(1, "setup", "fall", *sequential.CENTRE)
    with pytest.raises(sequential.SearchError, match="never bracket .* port 1 setup fall clock 5ps data 5ps addr1"):
        sequential.search(setup, [case])


def test_a_flop_that_captures_nothing_relaxed_fails(setup, monkeypatch):
    threshold_rounds(monkeypatch, lambda pin: 10.0)
    with pytest.raises(sequential.SearchError, match="captured nothing in the relaxed run"):
        sequential.search(setup, [Case(1, "setup", "rise", *sequential.CENTRE)])


def test_a_search_past_its_round_limit_fails(setup, monkeypatch):
    threshold_rounds(monkeypatch, lambda pin: -37e-12)
    monkeypatch.setattr(sequential, "MAX_ROUNDS", 12)
    with pytest.raises(sequential.SearchError, match="did not reach 0.25 ps within 12 rounds"):
        sequential.search(setup, [Case(1, "setup", "rise", *sequential.CENTRE)])
    monkeypatch.setattr(sequential, "MAX_ROUNDS", 13)
    sequential.search(setup, [Case(1, "setup", "rise", *sequential.CENTRE)])


# review cases: windows, offsets, widening and the judge's settings

def test_a_window_of_no_width_fails(tmp_path):
    record = json.loads(RECORD.read_text())
    setup_case = next(item for item in record["cases"] if item["port"] == 1 and item["kind"] == "setup"
                      and item["edge"] == "fall" and item["clock_slew"] == 40e-12 and item["data_slew"] == 40e-12)
    hold_case = next(item for item in record["cases"] if item["port"] == 1 and item["kind"] == "hold"
                     and item["edge"] == "fall" and item["clock_slew"] == 40e-12 and item["data_slew"] == 40e-12)
    setup_case["slice"]["addr1[3]"] = -hold_case["slice"]["addr1[3]"]
    setup_case["buses"] = sequential.by_bus(setup_case["slice"])
    (tmp_path / "constraints.json").write_text(json.dumps(record))
    with pytest.raises(sequential.RecordError, match="addr1\\[3\\] fall at clock 40 ps, data 40 ps .* no width"):
        sequential.check_record(tmp_path / "constraints.json", MACRO, CORNER)
    setup_case["slice"]["addr1[3]"] += 0.01e-12
    setup_case["buses"] = sequential.by_bus(setup_case["slice"])
    (tmp_path / "constraints.json").write_text(json.dumps(record))
    sequential.check_record(tmp_path / "constraints.json", MACRO, CORNER)


@pytest.mark.parametrize("name, value", [("pushout", 1.2), ("stop", 0.5e-12), ("relaxed", 1e-9)])
def test_a_record_searched_with_other_settings_is_stale(tmp_path, name, value):
    record = json.loads(RECORD.read_text())
    record["method"][name] = value
    (tmp_path / "constraints.json").write_text(json.dumps(record))
    with pytest.raises(sequential.RecordError, match=f"searched with another {name}"):
        sequential.check_record(tmp_path / "constraints.json", MACRO, CORNER)


@pytest.mark.parametrize("kind, offset, fits", [
    ("setup", sequential.RELAXED, True), ("setup", 0.96e-9, False), ("setup", -1.1e-9, True), ("setup", -1.16e-9, False),
    ("hold", sequential.RELAXED, True), ("hold", -0.6e-9, True), ("hold", -0.66e-9, False), ("hold", 1.16e-9, False)])
def test_an_offset_outside_the_runs_window_is_refused(kind, offset, fits):
    case = Case(0, kind, "rise", *sequential.CENTRE)
    if fits:
        sequential.data_levels(case, offset, sequential.MEASURED_EDGE)
    else:
        with pytest.raises(sequential.SearchError, match="outside the run's window"):
            sequential.data_levels(case, offset, sequential.MEASURED_EDGE)


def test_a_seed_200_ps_off_widens_and_converges_within_the_limits(setup, monkeypatch):
    seed = -170e-12
    calls = threshold_rounds(monkeypatch, lambda pin: seed + 200e-12)
    case = Case(1, "setup", "rise", 40e-12, 40e-12)
    pins = [pin.name for pin in sequential.port_pins(setup.kit, setup.macro, 1)]
    found = sequential.search(setup, [case], {case: dict.fromkeys(pins, seed)})[case]
    assert all(seed + 200e-12 <= value <= seed + 200e-12 + sequential.STOP_WIDTH for value in found.values())
    widenings = [call for call in calls if call.startswith("passing end")]
    # the passing end moves out twice, to 80 and then 208 ps past the seed, and holds at the third run
    assert len(widenings) == 3
    assert len([call for call in calls if call.startswith("round")]) <= sequential.MAX_ROUNDS


# a grid that grows

@pytest.mark.parametrize("known", [[1.25e-12, 5e-12, 40e-12], [40e-12, 1.25e-12, 5e-12]])
def test_nearest_slew_in_either_order(known):
    assert sequential.nearest(160e-12, known) == 40e-12
    assert sequential.nearest(2e-12, known) == 1.25e-12
    assert sequential.nearest(3e-12, known) == 5e-12


def test_a_grown_grid_keeps_the_earlier_points_and_seeds_each_new_one_from_the_nearest(setup, monkeypatch):
    searched = []

    def fake(setup, cases, seeds=None, deck="slice"):
        searched.append((list(cases), dict(seeds or {})))
        return {case: {"csb1": 1e-12} for case in cases}

    monkeypatch.setattr(sequential, "search", fake)
    old = (1.25e-12, 5e-12, 40e-12)
    earlier = {Case(1, kind, edge, clock, data): {"csb1": clock + 1000 * data}
               for kind in sequential.KINDS for edge in sequential.EDGES for clock in old for data in old}
    found = sequential.constraints(setup, 1, earlier)
    assert len(searched) == 1
    cases, seeds = searched[0]
    assert len(cases) == 4 * 7 and not any(case in earlier for case in cases)
    assert len(found) == 4 * 16 and all(found[case] == values for case, values in earlier.items())
    corner = Case(1, "hold", "rise", 160e-12, 160e-12)
    assert seeds[corner] == earlier[Case(1, "hold", "rise", 40e-12, 40e-12)]
    assert seeds[Case(1, "setup", "fall", 1.25e-12, 160e-12)] == earlier[Case(1, "setup", "fall", 1.25e-12, 40e-12)]
    assert seeds[Case(1, "setup", "fall", 160e-12, 5e-12)] == earlier[Case(1, "setup", "fall", 40e-12, 5e-12)]


def test_a_full_grid_searches_nothing_more(setup, monkeypatch):
    monkeypatch.setattr(sequential, "search", lambda *args, **kwargs: pytest.fail("searched"))
    earlier = {Case(0, kind, edge, clock, data): {"csb0": 1e-12} for kind in sequential.KINDS
               for edge in sequential.EDGES for clock in sequential.SLEWS for data in sequential.SLEWS}
    assert sequential.constraints(setup, 0, earlier) == earlier


def earlier_with(tmp_path, monkeypatch, change):
    record = json.loads(RECORD.read_text())
    change(record)
    folder = tmp_path / "build" / MACRO / CORNER
    folder.mkdir(parents=True)
    (folder / "constraints.json").write_text(json.dumps(record))
    monkeypatch.chdir(tmp_path)
    return sequential.earlier_record(MACRO, CORNER)


def test_an_earlier_record_on_a_smaller_grid_is_kept(tmp_path, monkeypatch):
    kept = earlier_with(tmp_path, monkeypatch, lambda record: record["method"].update(
        slews=[1.25e-12, 5e-12, 40e-12]))
    assert kept is not None and len(kept["cases"]) == len(json.loads(RECORD.read_text())["cases"])


@pytest.mark.parametrize("change", [
    lambda record: record["method"].update(pushout=1.2),
    lambda record: record["method"].update(slews=[1.25e-12, 5e-12, 80e-12]),
    lambda record: record["method"].pop("slews"),
])
def test_an_earlier_record_of_another_method_or_grid_is_searched_again(tmp_path, monkeypatch, change, capsys):
    assert earlier_with(tmp_path, monkeypatch, change) is None
    assert "every point is searched again" in capsys.readouterr().out


def test_a_garbled_earlier_record_fails(tmp_path, monkeypatch):
    folder = tmp_path / "build" / MACRO / CORNER
    folder.mkdir(parents=True)
    (folder / "constraints.json").write_bytes(b"\xff{")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(sequential.RecordError, match="is not JSON"):
        sequential.earlier_record(MACRO, CORNER)


# fresh runs of the centre case at the committed offsets

def test_a_bit_whose_verdict_differs_is_named_with_its_pushout():
    passing = {"addr0[0]": -220.5e-12, "csb0": -229.75e-12, "web0": -229.75e-12}
    plan = {"relaxed": dict.fromkeys(passing, sequential.RELAXED), "passing": passing,
            "failing": {pin: offset - sequential.STOP_WIDTH for pin, offset in passing.items()}}
    reads = {"relaxed": dict.fromkeys(passing, 300e-12),
             "passing": {"addr0[0]": 310e-12, "csb0": 340e-12, "web0": 330e-12},
             "failing": {"addr0[0]": 325e-12, "csb0": None, "web0": 331e-12}}
    assert sequential.confirm_differences(plan, reads) == [
        "flop slice port 0 setup rise clock 5ps data 5ps passing: csb0 fails at -229.75 ps (clock to output "
        "340.00 ps, 1.133 of the relaxed 300.00 ps, limit 1.1)",
        "flop slice port 0 setup rise clock 5ps data 5ps failing: addr0[0] passes at -220.75 ps (clock to output "
        "325.00 ps, 1.083 of the relaxed 300.00 ps, limit 1.1)"]


def test_a_record_without_the_centre_case_fails():
    record = json.loads(RECORD.read_text())
    record["cases"] = [entry for entry in record["cases"] if not (
        entry["port"] == 0 and entry["kind"] == "setup" and entry["edge"] == "rise"
        and (entry["clock_slew"], entry["data_slew"]) == sequential.CENTRE)]
    with pytest.raises(sequential.RecordError, match="has no case port 0 setup rise clock 5ps data 5ps"):
        sequential.confirm_plan(record)


def test_the_fresh_decks_put_each_bit_at_its_passing_offset_and_one_stop_earlier(setup, monkeypatch, tmp_path):
    plan = sequential.confirm_plan(sequential.check_record(RECORD, MACRO, CORNER))
    passing = plan["passing"]
    assert passing["csb0"] != passing["addr0[0]"]
    given = []
    deck = sequential.slice_deck
    monkeypatch.setattr(sequential, "slice_deck",
                        lambda setup, stimulus: given.append(stimulus) or deck(setup, stimulus))

    def run(jobs, cache_dir=None):
        assert cache_dir == tmp_path
        found = []
        for job in jobs:
            time, clock, output = waves(None if job.label.endswith(" failing") else 300e-12)
            found.append([{"time": time, **{name: clock if name.startswith("v(clk") else output
                                           for name in job.points[0].vectors}}])
        return found

    monkeypatch.setattr(setup, "run", run)
    assert sequential.fresh_confirm(setup, plan, tmp_path) == []
    relaxed, at, early = given
    assert {relaxed.case, at.case, early.case} == {sequential.CONFIRM}
    assert set(relaxed.offsets.values()) == {sequential.RELAXED}
    for pin in ("csb0", "addr0[0]"):
        assert at.offsets[pin] == passing[pin]
        assert early.offsets[pin] == passing[pin] - sequential.STOP_WIDTH

import json
from pathlib import Path

import pytest

from edgeaccess import benches, read_path, sense_stage, sequential
from edgeaccess.table import Table

FLAT = Table((0.001, 0.04), (0.001, 0.03), ((2.0, 2.0), (2.0, 2.0)))


def tables(port=0, edges=benches.TABLE_EDGES):
    return {(f"dout{port}", f"clk{port}", timing, name): FLAT for timing, name in edges}


def read(access, port=0):
    return read_path.PathRead(port, 5e-12, 6.89e-15, access, 2e-9, 2e-9, 2e-9, {}, True, 0.0)


class Calculator:
    """A stand-in for model.PortModel that gives one value to every figure."""

    def __init__(self, value):
        self.constant = value

    def value(self, figure, slew, load):
        return self.constant


@pytest.mark.parametrize("order", [(2.05e-9, 2.2e-9), (2.2e-9, 2.05e-9)])
def test_worst_and_misses_in_both_orders(order):
    result = benches.compare_tables(tables(), [read(value) for value in order], {})
    # 2.2 ns against a table of 2.0 ns is 9.1% off, 2.05 ns is 2.4% off
    assert result["table_misses"] == 1
    assert result["table_worst_pct"] == pytest.approx(0.2 / 2.2 * 100)
    assert result["table_points"] == 8


def test_just_past_the_bound_misses():
    inside = benches.compare_tables(tables(), [read(2.0e-9 / 0.95)], {})
    outside = benches.compare_tables(tables(), [read(2.0e-9 / 0.95 * 1.001)], {})
    assert inside["table_misses"] == 0
    assert outside["table_misses"] == 1


def test_a_left_out_arc_is_checked_through_the_calculator():
    reset_only = tables(edges=[("rising_edge", "cell_fall"), ("rising_edge", "fall_transition")])
    result = benches.compare_tables(reset_only, [read(2.2e-9)], {0: Calculator(2.0e-9)})
    sources = sorted((row["source"], row["figure"], row["miss"]) for row in result["rows"])
    assert sources == [("calculator", "access", True), ("calculator", "rise_transition", False),
                       ("liberty", "fall_transition", False), ("liberty", "reset", False)]
    assert result["table_liberty_points"] == 2


def test_a_table_of_an_edge_the_deck_does_not_show_is_a_miss():
    # the reset arc with rise and fall swapped, as planted fault 2 writes it
    swapped = tables(edges=[("rising_edge", "cell_rise"), ("rising_edge", "rise_transition")])
    result = benches.compare_tables(swapped, [read(2.0e-9)], {0: Calculator(2.0e-9)})
    liberty_rows = [row for row in result["rows"] if row["source"] == "liberty"]
    assert [row["miss"] for row in liberty_rows] == [True, True]
    assert all(row["ngspice"] is None for row in liberty_rows)
    assert result["table_misses"] == 2


def test_missing_table_without_a_calculator_fails():
    with pytest.raises(benches.BenchError, match="no table for dout0 access"):
        benches.compare_tables(tables(port=1), [read(2e-9, port=0)], {})


def test_no_point_fails():
    with pytest.raises(benches.BenchError, match="no table point was compared"):
        benches.compare_tables(tables(), [], {})


def test_header_loses_only_its_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /models/x.spice\n.temp 25\n.param vdd=1.8\n")
    text = benches.signed_off_header(str(header), 1.8)
    assert ".param vdd" not in text and ".temp 25" in text
    with pytest.raises(benches.BenchError, match="sets vdd"):
        benches.signed_off_header(str(header), 1.7)
    header.write_text(".temp 25\n")
    with pytest.raises(benches.BenchError, match="sets no vdd"):
        benches.signed_off_header(str(header), 1.8)


# stage bench

LAW = {"a": 18e-12, "b": 0.08, "c": 55e-12, "dv_min": 0.12, "dv_max": 0.55, "worst_pct": 1.0}


def law_at(dv):
    return LAW["a"] / (dv - LAW["b"]) ** 0.5 + LAW["c"]


def stage_ports(kept=("access",)):
    laws = {"access": {"loads": [1.7225e-15, 6.89e-15, 27.56e-15], "deltas": [-0.1e-9, 0.0, 0.3e-9],
                       "reference": 6.89e-15},
            "rise_transition": {"loads": [1.7225e-15, 6.89e-15, 27.56e-15], "deltas": [0.0, 0.0, 0.0],
                                "reference": 6.89e-15}}
    check = {figure: {"kept": figure in kept} for figure in laws}
    return {port: {"sense_law": LAW, "load_laws": laws, "stage_check": check} for port in ("0", "1")}


def early(port, dv, sense, moved=False, history="opposite"):
    return read_path.EarlyRead(port, history, 1.5e-9, dv, moved, sense)


def test_latch_law_hand_value():
    # a / sqrt(0.3 - 0.08) + c = 18 / 0.46904 + 55 = 93.376 ps
    rows = benches.latch_rows([early(0, 0.3, 93.376e-12), early(1, 0.3, 93.376e-12)], stage_ports())
    assert rows[0]["model"] == pytest.approx(93.376e-12, abs=0.001e-12)
    assert not any(row["miss"] for row in rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_latch_points_just_inside_and_past_the_bound(order):
    value = law_at(0.3)
    reads = [early(0, 0.3, value / 1.05), early(0, 0.3, value / 1.051)]
    rows = benches.latch_rows([reads[index] for index in order] + [early(1, 0.3, value)], stage_ports())
    misses = [row["miss"] for row in rows if row["port"] == "0"]
    assert sorted(misses) == [False, True]
    assert misses == [[False, True][index] for index in order]


def test_moved_or_out_of_range_reads_are_no_latch_points():
    rows = benches.latch_rows([early(0, 0.3, 50e-12, moved=True), early(0, 0.6, 80e-12), early(0, 0.3, law_at(0.3)),
                               early(1, 0.3, law_at(0.3))], stage_ports())
    assert [row["latch_point"] for row in rows] == [False, False, True, True]
    assert rows[0]["why"] == "dout had moved at EN" and "outside the fitted" in rows[1]["why"]


def test_port_without_latch_point_fails():
    with pytest.raises(benches.BenchError, match="port 1 has no latch point.*dout had moved"):
        benches.latch_rows([early(0, 0.3, law_at(0.3)), early(1, 0.3, 50e-12, moved=True)], stage_ports())
    with pytest.raises(benches.BenchError, match="port 1 has no latch point.*no early read"):
        benches.latch_rows([early(0, 0.3, law_at(0.3))], stage_ports())


def path_read(port, cload, access):
    return read_path.PathRead(port, 5e-12, cload, access, 1e-9, 2e-9, 0.3e-9, {}, True, 1.0, "opposite")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kept_load_laws_only_in_both_orders(order):
    # at 24 fF the access law adds 0.3 ns * (24 - 6.89) / (27.56 - 6.89) = 0.24833 ns to 2.0 ns
    reads = [path_read(0, 6.89e-15, 2.0e-9), path_read(0, 24e-15, 2.24833e-9),
             path_read(1, 6.89e-15, 2.0e-9), path_read(1, 24e-15, 2.5e-9)]
    rows = benches.load_rows([reads[index] for index in order] + reads[2:], stage_ports())
    assert [row["check"] for row in rows] == ["load access", "load access"]
    assert rows[0]["model"] == pytest.approx(2.24833e-9, abs=1e-14)
    assert [row["miss"] for row in rows] == [False, True]


def test_load_check_without_its_reads_fails():
    with pytest.raises(benches.BenchError, match="port 0: the load check needs"):
        benches.load_rows([path_read(1, 6.89e-15, 2e-9), path_read(1, 24e-15, 2e-9)], stage_ports())


def test_stage_figures_need_a_latch_point_on_every_port():
    rows = benches.latch_rows([early(0, 0.3, law_at(0.3)), early(1, 0.3, law_at(0.3) * 1.07)], stage_ports())
    with pytest.raises(benches.BenchError, match="port 2: no latch point"):
        benches.stage_figures(rows, ["0", "1", "2"])
    figures = benches.stage_figures(rows, ["0", "1"])
    assert (figures["stage_misses"], figures["stage_latch_points"]) == (1, 2)
    assert figures["stage_worst_pct"] == pytest.approx(100 * 0.07 / 1.07)


def test_kit_sense_needs_a_point_on_every_port():
    rows = benches.pair_rows([sense_stage.PairRead(0, 0.33, 0.3, 107e-12, 0.3, 100e-12)])
    with pytest.raises(benches.BenchError, match="port 1: the kit's sense amplifier was not compared"):
        benches.kit_sense_figures(rows, ["0", "1"])
    with pytest.raises(benches.BenchError, match="port 0"):
        benches.kit_sense_figures([], ["0"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kit_sense_just_inside_and_past_the_bound_in_both_orders(order):
    # the stage deck's EN to dout against the kit amplifier's 100 ps: 105 ps is on the 5% bound, 105.1 ps past it
    pairs = [sense_stage.PairRead(0, 0.33, 0.3, 105e-12, 0.3, 100e-12),
             sense_stage.PairRead(1, 0.33, 0.3, 105.1e-12, 0.3, 100e-12)]
    figures = benches.kit_sense_figures(benches.pair_rows([pairs[index] for index in order]), ["0", "1"])
    assert figures["kit_sense_misses"] == 1
    assert [row["miss"] for row in figures["rows"] if row["port"] == "1"] == [True]
    assert figures["kit_sense_worst_pct"] == pytest.approx(5.1)


# laws bench

def stage_read(cload, wl_to_dout, rise=1e-9):
    return sense_stage.SenseRead(1.7e-9, cload, True, 6.8e-9, 1.0, True, True, -0.2e-9, wl_to_dout, rise, 1e-9,
                                 0.3e-9, "opposite")


def law_entry(kept_rise):
    flat = {"loads": [1.7225e-15, 6.89e-15, 27.56e-15], "deltas": [0.0, 0.0, 0.0], "reference": 6.89e-15}
    check = {figure: {"kept": True} for figure in ("access", "rise_transition", "reset", "fall_transition")}
    check["rise_transition"]["kept"] = kept_rise
    return {"sense_law": LAW, "load_laws": {figure: flat for figure in check}, "stage_check": check}


@pytest.mark.parametrize("kept_rise, counted", [(True, 1), (False, 0)])
def test_a_left_out_load_law_is_shown_but_not_counted(kept_rise, counted):
    # the flat laws predict the reference read's 700 ps access and 1 ns rise; the rise at 24 fF is 1.2 ns
    rows = benches.law_rows("0", law_entry(kept_rise), [], stage_read(6.89e-15, 700e-12),
                            [stage_read(24e-15, 700e-12, rise=1.2e-9)])
    misses = [row for row in rows if row["miss"]]
    assert [row["law"] for row in misses] == ["load rise_transition"]
    assert sum(row["miss"] for row in rows if not row["left_out"]) == counted
    assert misses[0]["model"] == pytest.approx(1e-9) and misses[0]["ngspice"] == pytest.approx(1.2e-9)


def test_only_left_out_load_laws_is_no_load_point():
    entry = law_entry(False)
    for figure in entry["stage_check"]:
        entry["stage_check"][figure]["kept"] = False
    rows = benches.law_rows("0", entry, [], stage_read(6.89e-15, 700e-12), [stage_read(24e-15, 700e-12)])
    with pytest.raises(benches.BenchError, match="port 0: no sense law point"):
        benches.check_counts(rows, ["0"])
    rows.append({"port": "0", "law": "sense", "left_out": False})
    with pytest.raises(benches.BenchError, match="port 0: no load law point"):
        benches.check_counts(rows, ["0"])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_law_checks_take_the_ends_of_the_held_out_sense_points_and_the_last_load(order):
    held = [{"tdelay": 0.4e-9 + index * 0.1e-9, "cload": 6.89e-15, "dv": 0.2 + index * 0.1} for index in range(3)]
    entry = {"sense_held": [held[index] for index in order], "law_delay": 1.7e-9,
             "load_checks": [{"cload": cload} for cload in (24.115e-15, 2.58e-15, 24.115e-15, 9.47e-15)]}
    sense, loads = benches.law_checks(entry)
    assert sense == [(0.4e-9, 6.89e-15), (0.6e-9, 6.89e-15)]
    assert loads == [(1.7e-9, 6.89e-15), (1.7e-9, 24.115e-15)]


@pytest.mark.parametrize("emptied", ["sense_held", "load_checks"])
def test_law_checks_without_held_out_points_fail(emptied):
    entry = {"sense_held": [{"tdelay": 0.4e-9, "cload": 6.89e-15, "dv": 0.2}], "law_delay": 1.7e-9,
             "load_checks": [{"cload": 24e-15}], emptied: []}
    with pytest.raises(benches.BenchError, match="no held-out"):
        benches.law_checks(entry)


# setup and hold against the path deck

def centre_row(bus, port, kind, edge, path, spread=0.0):
    return {"port": port, "bus": bus, "kind": kind, "edge": edge, "slice": path, "path": path, "spread": spread}


def constraint_table(centre):
    return Table((0.00125, 0.005, 0.04), (0.00125, 0.005, 0.04), [[centre + 0.01] * 3, [0.0, centre, 0.0],
                                                                  [centre - 0.01] * 3])


@pytest.mark.parametrize("worse_first", [True, False])
def test_constraint_worst_is_taken_in_either_order_and_by_hand(worse_first):
    from edgeaccess.liberty import Constraint
    written = [Constraint("addr0", "clk0", "setup_rising", {"rise_constraint": constraint_table(-0.2208),
                                                            "fall_constraint": constraint_table(-0.1842)})]
    rows = [centre_row("addr0", 0, "setup", "rise", -223.34e-12, 2.25e-12),
            centre_row("addr0", 0, "setup", "fall", -186.93e-12)]
    if not worse_first:
        rows.reverse()
    figures = sequential.compare_constraints(written, rows)
    # 220.80 against 223.34 is 2.54 ps; 184.20 against 186.93 is 2.73 ps
    assert figures["constraint_worst_ps"] == pytest.approx(2.73, abs=1e-9)
    assert figures["constraint_spread_ps"] == pytest.approx(2.25)


def test_constraint_with_rise_and_fall_swapped_is_far_off():
    from edgeaccess.liberty import Constraint
    written = [Constraint("addr0", "clk0", "setup_rising", {"rise_constraint": constraint_table(-0.1842),
                                                            "fall_constraint": constraint_table(-0.2208)})]
    rows = [centre_row("addr0", 0, "setup", "rise", -223.34e-12), centre_row("addr0", 0, "setup", "fall", -186.93e-12)]
    assert sequential.compare_constraints(written, rows)["constraint_worst_ps"] > 30


@pytest.mark.parametrize("difference, kept", [(4.25e-12, True), (-4.25e-12, True), (4.26e-12, False),
                                               (-4.26e-12, False)])
def test_a_constraint_just_past_the_bound_is_left_out(difference, kept):
    row = dict(centre_row("addr0", 0, "setup", "rise", -223.34e-12), slice=-223.34e-12 + difference)
    assert sequential.misses(row) is not kept


def constraint_record(rise_slice, fall_slice):
    """A one-bus record over the whole grid whose centre rows give the slice these figures against -220 ps."""
    cases = []
    for edge, centre in (("rise", rise_slice), ("fall", fall_slice)):
        for clock in sequential.SLEWS:
            for data in sequential.SLEWS:
                entry = {"port": 0, "kind": "setup", "edge": edge, "clock_slew": clock, "data_slew": data,
                         "buses": {"addr0": {"worst": centre if (clock, data) == sequential.CENTRE else -0.2e-9}}}
                if (clock, data) == sequential.CENTRE:
                    entry["path"] = {"addr0[0]": -220e-12, "addr0[1]": -220e-12}
                cases.append(entry)
    return {"cases": cases}


@pytest.mark.parametrize("rise_first", [True, False])
def test_the_table_past_the_bound_is_left_out_and_the_other_kept(rise_first):
    # rise 5.00 ps from the path deck, fall 1.00 ps, in either order of the record's cases
    record = constraint_record(-215e-12, -221e-12)
    if not rise_first:
        record["cases"].reverse()
    written = sequential.liberty_constraints(record)
    assert [(item.key, sorted(item.tables)) for item in written] == [
        (("addr0", "clk0", "setup_rising"), ["fall_constraint"])]
    figures = sequential.compare_constraints(written, sequential.centre_figures(record))
    assert figures["constraint_left_out"] == 1 and figures["constraint_points"] == 1
    assert figures["constraint_worst_ps"] == pytest.approx(1.0)
    assert [row.split()[0] for row in sequential.pending_rows("tt_025C_1v80", {"centre": sequential.centre_figures(
        record)})] == ["plan:setup-hold:tt_025C_1v80/addr0/clk0/setup_rising/rise_constraint"]
    notes = " ".join(sequential.library_notes(sequential.left_out(record)))
    assert "rise_constraint of setup_rising on addr0 from clk0 (+5.00 ps)" in notes


@pytest.mark.parametrize("kind, difference, expected", [("setup", 5e-12, "pessimistic"), ("setup", -5e-12, "optimistic"),
                                                     ("hold", 5e-12, "optimistic"), ("hold", -5e-12, "pessimistic")])
def test_the_side_of_a_slice_figure(kind, difference, expected):
    # a setup of -201 ps on the slice against -206 ps on the path deck asks for the data 5 ps sooner
    row = dict(centre_row("addr0", 0, kind, "rise", -206e-12), slice=-206e-12 + difference)
    assert sequential.side(row) == expected


def test_a_bus_with_both_tables_past_the_bound_has_no_group():
    assert sequential.liberty_constraints(constraint_record(-215e-12, -226e-12)) == []


def test_a_written_table_past_the_bound_still_fails_the_bench():
    # the library holds the rise table that the record's centre leaves out: it is compared, not skipped
    record = constraint_record(-215e-12, -221e-12)
    written = sequential.liberty_constraints(constraint_record(-221e-12, -221e-12))
    written[0].tables["rise_constraint"] = constraint_table(-0.215)
    assert sequential.compare_constraints(written, sequential.centre_figures(record))["constraint_worst_ps"] == \
        pytest.approx(5.0)


def test_the_bound_is_the_locked_limit_of_the_spec_row():
    import tomllib
    root = Path(__file__).resolve().parents[1]
    limits = tomllib.loads((root / "signoff" / "edgeaccess.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "constraint_worst_ps")
    assert row["max"] == sequential.BOUND_PS


COMMITTED_CONSTRAINTS = sorted((Path(__file__).resolve().parents[1] / "results").glob("*/*/model.json"))


@pytest.mark.parametrize("source", COMMITTED_CONSTRAINTS, ids=lambda path: path.parent.name)
def test_left_out_constraints_stand_on_the_pending_list(source):
    root = Path(__file__).resolve().parents[1]
    model = json.loads(source.read_text())
    expected = sequential.pending_rows(model["corner"], model[sequential.NAME]) if model.get(sequential.NAME) else []
    listed = [line for line in (root / "signoff" / "pending").read_text().splitlines()
              if line.startswith(f"plan:setup-hold:{model['corner']}/")]
    assert sorted(listed) == sorted(expected)


def test_constraint_missing_from_the_library_fails():
    from edgeaccess.liberty import Constraint
    written = [Constraint("addr0", "clk0", "setup_rising", {"rise_constraint": constraint_table(-0.2208)})]
    with pytest.raises(benches.BenchError, match="no fall_constraint of setup_rising on addr0"):
        sequential.compare_constraints(written, [centre_row("addr0", 0, "setup", "fall", -186.93e-12)])
    with pytest.raises(benches.BenchError, match="no constraint was compared"):
        sequential.compare_constraints(written, [])


# runs shared between benches

def test_the_benches_reference_point_makes_one_job_for_all_three(tmp_path):
    from edgeaccess import flow, model
    from edgeaccess.header import Corner

    setup = flow.Setup("sky130_sram_1kbyte_1rw1r_32x256_8", Corner.parse("tt_025C_1v80"), root=tmp_path)
    slew, load = benches.TABLE_CHECKS[0]
    table_job, _ = read_path.path_job(setup, read_path.table_read(setup, slew * 1e-9, load * 1e-12, "opposite"))
    sense_job, _ = read_path.path_job(setup, read_path.table_read(setup, *benches.SENSE_POINT, "opposite"))
    stage_job, _ = read_path.path_job(setup, read_path.table_read(setup, model.SLEWS_NS[1] * 1e-9, flow.C_REF,
                                                                  "opposite"))
    assert table_job.deck == sense_job.deck == stage_job.deck
    assert table_job.points == sense_job.points == stage_job.points

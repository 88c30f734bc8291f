import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from edgeaccess import flow, full_read, kit, model, read_path, records, report, slicer
from edgeaccess.header import Corner
from edgeaccess.read_path import PathRead

ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
FACTS = kit.MACROS[MACRO]
RECORD = ROOT / "results" / MACRO / CORNER / "fullread.json"


def path_read(port, access, reset, slew=5e-12, cload=6.89e-15):
    return PathRead(port, slew, cload, access, 1.1e-9, reset, 0.35e-9, {"clk_fall": 0.0}, True, 1.0)


class Calculator:
    """A port model that states fixed figures."""

    def __init__(self, values):
        self.values = values

    def value(self, figure, slew, cload):
        return self.values[figure]


def found(full: dict[tuple, tuple[float, float]], path=None):
    """(slew, load) -> {port: (access, reset)} as the reads of the full and path decks."""
    reads = {}
    for deck, figures in (("full", full), ("path", path or full)):
        for (slew, cload), ports in figures.items():
            reads[(slew, cload, deck)] = [path_read(port, *values, slew, cload) for port, values in ports.items()]
    return reads


GRID, OFF = full_read.POINTS


# comparison

def test_calculator_against_the_whole_macro_by_hand():
    # 2.2 ns against 2.0 ns is +10.0%; 1.9 ns against 2.0 ns is -5.0%
    reads = found({GRID: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}})
    models = {0: Calculator({"access": 2.2e-9, "reset": 1.9e-9}), 1: Calculator({"access": 2.0e-9, "reset": 2.0e-9})}
    figures = full_read.compare(reads, models)
    assert figures["fullread_worst_pct"] == pytest.approx(10.0)
    rows = {(row["port"], row["figure"], row["slew"]): row for row in figures["rows"]}
    assert rows[(0, "access", GRID[0])]["calculator_pct"] == pytest.approx(10.0)
    assert rows[(0, "reset", GRID[0])]["calculator_pct"] == pytest.approx(-5.0)
    assert figures["fullread_points"] == 8


def test_whole_macro_rows_reach_the_histograms_by_hand():
    # the calculator's 2.2 ns against the whole macro's 2.0 ns is +10.0%, the path deck's 2.1 ns +5.0%, and a
    # transition, which the gate does not compare, has a path-deck row only
    reads = found({GRID: {0: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9)}},
                  {GRID: {0: (2.1e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9)}})
    rows = full_read.compare(reads, {0: Calculator({"access": 2.2e-9, "reset": 2.0e-9})})["rows"]
    errors = {(row["figure"], row["point"]): row["error"]
              for row in report.unseen_errors({"ports": {}, "fullread": {"rows": rows}})}
    assert errors[("calculator against the whole macro, access", "5 ps, 6.89 fF")] == pytest.approx(10.0)
    assert errors[("path deck against the whole macro, access", "5 ps, 6.89 fF")] == pytest.approx(5.0)
    assert errors[("path deck against the whole macro, access", "20 ps, 18 fF")] == pytest.approx(0.0)
    assert ("calculator against the whole macro, rise_transition", "5 ps, 6.89 fF") not in errors
    assert len(errors) == 2 * (2 + 4)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_is_taken_over_ports_and_points_in_either_order(worse_first):
    small, large = (2.04e-9, 2.0e-9), (2.16e-9, 2.0e-9)
    first, second = (large, small) if worse_first else (small, large)
    reads = found({GRID: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}})
    models = {0: Calculator({"access": first[0], "reset": first[1]}),
              1: Calculator({"access": second[0], "reset": second[1]})}
    assert full_read.compare(reads, models)["fullread_worst_pct"] == pytest.approx(8.0)


@pytest.mark.parametrize("worse_first", [True, False])
def test_path_deck_worst_is_taken_in_either_order(worse_first):
    full = {GRID: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}}
    far, near = (2.0e-9, 2.14e-9), (2.0e-9, 2.02e-9)
    path = {GRID: {0: far if worse_first else near, 1: (2.0e-9, 2.0e-9)},
            OFF: {0: near if worse_first else far, 1: (2.0e-9, 2.0e-9)}}
    models = {port: Calculator({"access": 2.0e-9, "reset": 2.0e-9}) for port in (0, 1)}
    figures = full_read.compare(found(full, path), models)
    assert figures["fullread_path_worst_pct"] == pytest.approx(7.0)
    assert figures["fullread_path_misses"] == 1
    assert figures["fullread_worst_pct"] == pytest.approx(0.0)


def test_a_row_just_past_the_gate_is_a_miss():
    reads = found({GRID: {0: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9)}})
    on = full_read.compare(reads, {0: Calculator({"access": 2.2e-9, "reset": 2.0e-9})})
    past = full_read.compare(reads, {0: Calculator({"access": 2.2002e-9, "reset": 2.0e-9})})
    assert not any(row["miss"] for row in on["rows"])
    assert sum(row["miss"] for row in past["rows"]) == 2


@pytest.mark.parametrize("deck", ["full", "path"])
def test_a_point_missing_a_port_fails(deck):
    reads = found({GRID: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9), 1: (2.0e-9, 2.0e-9)}})
    reads[(*OFF, deck)] = reads[(*OFF, deck)][:1]
    models = {port: Calculator({"access": 2.0e-9, "reset": 2.0e-9}) for port in (0, 1)}
    with pytest.raises(full_read.FullReadError, match=f"no {deck}-deck read of port 1"):
        full_read.compare(reads, models)


def test_no_calculator_figure_compared_fails():
    reads = found({GRID: {0: (2.0e-9, 2.0e-9)}, OFF: {0: (2.0e-9, 2.0e-9)}})
    with pytest.raises(full_read.FullReadError, match="no calculator figure was compared"):
        full_read.compare(reads, {})


# the deck

@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


def test_reference_reads_move_row_column_select_and_bit(setup):
    views = setup.views
    tables = read_path.path_reads(views.words, views.mux)
    for ours, theirs in zip(FACTS.reference_words, tables):
        assert slicer.row_of(ours, views.mux) != slicer.row_of(theirs, views.mux)
        assert ours % views.mux != theirs % views.mux
    assert FACTS.reference_bit != 0


def test_full_deck_is_the_uncut_macro_with_every_cell_set(setup):
    stimulus = replace(read_path.table_read(setup, *GRID, "opposite"), addresses=FACTS.reference_words,
                       bit=FACTS.reference_bit, whole=True)
    job, deck = read_path.path_job(setup, stimulus)
    assert job.deck.startswith("* edgeaccess full deck:")
    assert slicer.CUT not in job.deck
    assert deck.devices == 143910
    assert len(re.findall(r"(?m)^\.ic ", job.deck)) == 128 * 64
    # the measured row holds 1 at the read column, the history row 0 after the opposite data
    array = "xmacro.xbank0.xbitcell_array.xbitcell_array"
    assert f".ic v({array}.xbit_r100_c43.q)={{supply}}" in job.deck
    assert f".ic v({array}.xbit_r60_c43.q_bar)={{supply}}" in job.deck
    assert deck.probes["dout"] == "dout0_21" and deck.probes["wl"] == "xmacro.xbank0.wl_0_100"
    again, _ = read_path.path_job(setup, stimulus)
    assert again.deck == job.deck and again.label == job.label


def test_path_deck_at_the_reference_address_is_cut(setup):
    stimulus = replace(read_path.table_read(setup, *OFF, "same"), addresses=FACTS.reference_words, bit=FACTS.reference_bit)
    job, deck = read_path.path_job(setup, stimulus)
    assert job.deck.startswith("* edgeaccess path deck:")
    assert deck.devices < 20000
    assert job.label == "path at 201 bit 21 slew 20ps load 18fF after same"


# the committed record

def test_committed_record_keys_match_and_both_ports_are_read():
    record = full_read.check_record(RECORD, MACRO, CORNER)
    found_reads = full_read.replayed_reads(MACRO, CORNER, record, str(RECORD))
    assert sorted(found_reads) == sorted((*point, deck) for point in full_read.POINTS for deck in ("full", "path"))
    assert all([read.port for read in reads] == [0, 1] for reads in found_reads.values())


def stale_copy(tmp_path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path = tmp_path / "fullread.json"
    path.write_text(json.dumps(record))
    return full_read.check_record(path, MACRO, CORNER), str(path)


def test_a_record_whose_deck_changed_fails(tmp_path):
    def change(record):
        record["runs"][0]["key"] = "0" * 64
    record, source = stale_copy(tmp_path, change)
    with pytest.raises(records.RecordError, match="is stale"):
        full_read.replayed_reads(MACRO, CORNER, record, source)


def test_a_record_whose_deck_template_changed_fails(tmp_path, monkeypatch):
    templates = tmp_path / "decks"
    shutil.copytree(flow.DECKS, templates)
    text = (templates / "path_read.sp").read_text()
    (templates / "path_read.sp").write_text(text.replace("* supplies", "* supplied", 1))
    monkeypatch.setattr(flow, "DECKS", templates)
    record = full_read.check_record(RECORD, MACRO, CORNER)
    with pytest.raises(records.RecordError, match="full at 201 bit 21 .* is stale: its deck changed"):
        full_read.replayed_reads(MACRO, CORNER, record, str(RECORD))


def test_a_record_missing_a_port_fails(tmp_path):
    def change(record):
        for run in record["runs"]:
            if run["run"].startswith("full") and "18fF" in run["run"]:
                run["reads"] = [read for read in run["reads"] if read["port"] == 0]
    record, source = stale_copy(tmp_path, change)
    found_reads = full_read.replayed_reads(MACRO, CORNER, record, source)
    result = records.load_result(ROOT / "results" / MACRO / CORNER / "model.json", MACRO, CORNER)
    models = {model.port: model for model in model.port_models(result)}
    with pytest.raises(full_read.FullReadError, match="no full-deck read of port 1 at 20 ps, 18 fF"):
        full_read.compare(found_reads, models)


def test_a_record_missing_a_run_fails(tmp_path):
    def change(record):
        record["runs"] = record["runs"][1:]
    record, source = stale_copy(tmp_path, change)
    with pytest.raises(records.RecordError, match="no committed run has this name"):
        full_read.replayed_reads(MACRO, CORNER, record, source)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("runs"), "has no runs"),
    (lambda record: record.update(corner="ss_100C_1v60"), "holds .* ss_100C_1v60"),
    (lambda record: record.update(bit=0), "reads words"),
    (lambda record: record.update(points=[[5e-12, 6.89e-15]]), "holds the points"),
    (lambda record: record["runs"][2].pop("cpu_seconds"), "gives no CPU seconds"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    with pytest.raises(full_read.FullReadError, match=message):
        stale_copy(tmp_path, change)


def test_a_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(full_read.FullReadError, match="is missing"):
        full_read.check_record(tmp_path / "fullread.json", MACRO, CORNER)
    (tmp_path / "fullread.json").write_text("{ not json")
    with pytest.raises(full_read.FullReadError, match="is not JSON"):
        full_read.check_record(tmp_path / "fullread.json", MACRO, CORNER)


@pytest.mark.parametrize("source", sorted((ROOT / "results" / MACRO).glob("*/fullread.json")),
                         ids=lambda path: path.parent.name)
def test_a_cut_miss_stands_on_the_pending_list_with_its_figure(source):
    corner = source.parent.name
    rows = records.load_result(source.with_name("model.json"), MACRO, corner)["fullread"]["rows"]
    misses = [row for row in rows if row["cut_miss"]]
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in pending if line.startswith(f"plan:fullread:{corner}/cut ")]
    if misses:
        [row] = listed
        worst = max(misses, key=lambda miss: abs(miss["path_pct"]))
        assert f"{worst['path_pct']:+.1f}%" in row
        assert all(miss["figure"] in row for miss in misses)
    else:
        assert not listed, "the pending list holds a cut miss that no longer misses"


def test_a_record_that_is_not_an_object_fails(tmp_path):
    (tmp_path / "fullread.json").write_text("[1, 2]\n")
    with pytest.raises(full_read.FullReadError, match="is not a JSON object"):
        full_read.check_record(tmp_path / "fullread.json", MACRO, CORNER)

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edgeaccess import build, figures, flow, folders, model, read_path, records, report, runs, sense, sense_stage
from edgeaccess.header import Corner

ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
SAMPLE = ROOT / "results" / MACRO / CORNER
LIBRARY = folders.library_name(MACRO, CORNER)

PATH_READ = {"port": 0, "slew": 5e-12, "cload": 6.89e-15, "access": 2.074e-9, "rise_transition": 1.127e-9,
             "reset": 1.985e-9, "fall_transition": 0.35e-9, "before_en": True, "dv": 1.057,
             "timeline": {"clk_fall": 0.0, "dout": 2.074e-9, "s_en": 2.672e-9}}
SENSE_READ = {"tdelay": 3.5e-10, "cload": 6.89e-15, "resolved": True, "en": 4.28e-9, "dv": 0.1156,
              "before_en": False, "moved": False, "sense": 1.473e-10, "wl_to_dout": 4.973e-10,
              "rise_transition": 1.057e-10, "reset": 1.0014e-9, "fall_transition": 3.775e-10}


# fresh reads against committed ones

@pytest.mark.parametrize("kind, read, figure", [("path", PATH_READ, "access"), ("path", PATH_READ, "fall_transition"),
                                                ("sense", SENSE_READ, "sense"), ("sense", SENSE_READ, "en")])
@pytest.mark.parametrize("sign", [1, -1])
def test_fresh_tolerance_is_half_a_picosecond(kind, read, figure, sign):
    inside = dict(read, **{figure: read[figure] + sign * 0.49e-12})
    outside = dict(read, **{figure: read[figure] + sign * 0.51e-12})
    assert records.compare_read(kind, read, inside) == []
    [difference] = records.compare_read(kind, read, outside)
    assert figure in difference and f"{sign * 0.51:+.3f} ps" in difference


def test_fresh_timeline_and_flags_are_compared():
    moved = dict(PATH_READ, timeline=dict(PATH_READ["timeline"], s_en=PATH_READ["timeline"]["s_en"] + 0.6e-12))
    assert "timeline s_en" in records.compare_read("path", PATH_READ, moved)[0]
    flipped = dict(SENSE_READ, moved=True)
    assert "moved" in records.compare_read("sense", SENSE_READ, flipped)[0]
    failed = {"tdelay": 3.5e-10, "cload": 6.89e-15, "resolved": False, "en": 4.28e-9, "dv": 0.01}
    assert records.compare_read("sense", failed, dict(failed)) == []
    assert records.compare_read("sense", failed, SENSE_READ)


# replay of committed runs

def committed_run(job, point, reads, kind="path"):
    parts = runs.point_records(job, ["set ngbehavior=hsa"], "ngspice-45")[point]
    return records.record(job, point, parts, kind, reads)


def small_job(resistance="1k", label="rc"):
    deck = f"* rc\nv1 in 0 1\nr1 in out {resistance}\nc1 out 0 1p\n.end\n"
    return runs.Job(deck, [runs.Point(["tran 1p 1n"], ["v(out)"])], item=label)


def test_replay_returns_committed_reads_by_key():
    job = small_job()
    run = committed_run(job, 0, [SENSE_READ], "sense")
    replay = records.Replay([run], "model.json")
    parts = runs.point_records(job, ["set ngbehavior=hsa"], "ngspice-45")
    [[read]] = replay.take(job, parts, "sense", sense_stage.SenseRead, None)
    assert read == sense_stage.SenseRead(**SENSE_READ)
    assert replay.used == [run] and replay.unused() == []


def test_strict_replay_refuses_a_stale_key():
    run = committed_run(small_job("1k"), 0, [SENSE_READ], "sense")
    changed = small_job("2k")
    parts = runs.point_records(changed, ["set ngbehavior=hsa"], "ngspice-45")
    with pytest.raises(records.RecordError, match="run 'rc #0' is stale: its deck changed"):
        records.Replay([run], "model.json").take(changed, parts, "sense", sense_stage.SenseRead, None)
    loose = records.Replay([run], "model.json", strict=False)
    loose.take(changed, parts, "sense", sense_stage.SenseRead, None)
    assert len(loose.stale) == 1 and "deck changed" in loose.stale[0]


def test_replay_names_other_changed_parts():
    job = small_job()
    run = committed_run(job, 0, [SENSE_READ], "sense")
    parts = runs.point_records(job, ["set ngbehavior=hsa"], "ngspice-46")
    with pytest.raises(records.RecordError, match="its version changed"):
        records.Replay([run], "model.json").take(job, parts, "sense", sense_stage.SenseRead, None)


def test_replay_of_an_unknown_run_fails_even_when_loose():
    run = committed_run(small_job(), 0, [SENSE_READ], "sense")
    other = small_job("2k", label="other")
    parts = runs.point_records(other, ["set ngbehavior=hsa"], "ngspice-45")
    with pytest.raises(records.RecordError, match="no committed run has this name"):
        records.Replay([run], "model.json", strict=False).take(other, parts, "sense", sense_stage.SenseRead, None)


def test_unused_committed_run_is_named():
    replay = records.Replay([committed_run(small_job(), 0, [SENSE_READ], "sense")], "model.json")
    assert replay.unused() == ["model.json: run 'rc #0' is no longer asked for"]


def test_read_of_the_wrong_type_fails():
    run = committed_run(small_job(), 0, [SENSE_READ], "sense")
    with pytest.raises(records.RecordError, match="not path"):
        records.reads_of(run, "path", read_path.PathRead)
    run["reads"] = [{"tdelay": 1.0}]
    with pytest.raises(records.RecordError, match="does not fit sense"):
        records.reads_of(run, "sense", sense_stage.SenseRead)


# deck keys of the path deck

@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


def test_one_character_in_a_deck_template_makes_the_run_stale(setup, tmp_path, monkeypatch):
    job, _ = read_path.path_job(setup, read_path.table_read(setup, 5e-12, flow.C_REF, "opposite"))
    parts = runs.point_records(job, setup.spinit, setup.version)[0]
    committed = [records.record(job, 0, parts, "path", [PATH_READ, dict(PATH_READ, port=1)])]
    same, _ = read_path.path_job(setup, read_path.table_read(setup, 5e-12, flow.C_REF, "same"))
    same_parts = runs.point_records(same, setup.spinit, setup.version)[0]
    committed.append(records.record(same, 0, same_parts, "path", [PATH_READ, dict(PATH_READ, port=1)]))

    setup.replay = records.Replay(committed, "model.json", strict=False)
    read_path.path_points(setup, [(5e-12, flow.C_REF)])
    assert setup.replay.stale == []

    templates = tmp_path / "decks"
    shutil.copytree(flow.DECKS, templates)
    text = (templates / "path_read.sp").read_text()
    (templates / "path_read.sp").write_text(text.replace("* supplies", "* supplied", 1))
    monkeypatch.setattr(flow, "DECKS", templates)
    setup.replay = records.Replay(committed, "model.json", strict=False)
    read_path.path_points(setup, [(5e-12, flow.C_REF)])
    stale = setup.replay.stale[0]
    assert len(setup.replay.stale) == 2
    assert "run 'path slew 5ps load 6.89fF after opposite #0' is stale: its deck changed" in stale
    setup.replay = None


def test_a_reused_run_is_not_simulated_and_keeps_its_record(setup, monkeypatch):
    built = [read_path.path_job(setup, read_path.table_read(setup, slew, flow.C_REF, "opposite"))
             for slew in (5e-12, 40e-12)]
    parts = runs.point_records(built[0][0], setup.spinit, setup.version)[0]
    committed = records.record(built[0][0], 0, parts, "path", [PATH_READ, dict(PATH_READ, port=1)])
    simulated = []

    def run(jobs, cache_dir=None):
        simulated.extend(job.label for job in jobs)
        return [[{"time": None}] for _ in jobs]

    monkeypatch.setattr(setup, "run", run)
    monkeypatch.setattr(setup, "reuse", {parts["key"]: committed})
    monkeypatch.setattr(setup, "records", [])
    found = setup.measure([job for job, _ in built], "path", read_path.PathRead,
                          lambda index, point, wave: ["simulated"])
    assert simulated == ["path slew 40ps load 6.89fF after opposite"]
    assert found[0] == [[read_path.PathRead(**PATH_READ), read_path.PathRead(**dict(PATH_READ, port=1))]]
    assert found[1] == [["simulated"]]
    assert setup.records[0] is committed and setup.records[1]["run"] == "path slew 40ps load 6.89fF after opposite #0"


def test_a_stale_key_in_a_pair_record_is_named():
    expected = [{"run": "a #0", "key": "1" * 64, "deck": "d"}, {"run": "b #0", "key": "2" * 64, "deck": "d"}]
    lines = records.stale_runs(expected, [["a #0", "1" * 64], ["b #0", "3" * 64]], "period.json")
    assert lines == ["period.json: run 'b #0' is stale: its key differs from the one the current code and kit give "
                     "(the record keeps keys only)"]
    assert records.stale_runs(expected, [["a #0", "1" * 64]], "period.json") == [
        "period.json: run 'b #0' is not in the record"]


def test_an_edited_key_in_a_whole_run_record_is_named():
    fresh = {"run": "a #0", "key": "1" * 64, **dict.fromkeys(records.KEY_PARTS, "x")}
    edited = dict(fresh, key="1" * 63 + "0")
    assert records.stale_runs([fresh], [edited], "fullread.json") == [
        "fullread.json: run 'a #0' is stale: its key does not match its own parts, so the record was edited"]
    moved = dict(edited, deck="y")
    assert "its deck changed" in records.stale_runs([fresh], [moved], "fullread.json")[0]


@pytest.mark.parametrize("value, kind, fits", [
    (3, "whole number", True), (3.0, "whole number", False), (True, "whole number", False), (True, "number", False),
    (2.5, "number", True), ("2.5", "number", False), ({}, "object", True), ([], "object", False),
    ([], "list", True), ("runs", "list", False), ("x", "string", True), (None, "string", False),
])
def test_check_type_names_the_field(value, kind, fits):
    if fits:
        assert records.check_type(value, kind, "f.json: x", records.RecordError) == value
    else:
        with pytest.raises(records.RecordError, match=f"^f.json: x is .*, not an? {kind}$"):
            records.check_type(value, kind, "f.json: x", records.RecordError)


@pytest.mark.parametrize("runs_value, message", [
    ([], "runs is empty"), ([["a #0"]], r"runs\[0\] is .* not a \[name, key\] pair"),
    ([["a #0", 5]], "not a \\[name, key\\] pair"), ([{"run": "a #0"}], "run 'a #0' lacks type, key, reads, deck"),
])
def test_garbled_runs_fail(runs_value, message):
    with pytest.raises(records.RecordError, match=message):
        records.check_runs({"runs": runs_value}, Path("f.json"), records.RecordError)


@pytest.mark.parametrize("value, hint, problem", [
    (1.5, float, None), (2, float, None), ("1.5", float, "x is \"1.5\", not a number"),
    (True, float, "x is true, not a number"), (None, float, "x is null, not a number"), (None, float | None, None),
    ("a", float | None, "x is \"a\", not a number"), (3, int, None), (3.0, int, "x is 3.0, not a whole number"),
    (False, bool, None), (0, bool, "x is 0, not a boolean"), ({"a": 1.0}, dict[str, float], None),
    ({"a": "1"}, dict[str, float], "x.a is \"1\", not a number"), ([["rise", "fall"]], tuple[tuple[str, str], ...], None),
    ([["rise"]], tuple[tuple[str, str], ...], "x\\[0\\] holds 1 items, not 2"),
    ([1.0, None], tuple[float | None, ...], None), ([1.0, "n"], tuple[float | None, ...], "x\\[1\\] is \"n\""),
    ("tran", list[str], "x is \"tran\", not a list"), ([["a"], "b"], list[list[str]], "x\\[1\\] is \"b\", not a list"),
])
def test_a_field_is_checked_against_its_hint(value, hint, problem):
    if problem is None:
        records.check_value(value, hint, "x", records.RecordError)
    else:
        with pytest.raises(records.RecordError, match=f"^{problem}"):
            records.check_value(value, hint, "x", records.RecordError)


def whole_run(**changes):
    run = committed_run(small_job(), 0, [SENSE_READ], "sense")
    run.update(changes)
    return run


@pytest.mark.parametrize("run, problem", [
    (whole_run(), None), (whole_run(cpu_seconds=700.5), None),
    (whole_run(cpu_seconds="700"), "run 'rc #0' cpu_seconds is \"700\", not a number"),
    (whole_run(format="1"), "run 'rc #0' format is \"1\", not a whole number"),
    (whole_run(cached=True), "run 'rc #0' has cached, which no reader takes"),
    (whole_run(type="nokit"), "run 'rc #0' is of type 'nokit', which no reader takes"),
    (whole_run(reads=[dict(SENSE_READ, dv="0.1")]), "run 'rc #0' reads\\[0\\].dv is \"0.1\", not a number"),
    (whole_run(reads=[{"tdelay": 3.5e-10, "cload": 6.89e-15}]), "run 'rc #0' reads\\[0\\] lacks resolved"),
    (whole_run(reads=[{"tdelay": 3.5e-10, "cload": 6.89e-15, "resolved": False, "sense": None}]), None),
    (whole_run(run=5), "run '5' run is 5, not a string"),
])
def test_every_field_of_a_run_is_typed(run, problem):
    if problem is None:
        records.check_run_fields([run], "f.json", records.RecordError)
    else:
        with pytest.raises(records.RecordError, match=f"^f.json: {problem}"):
            records.check_run_fields([run], "f.json", records.RecordError)


@pytest.mark.parametrize("kind", sorted(records.READ_CLASSES))
def test_every_run_type_has_its_read_class(kind):
    found = records.read_class(kind, "f.json", records.RecordError)
    assert found.__name__ == records.READ_CLASSES[kind][1] and hasattr(found, "__dataclass_fields__")


# the committed sample

def test_refit_writes_the_committed_files_again(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    build.refit(MACRO, CORNER, tmp_path)
    for name in (LIBRARY, "model.json", "errors.md"):
        assert figures.compare(SAMPLE / name, tmp_path / name) == [], name


def test_fit_change_leaves_keys_alone_and_refit_differs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    original = sense.fit

    def shifted(dv, delay, floor=None):
        law = original(dv, delay, floor)
        return sense.SenseLaw(law.a * 1.1, law.b, law.c, law.dv_min, law.dv_max, law.worst_pct)

    monkeypatch.setattr(sense, "fit", shifted)
    assert build.keys(MACRO, CORNER) == 0
    assert "0 stale" in capsys.readouterr().out
    build.refit(MACRO, CORNER, tmp_path)
    assert figures.compare(SAMPLE / "errors.md", tmp_path / "errors.md")


def test_writer_change_is_caught_by_the_refit_comparison(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    original = model.arcs

    def swapped(models):
        return [arc.__class__(arc.bus, arc.related_pin, arc.timing_type, "positive_unate", arc.tables)
                for arc in original(models)]

    monkeypatch.setattr(model, "arcs", swapped)
    assert build.keys(MACRO, CORNER) == 0
    build.refit(MACRO, CORNER, tmp_path)
    assert figures.compare(SAMPLE / LIBRARY, tmp_path / LIBRARY)


def test_refit_refuses_a_stale_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    templates = tmp_path / "decks"
    shutil.copytree(flow.DECKS, templates)
    text = (templates / "sense_column.sp").read_text()
    (templates / "sense_column.sp").write_text(text + "* one more line\n")
    monkeypatch.setattr(flow, "DECKS", templates)
    with pytest.raises(records.RecordError, match="run 'sense p0 coarse points 0-2 after opposite #0' is stale: its deck changed"):
        build.refit(MACRO, CORNER, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("content, message", [(None, "missing"), ("{ not json", "not JSON"),
                                              ('{"ports": {}}', "lacks macro")])
def test_fresh_and_refit_need_a_whole_model(tmp_path, monkeypatch, content, message):
    monkeypatch.chdir(tmp_path)
    folder = folders.committed_folder(MACRO, CORNER)
    folder.mkdir(parents=True)
    if content is not None:
        (folder / "model.json").write_text(content)
    for command in (build.fresh, build.refit, build.keys):
        with pytest.raises(records.ResultError, match=message):
            command(MACRO, CORNER)


def test_fresh_sample_is_three_path_reads_and_six_sense_points():
    result = json.loads((SAMPLE / "model.json").read_text())
    chosen = [run for run in result["runs"] if build.in_fresh_sample(run["run"].rsplit(" #", 1)[0])]
    assert sorted(run["run"] for run in chosen) == [
        "path slew 1.25ps load 6.89fF after opposite #0", "path slew 40ps load 6.89fF after opposite #0",
        "path slew 5ps load 6.89fF after opposite #0",
        "sense p0 fine points 0-2 after opposite #0", "sense p0 fine points 0-2 after opposite #1",
        "sense p0 fine points 0-2 after opposite #2", "sense p1 fine points 0-2 after opposite #0",
        "sense p1 fine points 0-2 after opposite #1", "sense p1 fine points 0-2 after opposite #2"]


def test_workers_follow_the_cpu_affinity():
    result = subprocess.run(["taskset", "-c", "0", sys.executable, "-c",
                             "from edgeaccess.runs import default_cores; print(default_cores())"],
                            capture_output=True, text=True, env=dict(os.environ), check=True)
    assert result.stdout.strip() == "1"


@pytest.mark.parametrize("source", sorted((ROOT / "results").glob("*/*/model.json")), ids=lambda path: path.parent.name)
def test_left_out_stage_laws_stand_on_the_pending_list(source):
    result = json.loads(source.read_text())
    expected = report.left_out_laws(result)
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    listed = [line for line in pending if line.startswith(f"plan:stage-check:{result['corner']}/")]
    assert sorted(listed) == sorted(expected)

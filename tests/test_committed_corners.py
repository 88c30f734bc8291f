"""Committed corners, each test on a copy of one."""

import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from edgeaccess import build, cli, folders, liberty, period, records, registry, report

ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
FF = "ff_025C_1v80"
RESULTS = ROOT / "results" / MACRO
CORNERS = sorted(path.name for path in RESULTS.iterdir() if (path / "model.json").is_file())
LIBRARY = folders.library_name(MACRO, FF)


def corner_copy(tmp_path, monkeypatch, corner=FF) -> Path:
    monkeypatch.chdir(tmp_path)
    target = tmp_path / "results" / MACRO / corner
    shutil.copytree(RESULTS / corner, target)
    return target


def snapshot(folder: Path) -> dict:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def edit_json(path: Path, change) -> None:
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def refuses(capsys, *arguments, cause: str) -> str:
    assert cli.main(list(arguments)) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "Traceback" not in error, error
    assert cause in error, error
    return error


def refit_by_copy(macro, corner, out, source):
    """Stands in for the refit inside sample where the build folder is a refit's own output: it writes the same."""
    for path in source.parent.iterdir():
        if path.is_file():
            shutil.copyfile(path, Path(out) / path.name)


def comment(library: Path) -> str:
    text = library.read_text()
    return " ".join(line.lstrip(" */") for line in text[:text.index("*/")].splitlines())


# keys and refit

def test_keys_and_refit_check_the_check_point_keys(tmp_path, monkeypatch, capsys):
    target = corner_copy(tmp_path, monkeypatch)
    total = sum(len(json.loads(path.read_text())["runs"]) for path in (target / "checkpoints").glob("*.json"))
    path = target / "checkpoints" / "readpath.json"
    edited = {}

    def last_hex(content):
        run = content["runs"][-1]
        run["key"] = run["key"][:-1] + ("0" if run["key"][-1] != "0" else "1")
        edited["run"] = run["run"]

    edit_json(path, last_hex)
    assert cli.main(["keys", "--corner", FF]) == 1
    out = capsys.readouterr().out
    assert (f"checkpoints/readpath.json: run '{edited['run']}' is stale: its key does not match its own parts" in out
            and f"and {total} check-point runs regenerated, 1 stale" in out)
    refuses(capsys, "refit", "--corner", FF, cause=f"checkpoints/readpath.json: run '{edited['run']}' is stale")


def test_refit_without_the_readpath_check_points_writes_nothing(tmp_path, monkeypatch, capsys):
    target = corner_copy(tmp_path, monkeypatch)
    (target / "checkpoints" / "readpath.json").unlink()
    refuses(capsys, "refit", "--corner", FF,
            cause=f"checkpoints/readpath.json is missing; make it with `make checkpoints CORNER={FF} "
                  "CHECKPOINT_BENCHES=readpath`")
    assert not folders.out_folder(MACRO, FF).exists()


# sample keeps what the committed corner holds

def test_a_dropped_record_is_refused_unless_named_and_the_header_says_so(tmp_path, monkeypatch, capsys):
    target = corner_copy(tmp_path, monkeypatch)
    before = snapshot(target)
    committed = liberty.read_library(target / LIBRARY)
    (target / period.RECORD).unlink()
    assert cli.main(["keys", "--corner", FF]) == 1
    out = capsys.readouterr().out
    assert "model.json holds the figures of period.json, which is missing" in out
    assert "checkpoints/period.json: the period bench cannot build its runs here" in out and "2 stale" in out

    (target / "checkpoints" / period.RECORD).unlink()
    assert cli.main(["refit", "--corner", FF]) == 0
    built = folders.out_folder(MACRO, FF) / LIBRARY
    assert f"{FF} has no period.json, so the library states no minimum_period or min_pulse_width" in comment(built)
    lost = set(committed.groups()) - set(liberty.read_library(built).groups())
    assert lost == {f"clk{port}/{kind}" for port in (0, 1) for kind in period.GROUPS}

    monkeypatch.setattr(build, "refit", refit_by_copy)
    refuses(capsys, "sample", "--corner", FF, cause="model.json holds the figures of period.json, which neither")
    refuses(capsys, "sample", "--corner", FF, "--drop", "period.json", "--drop", "clk0/nokit",
            cause="--drop clk0/nokit names no record or Liberty group")
    assert snapshot(target) == {name: data for name, data in before.items()
                                if name not in (period.RECORD, f"checkpoints/{period.RECORD}")}

    assert cli.main(["sample", "--corner", FF, "--drop", "period.json"]) == 0
    assert "sample: period.json is left out, as --drop asks" in capsys.readouterr().out
    assert not (target / period.RECORD).exists() and liberty.read_library(target / LIBRARY).clock_checks == ()
    assert f"{FF} has no period.json" in comment(target / LIBRARY)


@pytest.fixture
def committed_ff(tmp_path, monkeypatch):
    target = corner_copy(tmp_path, monkeypatch)
    folders.out_folder(MACRO, FF).mkdir(parents=True)
    return target, liberty.read_library(target / LIBRARY)


def test_a_lost_liberty_group_is_refused_unless_named(committed_ff):
    target, library = committed_ff
    hold = next(item for item in library.constraints if item.timing_type == "hold_rising")
    fewer = replace(library, constraints=tuple(replace(item, tables={"fall_constraint": item.tables["fall_constraint"]})
                                               if item is hold else item for item in library.constraints))
    name = f"{hold.bus}/clk{hold.bus[-1]}/hold_rising/rise_constraint"
    with pytest.raises(records.ResultError, match=f"{LIBRARY} holds {name}, which the built Liberty lacks "
                                                  f"\\(1 in all\\); leave it out with `edgeaccess sample --drop {name}`"):
        build.check_kept(MACRO, FF, fewer, set())
    assert build.check_kept(MACRO, FF, fewer, {name}) == [name]
    assert build.check_kept(MACRO, FF, library, set()) == []
    inputs = replace(library, max_transitions={})
    with pytest.raises(records.ResultError, match="max_transition, which the built Liberty lacks \\(9 in all\\)"):
        build.check_kept(MACRO, FF, inputs, set())


def test_a_drop_that_loses_nothing_or_keeps_its_file_is_refused(committed_ff):
    target, library = committed_ff
    with pytest.raises(records.ResultError, match="--drop clk0/minimum_period names no record or Liberty group"):
        build.check_kept(MACRO, FF, library, {"clk0/minimum_period"})
    with pytest.raises(records.ResultError, match=f"--drop period.json, but results/{MACRO}/{FF}/period.json is there"):
        build.check_kept(MACRO, FF, library, {period.RECORD})


def without(library: liberty.Library, kinds) -> liberty.Library:
    return replace(library, constraints=tuple(item for item in library.constraints if item.timing_type not in kinds),
                   clock_checks=tuple(item for item in library.clock_checks if item.timing_type not in kinds),
                   pin_attributes={pin: {name: value for name, value in values.items() if name not in kinds}
                                   for pin, values in library.pin_attributes.items()},
                   max_transitions={} if "max_transition" in kinds else library.max_transitions)


@pytest.mark.parametrize("arc", registry.RECORD_ARCS, ids=lambda arc: arc.NAME)
def test_a_record_known_only_by_its_figures_is_refused_and_its_groups_go_with_it(committed_ff, arc):
    target, library = committed_ff
    (target / arc.RECORD).unlink()
    lacking = without(library, arc.GROUPS)
    with pytest.raises(records.ResultError, match=f"model.json holds the figures of {arc.RECORD}, which neither"):
        build.check_kept(MACRO, FF, lacking, set())
    assert build.check_kept(MACRO, FF, lacking, {arc.RECORD}) == [arc.RECORD]
    # the drop excuses its own record's groups only
    other = "clock_checks" if arc is not period else "constraints"
    with pytest.raises(records.ResultError, match="which the built Liberty lacks"):
        build.check_kept(MACRO, FF, replace(lacking, **{other: ()}), {arc.RECORD})


# the header comment

@pytest.mark.parametrize("corner", CORNERS)
def test_the_header_names_every_record_the_corner_lacks(corner):
    text = comment(RESULTS / corner / folders.library_name(MACRO, corner))
    for arc in registry.RECORD_ARCS:
        line = f"{corner} has no {arc.RECORD}, so {arc.UNCHECKED}."
        assert (line in text) == (not (RESULTS / corner / arc.RECORD).is_file()), (corner, arc.RECORD)


def test_the_notes_list_each_lacking_record_in_order():
    notes = " ".join(report.library_notes(FF, [], {}, {}, "the kit's X.lib", lacking=[period, registry.RECORD_ARCS[0]]))
    first, second = notes.index("has no period.json"), notes.index("has no constraints.json")
    assert first < second and "no setup or hold and no max_transition on the inputs" in notes
    assert "has no" not in " ".join(report.library_notes(FF, [], {}, {}, "the kit's X.lib"))


# a stopped sample

class Killed(BaseException):
    """Stands in for SIGKILL: nothing of the sample runs after it."""


@pytest.mark.parametrize("stop", ["before the first rename", "between the renames", "before the old one goes"])
def test_a_stopped_sample_leaves_the_corner_whole(tmp_path, monkeypatch, capsys, stop):
    target = corner_copy(tmp_path, monkeypatch)
    before = snapshot(target)
    source = folders.out_folder(MACRO, FF)
    source.mkdir(parents=True)
    for path in target.iterdir():
        if path.is_file():
            shutil.copyfile(path, source / path.name)
    with open(source / "errors.md", "a") as errors:
        errors.write("a line of the new sample\n")
    staged, retired = folders.staging(target)
    renames, removals = [], []
    original_rename, original_rmtree = Path.rename, shutil.rmtree

    def rename(self, to):
        renames.append(self)
        if (stop, len(renames)) in (("before the first rename", 1), ("between the renames", 2)):
            raise Killed
        return original_rename(self, to)

    def rmtree(path, *arguments, **keywords):
        if stop == "before the old one goes" and Path(path).resolve() == retired.resolve():
            raise Killed
        return original_rmtree(path, *arguments, **keywords)

    with monkeypatch.context() as patched:
        patched.setattr(build, "refit", refit_by_copy)
        patched.setattr(Path, "rename", rename)
        patched.setattr(shutil, "rmtree", rmtree)
        with pytest.raises(Killed):
            build.sample(MACRO, FF)
    assert staged.exists() == (stop != "before the old one goes")
    assert retired.exists() == (stop != "before the first rename")
    assert target.exists() == (stop != "between the renames")
    capsys.readouterr()

    if stop == "between the renames":
        assert snapshot(retired) == before
        assert cli.main(["refit", "--corner", FF]) == 0
        assert f"restored {target.relative_to(tmp_path)} from {retired.relative_to(tmp_path)}" in capsys.readouterr().out
    else:
        folders.committed_folder(MACRO, FF)
        assert "which a stopped sample left beside" in capsys.readouterr().out
    expected = before if stop != "before the old one goes" else snapshot(source) | {
        name: data for name, data in before.items() if name not in snapshot(source)}
    assert snapshot(target) == expected
    assert sorted(path.name for path in target.parent.iterdir()) == [FF]


# typed fields

def first_run(model: dict, kind: str, field: str) -> dict:
    return next(run for run in model["runs"] if run["type"] == kind and run["reads"][0].get(field) is not None)


@pytest.mark.parametrize("change, cause", [
    (lambda model: first_run(model, "sense", "sense")["reads"][0].update(sense="1.2.3e-10"),
     "reads[0].sense is \"1.2.3e-10\", not a number"),
    (lambda model: first_run(model, "sense", "resolved")["reads"][0].update(resolved=None),
     "reads[0].resolved is null, not a boolean"),
    (lambda model: first_run(model, "path", "port")["reads"][0].update(port=0.5), "reads[0].port is 0.5, not a whole"),
    (lambda model: first_run(model, "path", "timeline")["reads"][0]["timeline"].update(dout=True),
     "reads[0].timeline.dout is true, not a number"),
    (lambda model: first_run(model, "path", "port").update(commands="tran"), "' commands is \"tran\", not a list"),
    (lambda model: model["ports"]["0"].update(path="garbage"), "port 0 path is \"garbage\", not a list"),
    (lambda model: model["ports"]["1"].update(sense_fitted="garbage"), "port 1 sense_fitted is \"garbage\", not a list"),
    (lambda model: model["ports"]["0"].update(sense_held="garbage"), "port 0 sense_held is \"garbage\", not a list"),
    (lambda model: model["ports"]["1"].update(load_checks="garbage"), "port 1 load_checks is \"garbage\", not a list"),
    (lambda model: model["ports"]["0"]["sense_held"][0].update(dv="0.1"), "port 0 sense_held[0].dv is \"0.1\""),
    (lambda model: model["ports"]["0"]["load_checks"][0].pop("cload"), "port 0 load_checks[0] lacks cload"),
])
def test_refit_refuses_a_field_of_the_wrong_type(tmp_path, monkeypatch, capsys, change, cause):
    target = corner_copy(tmp_path, monkeypatch)
    edit_json(target / "model.json", change)
    error = refuses(capsys, "refit", "--corner", FF, cause=cause)
    assert f"results/{MACRO}/{FF}/model.json: " in error
    if "reads[0]" in cause:
        assert "run '" in error
    assert not folders.out_folder(MACRO, FF).exists()

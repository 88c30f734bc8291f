"""The benches' check points at the corners that CI does not simulate: which mode a bench runs in, the file it
writes, and the strict replay that judges the committed runs."""

import json
from dataclasses import dataclass, field
from types import SimpleNamespace

import pytest

from edgeaccess import checkpoints, folders, kit, records, runs
from edgeaccess.header import Corner
from edgeaccess.read_path import PathRead
from edgeaccess.records import BenchError, RecordError

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
SS = "ss_025C_1v80"
PATH_READ = {"port": 0, "slew": 5e-12, "cload": 6.89e-15, "access": 1.5e-9, "rise_transition": 1.1e-9,
             "reset": 2.0e-9, "fall_transition": 0.35e-9, "before_en": True, "dv": 1.05,
             "timeline": {"clk_fall": 0.0, "dout": 1.5e-9, "s_en": 2.6e-9}}


@dataclass
class FakeSetup:
    macro: str = MACRO
    corner: Corner = Corner.parse(SS)
    records: list = field(default_factory=list)
    header: str = ".lib models ss\n.temp 25\n"


def job(label="path slew 5ps load 6.89fF after opposite", deck="* a deck\n.end\n"):
    return runs.Job(deck, [runs.Point(("tran 1p 1n",), ("v(dout)",))], item=label)


def made(job_, access=1.5e-9):
    [parts] = runs.point_records(job_, [], "ngspice-45")
    return records.record(job_, 0, parts, "path", [dict(PATH_READ, access=access)])


@pytest.mark.parametrize("corner, bench, environ, expected", [
    ("tt_025C_1v80", "readpath", {}, checkpoints.SIMULATE),
    (SS, "readpath", {}, checkpoints.REPLAY),
    (SS, "readpath", {checkpoints.MODE: ""}, checkpoints.REPLAY),
    (SS, "readpath", {checkpoints.MODE: "record"}, checkpoints.RECORD),
    (SS, "kitsense", {}, checkpoints.SIMULATE),
])
def test_mode_by_corner_and_bench(corner, bench, environ, expected):
    assert checkpoints.mode(corner, bench, environ) == expected


@pytest.mark.parametrize("corner, bench, environ, message", [
    ("tt_025C_1v80", "readpath", {checkpoints.MODE: "record"}, "simulates at tt_025C_1v80 in CI"),
    (SS, "kitsense", {checkpoints.MODE: "record"}, "simulates at ss_025C_1v80 in CI"),
    (SS, "readpath", {checkpoints.MODE: "yes"}, "is 'yes'; it is 'record' or unset"),
])
def test_a_mode_that_makes_no_sense_fails(corner, bench, environ, message):
    with pytest.raises(BenchError, match=message):
        checkpoints.mode(corner, bench, environ)


def test_recorded_runs_replay_by_key(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    one = job()
    path = checkpoints.write(FakeSetup(records=[made(one)]), "readpath")
    assert path == folders.out_folder(MACRO, SS) / "checkpoints" / "readpath.json"
    assert checkpoints.load(path, MACRO, SS, "readpath").header == FakeSetup.header
    replay = checkpoints.replay(FakeSetup(), "readpath")
    parts = runs.point_records(one, [], "ngspice-45")
    [[read]] = replay.take(one, parts, "path", PathRead, None)
    assert read == PathRead(**PATH_READ)
    checkpoints.check_used(replay)


def test_a_changed_deck_stops_the_replay_by_name(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    checkpoints.write(FakeSetup(records=[made(job())]), "readpath")
    replay = checkpoints.replay(FakeSetup(), "readpath")
    changed = job(deck="* another deck\n.end\n")
    with pytest.raises(RecordError, match="run 'path slew 5ps load 6.89fF after opposite #0' is stale: its deck"):
        replay.take(changed, runs.point_records(changed, [], "ngspice-45"), "path", PathRead, None)


def test_a_check_point_no_longer_asked_for_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    checkpoints.write(FakeSetup(records=[made(job()), made(job("path slew 40ps load 6.89fF after opposite", "* 40 ps\n.end\n"))]),
                      "readpath")
    replay = checkpoints.replay(FakeSetup(), "readpath")
    one = job()
    replay.take(one, runs.point_records(one, [], "ngspice-45"), "path", PathRead, None)
    with pytest.raises(BenchError, match="slew 40ps .* is no longer asked for \\(1 in all\\)"):
        checkpoints.check_used(replay)


def test_a_bench_that_runs_nothing_needs_no_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    replay = checkpoints.replay(FakeSetup(), "shipped")
    checkpoints.check_used(replay)
    one = job()
    with pytest.raises(RecordError, match="checkpoints/shipped.json \\(missing; make it with "
                                          "`make checkpoints CORNER=ss_025C_1v80 CHECKPOINT_BENCHES=shipped`"):
        replay.take(one, runs.point_records(one, [], "ngspice-45"), "path", PathRead, None)


def test_the_committed_file_serves_when_the_build_folder_has_none(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = checkpoints.write(FakeSetup(records=[made(job())]), "laws")
    committed = folders.committed_folder(MACRO, SS) / "checkpoints" / "laws.json"
    committed.parent.mkdir(parents=True)
    path.rename(committed)
    assert checkpoints.replay(FakeSetup(), "laws").source == str(committed)


@pytest.mark.parametrize("edit, message", [
    (lambda content: content.update(bench="laws"), "are of bench laws on .* at ss_025C_1v80, not readpath"),
    (lambda content: content.update(corner="ff_025C_1v80"), "at ff_025C_1v80, not readpath on .* at ss_025C_1v80"),
    (lambda content: content.update(runs={}), "runs is {}, not a list"),
    (lambda content: content["runs"][0].pop("key"), "run 'path slew 5ps .*' lacks key"),
    (lambda content: content["runs"][0].pop("deck"), "lacks deck"),
    (lambda content: content.pop("header"), "header is null, not a string"),
])
def test_a_garbled_file_fails(tmp_path, monkeypatch, edit, message):
    monkeypatch.chdir(tmp_path)
    path = checkpoints.write(FakeSetup(records=[made(job())]), "readpath")
    content = json.loads(path.read_text())
    edit(content)
    path.write_text(json.dumps(content))
    with pytest.raises(BenchError, match=message):
        checkpoints.replay(FakeSetup(), "readpath")


def test_a_file_that_is_no_json_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = checkpoints.write(FakeSetup(records=[made(job())]), "readpath")
    path.write_text("{")
    with pytest.raises(BenchError, match="not JSON"):
        checkpoints.replay(FakeSetup(), "readpath")
    with pytest.raises(BenchError, match="is missing; make it with"):
        checkpoints.load(path.with_name("laws.json"), MACRO, SS, "laws")


@pytest.fixture
def recorded(tmp_path, monkeypatch):
    """Two committed check points of the readpath bench, and set-ups that cost nothing to build."""
    monkeypatch.chdir(tmp_path)
    checkpoints.write(FakeSetup(records=[made(job()), made(job("path slew 40ps load 6.89fF after opposite",
                                                                    "* 40 ps\n.end\n"))]), "readpath")
    monkeypatch.setattr(checkpoints.netlist, "read", lambda path: None)
    monkeypatch.setattr(checkpoints, "as_signed_off", lambda kit: None)
    monkeypatch.setattr(checkpoints.flow, "Setup", lambda macro, corner, header, netlist: SimpleNamespace(replay=None))


def asking(*jobs):
    def run(setup):
        for item in jobs:
            setup.replay.take(item, runs.point_records(item, [], "ngspice-45"), "path", PathRead, None)
    return {"readpath": run}


@pytest.mark.parametrize("asked, count, problem", [
    ((job(), job("path slew 40ps load 6.89fF after opposite", "* 40 ps\n.end\n")), 2, None),
    ((job(),), 1, "run 'path slew 40ps load 6.89fF after opposite #0' is no longer asked for"),
    ((job(), job("path slew 40ps load 6.89fF after opposite", "* 41 ps\n.end\n")), 2,
     "run 'path slew 40ps load 6.89fF after opposite #0' is stale: its deck changed"),
    ((job("path slew 10ps load 6.89fF after opposite", "* 10 ps\n.end\n"),), 0,
     "run 'path slew 10ps load 6.89fF after opposite #0' is stale: no committed run has this name"),
])
def test_each_stale_or_missing_check_point_is_a_line(recorded, asked, count, problem):
    found, lines = checkpoints.stale(MACRO, Corner.parse(SS), asking(*asked))
    assert found == count
    if problem is None:
        assert lines == []
    else:
        assert len(lines) == 1 and lines[0].startswith(str(folders.out_folder(MACRO, SS) / "checkpoints" / "readpath.json"))
        assert problem in lines[0]


def test_a_bench_that_cannot_build_its_runs_is_a_line(recorded):
    found, [line] = checkpoints.stale(MACRO, Corner.parse(SS), {})
    assert found == 0 and "the readpath bench cannot build its runs here" in line


def test_the_kit_netlist_as_signoff_hands_it_to_a_bench(tmp_path):
    from edgeaccess import netlist

    path = tmp_path / "cells.spice"
    path.write_text(".SUBCKT inv A Y VDD GND\nX0 Y A GND GND nfet w=1\n.ENDS inv\n"
                    ".subckt buf A Y VDD GND\nX1 M A VDD GND inv\nX2 Y M VDD GND inv\n.ends buf\n")
    kit = netlist.read(path)
    signed = checkpoints.as_signed_off(kit)
    assert signed["inv"].header == ".subckt inv A Y VDD GND" and signed["buf"].header == ".subckt buf A Y VDD GND"
    assert kit["inv"].header == ".SUBCKT inv A Y VDD GND"
    assert signed["buf"].instances == kit["buf"].instances



def test_the_kept_header_names_the_kit_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    root = kit.pdk_root()
    setup = FakeSetup(records=[made(job())], header=f".include {root}/sky130A/libs.tech/combined/corners/ss.spice\n")
    path = checkpoints.write(setup, "readpath")
    assert json.loads(path.read_text())["header"] == ".include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice\n"
    assert checkpoints.load(path, MACRO, SS, "readpath").header == setup.header
    assert str(root) not in path.read_text()

import copy
import csv
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from edgeaccess import benches, checkpoints, records, report
from edgeaccess.sense import SenseLaw

ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
RESULTS = ROOT / "results" / MACRO
SAMPLE = RESULTS / "tt_025C_1v80"
FF = "ff_025C_1v80"
CORNERS = sorted(path.name for path in RESULTS.iterdir() if (path / "model.json").is_file())
CHECK_POINTS = "calculator against path reads off the grid"


def committed(corner="tt_025C_1v80"):
    return json.loads((RESULTS / corner / "model.json").read_text())


def corner_copy(tmp_path, monkeypatch, corner) -> Path:
    """A project folder with the corner's model and readpath check points alone, and no build folder."""
    monkeypatch.chdir(tmp_path)
    target = tmp_path / "results" / MACRO / corner
    target.mkdir(parents=True)
    shutil.copyfile(RESULTS / corner / "model.json", target / "model.json")
    readpath = RESULTS / corner / checkpoints.name("readpath")
    if readpath.is_file():
        (target / checkpoints.FOLDER).mkdir()
        shutil.copyfile(readpath, target / checkpoints.name("readpath"))
    return target


@pytest.mark.parametrize("corner", CORNERS)
def test_the_committed_csv_is_what_the_model_gives(tmp_path, monkeypatch, corner):
    corner_copy(tmp_path, monkeypatch, corner)
    rows = report.read_histograms(RESULTS / corner / report.HISTOGRAM_CSV)
    assert rows == report.unseen_errors(committed(corner), benches.committed_table_reads(MACRO, corner))


def test_each_bar_holds_the_count_of_its_csv_rows():
    rows = report.read_histograms(SAMPLE / report.HISTOGRAM_CSV)
    figure = report.histogram_figure(rows, "test")
    groups = report.histogram_groups(rows)
    assert len(figure.axes) == len(groups) == 7
    for axes, (name, values) in zip(figure.axes, groups.items()):
        heights = [patch.get_height() for patch in axes.patches]
        assert heights == list(np.histogram(values, bins=report.BINS)[0]), name
        assert sum(heights) == len(values) and axes.get_title() == f"{name}, {len(values)} points"


def test_a_sense_point_by_hand():
    # port 0's first held-out point, as errors.md states it: the law's delay at its dV against ngspice
    result = committed()
    entry = result["ports"]["0"]
    read = entry["sense_held"][0]
    law = SenseLaw(**entry["sense_law"])
    a, b, c = law.a, law.b, law.c
    by_hand = (a / (read["dv"] - b) ** 0.5 + c - read["sense"]) / read["sense"] * 100
    [row] = [row for row in report.unseen_errors(result)
             if row["figure"] == "sense law" and row["port"] == "0" and row["point"] == f"dV {read['dv']:.4f} V"]
    assert row["error"] == pytest.approx(by_hand, rel=1e-9)
    assert row["unit"] == "%"


def test_the_reference_load_is_no_unseen_point_of_the_stage_law():
    result = committed()
    stage = [row for row in report.unseen_errors(result) if row["figure"].startswith("stage law")]
    assert stage and all(row["point"] != f"{result['c_ref'] * 1e15:.2f} fF" for row in stage)
    points = sum(len(check["points"]) - 1 for entry in result["ports"].values() for check in entry["stage_check"].values())
    assert len(stage) == points


def test_a_setup_centre_in_picoseconds_by_hand():
    result = committed()
    centre = result["constraints"]["centre"][0]
    [row] = [row for row in report.unseen_errors(result) if row["figure"].startswith("setup and hold")
             and row["point"] == f"{centre['bus']} {centre['kind']} {centre['edge']}" and row["port"] == str(centre["port"])]
    assert row["error"] == pytest.approx((centre["slice"] - centre["path"]) * 1e12) and row["unit"] == "ps"


def test_a_table_check_point_by_hand(tmp_path, monkeypatch):
    # port 0's rise transition at 25 ps and 20 fF at ff: the later rise of its two reads against the calculator,
    # whose path reads at C_ref go from 5 to 40 ps and at 5 ps from 13.78 to 20.67 fF
    corner_copy(tmp_path, monkeypatch, FF)
    result = committed(FF)
    content = json.loads((RESULTS / FF / checkpoints.name("readpath")).read_text())
    measured = max(read["rise_transition"] for run in content["runs"] if run["run"].startswith("path slew 25ps load 20fF ")
                   for read in run["reads"] if read["port"] == 0)
    path = {(round(read["slew"] * 1e12, 3), round(read["cload"] * 1e15, 3)): read["rise_transition"]
            for read in result["ports"]["0"]["path"]}
    over_slew = path[5, 6.89] + (path[40, 6.89] - path[5, 6.89]) * (25 - 5) / (40 - 5)
    over_load = path[5, 13.78] + (path[5, 20.67] - path[5, 13.78]) * (20 - 13.78) / (20.67 - 13.78) - path[5, 6.89]
    by_hand = (over_slew + over_load - measured) / measured * 100
    [row] = [row for row in report.unseen_errors(result, benches.committed_table_reads(MACRO, FF))
             if row["figure"] == f"{CHECK_POINTS}, rise_transition" and row["port"] == "0"
             and row["point"] == "25 ps, 20 fF"]
    assert row["error"] == pytest.approx(by_hand, rel=1e-9) and row["unit"] == "%"


def test_the_grid_point_is_the_build_s_own_read(tmp_path, monkeypatch):
    corner_copy(tmp_path, monkeypatch, FF)
    reads = benches.committed_table_reads(MACRO, FF)
    rows = [row for row in report.unseen_errors(committed(FF), reads) if row["figure"].startswith(CHECK_POINTS)]
    assert len(reads) == len(benches.TABLE_CHECKS) * 2 and len(rows) == 2 * 2 * 4
    assert {row["point"] for row in rows} == {"100 ps, 24 fF", "25 ps, 20 fF"}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "not committed"])
def test_a_corner_without_check_points_gets_no_rows(tmp_path, monkeypatch, corner):
    if corner == "tt_025C_1v80":
        corner_copy(tmp_path, monkeypatch, corner)
        assert not (tmp_path / "results" / MACRO / corner / checkpoints.FOLDER).exists()
    else:
        # ff before its first sample: the check points are recorded after its build
        monkeypatch.chdir(tmp_path)
        corner = FF
    assert benches.committed_table_reads(MACRO, corner) == []
    assert not [row for row in report.unseen_errors(committed(corner)) if row["figure"].startswith(CHECK_POINTS)]


def read_of(content: dict, run: str, port: int) -> dict:
    return next(read for item in content["runs"] if item["run"] == run for read in item["reads"] if read["port"] == port)


def moved_run(content: dict) -> None:
    run = copy.deepcopy(content["runs"][0])
    for read in run["reads"]:
        read["cload"] = 21e-15
    content["runs"].append(run)


@pytest.mark.parametrize("change, cause", [
    (None, f"readpath.json is missing; make it with `make checkpoints CORNER={FF} CHECKPOINT_BENCHES=readpath`"),
    ("{", "not JSON"),
    (lambda content: content["runs"].pop(), "port 0 at 25 ps, 20 fF has reads after opposite, not one after each of "
                                            "opposite, same"),
    (lambda content: read_of(content, "path slew 100ps load 24fF after same #0", 1).update(history="opposite"),
     "port 1 at 100 ps, 24 fF has reads after opposite, opposite, not one"),
    (lambda content: read_of(content, "path slew 5ps load 6.89fF after opposite #0", 0).update(access="2e-9"),
     "reads[0].access is \"2e-9\", not a number"),
    (moved_run, "port 0 at 5 ps, 21 fF is no check point of the readpath bench"),
    (lambda content: content.update(corner="ss_025C_1v80"), f"not readpath on {MACRO} at {FF}"),
])
def test_a_missing_or_garbled_check_point_file_fails(tmp_path, monkeypatch, change, cause):
    path = corner_copy(tmp_path, monkeypatch, FF) / checkpoints.name("readpath")
    if change is None:
        path.unlink()
    elif isinstance(change, str):
        path.write_text(change)
    else:
        content = json.loads(path.read_text())
        change(content)
        path.write_text(json.dumps(content))
    with pytest.raises(records.BenchError, match=re.escape(cause)):
        benches.committed_table_reads(MACRO, FF)


def test_a_result_with_no_unseen_point_fails(tmp_path):
    result = {"macro": "m", "corner": "tt_025C_1v80", "c_ref": 6.89e-15, "ports": {}}
    with pytest.raises(ValueError, match="holds no error at an unseen point"):
        report.write_histograms(result, tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "the columns are"),
    ("figure,port,point,error\nsense law,0,x,1\n", "the columns are"),
    ("figure,port,point,error,unit\n", "holds no row"),
    ("figure,port,point,error,unit\nsense law,0,x,lots,%\n", "line 2: error 'lots' is not a number"),
])
def test_a_missing_or_garbled_csv_fails(tmp_path, text, message):
    path = tmp_path / report.HISTOGRAM_CSV
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        report.read_histograms(path)

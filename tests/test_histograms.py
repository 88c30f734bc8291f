import csv
import json
from pathlib import Path

import numpy as np
import pytest

from edgeaccess import report
from edgeaccess.sense import SenseLaw

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80"


def committed():
    return json.loads((SAMPLE / "model.json").read_text())


def test_the_committed_csv_is_what_the_model_gives():
    rows = report.read_histograms(SAMPLE / report.HISTOGRAM_CSV)
    assert rows == report.unseen_errors(committed())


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

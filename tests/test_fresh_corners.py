"""The fresh sample at every committed corner: what it chooses, and a planted value in a sampled run."""

import copy
import json
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from edgeaccess import build, records, runs, sequential

ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
COMMITTED = sorted(path.name for path in (ROOT / "results" / MACRO).iterdir() if (path / "model.json").is_file())
OTHER = [corner for corner in COMMITTED if corner != "tt_025C_1v80"]
RECORDED = [corner for corner in COMMITTED if (ROOT / "results" / MACRO / corner / sequential.RECORD).is_file()]


@dataclass
class FakeLedger:
    entries: dict = field(default_factory=dict)

    def table(self) -> str:
        return ""


@dataclass
class FakeSetup:
    """Stands in for ngspice: every point of every job gives an empty wave."""
    ledger: FakeLedger = field(default_factory=FakeLedger)

    def run(self, jobs, cache_dir=None):
        return [[{} for _ in job.points] for job in jobs]


def sampled(corner: str) -> list[records.Chosen]:
    model = json.loads((ROOT / "results" / MACRO / corner / "model.json").read_text())
    run = next(run for run in model["runs"] if run["type"] == "path")
    job = runs.Job("* a deck\n.end\n", [runs.Point(("tran 1p 1n",), ("v(dout)",))], item=run["run"].rsplit(" #", 1)[0])
    return [records.Chosen(job, [run], lambda point, wave, reads=copy.deepcopy(run["reads"]): reads, "path")]


@pytest.mark.parametrize("corner", COMMITTED)
@pytest.mark.parametrize("moved, fails", [(0.4e-12, False), (0.6e-12, True), (-0.6e-12, True)])
def test_a_planted_value_in_a_sampled_run_fails_the_fresh_step(monkeypatch, corner, moved, fails):
    chosen = sampled(corner)
    planted = copy.deepcopy(chosen)
    planted[0].committed[0]["reads"][0]["access"] += moved
    monkeypatch.setattr(build, "fresh_jobs", lambda *args, **kwargs: [(FakeSetup(), planted)])
    monkeypatch.setattr(build, "fresh_slice", lambda *args, **kwargs: [])
    assert build.fresh(MACRO, corner) == (1 if fails else 0)


@pytest.mark.parametrize("corner", OTHER)
def test_the_fresh_sample_at_another_corner_is_the_check_point_and_two_sense_points(monkeypatch, corner):
    monkeypatch.chdir(ROOT)
    chosen = [(item.kind, item.job.label, len(item.committed)) for _, items in build.fresh_jobs(MACRO, corner)
              for item in items]
    assert chosen == [("path", "path slew 100ps load 24fF after opposite", 1),
                      ("sense", "sense p0 fine points 0-2 after opposite", 2)]


@pytest.mark.parametrize("corner", OTHER)
def test_a_corner_with_no_check_points_fails_the_fresh_step(tmp_path, monkeypatch, corner):
    import shutil

    from edgeaccess.records import BenchError

    folder = tmp_path / "results" / MACRO / corner
    shutil.copytree(ROOT / "results" / MACRO / corner, folder)
    shutil.rmtree(folder / "checkpoints", ignore_errors=True)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(BenchError, match="checkpoints/readpath.json is missing"):
        build.fresh_jobs(MACRO, corner)
    (folder / "checkpoints").mkdir()
    (folder / "checkpoints" / "readpath.json").write_text(json.dumps(
        {"macro": MACRO, "corner": corner, "bench": "readpath", "header": "* none\n", "runs": []}))
    with pytest.raises(records.RecordError, match="run 'path slew 100ps load 24fF after opposite #0' is stale: no committed run"):
        build.fresh_jobs(MACRO, corner)


def test_the_fresh_check_point_is_the_benches_as_they_convert_it():
    from edgeaccess import benches

    slew, load = benches.TABLE_CHECKS[1]
    assert build.FRESH_CHECK_POINT == (slew * 1e-9, load * 1e-12)
    assert slew == max(check[0] for check in benches.TABLE_CHECKS)


def test_a_tt_fresh_sample_that_chooses_nothing_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(build, "in_fresh_sample", lambda label: False)
    with pytest.raises(records.RecordError, match="tt_025C_1v80: the fresh sample holds no run"):
        build.fresh_jobs(MACRO, "tt_025C_1v80")


# the flop slice's centre case

def test_a_differing_flop_slice_verdict_fails_the_fresh_step(monkeypatch, capsys):
    line = ("flop slice port 0 setup rise clock 5ps data 5ps passing: csb0 fails at -229.72 ps "
            "(captured nothing, limit 1.1)")
    monkeypatch.setattr(build, "fresh_jobs", lambda *args, **kwargs: [])
    monkeypatch.setattr(build, "fresh_slice", lambda *args, **kwargs: [line])
    assert build.fresh(MACRO, "tt_025C_1v80") == 1
    assert line in capsys.readouterr().out


def test_a_corner_without_a_constraint_record_says_so_and_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build, "fresh_jobs", lambda *args, **kwargs: [])
    assert build.fresh(MACRO, "ss_025C_1v80") == 0
    assert "fresh: ss_025C_1v80 has no constraints.json, so no flop-slice run is sampled" in capsys.readouterr().out


@pytest.mark.parametrize("corner", RECORDED)
def test_a_garbled_constraint_record_fails_the_fresh_step(tmp_path, monkeypatch, corner):
    record = json.loads((ROOT / "results" / MACRO / corner / sequential.RECORD).read_text())
    record["cases"] = [entry for entry in record["cases"] if not (
        entry["port"] == 0 and entry["kind"] == "setup" and entry["edge"] == "rise"
        and (entry["clock_slew"], entry["data_slew"]) == sequential.CENTRE)]
    folder = tmp_path / "results" / MACRO / corner
    folder.mkdir(parents=True)
    (folder / sequential.RECORD).write_text(json.dumps(record))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(sequential.RecordError, match=r"the first missing case is \(0, 'setup', 'rise', 5e-12, 5e-12\)"):
        build.fresh_slice(MACRO, corner)
    (folder / sequential.RECORD).write_text("{")
    with pytest.raises(sequential.RecordError, match="is not JSON"):
        build.fresh_slice(MACRO, corner)

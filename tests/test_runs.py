import threading
import time
from pathlib import Path

import numpy as np
import pytest

from edgeaccess import runs
from edgeaccess.ngspice import read_spinit
from edgeaccess.runs import (
    Cache,
    Job,
    Ledger,
    Point,
    RunError,
    available_memory_gb,
    model_digest,
    path_slots,
    point_keys,
    run_jobs,
    tran_arguments,
)

CASES = Path(__file__).parent / "cases"
SPINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]
VERSION = "ngspice-45"


def rc_deck(title: str, resistance: str) -> str:
    return f"* {title}\nv1 in 0 pulse(0 1 0 1f 1f 1 2)\nr1 in out {resistance}\nc1 out 0 1p\n.end\n"


def half_crossing(arrays, name="v(out)"):
    time, values = arrays["time"], arrays[name]
    index = int(np.argmax(values >= 0.5))
    fraction = (0.5 - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


@pytest.fixture
def model_tree(tmp_path):
    """Two copies of a small model library, as if under two PDK roots."""
    roots = []
    for name in ("pdk_a", "pdk_b"):
        models = tmp_path / name / "models"
        (models / "corners").mkdir(parents=True)
        (models / "top.lib").write_text(
            "* small library\n"
            ".lib tt\n.include corners/tt.spice\n.endl tt\n"
            ".lib ff\n.include corners/ff.spice\n.endl ff\n"
        )
        (models / "corners" / "tt.spice").write_text('.include "../diode.spice"\n')
        (models / "corners" / "ff.spice").write_text("* fast corner\n")
        (models / "diode.spice").write_text(".model dx d is=1e-14\n")
        roots.append(tmp_path / name)
    return roots


def diode_job(commands=("tran 1p 1n",), resistance="1k"):
    deck = (
        "* diode load\n.lib $PDK_ROOT/models/top.lib tt\n"
        f"v1 in 0 1\nr1 in out {resistance}\nd1 out 0 dx\n.end\n"
    )
    return Job(deck, [Point(list(commands), ["v(out)"]), Point(["tran 1p 2n"], ["v(out)"])])


# cache keys

def test_key_is_stable(model_tree):
    pdk_a, _ = model_tree
    first = point_keys(diode_job(), SPINIT, VERSION, pdk_a)
    assert first == point_keys(diode_job(), SPINIT, VERSION, pdk_a)
    assert len(set(first)) == 2


def test_key_follows_deck_commands_spinit_and_version(model_tree):
    pdk_a, _ = model_tree
    base = point_keys(diode_job(), SPINIT, VERSION, pdk_a)
    assert point_keys(diode_job(resistance="2k"), SPINIT, VERSION, pdk_a)[0] != base[0]
    assert point_keys(diode_job(commands=["tran 1p 1.5n"]), SPINIT, VERSION, pdk_a)[0] != base[0]
    assert point_keys(diode_job(), ["set ngbehavior=ps", "set ng_nomodcheck"], VERSION, pdk_a)[0] != base[0]
    assert point_keys(diode_job(), SPINIT, "ngspice-44", pdk_a)[0] != base[0]

    # a later point carries the commands of the earlier ones
    changed = point_keys(diode_job(commands=["alterparam x = 2", "tran 1p 1n"]), SPINIT, VERSION, pdk_a)
    assert changed[1] != base[1]


def test_key_follows_model_files(model_tree):
    pdk_a, _ = model_tree
    base = point_keys(diode_job(), SPINIT, VERSION, pdk_a)

    # a file only the ff section reads leaves the tt key alone
    (pdk_a / "models" / "corners" / "ff.spice").write_text("* fast corner, edited\n")
    assert point_keys(diode_job(), SPINIT, VERSION, pdk_a) == base

    (pdk_a / "models" / "diode.spice").write_text(".model dx d is=2e-14\n")
    assert point_keys(diode_job(), SPINIT, VERSION, pdk_a)[0] != base[0]


def test_key_follows_pdk_root(model_tree, monkeypatch):
    pdk_a, pdk_b = model_tree
    assert point_keys(diode_job(), SPINIT, VERSION, pdk_a) != point_keys(diode_job(), SPINIT, VERSION, pdk_b)

    monkeypatch.setenv("PDK_ROOT", str(pdk_b))
    assert point_keys(diode_job(), SPINIT, VERSION) == point_keys(diode_job(), SPINIT, VERSION, pdk_b)

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RunError, match="PDK_ROOT"):
        point_keys(diode_job(), SPINIT, VERSION)


def test_missing_or_garbled_model_files_fail(model_tree):
    pdk_a, _ = model_tree
    with pytest.raises(FileNotFoundError, match="nokit"):
        model_digest("* x\n.include /nonexistent/nokit/models.spice\n")

    (pdk_a / "models" / "diode.spice").unlink()
    with pytest.raises(FileNotFoundError, match="diode.spice"):
        model_digest(f"* x\n.lib {pdk_a}/models/top.lib tt\n")

    with pytest.raises(RunError, match="no section nokit"):
        model_digest(f"* x\n.lib {pdk_a}/models/top.lib nokit\n")

    with pytest.raises(RunError, match="relative"):
        model_digest("* x\n.include models/diode.spice\n")


def test_kit_model_digest_follows_tt():
    digest = model_digest("* x\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    other = model_digest("* x\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff\n")
    assert digest != other


# cache and workers

@pytest.mark.ngspice
def test_two_jobs_in_two_workers_return_in_order(tmp_path, monkeypatch):
    # the first job has more work, so the second finishes first
    slow = Job(rc_deck("slow", "1k"), [
        Point(["tran 1p 3n 0 1p", "wrdata slow_marker.data v(out)"], ["v(out)"]),
        Point(["alter r1 = 2k", "tran 1p 3n 0 1p"], ["v(out)"]),
        Point(["tran 1p 3n 0 1p"], ["v(out)", "i(v1)"]),
    ])
    fast = Job(rc_deck("fast", "3k"), [Point(["tran 1p 3n", "wrdata fast_marker.data v(out)"], ["v(out)"])],
               kind="path", rss_gb=0.1)
    ledger = Ledger()
    results = run_jobs([slow, fast], cores=2, root=tmp_path, ledger=ledger)

    assert [len(result) for result in results] == [3, 1]
    assert half_crossing(results[0][0]) == pytest.approx(1e-9 * np.log(2), rel=1e-3)
    assert half_crossing(results[0][1]) == pytest.approx(2e-9 * np.log(2), rel=1e-3)
    assert half_crossing(results[0][2]) == pytest.approx(2e-9 * np.log(2), rel=1e-3)
    assert set(results[0][2]) == {"time", "v(out)", "i(v1)"}
    assert results[1][0]["v(out)"][-1] == pytest.approx(1 - np.exp(-1), rel=1e-3)

    runs_folder = tmp_path / "build" / "runs"
    assert (runs_folder / "0" / "slow_marker.data").exists()
    assert (runs_folder / "1" / "fast_marker.data").exists()
    assert not (runs_folder / "0" / "fast_marker.data").exists()
    assert [entry.runs for entry in ledger.entries.values()] == [3, 1]
    assert len(list((tmp_path / "build" / "cache").glob("*.npz"))) == 4

    # a second pass comes from the cache alone
    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice was started on a cache hit")

    monkeypatch.setattr(runs, "run_pending", no_ngspice)
    again = run_jobs([slow, fast], cores=2, root=tmp_path, ledger=ledger)
    for before, after in zip(results, again):
        for first, second in zip(before, after):
            assert first.keys() == second.keys()
            for name in first:
                np.testing.assert_array_equal(first[name], second[name])
    assert [entry.hits for entry in ledger.entries.values()] == [3, 1]


@pytest.mark.ngspice
def test_every_job_gets_a_fresh_worker(tmp_path, monkeypatch):
    started = []

    def counted(*args, **kwargs):
        started.append(args[1])
        return start_worker(*args, **kwargs)

    start_worker = runs.start_worker
    monkeypatch.setattr(runs, "start_worker", counted)
    jobs = [Job(rc_deck(f"rc{index}", f"{index + 1}k"), [Point(["tran 1p 1n"], ["v(out)"])]) for index in range(3)]
    results = run_jobs(jobs, cores=1, root=tmp_path)
    assert started == [0, 0, 0]
    assert [result[0]["v(out)"][-1] for result in results] == sorted(
        (result[0]["v(out)"][-1] for result in results), reverse=True)


def test_hit_returns_stored_arrays_without_ngspice(tmp_path, monkeypatch):
    job = Job(rc_deck("stored", "1k"), [Point(["tran 1p 3n"], ["v(out)"])])
    spinit = read_spinit()
    key = point_keys(job, spinit, runs.version())[0]
    stored = {"time": np.array([0.0, 1.0]), "v(out)": np.array([7.0, 8.0])}
    Cache(tmp_path / "build" / "cache").put(key, stored)

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice was started on a cache hit")

    monkeypatch.setattr(runs, "run_pending", no_ngspice)
    ledger = Ledger()
    [[arrays]] = run_jobs([job], root=tmp_path, ledger=ledger)
    np.testing.assert_array_equal(arrays["v(out)"], [7.0, 8.0])
    assert (ledger.entries["stored"].runs, ledger.entries["stored"].hits) == (0, 1)


def test_shared_cache_serves_another_root(tmp_path, monkeypatch):
    job = Job(rc_deck("shared", "1k"), [Point(["tran 1p 3n"], ["v(out)"])])
    key = point_keys(job, read_spinit(), runs.version())[0]
    Cache(tmp_path / "ci-cache").put(key, {"time": np.array([0.0, 1.0]), "v(out)": np.array([3.0, 4.0])})
    monkeypatch.setenv(runs.SHARED_CACHE, str(tmp_path / "ci-cache"))
    monkeypatch.setattr(runs, "run_pending", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    [[arrays]] = run_jobs([job], root=tmp_path / "bench")
    np.testing.assert_array_equal(arrays["v(out)"], [3.0, 4.0])
    assert not (tmp_path / "bench" / "build" / "cache").exists()


def test_job_claimed_elsewhere_is_awaited_and_taken_from_the_cache(tmp_path, monkeypatch):
    job = Job(rc_deck("claimed", "1k"), [Point(["tran 1p 3n"], ["v(out)"])])
    key = point_keys(job, read_spinit(), runs.version())[0]
    cache = Cache(tmp_path / "build" / "cache")
    other = runs.Claims(cache.folder)
    assert other.take(0, key)

    def finish():
        time.sleep(1.5)
        cache.put(key, {"time": np.array([0.0, 1.0]), "v(out)": np.array([5.0, 6.0])})
        other.release(0)

    monkeypatch.setattr(runs, "start_worker", lambda *args, **kwargs: pytest.fail("a worker was started"))
    helper = threading.Thread(target=finish)
    helper.start()
    ledger = Ledger()
    [[arrays]] = run_jobs([job], root=tmp_path, ledger=ledger)
    helper.join()
    np.testing.assert_array_equal(arrays["v(out)"], [5.0, 6.0])
    assert (ledger.entries["claimed"].runs, ledger.entries["claimed"].hits) == (0, 1)


def test_claim_is_exclusive_until_released(tmp_path):
    first, second = runs.Claims(tmp_path), runs.Claims(tmp_path)
    assert first.take(0, "k") and not second.take(3, "k")
    first.release(0)
    assert second.take(3, "k") and not first.take(0, "k")
    second.release_all()
    assert first.take(0, "k")


@pytest.mark.ngspice
def test_failing_run_raises_and_is_not_cached(tmp_path):
    feedback = (CASES / "feedback_loop.sp").read_text()
    job = Job(feedback, [Point(["tran 1p 1n"], [])])
    for attempt in range(2):
        with pytest.raises(RunError) as caught:
            run_jobs([job], root=tmp_path)
        message = str(caught.value)
        assert feedback.splitlines()[0] in message
        assert "point 0 ['tran 1p 1n']" in message
        assert "Timestep too small" in message
    assert list((tmp_path / "build" / "cache").glob("*.npz")) == []


@pytest.mark.ngspice
def test_failing_later_point_keeps_earlier_ones(tmp_path):
    job = Job(rc_deck("second point fails", "1k"), [
        Point(["tran 1p 1n"], ["v(out)"]),
        Point(["tran 1p 1n"], ["v(nokit_node)"]),
    ])
    with pytest.raises(RunError, match=r"second point fails.*point 1 .*nokit_node"):
        run_jobs([job], root=tmp_path)
    assert len(list((tmp_path / "build" / "cache").glob("*.npz"))) == 1

    # the failed point never gets a value, so the job runs and fails again
    with pytest.raises(RunError, match="point 1"):
        run_jobs([job], root=tmp_path)


def test_garbled_cache_entry_fails(tmp_path):
    cache = Cache(tmp_path)
    cache.path("f" * 64).write_bytes(b"not an npz file")
    with pytest.raises(RunError, match="cannot be read"):
        cache.get("f" * 64)
    assert cache.get("0" * 64) is None


@pytest.mark.ngspice
def test_path_deck_larger_than_memory_fails(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:        8388608 kB\nMemAvailable:    4194304 kB\n")
    job = Job(rc_deck("huge path", "1k"), [Point(["tran 1p 1n"], [])], kind="path", rss_gb=4.5)
    with pytest.raises(RunError, match="needs 4.5 GB"):
        run_jobs([job], root=tmp_path, meminfo=meminfo)


# memory slots

def test_path_slots_use_the_largest_rss_in_either_order():
    assert path_slots([2.0, 7.0], 15.0, 8) == 2
    assert path_slots([7.0, 2.0], 15.0, 8) == 2
    assert path_slots([2.0, 7.0, 3.0], 15.0, 8) == 2


def test_path_slots_limits():
    assert path_slots([7.0], 7.0, 8) == 1
    with pytest.raises(RunError, match="needs 7 GB"):
        path_slots([7.0], 6.99, 8)
    assert path_slots([1.0], 100.0, 3) == 3
    with pytest.raises(RunError):
        path_slots([], 100.0, 3)
    with pytest.raises(RunError):
        path_slots([0.0], 100.0, 3)


def test_available_memory(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       16777216 kB\nMemFree:  1 kB\nMemAvailable:    2097152 kB\n")
    assert available_memory_gb(meminfo) == 2.0

    meminfo.write_text("MemTotal:       16777216 kB\nMemAvailable:    lots kB\n")
    with pytest.raises(RunError, match="MemAvailable"):
        available_memory_gb(meminfo)
    with pytest.raises(RunError, match="cannot read"):
        available_memory_gb(tmp_path / "nokit")
    assert available_memory_gb() > 0


# jobs and points

def test_job_checks():
    with pytest.raises(ValueError, match="kind"):
        Job("* x\n", [Point(["tran 1p 1n"])], kind="corner")
    with pytest.raises(ValueError, match="rss_gb"):
        Job("* x\n", [Point(["tran 1p 1n"])], kind="path")
    with pytest.raises(ValueError, match="no points"):
        Job("* x\n", [])
    with pytest.raises(ValueError, match="command"):
        Point([])
    assert Job("* rc ladder\n", [Point("tran 1p 1n")]).label == "rc ladder"
    assert Job("* rc ladder\n", [Point("tran 1p 1n")], item="wordline").label == "wordline"


def test_tran_arguments():
    assert tran_arguments(["1p", "2n"]) == (["1p", "2n"], False)
    assert tran_arguments(["1p", "2n", "0", "1p", "uic"]) == (["1p", "2n", "0", "1p"], True)
    for words in (["1p"], ["1p", "2n", "0", "1p", "5"], ["uic"]):
        with pytest.raises(RuntimeError):
            tran_arguments(words)


def test_ledger_table():
    ledger = Ledger()
    ledger.record("wordline", runs=3, cpu_seconds=1.25)
    ledger.record("bitline", hits=2)
    ledger.record("wordline", runs=1, hits=1, cpu_seconds=0.5)
    assert ledger.table().splitlines() == [
        "| Item | Runs | Cache hits | CPU s |",
        "|---|---:|---:|---:|",
        "| wordline | 4 | 1 | 1.8 |",
        "| bitline | 0 | 2 | 0.0 |",
        "| Total | 4 | 3 | 1.8 |",
    ]

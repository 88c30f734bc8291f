"""Another libngspice chosen by EDGEACCESS_LIBNGSPICE, and the one-line failures of a bad choice."""

import multiprocessing
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from numpy._core import _multiarray_umath

from edgeaccess import cli, flow, folders, runs
from edgeaccess.ngspice import (
    DEFAULT_LIBRARY, LIBRARY_VARIABLE, NgspiceError, Session, library_path, version,
)

CASES = Path(__file__).parent / "cases"
VARIABLE = "EDGEACCESS_LIBNGSPICE"


def rc_job() -> runs.Job:
    point = runs.Point(("tran 1p 3n 0 1p",), ("v(out)",))
    return runs.Job((CASES / "rc_step.sp").read_text(), [point], item="rc step")


def half_crossing(arrays) -> float:
    time, values = arrays["time"], arrays["v(out)"]
    index = int(np.argmax(values >= 0.5))
    fraction = (0.5 - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def open_session():
    Session()


def bad_files(folder: Path) -> dict[str, Path]:
    folder.mkdir()
    empty = folder / "empty.so"
    empty.write_bytes(b"")
    text = folder / "text.so"
    text.write_text("not a shared library\n" * 10)
    # a shared library that is not ngspice: numpy's own extension
    other = Path(_multiarray_umath.__file__)
    return {"missing": folder / "nokit" / "libngspice.so", "empty": empty, "text": text, "folder": folder,
            "other library": other}


# which library

def test_unset_gives_the_installed_library():
    assert VARIABLE == LIBRARY_VARIABLE
    assert library_path({}) == DEFAULT_LIBRARY == "/usr/local/lib/libngspice.so"
    assert library_path({"PATH": "/usr/bin"}) == DEFAULT_LIBRARY


def test_set_gives_its_file():
    assert library_path({VARIABLE: "/opt/nokit/libngspice.so"}) == "/opt/nokit/libngspice.so"


@pytest.mark.parametrize("value", ["", " ", "\t"])
def test_an_empty_value_fails_naming_the_variable(value):
    with pytest.raises(NgspiceError) as caught:
        library_path({VARIABLE: value})
    assert str(caught.value) == f"${VARIABLE} is set but empty; unset it to load {DEFAULT_LIBRARY}"


# a copy of the installed library

@pytest.mark.ngspice
def test_a_copy_of_the_installed_library_runs(tmp_path, monkeypatch):
    copy = tmp_path / "lib" / "libngspice.so"
    copy.parent.mkdir()
    shutil.copyfile(Path(DEFAULT_LIBRARY).resolve(), copy)
    installed = version(DEFAULT_LIBRARY)

    monkeypatch.setenv(VARIABLE, str(copy))
    assert library_path() == str(copy)
    assert version() == installed
    [[arrays]] = runs.run_jobs([rc_job()], cores=1, root=tmp_path, cache_dir=tmp_path / "cache")
    # tau = 1 ns, so the 50% crossing comes at ln 2 ns
    assert half_crossing(arrays) == pytest.approx(np.log(2) * 1e-9, rel=2e-3)


# bad files, each failing in one line that names the variable and the file

@pytest.mark.parametrize("kind", ["missing", "empty", "text", "folder", "other library"])
def test_a_bad_file_fails_in_one_line(tmp_path, monkeypatch, kind):
    path = bad_files(tmp_path / "bad")[kind]
    monkeypatch.setenv(VARIABLE, str(path))
    with pytest.raises(NgspiceError) as caught:
        version()
    message = str(caught.value)
    assert len(message.splitlines()) == 1, message
    assert f"{path} (${VARIABLE})" in message, message


def test_the_reasons_of_bad_files(tmp_path, monkeypatch):
    files = bad_files(tmp_path / "bad")
    reasons = {"missing": "No such file or directory", "empty": "file too short", "text": "invalid ELF header",
               "folder": "it is not a file", "other library": "is not a libngspice: it has no ngSpice_Init"}
    for kind, path in files.items():
        monkeypatch.setenv(VARIABLE, str(path))
        with pytest.raises(NgspiceError, match=reasons[kind]):
            version()


def test_run_jobs_fails_before_any_worker(tmp_path, monkeypatch):
    empty = tmp_path / "empty.so"
    empty.write_bytes(b"")
    monkeypatch.setenv(VARIABLE, str(empty))
    with pytest.raises(NgspiceError, match="file too short"):
        runs.run_jobs([rc_job()], cores=1, root=tmp_path, cache_dir=tmp_path / "cache")
    assert not (tmp_path / "build" / "runs").exists()

    monkeypatch.setenv(VARIABLE, "")
    with pytest.raises(NgspiceError, match=f"\\${VARIABLE} is set but empty"):
        runs.run_jobs([rc_job()], cores=1, root=tmp_path, cache_dir=tmp_path / "cache")


def test_a_session_loads_the_chosen_library(tmp_path, monkeypatch):
    empty = tmp_path / "empty.so"
    empty.write_bytes(b"")
    monkeypatch.setenv(VARIABLE, str(empty))
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        with pytest.raises(NgspiceError, match=f"cannot load libngspice {empty} \\(\\${VARIABLE}\\)"):
            pool.submit(open_session).result()


def test_a_worker_refuses_a_library_of_another_version(tmp_path):
    outbox = multiprocessing.get_context("spawn").Queue()
    worker = runs.start_worker(multiprocessing.get_context("spawn"), 0, tmp_path / "0", DEFAULT_LIBRARY,
                               "ngspice-nokit", Path(runs.default_spinit()), outbox)
    kind, _, _, _, message = outbox.get(timeout=60)
    worker.process.join(timeout=10)
    assert kind == "fatal"
    assert "loaded as ngspice-45" in message and "keyed by ngspice-nokit" in message


# the commands

@pytest.mark.parametrize("value", ["", "empty", "missing"])
def test_build_fails_in_one_line_before_any_run(tmp_path, monkeypatch, capsys, value):
    path = {"": "", "empty": tmp_path / "empty.so", "missing": tmp_path / "nokit" / "libngspice.so"}[value]
    if value == "empty":
        path.write_bytes(b"")
    monkeypatch.setenv(VARIABLE, str(path))
    monkeypatch.setattr(flow, "Setup", lambda *arguments, **keywords: pytest.fail("a simulation was set up"))
    assert cli.main(["build"]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "Traceback" not in error
    assert error.startswith("edgeaccess build: ") and f"${VARIABLE}" in error and str(path) in error, error


def test_the_installed_library_passes_the_input_check(monkeypatch):
    monkeypatch.delenv(VARIABLE, raising=False)
    assert folders.check_inputs("sky130_sram_1kbyte_1rw1r_32x256_8", "tt_025C_1v80").name == "tt_025C_1v80"

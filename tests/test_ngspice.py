import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from edgeaccess.ngspice import NgspiceError, Session, default_spinit, read_spinit, spice_number, version

CASES = Path(__file__).parent / "cases"


def isolated(function, *args):
    """Run `function` in a fresh spawned process, since a process holds one Session."""
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *args).result()


def deck(name: str) -> str:
    return (CASES / name).read_text()


def crossing(time, values, level):
    index = int(np.argmax(values >= level))
    assert index > 0 and values[index] >= level
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# bodies run in the spawned process

def read_back_settings():
    session = Session()
    session.load(deck("rc_step.sp"))
    first = (session.variable("ngbehavior"), session.variable("num_threads"),
             session.variable("ng_nomodcheck"), session.variable("nokit_variable"))

    # load() must send the settings again before every circuit
    session.command("set num_threads=4")
    session.command("set ngbehavior=ps")
    session.load(deck("rc_step.sp"))
    second = (session.variable("ngbehavior"), session.variable("num_threads"))
    return session.spinit_lines, first, second


def open_with_spinit(path):
    Session(spinit=path)


def load_deck_text(text):
    Session().load(text)


def open_twice():
    Session()
    Session()


def load_each(names):
    session = Session()
    failures = []
    for name in names:
        try:
            session.load(deck(name))
            session.tran("1p", "1n")
        except NgspiceError as error:
            failures.append(str(error))
        else:
            failures.append(None)
    return failures


def load_missing_include():
    session = Session()
    try:
        session.load("* missing model file\n.include /nonexistent/nokit/models.spice\nr1 a 0 1k\n")
    except NgspiceError as error:
        first = str(error)
    else:
        first = None
    try:
        session.command("echo still here")
    except NgspiceError as error:
        return first, str(error)
    return first, None


def rc_step():
    session = Session()
    session.load(deck("rc_step.sp"))
    session.tran("1p", "3n", 0, "1p")
    return session.vector("time"), session.vector("v(out)"), session.vector("i(v1)"), session.vector_names()


def vector_errors():
    session = Session()
    session.load(deck("rc_step.sp"))
    session.tran("1p", "1n")
    messages = []
    for name in ("nokit_node", "out"):
        if name == "out":
            session.command("ac lin 3 1 1k")
        try:
            session.vector(name)
        except NgspiceError as error:
            messages.append(str(error))
    return messages


def replace_circuit():
    session = Session()
    session.load("* first\nv1 alpha 0 pulse(0 1 0 1f 1f 1 2)\nr1 alpha beta 1k\nc1 beta 0 1p\n")
    session.tran("1p", "3n", 0, "1p")
    session.load("* second\nv1 gamma 0 pulse(0 1 0 1f 1f 1 2)\nr1 gamma delta 2k\nc1 delta 0 1p\n")
    session.tran("1p", "3n", 0, "1p")
    names = session.vector_names()
    circuits = session.command("setcirc")
    return names, session.vector("time"), session.vector("v(delta)"), circuits


def bad_commands():
    session = Session()
    session.load(deck("rc_step.sp"))
    messages = []
    for text in ("nokit_command", "alterparam nokit_parameter = 1"):
        try:
            session.command(text)
        except NgspiceError as error:
            messages.append(str(error))
    return messages


def kit_nfet(text):
    session = Session()
    output = session.load(text)
    falls = []
    for width in (1, 4):
        session.alterparam("wn", width)
        session.reset()
        session.tran("1p", "1n")
        falls.append(crossing(session.vector("time"), 1.8 - session.vector("v(d)"), 0.9))
    return output, falls


# tests

@pytest.mark.ngspice
def test_spinit_set_lines_are_read_back():
    lines, first, second = isolated(read_back_settings)
    assert lines == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    assert first == ("hsa", "1", "", None)
    assert second == ("hsa", "1")


@pytest.mark.ngspice
def test_missing_spinit_fails(tmp_path):
    missing = tmp_path / "nokit" / "spinit"
    with pytest.raises(NgspiceError, match=str(missing)):
        isolated(open_with_spinit, missing)
    with pytest.raises(NgspiceError, match=str(missing)):
        read_spinit(missing)


@pytest.mark.ngspice
def test_spinit_without_set_lines_fails(tmp_path):
    garbled = tmp_path / "spinit"
    garbled.write_text("* sky130 start-up\nsett ngbehavior=hsa\noption klu\n")
    with pytest.raises(NgspiceError, match="no set lines"):
        read_spinit(garbled)
    with pytest.raises(NgspiceError, match=str(garbled)):
        isolated(open_with_spinit, garbled)


def test_default_spinit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        default_spinit()


@pytest.mark.ngspice
def test_one_session_per_process():
    with pytest.raises(NgspiceError, match="already has a Session"):
        isolated(open_twice)


@pytest.mark.ngspice
def test_syntax_errors_raise_and_session_recovers():
    failures = isolated(load_each, ["unknown_subckt.sp", "rc_step.sp"])
    assert "unknown subckt" in failures[0] and "nokit_cell" in failures[0]
    assert failures[1] is None


@pytest.mark.ngspice
def test_garbled_instance_line_raises():
    with pytest.raises(NgspiceError, match="is not a valid"):
        isolated(load_deck_text, "* garbled\nr1 a 0\n")


@pytest.mark.ngspice
def test_missing_include_ends_session():
    first, second = isolated(load_missing_include)
    assert "/nonexistent/nokit/models.spice" in first
    assert "exit" in first
    assert second is not None and "detached" in second


@pytest.mark.ngspice
def test_unconvergeable_decks_raise():
    floating, feedback = isolated(load_each, ["floating_node.sp", "feedback_loop.sp"])
    assert floating is not None and "singular matrix" in floating
    assert feedback is not None and "Timestep too small" in feedback


@pytest.mark.ngspice
def test_rc_step_matches_hand_calculation():
    time, out, current, names = isolated(rc_step)
    tau = 1e3 * 1e-12
    assert {"time", "out", "in", "v1#branch"} <= set(names)
    assert time[0] == 0 and time[-1] == pytest.approx(3e-9, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    assert crossing(time, out, 0.5) == pytest.approx(tau * np.log(2), rel=1e-3)
    assert out[-1] == pytest.approx(1 - np.exp(-3), rel=1e-3)

    # current flows out of the source's positive node, so ngspice reports it negative
    middle = int(np.searchsorted(time, tau))
    assert current[middle] == pytest.approx(-(1 - out[middle]) / 1e3, rel=1e-3)


@pytest.mark.ngspice
def test_missing_and_complex_vectors_raise():
    missing, complex_vector = isolated(vector_errors)
    assert "nokit_node" in missing
    assert "complex" in complex_vector


@pytest.mark.ngspice
def test_second_load_replaces_first():
    names, time, delta, circuits = isolated(replace_circuit)
    assert "delta" in names and "beta" not in names and "alpha" not in names
    assert crossing(time, delta, 0.5) == pytest.approx(2e-9 * np.log(2), rel=1e-3)
    assert sum("first" in line for line in circuits) == 0
    assert sum("second" in line for line in circuits) == 1


@pytest.mark.ngspice
def test_bad_commands_raise():
    unknown, missing_parameter = isolated(bad_commands)
    assert "no such command" in unknown
    assert "nokit_parameter" in missing_parameter and "not found" in missing_parameter


@pytest.mark.ngspice
def test_kit_nfet_loads_with_hsa():
    text = deck("nfet_pulldown.sp").replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    output, (narrow, wide) = isolated(kit_nfet, text)
    assert any("Compatibility modes selected: hs a" in line for line in output)
    assert 0.1e-9 < wide < narrow < 1e-9


@pytest.mark.ngspice
def test_version():
    assert version().startswith("ngspice-45")
    with pytest.raises(NgspiceError, match="nokit"):
        version("/nonexistent/nokit/libngspice.so")


def test_spice_numbers():
    assert spice_number("2n") == pytest.approx(2e-9)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("10ps") == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("1e-12") == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert spice_number(5e-9) == 5e-9
    for garbled in ("", "n2", "1..2n", "fast"):
        with pytest.raises(NgspiceError):
            spice_number(garbled)

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from edgeaccess import capacitance, runs
from edgeaccess.capacitance import CapacitanceError, PinRamp, ThreeStateDeck, ThreeStateStimulus
from edgeaccess.header import Corner
from edgeaccess.measure import MeasureError
from edgeaccess.ngspice import find_errors, read_spinit

CELL = "sky130_fd_sc_hd__ebufn_1"
CORNER = Corner.parse("tt_025C_1v80")
OFF = {"TE_B": 1}
SLOW_RAMP = 400e-12

# AC reference: 1 V at 1 MHz on the pin over dc levels 0 to supply, every 50 mV
AC_FREQUENCY = 1e6
AC_LEVELS = np.linspace(0, CORNER.vdd, 37)

BOUND = 0.05


@pytest.fixture(scope="module")
def cells():
    return capacitance.cell_netlist()


def plain_capacitor() -> ThreeStateDeck:
    stimulus = PinRamp("vz", "z", capacitance.THREE_STATE_RAMP, CORNER.vdd)
    text = f"* plain 10 fF capacitor on the three-state source\n{stimulus.line()}\ncz z 0 10f\n.end\n"
    return ThreeStateDeck(text, "capacitor", "z", {}, stimulus)


@pytest.fixture(scope="module")
def measured(cells, tmp_path_factory):
    decks = {
        0: capacitance.three_state_deck(CELL, ThreeStateStimulus("Z", {"A": 0, **OFF}), CORNER, cells=cells),
        1: capacitance.three_state_deck(CELL, ThreeStateStimulus("Z", {"A": 1, **OFF}), CORNER, cells=cells),
        "slow": capacitance.three_state_deck(CELL, ThreeStateStimulus("Z", {"A": 0, **OFF}, SLOW_RAMP), CORNER,
                                             cells=cells),
        "capacitor": plain_capacitor(),
    }
    folder = tmp_path_factory.mktemp("three_state")
    results = runs.run_jobs([capacitance.three_state_job(deck) for deck in decks.values()], cores=1, root=folder,
                            cache_dir=folder / "cache")
    waves = {name: result[0] for name, result in zip(decks, results)}
    found = {name: capacitance.read_three_state(waves[name], deck) for name, deck in decks.items()}
    for name, value in found.items():
        print(f"{name}: rise {value.rise * 1e15:.4f} fF, fall {value.fall * 1e15:.4f} fF")
    return decks, waves, found


def ac_capacitance(deck: ThreeStateDeck, folder) -> np.ndarray:
    """The pin's small-signal capacitance at each of AC_LEVELS, from ngspice's command line."""
    program = shutil.which("ngspice")
    assert program, "no ngspice on PATH for the AC reference"
    stimulus = deck.stimulus
    assert deck.text.count(stimulus.line()) == 1
    levels = " ".join(f"{level:.4g}" for level in AC_LEVELS)
    control = "\n".join([
        ".control",
        "echo ngbehavior=$ngbehavior",
        f"foreach level {levels}",
        f"alter {stimulus.source} dc = $level",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"print imag(i({stimulus.source}))",
        "end",
        ".endc",
    ])
    text = deck.text.replace(stimulus.line(), f"{stimulus.source} {stimulus.node} 0 dc 0 ac 1")
    assert text.rstrip().endswith(".end")
    text = text.rstrip()[:-len(".end")] + control + "\n.end\n"

    # The command line reads .spiceinit from its working folder, so the kit's settings go there.
    spinit = read_spinit()
    (folder / ".spiceinit").write_text("\n".join([*spinit, "set num_threads=1"]) + "\n")
    (folder / "ac.sp").write_text(text)
    result = subprocess.run([program, "-b", "ac.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 0, "\n".join(lines[-20:])
    assert not find_errors(lines), find_errors(lines)
    behaviour = [line.split("=", 1)[1].strip() for line in lines if line.startswith("ngbehavior=")]
    assert [f"set ngbehavior={value}" for value in behaviour] == [line for line in spinit if "ngbehavior" in line]

    pattern = re.compile(rf"^imag\(i\({re.escape(stimulus.source)}\)\)\s*=\s*(\S+)$")
    currents = [float(match[1]) for match in map(pattern.match, lines) if match]
    assert len(currents) == len(AC_LEVELS), f"{len(currents)} AC currents for {len(AC_LEVELS)} levels"
    # the branch current flows into the source's + node, so a capacitive pin draws a negative one
    return -np.array(currents) / (2 * math.pi * AC_FREQUENCY * 1.0)


@pytest.mark.ngspice
@pytest.mark.parametrize("level", [0, 1])
def test_charge_agrees_with_ac(measured, level, tmp_path):
    decks, _, found = measured
    spot = ac_capacitance(decks[level], tmp_path)
    # Q / swing is C(V) averaged over the swing, so the AC figures are averaged the same way
    mean = np.trapezoid(spot, AC_LEVELS) / CORNER.vdd
    print(f"A={level}: AC mean {mean * 1e15:.4f} fF, at 0, supply/2, supply "
          f"{spot[0] * 1e15:.4f}, {spot[len(spot) // 2] * 1e15:.4f}, {spot[-1] * 1e15:.4f} fF")
    assert found[level].rise == pytest.approx(mean, rel=BOUND)
    assert found[level].fall == pytest.approx(mean, rel=BOUND)


@pytest.mark.ngspice
def test_ramp_length_does_not_move_the_figure(measured):
    _, _, found = measured
    assert found["slow"].rise == pytest.approx(found[0].rise, rel=BOUND)
    assert found["slow"].fall == pytest.approx(found[0].fall, rel=BOUND)


@pytest.mark.ngspice
def test_plain_capacitor_by_hand(measured):
    # 10 fF charged by 1.8 V takes 18 fC, so a lost factor of 2 or a swapped sign is far outside 1%
    _, _, found = measured
    assert found["capacitor"].rise == pytest.approx(10e-15, rel=0.01)
    assert found["capacitor"].fall == pytest.approx(10e-15, rel=0.01)


@pytest.mark.ngspice
def test_garbled_current_fails(measured):
    decks, waves, _ = measured
    wave = dict(waves[0])
    current = wave["i(vz)"].copy()
    current[len(current) // 2] = np.nan
    with pytest.raises(CapacitanceError, match="not finite"):
        capacitance.read_three_state({**wave, "i(vz)": current}, decks[0])
    with pytest.raises(CapacitanceError, match="one length"):
        capacitance.read_three_state({**wave, "i(vz)": wave["i(vz)"][:-1]}, decks[0])
    with pytest.raises(MeasureError, match="gave no i\\(vz\\)"):
        capacitance.read_three_state({"time": wave["time"]}, decks[0])


def test_deck_holds_the_kit_cell(cells):
    deck = capacitance.three_state_deck(CELL, ThreeStateStimulus("Z", {"A": 1, **OFF}), CORNER, cells=cells)
    lines = deck.text.strip().splitlines()
    assert lines[0].startswith("* edgeaccess three-state pin capacitance: sky130_fd_sc_hd__ebufn_1 Z")
    assert lines[-1] == ".end"
    assert cells.text(CELL).strip() in deck.text
    assert "vte_b te_b 0 {supply}" in lines and "xdut a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_1" in lines


def test_driver_turned_on_is_refused(cells):
    with pytest.raises(CapacitanceError, match="TE_B=0 turns the driver on"):
        capacitance.three_state_deck(CELL, ThreeStateStimulus("Z", {"A": 0, "TE_B": 0}), CORNER, cells=cells)


def test_missing_cell_is_refused(cells):
    with pytest.raises(CapacitanceError, match="has no cell sky130_fd_sc_hd__nocell"):
        capacitance.three_state_deck("sky130_fd_sc_hd__nocell", ThreeStateStimulus("Z", {"A": 0, **OFF}), CORNER,
                                     cells=cells)


def test_missing_pin_is_refused(cells):
    with pytest.raises(CapacitanceError, match="has no pin Y"):
        capacitance.three_state_deck(CELL, ThreeStateStimulus("Y", {"A": 0, **OFF}), CORNER, cells=cells)


def test_undriven_input_is_refused(cells):
    with pytest.raises(CapacitanceError, match="input A is left undriven"):
        capacitance.three_state_deck(CELL, ThreeStateStimulus("Z", OFF), CORNER, cells=cells)


@pytest.mark.parametrize("function, levels, value", [
    ("(TE_B)", {"TE_B": 1}, 1),
    ("(TE')", {"TE": 1}, 0),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("A B + C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
])
def test_liberty_function(function, levels, value):
    assert capacitance.liberty_value(function, levels) == value

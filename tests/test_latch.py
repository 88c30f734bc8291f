import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from edgeaccess import flow, read_path, runs, sense_stage
from edgeaccess.header import Corner

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
MODEL = ROOT / "results" / MACRO / CORNER / "model.json"
VDD = 1.8


def sense_read(history, access, resolved=True, dv=0.2, rise=100e-12, reset=900e-12, fall=300e-12):
    if not resolved:
        return sense_stage.SenseRead(4e-10, 6.89e-15, False, 4.3e-9, dv, history=history)
    return sense_stage.SenseRead(4e-10, 6.89e-15, True, 4.3e-9, dv, False, False, access - 4e-10, access, rise,
                                 reset, fall, history)


# two histories taken together

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_read_takes_the_slower_access_and_larger_transitions(order):
    reads = [sense_read("opposite", 500e-12, rise=110e-12, reset=900e-12),
             sense_read("same", 520e-12, dv=0.19, rise=100e-12, reset=950e-12, fall=310e-12)]
    worse = sense_stage.worse([reads[index] for index in order])
    assert (worse.history, worse.wl_to_dout, worse.dv) == ("same", 520e-12, 0.19)
    assert (worse.rise_transition, worse.reset, worse.fall_transition) == (110e-12, 950e-12, 310e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_failure_after_either_history_fails_the_point(order):
    reads = [sense_read("opposite", 500e-12, resolved=False, dv=0.05), sense_read("same", 520e-12)]
    worse = sense_stage.worse([reads[index] for index in order])
    assert not worse.resolved and worse.history == "opposite" and worse.dv == 0.05
    both = sense_stage.worse([sense_read("opposite", 0, resolved=False, dv=0.04),
                              sense_read("same", 0, resolved=False, dv=0.06)])
    assert both.history == "opposite and same" and both.dv == 0.06
    name = sense_stage.failure_name(CORNER, 1, both)
    assert name == ("read failure at tt_025C_1v80, port 1, after opposite and same data, wordline to EN 0.400 ns: "
                    "dV 0.060 V at EN")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_path_read_in_both_orders(order):
    base = read_path.PathRead(0, 5e-12, 6.89e-15, 2.0e-9, 1.1e-9, 1.9e-9, 0.35e-9, {"dout": 2.0e-9}, True, 1.0,
                              "opposite")
    later = replace(base, access=2.1e-9, rise_transition=1.0e-9, reset=2.0e-9, fall_transition=0.3e-9,
                    timeline={"dout": 2.1e-9}, history="same")
    worse = read_path.worse([[base, later][index] for index in order])
    assert (worse.access, worse.history, worse.timeline) == (2.1e-9, "same", {"dout": 2.1e-9})
    assert (worse.rise_transition, worse.reset, worse.fall_transition) == (1.1e-9, 2.0e-9, 0.35e-9)


# worst access at the smallest resolving differential

def sweep(senses, dvs):
    return [replace(sense_read("opposite", 400e-12 + sense), dv=dv, sense=sense) for sense, dv in zip(senses, dvs)]


@pytest.mark.parametrize("reverse", [False, True])
def test_latch_is_slowest_at_the_smallest_differential(reverse):
    reads = sweep([147e-12, 126e-12, 116e-12], [0.116, 0.146, 0.174])
    failed = sense_read("opposite", 0, resolved=False, dv=0.083)
    moved = replace(sense_read("opposite", 600e-12), dv=0.6, sense=300e-12, moved=True)
    reads = reads + [failed, moved]
    assert sense_stage.worst_at_smallest(reads[::-1] if reverse else reads) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_slower_latch_at_a_larger_differential_is_named(reverse):
    reads = sweep([147e-12, 149e-12, 116e-12], [0.116, 0.146, 0.174])
    message = sense_stage.worst_at_smallest(reads[::-1] if reverse else reads)
    assert "greatest (149.00 ps) at dV 0.146 V, not at the smallest resolving dV 0.116 V" in message


def test_sweep_with_no_latch_read_fails():
    with pytest.raises(sense_stage.sense.FitError):
        sense_stage.worst_at_smallest([sense_read("opposite", 0, resolved=False)])


def test_committed_sweeps_are_slowest_at_the_smallest_differential():
    model = json.loads(MODEL.read_text())
    for port, entry in model["ports"].items():
        assert entry["worst_at_smallest"] is None, port
        usable = [sense_stage.SenseRead(**read) for read in entry["sense_fitted"] + entry["sense_held"]]
        assert sense_stage.worst_at_smallest(usable) is None


# decks on ngspice

@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


@pytest.mark.ngspice
@pytest.mark.parametrize("name, data", [("l1_read0_after1.sp", 0), ("l1_read1_after0.sp", 1)])
def test_first_review_deck_is_a_named_read_failure(name, data, tmp_path):
    """The first review's case: wordline 0.3 ns ahead of EN on 128 rows at tt, read after the opposite data, with
    1.3 ns from the history read's precharge to the measured read."""
    job = runs.Job((CASES / name).read_text(), [runs.Point(("tran 2.5p 8.6n 0 5p",), sense_stage.STAGE_VECTORS)])
    [[wave]] = runs.run_jobs([job], cores=1, root=tmp_path)
    # the review's timing, as tests/cases/make_l1_decks.py writes it
    windows = {"read": 3.9e-9, "reset": 6.2e-9, "data": data}
    read = sense_stage.read_sense(wave, windows, VDD, 0.3e-9, flow.C_REF, "opposite")
    assert not read.resolved
    worse = sense_stage.worse([read, sense_read("same", 500e-12)])
    assert sense_stage.failure_name(CORNER, 0, worse).startswith(
        "read failure at tt_025C_1v80, port 0, after opposite data, wordline to EN 0.300 ns")


def forced(deck_text: str, moment: float) -> str:
    """The stage deck with both bitlines driven to the opposite differential from `moment` until 0.2 ns before the
    measured read's precharge."""
    release = sense_stage.RESET_START - 0.2e-9
    return deck_text + "\n".join([
        "",
        "* bitlines forced to the opposite differential",
        ".model force_switch sw vt=0.9 vh=0 ron=10 roff=1e12",
        f"vforce force 0 pwl(0 0 {moment:.6g} 0 {moment + 20e-12:.6g} 1.8 {release:.6g} 1.8 {release + 20e-12:.6g} 0)",
        "vbl_forced bl_forced 0 0",
        "vbr_forced br_forced 0 {supply}",
        "sforce_bl bl bl_forced force 0 force_switch",
        "sforce_br br br_forced force 0 force_switch",
        "",
    ])


@pytest.mark.ngspice
def test_regenerated_latch_ignores_the_bitlines(setup, tmp_path):
    deck = sense_stage.sense_stage(setup, 0, 0.45e-9, "opposite")
    en = sense_stage.READ_START + sense_stage.WL_RAMP / 2 + 0.45e-9
    release = sense_stage.RESET_START - 0.2e-9
    jobs = [runs.Job(forced(deck.text, moment), [runs.Point((sense_stage.DEFAULT_TIMING.tran,), sense_stage.STAGE_VECTORS)])
            for moment in (en + 0.3e-9, en - 0.2e-9)]
    after, before = [result[0] for result in runs.run_jobs(jobs, cores=2, root=tmp_path)]

    # forced once the latch has regenerated: dout holds within 10% of vdd
    time = after["time"]
    window = (time >= en + 0.3e-9) & (time <= release)
    start = np.interp(en + 0.3e-9, time, after["v(dout)"])
    assert start > 0.9 * VDD
    assert np.max(np.abs(after["v(dout)"][window] - start)) < 0.1 * VDD

    # forced while the latch is still open: the same drive reaches dout, so the check above can fail
    assert np.interp(release, before["time"], before["v(dout)"]) < 0.1 * VDD


# the law's range: both ends fitted whatever the count, and a failure only below it

def law_sweep(count, failed_dv=None):
    reads = [sense_stage.SenseRead(4e-10 + index * 1e-11, 6.89e-15, True, 4.3e-9, dv, False, False,
                                   20e-12 / np.sqrt(dv - 0.05) + 50e-12, 1e-9, 1e-10, 9e-10, 3e-10, "opposite")
             for index, dv in enumerate(np.linspace(0.1, 0.5, count))]
    if failed_dv is not None:
        reads.insert(0, sense_stage.SenseRead(3e-10, 6.89e-15, False, 4.2e-9, failed_dv, history="opposite"))
    return reads


@pytest.mark.parametrize("count", [7, 8])
def test_both_ends_of_the_sweep_are_fitted(count):
    law, fitted, held, floor = sense_stage.fit_sense(law_sweep(count, failed_dv=0.09))
    assert (law.dv_min, law.dv_max) == (0.1, 0.5)
    assert {fitted[0].dv, fitted[-1].dv} == {0.1, 0.5} and all(0.1 < read.dv < 0.5 for read in held)
    assert floor == 0.09 and law.b < floor


def test_a_sweep_with_no_failure_has_no_floor():
    law, _, _, floor = sense_stage.fit_sense(law_sweep(8))
    assert floor is None and law.dv_min == 0.1
    with pytest.raises(sense_stage.sense.FitError, match="outside the law's range"):
        law.delay(0.099)

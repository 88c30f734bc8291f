"""Deck timing by process or by corner, and a sense point that cannot be read named by corner, port, history and point."""

import numpy as np
import pytest
from types import SimpleNamespace

from edgeaccess import measure, read_path, sense_stage
from edgeaccess.header import Corner

SS = "ss_025C_1v80"


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ff_025C_1v80", "tt_100C_1v80", "tt_025C_1v90"])
def test_tt_timing_serves_every_process_but_ss(corner):
    setup = SimpleNamespace(corner=Corner.parse(corner))
    assert sense_stage.stage_timing(setup) == sense_stage.DEFAULT_TIMING
    assert read_path.path_clock(setup) == read_path.DEFAULT_CLOCK
    assert sense_stage.DEFAULT_TIMING.tran == "tran 2.5p 9.8n 0 5p"


def test_ss_keeps_the_history_read_and_waits_longer_for_the_rest():
    setup = SimpleNamespace(corner=Corner.parse(SS))
    timing, tt = sense_stage.stage_timing(setup), sense_stage.DEFAULT_TIMING
    assert timing.history_end == tt.history_end
    assert timing.read_start > tt.read_start and timing.reset_start > tt.reset_start and timing.stop > tt.stop
    assert timing.stop - timing.reset_start > tt.stop - tt.reset_start
    assert timing.tran == "tran 2.5p 16.7n 0 5p"
    assert read_path.path_clock(setup).period == 9e-9


def test_tt_at_1v70_takes_the_timing_of_ss_by_name():
    setup = SimpleNamespace(corner=Corner.parse("tt_025C_1v70"))
    ss = SimpleNamespace(corner=Corner.parse(SS))
    assert sense_stage.stage_timing(setup) == sense_stage.stage_timing(ss) != sense_stage.DEFAULT_TIMING
    assert read_path.path_clock(setup) == read_path.path_clock(ss)


def test_a_sense_point_that_cannot_be_read_is_named(monkeypatch):
    time = np.linspace(0, 10e-9, 1001)
    step = lambda moment: np.where(time > moment, 1.8, 0.0)
    # dout never left the history read's 1, so the measured read has no rising edge
    wave = {"time": time, "v(en)": step(5.5e-9), "v(wlb)": step(5.1e-9), "v(dout)": np.full_like(time, 1.8),
            "v(xsa.dint)": np.full_like(time, 1.8), "v(xsa.dint_bar)": np.zeros_like(time), "v(pen)": 1.8 - step(7.4e-9)}
    deck = sense_stage.StageDeck("* deck\n.end\n", {}, {"read": 5.1e-9, "reset": 7.4e-9, "data": 1})
    monkeypatch.setattr(sense_stage, "sense_stage", lambda *args: deck)
    setup = SimpleNamespace(corner=Corner.parse(SS), measure=lambda jobs, kind, cls, read: [[read(0, 0, wave)]])
    with pytest.raises(measure.MeasureError, match="ss_025C_1v80, sense stage port 1 after opposite data, wordline "
                                                   "to EN 0.400 ns, 6.89 fF: no rise"):
        sense_stage.sense_batches(setup, {1: [(0.4e-9, 6.89e-15)]}, "coarse")


# sense sweep by process

def sweep_read(tdelay, resolved=True, moved=False):
    return sense_stage.SenseRead(tdelay, 6.89e-15, resolved, moved=moved)


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_tt_and_ss_keep_the_sweep_of_their_builds(process):
    assert sense_stage.sense_delays(process) == sense_stage.SENSE_DELAYS
    assert sense_stage.sense_delays(process)[0] == pytest.approx(0.30e-9)
    assert sense_stage.fine_step(process) == sense_stage.FINE_STEP == pytest.approx(0.01e-9)


def test_ff_starts_earlier_and_steps_finer():
    delays = sense_stage.sense_delays("ff")
    assert delays[:5] == pytest.approx((0.10e-9, 0.15e-9, 0.20e-9, 0.25e-9, 0.30e-9))
    assert list(delays) == sorted(delays) and len(set(delays)) == len(delays)
    assert sense_stage.fine_step("ff") == pytest.approx(0.005e-9)


FINE_10 = [0.26, 0.27, 0.28, 0.29, 0.31, 0.32, 0.33, 0.34]
FINE_5 = [0.255, 0.26, 0.265, 0.27, 0.275, 0.28, 0.285, 0.29, 0.295, 0.305, 0.31, 0.315, 0.32, 0.325, 0.33, 0.335,
          0.34, 0.345]


@pytest.mark.parametrize("step, expected", [(0.01e-9, FINE_10), (0.005e-9, FINE_5)])
def test_fine_points_lie_between_the_last_failure_and_the_first_moved_point(step, expected):
    # from 0.25 ns, the last failure, to 0.35 ns, the first point where dout moved; 0.30 ns is a coarse point
    reads = [sweep_read(0.20e-9, resolved=False), sweep_read(0.25e-9, resolved=False), sweep_read(0.30e-9),
             sweep_read(0.35e-9, moved=True)]
    assert sense_stage.fine_delays(reads, step) == pytest.approx([delay * 1e-9 for delay in expected])


def test_early_enables_by_corner_name_and_else_by_process():
    from edgeaccess.kit import MACROS, KitError

    facts = MACROS["sky130_sram_1kbyte_1rw1r_32x256_8"]
    at_1v70 = facts.at_corner("early_offsets", Corner.parse("tt_025C_1v70"))
    at_tt = facts.at_corner("early_offsets", Corner.parse("tt_025C_1v80"))
    assert at_1v70 == facts.early_offsets["tt_025C_1v70"] != at_tt == facts.early_offsets["tt"]
    # 1.9 V has no value of its own and takes tt's
    assert facts.at_corner("early_offsets", Corner.parse("tt_025C_1v90")) == at_tt
    with pytest.raises(KitError, match="not measured at process"):
        facts.at_corner("early_offsets", Corner.parse("sf_025C_1v80"))
    with pytest.raises(KitError, match="not measured on this macro"):
        MACROS["sky130_sram_2kbyte_1rw1r_32x512_8"].at_corner("early_offsets", Corner.parse("tt_025C_1v80"))

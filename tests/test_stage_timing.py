"""Deck timing by process, and a sense point that cannot be read named by corner, port, history and point."""

import numpy as np
import pytest
from types import SimpleNamespace

from edgeaccess import measure, read_path, sense_stage
from edgeaccess.header import Corner

SS = "ss_025C_1v80"


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ff_025C_1v80", "tt_100C_1v80"])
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
                                                   "to EN 0.40 ns, 6.89 fF: no rise"):
        sense_stage.sense_batches(setup, {1: [(0.4e-9, 6.89e-15)]}, "coarse")

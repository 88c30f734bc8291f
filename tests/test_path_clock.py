from types import SimpleNamespace

import pytest

from edgeaccess import read_path
from edgeaccess.header import Corner


def at(name):
    return SimpleNamespace(corner=Corner.parse(name))


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ff_025C_1v80", "tt_100C_1v80"])
def test_tt_and_ff_keep_the_clock_of_the_committed_runs(name):
    assert read_path.path_clock(at(name)) == read_path.PathClock(5e-9, 2e-9, 5e-9, 2.5e-9)


def test_ss_gets_room_for_its_three_nanosecond_reset():
    clock = read_path.path_clock(at("ss_025C_1v80"))
    # the reset (3.1 to 3.2 ns at the ss probe) must fall inside both the high phase and the window after the edge
    assert clock.high > 3.2e-9 and clock.reset_window > 3.2e-9
    assert clock.period - clock.high >= read_path.DEFAULT_CLOCK.period - read_path.DEFAULT_CLOCK.high
    assert clock.measured_low >= read_path.DEFAULT_CLOCK.measured_low


def test_tt_at_1v70_gets_room_for_its_reset_by_name():
    # the reset at 1.7 V (2.73 to 2.78 ns at the probe) is past tt's 2.5-ns window; the corner's name picks the
    # clock, so tt at 1.8 V and 1.9 V keep theirs
    clock = read_path.path_clock(at("tt_025C_1v70"))
    assert clock.high > 2.78e-9 and clock.reset_window > 2.78e-9
    assert clock == read_path.path_clock(at("ss_025C_1v80"))
    assert read_path.path_clock(at("tt_025C_1v90")) == read_path.DEFAULT_CLOCK

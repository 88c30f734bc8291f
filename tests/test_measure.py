import numpy as np
import pytest

from edgeaccess import measure
from edgeaccess.measure import MeasureError

TIME = np.linspace(0, 10e-9, 1001)


def ramp(start, stop, low=0.0, high=1.8):
    return np.clip((TIME - start) / (stop - start), 0, 1) * (high - low) + low


def test_rise_crossing_hand_value():
    wave = ramp(1e-9, 2e-9)
    assert measure.crossing(TIME, wave, 0.9, "rise") == pytest.approx(1.5e-9, abs=1e-15)


def test_fall_is_not_rise():
    wave = 1.8 - ramp(1e-9, 2e-9)
    assert measure.crossing(TIME, wave, 0.9, "fall") == pytest.approx(1.5e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.crossing(TIME, wave, 0.9, "rise")


def test_after_picks_the_second_edge():
    wave = ramp(1e-9, 2e-9) - ramp(3e-9, 4e-9) + ramp(5e-9, 6e-9)
    assert measure.crossing(TIME, wave, 0.9, "rise", after=2.5e-9) == pytest.approx(5.5e-9, abs=1e-15)


def test_window_just_short_of_edge_raises():
    wave = ramp(1e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.crossing(TIME, wave, 0.9, "rise", before=1.49e-9)


def test_transition_ten_ninety():
    wave = ramp(1e-9, 2e-9)
    assert measure.transition(TIME, wave, 1.8, "rise") == pytest.approx(0.8e-9, abs=1e-15)
    fall = 1.8 - wave
    assert measure.transition(TIME, fall, 1.8, "fall") == pytest.approx(0.8e-9, abs=1e-15)


def test_logic_levels_and_undecided():
    wave = ramp(1e-9, 2e-9)
    assert measure.logic_at(TIME, wave, 0.5e-9, 1.8) == 0
    assert measure.logic_at(TIME, wave, 3e-9, 1.8) == 1
    with pytest.raises(MeasureError):
        measure.logic_at(TIME, wave, 1.5e-9, 1.8)


@pytest.mark.parametrize("time, values", [
    ([0, 1], [0]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [0, float("nan"), 2]),
])
def test_garbled_waveform_raises(time, values):
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.5, "rise")

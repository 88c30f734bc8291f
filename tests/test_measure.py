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


@pytest.mark.parametrize("level, band, value", [
    (1.08, (0.4, 0.6), 1),      # exactly 60% of 1.8 V
    (1.079, (0.4, 0.6), None),  # just under it
    (0.72, (0.4, 0.6), 0),      # exactly 40%
    (0.721, (0.4, 0.6), None),
    (1.57, (0.4, 0.6), 1),      # a history read of 1 still rising into 27.56 fF
    (1.57, (0.1, 0.9), None),
])
def test_logic_band(level, band, value):
    time, wave = [0.0, 1e-9], [level, level]
    if value is None:
        with pytest.raises(MeasureError, match="neither 0 nor 1"):
            measure.logic_at(time, wave, 0.5e-9, 1.8, *band)
    else:
        assert measure.logic_at(time, wave, 0.5e-9, 1.8, *band) == value


def test_logic_band_must_be_ordered():
    with pytest.raises(MeasureError, match="not 0 < low < high < 1"):
        measure.logic_at([0.0, 1e-9], [0.0, 0.0], 0.5e-9, 1.8, 0.6, 0.4)


@pytest.mark.parametrize("time, values", [
    ([0, 1], [0]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [0, float("nan"), 2]),
])
def test_garbled_waveform_raises(time, values):
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.5, "rise")


def piecewise(points):
    """A waveform through (time ns, level V) corners, sampled every 1 ps."""
    time = np.arange(0, points[-1][0] + 1e-9, 1e-3) * 1e-9
    return time, np.interp(time, [t * 1e-9 for t, _ in points], [level for _, level in points])


def test_settled_rise_ends_after_the_stall():
    # 10% (0.18 V) at 0.1 ns; 90% (1.62 V) first at 0.9 ns on the way to a 1.629 V stall, back to 1.53 V, through
    # 1.62 V again at 2.2 + 0.09 = 2.29 ns (1 V/ns), then a reset that falls through 50% at 4.5 ns
    time, wave = piecewise([(0, 0.0), (0.1, 0.18), (0.9, 1.62), (0.91, 1.629), (2.0, 1.53), (2.2, 1.53),
                            (2.47, 1.8), (4.0, 1.8), (5.0, 0.0)])
    assert measure.transition(time, wave, 1.8, "rise") == pytest.approx(0.8e-9, abs=2e-12)
    assert measure.transition(time, wave, 1.8, "rise", settle=True) == pytest.approx(2.19e-9, abs=2e-12)


def test_settled_rise_without_a_stall_is_the_plain_one():
    time, wave = piecewise([(0, 0.0), (0.1, 0.18), (0.9, 1.62), (1.0, 1.8), (4.0, 1.8), (5.0, 0.0)])
    assert measure.transition(time, wave, 1.8, "rise", settle=True) == pytest.approx(0.8e-9, abs=2e-12)
    assert measure.transition(time, wave, 1.8, "fall", after=3e-9, settle=True) == pytest.approx(0.8e-9, abs=2e-12)


def test_settled_fall_ends_after_the_bump():
    # 90% at 0.1 ns, 10% (0.18 V) first at 0.5 ns, a bump to 0.3 V, through 0.18 V again at 1.2 + 0.12/0.3 * 0.1
    time, wave = piecewise([(0, 1.8), (0.1, 1.62), (0.5, 0.18), (0.55, 0.17), (1.0, 0.3), (1.2, 0.3), (1.3, 0.0),
                            (3.0, 0.0)])
    assert measure.transition(time, wave, 1.8, "fall", settle=True) == pytest.approx(1.14e-9, abs=2e-12)

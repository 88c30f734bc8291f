import numpy as np
import pytest

from edgeaccess import sense
from edgeaccess.sense import FitError


def paper_row():
    # threshold-logic paper, section 4, Table 1, row T=1: a 220 ps, b 0.5, c 83 ps over N = 1..32
    n = np.arange(1, 33, dtype=float)
    return n, 220.0 / np.sqrt(n - 0.5) + 83.0


def test_fit_recovers_paper_row():
    n, delay = paper_row()
    law = sense.fit(n, delay)
    assert law.a == pytest.approx(220.0, rel=0.005)
    assert law.b == pytest.approx(0.5, rel=0.005)
    assert law.c == pytest.approx(83.0, rel=0.005)
    assert law.worst_pct < 0.01


def test_hand_value():
    law = sense.SenseLaw(220.0, 0.5, 83.0, 1, 32, 0)
    # 220 / sqrt(4.5 - 0.5) + 83 = 193
    assert float(law.delay(4.5)) == pytest.approx(193.0, abs=1e-9)


def test_floor_bounds_b_from_below():
    n, delay = paper_row()
    law = sense.fit(n, delay, floor=0.6)
    assert law.b >= 0.6


def test_floor_just_at_smallest_point_fails():
    n, delay = paper_row()
    with pytest.raises(FitError):
        sense.fit(n, delay, floor=1.0)


def test_point_order_does_not_matter():
    n, delay = paper_row()
    forward = sense.fit(n, delay)
    backward = sense.fit(n[::-1], delay[::-1])
    assert forward.a == pytest.approx(backward.a, rel=1e-9)
    assert forward.b == pytest.approx(backward.b, rel=1e-9)


def test_below_b_raises():
    law = sense.SenseLaw(220.0, 0.5, 83.0, 1, 32, 0)
    with pytest.raises(FitError):
        law.delay(0.5)


@pytest.mark.parametrize("dv, delay", [
    ([0.2, 0.3, 0.4], [3, 2, 1]),
    ([0.2, 0.3, 0.4, float("nan")], [4, 3, 2, 1]),
    ([0.2, 0.3, 0.4, 0.5], [4, 3, 2, -1]),
    ([0.2, 0.3, 0.3, 0.5], [4, 3, 2, 1]),
])
def test_garbled_points_raise(dv, delay):
    with pytest.raises(FitError):
        sense.fit(dv, delay)

import numpy as np
import pytest

from edgeaccess import load
from edgeaccess.sense import FitError


def test_paper_carry_force_example():
    # threshold-logic paper, section 4: g 2.1 ps, p 219 ps, h 32 gives 286.2 ps
    law = load.LoadLaw(2.1, 219.0, 1.0, 1, 32, 0)
    assert float(law.delay(32)) == pytest.approx(286.2, abs=1e-9)


def test_fit_recovers_line_and_reference_scaling():
    reference = 6.89e-15
    loads = np.array([1.72e-15, 6.89e-15, 13.78e-15, 27.56e-15])
    delay = 2.1 * loads / reference + 219.0
    law = load.fit(loads, delay, reference)
    assert law.g == pytest.approx(2.1)
    assert law.p == pytest.approx(219.0)
    assert float(law.at_load(20e-15)) == pytest.approx(2.1 * 20 / 6.89 + 219.0)


def test_a_factor_of_two_in_reference_is_seen():
    loads = np.array([1.0, 2.0, 4.0])
    law = load.fit(loads, 3 * loads, 1.0)
    doubled = load.fit(loads, 3 * loads, 2.0)
    assert float(doubled.at_load(3.0)) == pytest.approx(float(law.at_load(3.0)))
    assert doubled.g == pytest.approx(2 * law.g)


@pytest.mark.parametrize("loads, delay, reference", [
    ([1, 2], [1, 2], 1),
    ([1, 2, 0], [1, 2, 3], 1),
    ([1, 2, 2], [1, 2, 3], 1),
    ([1, 2, 3], [1, float("inf"), 3], 1),
    ([1, 2, 3], [1, 2, 3], 0),
])
def test_garbled_points_raise(loads, delay, reference):
    with pytest.raises(FitError):
        load.fit(loads, delay, reference)


def test_piecewise_law_interpolates_in_each_interval():
    law = load.PiecewiseLoad((1e-15, 2e-15, 4e-15), (-10e-12, 0.0, 30e-12), 2e-15)
    assert float(law.at_load(1.5e-15)) == pytest.approx(-5e-12, rel=1e-6, abs=0)
    # last interval: 3 fF is halfway between 2 and 4 fF
    assert float(law.at_load(3e-15)) == pytest.approx(15e-12, rel=1e-6, abs=0)
    (g0, p0), (g1, p1) = law.segments()
    assert g0 * (1.5 / 2) + p0 == pytest.approx(-5e-12, rel=1e-6, abs=0)  # h = 1.5 fF / 2 fF
    assert g1 == pytest.approx(30e-12, rel=1e-6, abs=0)                      # 30 ps over h from 1 to 2


@pytest.mark.parametrize("capacitance", [0.99e-15, 4.01e-15])
def test_piecewise_law_refuses_loads_just_outside(capacitance):
    law = load.PiecewiseLoad((1e-15, 2e-15, 4e-15), (-10e-12, 0.0, 30e-12), 2e-15)
    with pytest.raises(FitError):
        law.at_load(capacitance)


@pytest.mark.parametrize("loads, deltas", [((1e-15,), (0.0,)), ((2e-15, 1e-15), (0.0, 1e-12)),
                                           ((1e-15, 2e-15), (0.0, float("nan")))])
def test_garbled_piecewise_law_raises(loads, deltas):
    with pytest.raises(FitError):
        load.PiecewiseLoad(loads, deltas, 1e-15)

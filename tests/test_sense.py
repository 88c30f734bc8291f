import json
from pathlib import Path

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


def test_the_floor_leaves_b_free():
    # the row's b is 0.5; a failure at 0.6, below the smallest fitted point, bounds the domain and not b
    n, delay = paper_row()
    law = sense.fit(n, delay, floor=0.6)
    assert law.b == pytest.approx(0.5, rel=0.005)
    assert (law.dv_min, law.dv_max) == (1.0, 32.0)


def test_floor_just_below_smallest_point_fits():
    n, delay = paper_row()
    assert sense.fit(n, delay, floor=1.0 - 1e-9).b == pytest.approx(0.5, rel=0.005)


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


# the law off its range and on shapes that it does not describe

SS = Path(__file__).resolve().parents[1] / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "ss_025C_1v80"


def committed_ss_port0():
    entry = json.loads((SS / "model.json").read_text())["ports"]["0"]
    return sense.SenseLaw(**entry["sense_law"]), entry


@pytest.mark.parametrize("where", ["floor", "gap", "just below", "past the top"])
def test_the_committed_ss_law_refuses_dv_off_its_range(where):
    law, entry = committed_ss_port0()
    dv = {"floor": entry["sense_floor"], "gap": (entry["sense_floor"] + law.dv_min) / 2,
          "just below": law.dv_min * (1 - 1e-9), "past the top": law.dv_max * 1.01}[where]
    with pytest.raises(FitError, match="outside the law's range"):
        law.delay(dv)


def test_the_committed_ss_law_at_its_smallest_point():
    law, entry = committed_ss_port0()
    [smallest] = [read for read in entry["sense_fitted"] if read["dv"] == law.dv_min]
    assert float(law.delay(law.dv_min)) == pytest.approx(smallest["sense"], rel=0.05)


DV = np.linspace(0.1, 0.5, 9)


@pytest.mark.parametrize("name, delay, why", [
    ("rising", 100e-12 + 12.5e-12 * (DV - 0.1), "do not fall"),
    ("flat", 200e-12 + 1e-12 * np.cos(np.arange(9) * 2.1), "rests on its bound 0.1 V"),
    ("line", 200e-12 - 250e-12 * (DV - 0.1), "rests on its bound -5 V"),
])
def test_shapes_that_the_law_does_not_describe_are_refused(name, delay, why):
    with pytest.raises(FitError, match=why):
        sense.fit(DV, delay)


@pytest.mark.parametrize("model", sorted(SS.parent.glob("*/model.json")), ids=lambda path: path.parent.name)
def test_every_committed_law_falls_over_its_range(model):
    for port, entry in json.loads(model.read_text())["ports"].items():
        law = sense.SenseLaw(**entry["sense_law"])
        assert law.a > 0, port
        assert float(law.delay(law.dv_min)) > float(law.delay(law.dv_max)) > 0, port
        if entry["sense_floor"] is not None:
            assert entry["sense_floor"] < law.dv_min, port

import numpy as np
import pytest

from edgeaccess import flow, measure, model, read_path


@pytest.mark.parametrize("model_value, reference, inside", [
    (105.0e-12, 100.0e-12, True),        # exactly 5%
    (105.2e-12, 100.0e-12, False),       # just past 5%
    (12.0e-12, 10.0e-12, True),          # 2 ps is looser than 5% of 10 ps
    (12.1e-12, 10.0e-12, False),         # just past 2 ps
    (94.9e-12, 100.0e-12, False),        # below, just past 5%
])
def test_accuracy_bound(model_value, reference, inside):
    assert flow.within(model_value, reference) is inside


def synthetic_path(access=0.9e-9, reset=1.0e-9):
    """Clock edges of a path deck and a dout that reads 0, then 1, then resets."""
    clocking = read_path.Clocking(5e-9, 2e-9, 5e-12)
    edges = clocking.edges(3)
    time = np.linspace(0, 13e-9, 13001)
    vdd = 1.8

    def ramp(at, width, rising):
        share = np.clip((time - at) / width + 0.5, 0, 1)
        return share if rising else 1 - share

    clock = np.zeros_like(time)
    for moment, level in edges:
        clock = np.where(time >= moment, level, clock)
    clock = clock * vdd
    fall, rise = edges[3][0], edges[4][0]
    dout = vdd * np.minimum(ramp(fall + access, 0.1e-9, True), ramp(rise + reset, 0.2e-9, False))
    wave = {"time": time}
    probes = {name: name for name in read_path.PATH_VECTORS}
    sense_enable = vdd * np.minimum(ramp(fall + 1.5e-9, 0.05e-9, True), ramp(rise + 0.2e-9, 0.05e-9, False))
    signals = {"clk": clock, "dout": dout, "s_en": sense_enable,
               "wl_en": vdd * ramp(fall + 0.3e-9, 0.05e-9, True), "wl": vdd * np.minimum(ramp(fall + 0.4e-9, 0.05e-9, True), ramp(rise + 0.1e-9, 0.05e-9, False)),
               "br": vdd * np.maximum(ramp(fall + 0.6e-9, 0.1e-9, False), ramp(rise + 0.5e-9, 0.1e-9, True)),
               "rbl_bl": vdd * ramp(fall + 1.0e-9, 0.1e-9, False),
               "dint_bar": vdd * ramp(fall + 0.8e-9, 0.1e-9, False), "dint": vdd * np.ones_like(time),
               "p_en_bar": vdd * ramp(rise + 0.3e-9, 0.05e-9, False), "bl": vdd * np.ones_like(time)}
    for name in read_path.PATH_VECTORS:
        wave[f"v({name})"] = signals[name]
    deck = read_path.PathDeck("", probes, edges, 13e-9, 0)
    return wave, deck


def test_path_read_hand_values():
    wave, deck = synthetic_path(access=0.9e-9, reset=1.0e-9)
    read = read_path.read_path(wave, deck, 1.8, 0, 5e-12, 6.89e-15)
    # the clock is an ideal step here, so the delays are the ramps' 50% points
    assert read.access == pytest.approx(0.9e-9, abs=1e-12)
    assert read.reset == pytest.approx(1.0e-9, abs=1e-12)
    assert read.rise_transition == pytest.approx(0.08e-9, abs=1e-12)
    assert read.fall_transition == pytest.approx(0.16e-9, abs=1e-12)
    assert read.before_en


def test_wrong_read_value_fails():
    wave, deck = synthetic_path()
    wave["v(dout)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="returned 0, not 1"):
        read_path.read_path(wave, deck, 1.8, 0, 5e-12, 6.89e-15)


def path_read(slew, cload, access):
    return read_path.PathRead(0, slew, cload, access, 0.1e-9, 1e-9, 0.2e-9, {}, True, 0.0)


def test_port_model_hand_value():
    reference = 6.89e-15
    reads = [path_read(slew, reference, access) for slew, access in ((1.25e-12, 0.80e-9), (5e-12, 0.82e-9), (40e-12, 0.90e-9))]
    reads += [path_read(5e-12, 1.72e-15, 0.78e-9), path_read(5e-12, 27.56e-15, 1.02e-9)]
    port = model.port_model(0, reads, reference, 5e-12)
    # slew 22.5 ps lies halfway between 5 and 40 ps: 0.86 ns. 17.225 fF lies halfway between 6.89 and 27.56 fF,
    # where the load adds half of 1.02 - 0.82 ns: 0.10 ns
    assert port.value("access", 22.5e-12, 17.225e-15) == pytest.approx(0.96e-9, abs=1e-15)
    with pytest.raises(model.ModelError):
        port.value("access", 50e-12, reference)


def test_port_model_needs_two_slews_and_the_reference_load():
    reference = 6.89e-15
    with pytest.raises(model.ModelError, match="two slews"):
        model.port_model(0, [path_read(5e-12, reference, 0.8e-9)], reference, 5e-12)
    reads = [path_read(5e-12, reference, 0.8e-9), path_read(40e-12, reference, 0.9e-9), path_read(40e-12, 1.72e-15, 0.7e-9)]
    with pytest.raises(model.ModelError, match="two loads"):
        model.port_model(0, reads, reference, 5e-12)


def test_deck_edges_pair_each_dout_edge_with_the_clock_edge_before_it():
    wave, deck = synthetic_path(access=0.9e-9, reset=1.0e-9)
    found = read_path.read_edges(wave, deck, 1.8, 0)
    # the measured read: the clock falls and dout rises, the clock rises and dout falls
    assert found.edges == (("fall", "rise"), ("rise", "fall"))


def test_deck_edges_without_a_dout_edge_fail():
    wave, deck = synthetic_path()
    wave["v(dout)"] = wave["v(dout)"] * 0
    with pytest.raises(measure.MeasureError, match="dout does not move"):
        read_path.read_edges(wave, deck, 1.8, 0)

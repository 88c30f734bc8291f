import dataclasses
import json
import os
from pathlib import Path

import pytest

from edgeaccess import liberty, model, sta
from edgeaccess.benches import BenchError, compare_wrapper
from edgeaccess.liberty import ToolError

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80"
LIBRARY = SAMPLE / "sky130_sram_1kbyte_1rw1r_32x256_8__tt_025C_1v80.lib"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def models():
    return {model.port: model for model in model.port_models(json.loads((SAMPLE / "model.json").read_text()))}


@pytest.fixture(scope="module")
def wrapper(tmp_path_factory, models):
    folder = tmp_path_factory.mktemp("wrapper")
    alone, with_sdf = sta.write_wrapper(LIBRARY, models, folder)
    return folder, alone, with_sdf


def test_both_runs_agree_with_the_calculator(wrapper):
    _, alone, with_sdf = wrapper
    found = compare_wrapper(alone, with_sdf)
    assert found["wrapper_misses"] == 0 and found["wrapper_worst_ps"] <= 1
    # every bit of both ports on the one written edge, the reset after the clock's rise
    assert found["wrapper_paths"] == 128
    assert {(check.clock_edge, check.output_edge) for check in alone + with_sdf} == {("rise", "fall")}


def test_yosys_keeps_every_register(wrapper):
    folder, _, _ = wrapper
    text = (folder / "sram_wrapper.v").read_text()
    # 55 macro inputs in front and 64 dout bits behind
    assert text.count("sky130_fd_sc_hd__dfxtp_1 ") == 119


def test_sdf_iopath_by_hand(wrapper):
    """At the wrapper's 20 ps and 5.681 fF the reset of port 0 lies between the committed table's rows at 5 and
    40 ps and its columns at 3.445 and 6.89 fF."""
    folder, alone, _ = wrapper
    path = next(item for item in alone if item.output == "dout0[0]")
    assert path.slew == pytest.approx(20e-12, rel=1e-6, abs=0)
    assert path.load == pytest.approx(5.681e-15, rel=1e-6, abs=0)
    slew_share = (0.02 - 0.005) / (0.04 - 0.005)
    load_share = (0.005681 - 0.003445) / (0.00689 - 0.003445)
    by_hand = 1.91652 + slew_share * (1.92242 - 1.91652) + load_share * (1.98484 - 1.91652)
    assert by_hand == pytest.approx(1.9634, abs=5e-5)
    assert "(IOPATH (posedge clk0) dout0[0] () (1.9634:1.9634:1.9634))" in (folder / "sram_wrapper.sdf").read_text()


def test_halved_sdf_fails_the_comparison(wrapper, models):
    folder, alone, _ = wrapper
    timing = sta.annotated(LIBRARY, folder / "sram_wrapper.v", CASES / "sram_wrapper_half.sdf")
    checks = sta.agreement(timing.paths, sta.written_arcs(liberty.read_library(LIBRARY)), models)
    found = compare_wrapper(alone, checks)
    assert found["wrapper_misses"] == 64
    assert found["wrapper_sdf_worst_ps"] > 900


def test_swapped_sdf_fails_the_comparison(wrapper):
    folder, _, _ = wrapper
    with pytest.raises(ToolError, match="leaves 64 arcs or checks of sram unannotated"):
        sta.annotated(LIBRARY, folder / "sram_wrapper.v", CASES / "sram_wrapper_swapped.sdf")


def test_difference_just_past_one_picosecond_misses(wrapper):
    _, alone, with_sdf = wrapper

    nudged = [dataclasses.replace(check, timed=check.calculator + 1.001e-12) for check in with_sdf[:1]] + with_sdf[1:]
    assert compare_wrapper(alone, nudged)["wrapper_misses"] == 1
    inside = [dataclasses.replace(check, timed=check.calculator - 0.999e-12) for check in with_sdf[:1]] + with_sdf[1:]
    assert compare_wrapper(alone, inside)["wrapper_misses"] == 0


def test_no_path_in_a_run_fails(wrapper):
    _, alone, _ = wrapper
    with pytest.raises(BenchError, match="compared no path in the sdf run"):
        compare_wrapper(alone, [])


# the report reader

PATH = """\
through sram/dout0[0] fall
Startpoint: sram (rising edge-triggered flip-flop clocked by clk)
        Cap        Slew       Delay        Time   Description
               0.020000    0.000000    0.000000 ^ sram/clk0 (sky130_sram_1kbyte_1rw1r_32x256_8)
   0.005681    0.323510    1.963340    1.963340 v sram/dout0[0] (sky130_sram_1kbyte_1rw1r_32x256_8)
               0.242633    0.000000    1.963340 v _037_/D (sky130_fd_sc_hd__dfxtp_1)
through sram/dout0[0] rise
No paths found.
"""
SLEWS = "slew sram/addr0[0] 0.077906 0.046926\n"


def test_report_reader():
    timing = sta.parse_report((SLEWS + PATH).splitlines())
    [path] = timing.paths
    assert (path.clock, path.clock_edge, path.output, path.output_edge) == ("clk0", "rise", "dout0[0]", "fall")
    assert path.delay == pytest.approx(1.96334e-9, rel=1e-6, abs=0)
    assert path.load == pytest.approx(5.681e-15, rel=1e-6, abs=0)
    assert timing.input_slews["addr0[0]"] == pytest.approx((77.906e-12, 46.926e-12), rel=1e-6, abs=0)


@pytest.mark.parametrize("text, message", [
    (PATH, "no slew at any input"),
    (SLEWS + PATH.replace("   0.005681    0.323510", "               0.323510"), "cannot read the path"),
    (SLEWS + PATH.replace("through sram/dout0[0] fall", "through sram/dout0[0] rise", 1), "on the other edge"),
    (SLEWS.replace("0.046926", "fast") + PATH, "cannot read the slews"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(ToolError, match=message):
        sta.parse_report(text.splitlines())


def test_path_on_an_unwritten_arc_or_a_written_arc_without_path_fails(models):
    [path] = sta.parse_report((SLEWS + PATH).splitlines()).paths
    with pytest.raises(ToolError, match="which no written table states"):
        sta.agreement([path], {("dout0", "fall", "rise")}, models)
    with pytest.raises(ToolError, match="times no path through dout1 fall"):
        sta.agreement([path], {("dout0", "rise", "fall"), ("dout1", "rise", "fall")}, models)


def test_read_data_is_timed_by_the_reset_alone(wrapper, models):
    """The written tt library states no access arc on dout, so at a 4-ns clock OpenSTA times the path from dout to
    its capture register by the reset after the clock's rise and finds it met by over 1.8 ns, while the
    calculator's access, from the falling edge at 2 ns, arrives after the capture edge at 4 ns. This is what the
    library cannot time, and the reason of each left-out access arc names this case."""
    folder, alone, _ = wrapper
    env = dict(os.environ, EDGEACCESS_LIBERTY=str(LIBRARY), EDGEACCESS_CELLS=str(sta.standard_cells()),
               EDGEACCESS_NETLIST=str(folder / "sram_wrapper.v"))
    lines = liberty.run_tool(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "wrapper_4ns.tcl")], env)
    slacks, setups, pin = {}, {}, None
    for line in lines:
        if line.startswith("slack "):
            pin = line.split()[1]
            slacks[pin] = float(line.split()[2]) * 1e-9
        elif "library setup time" in line:
            setups[pin] = -float(line.split()[0]) * 1e-9
    assert sorted(slacks) == sorted(setups) == ["sram/dout0[0]", "sram/dout1[0]"]
    # the reset arc, dout falling after the clock's rise, is the only arc on the path
    assert sum(" v sram/dout0[0] " in line for line in lines) == 1
    assert not any(" ^ sram/dout0[0] " in line for line in lines)
    for port in (0, 1):
        path = next(item for item in alone if item.output == f"dout{port}[0]")
        access_arrival = 2e-9 + models[port].value("access", path.slew, path.load)
        reset_arrival = models[port].value("reset", path.slew, path.load)
        # slack = 4 ns less the register's setup time less the reset's arrival
        pin = f"sram/dout{port}[0]"
        assert slacks[pin] > 1.8e-9
        assert slacks[pin] == pytest.approx(4e-9 - setups[pin] - reset_arrival, abs=1e-12)
        assert access_arrival > 4e-9
    late = 2e-9 + models[1].value("access", 20e-12, 5.681e-15) - 4e-9
    assert late == pytest.approx(0.29e-9, abs=0.01e-9)
    # max_capacitance 0 on both dout buses puts every bit on the violation list
    violated = [line.split()[0] for line in lines if line.endswith("(VIOLATED)")]
    assert len(violated) == 64 and all(pin.startswith("sram/dout") for pin in violated)

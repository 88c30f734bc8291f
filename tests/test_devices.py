import os
from pathlib import Path

import pytest

from edgeaccess import devices, measure, netlist, runs
from edgeaccess.devices import DeviceError

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros/spice/sky130_sram_1kbyte_1rw1r_32x256_8.spice"
MODELS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
HEADER = f".lib {MODELS} tt\n.temp 25\n"
CELLS = ["sky130_fd_bd_sram__openram_sense_amp", "pinv_1", "sky130_fd_bd_sram__openram_dp_cell", "pinv_dec_0"]


@pytest.fixture(scope="module")
def kit():
    return netlist.read(KIT)


def subckts(kit):
    names = []
    for cell in CELLS:
        names += [name for name in kit.closure(cell) if name not in names]
    return names


def bench(cells_text):
    # sense amplifier, an inverter with m=2 devices, a bitcell (latch models) and a decoder inverter (special nfet)
    return f"""* compiled against kit devices
{HEADER}{cells_text}
.option klu
vvdd vdd 0 1.8
vbl bl 0 1.8
vbr br 0 pwl(0 1.8 100p 1.8 200p 1.5)
ven en 0 pwl(0 0 300p 0 320p 1.8)
xsa bl br dout en vdd 0 sky130_fd_bd_sram__openram_sense_amp
cout dout 0 5f
xinv dout out vdd 0 pinv_1
cinv out 0 5f
xcell cbl cbr cbl1 cbr1 en 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
ccbl cbl 0 20f
ccbr cbr 0 20f
vcbl1 cbl1 0 1.8
vcbr1 cbr1 0 1.8
xdec out dec vdd 0 pinv_dec_0
cdec dec 0 5f
.ic v(cbl)=1.8 v(cbr)=1.8 v(xcell.q)=1.8 v(xcell.q_bar)=0
"""


@pytest.mark.ngspice
def test_compiled_equals_kit(kit, tmp_path):
    compiler = devices.Compiler(HEADER, Path.cwd(), kit)
    names = subckts(kit)
    body, compiled = compiler.compile(names)
    kit_text = "".join(kit.text(name) for name in names)
    point = runs.Point(("tran 1p 1n",), ("v(dout)", "v(out)", "v(cbr)", "v(dec)"))
    jobs = [runs.Job(bench(kit_text), [point]), runs.Job(bench(compiled.text + body), [point])]
    kit_wave, compiled_wave = [result[0] for result in runs.run_jobs(jobs, 2, root=tmp_path)]
    for name, edge in (("v(dout)", "rise"), ("v(out)", "fall"), ("v(cbr)", "fall"), ("v(dec)", "rise")):
        level = 1.6 if name == "v(cbr)" else 0.9
        reference = measure.crossing(kit_wave["time"], kit_wave[name], level, edge)
        candidate = measure.crossing(compiled_wave["time"], compiled_wave[name], level, edge)
        assert abs(candidate - reference) < 0.1e-12, name


def test_geometries_are_shared(kit):
    compiler = devices.Compiler(HEADER, Path.cwd(), kit)
    body, compiled = compiler.compile(["sky130_fd_bd_sram__openram_sense_amp"])
    # three geometries: nfet 0.65, pfet 1.26 and pfet 2
    assert compiled.devices == 3
    assert body.count(" cg") == 9


def test_unknown_parameter_fails(kit):
    cards = devices.expand(HEADER, Path.cwd())
    library = devices.library(cards, {"sky130_fd_pr__nfet_01v8"})
    key = devices.geometry("sky130_fd_pr__nfet_01v8", {"w": "1", "l": "0.15", "bogus": "3"})
    with pytest.raises(DeviceError, match="bogus"):
        devices.compile_geometries(library, [key])


def test_missing_device_fails():
    cards = devices.expand(HEADER, Path.cwd())
    with pytest.raises(DeviceError, match="nokit_fet"):
        devices.library(cards, {"nokit_fet"})


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="not found"):
        devices.expand(f".include {tmp_path / 'absent.spice'}\n", tmp_path)

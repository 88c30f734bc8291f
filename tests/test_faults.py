import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
MODEL = ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80" / "model.json"

# Runs the kitsense bench's comparison of the stage deck's sense amplifier with the kit's own, from whatever copy of
# the package PYTHONPATH names, and prints its rows as JSON.
PAIRS = """
import json, sys
from edgeaccess import benches, flow, sense_stage
from edgeaccess.header import Corner
if __name__ == "__main__":
    setup = flow.Setup("sky130_sram_1kbyte_1rw1r_32x256_8", Corner.parse("tt_025C_1v80"), cores=2, root=sys.argv[1])
    targets = json.loads(sys.argv[2])
    rows = benches.pair_rows(sense_stage.pair_points(setup, setup.views.spice, {int(k): v for k, v in targets.items()}))
    print(json.dumps(rows))
"""


def pair_rows(source: Path, folder: Path) -> list[dict]:
    ports = json.loads(MODEL.read_text())["ports"]
    targets = {port: round((entry["sense_law"]["dv_min"] + entry["sense_law"]["dv_max"]) / 2, 2)
               for port, entry in ports.items()}
    script = folder / "pairs.py"
    script.write_text(PAIRS)
    result = subprocess.run([sys.executable, str(script), str(folder), json.dumps(targets)], capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(source)), timeout=600, check=True)
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_patch_says_it_is_a_deliberate_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().splitlines()[0].startswith("Deliberate test bug"), patch.name


@pytest.mark.ngspice
def test_tail_length_fault_is_caught_by_the_kit_amplifier(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "sense_tail_length.patch")], cwd=copy, check=True,
                   capture_output=True)
    clean = pair_rows(ROOT / "src", tmp_path)
    faulty = pair_rows(copy / "src", tmp_path)
    assert [row["miss"] for row in clean] == [False, False]
    assert [row["miss"] for row in faulty] == [True, True]
    for row in faulty:
        assert (row["model"] - row["ngspice"]) / row["ngspice"] > 0.05


# Writes a library with made-up pin figures from whatever copy of the package PYTHONPATH names and prints what the
# capacitance bench finds against those figures.
CAPACITANCES = """
import json, os, sys
from pathlib import Path
from edgeaccess import capacitance, liberty
from edgeaccess.header import Corner, read_header
shipped = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros/lib" / (
    "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib")
figures = json.loads(sys.argv[2])
path = liberty.write_library(sys.argv[1], "sky130_sram_1kbyte_1rw1r_32x256_8", read_header(shipped),
                             Corner.parse("tt_025C_1v80"), 10.0, liberty.read_structure(shipped), [], shipped,
                             pin_attributes=figures)
written = liberty.read_library(path).pin_attributes
committed = {"csb1": {"rise": 4.55e-15, "fall": 4.62e-15}}
found = capacitance.compare_capacitances(written, figures, committed, committed)
print(json.dumps({key: value for key, value in found.items() if key != "rows"}))
"""

PIN_FIGURES = {"din0": {"capacitance": 0.004677, "rise_capacitance": 0.004677, "fall_capacitance": 0.00459},
               "csb1": {"capacitance": 0.00462, "rise_capacitance": 0.00455, "fall_capacitance": 0.00462},
               "dout0": {"max_capacitance": 0.0}}


def capacitance_misses(source: Path, folder: Path) -> dict:
    script = folder / "capacitances.py"
    script.write_text(CAPACITANCES)
    (folder / "lib").mkdir()
    result = subprocess.run([sys.executable, str(script), str(folder / "lib"), json.dumps(PIN_FIGURES)],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(source)),
                            timeout=120, check=True)
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_capacitance_unit_fault_is_caught_on_every_written_capacitance(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "cap_unit_ff.patch")], cwd=copy, check=True,
                   capture_output=True)
    (tmp_path / "clean").mkdir()
    (tmp_path / "faulty").mkdir()
    clean = capacitance_misses(ROOT / "src", tmp_path / "clean")
    faulty = capacitance_misses(copy / "src", tmp_path / "faulty")
    assert clean["cap_misses"] == 0 and clean["cap_points"] == 7
    # six capacitances a thousand times over; max_capacitance 0 stays 0
    assert faulty["cap_misses"] == 6
    assert faulty["cap_worst_pct"] == pytest.approx(99900, rel=1e-6)

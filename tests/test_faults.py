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

# Runs the stage bench's comparison of the stage deck's sense amplifier with the kit's own, from whatever copy of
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

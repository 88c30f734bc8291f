"""Writes sram_wrapper_half.sdf and sram_wrapper_swapped.sdf beside this script: the wrapper's SDF from the
committed tt Liberty and model, with every IOPATH delay halved, and with every IOPATH's rise and fall swapped.
Both are deliberately wrong, and the wrapper comparison must fail on each.

    PYTHONPATH=src .venv/bin/python tests/cases/make_wrapper_sdf.py
"""

import json
import re
import tempfile
from pathlib import Path

from edgeaccess import model, sta

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80"
LIBRARY = SAMPLE / "sky130_sram_1kbyte_1rw1r_32x256_8__tt_025C_1v80.lib"
IOPATH = re.compile(r"^(\s*\(IOPATH \S+ \S+ \S+) (\(\S*\)) (\(\S*\))\)$")


def halve(value: str) -> str:
    if value == "()":
        return value
    numbers = [f"{float(number) / 2:.6g}" for number in value.strip("()").split(":")]
    return "(" + ":".join(numbers) + ")"


def main():
    models = {model.port: model for model in model.port_models(json.loads((SAMPLE / "model.json").read_text()))}
    with tempfile.TemporaryDirectory() as folder:
        sta.write_wrapper(LIBRARY, models, Path(folder))
        text = (Path(folder) / "sram_wrapper.sdf").read_text()
    variants = {"half": ("every IOPATH delay halved", lambda match: f"{match[1]} {halve(match[2])} {halve(match[3])})"),
                "swapped": ("the rise and fall of every IOPATH swapped",
                            lambda match: f"{match[1]} {match[3]} {match[2]})")}
    for name, (words, change) in variants.items():
        lines = [f"// Written by tests/cases/make_wrapper_sdf.py: the wrapper's SDF with {words}, deliberately wrong"]
        count = 0
        for line in text.splitlines():
            match = IOPATH.match(line)
            if match:
                line = change(match)
                count += 1
            lines.append(line)
        if count == 0:
            raise SystemExit("the SDF holds no IOPATH")
        (Path(__file__).parent / f"sram_wrapper_{name}.sdf").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

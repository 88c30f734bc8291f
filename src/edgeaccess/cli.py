"""Command line: build a corner's Liberty, copy the sample, and run the sign-off benches."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="edgeaccess")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise one macro at one corner and write its Liberty")
    build.add_argument("--macro", default="sky130_sram_1kbyte_1rw1r_32x256_8")
    build.add_argument("--corner", default="tt_025C_1v80")
    build.add_argument("--out", type=Path, default=None)
    build.add_argument("--cores", type=int, default=None)

    sample = commands.add_parser("sample", help="copy a built corner's Liberty and reports under results/")
    sample.add_argument("--macro", default="sky130_sram_1kbyte_1rw1r_32x256_8")
    sample.add_argument("--corner", default="tt_025C_1v80")

    bench = commands.add_parser("bench", help="a sign-off bench; reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER")
    bench.add_argument("name", choices=("readpath", "laws"))
    bench.add_argument("--macro", default="sky130_sram_1kbyte_1rw1r_32x256_8")
    bench.add_argument("--cores", type=int, default=None)

    arguments = parser.parse_args(argv)
    from . import build as build_module, benches

    if arguments.command == "build":
        build_module.build(arguments.macro, arguments.corner, arguments.out, arguments.cores)
    elif arguments.command == "sample":
        build_module.sample(arguments.macro, arguments.corner)
    else:
        return benches.run(arguments.name, arguments.macro, arguments.cores)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command line: build a corner's Liberty, copy the sample, and run the sign-off benches."""

from __future__ import annotations

import argparse
import os
import signal
import sys
from pathlib import Path

from . import benches, budget, kit, registry


class Stopped(BaseException):
    """Raised in the main thread on SIGTERM, so that the workers are ended on the way out."""


def stop(number, frame):
    raise Stopped(signal.Signals(number).name)


def command_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="edgeaccess")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise one macro at one corner and write its Liberty")
    build.add_argument("--macro", default=kit.DEFAULT_MACRO)
    build.add_argument("--corner", default="tt_025C_1v80")
    build.add_argument("--out", type=Path, default=None)
    build.add_argument("--cores", type=int, default=None)
    build.add_argument("--reuse", action="store_true",
                       help="take every run whose key the committed sample holds from there instead of ngspice")

    sample = commands.add_parser("sample", help="copy a built corner's Liberty and reports under results/")
    refit = commands.add_parser("refit", help="write a corner's Liberty and reports again from its committed runs")
    keys = commands.add_parser("keys", help="compare each committed run's key with the current code and kit")
    fresh = commands.add_parser("fresh", help="simulate the fixed fresh sample again and compare it")
    recorded = [commands.add_parser(arc.NAME, help=arc.HELP) for arc in registry.RECORD_ARCS]
    for command in (sample, refit, keys, fresh, *recorded):
        command.add_argument("--macro", default=kit.DEFAULT_MACRO)
        command.add_argument("--corner", default="tt_025C_1v80")
    for command in (fresh, *recorded):
        command.add_argument("--cores", type=int, default=None)
    sample.add_argument("--drop", action="append", default=[], metavar="NAME",
                        help="leave out a record (period.json) or Liberty group (clk0/minimum_period) that the "
                             "committed corner holds; may be given again")
    refit.add_argument("--out", type=Path, default=None)
    refit.add_argument("--model", type=Path, default=None,
                       help="replay the runs of this model.json instead of the committed sample's")

    budget = commands.add_parser("budget", help="hold a CI run's CPU seconds against the budget document")
    budget.add_argument("document", type=Path)
    budget.add_argument("--log", type=Path, required=True, help="the CI run's CPU log")

    compared = commands.add_parser("figures", help="compare a committed file with a built one as figures")
    compared.add_argument("committed", type=Path)
    compared.add_argument("built", type=Path)

    bench = commands.add_parser("bench", help="a sign-off bench; reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER")
    bench.add_argument("name", choices=benches.NAMES)
    bench.add_argument("--macro", default=kit.DEFAULT_MACRO)
    bench.add_argument("--cores", type=int, default=None)
    return parser


def parse(argv):
    return command_parser().parse_args(argv)


def dispatch(arguments) -> int:
    from . import build, figures, flow, folders

    if arguments.command == "build":
        build.build(arguments.macro, arguments.corner, arguments.out, arguments.cores, arguments.reuse)
    elif arguments.command == "sample":
        build.sample(arguments.macro, arguments.corner, arguments.drop)
    elif arguments.command == "refit":
        build.refit(arguments.macro, arguments.corner, arguments.out, arguments.model)
    elif arguments.command == "keys":
        return build.keys(arguments.macro, arguments.corner)
    elif arguments.command in registry.BY_NAME:
        setup = flow.Setup(arguments.macro, folders.check_inputs(arguments.macro, arguments.corner),
                           cores=arguments.cores)
        registry.BY_NAME[arguments.command].run_record(setup)
    elif arguments.command == "fresh":
        return build.fresh(arguments.macro, arguments.corner, arguments.cores)
    elif arguments.command == "figures":
        problems = figures.compare(arguments.committed, arguments.built)
        for problem in problems[:20]:
            print(f"{arguments.built}: {problem}")
        if problems:
            print(f"{arguments.built} differs from {arguments.committed} at {len(problems)} places, past "
                  f"{figures.RELATIVE:g} relative")
        return 1 if problems else 0
    elif arguments.command == "budget":
        measured = budget.read_log(arguments.log)
        problems, speeds = budget.check(arguments.document, measured)
        for name, seconds in sorted(budget.attributed(measured).items()):
            print(f"budget: {name}: {seconds:.0f} CPU s")
        for problem in problems:
            print(f"budget: {problem}")
        total = sum(budget.attributed(measured).values())
        print(f"budget: this run used {total:.0f} CPU s at {budget.speeds_text(speeds)}; {len(problems)} problems")
        return 1 if problems else 0
    else:
        return benches.run(arguments.name, arguments.macro, arguments.cores)
    return 0


def logged_item(arguments) -> str | None:
    """The name under which a CI run's CPU log counts this command: every bench, and every command that a planted
    fault runs in its copy of the project."""
    name = arguments.command
    if name == "bench":
        name = f"bench {arguments.name} {os.environ.get('SIGNOFF_CORNER', '')}".strip()
    if budget.in_copy():
        return f"fault {name}"
    return name if arguments.command == "bench" else None


def main(argv=None) -> int:
    arguments = parse(argv)
    signal.signal(signal.SIGTERM, stop)
    item = logged_item(arguments)

    # Every error of ours names its cause, file or variable, so one line is printed and no traceback.
    try:
        return dispatch(arguments)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"edgeaccess {arguments.command}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"edgeaccess {arguments.command}: stopped by SIGINT", file=sys.stderr)
        return 130
    except Stopped as error:
        print(f"edgeaccess {arguments.command}: stopped by {error}", file=sys.stderr)
        return 143
    finally:
        if item is not None:
            budget.log(item, budget.used_cpu())


if __name__ == "__main__":
    sys.exit(main())

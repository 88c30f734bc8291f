"""The main job: characterise a macro at a corner and write its Liberty, model and error report."""

from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

from . import flow, liberty, load, model
from .header import Corner, read_header
from .sense import FitError

PORTS = (0, 1)


def out_folder(macro: str, corner: str) -> Path:
    return Path("build") / macro / corner


def library_name(macro: str, corner: str) -> str:
    return f"{macro}__{corner}.lib"


def stage_pairs() -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """Sense sweep at the reference load, then the load grid at the law delays."""
    sweep = [(delay, flow.C_REF) for delay in flow.SENSE_DELAYS]
    grid = [(delay, cload) for delay in flow.LAW_DELAYS for cload in flow.LAW_LOADS
            if (delay, cload) not in sweep]
    return sweep, grid


LAW_FIGURES = {
    # model figure: stage figure
    "access": "wl_to_dout",
    "rise_transition": "rise_transition",
    "reset": "reset",
    "fall_transition": "fall_transition",
}


def fit_load_laws(reads, delay: float) -> tuple[dict[str, load.LoadLaw], list[dict]]:
    """Load laws at one wordline-to-EN interval: the delta of each figure from the reference load."""
    at_delay = {read.cload: read for read in reads if abs(read.tdelay - delay) < 1e-15 and read.resolved}
    missing = [cload for cload in flow.LAW_LOADS if cload not in at_delay]
    if missing:
        raise FitError(f"no resolved stage read at {delay:.3g} s for loads {missing}")
    reference = at_delay[flow.C_REF]
    fitted = [cload for cload in flow.LAW_LOADS if cload not in flow.HELD_OUT_LOADS]
    laws, checks = {}, []
    for figure, stage_figure in LAW_FIGURES.items():
        base = getattr(reference, stage_figure)
        deltas = [getattr(at_delay[cload], stage_figure) - base for cload in fitted]
        law = load.fit(fitted, deltas, flow.C_REF)
        laws[figure] = law
        for cload in flow.HELD_OUT_LOADS:
            measured = getattr(at_delay[cload], stage_figure)
            predicted = base + float(law.at_load(cload))
            checks.append({"figure": figure, "delay": delay, "cload": cload, "ngspice": measured,
                           "law": predicted, "miss": not flow.within(predicted, measured)})
    return laws, checks


def characterise(setup: flow.Setup) -> dict:
    started = time.time()
    sweep, grid = stage_pairs()
    result = {"macro": setup.macro, "corner": setup.corner.name, "c_ref": flow.C_REF, "ports": {}}

    # path reads at the reference load over clock slew
    points = [(port, slew * 1e-9, flow.C_REF) for port in PORTS for slew in model.SLEWS_NS]
    path = flow.path_points(setup, points)

    for port in PORTS:
        stage = flow.sense_points(setup, port, sweep + grid)
        law, fitted, held, floor = flow.fit_sense(stage[:len(sweep)])
        sense_misses = flow.law_misses(law, held)
        port_path = [read for read in path if read.port == port]
        before = [read.before_en for read in port_path]
        if all(before):
            mechanism, delay = "before s_en", max(flow.LAW_DELAYS)
        elif not any(before):
            # the post-EN law at the sweep interval whose latch differential is nearest the path's
            dv = sum(read.dv for read in port_path) / len(port_path)
            candidates = [read for read in stage[:len(sweep)] if read.tdelay in flow.LAW_DELAYS[:-1] and read.dv]
            delay = min(candidates, key=lambda read: abs(read.dv - dv)).tdelay
            mechanism = "after s_en"
        else:
            raise FitError(f"port {port}: dout crosses before s_en at some slews and after it at others")
        laws, load_checks = fit_load_laws(stage, delay)
        result["ports"][str(port)] = {
            "path": port_path, "mechanism": mechanism, "law_delay": delay,
            "sense_law": law.as_dict(), "sense_fitted": fitted, "sense_held": held, "sense_floor": floor,
            "sense_misses": sense_misses, "load_laws": {name: value.as_dict() for name, value in laws.items()},
            "load_checks": load_checks, "stage": stage,
        }
    result["cpu_table"] = setup.ledger.table()
    result["wall_seconds"] = time.time() - started
    return result


def port_models(result: dict) -> list[model.PortModel]:
    models = []
    for port, entry in sorted(result["ports"].items()):
        reads = [flow.PathRead(**read) if isinstance(read, dict) else read for read in entry["path"]]
        laws = {name: load.LoadLaw(**value) for name, value in entry["load_laws"].items()}
        models.append(model.port_model(int(port), reads, laws, result["c_ref"]))
    return models


def arcs(models: list[model.PortModel]) -> list[liberty.Arc]:
    written = []
    for port_model in models:
        port = port_model.port
        access = {model.TABLES[name]: port_model.table(name) for name in ("access", "rise_transition")}
        reset = {model.TABLES[name]: port_model.table(name) for name in ("reset", "fall_transition")}
        written.append(liberty.Arc(f"dout{port}", f"clk{port}", "falling_edge", "negative_unate", access))
        written.append(liberty.Arc(f"dout{port}", f"clk{port}", "rising_edge", "negative_unate", reset))
    return written


def write_outputs(setup: flow.Setup, result: dict, out: Path) -> Path:
    views = setup.views
    header = read_header(views.liberty)
    structure = liberty.read_structure(views.liberty)
    area = liberty.lef_area(views.lef, setup.macro)
    out.mkdir(parents=True, exist_ok=True)
    path = out / library_name(setup.macro, setup.corner.name)
    liberty.write_library(path, setup.macro, header, setup.corner, area, structure, arcs(port_models(result)))
    flow.write_json(out / "model.json", result)
    (out / "errors.md").write_text(errors_report(result))
    return path


def errors_report(result: dict) -> str:
    lines = [f"# Fit errors, {result['macro']} at {result['corner']}", "",
             f"Made by `edgeaccess build --macro {result['macro']} --corner {result['corner']}`.", ""]
    for port, entry in sorted(result["ports"].items()):
        law = entry["sense_law"]
        lines += [f"## Port {port}", "",
                  f"dout crosses 50% {entry['mechanism']} on the path deck.", "",
                  "| law | parameters | fitted range | worst fit error | held-out misses |", "|---|---|---|---|---|",
                  f"| sense | a {law['a'] * 1e12:.2f} ps·V^0.5, b {law['b']:.4f} V, c {law['c'] * 1e12:.2f} ps "
                  f"| {law['dv_min']:.3f} to {law['dv_max']:.3f} V | {law['worst_pct']:.2f}% | {len(entry['sense_misses'])} |"]
        for name, value in entry["load_laws"].items():
            misses = sum(check["miss"] for check in entry["load_checks"] if check["figure"] == name)
            lines.append(f"| load, {name} | g {value['g'] * 1e12:.3f} ps, p {value['p'] * 1e12:.3f} ps "
                         f"| h {value['h_min']:.2f} to {value['h_max']:.2f} | {value['worst'] * 1e12:.3f} ps | {misses} |")
        lines += ["", "| held-out point | ngspice (ps) | law (ps) | error |", "|---|---:|---:|---:|"]
        for read in entry["sense_held"]:
            dv = read["dv"] if isinstance(read, dict) else read.dv
            measured = read["sense"] if isinstance(read, dict) else read.sense
            from .sense import SenseLaw
            predicted = float(SenseLaw(**law).delay(dv))
            lines.append(f"| sense, dV {dv:.3f} V | {measured * 1e12:.2f} | {predicted * 1e12:.2f} | "
                         f"{(predicted - measured) / measured * 100:+.2f}% |")
        for check in entry["load_checks"]:
            lines.append(f"| {check['figure']}, {check['cload'] * 1e15:.2f} fF | {check['ngspice'] * 1e12:.2f} | "
                         f"{check['law'] * 1e12:.2f} | {(check['law'] - check['ngspice']) / check['ngspice'] * 100:+.2f}% |")
        lines.append("")
    return "\n".join(lines) + "\n"


def build(macro: str, corner_name: str, out: Path | None = None, cores: int | None = None) -> Path:
    setup = flow.Setup(macro, Corner.parse(corner_name), cores=cores)
    out = out or out_folder(macro, corner_name)
    result = characterise(setup)
    path = write_outputs(setup, result, out)
    liberty.check_opensta(path)
    liberty.check_yosys(path)
    print(setup.ledger.table())
    print(f"wrote {path}")
    return path


def sample(macro: str, corner: str) -> None:
    source = out_folder(macro, corner)
    target = Path("results") / macro / corner
    target.mkdir(parents=True, exist_ok=True)
    for name in (library_name(macro, corner), "errors.md"):
        if not (source / name).is_file():
            raise FileNotFoundError(f"{source / name} is missing; run the build first")
        shutil.copyfile(source / name, target / name)
    result = json.loads((source / "model.json").read_text())
    for entry in result["ports"].values():
        entry.pop("stage", None)
    (target / "model.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")

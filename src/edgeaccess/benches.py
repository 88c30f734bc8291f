"""Sign-off benches: the built Liberty and laws against fresh runs of decks built from the signed-off netlist."""

from __future__ import annotations

import os
import re
from pathlib import Path

from . import (capacitance, checkpoints, flow, folders, liberty, model, netlist, period, read_path, records,
               registry, sense_stage, shipped, sta)
from .header import Corner, LibertyError, read_text
from .kit import MACROS
from .load import PiecewiseLoad
from .sense import SenseLaw

# Check points of the tables (slew ns, load pF)
# A grid point, one off the grid in both axes in the last interval, and one where port 1's access changes
# mechanism. The grid point is the sense bench's and the stage bench's reference read, so they share its runs.
TABLE_CHECKS = ((0.005, 0.00689), (0.1, 0.024), (0.025, 0.02))
# The figure of the path deck that each dout table states, by timing type and table: the clock's falling edge
# moves dout up, its rising edge moves dout down
TABLE_EDGES = {("falling_edge", "cell_rise"): "access", ("falling_edge", "rise_transition"): "rise_transition",
               ("rising_edge", "cell_fall"): "reset", ("rising_edge", "fall_transition"): "fall_transition"}


BenchError = records.BenchError


def environment() -> dict:
    values = {}
    for name in ("NETLIST", "HEADER", "CORNER", "VDD", "TEMP", "DIR"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"$SIGNOFF_{name} is not set; benches run under signoff")
        values[name.lower()] = value
    return values


def signed_off_header(path: str, vdd: float) -> str:
    """The header's models and temperature. Its `.param vdd` is taken out because the decks carry the supply as
    `supply` (see kit.model_header); the value must agree with the corner."""
    try:
        text = read_text(path, "model header")
    except LibertyError as error:
        raise BenchError(f"$SIGNOFF_HEADER: {error}") from None
    lines, found = [], []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*", line, re.I)
        if match:
            found.append(float(match[1]))
            continue
        lines.append(line)
    if not found:
        raise BenchError(f"{path} sets no vdd")
    if any(abs(value - vdd) > 1e-9 for value in found):
        raise BenchError(f"{path} sets vdd {found}, the corner {vdd}")
    return "\n".join(lines) + "\n"


def setup_from_signoff(macro: str, cores: int | None) -> flow.Setup:
    env = environment()
    try:
        corner = Corner.parse(env["corner"])
    except ValueError as error:
        raise BenchError(f"$SIGNOFF_CORNER: {error}") from None
    try:
        vdd, temp = float(env["vdd"]), float(env["temp"])
    except ValueError:
        raise BenchError(f"$SIGNOFF_VDD {env['vdd']!r} or $SIGNOFF_TEMP {env['temp']!r} is not a number") from None
    if not Path(env["dir"]).is_dir():
        raise BenchError(f"$SIGNOFF_DIR is {env['dir']}, which is not a folder")
    if abs(corner.vdd - vdd) > 1e-9 or abs(corner.temp - temp) > 1e-9:
        raise BenchError(f"corner {corner.name} disagrees with SIGNOFF_VDD {env['vdd']} and SIGNOFF_TEMP {env['temp']}")
    header = signed_off_header(env["header"], corner.vdd)
    try:
        kit = netlist.read(env["netlist"])
    except netlist.NetlistError as error:
        raise BenchError(f"$SIGNOFF_NETLIST: {error}") from None
    return flow.Setup(macro, corner, cores=cores, root=Path(env["dir"]).resolve(), header=header, netlist=kit)


def readpath(setup: flow.Setup) -> dict:
    corner = setup.corner.name
    path = folders.built_library(setup.macro, corner)
    library = liberty.read_library(path)
    result = records.load_result(path.with_name("model.json"), setup.macro, corner)
    models = {port_model.port: port_model for port_model in model.port_models(result)}
    return compare_tables(library.tables, table_reads(setup), models, str(path))


def table_reads(setup: flow.Setup) -> list:
    return read_path.path_points(setup, [(slew * 1e-9, load * 1e-12) for slew, load in TABLE_CHECKS])


def committed_table_reads(macro: str, corner: str) -> list[read_path.PathRead]:
    """The reads that the readpath bench compares, taken from the corner's check points: one a port at each of
    TABLE_CHECKS, its two histories joined as the bench joins them. A corner whose bench simulates in CI has none,
    and so has a corner that is not committed yet, because its check points are recorded after its build."""
    name = checkpoints.name("readpath")
    path = folders.separate_record(macro, corner, name)
    if path is None:
        committed = folders.committed_folder(macro, corner)
        if corner in checkpoints.SIMULATED_CORNERS or not (committed / "model.json").is_file():
            return []
        path = committed / name

    # every check point after each history, and nothing else
    found = {}
    for run in checkpoints.load(path, macro, corner, "readpath").runs:
        for read in records.reads_of(run, "path", read_path.PathRead):
            found.setdefault((read.slew, read.cload, read.port), []).append(read)
    points = [(slew * 1e-9, load * 1e-12, port) for slew, load in TABLE_CHECKS for port in records.PORTS]
    for slew, load, port in points:
        histories = sorted(str(read.history) for read in found.get((slew, load, port), []))
        if histories != sorted(read_path.HISTORIES):
            raise BenchError(f"{path}: port {port} at {slew * 1e12:g} ps, {load * 1e15:g} fF has reads after "
                             f"{', '.join(histories) or 'no history'}, not one after each of "
                             f"{', '.join(read_path.HISTORIES)}")
    extra = sorted(set(found) - set(points))
    if extra:
        slew, load, port = extra[0]
        raise BenchError(f"{path}: port {port} at {slew * 1e12:g} ps, {load * 1e15:g} fF is no check point of the "
                         "readpath bench")
    return [read_path.worse(found[point]) for point in points]


def compare_tables(tables: dict, reads: list, models: dict, source: str = "the library") -> dict:
    """Every written dout table against the path read's figure for the edge that its timing type and name state.
    A table whose edge the path deck does not show is a miss at every point. A figure that no written table
    holds, because its arc was left out, is compared through the calculator instead."""
    rows = []
    for read in reads:
        pin, clock = f"dout{read.port}", f"clk{read.port}"
        covered = set()
        for (_, _, timing_type, name), table in sorted(item for item in tables.items()
                                                       if item[0][:2] == (pin, clock)):
            value = table.lookup(read.slew * 1e9, read.cload * 1e12) * 1e-9
            row = {"port": read.port, "source": "liberty", "table": f"{timing_type} {name}", "slew": read.slew,
                   "load": read.cload, "liberty": value}
            figure = TABLE_EDGES.get((timing_type, name))
            if figure is None:
                rows.append(row | {"ngspice": None, "miss": True,
                                   "why": "the path deck shows no dout edge of this direction after this clock edge"})
                continue
            covered.add(figure)
            measured = getattr(read, figure)
            rows.append(row | {"figure": figure, "ngspice": measured, "miss": not flow.within(value, measured)})
        for figure in model.FIGURES:
            if figure in covered:
                continue
            if read.port not in models:
                raise BenchError(f"{source} has no table for {pin} {figure} and the model has no port {read.port}")
            value = models[read.port].value(figure, read.slew, read.cload)
            measured = getattr(read, figure)
            rows.append({"port": read.port, "source": "calculator", "figure": figure, "slew": read.slew,
                         "load": read.cload, "liberty": value, "ngspice": measured,
                         "miss": not flow.within(value, measured)})
    if not rows:
        raise BenchError("no table point was compared")
    measured = [row for row in rows if row["ngspice"] is not None]
    worst = max(abs(row["liberty"] - row["ngspice"]) / row["ngspice"] * 100 for row in measured)
    return {"table_misses": sum(row["miss"] for row in rows), "table_points": len(rows),
            "table_liberty_points": sum(row["source"] == "liberty" for row in rows),
            "table_worst_pct": worst, "rows": rows}


def laws(setup: flow.Setup) -> dict:
    corner = setup.corner.name
    source = folders.out_folder(setup.macro, corner) / "model.json"
    result = records.load_result(source, setup.macro, corner)
    rows = []
    for (port, entry), reads in zip(sorted(result["ports"].items()), law_reads(setup, result["ports"])):
        held = len(law_checks(entry)[0])
        rows += law_rows(port, entry, reads[:held], reads[held], reads[held + 1:])
    check_counts(rows, result["ports"])
    counted = [row for row in rows if not row["left_out"]]
    return {"law_misses": sum(row["miss"] for row in counted), "law_points": len(counted),
            "law_left_out_points": len(rows) - len(counted), "rows": rows}


def law_reads(setup: flow.Setup, ports: dict) -> list[list]:
    """Each port's sense-stage reads at its law check points, in port order."""
    found = []
    for port, entry in sorted(ports.items()):
        held, loads = law_checks(entry)
        found.append(sense_stage.sense_points(setup, int(port), held + loads, "bench"))
    return found


def law_checks(entry: dict) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """A port's law check points, each one that the fit never saw: the held-out sense points at the smallest and
    the largest dV, and the reference load with the held-out load of the last interval at the path's interval."""
    held = sorted(entry["sense_held"], key=lambda read: read["dv"])
    if not held or not entry["load_checks"]:
        raise BenchError("the model holds no held-out sense point or load check")
    sense = [(read["tdelay"], read["cload"]) for read in (held[0], held[-1])]
    delay = entry["law_delay"]
    return sense, [(delay, flow.C_REF), (delay, max(check["cload"] for check in entry["load_checks"]))]


def law_rows(port: str, entry: dict, held: list, reference, loaded: list) -> list[dict]:
    """The sense law at fresh held-out points, and each load law from the reference read to the loaded ones. A
    load law that the build left out is still compared and shown, but its misses are not counted: no table
    rests on it, and it stands on the pending list."""
    law = SenseLaw(**entry["sense_law"])
    rows = []
    for read in held:
        if not read.resolved or read.moved:
            raise BenchError(f"port {port}: held-out sense point at {read.tdelay:.3g} s no longer resolves after EN")
        value = float(law.delay(read.dv)) if law.dv_min <= read.dv <= law.dv_max else float("nan")
        rows.append({"port": port, "law": "sense", "dv": read.dv, "ngspice": read.sense, "model": value,
                     "miss": not (value == value and flow.within(value, read.sense)), "left_out": False})
    for read in loaded:
        for figure, stage_figure in sense_stage.LAW_FIGURES.items():
            values = entry["load_laws"][figure]
            law_value = getattr(reference, stage_figure) + float(PiecewiseLoad(
                tuple(values["loads"]), tuple(values["deltas"]), values["reference"]).at_load(read.cload))
            measured = getattr(read, stage_figure)
            rows.append({"port": port, "law": f"load {figure}", "cload": read.cload, "ngspice": measured,
                         "model": law_value, "miss": not flow.within(law_value, measured),
                         "left_out": not entry["stage_check"][figure]["kept"]})
    return rows


def check_counts(rows: list[dict], ports) -> None:
    """A figure over no points is no figure: every port must have compared a sense point and a load point."""
    for port in ports:
        for kind in ("sense", "load"):
            if not any(row["port"] == port and row["law"].startswith(kind) and not row.get("left_out")
                       for row in rows):
                raise BenchError(f"port {port}: no {kind} law point was compared")


# Load of the stage load-law check (F), off the grid in its last interval
STAGE_LOAD = 24e-15


def stage(setup: flow.Setup) -> dict:
    """The stage laws against the path deck: the sense law with s_en driven early, and the kept load laws."""
    source = folders.out_folder(setup.macro, setup.corner.name) / "model.json"
    ports = records.load_result(source, setup.macro, setup.corner.name)["ports"]
    early, loaded = stage_reads(setup, ports)
    return stage_figures(latch_rows(early, ports) + load_rows(loaded, ports), ports)


def stage_reads(setup: flow.Setup, ports: dict) -> tuple[list, list]:
    """The early-enable path reads, and the path reads at the reference load and at STAGE_LOAD."""
    load_slew = ports["0"]["load_slew"]
    offsets = MACROS[setup.macro].at_corner("early_offsets", setup.corner)
    return (read_path.early_points(setup, list(offsets)),
            read_path.path_points(setup, [(load_slew, flow.C_REF), (load_slew, STAGE_LOAD)]))


def kit_sense(setup: flow.Setup, kit_netlist) -> dict:
    """The stage deck's sense amplifier against the kit's own subcircuit as the signed-off netlist writes it, under
    the same ideal ramps, at one differential a port."""
    source = folders.out_folder(setup.macro, setup.corner.name) / "model.json"
    ports = records.load_result(source, setup.macro, setup.corner.name)["ports"]
    targets = {int(port): round((entry["sense_law"]["dv_min"] + entry["sense_law"]["dv_max"]) / 2, 2)
               for port, entry in ports.items()}
    return kit_sense_figures(pair_rows(sense_stage.pair_points(setup, kit_netlist, targets)), ports)


def latch_rows(reads: list, ports: dict) -> list[dict]:
    """The sense law at each early-enable read that is a latch point: dout not moved and dV in the fitted range."""
    rows = []
    for read in reads:
        law = SenseLaw(**ports[str(read.port)]["sense_law"])
        row = {"port": str(read.port), "check": "latch", "history": read.history, "en": read.en, "dv": read.dv,
               "ngspice": read.sense, "model": None, "miss": False, "latch_point": False}
        if read.moved:
            row["why"] = "dout had moved at EN"
        elif not law.dv_min <= read.dv <= law.dv_max:
            row["why"] = f"dV outside the fitted {law.dv_min:.3f} to {law.dv_max:.3f} V"
        else:
            row["model"] = float(law.delay(read.dv))
            row["latch_point"] = True
            row["miss"] = not flow.within(row["model"], read.sense)
        rows.append(row)
    for port in ports:
        mine = [row for row in rows if row["port"] == port]
        if not any(row["latch_point"] for row in mine):
            raise BenchError(f"port {port} has no latch point on the path deck: " + ("; ".join(
                f"EN {row['en'] * 1e9:.3f} ns after {row['history']} data, {row['why']}" for row in mine)
                or "no early read"))
    return rows


def load_rows(reads: list, ports: dict) -> list[dict]:
    """Each stage load law that the build kept, from the path read at the reference load to the far one."""
    rows = []
    for port, entry in sorted(ports.items()):
        mine = sorted((read for read in reads if read.port == int(port)), key=lambda read: read.cload)
        if len(mine) != 2 or abs(mine[0].cload - flow.C_REF) > 1e-20:
            raise BenchError(f"port {port}: the load check needs one path read at the reference load and one "
                             f"beyond it, not {len(mine)}")
        base, far = mine
        for figure, values in entry["load_laws"].items():
            if not entry["stage_check"][figure]["kept"]:
                continue
            law = PiecewiseLoad(tuple(values["loads"]), tuple(values["deltas"]), values["reference"])
            value = getattr(base, figure) + float(law.at_load(far.cload))
            measured = getattr(far, figure)
            rows.append({"port": port, "check": f"load {figure}", "cload": far.cload, "ngspice": measured,
                         "model": value, "miss": not flow.within(value, measured)})
    return rows


def pair_rows(pairs: list) -> list[dict]:
    return [{"port": str(pair.port), "check": "kit sense amplifier", "dv": pair.kit_dv, "ngspice": pair.kit_sense,
             "model": pair.stage_sense, "miss": not flow.within(pair.stage_sense, pair.kit_sense)}
            for pair in pairs]


def stage_figures(rows: list[dict], ports) -> dict:
    for port in ports:
        if not any(row["port"] == port and row["check"] == "latch" and row["model"] is not None for row in rows):
            raise BenchError(f"port {port}: no latch point was compared")
    compared = [row for row in rows if row["model"] is not None]
    worst = max(abs(row["model"] - row["ngspice"]) / abs(row["ngspice"]) * 100 for row in compared)
    return {"stage_misses": sum(row["miss"] for row in rows), "stage_points": len(compared),
            "stage_latch_points": sum(1 for row in compared if row["check"] == "latch"),
            "stage_worst_pct": worst, "rows": rows}


def kit_sense_figures(rows: list[dict], ports) -> dict:
    for port in ports:
        if not any(row["port"] == port for row in rows):
            raise BenchError(f"port {port}: the kit's sense amplifier was not compared")
    worst = max(abs(row["model"] - row["ngspice"]) / abs(row["ngspice"]) * 100 for row in rows)
    return {"kit_sense_misses": sum(row["miss"] for row in rows), "kit_sense_points": len(rows),
            "kit_sense_worst_pct": worst, "rows": rows}


# Reference point of the sense check: the load slew and C_ref
SENSE_POINT = (5e-12, 6.89e-15)

EDGES = {"rising_edge": "rise", "falling_edge": "fall"}
TABLE_DIRECTIONS = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


def sense(setup: flow.Setup) -> dict:
    """Each written dout arc's timing type and sense against the edges that the path deck shows."""
    path = folders.built_library(setup.macro, setup.corner.name)
    arcs = [arc for arc in liberty.read_library(path).arcs if arc.bus.startswith("dout")]
    return compare_senses(arcs, sense_edges(setup))


def sense_edges(setup: flow.Setup) -> list:
    return read_path.edge_points(setup, *SENSE_POINT)


def expected_sense(clock: str, outputs: set[str]) -> str | None:
    if outputs == {clock}:
        return "positive_unate"
    if outputs == {"rise", "fall"} - {clock}:
        return "negative_unate"
    return "non_unate" if outputs else None


def compare_senses(arcs: list, deck_edges: list) -> dict:
    if not arcs:
        raise BenchError("the library holds no dout arc to check")
    rows = []
    for arc in arcs:
        port = int(arc.bus.removeprefix("dout"))
        seen = [edges for edges in deck_edges if edges.port == port]
        if not seen:
            raise BenchError(f"the path deck gave no edges of port {port}")
        row = {"arc": f"{arc.bus} {arc.related_pin} {arc.timing_type}", "timing_sense": arc.timing_sense,
               "problems": []}
        clock = EDGES.get(arc.timing_type)
        if clock is None:
            row["problems"].append(f"{arc.timing_type} is not a clock edge")
        else:
            shown = {dout for edges in seen for clock_edge, dout in edges.edges if clock_edge == clock}
            for name in arc.tables:
                if TABLE_DIRECTIONS[name] not in shown:
                    row["problems"].append(f"{name} states a dout {TABLE_DIRECTIONS[name]} after the clock's {clock}, "
                                           "which the path deck does not show")
            expected = expected_sense(clock, shown)
            row["deck"] = sorted(shown)
            if expected != arc.timing_sense:
                row["problems"].append(f"the path deck makes it {expected}")
        row["miss"] = bool(row["problems"])
        rows.append(row)
    return {"sense_mismatches": sum(row["miss"] for row in rows), "sense_arcs": len(rows), "rows": rows}


def shipped_figures(setup: flow.Setup) -> dict:
    """Written arcs whose tables miss the kit's shipped Liberty, and each compared table's median."""
    corner = setup.corner.name
    path = folders.out_folder(setup.macro, corner) / folders.library_name(setup.macro, corner)
    written = model.arc_tables(liberty.read_library(path).arcs)
    result = records.load_result(path.with_name("model.json"), setup.macro, corner)
    every = model.arc_tables(model.arcs(model.port_models(result)))
    kit = liberty.shipped_tables(setup.reference.path)
    return compare_shipped(written, every, kit)


def compare_shipped(written: dict, every: dict, kit: dict) -> dict:
    compared = shipped.medians(every, kit)
    if not compared:
        raise BenchError("no table of ours is stated by the shipped library")
    written_arcs = {key[:3] for key in written}
    figures = {"shipped_misses": sum(1 for arc in shipped.left_out(shipped.medians(written, kit))
                                     if arc in written_arcs),
               "shipped_compared": len(compared), "rows": []}
    for median in compared:
        name = "_".join(("median", median.pin, median.timing_type, median.table))
        figures[f"{name}_pct"] = median.median_pct
        figures["rows"].append({"arc": " ".join(median.arc), "table": median.table, "median_pct": median.median_pct,
                                "signed_pct": median.signed_pct, "written": median.arc in written_arcs,
                                "miss": median.misses and median.arc in written_arcs})
    return figures


# Wrapper

def wrapper_figures(setup: flow.Setup) -> dict:
    """report_checks on the wrapper, with the Liberty alone and with the SDF annotated, against the calculator at
    each path's own clock slew and load."""
    macro, corner = setup.macro, setup.corner.name
    path = folders.built_library(macro, corner)
    result = records.load_result(path.with_name("model.json"), macro, corner)
    models = {port_model.port: port_model for port_model in model.port_models(result)}
    folder = Path(os.environ["SIGNOFF_DIR"]) / "wrapper"
    folder.mkdir(parents=True, exist_ok=True)
    alone, with_sdf = sta.write_wrapper(path, models, folder)
    return compare_wrapper(alone, with_sdf)


def compare_wrapper(alone: list, with_sdf: list) -> dict:
    rows = []
    for run, checks in (("liberty", alone), ("sdf", with_sdf)):
        for check in checks:
            rows.append({"run": run, "output": check.output, "clock_edge": check.clock_edge,
                         "output_edge": check.output_edge, "slew": check.slew, "load": check.load,
                         "opensta": check.timed, "calculator": check.calculator,
                         "miss": abs(check.difference) > sta.BOUND})
    runs = {row["run"] for row in rows}
    if runs != {"liberty", "sdf"}:
        raise BenchError(f"the wrapper compared no path in the {' and '.join(sorted({'liberty', 'sdf'} - runs))} run")
    worst = {run: max(abs(row["opensta"] - row["calculator"]) for row in rows if row["run"] == run) * 1e12
             for run in ("liberty", "sdf")}
    return {"wrapper_worst_ps": max(worst.values()), "wrapper_liberty_worst_ps": worst["liberty"],
            "wrapper_sdf_worst_ps": worst["sdf"], "wrapper_misses": sum(row["miss"] for row in rows),
            "wrapper_paths": len(rows), "rows": rows}


def check_point_runs(result: dict, found: dict) -> dict:
    """The runs of each bench that records check points, as a function of the set-up, given the model as model.json
    holds it and the corner's records by arc name, so that `keys` and `refit` can build the bench's decks again."""
    ports = result["ports"]
    made = {"readpath": table_reads, "laws": lambda setup: law_reads(setup, ports),
            "stage": lambda setup: stage_reads(setup, ports), "sense": sense_edges,
            "capacitance": capacitance.fresh_port}
    if period.NAME in found:
        made[period.NAME] = lambda setup: period.fresh_probes(setup, found[period.NAME], period.references(result))
    return made


BENCHES = {"readpath": readpath, "laws": laws, "stage": stage, "sense": sense, "shipped": shipped_figures,
           "wrapper": wrapper_figures,
           "kitsense": lambda setup: kit_sense(setup, os.environ["SIGNOFF_NETLIST"]),
           **{arc.NAME: arc.bench for arc in registry.RECORD_ARCS}}
NAMES = tuple(BENCHES)


def run(name: str, macro: str, cores: int | None) -> int:
    setup = setup_from_signoff(macro, cores)
    mode = checkpoints.mode(setup.corner.name, name)
    if mode == checkpoints.REPLAY:
        setup.replay = checkpoints.replay(setup, name)
    figures = BENCHES[name](setup)
    if mode == checkpoints.REPLAY:
        checkpoints.check_used(setup.replay)
        figures["checkpoints_replayed"] = len(setup.replay.used)
    elif mode == checkpoints.RECORD:
        print(f"wrote {checkpoints.write(setup, name)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    flow.write_json(folder / f"{name}.json", figures)
    for row in figures["rows"]:
        if row["miss"]:
            print(f"miss: {row}")
    for key, value in figures.items():
        if key != "rows":
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0

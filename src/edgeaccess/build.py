"""The main job: characterise a macro at a corner and write its Liberty, model and error report."""

from __future__ import annotations

import shutil
import tempfile
from dataclasses import asdict, replace
from pathlib import Path
from typing import Iterable

from . import (benches, budget, checkpoints, figures, flow, folders, kit, liberty, model, netlist, read_path, records,
               registry, report, sense_stage, sequential, shipped, sta)
from .header import Corner, LibertyError, read_header, read_text


def characterise(setup: flow.Setup) -> dict:
    result = {"macro": setup.macro, "corner": setup.corner.name, "c_ref": flow.C_REF, "ports": {}}

    # path reads: over clock slew at the reference load, and over the load index at the middle slew
    load_slew = model.SLEWS_NS[1] * 1e-9
    points = [(slew * 1e-9, flow.C_REF) for slew in model.SLEWS_NS]
    points += [(load_slew, cload) for cload in flow.LOAD_INDEX if cload != flow.C_REF]
    path = read_path.path_points(setup, points)
    intervals = {port: sense_stage.path_interval([read for read in path
                                                  if read.port == port and read.cload == flow.C_REF])
                 for port in records.PORTS}

    # coarse sense sweep, then the fine sweep
    process = setup.corner.process
    coarse_pairs = [(delay, flow.C_REF) for delay in sense_stage.sense_delays(process)]
    coarse = sense_stage.sense_batches(setup, {port: coarse_pairs for port in records.PORTS}, "coarse")
    fine_pairs = {port: [(delay, flow.C_REF)
                         for delay in sense_stage.fine_delays(coarse[port], sense_stage.fine_step(process))]
                  for port in records.PORTS}
    fine = sense_stage.sense_batches(setup, fine_pairs, "fine")
    stage_laws = sense_stage.stage_load_laws(setup, intervals)

    for port in records.PORTS:
        sweep = coarse[port] + fine[port]
        failures = [sense_stage.failure_name(setup.corner.name, port, read) for read in sweep if not read.resolved]
        invariant = sense_stage.worst_at_smallest(sweep)
        law, fitted, held, floor = sense_stage.fit_sense(sweep)
        sense_misses = sense_stage.law_misses(law, held)
        port_path = [read for read in path if read.port == port]
        before = [read.before_en for read in port_path]
        mechanism = ("before s_en" if all(before) else "after s_en" if not any(before)
                     else "before or after s_en by load")
        entry = stage_laws[port]
        result["ports"][str(port)] = {
            "path": port_path, "mechanism": mechanism, "law_delay": intervals[port], "load_slew": load_slew,
            "sense_law": law.as_dict(), "sense_fitted": fitted, "sense_held": held, "sense_floor": floor,
            "sense_misses": sense_misses, "load_laws": {name: value.as_dict() for name, value in entry["laws"].items()},
            "load_lines": entry["lines"], "load_checks": entry["checks"], "read_failures": failures,
            "stage_check": sense_stage.stage_check(port_path, entry["laws"], flow.C_REF, load_slew),
            "worst_at_smallest": invariant,
        }
    result["runs"] = setup.records
    return result


def write_outputs(setup: flow.Setup, result: dict, out: Path) -> Path:
    views, reference = setup.views, setup.reference
    # header values from the kit's library at this PVT, the cell's pins from the macro's own
    header = read_header(reference.path)
    structure = liberty.read_structure(views.liberty)
    area = liberty.lef_area(views.lef, setup.macro)
    table_reads = benches.committed_table_reads(setup.macro, setup.corner.name)
    out.mkdir(parents=True, exist_ok=True)
    path = out / folders.library_name(setup.macro, setup.corner.name)

    # dout arcs, less those that miss the shipped library
    every = model.arcs(model.port_models(result))
    found = shipped.medians(model.arc_tables(every), liberty.shipped_tables(reference.path))
    result["reference"] = reference.says
    dropped = shipped.left_out(found)
    result["shipped_medians"] = found
    result["left_out_arcs"] = [list(arc) for arc in dropped]
    compared = {median.arc for median in found}
    result["no_kit_reference"] = [list(arc.key) for arc in every if arc.key not in compared]
    written = [arc for arc in every if arc.key not in dropped]

    # dout limits, then what each record adds
    attributes = model.dout_limits(structure, header, model.port_models(result), result)
    constraints, checks, input_limits, notes, lacking = [], [], [], [], list(registry.RECORD_ARCS)
    for arc, _, record in registry.found(setup, result):
        lacking.remove(arc)
        part = arc.liberty_part(record, setup, result)
        result[arc.NAME] = part.summary
        constraints += part.constraints
        checks += part.clock_checks
        records.merge_pin_attributes(attributes, part.pin_attributes, arc.NAME)
        notes += part.notes
        if part.input_max_transition is not None:
            input_limits.append(part.input_max_transition)

    # shipped pins, for the report
    shipped_attributes, shipped_checks = liberty.shipped_pins(reference.path)
    result["shipped_pins"] = {"attributes": shipped_attributes,
                              "checks": [asdict(check) for check in shipped_checks]}

    # library, model and report
    liberty.write_library(path, setup.macro, header, setup.corner, area, structure, written,
                          constraints=constraints, clock_checks=checks, pin_attributes=attributes,
                          notes=report.library_notes(setup.corner.name, written, dropped, result["max_capacitance"],
                                                     reference.says, notes, lacking),
                          input_max_transition=min(input_limits, default=None), shipped=reference.path)
    flow.write_json(out / "model.json", result)
    (out / "errors.md").write_text(report.errors_report(result))
    report.write_histograms(result, out, table_reads)
    return path


def check_tools(path: Path, result: dict) -> None:
    """OpenSTA and Yosys read the Liberty with no warning; Yosys maps the wrapper with it, and OpenSTA times the
    wrapper with it and with the SDF written beside it."""
    liberty.check_opensta(path)
    liberty.check_yosys(path)
    sta.write_wrapper(path, {port_model.port: port_model for port_model in model.port_models(result)}, path.parent)


def build(macro: str, corner_name: str, out: Path | None = None, cores: int | None = None,
          reuse: bool = False) -> Path:
    """With `reuse`, every run whose key a committed run of the corner has is taken from the committed sample, so
    that a point added to a grid costs only its own runs."""
    corner = folders.check_inputs(macro, corner_name)
    committed = {}
    if reuse:
        source = folders.committed_folder(macro, corner_name) / "model.json"
        committed = {run["key"]: run for run in records.load_result(source, macro, corner_name)["runs"]}
    setup = flow.Setup(macro, corner, cores=cores, reuse=committed)
    out = out or folders.out_folder(macro, corner_name)
    result = characterise(setup)
    path = write_outputs(setup, result, out)
    check_tools(path, result)
    print(setup.ledger.table())
    print(f"wrote {path}")
    return path


# The fixed fresh sample at tt: the path reads at the reference load at three clock slews, and the first fine-sweep
# job of each port
FRESH_PATHS = tuple(f"path slew {slew:g}ps load {flow.C_REF * 1e15:g}fF after opposite" for slew in (1.25, 5, 40))
FRESH_SENSE_SUFFIX = " fine points 0-2 after opposite"

# At the other corners: the first two points of port 0's first fine-sweep job, which lie next to the largest dV
# that failed, and the readpath bench's check point off the grid in the last interval, after the opposite data
FRESH_SENSE_JOB = "sense p0" + FRESH_SENSE_SUFFIX
FRESH_SENSE_POINTS = 2
FRESH_CHECK_POINT = (0.1 * 1e-9, 0.024 * 1e-12)


def in_fresh_sample(label: str) -> bool:
    return label in FRESH_PATHS or (label.startswith("sense ") and label.endswith(FRESH_SENSE_SUFFIX))


def replayed(macro: str, corner_name: str, strict: bool, cores: int | None = None, fresh=None,
             source: Path | None = None) -> flow.Setup:
    """A set-up that replays the runs of `source`, the committed model unless another is named."""
    corner = folders.check_inputs(macro, corner_name)
    source = source or folders.committed_folder(macro, corner_name) / "model.json"
    result = records.load_result(source, macro, corner_name)
    replay = records.Replay(result["runs"], str(source), strict=strict, fresh=fresh)
    return flow.Setup(macro, corner, cores=cores, replay=replay)


def stale_records(setup: flow.Setup, result: dict) -> list[str]:
    """Every run of every record made apart from the build that the current code can build again, its key against
    the record's; a line for each one that is stale or missing."""
    lines = []
    for arc, path, record in registry.found(setup, result):
        lines += registry.stale(arc, setup, record, path)
    return lines


def stale_check_points(setup: flow.Setup, result: dict) -> tuple[int, list[str]]:
    """Every bench's committed check points at the corner, each run's key against the one that the bench's decks
    give now; the number of runs built again and a line for each that is stale or missing."""
    found = {arc.NAME: record for arc, _, record in registry.found(setup, result)}
    return checkpoints.stale(setup.macro, setup.corner, benches.check_point_runs(flow.to_json(result), found))


def refit(macro: str, corner_name: str, out: Path | None = None, source: Path | None = None) -> Path:
    """The corner's Liberty, model and error report from its committed runs alone, or from the runs of another
    model.json, with no simulation."""
    setup = replayed(macro, corner_name, strict=True, source=source)
    result = characterise(setup)
    unused = setup.replay.unused()
    if unused:
        raise records.RecordError(f"{unused[0]} ({len(unused)} in all); build the corner again")
    stale = stale_records(setup, result)
    if stale:
        raise records.RecordError(f"{stale[0]} ({len(stale)} in all); run the command that made the record again")
    _, stale = stale_check_points(setup, result)
    if stale:
        raise records.RecordError(f"{stale[0]} ({len(stale)} in all); record the bench's check points again")
    path = write_outputs(setup, result, out or folders.out_folder(macro, corner_name))
    check_tools(path, result)
    print(f"refit {len(setup.records)} committed runs; wrote {path}")
    return path


def keys(macro: str, corner_name: str) -> int:
    """Every committed run's key against the one the current code and kit give; 1 when any differs."""
    setup = replayed(macro, corner_name, strict=False)
    result = characterise(setup)
    checked, stale_points = stale_check_points(setup, result)
    stale = (setup.replay.stale + setup.replay.unused() + missing_records(setup, result) + stale_records(setup, result)
             + stale_points)
    for line in stale:
        print(line)
    print(f"keys: {len(setup.replay.used)} runs and {checked} check-point runs regenerated, {len(stale)} stale")
    return 1 if stale else 0


def missing_records(setup: flow.Setup, result: dict) -> list[str]:
    """A line for each record whose figures the committed model holds while the record itself is gone."""
    source = folders.committed_folder(setup.macro, setup.corner.name) / "model.json"
    committed = records.load_result(source, setup.macro, setup.corner.name)
    found = {arc.NAME for arc, _, _ in registry.found(setup, result)}
    return [f"{source} holds the figures of {arc.RECORD}, which is missing; make it again with `edgeaccess "
            f"{arc.NAME}`, or refit and sample with `--drop {arc.RECORD}` to leave it out"
            for arc in registry.RECORD_ARCS if arc.NAME in committed and arc.NAME not in found]


def fresh_jobs(macro: str, corner_name: str, cores: int | None = None) -> list[tuple[flow.Setup, list]]:
    """The fixed fresh sample of a committed corner: each set-up with the committed jobs it chose, every key
    regenerated on the way."""
    if corner_name in checkpoints.SIMULATED_CORNERS:
        setup = replayed(macro, corner_name, strict=True, cores=cores, fresh=in_fresh_sample)
        characterise(setup)
        if not setup.replay.chosen:
            raise records.RecordError(f"{corner_name}: the fresh sample holds no run")
        return [(setup, setup.replay.chosen)]

    # the check point, built with the header that signoff gave the bench when it was recorded
    corner = folders.check_inputs(macro, corner_name)
    source = folders.committed_folder(macro, corner_name) / checkpoints.name("readpath")
    committed = checkpoints.load(source, macro, corner_name, "readpath")
    slew, cload = FRESH_CHECK_POINT
    label = f"path slew {slew * 1e12:g}ps load {cload * 1e15:g}fF after opposite"
    replay = records.Replay(committed.runs, str(source), strict=True, fresh=lambda job_label: job_label == label)
    signed_off = checkpoints.as_signed_off(netlist.read(kit.views(macro).spice))
    check_setup = flow.Setup(macro, corner, cores=cores, header=committed.header, replay=replay, netlist=signed_off)
    read_path.path_points(check_setup, [FRESH_CHECK_POINT])
    if not replay.chosen:
        raise records.RecordError(f"{source}: the check point '{label}' is not among the bench's runs")

    setup = replayed(macro, corner_name, strict=True, cores=cores, fresh=lambda job_label: job_label == FRESH_SENSE_JOB)
    characterise(setup)
    sense = [replace(item, job=replace(item.job, points=item.job.points[:FRESH_SENSE_POINTS]),
                     committed=item.committed[:FRESH_SENSE_POINTS]) for item in setup.replay.chosen]
    if not sense:
        raise records.RecordError(f"{corner_name}: the model holds no job '{FRESH_SENSE_JOB}'")
    return [(check_setup, replay.chosen), (setup, sense)]


def fresh(macro: str, corner_name: str, cores: int | None = None) -> int:
    """The fixed fresh sample simulated again with no cache; 1 when a figure moved past 0.5 ps or a flop-slice
    verdict differs."""
    differences, compared, runs_compared = [], 0, 0
    for setup, chosen in fresh_jobs(macro, corner_name, cores):
        with tempfile.TemporaryDirectory(prefix="edgeaccess-fresh-") as cache:
            waves = setup.run([item.job for item in chosen], cache_dir=cache)
        if corner_name in checkpoints.SIMULATED_CORNERS:
            for label, entry in setup.ledger.entries.items():
                if label.startswith("path "):
                    budget.log(budget.SPEED, entry.cpu_seconds)
        for item, job_waves in zip(chosen, waves):
            for point, (committed, wave) in enumerate(zip(item.committed, job_waves)):
                runs_compared += 1
                found = flow.to_json(item.read(point, wave))
                if len(found) != len(committed["reads"]):
                    differences.append(f"run '{committed['run']}': {len(found)} reads, "
                                       f"committed {len(committed['reads'])}")
                    continue
                for old, new in zip(committed["reads"], found):
                    compared += 1
                    differences += [f"run '{committed['run']}': {text}"
                                    for text in records.compare_read(item.kind, old, new)]
        print(setup.ledger.table())
    differences += fresh_slice(macro, corner_name, cores)
    for line in differences:
        print(line)
    print(f"fresh: {compared} reads of {runs_compared} runs compared, {len(differences)} differences")
    return 1 if differences else 0


def fresh_slice(macro: str, corner_name: str, cores: int | None = None) -> list[str]:
    """The constraint record's centre case run afresh with every bit at its passing offset and a stop earlier; a
    line for each bit whose verdict differs. A corner without the record is named and passes."""
    source = folders.committed_folder(macro, corner_name) / sequential.RECORD
    if not source.is_file():
        print(f"fresh: {corner_name} has no {sequential.RECORD}, so no flop-slice run is sampled")
        return []
    plan = sequential.confirm_plan(sequential.check_record(source, macro, corner_name))
    setup = flow.Setup(macro, folders.check_inputs(macro, corner_name), cores=cores)
    with tempfile.TemporaryDirectory(prefix="edgeaccess-fresh-") as cache:
        differences = sequential.fresh_confirm(setup, plan, cache)
    print(setup.ledger.table())
    print(f"fresh: flop slice {sequential.CONFIRM.label()}, {len(plan['passing'])} bits at their passing "
          f"offsets and {sequential.STOP_WIDTH * 1e12:g} ps earlier, {len(differences)} verdicts differ")
    return differences


def sample(macro: str, corner: str, drop: Iterable[str] = ()) -> Path:
    """Replace the committed sample of one corner, as a whole, once every file of the build reads back, a refit
    from the build folder writes the same figures, and everything of the committed corner that the new one lacks is
    named in `drop`."""
    kit.views(macro)
    Corner.parse(corner)
    target = folders.committed_folder(macro, corner)
    source = folders.out_folder(macro, corner)
    library = source / folders.library_name(macro, corner)
    read = liberty.read_library(library)
    if read.cell != macro:
        raise LibertyError(f"{library}: the cell is {read.cell}, not {macro}")
    errors = source / "errors.md"
    if not read_text(errors, "error report").strip():
        raise records.ResultError(f"{errors} is empty")
    records.load_result(source / "model.json", macro, corner)
    report.read_histograms(source / report.HISTOGRAM_CSV)
    for path in sorted((source / checkpoints.FOLDER).glob("*.json")):
        checkpoints.load(path, macro, corner, path.stem)

    # A refit from the build folder's runs loads every record with its own loader and checks every key, and must
    # give the model and report that the build folder holds.
    with tempfile.TemporaryDirectory(prefix="edgeaccess-sample-") as scratch:
        try:
            refit(macro, corner, Path(scratch), source / "model.json")
        except (ValueError, RuntimeError, OSError) as error:
            raise records.ResultError(f"the build folder does not refit, so nothing was sampled: {error}") from None
        for name in ("model.json", "errors.md", report.HISTOGRAM_CSV, library.name):
            problems = figures.compare(source / name, Path(scratch) / name)
            if problems:
                raise records.ResultError(f"{source / name} is not what a refit from the build folder's runs writes "
                                  f"({problems[0]}, {len(problems)} in all), so nothing was sampled")
    for name in check_kept(macro, corner, read, set(drop)):
        print(f"sample: {name} is left out, as --drop asks")

    # Nothing below may look up the committed folder again, because that puts right a staged or retired folder,
    # which here is this sample's own.
    staged, retired = folders.staging(target)
    staged.mkdir(parents=True)
    for name in (library.name, errors.name, "model.json", report.HISTOGRAM_CSV, report.HISTOGRAM_PNG):
        shutil.copyfile(source / name, staged / name)
    # A record is made apart from the build, so a committed one stays unless a new one was made.
    for name in [arc.RECORD for arc in registry.RECORD_ARCS]:
        for folder in (source, target):
            if (folder / name).is_file():
                shutil.copyfile(folder / name, staged / name)
                break
    # So is each bench's check-point file, made apart at a corner whose benches CI does not simulate
    for folder in (target, source):
        for path in sorted((folder / checkpoints.FOLDER).glob("*.json")):
            (staged / checkpoints.FOLDER).mkdir(exist_ok=True)
            shutil.copyfile(path, staged / checkpoints.FOLDER / path.name)
    # A stop between the two renames leaves the committed corner in `retired`, which the next command puts back
    if target.exists():
        target.rename(retired)
    staged.rename(target)
    shutil.rmtree(retired, ignore_errors=True)
    return target


def check_kept(macro: str, corner: str, built: liberty.Library, drop: set[str]) -> list[str]:
    """What the committed corner holds and the new sample would lose, each one of which `drop` must name: a record
    whose figures the committed model holds while neither folder has its file, and every timing table, clock check,
    pin attribute and max_transition of the committed Liberty. A dropped record excuses the Liberty groups of its
    kinds. A name in `drop` that loses nothing, or a record that is still there to be sampled, fails as well. The
    names dropped, in order."""
    source, target = folders.out_folder(macro, corner), folders.committed_folder(macro, corner)
    committed = records.load_result(target / "model.json", macro, corner) if target.exists() else {}
    lost = {}
    for arc in registry.RECORD_ARCS:
        there = [folder / arc.RECORD for folder in (source, target) if (folder / arc.RECORD).is_file()]
        if arc.RECORD in drop and there:
            raise records.ResultError(f"--drop {arc.RECORD}, but {there[0]} is there; remove it and refit the build "
                                      "folder to leave the record out")
        if arc.NAME in committed and not there:
            lost[arc.RECORD] = arc
    for name, arc in lost.items():
        if name not in drop:
            raise records.ResultError(f"{target / 'model.json'} holds the figures of {name}, which neither {source} "
                                      f"nor {target} has; make it again with `edgeaccess {arc.NAME}`, or leave it out "
                                      f"with `edgeaccess sample --drop {name}`")
    excused = {kind for name, arc in lost.items() for kind in arc.GROUPS}
    committed_library = target / folders.library_name(macro, corner)
    held = liberty.read_library(committed_library).groups() if committed_library.is_file() else {}
    kept = built.groups()
    gone = [name for name, kind in held.items() if name not in kept and kind not in excused]
    missing = [name for name in gone if name not in drop]
    if missing:
        raise records.ResultError(f"{committed_library} holds {missing[0]}, which the built Liberty lacks "
                                  f"({len(missing)} in all); leave it out with `edgeaccess sample --drop {missing[0]}`")
    unused = sorted(drop - set(lost) - set(gone))
    if unused:
        raise records.ResultError(f"--drop {unused[0]} names no record or Liberty group of the committed {corner} "
                                  "that this sample would lose")
    return sorted(drop)

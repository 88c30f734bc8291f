"""The benches' check-point runs at the corners whose benches CI does not simulate."""

from __future__ import annotations

import json
import os
from dataclasses import dataclass, replace
from pathlib import Path

from . import flow, folders, kit, netlist, records
from .header import Corner
from .records import BenchError

# Corners whose benches simulate in CI
SIMULATED_CORNERS = ("tt_025C_1v80",)
# Benches that simulate afresh at every corner
ALWAYS_SIMULATED = ("kitsense",)

MODE = "EDGEACCESS_CHECKPOINTS"
RECORD = "record"
FOLDER = "checkpoints"

SIMULATE, REPLAY = "simulate", "replay"


def mode(corner: str, bench: str, environ=os.environ) -> str:
    """What a bench does at a corner: simulate, record its check points, or replay the committed ones."""
    asked = environ.get(MODE)
    if asked not in (None, "", RECORD):
        raise BenchError(f"${MODE} is {asked!r}; it is '{RECORD}' or unset")
    simulated = corner in SIMULATED_CORNERS or bench in ALWAYS_SIMULATED
    if asked == RECORD:
        if simulated:
            raise BenchError(f"bench {bench} simulates at {corner} in CI, so it records no check points there")
        return RECORD
    return SIMULATE if simulated else REPLAY


def name(bench: str) -> str:
    """The check-point file's path inside a corner's folder."""
    return f"{FOLDER}/{bench}.json"


def made_by(corner: str, bench: str) -> str:
    return f"make checkpoints CORNER={corner} CHECKPOINT_BENCHES={bench}"


def write(setup: flow.Setup, bench: str) -> Path:
    """The bench's runs at this corner, beside the build's model."""
    corner = setup.corner.name
    target = folders.out_folder(setup.macro, corner) / name(bench)
    # the header names the kit's files under $PDK_ROOT, so that no machine's path is committed
    header = setup.header.replace(str(kit.pdk_root()), "$PDK_ROOT")
    flow.write_json(target, {"macro": setup.macro, "corner": corner, "bench": bench,
                             "made_by": made_by(corner, bench), "header": header, "runs": setup.records})
    return target


@dataclass(frozen=True)
class CheckPoints:
    """A bench's committed runs at a corner, and the model header that signoff gave the bench, so that the fresh
    sample can build the same decks outside signoff."""
    runs: list[dict]
    header: str


def load(path: Path, macro: str, corner: str, bench: str) -> CheckPoints:
    """The runs of a check-point file, each with its key and reads, and the header they were made with."""
    try:
        content = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; make it with `{made_by(corner, bench)}`") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    records.check_type(content, "object", str(path), BenchError)
    found = tuple(content.get(key) for key in ("macro", "corner", "bench"))
    if found != (macro, corner, bench):
        raise BenchError(f"{path}: the check points are of bench {found[2]} on {found[0]} at {found[1]}, "
                         f"not {bench} on {macro} at {corner}")
    runs = records.check_type(content.get("runs"), "list", f"{path}: runs", BenchError)
    records.check_run_fields(runs, str(path), BenchError)
    header = records.check_type(content.get("header"), "string", f"{path}: header", BenchError)
    return CheckPoints(runs, header.replace("$PDK_ROOT", str(kit.pdk_root())))


def replay(setup: flow.Setup, bench: str) -> records.Replay:
    """A strict replay of the committed check points; a bench that runs nothing needs no file."""
    corner = setup.corner.name
    path = folders.separate_record(setup.macro, corner, name(bench))
    if path is None:
        missing = folders.committed_folder(setup.macro, corner) / name(bench)
        return records.Replay([], f"{missing} (missing; make it with `{made_by(corner, bench)}`)", strict=True)
    return records.Replay(load(path, setup.macro, corner, bench).runs, str(path), strict=True)


def paths(macro: str, corner: str) -> list[Path]:
    """Every bench's check-point file at the corner, the build folder's or else the committed one."""
    names = sorted({path.name for folder in (folders.out_folder(macro, corner), folders.committed_folder(macro, corner))
                    for path in (folder / FOLDER).glob("*.json")})
    return [folders.separate_record(macro, corner, f"{FOLDER}/{name}") for name in names]


def stale(macro: str, corner: Corner, made: dict) -> tuple[int, list[str]]:
    """Every committed check-point run's key against the one that its bench's decks give now, each bench's decks
    built by `made[bench](setup)` from the header the file keeps; the number of runs built again, and a line for
    each run that is stale, that no committed run answers or that is no longer asked for."""
    count, lines, signed_off, setups = 0, [], None, {}
    for path in paths(macro, corner.name):
        bench = path.stem
        committed = load(path, macro, corner.name, bench)
        if bench not in made:
            lines.append(f"{path}: the {bench} bench cannot build its runs here (its record is missing, or it keeps no "
                         "check points), so no key of them can be checked")
            continue
        if signed_off is None:
            signed_off = as_signed_off(netlist.read(kit.views(macro).spice))
        # one set-up a header, because its device compiler is the costly part
        setup = setups.get(committed.header)
        if setup is None:
            setup = setups[committed.header] = flow.Setup(macro, corner, header=committed.header, netlist=signed_off)
        replay = setup.replay = records.Replay(committed.runs, str(path), strict=False)
        try:
            made[bench](setup)
        except records.RecordError as error:
            lines.append(str(error))
            continue
        count += len(replay.used)
        lines += replay.stale + replay.unused()
    return count, lines


def as_signed_off(kit: netlist.Netlist) -> netlist.Netlist:
    """The kit netlist as signoff hands it to a bench, every subcircuit card starting with `.subckt`.

    The kit writes most cards as `.SUBCKT`, and the decks carry each card as read, so this is what lets the fresh
    sample build a bench's check point outside signoff with the same key."""
    subckts = {name: replace(subckt, header=".subckt" + subckt.header[len(".subckt"):])
               if subckt.header[:len(".subckt")].lower() == ".subckt" else subckt
               for name, subckt in kit.subckts.items()}
    return replace(kit, subckts=subckts)


def check_used(replay: records.Replay) -> None:
    """Every committed check point must be asked for again."""
    unused = replay.unused()
    if unused:
        raise BenchError(f"{unused[0]} ({len(unused)} in all); record the bench's check points again")

"""Where a corner's build and committed sample live, the records made apart from the build, and the inputs that
a build reads from the kit, checked before its first run."""

from __future__ import annotations

import shutil
from pathlib import Path

from . import kit, liberty
from .header import Corner, operating_conditions, read_header
from .ngspice import DEFAULT_LIBRARY, library_path, read_spinit, version
from .records import BenchError, ResultError


def out_folder(macro: str, corner: str) -> Path:
    return Path("build") / macro / corner


def committed_folder(macro: str, corner: str) -> Path:
    folder = Path("results") / macro / corner
    settle(folder)
    return folder


def staging(folder: Path) -> tuple[Path, Path]:
    """The folders beside a committed one in which `sample` stages the new corner and retires the old one."""
    return folder.with_name(f".{folder.name}.new"), folder.with_name(f".{folder.name}.old")


def settle(folder: Path) -> None:
    """Put right what a stopped `sample` left beside a committed folder, so that every command reads a whole corner.

    A sample that was stopped between its two renames leaves the committed corner in the retired folder and none in
    its place, so the retired one goes back. A retired folder beside a committed one, or a staged one, is what a
    sample left unfinished before or after its renames, and goes."""
    staged, retired = staging(folder)
    if retired.is_dir() and not folder.exists():
        retired.rename(folder)
        print(f"restored {folder} from {retired}, where a stopped sample had left it")
    for leftover in (retired, staged):
        if leftover.exists():
            shutil.rmtree(leftover)
            print(f"removed {leftover}, which a stopped sample left beside {folder}")


def library_name(macro: str, corner: str) -> str:
    return f"{macro}__{corner}.lib"


def built_library(macro: str, corner: str) -> Path:
    """The Liberty that the build wrote, which a bench judges."""
    path = out_folder(macro, corner) / library_name(macro, corner)
    if not path.is_file():
        raise BenchError(f"{path} is missing; the build writes it before signoff runs")
    return path


def model_source(macro: str, corner: str) -> Path:
    """The corner's model: the build folder's, or else the committed one."""
    for folder in (out_folder(macro, corner), committed_folder(macro, corner)):
        if (folder / "model.json").is_file():
            return folder / "model.json"
    raise ResultError(f"{macro} {corner} has no model.json in the build folder or under results/; build it first")


def separate_record(macro: str, corner: str, name: str) -> Path | None:
    """A record made apart from the build: the build folder's, or else the committed one; None where neither
    exists."""
    for folder in (out_folder(macro, corner), committed_folder(macro, corner)):
        if (folder / name).is_file():
            return folder / name
    return None


def check_inputs(macro: str, corner_name: str) -> Corner:
    """Everything a build reads from the kit, checked before the first run."""
    views = kit.views(macro)
    corner = Corner.parse(corner_name)
    kit.check_corner(corner, kit.shipped_corners())
    kit.model_header(corner)
    reference = kit.reference(macro, corner).path
    read_header(reference)
    operating_conditions(corner, reference)
    read_header(views.liberty)
    liberty.read_structure(views.liberty)
    liberty.lef_area(views.lef, macro)
    read_spinit()
    library = library_path()
    if library == DEFAULT_LIBRARY and not Path(library).is_file():
        raise kit.KitError(f"{DEFAULT_LIBRARY} is missing; ngspice must be built with --with-ngshared")
    version(library)
    return corner

"""The wrapper design: Yosys maps it, OpenSTA times it with a macro Liberty and with its SDF, and the paths through
the macro are held against the calculator."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, liberty, sdf
from .liberty import ToolError, run_tool

ROOT = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "wrapper.tcl"
INSTANCE = "sram"
DESIGN = "sram_wrapper"

# Standard cells the wrapper maps onto, the kit's at tt whatever the macro's corner, because only the macro's
# timing is compared
CELLS = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Largest difference between a path through the macro and the calculator (s)
BOUND = 1e-12

# Figure of the calculator that each delay table states, and the output edge of each
TABLE_FIGURES = {"cell_rise": "access", "cell_fall": "reset"}
OUTPUT_EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
TIMING_EDGES = {"rising_edge": "rise", "falling_edge": "fall"}


def standard_cells() -> Path:
    path = kit.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / CELLS
    if not path.is_file():
        raise ToolError(f"{path} is missing")
    return path


def map_wrapper(macro_liberty: Path, netlist: Path) -> Path:
    """Yosys maps the wrapper with the macro as a black box; any warning fails."""
    if not MAP_SCRIPT.is_file():
        raise ToolError(f"Yosys script {MAP_SCRIPT} is missing")
    env = dict(os.environ, EDGEACCESS_LIBERTY=str(Path(macro_liberty).resolve()),
               EDGEACCESS_CELLS=str(standard_cells()), EDGEACCESS_NETLIST=str(Path(netlist).resolve()))
    run_tool(["yosys", "-q", "-c", str(MAP_SCRIPT)], env)
    if not netlist.is_file() or f" {INSTANCE} (" not in netlist.read_text():
        raise ToolError(f"Yosys wrote no {netlist} with the macro instance {INSTANCE}")
    return netlist


@dataclass(frozen=True)
class TimedPath:
    """One path through a macro output as OpenSTA reports it: the clock pin's edge and slew (s), the output's edge,
    load (F) and the arc's delay (s)."""
    clock: str
    clock_edge: str
    clock_slew: float
    output: str
    output_edge: str
    load: float
    delay: float


PATH_LINE = re.compile(r"^\s*(?:(?P<cap>[-\d.]+)\s+)?(?P<slew>[-\d.]+)\s+(?P<delay>[-\d.]+)\s+(?P<time>[-\d.]+)\s+"
                       r"(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")


@dataclass
class Timing:
    """What OpenSTA reports on the wrapper: the paths through the macro's outputs, the (rise, fall) slew at each
    macro input (s), and the macro's arcs and checks that the SDF left unannotated."""
    paths: list[TimedPath]
    input_slews: dict[str, tuple[float, float]]
    unannotated: list[str]


def parse_report(lines: list[str]) -> Timing:
    """The script sets OpenSTA's units to ns and pF."""
    paths, unannotated, slews = [], [], {}
    block: list[str] = []
    heading = None

    def close():
        if heading is None:
            return
        name, edge = heading
        text = "\n".join(block)
        if "No paths found." in text:
            return
        found = [PATH_LINE.match(line) for line in block]
        found = [match for match in found if match and match["pin"].startswith(f"{INSTANCE}/")]
        clock = [match for match in found if match["pin"] != name]
        output = [match for match in found if match["pin"] == name]
        if len(clock) != 1 or len(output) != 1 or output[0]["cap"] is None:
            raise ToolError(f"cannot read the path through {name} on its {edge}:\n{text}")
        if ("^" if edge == "rise" else "v") != output[0]["edge"]:
            raise ToolError(f"the path through {name} on its {edge} reaches it on the other edge")
        paths.append(TimedPath(clock[0]["pin"].split("/", 1)[1], "rise" if clock[0]["edge"] == "^" else "fall",
                           float(clock[0]["slew"]) * 1e-9, name.split("/", 1)[1], edge,
                           float(output[0]["cap"]) * 1e-12, float(output[0]["delay"]) * 1e-9))

    for line in lines:
        match = re.match(r"^slew (\S+) (\S+) (\S+)$", line)
        if match:
            try:
                slews[match[1].split("/", 1)[1]] = (float(match[2]) * 1e-9, float(match[3]) * 1e-9)
            except ValueError:
                raise ToolError(f"cannot read the slews in '{line}'") from None
            continue
        match = re.match(r"^through (\S+) (rise|fall)$", line)
        if match:
            close()
            heading, block = (match[1], match[2]), []
            continue
        if re.match(r"^\s*(delay|setup|hold|width|period)\s+\S+", line) and f"{INSTANCE}/" in line:
            unannotated.append(line.strip())
            continue
        block.append(line)
    close()
    if not slews:
        raise ToolError("OpenSTA reported no slew at any input of the macro")
    return Timing(paths, slews, unannotated)


def time_paths(macro_liberty: Path, netlist: Path, sdf_path: Path | None = None) -> Timing:
    """OpenSTA on the wrapper; any warning fails."""
    if not STA_SCRIPT.is_file():
        raise ToolError(f"OpenSTA script {STA_SCRIPT} is missing")
    env = dict(os.environ, EDGEACCESS_LIBERTY=str(Path(macro_liberty).resolve()),
               EDGEACCESS_CELLS=str(standard_cells()), EDGEACCESS_NETLIST=str(Path(netlist).resolve()))
    if sdf_path is not None:
        env["EDGEACCESS_SDF"] = str(Path(sdf_path).resolve())
    return parse_report(run_tool(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env))


# Agreement with the calculator

@dataclass(frozen=True)
class Check:
    output: str
    clock_edge: str
    output_edge: str
    slew: float
    load: float
    timed: float
    calculator: float

    @property
    def difference(self) -> float:
        return self.timed - self.calculator


def written_arcs(library: liberty.Library) -> set[tuple[str, str, str]]:
    """(bus, clock edge, output edge) of every delay table written."""
    found = set()
    for arc in library.arcs:
        for table in arc.tables:
            if table in TABLE_FIGURES:
                found.add((arc.bus, TIMING_EDGES[arc.timing_type], OUTPUT_EDGES[table]))
    return found


def agreement(paths: list[TimedPath], written: set[tuple[str, str, str]], models: dict) -> list[Check]:
    """Each path through a written arc against the calculator at the path's own clock slew and load. A written arc
    with no path, or a path on no written arc, fails."""
    checks, seen = [], set()
    for path in paths:
        bus = path.output.split("[")[0]
        key = (bus, path.clock_edge, path.output_edge)
        if key not in written:
            raise ToolError(f"OpenSTA times {path.output} {path.output_edge} after the clock's {path.clock_edge}, "
                            "which no written table states")
        seen.add(key)
        figure = TABLE_FIGURES["cell_rise" if path.output_edge == "rise" else "cell_fall"]
        port = int(bus[-1])
        checks.append(Check(path.output, path.clock_edge, path.output_edge, path.clock_slew, path.load, path.delay,
                            models[port].value(figure, path.clock_slew, path.load)))
    missing = sorted(written - seen)
    if missing:
        raise ToolError(f"OpenSTA times no path through {missing[0][0]} {missing[0][2]} after the clock's "
                        f"{missing[0][1]}, which the Liberty states")
    return checks


def write_sdf(library_path: Path, models: dict, timing: Timing, target: Path) -> Path:
    """The macro instance's SDF at the slews and loads that OpenSTA found with the Liberty alone: an IOPATH per
    written arc and bit from the calculator, SETUPHOLD from the written tables at the clock's slew and the data's
    own, and WIDTH and PERIOD from the clock checks."""
    library = liberty.read_library(library_path)
    loads = {path.output: path.load for path in timing.paths}
    slews = {path.clock: path.clock_slew for path in timing.paths}

    def delay(arc, table, slew, load):
        return models[int(arc.bus[-1])].value(TABLE_FIGURES[table], slew, load)

    delays = sdf.iopaths(list(library.arcs), delay, loads, slews)
    constraints = []
    for constraint in library.constraints:
        bits = sorted(pin for pin in timing.input_slews if pin.split("[")[0] == constraint.bus)
        if not bits:
            raise ToolError(f"OpenSTA reported no slew at {constraint.bus}")
        if constraint.related_pin not in slews:
            raise ToolError(f"no path gave the slew at {constraint.related_pin}")
        for pin in bits:
            rise, fall = timing.input_slews[pin]
            for table_name, data_slew in (("rise_constraint", rise), ("fall_constraint", fall)):
                if table_name in constraint.tables:
                    only = liberty.Constraint(constraint.bus, constraint.related_pin, constraint.timing_type,
                                              {table_name: constraint.tables[table_name]})
                    constraints.append((only, pin, slews[constraint.related_pin], data_slew))
    target.write_text(sdf.write(library.cell, INSTANCE, DESIGN, library.header, delays, constraints,
                                list(library.clock_checks)))
    return target


def annotated(library_path: Path, netlist: Path, sdf_path: Path) -> Timing:
    """OpenSTA with the SDF read; an arc or check of the macro that it left unannotated fails."""
    timing = time_paths(library_path, netlist, sdf_path)
    if timing.unannotated:
        raise ToolError(f"{sdf_path} leaves {len(timing.unannotated)} arcs or checks of {INSTANCE} unannotated, "
                        f"the first '{timing.unannotated[0]}'")
    return timing


def write_wrapper(library_path: Path, models: dict, folder: Path) -> tuple[list[Check], list[Check]]:
    """Maps the wrapper with one macro Liberty, times it, writes its SDF beside the Liberty and times it again with
    the SDF; returns each run's checks against the calculator."""
    written = written_arcs(liberty.read_library(library_path))
    netlist = map_wrapper(library_path, folder / f"{DESIGN}.v")
    alone = time_paths(library_path, netlist)
    sdf_path = write_sdf(library_path, models, alone, folder / f"{DESIGN}.sdf")
    with_sdf = annotated(library_path, netlist, sdf_path)
    return agreement(alone.paths, written, models), agreement(with_sdf.paths, written, models)

"""The sense stage: one whole column under ideal wordline, precharge and sense-enable ramps, and its sweeps."""

from __future__ import annotations

import re
from dataclasses import dataclass, replace
from string import Template

from . import flow, load, measure, runs, sense
from .flow import C_REF, Setup, within
from .header import read_text
from .kit import MACROS
from .netlist import NetlistError
from .read_path import path_reads
from .slicer import CELL, CUT, cut

# Stage deck timing (s): the history read ends at HISTORY_END, the measured read's wordline rises at READ_START
# and its precharge starts at RESET_START
# The 2.4 ns between the reads lets dout return to 0 into 27.56 fF after a read of the same data.
HISTORY_END = 2.6e-9
READ_START = 5.1e-9
RESET_START = 7.4e-9
STAGE_STOP = 9.8e-9


@dataclass(frozen=True)
class StageTiming:
    """The stage deck's timing at one process (s): the history read's end, the measured read's wordline and
    precharge, and the end of the run."""
    history_end: float
    read_start: float
    reset_start: float
    stop: float

    @property
    def tran(self) -> str:
        return f"tran 2.5p {self.stop * 1e9:g}n 0 5p"


# At ss dout takes longer than tt's 2.5 ns to return to 0 after the history read, the load-law points enable the
# latch 2.1 ns after the wordline, and dout falls for about 2.5 ns after the precharge (the ss builds of
# 2026-12-21). So at ss the gap between the reads and the measured read's precharge scale with the path deck's
# clock, 9 ns against 5 ns, and the run stops 5.1 ns after the precharge. tt at 1.7 V takes the path deck's ss
# clock, and with tt's timing its load-law point at 1.86 ns and 20.67 fF had not fallen below 10% when the run
# stopped (the build of 2026-12-22), so it takes ss's timing too.
SS_TIMING = StageTiming(HISTORY_END, 7.1e-9, 11.6e-9, 16.7e-9)
STAGE_TIMINGS = {"ss": SS_TIMING, "tt_025C_1v70": SS_TIMING}
DEFAULT_TIMING = StageTiming(HISTORY_END, READ_START, RESET_START, STAGE_STOP)


def stage_timing(setup: Setup) -> StageTiming:
    corner = setup.corner
    return STAGE_TIMINGS.get(corner.name, STAGE_TIMINGS.get(corner.process, DEFAULT_TIMING))

# Sense sweep, wordline to sense-enable intervals (s)
# A coarse pass, then a fine one over the window where the read resolves and dout has not moved at EN.
SENSE_DELAYS = tuple(round(0.30e-9 + 0.05e-9 * step, 12) for step in range(24))
FINE_STEP = 0.01e-9

# At ff the bitlines split about 1.6 times as fast as at tt: the coarse pass starts earlier, so that it reaches
# a read that fails, and the fine step is halved, which keeps about tt's spacing in dV (0.02 V)
EARLY_SENSE_DELAYS = {"ff": (0.10e-9, 0.15e-9, 0.20e-9, 0.25e-9)}
FINE_STEPS = {"ff": 0.005e-9}


def sense_delays(process: str) -> tuple[float, ...]:
    return EARLY_SENSE_DELAYS.get(process, ()) + SENSE_DELAYS


def fine_step(process: str) -> float:
    return FINE_STEPS.get(process, FINE_STEP)

# Wordline and sense-enable ramps (0-100%) of the stage decks, from the path deck's 10-90% times (doc/readpath.md)
WL_RAMP = 60e-12
EN_RAMP = 60e-12

STAGE_VECTORS = ("v(en)", "v(wlb)", "v(dout)", "v(xsa.dint)", "v(xsa.dint_bar)", "v(pen)")

# Data of the history read against the measured read's
HISTORIES = ("opposite", "same")


@dataclass
class StageDeck:
    text: str
    probes: dict[str, str]
    windows: dict[str, float]


@dataclass(frozen=True)
class SenseStimulus:
    """Two reads of one column on `port`: row `rows[0]` holds the opposite of `data` or the same, as `history`
    says, and row `rows[1]` holds `data` and is measured. Sense enable rises `enable_delay` after the measured
    read's wordline (s)."""
    port: int
    column: int
    rows: tuple[int, int]
    data: int
    history: str
    load: float
    enable_delay: float
    timing: StageTiming = DEFAULT_TIMING


def sense_deck(setup: Setup, stimulus: SenseStimulus) -> StageDeck:
    """One whole column of the kit's array with its precharge, column mux and sense amplifier.

    Ideal ramps drive the wordlines, precharge and sense enable, and the latch carries the history read into the
    measured one. Every other cell of the column holds the opposite of the data.
    """
    kit = setup.kit
    port, column, data, history = stimulus.port, stimulus.column, stimulus.data, stimulus.history
    first_row, second_row = stimulus.rows

    if history not in HISTORIES:
        raise ValueError(f"history must be one of {', '.join(HISTORIES)}, not {history!r}")
    first_data = 1 - data if history == "opposite" else data
    rows = kit["bitcell_array"]
    column_cells = cut(kit, "bitcell_array", lambda instance: int(CELL.match(instance.name)[2]) == column)
    extra = column_cells.replace("bitcell_array" + CUT, "stage_column")
    port_cells = MACROS[setup.macro].measured("port_cells")
    precharge, mux = port_cells[port]
    other = 1 - port
    other_precharge = port_cells[other][0]

    nodes = []
    for name in rows.ports:
        if name in (f"bl_{port}_{column}",):
            nodes.append("bl")
        elif name == f"br_{port}_{column}":
            nodes.append("br")
        elif name in (f"bl_{other}_{column}", f"br_{other}_{column}"):
            nodes.append(name.replace(f"_{column}", ""))
        elif name == f"wl_{port}_{first_row}":
            nodes.append("wla")
        elif name == f"wl_{port}_{second_row}":
            nodes.append("wlb")
        elif name.startswith("wl_"):
            nodes.append("idle_wl")
        elif name == "vdd":
            nodes.append("vdd")
        elif name == "gnd":
            nodes.append("0")
        else:
            nodes.append(f"nc_{name}")
    if "wla" not in nodes or "wlb" not in nodes:
        raise NetlistError(f"rows {first_row} and {second_row} are not both in the array")

    instances = [
        f"xcol {' '.join(nodes)} stage_column",
        f"xpre bl br pen vdd {precharge}",
        f"xidle bl_{other} br_{other} idle_wl vdd {other_precharge}",
        f"xmux bl br bl_out br_out sel 0 {mux}",
        f"xsibling vdd vdd bl_out br_out idle_wl 0 {mux}",
        "xsa bl_out br_out dout en vdd 0 sky130_fd_bd_sram__openram_sense_amp",
    ]
    names = [precharge, other_precharge, mux, "sky130_fd_bd_sram__openram_sense_amp", "sky130_fd_bd_sram__openram_dp_cell"]
    subckts = []
    for name in names:
        for inner in kit.closure(name):
            if inner not in subckts:
                subckts.append(inner)
    body, compiled = setup.compiler.compile(subckts)

    initial = []
    for instance in kit["bitcell_array"].instances:
        match = CELL.match(instance.name)
        row, col = int(match[1]), int(match[2])
        if col != column:
            continue
        stored = data if row == second_row else first_data if row == first_row else 1 - data
        high, low = ("q", "q_bar") if stored else ("q_bar", "q")
        initial.append(f".ic v(xcol.xbit_r{row}_c{col}.{high})={{supply}} v(xcol.xbit_r{row}_c{col}.{low})=0")

    probes = {"en": "en", "wl": "wlb", "bl": "bl", "br": "br", "dint": "xsa.dint", "dint_bar": "xsa.dint_bar",
              "dout": "dout", "pen": "pen"}
    text = Template((flow.DECKS / "sense_column.sp").read_text()).substitute(
        macro=setup.macro, port=port, column=column, first=first_row, second=second_row, data=data, history=history,
        corner=setup.corner.name, header=setup.header.strip(), supply=f"{setup.corner.vdd:g}",
        cells=compiled.text + body + extra, cload=f"{stimulus.load:.6g}", tdelay=f"{stimulus.enable_delay:.6g}",
        wl_ramp=f"{WL_RAMP:.6g}", en_ramp=f"{EN_RAMP:.6g}", history_end=f"{stimulus.timing.history_end:.6g}",
        read_start=f"{stimulus.timing.read_start:.6g}", reset_start=f"{stimulus.timing.reset_start:.6g}",
        instances="\n".join(instances), initial="\n".join(initial),
        saves=" ".join(f"v({node})" for node in probes.values()))
    windows = {"read": stimulus.timing.read_start, "reset": stimulus.timing.reset_start, "data": data}
    return StageDeck(text, probes, windows)


# Reads

@dataclass(frozen=True)
class SenseRead:
    tdelay: float
    cload: float
    resolved: bool
    en: float | None = None
    dv: float | None = None
    before_en: bool | None = None
    moved: bool | None = None
    sense: float | None = None
    wl_to_dout: float | None = None
    rise_transition: float | None = None
    reset: float | None = None
    fall_transition: float | None = None
    history: str | None = None


def read_sense(wave: dict, windows: dict, vdd: float, tdelay: float, cload: float, history: str) -> SenseRead:
    """Figures of the measured read of one sense-stage run. A wrong value on dout is a read failure, and a read of
    data 0 is only judged, since dout does not move."""
    time = wave["time"]
    start, reset = windows["read"], windows["reset"]
    dout = wave["v(dout)"]
    en = measure.crossing(time, wave["v(en)"], vdd / 2, "rise", start)
    dv = measure.value_at(time, wave["v(xsa.dint)"], en) - measure.value_at(time, wave["v(xsa.dint_bar)"], en)
    try:
        value = measure.logic_at(time, dout, reset, vdd)
    except measure.MeasureError:
        value = None
    data = windows.get("data", 1)
    if value != data or data == 0:
        return SenseRead(tdelay, cload, value == data, en, dv, history=history)

    wl = measure.crossing(time, wave["v(wlb)"], vdd / 2, "rise", start)
    out = measure.crossing(time, dout, vdd / 2, "rise", start)
    before = out <= en
    # the latch law holds only while dout has not started to move at EN, that is while dint_bar is still well
    # above the output inverter's switching point
    moved = measure.value_at(time, dout, en) >= 0.1 * vdd
    rise = measure.transition(time, dout, vdd, "rise", after=start, settle=True)
    pen = measure.crossing(time, wave["v(pen)"], vdd / 2, "fall", reset - 0.1e-9)
    fall_out = measure.crossing(time, dout, vdd / 2, "fall", pen)
    fall = measure.transition(time, dout, vdd, "fall", after=pen, settle=True)
    return SenseRead(tdelay, cload, True, en, dv, before, moved, out - en, out - wl, rise, fall_out - pen, fall,
                     history)


def worse(reads: list[SenseRead]) -> SenseRead:
    """One point's reads after each history taken together. A failure in any history fails the point, and names
    the histories that failed; otherwise the slower access sets the point and each transition and the reset are
    the larger of the two."""
    failed = [read for read in reads if not read.resolved]
    if failed:
        return replace(failed[0], resolved=False, dv=max(read.dv for read in failed),
                       history=" and ".join(read.history for read in failed))
    slowest = max(reads, key=lambda read: read.wl_to_dout)
    return replace(slowest, rise_transition=max(read.rise_transition for read in reads),
                   reset=max(read.reset for read in reads),
                   fall_transition=max(read.fall_transition for read in reads))


def failure_name(corner: str, port: int, read: SenseRead) -> str:
    return (f"read failure at {corner}, port {port}, after {read.history} data, wordline to EN "
            f"{read.tdelay * 1e9:.3f} ns: dV {read.dv:.3f} V at EN")


def worst_at_smallest(reads: list[SenseRead]) -> str | None:
    """The latch is slowest at the smallest differential that resolves: over the reads where dout had not moved
    at EN, EN to dout must be greatest at the smallest dV. Returns what breaks that, or None."""
    usable = [read for read in reads if read.resolved and not read.moved]
    if not usable:
        raise sense.FitError("no read resolves after EN")
    smallest = min(usable, key=lambda read: read.dv)
    slowest = max(usable, key=lambda read: read.sense)
    if slowest.sense > smallest.sense:
        return (f"EN to dout is greatest ({slowest.sense * 1e12:.2f} ps) at dV {slowest.dv:.3f} V, not at the "
                f"smallest resolving dV {smallest.dv:.3f} V ({smallest.sense * 1e12:.2f} ps)")
    return None


# Sweeps

def sense_stage(setup: Setup, port: int, tdelay: float, history: str) -> StageDeck:
    """The stage deck of the path deck's reads: column 0, rows of `path_reads`, data 1 and dout at C_ref."""
    views = setup.views
    first, second = path_reads(views.words, views.mux)
    rows = (first // views.mux, second // views.mux)
    return sense_deck(setup, SenseStimulus(port, 0, rows, 1, history, C_REF, tdelay, stage_timing(setup)))


def sense_points(setup: Setup, port: int, pairs: list[tuple[float, float]], purpose: str,
                 chunk: int = 3) -> list[SenseRead]:
    return sense_batches(setup, {port: pairs}, purpose, chunk)[port]


def sense_batches(setup: Setup, requests: dict[int, list[tuple[float, float]]], purpose: str,
                  chunk: int = 3) -> dict[int, list[SenseRead]]:
    """Sense-stage reads at (tdelay, cload) pairs for several ports in one batch of workers, each point run after
    either history and the two taken together by `worse`. One loaded deck serves a few points through
    alterparam. `purpose` names the batch in the run names."""
    jobs, owners, decks = [], [], {}
    for port, pairs in requests.items():
        for history in HISTORIES:
            deck = decks[port, history] = sense_stage(setup, port, pairs[0][0], history)
            for start in range(0, len(pairs), chunk):
                points = []
                for tdelay, cload in pairs[start:start + chunk]:
                    commands = (f"alterparam tdelay={tdelay:.6g}", f"alterparam cload={cload:.6g}", "reset",
                                stage_timing(setup).tran)
                    points.append(runs.Point(commands, STAGE_VECTORS))
                label = f"sense p{port} {purpose} points {start}-{start + len(points) - 1} after {history}"
                jobs.append(runs.Job(deck.text, points, item=label))
                owners.append((port, history, start))

    def read(index, point, wave):
        port, history, start = owners[index]
        tdelay, cload = requests[port][start + point]
        try:
            return [read_sense(wave, decks[port, history].windows, setup.corner.vdd, tdelay, cload, history)]
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{setup.corner.name}, sense stage port {port} after {history} data, "
                                       f"wordline to EN {tdelay * 1e9:.3f} ns, {cload * 1e15:g} fF: {error}") from None

    found = setup.measure(jobs, "sense", SenseRead, read)
    by_history = {(port, history): [] for port in requests for history in HISTORIES}
    for (port, history, _), job_reads in zip(owners, found):
        by_history[port, history] += [point_reads[0] for point_reads in job_reads]
    return {port: [worse([by_history[port, history][index] for history in HISTORIES])
                   for index in range(len(pairs))]
            for port, pairs in requests.items()}


def fine_delays(reads: list[SenseRead], step_size: float = FINE_STEP) -> list[float]:
    """Intervals a step apart from the last failing to the first moved coarse point, the coarse ones left out."""
    failed = [read.tdelay for read in reads if not read.resolved]
    moved = [read.tdelay for read in reads if read.resolved and read.moved and read.tdelay > max(failed, default=0)]
    if not moved:
        raise sense.FitError("the coarse sweep never reached a point where dout moves before EN")
    start = max(failed, default=min(read.tdelay for read in reads))
    stop = min(moved)
    coarse = {round(read.tdelay, 12) for read in reads}
    steps = int(round((stop - start) / step_size))
    return [delay for delay in (round(start + step_size * step, 12) for step in range(1, steps)) if delay not in coarse]


def fit_sense(reads: list[SenseRead]) -> tuple[sense.SenseLaw, list[SenseRead], list[SenseRead], float | None]:
    """Fit on every other usable point of the sweep; the rest are held out.

    The largest differential that failed to resolve is the floor of the law's domain. Points past the last
    failure only are used, so a failure never sits inside the fitted range.
    """
    unresolved = [read for read in reads if not read.resolved]
    floor = None
    usable = [read for read in reads if read.resolved and not read.moved]
    if unresolved:
        failed = [read.tdelay for read in unresolved]
        usable = [read for read in usable if read.tdelay > max(failed)]
        floor = max(read.dv for read in unresolved)
    usable.sort(key=lambda read: read.dv)
    if floor is not None and usable and floor >= usable[0].dv:
        raise sense.FitError(f"a read failed at dV {floor:.3f} V, above the resolved {usable[0].dv:.3f} V")
    if len(usable) < 6:
        raise sense.FitError(f"only {len(usable)} sense points resolve after EN; the fit needs six")
    # every other point is fitted and both ends always are, so each held-out point lies inside the fitted range
    fitted = usable[0::2] + ([usable[-1]] if len(usable) % 2 == 0 else [])
    held = [read for read in usable if read not in fitted]
    law = sense.fit([read.dv for read in fitted], [read.sense for read in fitted], floor)
    return law, fitted, held, floor


def law_misses(law: sense.SenseLaw, held: list[SenseRead]) -> list[dict]:
    misses = []
    for read in held:
        if not law.dv_min <= read.dv <= law.dv_max:
            misses.append({"dv": read.dv, "ngspice": read.sense, "law": None, "why": "outside the fitted range"})
            continue
        value = float(law.delay(read.dv))
        if not within(value, read.sense):
            misses.append({"dv": read.dv, "ngspice": read.sense, "law": value})
    return misses


# Load laws

def path_interval(reads) -> float:
    """Wordline 50% to s_en 50% on the path deck, rounded to 10 ps."""
    intervals = [read.timeline["s_en"] - read.timeline["wl"] for read in reads]
    return round(sum(intervals) / len(intervals), 11)


LAW_FIGURES = {
    # model figure: stage figure
    "access": "wl_to_dout",
    "rise_transition": "rise_transition",
    "reset": "reset",
    "fall_transition": "fall_transition",
}


def law_from(reads: dict, loads: list[float], figure: str) -> load.PiecewiseLoad:
    stage_figure = LAW_FIGURES[figure]
    base = getattr(reads[flow.C_REF], stage_figure)
    deltas = tuple(getattr(reads[cload], stage_figure) - base for cload in loads)
    return load.PiecewiseLoad(tuple(loads), deltas, flow.C_REF)


def midpoints(loads: list[float]) -> list[float]:
    return [round((low + high) / 2, 21) for low, high in zip(loads, loads[1:])]


def stage_load_laws(setup: flow.Setup, intervals: dict[int, float]) -> dict[int, dict]:
    """The stage's load laws per interval of their own load grid, refined where a check halfway between two
    loads misses, for flow.REFINE rounds. The last round's checks are points that the final laws never saw."""
    grids = {port: list(flow.LOAD_INDEX) for port in intervals}
    reads = {port: {} for port in intervals}
    for round_number in range(flow.REFINE + 1):
        requests = {}
        for port, grid in grids.items():
            wanted = [cload for cload in [*grid, *midpoints(grid)] if cload not in reads[port]]
            if wanted:
                requests[port] = [(intervals[port], cload) for cload in wanted]
        if requests:
            for port, found in sense_batches(setup, requests, f"loads round {round_number}").items():
                for (delay, cload), read in zip(requests[port], found):
                    if not read.resolved:
                        raise sense.FitError(f"{failure_name(setup.corner.name, port, read)}, "
                                       f"{cload * 1e15:.2f} fF: a load-law point may not fail")
                    reads[port][cload] = read
        checks, added = {}, False
        for port, grid in grids.items():
            checks[port] = []
            for figure, stage_figure in LAW_FIGURES.items():
                law = law_from(reads[port], grid, figure)
                base = getattr(reads[port][flow.C_REF], stage_figure)
                for cload in midpoints(grid):
                    measured = getattr(reads[port][cload], stage_figure)
                    predicted = base + float(law.at_load(cload))
                    checks[port].append({"figure": figure, "delay": intervals[port], "cload": cload,
                                         "ngspice": measured, "law": predicted,
                                         "miss": not within(predicted, measured)})
            missed = sorted({check["cload"] for check in checks[port] if check["miss"]})
            if missed and round_number < flow.REFINE:
                grids[port] = sorted({*grid, *missed})
                added = True
        if not added:
            break
    result = {}
    for port, grid in grids.items():
        laws = {figure: law_from(reads[port], grid, figure) for figure in LAW_FIGURES}
        lines = {}
        for figure, stage_figure in LAW_FIGURES.items():
            index = list(flow.LOAD_INDEX)
            base = getattr(reads[port][flow.C_REF], stage_figure)
            line = load.fit(index, [getattr(reads[port][cload], stage_figure) - base for cload in index], flow.C_REF)
            worst = max(abs(base + float(line.at_load(cload)) - getattr(reads[port][cload], stage_figure))
                        / getattr(reads[port][cload], stage_figure) * 100 for cload in midpoints(index))
            lines[figure] = line.as_dict() | {"held_out_worst_pct": worst}
        result[port] = {"laws": laws, "checks": checks[port], "lines": lines}
    return result


def stage_check(path: list, laws: dict, reference: float, load_slew: float) -> dict:
    """Each stage load law against the path deck over the load index at the path's own interval: the path read at
    the reference load plus the law's delta must be within the bound of the path read at each load. A law that
    misses anywhere is left out, so that no table can rest on it."""
    over_load = sorted((read for read in path if abs(read.slew - load_slew) < 1e-18), key=lambda read: read.cload)
    base = next(read for read in over_load if abs(read.cload - reference) < 1e-20)
    result = {}
    for figure, law in laws.items():
        points = []
        for read in over_load:
            value = getattr(base, figure) + float(law.at_load(read.cload))
            measured = getattr(read, figure)
            points.append({"cload": read.cload, "ngspice": measured, "law": value,
                           "error_pct": (value - measured) / measured * 100, "miss": not within(value, measured)})
        worst = max(points, key=lambda point: abs(point["error_pct"]))
        result[figure] = {"kept": not any(point["miss"] for point in points), "worst_pct": worst["error_pct"],
                          "worst_cload": worst["cload"], "points": points}
    return result


# The stage deck's sense amplifier beside the kit's own

SENSE_AMP = "sky130_fd_bd_sram__openram_sense_amp"
PAIR_TRAN = "tran 1p 2.5n 0 2p"
PAIR_FALL = 0.5e-9
PAIR_SLOPE = 1.0e9


@dataclass(frozen=True)
class PairRead:
    """EN 50% to dout 50% (s) and dV at EN (V) of both amplifiers under the same ramps."""
    port: int
    dv_target: float
    stage_dv: float
    stage_sense: float
    kit_dv: float
    kit_sense: float


def subckt_as_written(path, name: str) -> str:
    """The subcircuit's text exactly as the netlist file has it."""
    text = read_text(path, "netlist")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text)
    if match is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    return match[0] + "\n"


@dataclass(frozen=True)
class PairStimulus:
    """Both amplifiers read data 1 as br falls, with EN at 50% when br is `differential` below vdd (V)."""
    port: int
    differential: float


def pair_job(setup: Setup, kit_netlist, stimulus: PairStimulus) -> runs.Job:
    """The stage deck's sense amplifier and the kit's own as `kit_netlist` writes it, side by side."""
    port, dv = stimulus.port, stimulus.differential
    body, compiled = setup.compiler.compile([SENSE_AMP])
    stage = re.sub(rf"(?im)^(\.(subckt|ends)\s+){re.escape(SENSE_AMP)}\b", r"\1stage_sense_amp", body)
    en = PAIR_FALL + dv / PAIR_SLOPE
    text = Template((flow.DECKS / "sense_amp_pair.sp").read_text()).substitute(
        macro=setup.macro, port=port, dv=f"{dv:.4g}", corner=setup.corner.name, header=setup.header.strip(),
        supply=f"{setup.corner.vdd:g}", cells=compiled.text + stage + subckt_as_written(kit_netlist, SENSE_AMP),
        cload=f"{C_REF:.6g}", fall=f"{PAIR_FALL:.6g}", floor_time=f"{PAIR_FALL + setup.corner.vdd / PAIR_SLOPE:.6g}",
        en_start=f"{en - EN_RAMP / 2:.6g}", en_stop=f"{en + EN_RAMP / 2:.6g}")
    vectors = ("v(en)", "v(dout_stage)", "v(dout_kit)", "v(xstage.dint)", "v(xstage.dint_bar)", "v(xkit.dint)",
               "v(xkit.dint_bar)")
    return runs.Job(text, [runs.Point((PAIR_TRAN,), vectors)], item=f"sense amplifier pair p{port} dV {dv:.4g}")


def read_pair(wave: dict, vdd: float, port: int, dv: float) -> PairRead:
    time = wave["time"]
    en = measure.crossing(time, wave["v(en)"], vdd / 2, "rise")
    figures = []
    for side in ("stage", "kit"):
        dout = wave[f"v(dout_{side})"]
        if measure.logic_at(time, dout, time[-1], vdd) != 1:
            raise measure.MeasureError(f"port {port}: the {side} amplifier read 0 at dV {dv:.3f} V")
        at_en = measure.value_at(time, wave[f"v(x{side}.dint)"], en) - measure.value_at(time, wave[f"v(x{side}.dint_bar)"], en)
        figures += [at_en, measure.crossing(time, dout, vdd / 2, "rise", en) - en]
    return PairRead(port, dv, *figures)


def pair_points(setup: Setup, kit_netlist, targets: dict[int, float]) -> list[PairRead]:
    jobs = {port: pair_job(setup, kit_netlist, PairStimulus(port, dv)) for port, dv in sorted(targets.items())}
    ports = list(jobs)

    def read(index, _, wave):
        return [read_pair(wave, setup.corner.vdd, ports[index], targets[ports[index]])]

    found = setup.measure(list(jobs.values()), "pair", PairRead, read)
    return [job_reads[0][0] for job_reads in found]

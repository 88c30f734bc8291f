"""The sense stage: one whole column under ideal wordline, precharge and sense-enable ramps, and its sweeps."""

from __future__ import annotations

from dataclasses import dataclass
from string import Template

from . import flow, measure, runs, sense
from .flow import C_REF, Setup, within
from .netlist import Netlist, NetlistError
from .read_path import path_reads
from .slicer import CELL, CUT, cut

STAGE_TRAN = "tran 2.5p 8.6n 0 5p"

# Sense sweep, wordline to sense-enable intervals (s)
# A coarse pass, then a fine one over the window where the read resolves and dout has not moved at EN.
SENSE_DELAYS = tuple(round(0.30e-9 + 0.05e-9 * step, 12) for step in range(24))
FINE_STEP = 0.01e-9

# Wordline and sense-enable ramps (0-100%) of the stage decks, from the path deck's 10-90% times (doc/readpath.md)
WL_RAMP = 60e-12
EN_RAMP = 60e-12

STAGE_VECTORS = ("v(en)", "v(wlb)", "v(dout)", "v(xsa.dint)", "v(xsa.dint_bar)", "v(pen)")


@dataclass
class StageDeck:
    text: str
    probes: dict[str, str]
    windows: dict[str, float]


PORT_CELLS = {
    # port: (precharge cell, column mux)
    0: ("precharge_0", "column_mux"),
    1: ("precharge_1", "column_mux_0"),
}


def sense_deck(kit: Netlist, compiler, macro: str, header: str, supply: float, corner: str, *, port: int,
               column: int, first_row: int, second_row: int, data: int, cload: float, tdelay: float,
               wl_ramp: float, en_ramp: float) -> StageDeck:
    """One whole column of the kit's array with its precharge, column mux and sense amplifier.

    Ideal ramps drive the wordlines, precharge and sense enable. Row `first_row` holds the opposite of `data` and
    is read first, so the latch carries the worst history into the measured read of `second_row`.
    """
    rows = kit["bitcell_array"]
    width = len([port_name for port_name in rows.ports if port_name.startswith("wl_0_")])
    column_cells = cut(kit, "bitcell_array", lambda instance: int(CELL.match(instance.name)[2]) == column)
    extra = column_cells.replace("bitcell_array" + CUT, "stage_column")
    precharge, mux = PORT_CELLS[port]
    other = 1 - port
    other_precharge = PORT_CELLS[other][0]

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
    body, compiled = compiler.compile(subckts)

    initial = []
    for instance in kit["bitcell_array"].instances:
        match = CELL.match(instance.name)
        row, col = int(match[1]), int(match[2])
        if col != column:
            continue
        stored = data if row == second_row else 1 - data
        high, low = ("q", "q_bar") if stored else ("q_bar", "q")
        initial.append(f".ic v(xcol.xbit_r{row}_c{col}.{high})={{supply}} v(xcol.xbit_r{row}_c{col}.{low})=0")

    probes = {"en": "en", "wl": "wlb", "bl": "bl", "br": "br", "dint": "xsa.dint", "dint_bar": "xsa.dint_bar",
              "dout": "dout", "pen": "pen"}
    text = Template((flow.DECKS / "sense_column.sp").read_text()).substitute(
        macro=macro, port=port, column=column, first=first_row, second=second_row, data=data, corner=corner,
        header=header.strip(), supply=f"{supply:g}", cells=compiled.text + body + extra, cload=f"{cload:.6g}", tdelay=f"{tdelay:.6g}",
        wl_ramp=f"{wl_ramp:.6g}", en_ramp=f"{en_ramp:.6g}", instances="\n".join(instances),
        initial="\n".join(initial), saves=" ".join(f"v({node})" for node in probes.values()))
    windows = {"read": 3.9e-9, "reset": 6.2e-9, "stop": 8.6e-9, "width": width}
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


def read_sense(wave: dict, windows: dict, vdd: float, tdelay: float, cload: float) -> SenseRead:
    """Figures of the measured read (data 1) of one sense-stage run."""
    time = wave["time"]
    start, reset = windows["read"], windows["reset"]
    dout = wave["v(dout)"]
    en = measure.crossing(time, wave["v(en)"], vdd / 2, "rise", start)
    dv = measure.value_at(time, wave["v(xsa.dint)"], en) - measure.value_at(time, wave["v(xsa.dint_bar)"], en)
    try:
        value = measure.logic_at(time, dout, reset, vdd)
    except measure.MeasureError:
        value = None
    if value != 1:
        return SenseRead(tdelay, cload, False, en, dv)

    wl = measure.crossing(time, wave["v(wlb)"], vdd / 2, "rise", start)
    out = measure.crossing(time, dout, vdd / 2, "rise", start)
    before = out <= en
    # the latch law holds only while dout has not started to move at EN, that is while dint_bar is still well
    # above the output inverter's switching point
    moved = measure.value_at(time, dout, en) >= 0.1 * vdd
    rise = measure.transition(time, dout, vdd, "rise", after=start)
    pen = measure.crossing(time, wave["v(pen)"], vdd / 2, "fall", reset - 0.1e-9)
    fall_out = measure.crossing(time, dout, vdd / 2, "fall", pen)
    fall = measure.transition(time, dout, vdd, "fall", after=pen)
    return SenseRead(tdelay, cload, True, en, dv, before, moved, out - en, out - wl, rise, fall_out - pen, fall)


# Sweeps

def sense_stage(setup: Setup, port: int, tdelay: float) -> StageDeck:
    views = setup.views
    first, second = path_reads(port, views.words, views.mux)
    return sense_deck(setup.kit, setup.compiler, setup.macro, setup.header, setup.corner.vdd,
                             setup.corner.name, port=port, column=0, first_row=first // views.mux,
                             second_row=second // views.mux, data=1, cload=C_REF, tdelay=tdelay,
                             wl_ramp=WL_RAMP, en_ramp=EN_RAMP)


def sense_points(setup: Setup, port: int, pairs: list[tuple[float, float]], purpose: str,
                 chunk: int = 3) -> list[SenseRead]:
    return sense_batches(setup, {port: pairs}, purpose, chunk)[port]


def sense_batches(setup: Setup, requests: dict[int, list[tuple[float, float]]], purpose: str,
                  chunk: int = 3) -> dict[int, list[SenseRead]]:
    """Sense-stage reads at (tdelay, cload) pairs for several ports in one batch of workers; one loaded deck
    serves a few points through alterparam. `purpose` names the batch in the run names."""
    jobs, owners, decks = [], [], {}
    for port, pairs in requests.items():
        deck = decks[port] = sense_stage(setup, port, pairs[0][0])
        for start in range(0, len(pairs), chunk):
            points = []
            for tdelay, cload in pairs[start:start + chunk]:
                commands = (f"alterparam tdelay={tdelay:.6g}", f"alterparam cload={cload:.6g}", "reset", STAGE_TRAN)
                points.append(runs.Point(commands, STAGE_VECTORS))
            label = f"sense p{port} {purpose} points {start}-{start + len(points) - 1}"
            jobs.append(runs.Job(deck.text, points, item=label))
            owners.append((port, start))

    def read(index, point, wave):
        port, start = owners[index]
        tdelay, cload = requests[port][start + point]
        return [read_sense(wave, decks[port].windows, setup.corner.vdd, tdelay, cload)]

    found = setup.measure(jobs, "sense", SenseRead, read)
    reads = {port: [] for port in requests}
    for (port, _), job_reads in zip(owners, found):
        reads[port] += [point_reads[0] for point_reads in job_reads]
    return reads


def fine_delays(reads: list[SenseRead]) -> list[float]:
    """Intervals at FINE_STEP from the last failing to the first moved coarse point, the coarse ones left out."""
    failed = [read.tdelay for read in reads if not read.resolved]
    moved = [read.tdelay for read in reads if read.resolved and read.moved and read.tdelay > max(failed, default=0)]
    if not moved:
        raise sense.FitError("the coarse sweep never reached a point where dout moves before EN")
    start = max(failed, default=min(read.tdelay for read in reads))
    stop = min(moved)
    coarse = {round(read.tdelay, 12) for read in reads}
    steps = int(round((stop - start) / FINE_STEP))
    return [delay for delay in (round(start + FINE_STEP * step, 12) for step in range(1, steps)) if delay not in coarse]


def fit_sense(reads: list[SenseRead]) -> tuple[sense.SenseLaw, list[SenseRead], list[SenseRead], float | None]:
    """Fit on every other usable point of the sweep; the rest are held out.

    The largest differential that failed to resolve is the floor of b. Points past the last failure only are
    used, so a failure never sits inside the fitted range.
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

"""Characterisation of one macro at one corner: path deck reads, sense-stage sweeps and the laws fitted to them."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import devices, kit, measure, netlist, records, runs, sense, slicer
from .header import Corner
from .ngspice import read_spinit

# Peak RSS of one path-deck worker, for its memory slot
PATH_RSS_GB = 0.15

# Tran settings
# The path deck starts from its initial conditions (uic) because its operating point took over 8 minutes of
# gmin stepping, and the history read flushes whatever state power-up leaves. Its 20-ps maximum step leaves
# access about 8 ps late against a converged run, a listed miss, because a finer step costs 2 to 3 times more.
PATH_TRAN = "tran 10p {stop} 0 20p uic"
STAGE_TRAN = "tran 2.5p 8.6n 0 5p"

PATH_VECTORS = ("clk", "wl_en", "wl", "bl", "br", "rbl_bl", "s_en", "p_en_bar", "dint", "dint_bar", "dout")

# Reference load for h = C / C_ref
# The din pin capacitance is not measured yet, so the kit template's middle load stands in.
C_REF = 6.89e-15

# Path deck clock
# The precharge must finish in the high phase and the history read in the first low phase. The measured read
# gets a longer low phase so that dout settles into 27.56 fF before the reset.
PERIOD = 5e-9
HIGH = 2e-9
MEASURED_LOW = 5e-9

# Sense sweep, wordline to sense-enable intervals (s)
# A coarse pass, then a fine one over the window where the read resolves and dout has not moved at EN.
SENSE_DELAYS = tuple(round(0.30e-9 + 0.05e-9 * step, 12) for step in range(24))
FINE_STEP = 0.01e-9

# Load grid (F), the Liberty's load index
# 20.67 fF joins the kit template's loads because port 1's access changes mechanism above 13.78 fF. The stage
# law takes a load halfway between two grid loads into its grid where its check there misses, for REFINE rounds.
LOAD_INDEX = (1.7225e-15, 3.445e-15, 6.89e-15, 13.78e-15, 20.67e-15, 27.56e-15)
REFINE = 2


@dataclass
class Setup:
    macro: str
    corner: Corner
    cores: int | None = None
    root: Path = field(default_factory=Path.cwd)
    header: str | None = None
    netlist: netlist.Netlist | None = None
    replay: records.Replay | None = None

    def __post_init__(self):
        self.views = kit.views(self.macro)
        self.kit = self.netlist or netlist.read(self.views.spice)
        if self.header is None:
            self.header = kit.model_header(self.corner)
        self.compiler = devices.Compiler(self.header, Path.cwd(), self.kit)
        self.ledger = runs.Ledger()
        self.spinit = read_spinit()
        self.version = runs.version()
        self.records: list[dict] = []

    def run(self, jobs, cache_dir=None):
        return runs.run_jobs(jobs, self.cores, root=self.root, ledger=self.ledger, cache_dir=cache_dir)

    def measure(self, jobs: list[runs.Job], kind: str, read_class: type, read) -> list[list[list]]:
        """Reads of every point of every job, by job and point; `read(job_index, point_index, wave)` gives a
        point's reads. A replay takes them from the committed runs in place of ngspice."""
        parts = [runs.point_records(job, self.spinit, self.version) for job in jobs]
        if self.replay is not None:
            found = []
            for index, (job, job_parts) in enumerate(zip(jobs, parts)):
                found.append(self.replay.take(job, job_parts, kind, read_class,
                                              lambda point, wave, index=index: read(index, point, wave)))
            self.records = self.replay.used
            return found
        found = []
        for index, (job, job_parts, waves) in enumerate(zip(jobs, parts, self.run(jobs))):
            job_reads = []
            for point, (point_parts, wave) in enumerate(zip(job_parts, waves)):
                reads = read(index, point, wave)
                self.records.append(records.record(job, point, point_parts, kind, reads))
                job_reads.append(reads)
            found.append(job_reads)
        return found


# Path deck

@dataclass(frozen=True)
class PathRead:
    port: int
    slew: float
    cload: float
    access: float
    rise_transition: float
    reset: float
    fall_transition: float
    timeline: dict
    before_en: bool
    dv: float


def path_reads(port: int, words: int, mux: int) -> tuple[int, int]:
    """History and measured addresses: rows 1 and 5 of column select 0 (bit 0 in physical column 0)."""
    first, second = 1 * mux, 5 * mux
    if second >= words:
        raise ValueError("the macro has too few words for the path reads")
    return first, second


def path_job(setup: Setup, slew: float, cload: float) -> tuple[runs.Job, slicer.PathDeck]:
    """Both ports read the same addresses on the same clock edges, the slower case of second review case 1,
    and each port's dout carries `cload`. One run gives the figures of both ports."""
    views = setup.views
    first, second = path_reads(0, views.words, views.mux)
    clocking = slicer.Clocking(PERIOD, HIGH, slew, measured_low=MEASURED_LOW)
    deck = slicer.path_deck(setup.kit, setup.compiler, setup.macro, setup.header, setup.corner.vdd, setup.corner.name,
                            port=0, first=first, second=second, bit=0, data=1, clocking=clocking, cload=cload,
                            words=views.words, word_bits=views.word_bits, mux=views.mux, both_ports=True)
    # a heavy load stretches the reset's fall, so its run goes on for another nanosecond
    stop = deck.edges[4][0] + 2.5e-9 + (1e-9 if cload > C_REF else 0.0)
    vectors = tuple(f"v({node})" for probes in deck.ports.values() for node in probes.values())
    point = runs.Point((PATH_TRAN.format(stop=f"{stop:.6g}"),), vectors)
    label = f"path slew {slew * 1e12:g}ps load {cload * 1e15:g}fF"
    return runs.Job(deck.text, [point], kind="path", rss_gb=PATH_RSS_GB, item=label), deck


def read_path(wave: dict, deck: slicer.PathDeck, vdd: float, port: int, slew: float, cload: float) -> PathRead:
    """Access after the second falling edge and reset after the third rising edge; both reads must be right."""
    probe = {name: wave[f"v({deck.probes[name]})"] for name in PATH_VECTORS}
    time = wave["time"]
    half = vdd / 2
    edges = deck.edges
    history_end, fall, rise = edges[2][0], edges[3][0], edges[4][0]

    history = measure.logic_at(time, probe["dout"], history_end, vdd)
    if history != 0:
        raise measure.MeasureError(f"port {port}: the history read returned {history}, not 0")
    value = measure.logic_at(time, probe["dout"], rise, vdd)
    if value != 1:
        raise measure.MeasureError(f"port {port}: the measured read returned {value}, not 1")

    clock_fall = measure.crossing(time, probe["clk"], half, "fall", fall - 0.5e-9)
    clock_rise = measure.crossing(time, probe["clk"], half, "rise", rise - 0.5e-9)
    timeline = {"clk_fall": clock_fall}
    for name, edge in (("wl_en", "rise"), ("wl", "rise"), ("rbl_bl", "fall"), ("s_en", "rise"),
                       ("dint_bar", "fall"), ("dout", "rise")):
        timeline[name] = measure.crossing(time, probe[name], half, edge, clock_fall)
    timeline["br"] = measure.crossing(time, probe["br"], half, "fall", clock_fall)
    timeline["clk_rise"] = clock_rise
    for name, edge in (("s_en", "fall"), ("p_en_bar", "fall"), ("wl", "fall"), ("dout", "fall")):
        timeline[f"{name}_reset"] = measure.crossing(time, probe[name], half, edge, clock_rise)
    timeline["br_reset"] = measure.crossing(time, probe["br"], half, "rise", clock_rise)

    access = timeline["dout"] - clock_fall
    reset = timeline["dout_reset"] - clock_rise
    rise_transition = measure.transition(time, probe["dout"], vdd, "rise", after=clock_fall)
    fall_transition = measure.transition(time, probe["dout"], vdd, "fall", after=clock_rise)
    sense_en = timeline["s_en"]
    dv = measure.value_at(time, probe["dint"], sense_en) - measure.value_at(time, probe["dint_bar"], sense_en)
    relative = {name: value - clock_fall for name, value in timeline.items()}
    return PathRead(port, slew, cload, access, rise_transition, reset, fall_transition, relative,
                    timeline["dout"] < sense_en, dv)


def path_points(setup: Setup, points: list[tuple[float, float]]) -> list[PathRead]:
    """Path reads at (slew, load) points; each point gives one read of each port."""
    built = [path_job(setup, slew, cload) for slew, cload in points]
    vdd = setup.corner.vdd

    def read(index, point, wave):
        (slew, cload), (_, deck) = points[index], built[index]
        return [read_path(wave, deck.for_port(port), vdd, port, slew, cload) for port in sorted(deck.ports)]

    found = setup.measure([job for job, _ in built], "path", PathRead, read)
    return [path_read for job_reads in found for path_read in job_reads[0]]


# Sense stage

def sense_stage(setup: Setup, port: int, tdelay: float) -> slicer.StageDeck:
    views = setup.views
    first, second = path_reads(port, views.words, views.mux)
    return slicer.sense_deck(setup.kit, setup.compiler, setup.macro, setup.header, setup.corner.vdd,
                             setup.corner.name, port=port, column=0, first_row=first // views.mux,
                             second_row=second // views.mux, data=1, cload=C_REF, tdelay=tdelay,
                             wl_ramp=WL_RAMP, en_ramp=EN_RAMP)


# Wordline and sense-enable ramps (0-100%) of the stage decks, from the path deck's 10-90% times (doc/readpath.md)
WL_RAMP = 60e-12
EN_RAMP = 60e-12

STAGE_VECTORS = ("v(en)", "v(wlb)", "v(dout)", "v(xsa.dint)", "v(xsa.dint_bar)", "v(pen)")


def sense_points(setup: Setup, port: int, pairs: list[tuple[float, float]], purpose: str,
                 chunk: int = 3) -> list[sense.SenseRead]:
    return sense_batches(setup, {port: pairs}, purpose, chunk)[port]


def sense_batches(setup: Setup, requests: dict[int, list[tuple[float, float]]], purpose: str,
                  chunk: int = 3) -> dict[int, list[sense.SenseRead]]:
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
        return [sense.read_sense(wave, decks[port].windows, setup.corner.vdd, tdelay, cload)]

    found = setup.measure(jobs, "sense", sense.SenseRead, read)
    reads = {port: [] for port in requests}
    for (port, _), job_reads in zip(owners, found):
        reads[port] += [point_reads[0] for point_reads in job_reads]
    return reads


def within(model: float, reference: float, percent: float = 5.0, absolute: float = 2e-12) -> bool:
    """The project's accuracy bound: within 5% or 2 ps, whichever is looser."""
    # the factor keeps a value exactly on the bound inside despite rounding in the subtraction
    return abs(model - reference) <= max(abs(reference) * percent / 100, absolute) * (1 + 1e-9)


def fine_delays(reads: list[sense.SenseRead]) -> list[float]:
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


def fit_sense(reads: list[sense.SenseRead]) -> tuple[sense.SenseLaw, list[sense.SenseRead], list[sense.SenseRead], float | None]:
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


def law_misses(law: sense.SenseLaw, held: list[sense.SenseRead]) -> list[dict]:
    misses = []
    for read in held:
        if not law.dv_min <= read.dv <= law.dv_max:
            misses.append({"dv": read.dv, "ngspice": read.sense, "law": None, "why": "outside the fitted range"})
            continue
        value = float(law.delay(read.dv))
        if not within(value, read.sense):
            misses.append({"dv": read.dv, "ngspice": read.sense, "law": value})
    return misses


def to_json(value):
    if isinstance(value, (np.floating,)):
        return float(value)
    if hasattr(value, "__dataclass_fields__"):
        return {key: to_json(item) for key, item in asdict(value).items()}
    if isinstance(value, dict):
        return {str(key): to_json(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [to_json(item) for item in value]
    return value


def write_json(path: Path, value) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(value), indent=1, sort_keys=True) + "\n")

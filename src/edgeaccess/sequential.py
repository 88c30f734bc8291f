"""Setup and hold on the flop slice: each port's control logic and input flops whole, with a pushout criterion."""

from __future__ import annotations

import math
import re
from dataclasses import astuple, dataclass, field, replace
from pathlib import Path
from string import Template

from . import flow, folders, liberty, measure, model, read_path, records, runs, shipped
from .flow import C_REF, Setup
from .liberty import Constraint
from .netlist import Netlist, NetlistError
from .read_path import net, pwl
from .slicer import CUT, cut
from .table import Table

# Clock of the slice (s): a first rising edge sets every flop to the old data, the second is measured
FIRST_EDGE = 0.3e-9
MEASURED_EDGE = 2.3e-9
HIGH = 1.0e-9
STOP = MEASURED_EDGE + 1.2e-9
SLICE_TRAN = f"tran 1p {STOP * 1e9:g}n 0 5p"

# The data's early move toward the captured value in a hold run, before the measured edge (s)
HOLD_PREPARE = 0.7e-9

# Least time between an input's move and the other events of the run: the first edge's fall, a hold's earlier
# move and the end of the run (s)
OFFSET_MARGIN = 0.05e-9

# Offset of a relaxed run: the data moves this long before (setup) or after (hold) the measured edge (s)
RELAXED = 0.9e-9

# Pushout criterion: clock to flop output at most this much over its relaxed value
PUSHOUT = 1.10

# Bisection: the first bracket (s, offset of the data from the clock, positive before the edge for setup and
# after it for hold), the stop and the largest number of rounds, counted and never timed
BRACKET = (-0.4e-9, RELAXED)
STOP_WIDTH = 0.25e-12
MAX_ROUNDS = 16

# A written table is at most this far from the path deck at the grid's centre (ps), the spec's bound on
# constraint_worst_ps; a constraint whose flop slice misses it is left out of the library
BOUND_PS = 4.25

# A seeded bracket: this far either side of the neighbour's result, moved out at most WIDEN times (s)
SEED_WINDOW = 16e-12
WIDEN = 3

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")

# Record, command and bench
NAME = "constraints"
RECORD = "constraints.json"
HELP = "search setup and hold of every input and record them"
# The library's groups that the record gives, and what a corner without it leaves unchecked
GROUPS = ("setup_rising", "hold_rising", "max_transition")
UNCHECKED = "the library states no setup or hold and no max_transition on the inputs, and a timing tool checks none"
# Only the relaxed runs can be built again: the bisection's runs follow the offsets that the search chose, which
# the record does not keep.
EVERY_RUN = False

SLICE_RSS_GB = 0.1


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """One input bit: the macro port, its bus and bit, and the flop output that shows what was captured."""
    name: str
    bus: str
    bit: int | None
    output: str


def port_pins(kit: Netlist, macro: str, port: int) -> list[Pin]:
    """Every input of `port` that a flop captures on its clock, with the node of that flop's output."""
    top = kit[macro]
    pins = []
    for instance in top.instances:
        if instance.reference.lower() in ("bank",) or f"clk_buf{port}" not in instance.nodes:
            continue
        if instance.reference.lower().startswith("control_logic"):
            # the chip select and write enable flops sit in the control logic (dff_buf_array: csb to cs_bar,
            # web to we_bar)
            for name, output in ((f"csb{port}", "cs_bar"), (f"web{port}", "we_bar")):
                if name in instance.nodes:
                    pins.append(Pin(name, name, None, f"xmacro.{instance.name.lower()}.{output}"))
            continue
        ports = kit[instance.reference].ports
        by_port = dict(zip((name.lower() for name in ports), instance.nodes))
        for index in range(len(ports)):
            given, taken = by_port.get(f"din_{index}"), by_port.get(f"dout_{index}")
            if given is None or taken is None:
                continue
            match = re.fullmatch(r"(\w+)\[(\d+)\]", given)
            if not match:
                raise NetlistError(f"{instance.name}: flop input {given} is not a bus bit")
            pins.append(Pin(given, match[1], int(match[2]), f"xmacro.{taken.lower()}"))
    if not pins:
        raise NetlistError(f"{macro}: no input flop is clocked by clk_buf{port}")
    return sorted(pins, key=lambda pin: (pin.bus, -1 if pin.bit is None else pin.bit))


@dataclass
class SliceDeck:
    text: str
    pins: list[Pin]
    levels: dict[str, tuple[int, int]]      # pin: (level at the first edge, level captured at the measured edge)
    measured: float = MEASURED_EDGE


@dataclass(frozen=True)
class Case:
    """One flop-slice run: every input bit of a port moves with its own offset from the measured clock edge."""
    port: int
    kind: str
    edge: str
    clock_slew: float
    data_slew: float

    def __post_init__(self):
        if self.kind not in KINDS or self.edge not in EDGES:
            raise ValueError(f"a case is setup or hold of a rise or fall, not {self.kind} {self.edge}")

    def label(self) -> str:
        return (f"port {self.port} {self.kind} {self.edge} clock {self.clock_slew * 1e12:g}ps "
                f"data {self.data_slew * 1e12:g}ps")

    def levels(self) -> tuple[int, int]:
        """The data at the first edge and the data captured at the measured edge.

        Setup: the data moves to the captured level `offset` before the edge, so a rise captures 1. Hold: the data
        is at the captured level from HOLD_PREPARE before the edge and moves away `offset` after it, so a rise
        leaves 0 captured.
        """
        captured = int(self.edge == "rise") if self.kind == "setup" else int(self.edge == "fall")
        return 1 - captured, captured


def data_levels(case: Case, offset: float, edge: float) -> list[tuple[float, int]]:
    """An input's steps around the measured clock edge at `edge` (50% points).

    A move must come after the first edge has captured the old data, and a hold's move back after its move to the
    captured level and before the run ends; an offset outside that window is refused, so that no run is judged
    on a stimulus that does not test the measured edge."""
    old, captured = case.levels()
    moment = edge - offset if case.kind == "setup" else edge + offset
    earliest = edge - (MEASURED_EDGE - FIRST_EDGE - HIGH) + OFFSET_MARGIN
    if case.kind == "hold":
        earliest = edge - HOLD_PREPARE + OFFSET_MARGIN
    if not earliest <= moment <= edge + (STOP - MEASURED_EDGE) - OFFSET_MARGIN:
        raise SearchError(f"{case.label()}: an offset of {offset * 1e12:g} ps moves the input outside the run's "
                          "window around the measured edge")
    if case.kind == "setup":
        return [(0.0, old), (moment, captured)]
    return [(0.0, old), (edge - HOLD_PREPARE, captured), (moment, old)]


def slice_cells(kit: Netlist, macro: str, port: int) -> tuple[str, list[str]]:
    """The macro cut to the port's control logic and every flop array on its clk_buf; the replica bitline that
    the control logic watches is held at vdd, as it is between reads."""
    keep = {instance.name.lower() for instance in kit[macro].instances
            if instance.reference.lower() != "bank" and f"clk_buf{port}" in instance.nodes}
    text = cut(kit, macro, lambda instance: instance.name.lower() in keep)
    text = text.replace(f".ENDS {kit[macro].name}{CUT}", f"vrbl{port} rbl_bl{port} vccd1 0\n.ENDS {kit[macro].name}{CUT}")
    subckts = []
    for instance in kit[macro].instances:
        if instance.name.lower() in keep:
            for name in kit.closure(instance.reference):
                if name not in subckts:
                    subckts.append(name)
    return text, subckts


def compiled_slice(kit: Netlist, compiler, macro: str, port: int) -> tuple[str, str, str]:
    """The slice's cut, its compiled subcircuits and their device block, kept on the compiler, since a search
    builds hundreds of decks from them."""
    kept = compiler.__dict__.setdefault("slices", {})
    if (id(kit), macro, port) not in kept:
        cells, subckts = slice_cells(kit, macro, port)
        body, compiled = compiler.compile(subckts)
        kept[(id(kit), macro, port)] = (cells, body, compiled.text)
    return kept[(id(kit), macro, port)]


@dataclass(frozen=True)
class SliceStimulus:
    """One case with the offset of every input bit of its port from the measured clock edge (s)."""
    case: Case
    offsets: dict[str, float]


def slice_deck(setup: Setup, stimulus: SliceStimulus) -> SliceDeck:
    """The flop slice with every input bit of the case's port moving its own offset from the measured clock
    edge."""
    kit, macro = setup.kit, setup.macro
    case, offsets = stimulus.case, stimulus.offsets
    pins = port_pins(kit, macro, case.port)
    missing = [pin.name for pin in pins if pin.name not in offsets]
    if missing:
        raise SearchError(f"no offset for {', '.join(missing)}")
    cells, body, compiled = compiled_slice(kit, setup.compiler, macro, case.port)
    ports = [net(name) for name in kit[macro].ports]

    clock = [(0.0, 0), (FIRST_EDGE, 1), (FIRST_EDGE + HIGH, 0), (MEASURED_EDGE, 1), (MEASURED_EDGE + HIGH, 0)]
    sources = [f"vclk{case.port} clk{case.port} 0 {pwl(clock, case.clock_slew / 0.8)}"]
    old, captured = case.levels()
    for pin in pins:
        levels = data_levels(case, offsets[pin.name], MEASURED_EDGE)
        sources.append(f"v{net(pin.name)} {net(pin.name)} 0 {pwl(levels, case.data_slew / 0.8)}")
    driven = {net(pin.name) for pin in pins} | {f"clk{case.port}"}
    for name in ports:
        # every other input of the macro sits at 0; the other port's chip select keeps it idle
        if name in driven or name.startswith(("dout", "vccd1", "vssd1")):
            continue
        level = "{supply}" if name == f"csb{1 - case.port}" else "0"
        sources.append(f"v{name} {name} 0 {level}")

    saves = [f"v(clk{case.port})"] + [f"v({pin.output})" for pin in pins]
    text = Template((flow.DECKS / "flop_slice.sp").read_text()).substitute(
        macro=macro, port=case.port, case=case.label(), corner=setup.corner.name, header=setup.header.strip(),
        supply=f"{setup.corner.vdd:g}", cells=compiled + cells + body, stimulus="\n".join(sources),
        ports=" ".join(ports), top=f"{kit[macro].name}{CUT}", saves=" ".join(saves))
    return SliceDeck(text, pins, {pin.name: (old, captured) for pin in pins})


# Judge

def clock_to_output(time, clock, output, vdd: float, captured: int, measured: float = MEASURED_EDGE) -> float | None:
    """Clock 50% to the flop output's 50% toward the captured level after the measured edge; None when the output
    does not get there or leaves it again before the run ends."""
    edge = measure.crossing(time, clock, vdd / 2, "rise", measured - 0.5e-9)
    # the end is read first, so that a garbled output raises instead of counting as no capture; an output still
    # between 10% and 90% at the end is metastable, which captured nothing
    level = measure.value_at(time, output, time[-1])
    if not (level >= 0.9 * vdd if captured else level <= 0.1 * vdd):
        return None
    return measure.crossing(time, output, vdd / 2, "rise" if captured else "fall", edge) - edge


def passes(delay: float | None, relaxed: float) -> bool:
    """The pushout criterion: the capture happened, at most 10% later than in the relaxed run."""
    if relaxed is None or relaxed <= 0:
        raise SearchError("the relaxed run gave no clock-to-output delay")
    return delay is not None and delay <= relaxed * PUSHOUT


@dataclass(frozen=True)
class SliceRead:
    """Clock to flop output of every input bit in one run (s, in `port_pins` order, to 1 fs); None where nothing
    was captured. The search judges these rounded values, so a refit from the record decides as the build did."""
    case: str
    delays: tuple[float | None, ...]

    def by_pin(self, pins: list[Pin]) -> dict[str, float | None]:
        if len(self.delays) != len(pins):
            raise measure.MeasureError(f"{self.case}: {len(self.delays)} delays for {len(pins)} inputs")
        return dict(zip((pin.name for pin in pins), self.delays))


def read_slice(wave: dict, deck: SliceDeck, case: Case, vdd: float) -> SliceRead:
    time = wave["time"]
    clock = wave[f"v(clk{case.port})"]
    delays = []
    for pin in deck.pins:
        key = f"v({pin.output})"
        if key not in wave:
            raise measure.MeasureError(f"{case.label()}: the run gave no {key}")
        delay = clock_to_output(time, clock, wave[key], vdd, deck.levels[pin.name][1], deck.measured)
        delays.append(None if delay is None else round(delay, 15))
    return SliceRead(case.label(), tuple(delays))


# Search

@dataclass
class Bracket:
    """One bit's search: `passing` is an offset known to pass, `failing` one known to fail."""
    passing: float
    failing: float
    relaxed: float | None = None

    def done(self) -> bool:
        return abs(self.passing - self.failing) <= STOP_WIDTH

    def probe(self) -> float:
        return (self.passing + self.failing) / 2


def step(bracket: Bracket, offset: float, delay: float | None) -> Bracket:
    """The bracket after a run at `offset`."""
    if passes(delay, bracket.relaxed):
        return replace(bracket, passing=offset)
    return replace(bracket, failing=offset)


@dataclass
class Search:
    case: Case
    brackets: dict[str, Bracket] = field(default_factory=dict)


def slice_job(setup: Setup, case: Case, offsets: dict[str, float], round_name: str) -> tuple[runs.Job, SliceDeck]:
    deck = slice_deck(setup, SliceStimulus(case, offsets))
    vectors = (f"v(clk{case.port})",) + tuple(f"v({pin.output})" for pin in deck.pins)
    point = runs.Point((SLICE_TRAN,), vectors)
    return runs.Job(deck.text, [point], kind="stage", rss_gb=SLICE_RSS_GB,
                    item=f"flop slice {case.label()} {round_name}"), deck


def path_job(setup: Setup, case: Case, offsets: dict[str, float], round_name: str) -> tuple[runs.Job, SliceDeck]:
    """The same search on the path deck: the port's inputs move around the rising edge that captures the measured
    read's address, with the whole bank on the flop outputs and dout at C_ref."""
    views = setup.views
    pins = port_pins(setup.kit, setup.macro, case.port)
    addresses = read_path.path_reads(views.words, views.mux)
    clocking = read_path.Clocking(read_path.PERIOD, read_path.HIGH, case.clock_slew,
                                  measured_low=read_path.MEASURED_LOW)
    measured = clocking.edges(3)[2][0]
    moves = {pin.name: (data_levels(case, offsets[pin.name], measured), case.data_slew / 0.8) for pin in pins}
    outputs = tuple(pin.output for pin in pins)
    stimulus = read_path.PathStimulus(case.port, addresses, 0, "opposite", clocking, C_REF, moves=moves,
                                      watch=outputs)
    deck = read_path.path_deck(setup, stimulus)
    vectors = (f"v(clk{case.port})",) + tuple(f"v({output})" for output in outputs)
    point = runs.Point((read_path.PATH_TRAN.format(stop=f"{measured + STOP - MEASURED_EDGE:.6g}"),), vectors)
    levels = {pin.name: case.levels() for pin in pins}
    return (runs.Job(deck.text, [point], kind="path", rss_gb=read_path.path_rss_gb(setup),
                     item=f"path deck {case.label()} {round_name}"), SliceDeck(deck.text, pins, levels, measured))


JOBS = {"slice": slice_job, "path": path_job}


def run_round(setup: Setup, plan: list[tuple[Case, dict[str, float]]], round_name: str,
              deck: str = "slice") -> list[SliceRead]:
    built = [(case, offsets, *JOBS[deck](setup, case, offsets, round_name)) for case, offsets in plan]
    vdd = setup.corner.vdd

    def read(index, _, wave):
        case, _, _, deck = built[index]
        return [read_slice(wave, deck, case, vdd)]

    found = setup.measure([job for _, _, job, _ in built], f"constraint {deck}", SliceRead, read)
    pins = [port_pins(setup.kit, setup.macro, case.port) for case, _ in plan]
    return [job_reads[0][0].by_pin(port) for job_reads, port in zip(found, pins)]


def search(setup: Setup, cases: list[Case], seeds: dict[Case, dict[str, float]] | None = None,
           deck: str = "slice") -> dict[Case, dict[str, float]]:
    """Setup or hold of every input bit of every case, by bisection in lock step: each round is one run a case,
    every bit at its own offset.

    A bit with a seed (the neighbouring table point's result) starts from SEED_WINDOW either side of it, and both
    ends are run first; an end that does not hold moves out by twice the bracket, at most WIDEN times. Without a
    seed the bracket is BRACKET, whose passing end is the relaxed run. Returns the smallest passing offset of each
    bit within STOP_WIDTH. A search that never brackets, or that does not finish within MAX_ROUNDS, is a named
    failure."""
    if not cases:
        raise SearchError("no case to search")
    if any(case.port != cases[0].port for case in cases):
        raise SearchError("one search takes the cases of one port")
    pins = [pin.name for pin in port_pins(setup.kit, setup.macro, cases[0].port)]
    relaxed = run_round(setup, [(case, {pin: RELAXED for pin in pins}) for case in cases], "relaxed", deck)
    searches = []
    for case, read in zip(cases, relaxed):
        brackets = {}
        for pin in pins:
            if read[pin] is None:
                raise SearchError(f"{setup.corner.name}, {case.label()}: {pin} captured nothing in the relaxed run")
            seed = (seeds or {}).get(case, {}).get(pin)
            if seed is None:
                brackets[pin] = Bracket(BRACKET[1], BRACKET[0], relaxed=read[pin])
            else:
                brackets[pin] = Bracket(seed + SEED_WINDOW, seed - SEED_WINDOW, relaxed=read[pin])
        searches.append(Search(case, brackets))
    seeded = {(search.case, pin) for search in searches for pin in pins
              if (seeds or {}).get(search.case, {}).get(pin) is not None}

    # both ends must hold before the bisection starts
    unchecked = {(search.case, pin): ["failing"] + (["passing"] if (search.case, pin) in seeded else [])
                 for search in searches for pin in pins}
    for attempt in range(WIDEN + 1):
        for end in ("failing", "passing"):
            due = [search for search in searches if any(end in unchecked[(search.case, pin)] for pin in pins)]
            if not due:
                continue
            plan = [(search.case, {pin: getattr(search.brackets[pin], end) for pin in pins}) for search in due]
            for search, read in zip(due, run_round(setup, plan, f"{end} end {attempt + 1}", deck)):
                for pin in pins:
                    if end not in unchecked[(search.case, pin)]:
                        continue
                    bracket = search.brackets[pin]
                    held = passes(read[pin], bracket.relaxed) == (end == "passing")
                    if held:
                        unchecked[(search.case, pin)].remove(end)
                        continue
                    span = 2 * abs(bracket.passing - bracket.failing)
                    if end == "failing":
                        search.brackets[pin] = replace(bracket, passing=bracket.failing, failing=bracket.failing - span)
                    else:
                        search.brackets[pin] = replace(bracket, failing=bracket.passing, passing=bracket.passing + span)
    never = [f"{case.label()} {pin} ({', '.join(ends)} end)" for (case, pin), ends in unchecked.items() if ends]
    if never:
        raise SearchError(f"{setup.corner.name}: {len(never)} searches never bracket after {WIDEN} widenings, "
                          f"the first {never[0]}")

    for number in range(MAX_ROUNDS):
        open_searches = [search for search in searches if not all(b.done() for b in search.brackets.values())]
        if not open_searches:
            break
        plan = [(search.case, {pin: (bracket.passing if bracket.done() else bracket.probe())
                               for pin, bracket in search.brackets.items()}) for search in open_searches]
        for search, (_, offsets), read in zip(open_searches, plan, run_round(setup, plan, f"round {number + 1}", deck)):
            for pin, offset in offsets.items():
                if not search.brackets[pin].done():
                    search.brackets[pin] = step(search.brackets[pin], offset, read[pin])
    unfinished = [f"{search.case.label()} {pin}" for search in searches
                  for pin, bracket in search.brackets.items() if not bracket.done()]
    if unfinished:
        raise SearchError(f"{setup.corner.name}: {len(unfinished)} searches did not reach "
                          f"{STOP_WIDTH * 1e12:g} ps within {MAX_ROUNDS} rounds, the first {unfinished[0]}")
    return {search.case: {pin: bracket.passing for pin, bracket in search.brackets.items()} for search in searches}


# Constraint grid: related (clock) and constrained (data) pin transitions (s)
# The kit template's three, and 160 ps because the registers of a real design drive the inputs with up to 78 ps.
SLEWS = (1.25e-12, 5e-12, 40e-12, 160e-12)
CENTRE = (5e-12, 5e-12)


def nearest(slew: float, known: list[float]) -> float:
    return min(known, key=lambda value: abs(math.log(value / slew)))


def constraints(setup: Setup, port: int, earlier: dict[Case, dict[str, float]] | None = None
                ) -> dict[Case, dict[str, float]]:
    """Setup and hold of every input bit of `port` over the grid: the centre point from the wide bracket, then
    every other point seeded from the centre's result for the same kind, edge and bit. Points that `earlier`
    holds, from a record of the same method on a smaller grid, are kept, and each new point is seeded from the
    nearest kept one."""
    found = {case: values for case, values in (earlier or {}).items() if case.port == port}
    centre = [Case(port, kind, edge, *CENTRE) for kind in KINDS for edge in EDGES]
    missing = [case for case in centre if case not in found]
    if missing:
        found |= search(setup, missing)
    others = [Case(port, kind, edge, clock, data) for kind in KINDS for edge in EDGES
              for clock in SLEWS for data in SLEWS if Case(port, kind, edge, clock, data) not in found]
    if not others:
        return found
    known = {(case.clock_slew, case.data_slew) for case in found}
    seeds = {}
    for case in others:
        clocks = sorted({clock for clock, _ in known})
        clock = nearest(case.clock_slew, clocks)
        data = nearest(case.data_slew, sorted(data for known_clock, data in known if known_clock == clock))
        seeds[case] = found[Case(port, case.kind, case.edge, clock, data)]
    return found | search(setup, others, seeds)


def centre_check(setup: Setup, port: int, found: dict[Case, dict[str, float]]) -> dict[Case, dict[str, float]]:
    """The centre point of every kind and edge bisected again on the path deck, seeded from the flop slice."""
    centre = [Case(port, kind, edge, *CENTRE) for kind in KINDS for edge in EDGES]
    return search(setup, centre, {case: found[case] for case in centre}, deck="path")


# Record

def method() -> dict:
    """The judge and search settings, which no run key covers: a record made with others is stale."""
    return {"pushout": PUSHOUT, "relaxed": RELAXED, "bracket": list(BRACKET), "stop": STOP_WIDTH,
            "max_rounds": MAX_ROUNDS, "seed_window": SEED_WINDOW, "widen": WIDEN, "rounding": 1e-15,
            "hold_prepare": HOLD_PREPARE, "slews": list(SLEWS), "centre": list(CENTRE)}


def by_bus(values: dict[str, float]) -> dict[str, dict]:
    """The worst (largest) figure of each bus over its bits, with the bit that sets it and the spread."""
    buses: dict[str, list[tuple[float, str]]] = {}
    for pin, value in values.items():
        buses.setdefault(pin.split("[")[0], []).append((value, pin))
    return {bus: {"worst": max(items)[0], "bit": max(items)[1], "spread": max(items)[0] - min(items)[0]}
            for bus, items in sorted(buses.items())}


def earlier_record(macro: str, corner: str) -> dict | None:
    """The corner's record made with this method on a grid whose slews are all still in the grid: the build
    folder's, or else the committed one. Its points are kept and only the new ones searched."""
    path = folders.separate_record(macro, corner, RECORD)
    if path is None:
        return None
    record = records.read_record(path, macro, corner, {"method": "object", "cases": "list"}, NAME, RecordError)
    recorded = dict(record["method"])
    current = method()
    slews, _ = recorded.pop("slews", None), current.pop("slews")
    if records.method_changes(current, recorded) or not isinstance(slews, list) or not set(slews) <= set(SLEWS):
        print(f"constraints: {path} was searched with another method or grid, so every point is searched again")
        return None
    return record


def run_record(setup: Setup) -> Path:
    macro, corner = setup.macro, setup.corner.name
    earlier = earlier_record(macro, corner)
    kept, path_figures, earlier_runs = {}, {}, []
    if earlier is not None:
        for entry in earlier["cases"]:
            case = Case(entry["port"], entry["kind"], entry["edge"], entry["clock_slew"], entry["data_slew"])
            kept[case] = entry["slice"]
            if "path" in entry:
                path_figures[case] = entry["path"]
        earlier_runs = [list(run) for run in earlier["runs"]]
        print(f"constraints: {len(kept)} cases and {len(earlier_runs)} runs kept from the earlier record")
    figures = []
    for port in (0, 1):
        found = constraints(setup, port, kept)
        centre = [Case(port, kind, edge, *CENTRE) for kind in KINDS for edge in EDGES]
        path = {case: path_figures[case] for case in centre if case in path_figures}
        if len(path) != len(centre):
            path = centre_check(setup, port, found)
        for case, values in found.items():
            entry = {"port": port, "kind": case.kind, "edge": case.edge, "clock_slew": case.clock_slew,
                     "data_slew": case.data_slew, "slice": values, "buses": by_bus(values)}
            if case in path:
                entry["path"] = path[case]
                entry["path_buses"] = by_bus(path[case])
            figures.append(entry)
    # each run by name and key only: its reads are the bisection's own steps, which the figures above sum up
    record = {"generator": f"edgeaccess constraints --macro {macro} --corner {corner}",
              "macro": macro, "corner": corner, "method": method(), "cases": figures}
    return flow.write_record(setup, folders.out_folder(macro, corner) / RECORD, record, earlier_runs)


# Tables and the check against the path deck

class RecordError(ValueError):
    pass


def load_record(path: Path, setup: Setup, result: dict) -> dict:
    return check_record(path, setup.macro, setup.corner.name)


def check_record(path: Path, macro: str, corner: str) -> dict:
    record = records.read_record(path, macro, corner, {"method": "object", "cases": "list"}, NAME, RecordError)
    changed = records.method_changes(method(), record["method"])
    if changed:
        raise RecordError(f"{path} was searched with another {', '.join(changed)}; run edgeaccess constraints again")
    for index, entry in enumerate(record["cases"]):
        check_case(entry, f"{path}: cases[{index}]")
    found = {(entry["port"], entry["kind"], entry["edge"], entry["clock_slew"], entry["data_slew"])
             for entry in record["cases"]}
    wanted = {(port, kind, edge, clock, data) for port in (0, 1) for kind in KINDS for edge in EDGES
              for clock in SLEWS for data in SLEWS}
    if found != wanted:
        missing = sorted(wanted - found)
        raise RecordError(f"{path} does not hold the whole grid of both ports"
                          + (f"; the first missing case is {missing[0]}" if missing else ""))
    for entry in record["cases"]:
        if (entry["clock_slew"], entry["data_slew"]) == CENTRE and "path" not in entry:
            raise RecordError(f"{path}: port {entry['port']} {entry['kind']} {entry['edge']} has no path-deck figure")
    check_windows(record, str(path))
    return record


def check_case(entry, where: str) -> None:
    """One case of the record: its fields of the right kinds, a figure for every bit, and each bus's worst bit
    as its figures give it, so that no table can lose a bus."""
    records.check_type(entry, "object", where, RecordError)
    for name, kind in (("port", "whole number"), ("kind", "string"), ("edge", "string"), ("clock_slew", "number"),
                       ("data_slew", "number"), ("slice", "object"), ("buses", "object")):
        records.check_type(entry.get(name), kind, f"{where}.{name}", RecordError)
    for figures, buses in (("slice", "buses"), ("path", "path_buses")):
        if figures not in entry:
            continue
        values = records.check_type(entry[figures], "object", f"{where}.{figures}", RecordError)
        if not values:
            raise RecordError(f"{where}.{figures} holds no bit")
        for pin, value in values.items():
            records.check_type(value, "number", f"{where}.{figures}.{pin}", RecordError)
        if entry.get(buses) != by_bus(values):
            raise RecordError(f"{where}.{buses} does not give the worst bit of each bus of its {figures} figures")


def check_windows(record: dict, source: str) -> None:
    """Setup and hold of one edge must leave a window of positive width for every bit at every grid point: one
    move of the input cannot be both captured and missed."""
    figures = {(entry["port"], entry["kind"], entry["edge"], entry["clock_slew"], entry["data_slew"]): entry["slice"]
               for entry in record["cases"]}
    for (port, kind, edge, clock, data), values in figures.items():
        if kind != "setup":
            continue
        hold = figures[(port, "hold", edge, clock, data)]
        for pin, value in values.items():
            if not value + hold[pin] > 0:
                raise RecordError(f"{source}: {pin} {edge} at clock {clock * 1e12:g} ps, data {data * 1e12:g} ps "
                                  f"has setup {value * 1e12:.2f} ps and hold {hold[pin] * 1e12:.2f} ps, a window "
                                  "of no width")


def misses(row: dict) -> bool:
    """A centre row whose flop slice is further from the path deck than the bound."""
    return round(abs(row["slice"] - row["path"]) * 1e12, 6) > BOUND_PS


def left_out(record: dict) -> list[dict]:
    return [row for row in centre_figures(record) if misses(row)]


def liberty_constraints(record: dict) -> list:
    """setup_rising and hold_rising of every input bus, each table the worst bit over the grid (ns), less the
    tables whose centre misses the path deck."""
    omitted = {(row["port"], row["bus"], row["kind"], row["edge"]) for row in left_out(record)}
    grids: dict[tuple, dict] = {}
    for entry in record["cases"]:
        for bus, figures in entry["buses"].items():
            key = (entry["port"], bus, entry["kind"])
            grids.setdefault(key, {}).setdefault(entry["edge"], {})[(entry["clock_slew"], entry["data_slew"])] = \
                figures["worst"]
    constraints = []
    axis = [slew * 1e9 for slew in SLEWS]
    for (port, bus, kind), edges in sorted(grids.items()):
        tables = {f"{edge}_constraint": Table(axis, axis, [[edges[edge][(clock, data)] * 1e9 for data in SLEWS]
                                                           for clock in SLEWS])
                  for edge in EDGES if (port, bus, kind, edge) not in omitted}
        if tables:
            constraints.append(Constraint(bus, f"clk{port}", f"{kind}_rising", tables))
    return constraints


def centre_figures(record: dict) -> list[dict]:
    """Each bus at the grid's centre: the flop slice's and the path deck's worst bit and the path deck's spread."""
    rows = []
    for entry in record["cases"]:
        if (entry["clock_slew"], entry["data_slew"]) != CENTRE:
            continue
        path = by_bus(entry["path"])
        for bus, figures in entry["buses"].items():
            rows.append({"port": entry["port"], "bus": bus, "kind": entry["kind"], "edge": entry["edge"],
                         "slice": figures["worst"], "path": path[bus]["worst"], "spread": path[bus]["spread"]})
    return rows


def record_jobs(setup: Setup, record: dict) -> list[runs.Job]:
    """The relaxed run of every case, the part of the record that no search result moves."""
    jobs = []
    for port in (0, 1):
        pins = [pin.name for pin in port_pins(setup.kit, setup.macro, port)]
        for entry in record["cases"]:
            if entry["port"] != port:
                continue
            case = Case(port, entry["kind"], entry["edge"], entry["clock_slew"], entry["data_slew"])
            decks = ("slice", "path") if (case.clock_slew, case.data_slew) == CENTRE else ("slice",)
            jobs += [JOBS[deck](setup, case, dict.fromkeys(pins, RELAXED), "relaxed")[0] for deck in decks]
    return jobs


def liberty_part(record: dict, setup: Setup, result: dict) -> records.LibertyPart:
    """The setup and hold tables, and a max_transition on every input at the slowest slew that they measured, so
    that a slower edge is flagged instead of extrapolated."""
    constraints = liberty_constraints(record)
    ours = {constraint.key + (name,): table for constraint in constraints for name, table in constraint.tables.items()}
    shipped_tables = liberty.shipped_constraints(setup.reference.path)
    summary = {"record": records.digest(record), "centre": centre_figures(record),
               "shipped": shipped.constraint_differences(ours, shipped_tables)}
    return records.LibertyPart(summary, constraints=constraints,
                               input_max_transition=min(max(SLEWS), max(model.SLEWS_NS) * 1e-9) * 1e9,
                               notes=library_notes(left_out(record)))


def described(row: dict) -> str:
    return (f"{row['edge']}_constraint of {row['kind']}_rising on {row['bus']} from clk{row['port']} "
            f"({(row['slice'] - row['path']) * 1e12:+.2f} ps)")


def library_notes(omitted: list[dict]) -> list[str]:
    if not omitted:
        return []
    return [f"Left out, because the flop slice misses the path deck at the grid's centre by more than {BOUND_PS:g} ps, "
            f"so no setup or hold check is made for them: {'; '.join(described(row) for row in omitted)}."]


def side(row: dict) -> str:
    """Whether the flop slice asks more of the data than the path deck: a later setup or a longer hold."""
    difference = row["slice"] - row["path"]
    return "pessimistic" if (difference > 0) == (row["kind"] == "setup") else "optimistic"


def pending_rows(corner: str, summary: dict) -> list[str]:
    """A row for each constraint left out of the library, with its measured difference."""
    rows = []
    for row in summary["centre"]:
        if misses(row):
            rows.append(f"plan:setup-hold:{corner}/{row['bus']}/clk{row['port']}/{row['kind']}_rising/{row['edge']}"
                        f"_constraint  left out of the Liberty: the flop slice gives {row['slice'] * 1e12:.2f} ps and "
                        f"the path deck {row['path'] * 1e12:.2f} ps at the grid's centre, "
                        f"{(row['slice'] - row['path']) * 1e12:+.2f} ps against the {BOUND_PS:g}-ps bound of "
                        f"constraint_worst_ps ({side(row)} on the slice), so no check is written for it")
    return rows


def report_section(result: dict) -> list[str]:
    if not result.get(NAME):
        return ["## Setup and hold against the path deck", "",
                "No constraint record: `edgeaccess constraints` writes it, and the library has no setup and hold.", ""]
    lines = ["## Setup and hold against the path deck", "",
             f"Each bus's worst bit at the grid's centre ({CENTRE[0] * 1e12:g} ps clock, {CENTRE[1] * 1e12:g} ps "
             f"data), from the committed constraint record. A table whose flop slice is more than {BOUND_PS:g} ps "
             "from the path deck is left out of the library:", "",
             "| port | input | constraint | flop slice (ps) | path deck (ps) | difference (ps) | "
             "spread on the path deck (ps) | library |",
             "|---:|---|---|---:|---:|---:|---:|---|"]
    for row in result[NAME]["centre"]:
        lines.append(f"| {row['port']} | {row['bus']} | {row['kind']} {row['edge']} | {row['slice'] * 1e12:.2f} | "
                     f"{row['path'] * 1e12:.2f} | {(row['slice'] - row['path']) * 1e12:+.2f} | "
                     f"{row['spread'] * 1e12:.2f} | {'left out' if misses(row) else 'written'} |")
    lines += ["", "Against the shipped Liberty, over its grid (reported, not gated; no constraint is left out):", "",
              "| input | constraint | median difference (ps) | median error |", "|---|---|---:|---:|"]
    for row in result[NAME]["shipped"]:
        error = "no relative error: a shipped value is not positive" if row["median_pct"] is None \
            else f"{row['median_pct']:.1f}%"
        lines.append(f"| {row['pin']} from {row['related_pin']} | {row['timing_type']} {row['table']} | "
                     f"{row['median_difference_ps']:+.1f} | {error} |")
    lines.append("")
    return lines


# Fresh runs at the grid's centre

CONFIRM = Case(0, "setup", "rise", *CENTRE)


def confirm_plan(record: dict) -> dict[str, dict[str, float]]:
    """The offsets of every bit of CONFIRM in its relaxed, passing and failing runs."""
    found = [entry["slice"] for entry in record["cases"]
             if (entry["port"], entry["kind"], entry["edge"], entry["clock_slew"], entry["data_slew"]) == astuple(CONFIRM)]
    if not found:
        raise RecordError(f"the constraint record has no case {CONFIRM.label()}")
    passing = dict(found[0])
    # a bit's failing end lies within STOP_WIDTH below its passing offset, so STOP_WIDTH below it must fail
    return {"relaxed": dict.fromkeys(passing, RELAXED), "passing": passing,
            "failing": {pin: offset - STOP_WIDTH for pin, offset in passing.items()}}


def confirm_differences(plan: dict[str, dict[str, float]], reads: dict[str, dict[str, float | None]]) -> list[str]:
    """A line for each bit that fails in the passing run or passes in the failing one, with its pushout."""
    lines = []
    for name, wanted in (("passing", True), ("failing", False)):
        for pin, delay in reads[name].items():
            relaxed = reads["relaxed"][pin]
            if passes(delay, relaxed) == wanted:
                continue
            found = "captured nothing" if delay is None else \
                f"clock to output {delay * 1e12:.2f} ps, {delay / relaxed:.3f} of the relaxed {relaxed * 1e12:.2f} ps"
            lines.append(f"flop slice {CONFIRM.label()} {name}: {pin} {'fails' if wanted else 'passes'} at "
                         f"{plan[name][pin] * 1e12:.2f} ps ({found}, limit {PUSHOUT:g})")
    return lines


def fresh_confirm(setup: Setup, plan: dict[str, dict[str, float]], cache_dir) -> list[str]:
    """CONFIRM's three runs simulated in `cache_dir`, and each bit's verdict against the one its offset asks for."""
    built = {name: slice_job(setup, CONFIRM, offsets, name) for name, offsets in plan.items()}
    waves = setup.run([job for job, _ in built.values()], cache_dir=cache_dir)
    reads = {name: read_slice(job_waves[0], deck, CONFIRM, setup.corner.vdd).by_pin(deck.pins)
             for (name, (_, deck)), job_waves in zip(built.items(), waves)}
    return confirm_differences(plan, reads)


# Bench

def bench(setup: Setup) -> dict:
    """The written setup and hold tables at the grid's centre against the path deck's bisection of the same bus,
    from the committed record, whose relaxed runs are built again and their keys compared."""
    macro, corner = setup.macro, setup.corner.name
    path = folders.built_library(macro, corner)
    source = folders.committed_folder(macro, corner) / RECORD
    record = check_record(source, macro, corner)
    kit_setup = Setup(macro, folders.check_inputs(macro, corner))
    records.require_fresh_keys(kit_setup, record_jobs(kit_setup, record), record, str(source), EVERY_RUN, NAME)
    return compare_constraints(liberty.read_library(path).constraints, centre_figures(record))


def compare_constraints(written, centre: list[dict]) -> dict:
    tables = {(constraint.bus, constraint.related_pin, constraint.timing_type, name): table
              for constraint in written for name, table in constraint.tables.items()}
    rows, omitted = [], 0
    for row in centre:
        key = (row["bus"], f"clk{row['port']}", f"{row['kind']}_rising", f"{row['edge']}_constraint")
        if key not in tables:
            # only a table that the record's own centre leaves out may be missing
            if misses(row):
                omitted += 1
                continue
            raise records.BenchError(f"the library has no {key[3]} of {key[2]} on {key[0]} from {key[1]}")
        value = tables[key].lookup(*(slew * 1e9 for slew in CENTRE)) * 1e-9
        rows.append({**row, "liberty": value, "difference": value - row["path"], "miss": False})
    if not rows:
        raise records.BenchError("no constraint was compared")
    return {"constraint_worst_ps": max(abs(row["difference"]) for row in rows) * 1e12,
            "constraint_spread_ps": max(row["spread"] for row in rows) * 1e12,
            "constraint_points": len(rows), "constraint_left_out": omitted, "rows": rows}

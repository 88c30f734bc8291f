"""Minimum period and pulse widths of clk0 and clk1 on the path deck."""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, folders, liberty, measure, read_path, records, runs
from .flow import C_REF, Setup
from .header import Corner
from .liberty import ClockCheck
from .model import port_models
from .read_path import Clocking, PathStimulus, path_reads
from .slicer import column_of, row_of

# Record, command and bench
NAME = "period"
RECORD = "period.json"
HELP = "search the clocks' minimum period and pulse widths and record them"
# The library's groups that the record gives, and what a corner without it leaves unchecked
GROUPS = ("minimum_period", "min_pulse_width")
UNCHECKED = ("the library states no minimum_period or min_pulse_width, and a timing tool checks neither the clock "
             "period nor the pulse widths")
EVERY_RUN = True

# Probe runs: the relaxed phases, the clock slew and the dout load of every port (s, F)
RELAXED_HIGH = 2e-9
RELAXED_LOW = 3e-9
SLEW = 5e-12
LOAD = C_REF
START = 0.1e-9

# Operations of each cycle by port. Word A holds 0 on the measured bit and word B holds 1, so cycles 1 and 2
# read opposite data back to back; port 0 writes the inverse of A in cycle 3 and both ports read it back in
# cycle 4. The run ends just after the rising edge that closes cycle 4.
CYCLES = {0: (("read", "A"), ("read", "B"), ("read", "A"), ("write", "A"), ("read", "A")),
          1: (("read", "A"), ("read", "B"), ("read", "A"), ("read", "B"), ("read", "A"))}
ACCESS_CYCLE = 1
RESET_CYCLE = 2
STOP_AFTER = 0.1e-9

# A read's value at the rising edge that closes its cycle, judged between 40% and 60% of vdd
VALUE_LOW, VALUE_HIGH = 0.4, 0.6

# Searches, in whole picoseconds: the stop, the first bracket about the seed, how often a bracket that does not
# hold a pass and a fail is widened, probes a port gets in each round, and the least width tried
KINDS = ("high", "low", "period")
# a probe at one clock's two pulse widths, which a minimum_period shorter than the widths added must pass
WIDTHS = "widths"
STOP_PS = 1
SEED_WINDOW_PS = 200
WIDEN = 3
PROBES = 2
FLOOR_PS = 50


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Phases:
    """The clock's high and low phase of a probe run (s)."""
    high: float
    low: float

    @property
    def period(self) -> float:
        return self.high + self.low

    def rises(self) -> list[float]:
        return [START + cycle * self.period for cycle in range(len(CYCLES[0]) + 1)]

    def label(self) -> str:
        return f"high {self.high * 1e12:.0f}ps low {self.low * 1e12:.0f}ps"


# The relaxed phases by process. At ss access (3.3 to 3.5 ns) outlasts tt's 3-ns low phase, so no high pulse
# passes; ss takes the high phase of its path deck and a low phase 1.5 ns past its access.
RELAXED = {"ss": Phases(4e-9, 5e-9)}


def relaxed(process: str) -> Phases:
    return RELAXED.get(process, Phases(RELAXED_HIGH, RELAXED_LOW))


def stored_words(setup: Setup) -> dict[str, list[int]]:
    """Each bit of words A and B as the path deck stores them."""
    views = setup.views
    first, second = path_reads(views.words, views.mux)
    column = column_of(second, 0, views.mux)
    rows = {row_of(first, views.mux): 0, row_of(second, views.mux): 1}
    words = {}
    for name, address in (("A", first), ("B", second)):
        row = row_of(address, views.mux)
        words[name] = [read_path.stored_bit(row, column_of(address, bit, views.mux), rows, column, 1)
                       for bit in range(views.word_bits)]
    return words


@dataclass
class ProbeDeck:
    text: str
    phases: Phases
    expected: dict[int, list[list[int] | None]]     # per port and cycle: the word a read must return
    bits: int


def probe_deck(setup: Setup, phases: Phases) -> ProbeDeck:
    """Both ports on one clock through the cycles of CYCLES, with dout bit 0 of each port at LOAD."""
    views = setup.views
    first, second = path_reads(views.words, views.mux)
    address = {"A": first, "B": second}
    address_bits = (views.words - 1).bit_length()
    ramp = SLEW / 0.8
    rises = phases.rises()

    # inputs move halfway through the low phase before the edge that captures them
    def moments(cycle: int) -> float:
        return rises[cycle] - phases.low / 2 if cycle else 0.0

    memory = stored_words(setup)
    expected: dict[int, list] = {0: [], 1: []}
    levels: dict[str, list[tuple[float, int]]] = {}
    clock = [(0.0, 0)]
    for rise in rises:
        clock += [(rise, 1), (rise + phases.high, 0)]
    for port in (0, 1):
        levels[f"clk{port}"] = clock
        levels[f"csb{port}"] = [(0.0, 0)]
        for position in range(address_bits):
            levels[f"addr{port}[{position}]"] = []
    levels["web0"] = []
    for bit in range(views.word_bits):
        levels[f"din0[{bit}]"] = []
    for mask in range((views.word_bits + 7) // 8):
        levels[f"wmask0[{mask}]"] = []

    for cycle in range(len(CYCLES[0])):
        moment = moments(cycle)
        for port in (0, 1):
            operation, word = CYCLES[port][cycle]
            for position in range(address_bits):
                levels[f"addr{port}[{position}]"].append((moment, (address[word] >> position) & 1))
            if port == 0:
                write = operation == "write"
                levels["web0"].append((moment, 0 if write else 1))
                data = [1 - value for value in memory[word]] if write else [0] * views.word_bits
                for bit, value in enumerate(data):
                    levels[f"din0[{bit}]"].append((moment, value))
                for mask in range((views.word_bits + 7) // 8):
                    levels[f"wmask0[{mask}]"].append((moment, int(write)))
        # port 0 writes in the cycle it is captured, so port 1's read in the same cycle still sees the old word
        for port in (0, 1):
            operation, word = CYCLES[port][cycle]
            expected[port].append(list(memory[word]) if operation == "read" else None)
        if CYCLES[0][cycle][0] == "write":
            word = CYCLES[0][cycle][1]
            memory[word] = [1 - value for value in memory[word]]

    moves = {name: (steps, ramp) for name, steps in levels.items()}
    watch = tuple(f"dout{port}_{bit}" for port in (0, 1) for bit in range(1, views.word_bits))
    clocking = Clocking(phases.period, phases.high, SLEW)
    stimulus = PathStimulus(0, (first, second), 0, "opposite", clocking, LOAD, both_ports=True, moves=moves,
                            watch=watch)
    deck = read_path.path_deck(setup, stimulus)
    return ProbeDeck(deck.text, phases, expected, views.word_bits)


def probe_job(setup: Setup, phases: Phases) -> tuple[runs.Job, ProbeDeck]:
    deck = probe_deck(setup, phases)
    stop = phases.rises()[-1] + STOP_AFTER
    vectors = tuple(f"v({name})" for port in (0, 1)
                    for name in [f"clk{port}", f"xmacro.s_en{port}"] + [f"dout{port}_{bit}" for bit in range(deck.bits)])
    point = runs.Point((read_path.PATH_TRAN.format(stop=f"{stop:.6g}"),), vectors)
    job = runs.Job(deck.text, [point], kind="path", rss_gb=read_path.path_rss_gb(setup), item=f"clock {phases.label()}")
    return job, deck


# Judge

@dataclass(frozen=True)
class Verdict:
    """One port in one probe run: the access and reset measured (s, None where dout did not move) and every
    criterion the run missed, in words; the port passes when there is none."""
    port: int
    high: float
    low: float
    access: float | None
    reset: float | None
    misses: tuple[str, ...]

    @property
    def passes(self) -> bool:
        return not self.misses


def judge(wave: dict, deck: ProbeDeck, port: int, vdd: float, access: float, reset: float) -> Verdict:
    """The port's reads against `access` and `reset`, the calculator's figures at SLEW and LOAD."""
    for name in [f"v(clk{port})", f"v(xmacro.s_en{port})"] + [f"v(dout{port}_{bit})" for bit in range(deck.bits)]:
        if name not in wave:
            raise measure.MeasureError(f"port {port}: the run gave no {name}")
    time = wave["time"]
    clock, sense = wave[f"v(clk{port})"], wave[f"v(xmacro.s_en{port})"]
    dout = [wave[f"v(dout{port}_{bit})"] for bit in range(deck.bits)]
    half = vdd / 2
    nominal = deck.phases.rises()
    rises = [measure.crossing(time, clock, half, "rise", moment - deck.phases.high / 2) for moment in nominal]
    falls = [measure.crossing(time, clock, half, "fall", rise) for rise in rises[:-1]]
    misses = []

    for cycle, word in enumerate(deck.expected[port]):
        if word is None:
            continue
        try:
            measure.crossing(time, sense, half, "rise", falls[cycle], rises[cycle + 1])
        except measure.MeasureError:
            misses.append(f"cycle {cycle}: s_en does not fire in the low phase")
        wrong = []
        for bit, value in enumerate(word):
            try:
                got = measure.logic_at(time, dout[bit], rises[cycle + 1], vdd, VALUE_LOW, VALUE_HIGH)
            except measure.MeasureError:
                got = None
            if got != value:
                wrong.append(f"dout{port}[{bit}] {'undecided' if got is None else got}")
        if wrong:
            misses.append(f"cycle {cycle}: {len(wrong)} bits wrong at the closing edge, first {wrong[0]}")

    def timed(name: str, cycle: int, edge: str, clock: float, reference: float) -> float | None:
        try:
            value = measure.crossing(time, dout[0], half, edge, clock) - clock
        except measure.MeasureError:
            misses.append(f"cycle {cycle}: dout{port}[0] does not {edge}")
            return None
        if not flow.within(value, reference):
            misses.append(f"cycle {cycle}: {name} {value * 1e12:.1f} ps against {reference * 1e12:.1f} ps")
        return value

    measured_access = timed("access", ACCESS_CYCLE, "rise", falls[ACCESS_CYCLE], access)
    measured_reset = timed("reset", RESET_CYCLE, "fall", rises[RESET_CYCLE], reset)
    return Verdict(port, deck.phases.high, deck.phases.low, measured_access, measured_reset, tuple(misses))


# Search

def references(result: dict) -> dict[int, tuple[float, float]]:
    """The calculator's access and reset of each port at SLEW and LOAD (s), which the written tables give there."""
    return {model.port: (model.value("access", SLEW, LOAD), model.value("reset", SLEW, LOAD))
            for model in port_models(result)}


def seeds(result: dict) -> dict[str, int]:
    """First guesses from the path read at SLEW and LOAD after opposite data (ps): the high phase must hold the
    bitline's return to half supply and the low phase the sense enable, on the slower port."""
    found = {"high": [], "low": []}
    for port in (0, 1):
        reads = [read for read in result["ports"][str(port)]["path"]
                 if abs(read["slew"] - SLEW) < 1e-18 and abs(read["cload"] - LOAD) < 1e-20
                 and read["history"] == "opposite"]
        if len(reads) != 1:
            raise SearchError(f"port {port}: the model holds {len(reads)} path reads at "
                              f"{SLEW * 1e12:g} ps, {LOAD * 1e15:g} fF after opposite data, not one")
        timeline = reads[0]["timeline"]
        found["high"].append(timeline["br_reset"] - timeline["clk_rise"])
        found["low"].append(timeline["s_en"] - timeline["clk_fall"])
    return {kind: round(max(values) * 1e12) for kind, values in found.items()}


@dataclass
class Search:
    """One port's search of one kind: every probe (ps) with its verdict, and the ends still to be tried."""
    port: int
    kind: str
    low_end: int
    high_end: int
    results: dict[int, bool] = field(default_factory=dict)
    widened: int = 0
    high_ps: int | None = None      # a widths search's fixed high phase

    def failing(self) -> int | None:
        fails = [value for value, passes in self.results.items() if not passes]
        return max(fails) if fails else None

    def passing(self) -> int | None:
        failing = self.failing()
        passes = [value for value, passes in self.results.items() if passes and (failing is None or value > failing)]
        return min(passes) if passes else None

    def done(self) -> bool:
        failing, passing = self.failing(), self.passing()
        return failing is not None and passing is not None and passing - failing <= STOP_PS

    def probes(self) -> list[int]:
        """The next round's probes: the open ends, then evenly spaced points between the ends."""
        if self.done():
            return []
        failing, passing = self.failing(), self.passing()
        ends_probed = {self.low_end, self.high_end} <= set(self.results)
        if ends_probed and (failing is None or passing is None):
            if self.widened == WIDEN:
                side = "fails" if passing is None else "passes"
                raise SearchError(f"port {self.port} {self.kind}: the search never brackets, it {side} from "
                                  f"{min(self.results)} to {max(self.results)} ps")
            self.widened += 1
            width = self.high_end - self.low_end
            if failing is None:
                if self.low_end == FLOOR_PS:
                    raise SearchError(f"port {self.port} {self.kind}: passes at {FLOOR_PS} ps, the least width tried")
                self.low_end = max(FLOOR_PS, self.low_end - 2 * width)
            else:
                self.high_end += 2 * width
        lower = failing if failing is not None else self.low_end
        upper = passing if passing is not None else self.high_end
        points = {lower, upper} - set(self.results)
        points |= {lower + round((upper - lower) * step / (PROBES + 1)) for step in range(1, PROBES + 1)}
        return sorted(value for value in points if lower <= value <= upper and value not in self.results)


def phases_of(kind: str, value: int, share: float | None = None, process: str = "tt",
              high_ps: int | None = None) -> Phases:
    """The clock of one probe (`value` in ps): one phase moves with the other relaxed, or for the period both
    move, the high phase taking `share` of it; a widths probe is `value` long with `high_ps` high."""
    if kind == WIDTHS:
        if not isinstance(high_ps, int) or not 0 < high_ps < value:
            raise SearchError(f"a widths probe of {value} ps needs its high phase, not {high_ps}")
        return Phases(high_ps * 1e-12, (value - high_ps) * 1e-12)
    if kind == "high":
        return Phases(value * 1e-12, relaxed(process).low)
    if kind == "low":
        return Phases(relaxed(process).high, value * 1e-12)
    if kind == "period":
        if share is None or not 0 < share < 1:
            raise SearchError(f"the period search needs the high phase's share of the period, not {share}")
        high = round(value * share)
        return Phases(high * 1e-12, (value - high) * 1e-12)
    raise SearchError(f"no search of kind {kind!r}")


@dataclass
class Probes:
    """Every probe run of one record. A run that this record has made already, or that an earlier record holds
    under the same key, is taken and not simulated; `kept` holds the earlier record's runs by name and key."""
    setup: Setup
    refs: dict[int, tuple[float, float]]
    earlier: dict[str, tuple[str, dict]] = field(default_factory=dict)
    kept: list[list[str]] = field(default_factory=list)
    made: dict[str, dict] = field(default_factory=dict)

    def run(self, wanted: list[tuple[str, int, Phases]]) -> list[dict]:
        """Each (kind, value, phases) probed, in order: the record's entry with both ports' verdicts."""
        vdd = self.setup.corner.vdd
        built = [probe_job(self.setup, phases) for _, _, phases in wanted]
        fresh = []
        for index, (job, _) in enumerate(built):
            name = records.run_name(job, 0)
            if name in self.made or any(records.run_name(built[other][0], 0) == name for other in fresh):
                continue
            key = runs.point_records(job, self.setup.spinit, self.setup.version)[0]["key"]
            taken = self.earlier.get(name)
            if taken is not None and taken[0] == key:
                self.kept.append([name, key])
                self.made[name] = taken[1]
            else:
                fresh.append(index)

        def read(index, _, wave):
            deck = built[fresh[index]][1]
            return [judge(wave, deck, port, vdd, *self.refs[port]) for port in (0, 1)]

        found = self.setup.measure([built[index][0] for index in fresh], "period", Verdict, read)
        for index, job_reads in zip(fresh, found):
            self.made[records.run_name(built[index][0], 0)] = {
                "verdicts": [flow.to_json(verdict) for verdict in job_reads[0]]}
        entries = []
        for (kind, value, phases), (job, _) in zip(wanted, built):
            name = records.run_name(job, 0)
            entry = {"kind": kind, "value_ps": value, "run": name, "verdicts": self.made[name]["verdicts"]}
            if kind == WIDTHS:
                entry["high_ps"] = round(phases.high * 1e12)
            entries.append(entry)
        return entries


def earlier_probes(path: Path | None, process: str, refs: dict[int, tuple[float, float]]) -> dict:
    """The probes of an earlier period record by run name, with their keys, where it was searched with the same
    method against the same calculator figures; an empty dict otherwise."""
    if path is None:
        return {}
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SearchError(f"{path} cannot be read again: {error}") from None
    judged = {str(port): {"access": access, "reset": reset} for port, (access, reset) in refs.items()}
    if records.method_changes(method(process), record.get("method", {})) or record.get("references") != judged:
        print(f"period: {path} was searched with another method or model, so every probe is run again")
        return {}
    keys = {name: key for name, key in record.get("runs", [])}
    taken = {probe["run"]: (keys[probe["run"]], probe) for probe in record.get("probes", [])
             if probe.get("run") in keys}
    print(f"period: {len(taken)} probes of {path} may be taken where their keys still match")
    return taken


def passes(entry: dict, port: int) -> bool:
    verdict = next(verdict for verdict in entry["verdicts"] if verdict["port"] == port)
    return not verdict["misses"]


def run_searches(probes: Probes, searches: list[Search], share: float | None = None,
                 max_rounds: int = 12) -> list[dict]:
    """Rounds of probes until every search has a pass and a fail 1 ps apart; each probe run judges both ports.
    Returns every probe's entry."""
    process = probes.setup.corner.process
    entries = []
    for round_index in range(max_rounds):
        wanted = {}
        for search in searches:
            for value in search.probes():
                wanted[(search.kind, value, search.high_ps)] = phases_of(search.kind, value, share, process,
                                                                         search.high_ps)
        if not wanted:
            return entries
        plan = sorted(wanted.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or 0))
        found = probes.run([(kind, value, phases) for (kind, value, _), phases in plan])
        entries += found
        for entry in found:
            for search in searches:
                if search.kind == entry["kind"] and search.high_ps == entry.get("high_ps"):
                    search.results[entry["value_ps"]] = passes(entry, search.port)
        print(f"round {round_index + 1}: " + "; ".join(
            f"p{search.port} {search.kind} {search.failing()}..{search.passing()}" for search in searches))
    open_searches = [f"port {search.port} {search.kind}" for search in searches if not search.done()]
    if open_searches:
        raise SearchError(f"{', '.join(open_searches)} still open after {max_rounds} rounds")
    return entries


def short_clocks(searches: list[Search]) -> dict[int, tuple[int, int]]:
    """The (high, low) widths in ps of each port whose passing period is shorter than its widths added."""
    passing = {(search.port, search.kind): search.passing() for search in searches}
    return {port: (passing[(port, "high")], passing[(port, "low")]) for port in (0, 1)
            if passing[(port, "period")] < passing[(port, "high")] + passing[(port, "low")]}


def confirm_widths(probes: Probes, short: dict[int, tuple[int, int]]) -> tuple[list[dict], list[Search]]:
    """One probe at each short clock's two widths. A port that fails it gets a widths search: the high phase held
    at its width and the low phase lengthened from its width until the port passes."""
    wanted = sorted({(WIDTHS, high + low, Phases(high * 1e-12, low * 1e-12)) for high, low in short.values()},
                    key=lambda item: (item[1], item[2].high))
    entries = probes.run(wanted)
    searches = []
    for port, (high, low) in sorted(short.items()):
        entry = next(entry for entry in entries if entry["value_ps"] == high + low and entry["high_ps"] == high)
        if not passes(entry, port):
            search = Search(port, WIDTHS, high + low, high + low + SEED_WINDOW_PS, high_ps=high)
            search.results[high + low] = False
            searches.append(search)
            print(f"period: clk{port} fails at its two widths, high {high} ps and low {low} ps, so the low phase "
                  "is lengthened with the high phase held")
    if searches:
        entries += run_searches(probes, searches)
    return entries, searches


def method(process: str) -> dict:
    return {"relaxed_high": relaxed(process).high, "relaxed_low": relaxed(process).low, "slew": SLEW, "load": LOAD,
            "stop_ps": STOP_PS, "seed_window_ps": SEED_WINDOW_PS, "widen": WIDEN, "probes": PROBES,
            "floor_ps": FLOOR_PS, "value_band": [VALUE_LOW, VALUE_HIGH],
            "cycles": {str(port): [list(cycle) for cycle in cycles] for port, cycles in CYCLES.items()}}


def run_record(setup: Setup) -> Path:
    macro, corner = setup.macro, setup.corner.name
    result = records.load_result(folders.model_source(macro, corner), macro, corner)
    refs = references(result)
    first = seeds(result)
    probes = Probes(setup, refs, earlier_probes(folders.separate_record(macro, corner, RECORD),
                                                setup.corner.process, refs))
    widths = [Search(port, kind, first[kind] - SEED_WINDOW_PS, first[kind] + SEED_WINDOW_PS)
              for kind in ("high", "low") for port in (0, 1)]
    entries = run_searches(probes, widths)
    high = max(search.passing() for search in widths if search.kind == "high")
    low = max(search.passing() for search in widths if search.kind == "low")
    share = high / (high + low)
    window = SEED_WINDOW_PS // 4
    periods = [Search(port, "period", high + low - window, high + low + window) for port in (0, 1)]
    entries += run_searches(probes, periods, share)
    confirmed, lengthened = confirm_widths(probes, short_clocks(widths + periods))
    entries += confirmed

    record = {"generator": f"edgeaccess period --macro {macro} --corner {corner}",
              "macro": macro, "corner": corner, "method": method(setup.corner.process), "seeds_ps": first, "share": share,
              "references": {str(port): {"access": access, "reset": reset} for port, (access, reset) in refs.items()},
              "searches": [{"port": search.port, "kind": search.kind, "passing_ps": search.passing(),
                            "failing_ps": search.failing()} for search in widths + periods]
              + [{"port": search.port, "kind": WIDTHS, "high_ps": search.high_ps, "passing_ps": search.passing(),
                  "failing_ps": search.failing()} for search in lengthened],
              "probes": entries}
    return flow.write_record(setup, folders.out_folder(macro, corner) / RECORD, record, probes.kept)


# Record and Liberty

class RecordError(ValueError):
    pass


def load_record(path: Path, setup: Setup, result: dict) -> dict:
    return check_record(path, setup.macro, setup.corner.name, references(result))


def check_record(path: Path, macro: str, corner: str, refs: dict[int, tuple[float, float]]) -> dict:
    """The period record, checked: its method, the calculator's figures it judged against, and for every port and
    search a pass and a fail STOP_PS apart."""
    record = records.read_record(path, macro, corner, {"method": "object", "references": "object", "share": "number",
                                                       "searches": "list", "probes": "list"}, NAME, RecordError)
    for name in ("searches", "probes"):
        for index, entry in enumerate(record[name]):
            records.check_type(entry, "object", f"{path}: {name}[{index}]", RecordError)
    changed = records.method_changes(method(Corner.parse(corner).process), record["method"])
    if changed:
        raise RecordError(f"{path} was searched with another {', '.join(changed)}; run edgeaccess period again")
    for port, (access, reset) in refs.items():
        judged = records.check_type(record["references"].get(str(port), {}), "object",
                                    f"{path}: references.{port}", RecordError)
        if judged.get("access") != access or judged.get("reset") != reset:
            raise RecordError(f"{path}: port {port} was judged against access {judged.get('access')} s and reset "
                              f"{judged.get('reset')} s, and the model now gives {access} s and {reset} s; "
                              "run edgeaccess period again")
    found = {(entry["port"], entry["kind"]): entry for entry in record["searches"]}
    if len(found) != len(record["searches"]):
        raise RecordError(f"{path} holds two searches of one kind for one port")
    for port in (0, 1):
        for kind in KINDS:
            entry = found.get((port, kind))
            if entry is None:
                raise RecordError(f"{path} has no {kind} search of port {port}")
            passing, failing = entry.get("passing_ps"), entry.get("failing_ps")
            if not (isinstance(passing, int) and isinstance(failing, int) and passing - failing == STOP_PS):
                raise RecordError(f"{path}: port {port} {kind} passes at {passing} ps and fails at {failing} ps, "
                                  f"not {STOP_PS} ps apart")
            for value, passes in ((passing, True), (failing, False)):
                if probe_passes(record["probes"], kind, value, port) is not passes:
                    raise RecordError(f"{path}: port {port} {kind} {'passes' if passes else 'fails'} at {value} ps, "
                                      f"but no probe of the record {'passed' if passes else 'failed'} there")
        high, low, minimum = (found[(port, kind)]["passing_ps"] for kind in KINDS)
        lengthened = found.get((port, WIDTHS))
        if minimum >= high + low:
            if lengthened is not None:
                raise RecordError(f"{path}: clk{port}'s period holds its widths, so it has no widths search")
            continue
        if lengthened is None:
            if probe_passes(record["probes"], WIDTHS, high + low, port, high) is not True:
                raise RecordError(f"{path}: clk{port}'s period passes at {minimum} ps, shorter than its widths "
                                  f"added ({high} + {low} ps), and no probe of the record passed at those widths")
            continue
        passing, failing = lengthened.get("passing_ps"), lengthened.get("failing_ps")
        if not (lengthened.get("high_ps") == high and isinstance(passing, int) and isinstance(failing, int)
                and passing - failing == STOP_PS and failing >= high + low):
            raise RecordError(f"{path}: clk{port}'s widths search must hold the high phase at {high} ps and end "
                              f"at or above {high + low} ps with a pass and a fail {STOP_PS} ps apart")
        for value, verdict in ((passing, True), (failing, False)):
            if probe_passes(record["probes"], WIDTHS, value, port, high) is not verdict:
                raise RecordError(f"{path}: clk{port}'s widths search {'passes' if verdict else 'fails'} at "
                                  f"{value} ps, but no probe of the record {'passed' if verdict else 'failed'} there")
    return record


def probe_passes(probes: list, kind: str, value: int, port: int, high_ps: int | None = None) -> bool | None:
    """The verdict of one port in the record's probe of `kind` at `value` ps (a widths probe also by its high
    phase), or None where there is no such probe."""
    for probe in probes:
        if probe.get("kind") == kind and probe.get("value_ps") == value and probe.get("high_ps") == high_ps:
            verdicts = probe.get("verdicts")
            for verdict in verdicts if isinstance(verdicts, list) else []:
                if isinstance(verdict, dict) and verdict.get("port") == port:
                    return isinstance(verdict.get("misses"), list) and not verdict["misses"]
    return None


def clock_checks(record: dict) -> list:
    """minimum_period and min_pulse_width of each clock (ns) from the passing ends of the record's searches. A
    period shorter than the two widths added is raised to them where a probe at both widths passed, or else to the
    passing end of the clock's widths search."""
    passing = {(entry["port"], entry["kind"]): entry["passing_ps"] for entry in record["searches"]}
    checks = []
    for port in (0, 1):
        high, low = passing[(port, "high")], passing[(port, "low")]
        minimum = max(passing[(port, "period")], passing.get((port, WIDTHS), high + low))
        checks.append(ClockCheck(f"clk{port}", "min_pulse_width", high * 1e-3, low * 1e-3))
        checks.append(ClockCheck(f"clk{port}", "minimum_period", minimum * 1e-3, minimum * 1e-3))
    return checks


def periods_below_pulses(checks: list) -> list[tuple[str, float, float, float]]:
    """(clock, minimum_period, high pulse, low pulse) in ns of each clock whose period is shorter than its two
    min_pulse_width values added."""
    found = {(check.pin, check.timing_type): check for check in checks}
    short = []
    for pin in sorted({check.pin for check in checks}):
        missing = [kind for kind in ("minimum_period", "min_pulse_width") if (pin, kind) not in found]
        if missing:
            raise RecordError(f"{pin} has no {' and no '.join(missing)}")
        minimum, width = found[(pin, "minimum_period")].rise, found[(pin, "min_pulse_width")]
        if minimum < width.rise + width.fall - 1e-6:
            short.append((pin, minimum, width.rise, width.fall))
    return short


def record_jobs(setup: Setup, record: dict) -> list[runs.Job]:
    """Every probe of the record, built again from its kind and length."""
    jobs, names = [], set()
    for index, probe in enumerate(record["probes"]):
        value = records.check_type(probe.get("value_ps"), "whole number", f"{RECORD}: probes[{index}].value_ps",
                                   RecordError)
        job = probe_job(setup, phases_of(probe.get("kind"), value, record["share"], setup.corner.process,
                                         probe.get("high_ps")))[0]
        # a widths probe may be a run that a search made already
        if records.run_name(job, 0) not in names:
            names.add(records.run_name(job, 0))
            jobs.append(job)
    if not jobs:
        raise RecordError(f"{RECORD} holds no probe")
    return jobs


def liberty_part(record: dict, setup: Setup, result: dict) -> records.LibertyPart:
    return records.LibertyPart({"record": records.digest(record), "searches": record["searches"]},
                               clock_checks=clock_checks(record))


def report_section(result: dict) -> list[str]:
    if not result.get(NAME):
        return ["## Clock checks", "", "No period record: `edgeaccess period` writes it.", ""]
    shipped_checks = {(check["pin"], check["timing_type"]): check for check in result["shipped_pins"]["checks"]}
    lines = ["## Clock checks", "",
             f"Each a pass with the run {STOP_PS} ps shorter failing, against the shipped Liberty "
             "(reported, not gated):", "", "| clock | check | passes (ps) | fails (ps) | shipped (ps) |", "|---|---|---:|---:|---:|"]
    names = {"high": ("min_pulse_width", "rise", "high pulse"), "low": ("min_pulse_width", "fall", "low pulse"),
             "period": ("minimum_period", "rise", "period")}
    for search in result[NAME]["searches"]:
        if search["kind"] == WIDTHS:
            continue
        timing_type, edge, name = names[search["kind"]]
        kit_check = shipped_checks.get((f"clk{search['port']}", timing_type))
        lines.append(f"| clk{search['port']} | {name} | {search['passing_ps']} | {search['failing_ps']} | "
                     f"{'none' if kit_check is None else f'{kit_check[edge] * 1e3:.1f}'} |")
    lines.append("")
    passing = {(search["port"], search["kind"]): search["passing_ps"] for search in result[NAME]["searches"]}
    for port in (0, 1):
        high, low, minimum = (passing[(port, kind)] for kind in KINDS)
        if minimum >= high + low:
            continue
        if (port, WIDTHS) in passing:
            lines += [f"clk{port}'s period passes at {minimum} ps, shorter than its pulses added, and the clock "
                      f"at both widths fails, so its minimum_period is written as {passing[(port, WIDTHS)]} ps, "
                      f"the shortest that passes with the high phase at {high} ps.", ""]
        else:
            lines += [f"clk{port}'s period passes at {minimum} ps, shorter than its pulses added, so its "
                      f"minimum_period is written as {high + low} ps, where a probe at both widths passed.", ""]
    return lines


# Bench

def bench(setup: Setup) -> dict:
    """The written minimum_period and min_pulse_width against the committed record, whose runs are built again and
    their keys compared; the passing and failing runs of clk0's period simulated afresh, each port's verdict
    against the record's."""
    macro, corner = setup.macro, setup.corner.name
    path = folders.built_library(macro, corner)
    result = records.load_result(path.with_name("model.json"), macro, corner)
    refs = references(result)
    source = folders.committed_folder(macro, corner) / RECORD
    record = check_record(source, macro, corner, refs)
    kit_setup = Setup(macro, folders.check_inputs(macro, corner))
    records.require_fresh_keys(kit_setup, record_jobs(kit_setup, record), record, str(source), EVERY_RUN, NAME)
    committed = {(probe["kind"], probe["value_ps"]): probe for probe in record["probes"]}
    fresh = fresh_probes(setup, record, refs)
    return compare_periods(liberty.read_library(path).clock_checks, clock_checks(record), fresh, committed)


def fresh_probes(setup: Setup, record: dict, refs: dict[int, tuple[float, float]]) -> list:
    """clk0's passing and failing period probes of the record, run again: (value in ps, each port's verdict)."""
    search = next(entry for entry in record["searches"] if (entry["port"], entry["kind"]) == (0, "period"))
    values = [search["passing_ps"], search["failing_ps"]]
    built = [probe_job(setup, phases_of("period", value, record["share"], setup.corner.process)) for value in values]
    vdd = setup.corner.vdd

    def read(index, _, wave):
        return [judge(wave, built[index][1], port, vdd, *refs[port]) for port in (0, 1)]

    found = setup.measure([job for job, _ in built], "period", Verdict, read)
    return [(value, job_reads[0]) for value, job_reads in zip(values, found)]


def compare_periods(written, recorded, fresh: list, committed: dict) -> dict:
    rows = []
    written_by_key = {check.key: check for check in written}
    for check in recorded:
        found = written_by_key.get(check.key)
        row = {"pin": check.pin, "check": check.timing_type, "record": [check.rise, check.fall]}
        if found is None:
            rows.append(row | {"liberty": None, "miss": True, "why": "not written"})
            continue
        rows.append(row | {"liberty": [found.rise, found.fall],
                           "miss": abs(found.rise - check.rise) > 1e-6 or abs(found.fall - check.fall) > 1e-6})
    for value, verdicts in fresh:
        probe = committed.get(("period", value))
        if probe is None:
            raise records.BenchError(f"the record has no period probe at {value} ps")
        for verdict in verdicts:
            before = probe["verdicts"][verdict.port]
            rows.append({"probe": f"period {value} ps", "port": verdict.port, "record": not before["misses"],
                         "fresh": verdict.passes, "misses": list(verdict.misses),
                         "miss": verdict.passes != (not before["misses"])})
    if not rows:
        raise records.BenchError("no clock check was compared")
    figures = {"period_mismatches": sum(row["miss"] for row in rows), "period_points": len(rows)}
    for check in recorded:
        name = "period" if check.timing_type == "minimum_period" else "pulse_high"
        figures[f"{check.pin}_{name}_ns"] = check.rise
        if check.timing_type == "min_pulse_width":
            figures[f"{check.pin}_pulse_low_ns"] = check.fall
    figures["rows"] = rows
    return figures

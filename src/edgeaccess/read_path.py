"""The path deck: the macro with its array cut to the addressed rows and column, its jobs and its reader."""

from __future__ import annotations

from dataclasses import dataclass, replace
from string import Template

from . import flow, measure, runs
from .flow import C_REF, Setup
from .kit import MACROS
from .slicer import CELL, Access, column_of, path_cells, row_of, split_net, whole_macro

# Peak RSS of one full-deck worker, for its memory slot
FULL_RSS_GB = 0.7

# Tran settings
# The path deck starts from its initial conditions (uic) because its operating point took over 8 minutes of
# gmin stepping, and the history read flushes whatever state power-up leaves. Its 20-ps maximum step leaves
# access about 8 ps late against a converged run, a listed miss, because a finer step costs 2 to 3 times more.
PATH_TRAN = "tran 10p {stop} 0 20p uic"

# Data of the history read against the measured read's
HISTORIES = ("opposite", "same")

# Early sense enable: its ramp (0-100%) as in the sense stage, the clock slew of its reads, the history read's
# enable after its falling edge and how long each enable stays high after the next rising edge (s)
EARLY_RAMP = 60e-12
EARLY_SLEW = 5e-12
HISTORY_EN = 2.5e-9
EN_HOLD = 1.0e-9

PATH_VECTORS = ("clk", "wl_en", "wl", "bl", "br", "rbl_bl", "s_en", "p_en_bar", "dint", "dint_bar", "dout")

# Path deck clock
# The precharge must finish in the high phase and the history read in the first low phase. The measured read
# gets a longer low phase so that dout settles into 27.56 fF before the reset.
PERIOD = 5e-9
HIGH = 2e-9
MEASURED_LOW = 5e-9
RESET_WINDOW = 2.5e-9


@dataclass(frozen=True)
class PathClock:
    """The tables' read clock at one process: period, high phase and the measured read's low phase, and how long
    the run goes on after the last rising edge for dout's reset (s)."""
    period: float
    high: float
    measured_low: float
    reset_window: float


# At ss dout's reset took 3.1 to 3.2 ns after the rising edge (a probe of both ports with this clock,
# 2026-12-21), past the high phase and the window that serve tt and ff. At tt and 1.7 V it took 2.78 ns on port 0
# and 2.73 ns on port 1 (a probe at 1.25 ps and 6.89 fF, 2026-12-22), past tt's 2.5-ns window, so that corner
# takes ss's clock.
SS_CLOCK = PathClock(9e-9, 4e-9, 8e-9, 5e-9)
PATH_CLOCKS = {"ss": SS_CLOCK, "tt_025C_1v70": SS_CLOCK}
DEFAULT_CLOCK = PathClock(PERIOD, HIGH, MEASURED_LOW, RESET_WINDOW)


@dataclass(frozen=True)
class Clocking:
    """Clock of the port under test, in seconds. The first rising edge comes at `start`.

    The history read gets `period - high` of low phase and the measured read `measured_low`, long enough for a
    slow rise into the largest load to settle before the reset edge.
    """
    period: float
    high: float
    slew: float
    start: float = 0.1e-9
    measured_low: float | None = None

    def edges(self, cycles: int) -> list[tuple[float, int]]:
        edges, rise = [], self.start
        for cycle in range(cycles):
            edges += [(rise, 1), (rise + self.high, 0)]
            low = self.measured_low if cycle == 1 and self.measured_low else self.period - self.high
            rise += self.high + low
        return edges

    def ramp(self) -> float:
        # the slew is 10-90%, the source a straight ramp
        return self.slew / 0.8


def pwl(levels: list[tuple[float, float]], ramp: float, vdd: str = "{supply}") -> str:
    """A PWL source through (time, level) steps, each a straight ramp of `ramp` centred on its time."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        before = points[-1][1]
        if level == before:
            continue
        points += [(time - ramp / 2, before), (time + ramp / 2, level)]
    words = []
    for time, level in points:
        words.append(f"{time:.6g} {'0' if level == 0 else vdd if level == 1 else level}")
    return "pwl(" + " ".join(words) + ")"


def net(name: str) -> str:
    """A top-level port as a deck node: din0[3] becomes din0_3."""
    return name.replace("[", "_").replace("]", "")


def _bits(value: int, width: int) -> list[int]:
    return [(value >> index) & 1 for index in range(width)]


def stored_bit(row: int, col: int, rows: dict[int, int], column: int, data: int) -> int:
    """A bitcell's state in the path deck: the read rows hold their data in the measured column, every other cell of
    that column the opposite of `data`, and the rest a checkerboard."""
    if col == column:
        return rows[row] if row in rows else 1 - data
    return (row + col) % 2


@dataclass
class PathDeck:
    text: str
    probes: dict[str, str]
    edges: list[tuple[float, int]]
    stop: float
    devices: int
    ports: dict[int, dict[str, str]] | None = None
    history: str = "opposite"
    history_data: int = 0

    def for_port(self, port: int) -> "PathDeck":
        if not self.ports or port not in self.ports:
            raise ValueError(f"the deck does not read port {port}")
        return replace(self, probes=self.ports[port])


@dataclass(frozen=True)
class PathStimulus:
    """Two reads on `port`: the first address holds the opposite of `data` or the same, as `history` says, and
    the second holds `data`; the second is measured.

    With `both_ports` the other port reads the same addresses on the same clock edges. `early_enable` gives a
    port's sense enable in the measured read a rising edge of its own at that time (s, 50%), ahead of the control
    logic's, so that the latch fires while dout has not moved. With `whole` the array is not cut. `moves` drives
    inputs (by macro pin name) through their own (time, level) steps and ramp in place of the read's, and `watch`
    names more nodes to save, or vectors such as i(vclk0) as they are.
    """
    port: int
    addresses: tuple[int, int]
    bit: int
    history: str
    clocking: Clocking
    load: float
    data: int = 1
    both_ports: bool = False
    early_enable: dict[int, float] | None = None
    whole: bool = False
    moves: dict[str, tuple[list[tuple[float, int]], float]] | None = None
    watch: tuple[str, ...] = ()


def path_deck(setup: Setup, stimulus: PathStimulus) -> PathDeck:
    """The macro compiled and driven by `stimulus`, its array cut to the read rows and column unless it is read
    whole.

    Every other kept cell of the measured column stores the opposite of the data, the worst leakage against the
    read, and with `whole` every bitcell is given its state. The idle port's clock runs with its chip select high
    so that its flops hold no stale select.
    """
    kit, macro, views = setup.kit, setup.macro, setup.views
    port, bit, data, history = stimulus.port, stimulus.bit, stimulus.data, stimulus.history
    first, second = stimulus.addresses
    clocking, whole, mux = stimulus.clocking, stimulus.whole, views.mux
    early_enable = stimulus.early_enable or {}

    if history not in HISTORIES:
        raise ValueError(f"history must be one of {', '.join(HISTORIES)}, not {history!r}")
    if row_of(first, mux) == row_of(second, mux):
        raise ValueError("the history read must address another row")
    if column_of(first, bit, mux) != column_of(second, bit, mux):
        raise ValueError("both reads must use the same column")
    address_bits = (views.words - 1).bit_length()
    readers = (0, 1) if stimulus.both_ports else (port,)
    reads = [Access(reader, address, bit) for reader in readers for address in (first, second)]
    # A search builds dozens of decks of one cut, so the cut and its compiled cells are kept on the compiler.
    kept = setup.compiler.__dict__.setdefault("paths", {})
    cut_key = (id(kit), macro, tuple(reads), mux, whole)
    if cut_key not in kept:
        sliced = whole_macro(kit, macro) if whole else path_cells(kit, macro, reads, mux)
        kept[cut_key] = (sliced, *setup.compiler.compile(sliced.subckts))
    sliced, body, compiled = kept[cut_key]

    ports = [net(name) for name in kit[macro].ports]
    edges = clocking.edges(3)
    cells = sliced.text
    early = []
    for reader, moment in sorted(early_enable.items()):
        # The bank's s_en is split from the control logic's and driven by an ideal enable: the history read gets
        # it late in its low phase, the measured read at `moment`, and each falls a while after the next rising
        # edge, as the control's does.
        cells = split_net(cells, sliced.top, "Xbank0", f"s_en{reader}", f"s_en{reader}_bank")
        ports += [f"s_en{reader}", f"s_en{reader}_bank"]
        levels = [(0.0, 0), (edges[1][0] + HISTORY_EN, 1), (edges[2][0] + EN_HOLD, 0), (moment, 1),
                  (edges[4][0] + EN_HOLD, 0)]
        early.append(f"vearly{reader} s_en{reader}_bank 0 {pwl(levels, EARLY_RAMP)}")
    ramp = clocking.ramp()
    vdd = "{supply}"
    sources = []
    clock_levels = [(0.0, 0)] + edges
    for index in (0, 1):
        sources.append(f"vclk{index} clk{index} 0 {pwl(clock_levels, ramp)}")
        sources.append(f"vcsb{index} csb{index} 0 {0 if index in readers else vdd}")
    sources.append(f"vweb0 web0 0 {vdd}")
    switch = edges[1][0] + (clocking.period - clocking.high) / 2
    for index in (0, 1):
        values = (_bits(first, address_bits), _bits(second, address_bits)) if index in readers else ([0] * address_bits,) * 2
        for position in range(address_bits):
            levels = [(0.0, values[0][position]), (switch, values[1][position])]
            sources.append(f"vaddr{index}_{position} addr{index}_{position} 0 {pwl(levels, ramp)}")
    for position in range(views.word_bits):
        sources.append(f"vdin0_{position} din0_{position} 0 0")
    for name in ports:
        if name.startswith("wmask0_"):
            sources.append(f"v{name} {name} 0 0")
    moves = stimulus.moves
    if moves:
        moved = {net(name) for name in moves}
        unknown = moved - set(ports)
        if unknown:
            raise ValueError(f"the macro has no input {', '.join(sorted(unknown))}")
        sources = [line for line in sources if line.split()[1] not in moved]
        sources += [f"v{net(name)} {net(name)} 0 {pwl(levels, move_ramp)}" for name, (levels, move_ramp) in moves.items()]

    array = "xmacro.xbank0.xbitcell_array.xbitcell_array"
    column = column_of(second, bit, mux)
    first_data = 1 - data if history == "opposite" else data
    rows = {row_of(first, mux): first_data, row_of(second, mux): data}
    kept = [(int(m[1]), int(m[2])) for m in (CELL.match(i.name) for i in kit["bitcell_array"].instances)
            if whole or int(m[1]) in rows or int(m[2]) == column]
    initial = []
    for row, col in kept:
        stored = stored_bit(row, col, rows, column, data)
        high, low = ("q", "q_bar") if stored else ("q_bar", "q")
        initial.append(f".ic v({array}.xbit_r{row}_c{col}.{high})={{supply}} v({array}.xbit_r{row}_c{col}.{low})=0")

    def port_probes(reader: int) -> dict[str, str]:
        sense = f"xmacro.xbank0.xport_data{reader}.xsense_amp_array{reader}.xsa_d{bit}"
        return {
            "clk": f"clk{reader}",
            "wl_en": f"xmacro.wl_en{reader}",
            "wl": f"xmacro.xbank0.wl_{reader}_{row_of(second, mux)}",
            "bl": f"xmacro.xbank0.bl_{reader}_{column}",
            "br": f"xmacro.xbank0.br_{reader}_{column}",
            "rbl_bl": f"xmacro.rbl_bl{reader}",
            "s_en": f"s_en{reader}_bank" if reader in early_enable else f"xmacro.s_en{reader}",
            "p_en_bar": f"xmacro.p_en_bar{reader}",
            "dint": f"{sense}.dint",
            "dint_bar": f"{sense}.dint_bar",
            "dout": f"dout{reader}_{bit}",
        }

    probes = {reader: port_probes(reader) for reader in readers}
    kind, extent = ("full", " uncut") if whole else ("path", "")
    deck = Template((flow.DECKS / "path_read.sp").read_text()).substitute(
        kind=kind, macro=macro, extent=extent, port=" and ".join(map(str, readers)), first=first, second=second,
        bit=bit, history=history, corner=setup.corner.name, header=setup.header.strip(),
        supply=f"{setup.corner.vdd:g}", cells=compiled.text + cells + body, cload=f"{stimulus.load:.6g}",
        slew=f"{clocking.slew:.6g}", early="\n".join(early),
        stimulus="\n".join(sources), ports=" ".join(ports), top=sliced.top,
        loads="\n".join(f"cload{reader} dout{reader}_{bit} 0 {{cload}}" for reader in readers),
        initial="\n".join(initial),
        saves=" ".join([f"v({node})" for reader in readers for node in probes[reader].values()]
                       + [node if "(" in node else f"v({node})" for node in stimulus.watch]))
    stop = edges[-1][0] + clocking.period - clocking.high
    return PathDeck(deck, probes[port], edges, stop, sliced.devices, {reader: probes[reader] for reader in readers},
                    history, first_data)


# Jobs and reader

@dataclass(frozen=True)
class PathRead:
    port: int
    slew: float
    cload: float
    access: float
    rise_transition: float
    reset: float
    fall_transition: float
    timeline: dict[str, float]
    before_en: bool
    dv: float
    history: str | None = None


def path_clock(setup: Setup) -> PathClock:
    corner = setup.corner
    return PATH_CLOCKS.get(corner.name, PATH_CLOCKS.get(corner.process, DEFAULT_CLOCK))


def path_rss_gb(setup: Setup) -> float:
    return MACROS[setup.macro].measured("path_rss_gb")


def path_reads(words: int, mux: int) -> tuple[int, int]:
    """History and measured addresses: rows 1 and 5 of column select 0 (bit 0 in physical column 0)."""
    first, second = 1 * mux, 5 * mux
    if second >= words:
        raise ValueError("the macro has too few words for the path reads")
    return first, second


def table_read(setup: Setup, slew: float, load: float, history: str) -> PathStimulus:
    """The tables' read: both ports read `path_reads` on the same clock edges, bit 0, the slower case of second
    review case 1, and each port's dout carries `load`."""
    views = setup.views
    clock = path_clock(setup)
    clocking = Clocking(clock.period, clock.high, slew, measured_low=clock.measured_low)
    return PathStimulus(0, path_reads(views.words, views.mux), 0, history, clocking, load, both_ports=True)


def path_job(setup: Setup, stimulus: PathStimulus) -> tuple[runs.Job, PathDeck]:
    """One run of `stimulus` that gives the figures of every port it reads, usually a `table_read` or one moved
    to other addresses, another bit or the uncut macro."""
    deck = path_deck(setup, stimulus)
    slew, cload, history = stimulus.clocking.slew, stimulus.load, stimulus.history
    second, bit = stimulus.addresses[1], stimulus.bit
    # a heavy load stretches the reset's fall, so its run goes on for another nanosecond
    stop = deck.edges[4][0] + path_clock(setup).reset_window + (1e-9 if cload > C_REF else 0.0)
    vectors = tuple(f"v({node})" for probes in deck.ports.values() for node in probes.values())
    point = runs.Point((PATH_TRAN.format(stop=f"{stop:.6g}"),), vectors)
    label = f"path slew {slew * 1e12:g}ps load {cload * 1e15:g}fF after {history}"
    if stimulus.whole:
        label = f"full at {second} bit {bit} slew {slew * 1e12:g}ps load {cload * 1e15:g}fF after {history}"
    elif stimulus.addresses != path_reads(setup.views.words, setup.views.mux) or bit:
        label = f"path at {second} bit {bit} slew {slew * 1e12:g}ps load {cload * 1e15:g}fF after {history}"
    rss = FULL_RSS_GB if stimulus.whole else path_rss_gb(setup)
    return runs.Job(deck.text, [point], kind="path", rss_gb=rss, item=label), deck


def history_value(time, dout, moment: float, vdd: float) -> int:
    """The history read's value at its reset edge, judged between 40% and 60% of vdd, because a 1 into the largest
    load is still rising after the short history cycle."""
    return measure.logic_at(time, dout, moment, vdd, low=0.4, high=0.6)


def read_path(wave: dict, deck: PathDeck, vdd: float, port: int, slew: float, cload: float) -> PathRead:
    """Access after the second falling edge and reset after the third rising edge; both reads must be right."""
    probe = {name: wave[f"v({deck.probes[name]})"] for name in PATH_VECTORS}
    time = wave["time"]
    half = vdd / 2
    edges = deck.edges
    history_end, fall, rise = edges[2][0], edges[3][0], edges[4][0]

    history = history_value(time, probe["dout"], history_end, vdd)
    if history != deck.history_data:
        raise measure.MeasureError(f"port {port}: read failure, the history read returned {history}, "
                                   f"not {deck.history_data}")
    value = measure.logic_at(time, probe["dout"], rise, vdd)
    if value != 1:
        raise measure.MeasureError(f"port {port}: read failure, the measured read after {deck.history} data "
                                   f"returned {value}, not 1")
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
    rise_transition = measure.transition(time, probe["dout"], vdd, "rise", after=clock_fall, settle=True)
    fall_transition = measure.transition(time, probe["dout"], vdd, "fall", after=clock_rise, settle=True)
    sense_en = timeline["s_en"]
    dv = measure.value_at(time, probe["dint"], sense_en) - measure.value_at(time, probe["dint_bar"], sense_en)
    relative = {name: value - clock_fall for name, value in timeline.items()}
    return PathRead(port, slew, cload, access, rise_transition, reset, fall_transition, relative,
                    timeline["dout"] < sense_en, dv, deck.history)


def worse(reads: list[PathRead]) -> PathRead:
    """One point's reads after each history taken together: the later access sets the timeline, and each
    transition and the reset are the larger of the two."""
    slowest = max(reads, key=lambda read: read.access)
    return replace(slowest, rise_transition=max(read.rise_transition for read in reads),
                   reset=max(read.reset for read in reads),
                   fall_transition=max(read.fall_transition for read in reads))


def path_points(setup: Setup, points: list[tuple[float, float]]) -> list[PathRead]:
    """Path reads at (slew, load) points, each run after either history and the two taken together by `worse`;
    each point gives one read of each port."""
    built = [(point, path_job(setup, table_read(setup, *point, history))) for point in points for history in HISTORIES]
    vdd = setup.corner.vdd

    def read(index, _, wave):
        (slew, cload), (_, deck) = built[index]
        try:
            return [read_path(wave, deck.for_port(port), vdd, port, slew, cload) for port in sorted(deck.ports)]
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{setup.corner.name}, path slew {slew * 1e12:g} ps, load "
                                       f"{cload * 1e15:g} fF: {error}") from None

    found = setup.measure([job for _, (job, _) in built], "path", PathRead, read)
    reads = {}
    for ((slew, cload), _), job_reads in zip(built, found):
        for path_read in job_reads[0]:
            reads.setdefault((slew, cload, path_read.port), []).append(path_read)
    return [worse(group) for group in reads.values()]


# Early sense enable

@dataclass(frozen=True)
class EarlyRead:
    """The latch on the path deck, fired by an early sense enable; times from the measured clock fall (s)."""
    port: int
    history: str
    en: float
    dv: float
    moved: bool
    sense: float


def early_job(setup: Setup, offsets: dict[int, float], history: str) -> tuple[runs.Job, PathDeck]:
    """Both ports read at the load slew and the reference load, each port's sense enable rising `offsets[port]`
    after the measured clock fall."""
    read = table_read(setup, EARLY_SLEW, C_REF, history)
    fall = read.clocking.edges(3)[3][0]
    early_enable = {port: fall + offset for port, offset in offsets.items()}
    deck = path_deck(setup, replace(read, early_enable=early_enable))
    stop = deck.edges[4][0] + 0.5e-9
    vectors = tuple(f"v({node})" for probes in deck.ports.values() for node in probes.values())
    point = runs.Point((PATH_TRAN.format(stop=f"{stop:.6g}"),), vectors)
    timing = ", ".join(f"p{port} {offset * 1e12:g}ps" for port, offset in sorted(offsets.items()))
    label = f"early s_en {timing} after {history}"
    return runs.Job(deck.text, [point], kind="path", rss_gb=path_rss_gb(setup), item=label), deck


def read_early(wave: dict, deck: PathDeck, vdd: float, port: int) -> EarlyRead:
    probe = {name: wave[f"v({deck.probes[name]})"] for name in ("clk", "s_en", "dint", "dint_bar", "dout")}
    time = wave["time"]
    history_end, fall, rise = deck.edges[2][0], deck.edges[3][0], deck.edges[4][0]
    history = history_value(time, probe["dout"], history_end, vdd)
    value = measure.logic_at(time, probe["dout"], rise, vdd)
    if history != deck.history_data or value != 1:
        raise measure.MeasureError(f"port {port}: read failure after {deck.history} data with an early sense "
                                   f"enable: the reads returned {history} and {value}")
    clock_fall = measure.crossing(time, probe["clk"], vdd / 2, "fall", fall - 0.5e-9)
    en = measure.crossing(time, probe["s_en"], vdd / 2, "rise", clock_fall)
    dv = measure.value_at(time, probe["dint"], en) - measure.value_at(time, probe["dint_bar"], en)
    moved = measure.value_at(time, probe["dout"], en) >= 0.1 * vdd
    out = measure.crossing(time, probe["dout"], vdd / 2, "rise", clock_fall)
    return EarlyRead(port, deck.history, en - clock_fall, dv, moved, out - en)


def early_points(setup: Setup, offsets: list[dict[int, float]]) -> list[EarlyRead]:
    """Early sense-enable reads, each set of offsets run after either history; every read stands alone."""
    built = [early_job(setup, moments, history) for moments in offsets for history in HISTORIES]
    return port_reads(setup, built, "early", EarlyRead, read_early)


def port_reads(setup: Setup, built: list, kind: str, read_class: type, reader) -> list:
    """Every port of every (job, deck) read by `reader(wave, deck, vdd, port)`, in job and port order."""
    vdd = setup.corner.vdd

    def read(index, _, wave):
        deck = built[index][1]
        return [reader(wave, deck.for_port(port), vdd, port) for port in sorted(deck.ports)]

    found = setup.measure([job for job, _ in built], kind, read_class, read)
    return [item for job_reads in found for item in job_reads[0]]


# Edges of the measured cycle

@dataclass(frozen=True)
class DeckEdges:
    """Each 50% crossing of dout from the history read's reset on, with the clock edge that came last before it."""
    port: int
    history: str
    edges: tuple[tuple[str, str], ...]      # (clock edge, dout edge), each "rise" or "fall"


def read_edges(wave: dict, deck: PathDeck, vdd: float, port: int) -> DeckEdges:
    time = wave["time"]
    # from just before the history read's reset, so that every dout edge has a clock edge ahead of it
    start = deck.edges[2][0] - 0.5e-9
    clock = measure.crossings(time, wave[f"v({deck.probes['clk']})"], vdd / 2, start)
    found = []
    for moment, edge in measure.crossings(time, wave[f"v({deck.probes['dout']})"], vdd / 2, start):
        before = [clock_edge for clock_moment, clock_edge in clock if clock_moment < moment]
        if not before:
            raise measure.MeasureError(f"port {port}: dout {edge} at {moment:.4g} s comes before any clock edge")
        found.append((before[-1], edge))
    if not found:
        raise measure.MeasureError(f"port {port}: dout does not move in the measured cycle")
    return DeckEdges(port, deck.history, tuple(found))


def edge_points(setup: Setup, slew: float, cload: float) -> list[DeckEdges]:
    """The edges of both ports at one point, after either history."""
    built = [path_job(setup, table_read(setup, slew, cload, history)) for history in HISTORIES]
    return port_reads(setup, built, "edges", DeckEdges, read_edges)

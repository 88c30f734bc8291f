"""The path deck: the macro with its array cut to the addressed rows and column, its jobs and its reader."""

from __future__ import annotations

from dataclasses import dataclass
from string import Template

from . import flow, measure, runs
from .flow import C_REF, Setup
from .netlist import Netlist
from .slicer import CELL, Access, column_of, path_cells, row_of

# Peak RSS of one path-deck worker, for its memory slot
PATH_RSS_GB = 0.15

# Tran settings
# The path deck starts from its initial conditions (uic) because its operating point took over 8 minutes of
# gmin stepping, and the history read flushes whatever state power-up leaves. Its 20-ps maximum step leaves
# access about 8 ps late against a converged run, a listed miss, because a finer step costs 2 to 3 times more.
PATH_TRAN = "tran 10p {stop} 0 20p uic"

PATH_VECTORS = ("clk", "wl_en", "wl", "bl", "br", "rbl_bl", "s_en", "p_en_bar", "dint", "dint_bar", "dout")

# Path deck clock
# The precharge must finish in the high phase and the history read in the first low phase. The measured read
# gets a longer low phase so that dout settles into 27.56 fF before the reset.
PERIOD = 5e-9
HIGH = 2e-9
MEASURED_LOW = 5e-9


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


@dataclass
class PathDeck:
    text: str
    probes: dict[str, str]
    edges: list[tuple[float, int]]
    stop: float
    devices: int
    ports: dict[int, dict[str, str]] | None = None

    def for_port(self, port: int) -> "PathDeck":
        if not self.ports or port not in self.ports:
            raise ValueError(f"the deck does not read port {port}")
        return PathDeck(self.text, self.ports[port], self.edges, self.stop, self.devices, self.ports)


def path_deck(kit: Netlist, compiler, macro: str, header: str, supply: float, corner: str, *, port: int,
              first: int, second: int, bit: int, data: int, clocking: Clocking, cload: float, words: int,
              word_bits: int, mux: int, both_ports: bool = False) -> PathDeck:
    """Two reads on `port`: `first` holds the opposite of `data`, `second` holds `data`; the second is measured.

    Every other kept cell of the measured column stores the opposite of `data`, the worst leakage against the
    read. The idle port's clock runs with its chip select high so that its flops hold no stale select. With
    `both_ports` the other port reads the same addresses on the same clock edges.
    """
    if row_of(first, mux) == row_of(second, mux):
        raise ValueError("the history read must address another row")
    if column_of(first, bit, mux) != column_of(second, bit, mux):
        raise ValueError("both reads must use the same column")
    address_bits = (words - 1).bit_length()
    readers = (0, 1) if both_ports else (port,)
    reads = [Access(reader, address, bit) for reader in readers for address in (first, second)]
    sliced = path_cells(kit, macro, reads, mux)
    body, compiled = compiler.compile(sliced.subckts)

    ports = [net(name) for name in kit[macro].ports]
    edges = clocking.edges(3)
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
    for position in range(word_bits):
        sources.append(f"vdin0_{position} din0_{position} 0 0")
    for name in ports:
        if name.startswith("wmask0_"):
            sources.append(f"v{name} {name} 0 0")

    array = "xmacro.xbank0.xbitcell_array.xbitcell_array"
    column = column_of(second, bit, mux)
    rows = {row_of(first, mux): 1 - data, row_of(second, mux): data}
    kept = [(int(m[1]), int(m[2])) for m in (CELL.match(i.name) for i in kit["bitcell_array"].instances)
            if int(m[1]) in rows or int(m[2]) == column]
    initial = []
    for row, col in kept:
        stored = rows[row] if col == column and row in rows else (1 - data if col == column else (row + col) % 2)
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
            "s_en": f"xmacro.s_en{reader}",
            "p_en_bar": f"xmacro.p_en_bar{reader}",
            "dint": f"{sense}.dint",
            "dint_bar": f"{sense}.dint_bar",
            "dout": f"dout{reader}_{bit}",
        }

    probes = {reader: port_probes(reader) for reader in readers}
    deck = Template((flow.DECKS / "path_read.sp").read_text()).substitute(
        macro=macro, port=" and ".join(map(str, readers)), first=first, second=second, bit=bit, corner=corner,
        header=header.strip(), supply=f"{supply:g}", cells=compiled.text + sliced.text + body, cload=f"{cload:.6g}", slew=f"{clocking.slew:.6g}",
        stimulus="\n".join(sources), ports=" ".join(ports), top=sliced.top,
        loads="\n".join(f"cload{reader} dout{reader}_{bit} 0 {{cload}}" for reader in readers),
        initial="\n".join(initial),
        saves=" ".join(f"v({node})" for reader in readers for node in probes[reader].values()))
    stop = edges[-1][0] + clocking.period - clocking.high
    return PathDeck(deck, probes[port], edges, stop, sliced.devices, {reader: probes[reader] for reader in readers})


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
    timeline: dict
    before_en: bool
    dv: float


def path_reads(port: int, words: int, mux: int) -> tuple[int, int]:
    """History and measured addresses: rows 1 and 5 of column select 0 (bit 0 in physical column 0)."""
    first, second = 1 * mux, 5 * mux
    if second >= words:
        raise ValueError("the macro has too few words for the path reads")
    return first, second


def path_job(setup: Setup, slew: float, cload: float) -> tuple[runs.Job, PathDeck]:
    """Both ports read the same addresses on the same clock edges, the slower case of second review case 1,
    and each port's dout carries `cload`. One run gives the figures of both ports."""
    views = setup.views
    first, second = path_reads(0, views.words, views.mux)
    clocking = Clocking(PERIOD, HIGH, slew, measured_low=MEASURED_LOW)
    deck = path_deck(setup.kit, setup.compiler, setup.macro, setup.header, setup.corner.vdd, setup.corner.name,
                            port=0, first=first, second=second, bit=0, data=1, clocking=clocking, cload=cload,
                            words=views.words, word_bits=views.word_bits, mux=views.mux, both_ports=True)
    # a heavy load stretches the reset's fall, so its run goes on for another nanosecond
    stop = deck.edges[4][0] + 2.5e-9 + (1e-9 if cload > C_REF else 0.0)
    vectors = tuple(f"v({node})" for probes in deck.ports.values() for node in probes.values())
    point = runs.Point((PATH_TRAN.format(stop=f"{stop:.6g}"),), vectors)
    label = f"path slew {slew * 1e12:g}ps load {cload * 1e15:g}fF"
    return runs.Job(deck.text, [point], kind="path", rss_gb=PATH_RSS_GB, item=label), deck


def read_path(wave: dict, deck: PathDeck, vdd: float, port: int, slew: float, cload: float) -> PathRead:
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

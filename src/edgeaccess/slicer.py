"""Slices of the kit's macro netlist: the path deck's cut array and the stage decks' cells."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .netlist import Netlist, NetlistError, parse

CUT = "__cut"
CELL = re.compile(r"(?i)^xbit_r(\d+)_c(\d+)$")


@dataclass(frozen=True)
class Access:
    """One read: port, word address, and the bit whose column is kept."""
    port: int
    address: int
    bit: int


def row_of(address: int, mux: int) -> int:
    return address // mux


def column_of(address: int, bit: int, mux: int) -> int:
    # OpenRAM interleaves the words of a row: bit b of column select s sits in physical column b*mux + s
    return bit * mux + address % mux


def _cut(kit: Netlist, name: str, keep) -> str:
    subckt = kit[name]
    kept = [instance.text for instance in subckt.instances if keep(instance)]
    if not kept:
        raise NetlistError(f"cutting {name} left no instance")
    header = re.sub(rf"(?i)^(\.subckt\s+){re.escape(subckt.name)}\b", rf"\g<1>{subckt.name}{CUT}", subckt.header)
    return "\n".join([header, *kept, f".ENDS {subckt.name}{CUT}"]) + "\n"


def _retarget(kit: Netlist, name: str, targets: set[str]) -> str:
    """A copy of `name` under the cut name whose instances of `targets` point at their cut copies."""
    subckt = kit[name]
    lines = [re.sub(rf"(?i)^(\.subckt\s+){re.escape(subckt.name)}\b", rf"\g<1>{subckt.name}{CUT}", subckt.header)]
    for instance in subckt.instances:
        if instance.reference.lower() in targets:
            lines.append(re.sub(rf"(?i)\s{re.escape(instance.reference)}(\s|$)", f" {instance.reference}{CUT}\\1", instance.text, count=1))
        else:
            lines.append(instance.text)
    lines.append(f".ENDS {subckt.name}{CUT}")
    return "\n".join(lines) + "\n"


def _parents(kit: Netlist, top: str, name: str) -> list[str]:
    """Subcircuits on the way from `top` down to `name`, top first."""
    for path in _paths(kit, top, name.lower()):
        return path
    raise NetlistError(f"{top} does not reach {name}")


def _paths(kit, current, goal, trail=()):
    trail = trail + (kit[current].name,)
    for instance in kit[current].instances:
        if instance.reference.lower() == goal:
            yield list(trail)
        elif instance.reference in kit:
            yield from _paths(kit, instance.reference, goal, trail)


@dataclass
class Sliced:
    text: str
    top: str
    subckts: list[str]
    cells: int
    devices: int


def path_cells(kit: Netlist, macro: str, reads: list[Access], mux: int) -> Sliced:
    """The macro with its array cut to the rows and columns that the reads address.

    The rows keep every cell, the columns every cell, and both replica columns stay whole because they carry
    the replica bitlines and load every wordline. Dummy rows keep their cells on the kept columns.
    """
    rows = {row_of(read.address, mux) for read in reads}
    columns = {column_of(read.address, read.bit, mux) for read in reads}

    def array_cell(instance):
        match = CELL.match(instance.name)
        if not match:
            raise NetlistError(f"bitcell_array: unexpected instance {instance.name}")
        return int(match[1]) in rows or int(match[2]) in columns

    def dummy_cell(instance):
        match = CELL.match(instance.name)
        if not match:
            raise NetlistError(f"dummy_array: unexpected instance {instance.name}")
        return int(match[2]) in columns

    def idle_replica_cell(instance):
        # Xrbc_<n> sits on array row n-2; Xrbc_1 and the last one sit on the replica wordlines
        match = re.fullmatch(r"(?i)xrbc_(\d+)", instance.name)
        if not match:
            raise NetlistError(f"replica column: unexpected instance {instance.name}")
        position = int(match[1])
        return position == 1 or position == len(kit["replica_column"].instances) or position - 2 in rows

    ports = {read.port for read in reads}
    cuts = {"bitcell_array": array_cell, "dummy_array": dummy_cell}
    if ports == {0}:
        cuts["replica_column_0"] = idle_replica_cell
    elif ports == {1}:
        cuts["replica_column"] = idle_replica_cell
    texts, cut_names = [], set()
    for name, keep in cuts.items():
        texts.append(_cut(kit, name, keep))
        cut_names.add(name)

    chain = []
    for name in cuts:
        for parent in _parents(kit, macro, name):
            if parent not in chain:
                chain.append(parent)
    for parent in reversed(chain):
        texts.append(_retarget(kit, parent, {name.lower() for name in cut_names}))
        cut_names.add(parent)

    others = [name for name in kit.closure(macro) if name not in cut_names]
    cells = sum(1 for instance in kit["bitcell_array"].instances if array_cell(instance))
    text = "".join(texts)
    whole = parse(text + "".join(kit.text(name) for name in others), "path deck")
    devices = sum(whole.devices(f"{kit[macro].name}{CUT}").values())
    return Sliced(text, f"{kit[macro].name}{CUT}", others, cells, devices)


# Path deck

DECKS = Path(__file__).parent / "decks"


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
    deck = Template((DECKS / "path_read.sp").read_text()).substitute(
        macro=macro, port=" and ".join(map(str, readers)), first=first, second=second, bit=bit, corner=corner,
        header=header.strip(), supply=f"{supply:g}", cells=compiled.text + sliced.text + body, cload=f"{cload:.6g}", slew=f"{clocking.slew:.6g}",
        stimulus="\n".join(sources), ports=" ".join(ports), top=sliced.top,
        loads="\n".join(f"cload{reader} dout{reader}_{bit} 0 {{cload}}" for reader in readers),
        initial="\n".join(initial),
        saves=" ".join(f"v({node})" for reader in readers for node in probes[reader].values()))
    stop = edges[-1][0] + clocking.period - clocking.high
    return PathDeck(deck, probes[port], edges, stop, sliced.devices, {reader: probes[reader] for reader in readers})


# Sense stage deck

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
    cut = _cut(kit, "bitcell_array", lambda instance: int(CELL.match(instance.name)[2]) == column)
    extra = cut.replace("bitcell_array" + CUT, "stage_column")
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
    text = Template((DECKS / "sense_column.sp").read_text()).substitute(
        macro=macro, port=port, column=column, first=first_row, second=second_row, data=data, corner=corner,
        header=header.strip(), supply=f"{supply:g}", cells=compiled.text + body + extra, cload=f"{cload:.6g}", tdelay=f"{tdelay:.6g}",
        wl_ramp=f"{wl_ramp:.6g}", en_ramp=f"{en_ramp:.6g}", instances="\n".join(instances),
        initial="\n".join(initial), saves=" ".join(f"v({node})" for node in probes.values()))
    windows = {"read": 3.9e-9, "reset": 6.2e-9, "stop": 8.6e-9, "width": width}
    return StageDeck(text, probes, windows)

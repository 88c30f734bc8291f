"""Cuts of the kit's macro netlist: the path deck's array and the stage deck's column."""

from __future__ import annotations

import re
from dataclasses import dataclass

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


def cut(kit: Netlist, name: str, keep) -> str:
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
        texts.append(cut(kit, name, keep))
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


def whole_macro(kit: Netlist, macro: str) -> Sliced:
    """The macro as the kit gives it, in the form of a cut that keeps everything."""
    cells = sum(1 for instance in kit["bitcell_array"].instances if CELL.match(instance.name))
    devices = sum(kit.devices(macro).values())
    return Sliced("", kit[macro].name, kit.closure(macro), cells, devices)


def split_net(text: str, subckt: str, instance: str, net: str, new: str) -> str:
    """`instance` inside `subckt` takes `new` in place of `net`, and both nets become the last ports of `subckt`,
    so that the deck can drive `new` itself and still watch `net`."""
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines)
                   if re.match(rf"(?i)^\.subckt\s+{re.escape(subckt)}\s", line)), None)
    if header is None:
        raise NetlistError(f"no subcircuit {subckt} to split {net} in")
    lines[header] += f" {net} {new}"
    for index in range(header + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].lower() == instance.lower():
            if net not in words[1:]:
                raise NetlistError(f"{instance} in {subckt} has no net {net}")
            lines[index] = " ".join(word if position == 0 or word != net else new
                                    for position, word in enumerate(words))
            return "\n".join(lines) + "\n"
    raise NetlistError(f"{subckt} has no instance {instance}")

"""Reader for the kit's macro SPICE (OpenRAM style)."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list[str]
    reference: str
    params: dict[str, str]
    line: int
    text: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: dict[str, str]
    line: int
    instances: list[Instance] = field(default_factory=list)
    header: str = ""

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name.lower() == name.lower():
                return instance
        raise NetlistError(f"{self.name} has no instance {name}")


@dataclass
class Netlist:
    source: str
    subckts: dict[str, Subckt]

    def __getitem__(self, name: str) -> Subckt:
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise NetlistError(f"{self.source}: no subcircuit {name}") from None

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.subckts

    def text(self, name: str, card=None) -> str:
        """The subcircuit as SPICE, each card as the kit wrote it unless `card(instance)` gives another."""
        subckt = self[name]
        lines = [subckt.header]
        for instance in subckt.instances:
            lines.append((card(instance) if card else None) or instance.text)
        lines.append(f".ENDS {subckt.name}")
        return "\n".join(lines) + "\n"

    def closure(self, name: str) -> list[str]:
        """Every subcircuit of this netlist that `name` reaches, leaves first."""
        order: list[str] = []

        def visit(current: str) -> None:
            if current.lower() in (entry.lower() for entry in order):
                return
            for instance in self[current].instances:
                if instance.reference in self:
                    visit(instance.reference)
            order.append(self[current].name)

        visit(name)
        return order

    def devices(self, name: str) -> dict[str, int]:
        """Count of leaf devices (references outside this netlist) below `name`, flattened."""
        memo: dict[str, dict[str, int]] = {}

        def walk(current: str) -> dict[str, int]:
            key = current.lower()
            if key in memo:
                return memo[key]
            total: dict[str, int] = {}
            for instance in self[current].instances:
                if instance.reference in self:
                    for device, count in walk(instance.reference).items():
                        total[device] = total.get(device, 0) + count
                else:
                    total[instance.reference] = total.get(instance.reference, 0) + 1
            memo[key] = total
            return total

        return walk(name)


_PARAM = re.compile(r"([A-Za-z_][\w]*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def _split_params(words: str) -> tuple[list[str], dict[str, str]]:
    """Positional words, then name=value pairs (spaces around '=' allowed)."""
    match = re.search(r"\s[A-Za-z_]\w*\s*=", " " + words)
    if not match:
        return words.split(), {}
    cut = max(match.start() - 1, 0)
    head, tail = words[:cut], words[cut:]
    params = {match[1].lower(): match[2] for match in _PARAM.finditer(tail)}
    if _PARAM.sub("", tail).strip():
        raise ValueError(f"cannot read parameters '{tail.strip()}'")
    return head.split(), params


def _logical_lines(text: str, source: str):
    """Cards with '+' continuations joined, as (first line number, text). Comments and blank lines are dropped."""
    card, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is None:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            card += " " + stripped[1:].strip()
            continue
        if card is not None:
            yield start, card
        card, start = stripped, number
    if card is not None:
        yield start, card


def parse(text: str, source: str = "<netlist>") -> Netlist:
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for number, card in _logical_lines(text, source):
        word = card.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .SUBCKT inside {current.name}")
            try:
                names, params = _split_params(card.split(None, 1)[1] if len(card.split()) > 1 else "")
            except ValueError as error:
                raise NetlistError(f"{source}:{number}: {error}") from None
            if not names:
                raise NetlistError(f"{source}:{number}: .SUBCKT without a name")
            current = Subckt(names[0], names[1:], params, number, header=card)
            if current.name.lower() in subckts:
                raise NetlistError(f"{source}:{number}: subcircuit {current.name} defined twice")
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ENDS without .SUBCKT")
            subckts[current.name.lower()] = current
            current = None
        elif word[0] == "x":
            if current is None:
                raise NetlistError(f"{source}:{number}: instance outside a subcircuit: {card[:80]}")
            try:
                words, params = _split_params(card)
            except ValueError as error:
                raise NetlistError(f"{source}:{number}: {error}") from None
            if len(words) < 2:
                raise NetlistError(f"{source}:{number}: instance without a subcircuit: {card[:80]}")
            current.instances.append(Instance(words[0], words[1:-1], words[-1], params, number, card))
        elif word == ".end":
            break
        else:
            raise NetlistError(f"{source}:{number}: unknown card '{card[:80]}'")
    if current is not None:
        raise NetlistError(f"{source}:{current.line}: .SUBCKT {current.name} has no .ENDS")
    if not subckts:
        raise NetlistError(f"{source}: no subcircuit found")
    return Netlist(source, subckts)


def read(path: str | Path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise NetlistError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None
    return parse(text, str(path))

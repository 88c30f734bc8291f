"""Compiled device cards: one model set and one M card per device geometry in place of the kit's subcircuits.

The kit wraps every transistor in a subcircuit that carries all its binned model cards, so ngspice builds a
private copy of the models for each instance (about 1 MB and several ms a FET). Here each distinct geometry gets
its own subcircuit whose model cards sit at the top level, with the kit's own cards and expressions renamed but
not evaluated, so ngspice computes every value as it would for the kit's subcircuit. Equality is shown by
simulation in the tests, not assumed.
"""

from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import netlist as netlist_module

SCALE = 1e-6


class DeviceError(ValueError):
    pass


@dataclass
class Model:
    name: str
    kind: str
    params: list[tuple[str, str]]


@dataclass
class Device:
    name: str
    ports: list[str]
    params: list[tuple[str, str]]
    card: str
    models: list[Model] = field(default_factory=list)


# Model library text

def _join(lines):
    card = None
    for raw in lines:
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s\$\s.*$", "", stripped)
        if stripped.startswith("+"):
            if card is not None:
                card += " " + stripped[1:].strip()
            continue
        if card is not None:
            yield card
        card = stripped
    if card is not None:
        yield card


def _words(card):
    return [word.strip("\"'") for word in card.split()]


def expand(text: str, base: Path, seen: tuple = ()) -> list[str]:
    """Cards of a deck or header with every .include and .lib section written out."""
    cards = []
    for card in _join(text.splitlines()):
        words = _words(card)
        head = words[0].lower()
        if head in (".include", ".inc") and len(words) > 1:
            path = _resolve(words[1], base)
            cards += expand(path.read_text(errors="replace"), path.parent, seen + (path,))
        elif head == ".lib" and len(words) > 2:
            path = _resolve(words[1], base)
            cards += expand(_section(path, words[2]), path.parent, seen + (path,))
        else:
            cards.append(card)
    return cards


def _resolve(name: str, base: Path) -> Path:
    path = Path(os.path.expandvars(name))
    if not path.is_absolute():
        path = base / path
    if not path.is_file():
        raise DeviceError(f"model file {path} not found")
    return path


def _section(path: Path, name: str) -> str:
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\b", path.read_text(errors="replace"))
    if not match:
        raise DeviceError(f"{path} has no section {name}")
    return match[1]


_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def _pairs(text):
    return [(name.lower(), value) for name, value in _PAIR.findall(text)]


def library(cards: list[str], wanted: set[str]) -> dict[str, Device]:
    """The kit's definitions of the device subcircuits named in `wanted` (lower case). The first one wins."""
    devices: dict[str, Device] = {}
    current = None
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            current = None
            if name in wanted and name not in devices:
                ports = [word for word in words[2:] if "=" not in word]
                rest = card.split(None, 2 + len(ports))[-1] if "=" in card else ""
                current = Device(words[1], ports, _pairs(rest), "")
        elif head == ".ends":
            if current is not None:
                if not current.card:
                    raise DeviceError(f"device {current.name} has no transistor card")
                devices[current.name.lower()] = current
            current = None
        elif current is None:
            continue
        elif head == ".param":
            current.params += _pairs(card[len(words[0]):])
        elif head == ".model":
            current.models.append(Model(words[1], words[2].lower(), _pairs(" ".join(words[3:]))))
        elif head[0] == "m":
            if current.card:
                raise DeviceError(f"device {current.name} has more than one transistor card")
            current.card = card
        else:
            raise DeviceError(f"device {current.name}: unexpected card '{card[:60]}'")
    missing = wanted - set(devices)
    if missing:
        raise DeviceError(f"the model library defines no {', '.join(sorted(missing))}")
    return devices


# Geometry

def _number(text: str) -> float | None:
    text = text.strip("{}' ")
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        return None
    suffix = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    unit = match[2]
    for key in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if unit.startswith(key):
            return float(match[1]) * suffix[key]
    return float(match[1]) if not unit else None


def _rename(text: str, names: dict[str, str]) -> str:
    if not names:
        return text
    pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, sorted(names, key=len, reverse=True))) + r")(?![\w(])", re.I)
    return pattern.sub(lambda match: names[match[1].lower()], text)


def _in_braces(text: str, names: dict[str, str]) -> str:
    return re.sub(r"\{[^}]*\}", lambda match: _rename(match[0], names), text)


def _bins(device: Device, length: float, width: float) -> list[Model]:
    """The bins whose range holds the geometry, with a margin; ngspice still chooses among them."""
    chosen = []
    for model in device.models:
        bounds = dict(model.params)
        limits = [_number(bounds.get(key, "")) for key in ("lmin", "lmax", "wmin", "wmax")]
        if None in limits:
            chosen.append(model)
            continue
        lmin, lmax, wmin, wmax = limits
        slack = 1e-3
        if lmin * (1 - slack) <= length <= lmax * (1 + slack) and wmin * (1 - slack) <= width <= wmax * (1 + slack):
            chosen.append(model)
    return chosen or list(device.models)


@dataclass
class Compiled:
    text: str
    names: dict[tuple, str]
    devices: int


def geometry(reference: str, params: dict[str, str]) -> tuple:
    return (reference.lower(), tuple(sorted((key.lower(), value.lower()) for key, value in params.items())))


def compile_geometries(devices: dict[str, Device], geometries: list[tuple]) -> Compiled:
    """Model cards and one subcircuit per geometry, named cg<n>_<digest>."""
    blocks, names = ["* compiled device geometries"], {}
    for key in sorted(set(geometries)):
        reference, given = key
        device = devices[reference]
        tag = "cg" + hashlib.sha256(repr(key).encode()).hexdigest()[:10]
        names[key] = tag
        given = dict(given)
        multiplier = given.pop("m", None)
        declared = [name for name, _ in device.params]
        unknown = set(given) - set(declared)
        if unknown:
            raise DeviceError(f"{device.name} takes no parameter {', '.join(sorted(unknown))}")
        mapping = {name: f"{tag}_{name}" for name in declared}

        values = dict(device.params) | given
        lines = [f".param {mapping[name]} = {_rename(value, mapping) if value.startswith('{') else value}"
                 for name, value in ((name, values[name]) for name in declared)]
        length = _number(values.get("l", "1"))
        width = _number(values.get("w", "1"))
        if length is None or width is None:
            raise DeviceError(f"{device.name}: geometry {given} is not numeric")

        models = _bins(device, length * SCALE, width * SCALE)
        base_names = {model.name.rsplit(".", 1)[0].lower() for model in device.models}
        model_map = {name: f"{tag}_{name}" for name in base_names}
        for model in models:
            stem, _, suffix = model.name.rpartition(".")
            name = f"{tag}_{stem}.{suffix}" if stem else f"{tag}_{model.name}"
            body = " ".join(f"{key}={_in_braces(value, mapping)}" for key, value in model.params)
            lines.append(f".model {name} {model.kind} {body}")

        words = device.card.split()
        instance_name, nodes, model_name = words[0], words[1:5], words[5]
        rest = device.card.split(None, 6)[6] if len(words) > 6 else ""
        rest = " ".join(f"{key}={_in_braces(value, mapping)}" for key, value in _pairs(rest))
        card_model = model_map.get(model_name.lower(), f"{tag}_{model_name}")
        extra = f" m={multiplier}" if multiplier is not None else ""
        lines += [f".subckt {tag} {' '.join(device.ports)}",
                  f"{instance_name} {' '.join(nodes)} {card_model} {rest}{extra}",
                  f".ends {tag}"]
        blocks.append("\n".join(lines))
    return Compiled("\n".join(blocks) + "\n", names, len(names))


class Compiler:
    """Turns kit subcircuits into compiled text, given the model cards that the header loads."""

    def __init__(self, header_text: str, base: Path, kit: netlist_module.Netlist):
        self.kit = kit
        self.cards = expand(header_text, base)
        self.defined = {card.split()[1].lower() for card in self.cards if card.split()[0].lower() == ".subckt"}

    def is_device(self, reference: str) -> bool:
        return reference not in self.kit and reference.lower() in self.defined

    def compile(self, subckts: list[str]) -> tuple[str, Compiled]:
        """The named subcircuits of the kit netlist with compiled devices, and the device block they need."""
        instances = [instance for name in subckts for instance in self.kit[name].instances if self.is_device(instance.reference)]
        geometries = [geometry(instance.reference, instance.params) for instance in instances]
        devices = library(self.cards, {key[0] for key in geometries})
        compiled = compile_geometries(devices, geometries)

        def card(instance):
            if not self.is_device(instance.reference):
                return None
            tag = compiled.names[geometry(instance.reference, instance.params)]
            return " ".join([instance.name, *instance.nodes, tag])

        return "".join(self.kit.text(name, card) for name in subckts), compiled

"""Liberty syntax, library header, PVT corners and operating conditions."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator, NamedTuple


class LibertyError(ValueError):
    pass


class HeaderError(LibertyError):
    pass


class ConditionsError(ValueError):
    pass


# Liberty syntax

@dataclass
class Attribute:
    name: str
    value: str
    line: int


@dataclass
class Complex:
    name: str
    args: tuple[str, ...]
    line: int


@dataclass
class Group:
    kind: str
    args: tuple[str, ...]
    line: int
    body: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attributes(self, name: str) -> list[Attribute]:
        return [item for item in self.body if isinstance(item, Attribute) and item.name == name]

    def attribute(self, name: str) -> str | None:
        found = self.attributes(name)
        if len(found) > 1:
            raise LibertyError(f"line {found[1].line}: {name} given twice in {self.kind}({self.name})")
        return found[0].value if found else None

    def complexes(self, name: str) -> list[Complex]:
        return [item for item in self.body if isinstance(item, Complex) and item.name == name]

    def groups(self, kind: str | None = None) -> list[Group]:
        return [item for item in self.body
                if isinstance(item, Group) and (kind is None or item.kind == kind)]


_PUNCTUATION = set("(){}:;,")


class _Token(NamedTuple):
    kind: str  # "word", "string" or the punctuation character
    text: str
    line: int


def _tokens(text: str) -> Iterator[_Token]:
    position = 0
    line = 1
    length = len(text)
    while position < length:
        char = text[position]

        # blanks, continuations and comments
        if char == "\n":
            line += 1
            position += 1
            continue
        if char.isspace() or char == "\\":
            position += 1
            continue
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"line {line}: comment never closed")
            line += text.count("\n", position, end)
            position = end + 2
            continue
        if text.startswith("//", position):
            end = text.find("\n", position)
            position = length if end < 0 else end
            continue

        if char == '"':
            end = text.find('"', position + 1)
            if end < 0:
                raise LibertyError(f"line {line}: string never closed")
            body = text[position + 1:end]
            yield _Token("string", body.replace("\\\n", " "), line)
            line += body.count("\n")
            position = end + 1
            continue

        if char in _PUNCTUATION:
            yield _Token(char, char, line)
            position += 1
            continue

        # A bracketed bit range such as dout0[31:0] is part of the word, colon included.
        start = position
        while position < length:
            char = text[position]
            if char == "[":
                end = text.find("]", position)
                if end < 0:
                    raise LibertyError(f"line {line}: '[' never closed")
                position = end + 1
            elif char.isspace() or char in _PUNCTUATION or char in '"\\':
                break
            else:
                position += 1
        yield _Token("word", text[start:position], line)


class _Parser:
    def __init__(self, text: str, stop_at_cell: bool):
        self.tokens = _tokens(text)
        self.stop_at_cell = stop_at_cell
        self.current = next(self.tokens, None)

    def advance(self) -> _Token:
        token = self.current
        if token is None:
            raise LibertyError("unexpected end of file")
        self.current = next(self.tokens, None)
        return token

    def expect(self, kind: str, context: str) -> _Token:
        token = self.current
        if token is None:
            raise LibertyError(f"{context}: expected '{kind}' but the file ended")
        if token.kind != kind:
            raise LibertyError(f"line {token.line}: {context}: expected '{kind}', found '{token.text}'")
        return self.advance()

    def arguments(self, context: str) -> tuple[str, ...]:
        self.expect("(", context)
        args: list[str] = []
        while True:
            token = self.advance()
            if token.kind == ")":
                return tuple(args)
            if token.kind == ",":
                continue
            if token.kind not in ("word", "string"):
                raise LibertyError(f"line {token.line}: {context}: unexpected '{token.text}' in arguments")
            args.append(token.text)

    def library(self) -> Group:
        head = self.expect("word", "file start")
        if head.text != "library":
            raise LibertyError(f"line {head.line}: expected 'library', found '{head.text}'")
        group = Group("library", self.arguments("library"), head.line)
        self.expect("{", "library")
        stopped = self.statements(group, depth=1)
        if not stopped and self.current is not None:
            raise LibertyError(f"line {self.current.line}: text after the library group")
        return group

    def statements(self, group: Group, depth: int) -> bool:
        """Fill group up to its closing brace; True if parsing stopped at the first cell."""
        while True:
            token = self.current
            if token is None:
                raise LibertyError(f"{group.kind}({group.name}) from line {group.line} never closed")
            if token.kind == "}":
                self.advance()
                return False
            name = self.expect("word", f"{group.kind}({group.name})")
            if self.current is not None and self.current.kind == ":":
                self.advance()
                value = self.current
                if value is None or value.kind not in ("word", "string"):
                    raise LibertyError(f"line {name.line}: {name.text}: missing value")
                self.advance()
                self.expect(";", name.text)
                group.body.append(Attribute(name.text, value.text, name.line))
                continue
            if name.text == "cell" and depth == 1 and self.stop_at_cell:
                return True
            args = self.arguments(name.text)
            if self.current is not None and self.current.kind == "{":
                self.advance()
                child = Group(name.text, args, name.line)
                self.statements(child, depth + 1)
                group.body.append(child)
            else:
                self.expect(";", name.text)
                group.body.append(Complex(name.text, args, name.line))


def parse_liberty(text: str, stop_at_cell: bool = False) -> Group:
    """Parse Liberty text into its library group, optionally only up to the first cell."""
    return _Parser(text, stop_at_cell).library()


# units

class Unit(NamedTuple):
    value: float
    symbol: str

    @property
    def si(self) -> float:
        for base in _BASES:
            if self.symbol.lower().endswith(base.lower()):
                prefix = self.symbol[:-len(base)]
                if prefix in _PREFIXES:
                    return self.value * _PREFIXES[prefix]
        raise HeaderError(f"'{self.symbol}' is not a unit")

    @property
    def text(self) -> str:
        return f"{self.value:g}{self.symbol}"


_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "K": 1e3}
_BASES = ("ohm", "s", "V", "A", "W", "F")
_UNIT_PATTERN = re.compile(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*")

# The values that Liberty allows for each unit attribute, spelt as Liberty spells them
LIBERTY_UNITS = {
    "time_unit": ("1ps", "10ps", "100ps", "1ns"),
    "voltage_unit": ("1mV", "10mV", "100mV", "1V"),
    "current_unit": ("1uA", "10uA", "100uA", "1mA", "10mA", "100mA", "1A"),
    "resistance_unit": ("1mohm", "1ohm", "10ohm", "100ohm", "1kohm"),
    "pulling_resistance_unit": ("1mohm", "1ohm", "10ohm", "100ohm", "1kohm"),
    "leakage_power_unit": ("1mW", "100uW", "10uW", "1uW", "100nW", "10nW", "1nW", "100pW", "10pW", "1pW"),
}
CAPACITIVE_LOAD_VALUES = (1.0, 10.0, 100.0)
CAPACITIVE_LOAD_SYMBOLS = ("ff", "pf")


def parse_unit(text: str, base: str, name: str) -> Unit:
    match = _UNIT_PATTERN.fullmatch(text)
    if match is None:
        raise HeaderError(f"{name}: '{text}' is not a unit")
    value = float(match.group(1))
    symbol = match.group(2)
    prefix = symbol[:-len(base)]
    if not symbol.lower().endswith(base.lower()) or prefix not in _PREFIXES:
        raise HeaderError(f"{name}: '{text}' is not a unit of {base}")
    if not (math.isfinite(value) and value > 0):
        raise HeaderError(f"{name}: '{text}' must be positive")
    return Unit(value, symbol)


def liberty_unit(text: str, name: str) -> Unit:
    """A unit attribute of the header, which must be one of the values Liberty lists for it."""
    allowed = LIBERTY_UNITS[name]
    if text.strip() not in allowed:
        raise HeaderError(f"{name}: '{text}' is not a Liberty unit ({', '.join(allowed)})")
    return parse_unit(text, _UNITS[name], name)


def capacitive_load_unit(value: str, symbol: str) -> Unit:
    """capacitive_load_unit (value, ff|pf). The kit writes pF and 1.000000, which Liberty readers accept."""
    text = f"({value}, {symbol})"
    try:
        number = float(value)
    except ValueError:
        raise HeaderError(f"capacitive_load_unit: '{value}' in {text} is not a number") from None
    if number not in CAPACITIVE_LOAD_VALUES or symbol.lower() not in CAPACITIVE_LOAD_SYMBOLS:
        raise HeaderError(f"capacitive_load_unit: {text} is not a Liberty unit (1, 10 or 100 of ff or pf)")
    return Unit(number, symbol)


# header

_UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "resistance_unit": "ohm",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "W",
}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


@dataclass(frozen=True)
class Header:
    time_unit: Unit
    voltage_unit: Unit
    current_unit: Unit
    resistance_unit: Unit
    pulling_resistance_unit: Unit
    leakage_power_unit: Unit
    capacitive_load_unit: Unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    default_max_transition: float
    slew_derate_from_library: float | None = None

    def __post_init__(self):
        for name in THRESHOLDS:
            value = getattr(self, name)
            if not (math.isfinite(value) and 0.0 <= value <= 100.0):
                raise HeaderError(f"{name}: {value} is outside 0 to 100")
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
            upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
            if lower >= upper:
                raise HeaderError(f"slew_lower_threshold_pct_{edge}: {lower} is not below "
                                  f"slew_upper_threshold_pct_{edge} {upper}")
        if not (math.isfinite(self.default_max_transition) and self.default_max_transition > 0):
            raise HeaderError(f"default_max_transition: {self.default_max_transition} must be positive")
        derate = self.slew_derate_from_library
        if derate is not None and not (math.isfinite(derate) and 0.0 < derate <= 1.0):
            raise HeaderError(f"slew_derate_from_library: {derate} is outside (0, 1]")

    def seconds(self, value: float) -> float:
        return value * self.time_unit.si

    def from_seconds(self, seconds: float) -> float:
        return seconds / self.time_unit.si

    def farads(self, value: float) -> float:
        return value * self.capacitive_load_unit.si

    def from_farads(self, farads: float) -> float:
        return farads / self.capacitive_load_unit.si


def _number(group: Group, name: str) -> float | None:
    try:
        text = group.attribute(name)
    except LibertyError as error:
        raise HeaderError(str(error)) from None
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise HeaderError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise HeaderError(f"{name}: '{text}' is not a finite number")
    return value


def _required(group: Group, name: str) -> float:
    value = _number(group, name)
    if value is None:
        raise HeaderError(f"{name}: missing from the library header")
    return value


def header_from_group(library: Group) -> Header:
    """Header of a parsed library, using only library-level statements ahead of the first cell."""
    head = Group(library.kind, library.args, library.line)
    for item in library.body:
        if isinstance(item, Group) and item.kind == "cell":
            break
        head.body.append(item)

    values: dict[str, object] = {}
    for name in _UNITS:
        try:
            text = head.attribute(name)
        except LibertyError as error:
            raise HeaderError(str(error)) from None
        if text is None:
            raise HeaderError(f"{name}: missing from the library header")
        values[name] = liberty_unit(text, name)

    loads = head.complexes("capacitive_load_unit")
    if not loads:
        raise HeaderError("capacitive_load_unit: missing from the library header")
    if len(loads) > 1:
        raise HeaderError(f"line {loads[1].line}: capacitive_load_unit given twice")
    if len(loads[0].args) != 2:
        raise HeaderError(f"capacitive_load_unit: expected (value, unit), found {loads[0].args}")
    values["capacitive_load_unit"] = capacitive_load_unit(*loads[0].args)

    for name in THRESHOLDS + ("default_max_transition",):
        values[name] = _required(head, name)
    values["slew_derate_from_library"] = _number(head, "slew_derate_from_library")
    return Header(**values)


def read_text(path: str | Path, what: str = "file") -> str:
    """A text file of the kit or of ours, with its name in every error."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise LibertyError(f"{path}: the {what} does not exist") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the {what}: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(f"{path}: line {line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None


def read_header(path: str | Path) -> Header:
    try:
        text = read_text(path, "library")
    except LibertyError as error:
        raise HeaderError(str(error)) from None
    try:
        library = parse_liberty(text, stop_at_cell=True)
        return header_from_group(library)
    except HeaderError as error:
        raise HeaderError(f"{path}: {error}") from None
    except LibertyError as error:
        raise HeaderError(f"{path}: header does not parse: {error}") from None


# corners

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_CORNER_PATTERN = re.compile(r"(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9]+)v([0-9]{2})")


def corner_name(process: str, vdd: float, temp: int) -> str:
    if process not in PROCESSES:
        raise ValueError(f"process '{process}' is not one of {', '.join(PROCESSES)}")
    if temp != int(temp):
        raise ValueError(f"temperature {temp} is not a whole number of degrees")
    hundredths = round(vdd * 100)
    if not (vdd > 0 and math.isclose(hundredths / 100, vdd, rel_tol=0, abs_tol=1e-9)):
        raise ValueError(f"supply {vdd} V is not a positive multiple of 10 mV")
    temp_text = f"n{-int(temp):02d}" if temp < 0 else f"{int(temp):03d}"
    return f"{process}_{temp_text}C_{hundredths // 100}v{hundredths % 100:02d}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int

    def __post_init__(self):
        expected = corner_name(self.process, self.vdd, self.temp)
        if self.name != expected:
            raise ValueError(f"corner name '{self.name}' does not match its PVT, which is named '{expected}'")

    @classmethod
    def parse(cls, name: str) -> Corner:
        match = _CORNER_PATTERN.fullmatch(name)
        if match is None:
            raise ValueError(f"'{name}' is not a corner name such as tt_025C_1v80 or ss_n40C_1v95")
        process, negative, degrees, volts, hundredths = match.groups()
        temp = -int(degrees) if negative else int(degrees)
        vdd = int(volts + hundredths) / 100
        corner = cls.make(process, vdd, temp)
        if corner.name != name:
            raise ValueError(f"'{name}' is not written the kit way, which is '{corner.name}'")
        return corner

    @classmethod
    def make(cls, process: str, vdd: float, temp: int) -> Corner:
        return cls(corner_name(process, vdd, temp), process, vdd, int(temp))


# operating conditions

# Tree types that Liberty allows in operating_conditions
TREE_TYPES = ("best_case_tree", "balanced_tree", "worst_case_tree")
# The supply and ground names of the macro's own pg_pins
SUPPLY, GROUND = "VCCD1", "VSSD1"


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    voltage_map: tuple[tuple[str, float], ...]
    tree_type: str | None = None


@dataclass(frozen=True)
class ShippedConditions:
    """What a kit library states of its PVT: its default operating conditions, whose process its nom_process
    must equal."""
    process: float
    voltage: float
    temperature: float
    tree_type: str | None


def _optional(path, group: Group, name: str) -> str | None:
    try:
        return group.attribute(name)
    except LibertyError as error:
        raise ConditionsError(f"{path}: {error}") from None


def _stated(path, group: Group, name: str, where: str) -> str:
    text = _optional(path, group, name)
    if text is None:
        raise ConditionsError(f"{path}: {where} states no {name}")
    return text


def _stated_number(path, group: Group, name: str, where: str) -> float:
    text = _stated(path, group, name, where)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ConditionsError(f"{path}: {name} in {where} is '{text}', not a number")
    return value


def shipped_conditions(path: str | Path) -> ShippedConditions:
    """The header values of a kit library that a written library carries: each must be stated, none is
    defaulted."""
    try:
        library = parse_liberty(read_text(path, "library"), stop_at_cell=True)
    except LibertyError as error:
        raise ConditionsError(str(error)) from None

    # the table model
    model = _stated(path, library, "delay_model", "the library header")
    if model != "table_lookup":
        raise ConditionsError(f"{path}: delay_model is '{model}', and only table_lookup is written")

    # default operating conditions
    groups = library.groups("operating_conditions")
    if not groups:
        raise ConditionsError(f"{path}: no operating_conditions in the library header")
    chosen = _optional(path, library, "default_operating_conditions")
    if chosen is not None:
        groups = [group for group in groups if group.name == chosen]
        if len(groups) != 1:
            raise ConditionsError(f"{path}: default_operating_conditions '{chosen}' is defined {len(groups)} times")
    elif len(groups) > 1:
        raise ConditionsError(f"{path}: several operating_conditions and no default_operating_conditions")
    group = groups[0]
    where = f"operating_conditions ({group.name})"
    values = {name: _stated_number(path, group, name, where) for name in ("process", "voltage", "temperature")}
    tree_type = _optional(path, group, "tree_type")
    if tree_type is not None and tree_type not in TREE_TYPES:
        raise ConditionsError(f"{path}: {where} tree_type is '{tree_type}', not one of {', '.join(TREE_TYPES)}")

    # nominal process
    # Only the process is taken from nom_*. The kit's libraries at 1.7 V, 1.9 V, 0 C and 100 C keep nom_voltage 1.8,
    # nom_temperature 25 and a 1.8-V voltage_map beside their own operating conditions, so we write the nominal
    # voltage and temperature and the voltage map from the operating conditions, where our tables are measured.
    nominal = _stated_number(path, library, "nom_process", "the library header")
    if nominal != values["process"]:
        raise ConditionsError(f"{path}: nom_process {nominal:g} differs from {where} process {values['process']:g}")
    return ShippedConditions(values["process"], values["voltage"], values["temperature"], tree_type)


def operating_conditions(corner: Corner, shipped: str | Path) -> OperatingConditions:
    """The written conditions: the kit library's at the corner's PVT, whose supply and temperature must be the
    corner's."""
    found = shipped_conditions(shipped)
    if not math.isclose(found.voltage, corner.vdd, rel_tol=0, abs_tol=1e-9):
        raise ConditionsError(f"{shipped}: voltage {found.voltage:g} V differs from corner "
                              f"{corner.name} at {corner.vdd:g} V")
    if not math.isclose(found.temperature, corner.temp, rel_tol=0, abs_tol=1e-9):
        raise ConditionsError(f"{shipped}: temperature {found.temperature:g} C differs from corner "
                              f"{corner.name} at {corner.temp:g} C")
    return OperatingConditions(
        name=corner.name,
        process=found.process,
        voltage=found.voltage,
        temperature=found.temperature,
        voltage_map=((SUPPLY, found.voltage), (GROUND, 0.0)),
        tree_type=found.tree_type,
    )

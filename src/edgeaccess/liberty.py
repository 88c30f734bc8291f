"""Per-corner Liberty for one SRAM macro: macro structure, writer, reader and tool checks."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping

from edgeaccess.header import (
    THRESHOLDS, Attribute, Complex, Corner, Group, Header, LibertyError, OperatingConditions,
    header_from_group, operating_conditions, parse_liberty, read_text,
)
from edgeaccess.table import Table, TableError

NANOSECOND = 1e-9
PICOFARAD = 1e-12

TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall",
                "rising_edge", "falling_edge", "clear", "preset",
                "three_state_enable", "three_state_disable")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
CELL_FLAGS = ("interface_timing", "dont_use", "map_only", "dont_touch")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
CLOCK_CHECK_TYPES = ("minimum_period", "min_pulse_width")
INPUT_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
OUTPUT_ATTRIBUTES = ("max_capacitance",)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
RELATED_VARIABLE = "related_pin_transition"
CONSTRAINED_VARIABLE = "constrained_pin_transition"


class ToolError(RuntimeError):
    pass


# macro structure

@dataclass(frozen=True)
class BusType:
    name: str
    base_type: str
    data_type: str
    bit_width: int
    bit_from: int
    bit_to: int


@dataclass(frozen=True)
class PgPin:
    name: str
    voltage_name: str
    pg_type: str


@dataclass(frozen=True)
class MemoryAccess:
    kind: str  # memory_read or memory_write
    attributes: tuple[tuple[str, str], ...]


@dataclass(frozen=True)
class Port:
    name: str
    kind: str  # bus or pin
    direction: str
    bus_type: str | None = None
    clock: bool = False
    memory: tuple[MemoryAccess, ...] = ()
    # the shipped library's limit, in its time unit; not written, so two structures are compared without it
    max_transition: float | None = field(default=None, compare=False)


@dataclass(frozen=True)
class Memory:
    type: str
    address_width: int
    word_width: int


@dataclass(frozen=True)
class Structure:
    cell: str
    memory: Memory
    flags: tuple[tuple[str, str], ...]
    bus_types: tuple[BusType, ...]
    pg_pins: tuple[PgPin, ...]
    ports: tuple[Port, ...]

    def port(self, name: str) -> Port | None:
        for port in self.ports:
            if port.name == name:
                return port
        return None

    def bus_type(self, name: str) -> BusType:
        for bus_type in self.bus_types:
            if bus_type.name == name:
                return bus_type
        raise LibertyError(f"bus type '{name}' is not defined")


def _need(group: Group, name: str) -> str:
    value = group.attribute(name)
    if value is None:
        raise LibertyError(f"line {group.line}: {group.kind}({group.name}) has no {name}")
    return value


def _integer(group: Group, name: str) -> int:
    text = _need(group, name)
    try:
        return int(text)
    except ValueError:
        raise LibertyError(f"line {group.line}: {group.kind}({group.name}) {name} '{text}' "
                           "is not an integer") from None


def _only_cell(library: Group) -> Group:
    cells = library.groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"expected exactly one cell, found {len(cells)}")
    return cells[0]


def _port(group: Group) -> Port:
    direction = _need(group, "direction")
    if direction not in ("input", "output", "inout"):
        raise LibertyError(f"line {group.line}: {group.kind}({group.name}) direction '{direction}'")
    memory = tuple(
        MemoryAccess(access.kind, tuple((item.name, item.value) for item in access.body
                                        if isinstance(item, Attribute)))
        for access in group.body
        if isinstance(access, Group) and access.kind in ("memory_read", "memory_write"))
    return Port(
        name=group.name,
        kind=group.kind,
        direction=direction,
        bus_type=_need(group, "bus_type") if group.kind == "bus" else None,
        clock=group.attribute("clock") == "true",
        memory=memory,
        max_transition=(None if group.attribute("max_transition") is None
                        else _float(group.attribute("max_transition"), f"{group.name} max_transition")),
    )


def read_structure(path: str | Path) -> Structure:
    """Names, directions, bus types, clocks and memory groups of the single cell in a library."""
    text = read_text(path, "library")
    try:
        library = parse_liberty(text)
        cell = _only_cell(library)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None

    bus_types = tuple(
        BusType(group.name, _need(group, "base_type"), _need(group, "data_type"),
                _integer(group, "bit_width"), _integer(group, "bit_from"), _integer(group, "bit_to"))
        for group in library.groups("type"))

    memories = cell.groups("memory")
    if len(memories) != 1:
        raise LibertyError(f"{path}: cell {cell.name} has {len(memories)} memory groups")
    memory = Memory(_need(memories[0], "type"), _integer(memories[0], "address_width"),
                    _integer(memories[0], "word_width"))

    flags = tuple((name, cell.attribute(name)) for name in CELL_FLAGS if cell.attribute(name) is not None)
    pg_pins = tuple(PgPin(group.name, _need(group, "voltage_name"), _need(group, "pg_type"))
                    for group in cell.groups("pg_pin"))
    ports = tuple(_port(group) for group in cell.body
                  if isinstance(group, Group) and group.kind in ("bus", "pin"))

    structure = Structure(cell.name, memory, flags, bus_types, pg_pins, ports)
    for port in ports:
        if port.bus_type is not None:
            structure.bus_type(port.bus_type)
    return structure


def lef_area(path: str | Path, macro: str) -> float:
    """Area of a LEF macro in um^2 from its SIZE statement."""
    text = read_text(path, "LEF")
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise LibertyError(f"{path}: no MACRO {macro}")
    sizes = re.findall(r"^\s*SIZE\s+(.*?);", block.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise LibertyError(f"{path}: MACRO {macro} has {len(sizes)} SIZE statements")
    match = re.fullmatch(r"\s*(\S+)\s+BY\s+(\S+)\s*", sizes[0])
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except (AttributeError, ValueError):
        raise LibertyError(f"{path}: MACRO {macro} SIZE '{sizes[0].strip()}' does not parse") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise LibertyError(f"{path}: MACRO {macro} SIZE {width} BY {height} is not a positive area")

    # LEF coordinates resolve to 1e-3 um, so round the product to 1e-6 um^2 to drop float noise.
    return round(width * height, 6)


# arcs

@dataclass(frozen=True)
class Arc:
    bus: str
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: Mapping[str, Table]

    def __post_init__(self):
        if self.timing_type not in TIMING_TYPES:
            raise ValueError(f"arc {self.bus} from {self.related_pin}: timing_type '{self.timing_type}' "
                             "is not a delay arc")
        if self.timing_sense not in TIMING_SENSES:
            raise ValueError(f"arc {self.bus} from {self.related_pin}: timing_sense '{self.timing_sense}'")
        tables = dict(self.tables)
        if not tables:
            raise ValueError(f"arc {self.bus} from {self.related_pin} has no tables")
        for name, table in tables.items():
            if name not in TABLE_NAMES:
                raise ValueError(f"arc {self.bus} from {self.related_pin}: unknown table '{name}'")
            if not isinstance(table, Table):
                raise ValueError(f"arc {self.bus} from {self.related_pin}: {name} is not a Table")

        # OpenSTA warns about a delay table without its transition table and then has no
        # output slew for the arc, so the two must come together.
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if (delay in tables) != (transition in tables):
                raise ValueError(f"arc {self.bus} from {self.related_pin}: {delay} and {transition} "
                                 "must come together")
        object.__setattr__(self, "tables", {name: tables[name] for name in TABLE_NAMES if name in tables})

    @property
    def key(self) -> tuple[str, str, str]:
        return self.bus, self.related_pin, self.timing_type


@dataclass(frozen=True)
class Constraint:
    """Setup or hold of an input against a clock edge: tables over the related (clock) and the constrained pin
    transition, both in ns, values in ns."""
    bus: str
    related_pin: str
    timing_type: str
    tables: Mapping[str, Table]

    def __post_init__(self):
        if self.timing_type not in CONSTRAINT_TYPES:
            raise ValueError(f"constraint on {self.bus}: timing_type '{self.timing_type}' is not a constraint")
        tables = dict(self.tables)
        if not tables or set(tables) - set(CONSTRAINT_TABLES):
            raise ValueError(f"constraint on {self.bus} from {self.related_pin}: tables must be "
                             f"{' and/or '.join(CONSTRAINT_TABLES)}, not {', '.join(tables) or 'none'}")
        object.__setattr__(self, "tables", {name: tables[name] for name in CONSTRAINT_TABLES if name in tables})

    @property
    def key(self) -> tuple[str, str, str]:
        return self.bus, self.related_pin, self.timing_type


@dataclass(frozen=True)
class ClockCheck:
    """minimum_period or min_pulse_width of a clock pin (ns), written as scalar rise_constraint and fall_constraint.
    For min_pulse_width the rise constraint is the high pulse and the fall constraint the low pulse."""
    pin: str
    timing_type: str
    rise: float
    fall: float

    def __post_init__(self):
        if self.timing_type not in CLOCK_CHECK_TYPES:
            raise ValueError(f"clock check on {self.pin}: timing_type '{self.timing_type}' is not "
                             f"{' or '.join(CLOCK_CHECK_TYPES)}")
        for name in ("rise", "fall"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{self.timing_type} of {self.pin}: {name} {value} must be positive")

    @property
    def key(self) -> tuple[str, str]:
        return self.pin, self.timing_type


def _check_pins(structure: Structure, checks: list[ClockCheck], attributes: Mapping[str, Mapping[str, float]]) -> None:
    seen = set()
    for check in checks:
        port = structure.port(check.pin)
        if port is None or not port.clock:
            raise ValueError(f"{check.timing_type} on '{check.pin}', which is not a clock of cell {structure.cell}")
        if check.key in seen:
            raise ValueError(f"two {check.timing_type} checks on {check.pin}")
        seen.add(check.key)
    for name, values in attributes.items():
        port = structure.port(name)
        if port is None:
            raise ValueError(f"pin attributes on '{name}', which cell {structure.cell} does not have")
        allowed = INPUT_ATTRIBUTES if port.direction == "input" else OUTPUT_ATTRIBUTES
        for attribute, value in values.items():
            if attribute not in allowed:
                raise ValueError(f"{attribute} on {port.direction} {name}; an {port.direction} takes "
                                 f"{', '.join(allowed)}")
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{attribute} of {name} is {value}, not a capacitance")


# writer

def _number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _exact(value: float) -> str:
    text = f"{value:.12g}"
    return text if any(char in text for char in ".en") else text + ".0"


class _Scale:
    """Factors between ns/pF and the units a library header declares."""

    def __init__(self, header: Header):
        self.time = NANOSECOND / header.time_unit.si
        self.load = PICOFARAD / header.capacitive_load_unit.si

    @staticmethod
    def from_file(value: float, factor: float) -> float:
        # File numbers carry 6 significant digits, so rounding to 12 after the unit
        # change only removes the last-bit noise of the division.
        return float(f"{value / factor:.12g}")


_Axes = tuple[tuple[str, ...], tuple[str, ...]]


def _written_axis(values: Iterable[float], factor: float, name: str) -> tuple[str, ...]:
    texts = tuple(_number(value * factor) for value in values)
    numbers = [float(text) for text in texts]
    for lower, upper in zip(numbers, numbers[1:]):
        if not lower < upper:
            raise ValueError(f"{name} points {lower:g} and {upper:g} are equal at 6 significant digits")
    return texts


def _written_axes(table: Table, scale: _Scale) -> _Axes:
    return (_written_axis(table.index_1, scale.time, "index_1"),
            _written_axis(table.index_2, scale.load, "index_2"))


def _constraint_axes(table: Table, scale: _Scale) -> _Axes:
    return (_written_axis(table.index_1, scale.time, "index_1"),
            _written_axis(table.index_2, scale.time, "index_2"))


def _template_names(used: Iterable[_Axes], prefix: str) -> dict[_Axes, str]:
    """Template names by shape (delay_template_4x6) in order of first use. A later template of a shape already
    named has other index values and gets _2, _3 and so on."""
    names: dict[_Axes, str] = {}
    counts: dict[str, int] = {}
    for axes in used:
        if axes in names:
            continue
        shape = f"{prefix}_{len(axes[0])}x{len(axes[1])}"
        counts[shape] = counts.get(shape, 0) + 1
        names[axes] = shape if counts[shape] == 1 else f"{shape}_{counts[shape]}"
    return names


def _template_lines(name: str, variables: tuple[str, str], axes: _Axes) -> list[str]:
    return [
        f"    lu_table_template ({name}) {{",
        f"        variable_1 : {variables[0]};",
        f"        variable_2 : {variables[1]};",
        f'        index_1 ("{", ".join(axes[0])}");',
        f'        index_2 ("{", ".join(axes[1])}");',
        "    }",
    ]


def _check_constraints(structure: Structure, constraints: list[Constraint]) -> None:
    seen = set()
    for constraint in constraints:
        port = structure.port(constraint.bus)
        if port is None or port.direction != "input":
            raise ValueError(f"constraint on '{constraint.bus}', which is not an input of cell {structure.cell}")
        related = structure.port(constraint.related_pin)
        if related is None or not related.clock:
            raise ValueError(f"constraint on {constraint.bus} related to '{constraint.related_pin}', which is not "
                             "a clock")
        if constraint.key in seen:
            raise ValueError(f"two {constraint.timing_type} constraints on {constraint.bus} from "
                             f"{constraint.related_pin}")
        seen.add(constraint.key)


def _check_arcs(structure: Structure, arcs: list[Arc]) -> None:
    seen = set()
    for arc in arcs:
        port = structure.port(arc.bus)
        if port is None:
            raise ValueError(f"arc on '{arc.bus}', which cell {structure.cell} does not have")
        if port.direction == "input":
            raise ValueError(f"arc on '{arc.bus}', which is an input")
        related = structure.port(arc.related_pin)
        if related is None:
            raise ValueError(f"arc related to '{arc.related_pin}', which cell {structure.cell} does not have")
        if arc.timing_type in ("rising_edge", "falling_edge") and not related.clock:
            raise ValueError(f"{arc.timing_type} arc related to '{arc.related_pin}', which is not a clock")
        if arc.key in seen:
            raise ValueError(f"two arcs on {arc.bus} from {arc.related_pin} of type {arc.timing_type}")
        seen.add(arc.key)


def _header_lines(header: Header, conditions: OperatingConditions) -> list[str]:
    lines = ["    delay_model : table_lookup;"]
    for name in ("time_unit", "voltage_unit", "current_unit", "resistance_unit",
                 "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f'    {name} : "{getattr(header, name).text}";')
    load = header.capacitive_load_unit
    lines.append(f"    capacitive_load_unit ({load.value:g}, {load.symbol});")
    lines.append("")

    for name in THRESHOLDS:
        lines.append(f"    {name} : {_exact(getattr(header, name))};")
    if header.slew_derate_from_library is not None:
        lines.append(f"    slew_derate_from_library : {_exact(header.slew_derate_from_library)};")
    lines.append(f"    default_max_transition : {_exact(header.default_max_transition)};")
    lines.append("")

    lines += [
        f"    nom_process : {_exact(conditions.process)};",
        f"    nom_voltage : {_exact(conditions.voltage)};",
        f"    nom_temperature : {_exact(conditions.temperature)};",
        f"    operating_conditions ({conditions.name}) {{",
        f"        process : {_exact(conditions.process)};",
        f"        voltage : {_exact(conditions.voltage)};",
        f"        temperature : {_exact(conditions.temperature)};",
        *([f"        tree_type : {conditions.tree_type};"] if conditions.tree_type is not None else []),
        "    }",
        f"    default_operating_conditions : {conditions.name};",
    ]
    lines += [f"    voltage_map ({name}, {_exact(value)});" for name, value in conditions.voltage_map]
    lines.append("")
    return lines


def _table_lines(name: str, template: str, texts: list[list[str]], indent: str) -> list[str]:
    rows = ['"' + ", ".join(row) + '"' for row in texts]
    lines = [f"{indent}{name} ({template}) {{"]
    for number, row in enumerate(rows):
        opening = f"{indent}    values (" if number == 0 else f"{indent}            "
        closing = ");" if number == len(rows) - 1 else ", \\"
        lines.append(opening + row + closing)
    lines.append(f"{indent}}}")
    return lines


def _timing_lines(timing: Arc | Constraint, extra: list[str], axes, templates: Mapping[_Axes, str], scale: _Scale,
                  indent: str) -> list[str]:
    lines = [f"{indent}timing () {{", f'{indent}    related_pin : "{timing.related_pin}";',
             f"{indent}    timing_type : {timing.timing_type};"]
    lines += [f"{indent}    {line}" for line in extra]
    for table_name, table in timing.tables.items():
        texts = [[_number(value * scale.time) for value in row] for row in table.values]
        lines += _table_lines(table_name, templates[axes(table, scale)], texts, indent + "    ")
    lines.append(f"{indent}}}")
    return lines


def write_library(path: str | Path, cell: str, header: Header, corner: Corner, area: float,
                  structure: Structure, arcs: Iterable[Arc], shipped: str | Path,
                  constraints: Iterable[Constraint] = (), clock_checks: Iterable[ClockCheck] = (),
                  pin_attributes: Mapping[str, Mapping[str, float]] | None = None,
                  notes: Iterable[str] = (), input_max_transition: float | None = None) -> Path:
    """Write the library <cell>__<corner> with one cell; path is a directory or that file name. Pin attributes
    are capacitances in pF by pin or bus name. `notes` go into a comment at the top of the file, and
    `input_max_transition` (ns) onto every input. The operating conditions are those of `shipped`, the kit's
    library at the corner's PVT."""
    arcs = list(arcs)
    constraints = list(constraints)
    clock_checks = list(clock_checks)
    pin_attributes = dict(pin_attributes or {})
    name = f"{cell}__{corner.name}"
    target = Path(path)
    if target.is_dir():
        target = target / f"{name}.lib"
    elif target.name != f"{name}.lib":
        raise ValueError(f"library {name} must be written to {name}.lib, not {target.name}")

    if cell != structure.cell:
        raise ValueError(f"cell {cell} does not match the structure read for {structure.cell}")
    if not (math.isfinite(area) and area > 0):
        raise ValueError(f"area {area} must be positive")
    conditions = operating_conditions(corner, shipped)
    supplies = {supply for supply, _ in conditions.voltage_map}
    for pg_pin in structure.pg_pins:
        if pg_pin.voltage_name not in supplies:
            raise ValueError(f"pg_pin {pg_pin.name} uses voltage {pg_pin.voltage_name}, "
                             f"not one of {', '.join(sorted(supplies))}")
    _check_arcs(structure, arcs)
    _check_constraints(structure, constraints)
    _check_pins(structure, clock_checks, pin_attributes)
    if input_max_transition is not None and not (math.isfinite(input_max_transition) and input_max_transition > 0):
        raise ValueError(f"input max_transition {input_max_transition} must be positive")

    # templates
    scale = _Scale(header)
    delay_templates = _template_names(
        (_written_axes(table, scale) for arc in arcs for table in arc.tables.values()), "delay_template")
    constraint_templates = _template_names(
        (_constraint_axes(table, scale) for constraint in constraints for table in constraint.tables.values()),
        "constraint_template")

    lines = []
    notes = list(notes)
    if notes:
        if any("*/" in note for note in notes):
            raise ValueError("a note may not close the comment")
        lines += ["/*"] + [f" * {note}".rstrip() for note in notes] + [" */"]
    lines += [f"library ({name}) {{"]
    lines += _header_lines(header, conditions)
    for axes, template in delay_templates.items():
        lines += _template_lines(template, (SLEW_VARIABLE, LOAD_VARIABLE), axes)
    for axes, template in constraint_templates.items():
        lines += _template_lines(template, (RELATED_VARIABLE, CONSTRAINED_VARIABLE), axes)
    lines.append("")

    for bus_type in structure.bus_types:
        lines += [
            f"    type ({bus_type.name}) {{",
            f"        base_type : {bus_type.base_type};",
            f"        data_type : {bus_type.data_type};",
            f"        bit_width : {bus_type.bit_width};",
            f"        bit_from : {bus_type.bit_from};",
            f"        bit_to : {bus_type.bit_to};",
            "    }",
        ]
    lines.append("")

    # cell
    memory = structure.memory
    lines += [
        f"    cell ({cell}) {{",
        "        memory () {",
        f"            type : {memory.type};",
        f"            address_width : {memory.address_width};",
        f"            word_width : {memory.word_width};",
        "        }",
    ]
    lines += [f"        {flag} : {value};" for flag, value in structure.flags]
    lines.append(f"        area : {_exact(area)};")
    for pg_pin in structure.pg_pins:
        lines += [
            f"        pg_pin ({pg_pin.name}) {{",
            f"            voltage_name : {pg_pin.voltage_name};",
            f"            pg_type : {pg_pin.pg_type};",
            "        }",
        ]

    for port in structure.ports:
        lines.append(f"        {port.kind} ({port.name}) {{")
        if port.bus_type is not None:
            lines.append(f"            bus_type : {port.bus_type};")
        lines.append(f"            direction : {port.direction};")
        if port.clock:
            lines.append("            clock : true;")
        if input_max_transition is not None and port.direction == "input":
            lines.append(f"            max_transition : {_number(input_max_transition * scale.time)};")
        for attribute, value in pin_attributes.get(port.name, {}).items():
            lines.append(f"            {attribute} : {_number(value * scale.load)};")
        for access in port.memory:
            lines.append(f"            {access.kind} () {{")
            lines += [f"                {key} : {value};" for key, value in access.attributes]
            lines.append("            }")

        port_arcs = [arc for arc in arcs if arc.bus == port.name]
        port_constraints = [constraint for constraint in constraints if constraint.bus == port.name]
        indent = "            "
        if (port_arcs or port_constraints) and port.kind == "bus":
            bus_type = structure.bus_type(port.bus_type)
            lines.append(f"{indent}pin ({port.name}[{bus_type.bit_from}:{bus_type.bit_to}]) {{")
            indent += "    "
        for arc in port_arcs:
            lines += _timing_lines(arc, [f"timing_sense : {arc.timing_sense};"], _written_axes, delay_templates,
                                   scale, indent)
        for constraint in port_constraints:
            lines += _timing_lines(constraint, [], _constraint_axes, constraint_templates, scale, indent)
        for check in (check for check in clock_checks if check.pin == port.name):
            lines += [f"{indent}timing () {{", f'{indent}    related_pin : "{check.pin}";',
                      f"{indent}    timing_type : {check.timing_type};"]
            for name, value in (("rise_constraint", check.rise), ("fall_constraint", check.fall)):
                lines += [f"{indent}    {name} (scalar) {{", f'{indent}        values ("{_number(value * scale.time)}");',
                          f"{indent}    }}"]
            lines.append(f"{indent}}}")
        if (port_arcs or port_constraints) and port.kind == "bus":
            lines.append("            }")
        lines.append("        }")

    lines += ["    }", "}", ""]
    target.write_text("\n".join(lines))
    return target


# reader

@dataclass(frozen=True)
class Library:
    name: str
    cell: str
    header: Header
    conditions: OperatingConditions
    area: float
    arcs: tuple[Arc, ...]
    constraints: tuple[Constraint, ...] = ()
    clock_checks: tuple[ClockCheck, ...] = ()
    pin_attributes: Mapping[str, Mapping[str, float]] | None = None
    max_transitions: Mapping[str, float] | None = None

    @property
    def tables(self) -> dict[tuple[str, str, str, str], Table]:
        return {(arc.bus, arc.related_pin, arc.timing_type, name): table
                for arc in self.arcs for name, table in arc.tables.items()}

    def groups(self) -> dict[str, str]:
        """Each timing table, clock check, pin attribute and max_transition by a name that `sample --drop` takes,
        with its kind: pin/related_pin/timing_type/table, pin/timing_type for a clock check, and pin/attribute."""
        found = {}
        for timing in (*self.arcs, *self.constraints):
            for name in timing.tables:
                found[f"{timing.bus}/{timing.related_pin}/{timing.timing_type}/{name}"] = timing.timing_type
        for check in self.clock_checks:
            found[f"{check.pin}/{check.timing_type}"] = check.timing_type
        for pin, attributes in (self.pin_attributes or {}).items():
            found.update({f"{pin}/{name}": name for name in attributes})
        found.update({f"{pin}/max_transition": "max_transition" for pin in self.max_transitions or {}})
        return found


def _float(text: str | None, what: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what} is {value}")
    return value


def _number_list(args: tuple[str, ...], what: str) -> list[list[float]]:
    rows = []
    for arg in args:
        rows.append([_float(item.strip(), what) for item in arg.split(",")])
    return rows


def _axis_of(group: Group, name: str) -> list[float] | None:
    found = group.complexes(name)
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"line {found[1].line}: {name} given twice")
    rows = _number_list(found[0].args, f"line {found[0].line}: {name}")
    if len(rows) != 1:
        raise LibertyError(f"line {found[0].line}: {name} must be one quoted list")
    return rows[0]


def _templates(library: Group, variables: tuple[str, str] = (SLEW_VARIABLE, LOAD_VARIABLE),
               ) -> dict[str, tuple[list[float] | None, list[float] | None]]:
    templates = {}
    for group in library.groups("lu_table_template"):
        if (group.attribute("variable_1"), group.attribute("variable_2")) != variables:
            continue
        templates[group.name] = (_axis_of(group, "index_1"), _axis_of(group, "index_2"))
    return templates


def _read_table(group: Group, templates: Mapping, scale: _Scale, second: str = "load") -> Table:
    if group.name not in templates:
        raise LibertyError(f"line {group.line}: {group.kind} uses template '{group.name}', "
                           f"which is not a {'slew by load' if second == 'load' else 'constraint'} template")
    slews, loads = templates[group.name]
    slews = _axis_of(group, "index_1") or slews
    loads = _axis_of(group, "index_2") or loads
    if slews is None or loads is None:
        raise LibertyError(f"line {group.line}: {group.kind} has no index_1 or index_2")
    found = group.complexes("values")
    if len(found) != 1:
        raise LibertyError(f"line {group.line}: {group.kind} has {len(found)} values statements")
    values = _number_list(found[0].args, f"line {found[0].line}: values")
    try:
        factor = scale.load if second == "load" else scale.time
        return Table([scale.from_file(value, scale.time) for value in slews],
                     [scale.from_file(value, factor) for value in loads],
                     [[scale.from_file(value, scale.time) for value in row] for row in values])
    except TableError as error:
        raise LibertyError(f"line {group.line}: {group.kind}: {error}") from None


def _read_arc(bus: str, timing: Group, templates: Mapping, scale: _Scale) -> Arc:
    tables = {group.kind: _read_table(group, templates, scale)
              for group in timing.groups() if group.kind in TABLE_NAMES}
    unknown = [group.kind for group in timing.groups() if group.kind not in TABLE_NAMES]
    if unknown:
        raise LibertyError(f"line {timing.line}: timing on {bus} holds {', '.join(unknown)}")
    try:
        return Arc(bus, _need(timing, "related_pin"), _need(timing, "timing_type"),
                   _need(timing, "timing_sense"), tables)
    except ValueError as error:
        raise LibertyError(f"line {timing.line}: {error}") from None


def _read_constraint(bus: str, timing: Group, templates: Mapping, scale: _Scale) -> Constraint:
    unknown = [group.kind for group in timing.groups() if group.kind not in CONSTRAINT_TABLES]
    if unknown:
        raise LibertyError(f"line {timing.line}: constraint on {bus} holds {', '.join(unknown)}")
    tables = {group.kind: _read_table(group, templates, scale, "constrained")
              for group in timing.groups()}
    try:
        return Constraint(bus, _need(timing, "related_pin"), _need(timing, "timing_type"), tables)
    except ValueError as error:
        raise LibertyError(f"line {timing.line}: {error}") from None


def _pin_attributes(port: Group, scale: _Scale) -> dict[str, float]:
    """The capacitances a pin or bus states, in pF."""
    return {name: scale.from_file(_float(port.attribute(name), f"{port.name} {name}"), scale.load)
            for name in INPUT_ATTRIBUTES + OUTPUT_ATTRIBUTES if port.attribute(name) is not None}


def _read_clock_check(pin: str, timing: Group, scale: _Scale) -> ClockCheck:
    values = {}
    for group in timing.groups():
        if group.kind not in CONSTRAINT_TABLES or group.name != "scalar":
            raise LibertyError(f"line {group.line}: {timing.attribute('timing_type')} on {pin} holds "
                               f"{group.kind} ({group.name}), not a scalar constraint")
        found = group.complexes("values")
        numbers = _number_list(found[0].args, f"line {group.line}: values") if len(found) == 1 else []
        if [len(row) for row in numbers] != [1]:
            raise LibertyError(f"line {group.line}: {group.kind} on {pin} must hold one value")
        values[group.kind] = scale.from_file(numbers[0][0], scale.time)
    if set(values) != set(CONSTRAINT_TABLES):
        raise LibertyError(f"line {timing.line}: {timing.attribute('timing_type')} on {pin} needs both "
                           f"{' and '.join(CONSTRAINT_TABLES)}")
    related = _need(timing, "related_pin")
    if related != pin:
        raise LibertyError(f"line {timing.line}: {timing.attribute('timing_type')} on {pin} is related to {related}")
    try:
        return ClockCheck(pin, _need(timing, "timing_type"), values["rise_constraint"], values["fall_constraint"])
    except ValueError as error:
        raise LibertyError(f"line {timing.line}: {error}") from None


def _supply(item: Complex) -> tuple[str, float]:
    if len(item.args) != 2:
        raise LibertyError(f"line {item.line}: voltage_map needs a name and a voltage, found {item.args}")
    return item.args[0], _float(item.args[1], f"line {item.line}: voltage_map {item.args[0]}")


def _conditions(library: Group) -> OperatingConditions:
    chosen = _need(library, "default_operating_conditions")
    groups = [group for group in library.groups("operating_conditions") if group.name == chosen]
    if len(groups) != 1:
        raise LibertyError(f"default_operating_conditions '{chosen}' is defined {len(groups)} times")
    group = groups[0]
    conditions = OperatingConditions(
        name=chosen,
        process=_float(group.attribute("process"), "process"),
        voltage=_float(group.attribute("voltage"), "voltage"),
        temperature=_float(group.attribute("temperature"), "temperature"),
        voltage_map=tuple(_supply(item) for item in library.complexes("voltage_map")),
        tree_type=group.attribute("tree_type"),
    )
    for name in ("process", "voltage", "temperature"):
        nominal = _float(library.attribute(f"nom_{name}"), f"nom_{name}")
        if nominal != getattr(conditions, name):
            raise LibertyError(f"nom_{name} {nominal:g} differs from operating_conditions "
                               f"{name} {getattr(conditions, name):g}")
    return conditions


@contextmanager
def _naming(path: str | Path):
    try:
        yield
    except LibertyError as error:
        raise type(error)(f"{path}: {error}") from None


@dataclass(frozen=True)
class _PinContents:
    name: str
    kind: str  # bus or pin
    direction: str | None
    attributes: dict[str, float]
    max_transition: float | None
    # from the pin itself and, on a bus, from its bit pins
    timings: tuple[Group, ...]


@dataclass(frozen=True)
class _LibraryContents:
    library: Group
    cell: Group
    header: Header
    scale: _Scale
    delay_templates: dict[str, tuple[list[float] | None, list[float] | None]]
    constraint_templates: dict[str, tuple[list[float] | None, list[float] | None]]
    pins: tuple[_PinContents, ...]


def _walk(path: str | Path) -> _LibraryContents:
    """One pass over a library for every reader: header, templates of both kinds, and the capacitances and timing
    groups of each pin and bus of its single cell."""
    text = read_text(path, "library")
    with _naming(path):
        library = parse_liberty(text)
        header = header_from_group(library)
        scale = _Scale(header)
        delay_templates = _templates(library)
        constraint_templates = _templates(library, (RELATED_VARIABLE, CONSTRAINED_VARIABLE))
        cell = _only_cell(library)

        pins = []
        for port in cell.groups():
            if port.kind not in ("bus", "pin"):
                continue
            holders = [port] + (port.groups("pin") if port.kind == "bus" else [])
            pins.append(_PinContents(
                name=port.name,
                kind=port.kind,
                direction=port.attribute("direction"),
                attributes=_pin_attributes(port, scale),
                max_transition=(None if port.attribute("max_transition") is None else scale.from_file(
                    _float(port.attribute("max_transition"), f"{port.name} max_transition"), scale.time)),
                timings=tuple(timing for holder in holders for timing in holder.groups("timing")),
            ))
        return _LibraryContents(library, cell, header, scale, delay_templates, constraint_templates, tuple(pins))


def read_library(path: str | Path) -> Library:
    """Read back a library written by write_library, tables in ns and pF."""
    contents = _walk(path)
    scale = contents.scale
    with _naming(path):
        arcs, constraints, checks = [], [], []
        for pin in contents.pins:
            for timing in pin.timings:
                if timing.attribute("timing_type") in CONSTRAINT_TYPES:
                    constraints.append(_read_constraint(pin.name, timing, contents.constraint_templates, scale))
                elif timing.attribute("timing_type") in CLOCK_CHECK_TYPES:
                    checks.append(_read_clock_check(pin.name, timing, scale))
                else:
                    arcs.append(_read_arc(pin.name, timing, contents.delay_templates, scale))
        keys = [arc.key for arc in arcs] + [constraint.key for constraint in constraints]
        if len(set(keys)) != len(keys):
            raise LibertyError("two timing groups share pin, related_pin and timing_type")

        return Library(
            name=contents.library.name,
            cell=contents.cell.name,
            header=contents.header,
            conditions=_conditions(contents.library),
            area=_float(contents.cell.attribute("area"), "area"),
            arcs=tuple(arcs),
            constraints=tuple(constraints),
            clock_checks=tuple(checks),
            pin_attributes={pin.name: pin.attributes for pin in contents.pins if pin.attributes},
            max_transitions={pin.name: pin.max_transition for pin in contents.pins if pin.max_transition is not None},
        )


def shipped_tables(path: str | Path) -> dict[tuple[str, str, str, str], Table]:
    """Delay and transition tables on the outputs of a library we did not write (the kit's), by pin, related
    pin, timing type and table, in ns and pF. Constraint groups on the inputs are not read."""
    contents = _walk(path)
    with _naming(path):
        tables = {}
        for pin in contents.pins:
            if pin.direction != "output":
                continue
            for timing in pin.timings:
                arc = (pin.name, _need(timing, "related_pin"), _need(timing, "timing_type"))
                for group in timing.groups():
                    if group.kind in TABLE_NAMES:
                        tables[arc + (group.kind,)] = _read_table(group, contents.delay_templates, contents.scale)
        if not tables:
            raise LibertyError("no delay or transition table on an output")
        return tables


def shipped_constraints(path: str | Path) -> dict[tuple[str, str, str, str], Table]:
    """Setup and hold tables on the inputs of a library we did not write, by pin, related pin, timing type and
    table, over the related and the constrained pin transition, all in ns."""
    contents = _walk(path)
    with _naming(path):
        tables = {}
        for pin in contents.pins:
            if pin.direction != "input":
                continue
            for timing in pin.timings:
                if timing.attribute("timing_type") not in CONSTRAINT_TYPES:
                    continue
                constraint = _read_constraint(pin.name, timing, contents.constraint_templates, contents.scale)
                for name, table in constraint.tables.items():
                    tables[constraint.key + (name,)] = table
        return tables


def shipped_pins(path: str | Path) -> tuple[dict[str, dict[str, float]], list[ClockCheck]]:
    """Pin capacitances (pF) and clock checks (ns) of a library we did not write."""
    contents = _walk(path)
    with _naming(path):
        checks = [_read_clock_check(pin.name, timing, contents.scale)
                  for pin in contents.pins for timing in pin.timings
                  if timing.attribute("timing_type") in CLOCK_CHECK_TYPES]
        return {pin.name: pin.attributes for pin in contents.pins if pin.attributes}, checks


# tool checks

_REPO = Path(__file__).resolve().parents[2]
OPENSTA_SCRIPT = _REPO / "sta" / "read_liberty.tcl"
_COMPLAINT = re.compile(r"\b(Warning|WARNING|Error|ERROR)\b")


def run_tool(command: list[str], env: dict[str, str] | None = None) -> list[str]:
    """A tool's output lines; a missing tool, a non-zero exit or any warning or error line raises."""
    if shutil.which(command[0]) is None:
        raise ToolError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=env, timeout=600)
    lines = result.stdout.splitlines()
    complaints = [line for line in lines if _COMPLAINT.search(line)]
    if result.returncode != 0 or complaints:
        raise ToolError(f"{' '.join(command)} exited with {result.returncode}:\n"
                        + "\n".join((complaints or lines)[-20:]))
    return lines


def check_opensta(path: str | Path, script: str | Path = OPENSTA_SCRIPT) -> list[str]:
    """Read a library into OpenSTA; returns the cell names it found, raises on any warning."""
    if not Path(script).is_file():
        raise ToolError(f"OpenSTA script {script} is missing")
    env = dict(os.environ, EDGEACCESS_LIBERTY=str(Path(path).resolve()))
    lines = run_tool(["sta", "-no_init", "-exit", str(script)], env)
    cells = [line.split(None, 1)[1].split("/", 1)[-1] for line in lines if line.startswith("cell ")]
    if not cells:
        raise ToolError(f"OpenSTA read {path} but listed no cell")
    return cells


def check_yosys(path: str | Path) -> int:
    """Read a library into Yosys as blackboxes; returns the cell count, raises on any warning."""
    quoted = str(Path(path).resolve()).replace('"', '\\"')
    lines = run_tool(["yosys", "-p", f'read_liberty -lib "{quoted}"'])
    counts = [re.match(r"Imported (\d+) cell types", line) for line in lines]
    counts = [int(match.group(1)) for match in counts if match]
    if not counts or counts[-1] < 1:
        raise ToolError(f"Yosys imported no cell from {path}")
    return counts[-1]

"""SDF 3.0 for one macro instance: its read arcs, setup and hold, and clock checks at the slews and loads it sees."""

from __future__ import annotations

from dataclasses import dataclass

from .header import Header
from .liberty import Arc, ClockCheck, Constraint

# Edge of the related clock that each timing type starts from, and the output edge that each table states
CLOCK_EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
OUTPUT_TABLES = {"cell_rise": 0, "cell_fall": 1}
CHECK_EDGES = {"setup_rising": "posedge", "hold_rising": "posedge"}
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}


class SdfError(ValueError):
    pass


@dataclass(frozen=True)
class Delay:
    """One IOPATH: the clock edge, the output bit and its (rise, fall) delay in s, None where no arc states it."""
    clock: str
    edge: str
    output: str
    rise: float | None
    fall: float | None


def iopaths(arcs: list[Arc], delay, loads: dict[str, float], slews: dict[str, float]) -> list[Delay]:
    """One IOPATH per written arc and output bit. `delay(arc, table, slew, load)` gives the figure in s, `loads`
    the load of each output bit (F) and `slews` the transition at each clock pin (s)."""
    found = []
    for arc in arcs:
        if arc.timing_type not in CLOCK_EDGES:
            raise SdfError(f"{arc.bus} from {arc.related_pin}: no SDF edge for {arc.timing_type}")
        if arc.related_pin not in slews:
            raise SdfError(f"no slew at {arc.related_pin}")
        bits = sorted((pin for pin in loads if pin.split("[")[0] == arc.bus), key=_bit)
        if not bits:
            raise SdfError(f"no load on any bit of {arc.bus}")
        for pin in bits:
            values = [None, None]
            for table, index in OUTPUT_TABLES.items():
                if table in arc.tables:
                    values[index] = delay(arc, table, slews[arc.related_pin], loads[pin])
            found.append(Delay(arc.related_pin, CLOCK_EDGES[arc.timing_type], pin, *values))
    return found


def _bit(pin: str) -> int:
    return int(pin.split("[")[1].rstrip("]")) if "[" in pin else 0


def _value(seconds: float | None, unit: float) -> str:
    if seconds is None:
        return "()"
    number = f"{seconds / unit:.6g}"
    return f"({number}:{number}:{number})"


def write(cell: str, instance: str, design: str, header: Header, delays: list[Delay],
          constraints: list[tuple[Constraint, str, float, float]] = (), checks: list[ClockCheck] = ()) -> str:
    """The SDF text. `constraints` holds (constraint, data bit, clock slew, data slew) with slews in s; setup and
    hold of one bit and edge go into one SETUPHOLD, or a SETUP or HOLD where the library has only one. Times are written in the header's time unit."""
    unit = header.time_unit.si
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "edgeaccess")',
             '  (PROGRAM "edgeaccess sdf")', "  (DIVIDER /)", f"  (TIMESCALE {header.time_unit.text})",
             "  (CELL", f'    (CELLTYPE "{cell}")', f"    (INSTANCE {instance})"]
    if delays:
        lines += ["    (DELAY", "      (ABSOLUTE"]
        for item in delays:
            lines.append(f"        (IOPATH ({item.edge} {item.clock}) {item.output} {_value(item.rise, unit)} "
                         f"{_value(item.fall, unit)})")
        lines += ["      )", "    )"]

    pairs: dict[tuple, dict[str, float]] = {}
    for constraint, pin, clock_slew, data_slew in constraints:
        if constraint.timing_type not in CHECK_EDGES:
            raise SdfError(f"{constraint.bus}: no SDF check for {constraint.timing_type}")
        kind = constraint.timing_type.split("_")[0]
        for table_name, table in constraint.tables.items():
            key = (DATA_EDGES[table_name], pin, CHECK_EDGES[constraint.timing_type], constraint.related_pin)
            pairs.setdefault(key, {})[kind] = table.lookup(clock_slew * 1e9, data_slew * 1e9) * 1e-9
    if pairs or checks:
        lines.append("    (TIMINGCHECK")
        for (data_edge, pin, clock_edge, clock), values in sorted(pairs.items(), key=lambda item: (
                item[0][3], item[0][1].split("[")[0], _bit(item[0][1]), item[0][0])):
            ports = f"({data_edge} {pin}) ({clock_edge} {clock})"
            if set(values) == {"setup", "hold"}:
                lines.append(f"      (SETUPHOLD {ports} {_value(values['setup'], unit)} {_value(values['hold'], unit)})")
            else:
                # a library that leaves one of the pair out gets the other alone
                (kind, value), = values.items()
                lines.append(f"      ({kind.upper()} {ports} {_value(value, unit)})")
        for check in checks:
            if check.timing_type == "min_pulse_width":
                lines.append(f"      (WIDTH (posedge {check.pin}) {_value(check.rise * 1e-9, unit)})")
                lines.append(f"      (WIDTH (negedge {check.pin}) {_value(check.fall * 1e-9, unit)})")
            else:
                lines.append(f"      (PERIOD (posedge {check.pin}) {_value(check.rise * 1e-9, unit)})")
        lines.append("    )")
    lines += ["  )", ")", ""]
    return "\n".join(lines)

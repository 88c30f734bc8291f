"""Input pin capacitance from the charge each pin's source delivers over its own ramp."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import flow, folders, kit, liberty, measure, model, netlist, read_path, records, runs
from .flow import C_REF, Setup
from .header import Corner, parse_liberty, read_text
from .read_path import Clocking, PathStimulus, net, path_reads

# Ramps of a port run (s, 0-100%): each pin moves away from its rest level at its own time and back half a slot
# later. The clock pulses once first with the port deselected, so every flop holds a known level, and moves last.
# The measured ramp is the table's largest slew (40 ps, 10-90%); the check runs one port again four times slower.
# Record, command and bench
NAME = "capacitance"
RECORD = "capacitance.json"
HELP = "measure every input's capacitance and record it"
# The library's groups that the record gives, and what a corner without it leaves unchecked
GROUPS = ("capacitance", "rise_capacitance", "fall_capacitance")
UNCHECKED = "the library states no input capacitance, and a timing tool takes every input as no load on its net"
EVERY_RUN = True

RAMP = 50e-12
SLOW_RAMP = 200e-12
INIT_RISE = 0.2e-9
INIT_HIGH = 1.0e-9
FIRST_MOVE = 3.0e-9
SLOT = 0.3e-9
# At ss a pin's charge takes longer to settle: with tt's slot csb1's rise moved 5.2% with the slow ramp, with
# 0.6 ns 0.9% (port 1, 2026-12-21)
SLOTS = {"ss": 0.6e-9}
SLOTS_PER_RAMP = 6
CLOCK_SLOT = 2.0e-9

# Charge window of one move: from this long before its ramp starts to the next move (s)
LEAD = 20e-12

# Liberty figures of a pin and the bound of each written one against its measurement
FIGURES = ("rise_capacitance", "fall_capacitance", "capacitance")
BOUND_PCT = 5.0


class CapacitanceError(ValueError):
    pass


def charge_capacitance(time, current, start: float, stop: float, swing: float) -> float:
    """C = Q / swing, Q the charge the source delivers between `start` and `stop` (F).

    `current` is the source's branch current, positive from its + node through the source, so a source that
    charges its pin carries a negative current. `swing` is the level after less the level before (V).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise CapacitanceError("time and current must be vectors of one length, two points or more")
    if not np.all(np.isfinite(current)):
        raise CapacitanceError("the current holds a value that is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise CapacitanceError(f"the window {start:.4g} to {stop:.4g} s lies outside the run, "
                               f"{time[0]:.4g} to {time[-1]:.4g} s")
    if swing == 0:
        raise CapacitanceError("a move of no swing has no capacitance")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = -float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)
    return charge / swing


@dataclass(frozen=True)
class Move:
    """One pin's excursion from its rest level (s): away at `away`, back at `back`."""
    pin: str
    rest: int
    away: float
    back: float
    ramp: float


def port_inputs(setup: Setup, port: int) -> list[str]:
    """The port's input pins, the clock last."""
    names = [name for name in setup.kit[setup.macro].ports
             if name.startswith(("addr", "din", "wmask", "csb", "web")) and bus_of(name).endswith(str(port))]
    return names + [f"clk{port}"]


def move_slot(process: str) -> float:
    return SLOTS.get(process, SLOT)


def port_moves(setup: Setup, port: int, ramp: float = RAMP) -> list[Move]:
    moves, moment = [], FIRST_MOVE
    for pin in port_inputs(setup, port):
        rest = 1 if pin.startswith("csb") else 0
        slot = CLOCK_SLOT if pin.startswith("clk") else max(move_slot(setup.corner.process), SLOTS_PER_RAMP * ramp)
        moves.append(Move(pin, rest, moment, moment + slot / 2, ramp))
        moment += slot
    return moves


@dataclass
class CapacitanceDeck:
    text: str
    port: int
    moves: list[Move]
    stop: float


def source(pin: str) -> str:
    return f"v{net(pin)}"


@dataclass(frozen=True)
class CapacitanceStimulus:
    """Every input of `port` moved in turn with a `ramp` (s, 0-100%), the clock last."""
    port: int
    ramp: float = RAMP


def capacitance_deck(setup: Setup, stimulus: CapacitanceStimulus) -> CapacitanceDeck:
    """The path deck with the other port idle and every input of the stimulus's port moved in turn."""
    port, ramp = stimulus.port, stimulus.ramp
    addresses = path_reads(setup.views.words, setup.views.mux)
    moves = port_moves(setup, port, ramp)
    steps = {}
    for move in moves:
        steps[move.pin] = ([(0.0, move.rest), (move.away + ramp / 2, 1 - move.rest), (move.back + ramp / 2, move.rest)],
                           ramp)
    clock = f"clk{port}"
    away, back = steps[clock][0][1][0], steps[clock][0][2][0]
    # the deselected pulse that sets every flop comes before the clock's measured move
    steps[clock] = ([(0.0, 0), (INIT_RISE, 1), (INIT_RISE + INIT_HIGH, 0), (away, 1), (back, 0)], ramp)
    idle = 1 - port
    steps[f"clk{idle}"] = ([(0.0, 0)], ramp)
    steps[f"csb{idle}"] = ([(0.0, 1)], ramp)
    clocking = Clocking(read_path.PERIOD, read_path.HIGH, ramp * 0.8)
    watch = tuple(f"i({source(move.pin)})" for move in moves)
    deck = read_path.path_deck(setup, PathStimulus(port, addresses, 0, "opposite", clocking, C_REF, moves=steps,
                                                   watch=watch))
    return CapacitanceDeck(deck.text, port, moves, moves[-1].away + CLOCK_SLOT)


def capacitance_job(setup: Setup, port: int, ramp: float = RAMP) -> tuple[runs.Job, CapacitanceDeck]:
    deck = capacitance_deck(setup, CapacitanceStimulus(port, ramp))
    vectors = tuple(f"i({source(move.pin)})" for move in deck.moves)
    point = runs.Point((read_path.PATH_TRAN.format(stop=f"{deck.stop:.6g}"),), vectors)
    job = runs.Job(deck.text, [point], kind="path", rss_gb=read_path.path_rss_gb(setup),
                   item=f"pin capacitance port {port} ramp {ramp * 1e12:g}ps")
    return job, deck


@dataclass(frozen=True)
class PinCapacitance:
    """One input's capacitance (F) for its rise and its fall."""
    pin: str
    rise: float
    fall: float


def read_capacitance(wave: dict, deck: CapacitanceDeck, vdd: float) -> list[PinCapacitance]:
    time = wave["time"]
    found = []
    for index, move in enumerate(deck.moves):
        key = f"i({source(move.pin)})"
        if key not in wave:
            raise measure.MeasureError(f"port {deck.port}: the run gave no {key}")
        current = wave[key]
        end = deck.moves[index + 1].away if index + 1 < len(deck.moves) else deck.stop
        away = charge_capacitance(time, current, move.away - LEAD, move.back - LEAD,
                                  vdd if move.rest == 0 else -vdd)
        back = charge_capacitance(time, current, move.back - LEAD, end - LEAD, -vdd if move.rest == 0 else vdd)
        rise, fall = (away, back) if move.rest == 0 else (back, away)
        for edge, value in (("rise", rise), ("fall", fall)):
            if not value > 0:
                raise measure.MeasureError(f"port {deck.port}: {move.pin} {edge} gives {value * 1e15:.4g} fF")
        found.append(PinCapacitance(move.pin, rise, fall))
    return found


# Record

def method(process: str) -> dict:
    return {"ramp": RAMP, "slow_ramp": SLOW_RAMP, "slot": move_slot(process), "slots_per_ramp": SLOTS_PER_RAMP,
            "clock_slot": CLOCK_SLOT, "first_move": FIRST_MOVE, "lead": LEAD, "init": [INIT_RISE, INIT_HIGH]}


# The port measured a second time with the slow ramp, the cheaper one
CHECK_PORT = 1


def measure_ports(setup: Setup, plan: list[tuple[int, float]]) -> list[list[PinCapacitance]]:
    built = [capacitance_job(setup, port, ramp) for port, ramp in plan]
    vdd = setup.corner.vdd

    def read(index, _, wave):
        return read_capacitance(wave, built[index][1], vdd)

    found = setup.measure([job for job, _ in built], "capacitance", PinCapacitance, read)
    return [job_reads[0] for job_reads in found]


def relative(value: float, reference: float) -> float:
    return (value - reference) / reference * 100


def run_record(setup: Setup) -> Path:
    macro, corner = setup.macro, setup.corner.name
    port0, port1, slow = measure_ports(setup, record_plan())
    pins = {pin.pin: {"rise": pin.rise, "fall": pin.fall} for pin in port0 + port1}
    check = [{"pin": pin.pin, "rise_pct": relative(pin.rise, pins[pin.pin]["rise"]),
              "fall_pct": relative(pin.fall, pins[pin.pin]["fall"])} for pin in slow]
    record = {"generator": f"edgeaccess capacitance --macro {macro} --corner {corner}",
              "macro": macro, "corner": corner, "method": method(setup.corner.process), "pins": pins,
              "slow_ramp_check": {"port": CHECK_PORT, "pins": check}}
    return flow.write_record(setup, folders.out_folder(macro, corner) / RECORD, record)


def input_pins(setup: Setup) -> list[str]:
    return [pin for port in (0, 1) for pin in port_inputs(setup, port)]


def load_record(path: Path, setup: Setup, result: dict) -> dict:
    return check_record(path, setup.macro, setup.corner.name, input_pins(setup))


def check_record(path: Path, macro: str, corner: str, inputs: list[str]) -> dict:
    """The capacitance record, checked: the method it was made with, every input of both ports once, each figure a
    positive capacitance."""
    record = records.read_record(path, macro, corner, {"method": "object", "pins": "object",
                                                       "slow_ramp_check": "object"}, NAME, CapacitanceError)
    changed = records.method_changes(method(Corner.parse(corner).process), record["method"])
    if changed:
        raise CapacitanceError(f"{path} was measured with another {', '.join(changed)}; "
                               "run edgeaccess capacitance again")
    if sorted(record["pins"]) != sorted(inputs):
        missing = sorted(set(inputs) - set(record["pins"]))
        extra = sorted(set(record["pins"]) - set(inputs))
        raise CapacitanceError(f"{path} does not hold every input once: missing {', '.join(missing) or 'none'}, "
                               f"not inputs {', '.join(extra) or 'none'}")
    for pin, figures in record["pins"].items():
        records.check_type(figures, "object", f"{path}: pins.{pin}", CapacitanceError)
        for edge in ("rise", "fall"):
            value = figures.get(edge)
            if not isinstance(value, (int, float)) or not 0 < value < 1e-12:
                raise CapacitanceError(f"{path}: {pin} {edge} is {value!r}, not a capacitance under 1 pF")
    check = record["slow_ramp_check"]
    if not check.get("pins"):
        raise CapacitanceError(f"{path}: the slow-ramp check holds no pin")
    records.check_type(check["pins"], "list", f"{path}: slow_ramp_check.pins", CapacitanceError)
    for index, row in enumerate(check["pins"]):
        records.check_type(row, "object", f"{path}: slow_ramp_check.pins[{index}]", CapacitanceError)
        for edge in ("rise", "fall"):
            records.check_type(row.get(f"{edge}_pct"), "number", f"{path}: slow_ramp_check.pins[{index}].{edge}_pct",
                               CapacitanceError)
            if not abs(row[f"{edge}_pct"]) <= BOUND_PCT:
                raise CapacitanceError(f"{path}: {row['pin']} {edge} moves {row[f'{edge}_pct']:+.2f}% with the slow "
                                       f"ramp, past {BOUND_PCT:g}%, so the charge does not settle in its window")
    return record


def record_plan() -> list[tuple[int, float]]:
    return [(0, RAMP), (1, RAMP), (CHECK_PORT, SLOW_RAMP)]


def record_jobs(setup: Setup, record: dict) -> list[runs.Job]:
    return [capacitance_job(setup, port, ramp)[0] for port, ramp in record_plan()]


def bus_of(pin: str) -> str:
    return pin.split("[")[0]


def liberty_attributes(pins: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Per pin or bus (pF): the largest rise and fall over its bits, and `capacitance` the larger of the two."""
    buses: dict[str, dict[str, float]] = {}
    for pin, figures in pins.items():
        bus = buses.setdefault(bus_of(pin), {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
        bus["rise_capacitance"] = max(bus["rise_capacitance"], figures["rise"] * 1e12)
        bus["fall_capacitance"] = max(bus["fall_capacitance"], figures["fall"] * 1e12)
    return {bus: {"capacitance": max(values.values()), **values} for bus, values in sorted(buses.items())}


def liberty_part(record: dict, setup: Setup, result: dict) -> records.LibertyPart:
    summary = {"record": records.digest(record), "pins": record["pins"], "slow_ramp_check": record["slow_ramp_check"]}
    return records.LibertyPart(summary, pin_attributes=liberty_attributes(record["pins"]))


def report_section(result: dict) -> list[str]:
    if not result.get(NAME):
        return ["## Input capacitance", "", "No capacitance record: `edgeaccess capacitance` writes it.", ""]
    shipped_attributes = result["shipped_pins"]["attributes"]
    pins = result[NAME]["pins"]
    lines = ["## Input capacitance", "",
             f"Charge over swing on the path deck with {RAMP * 1e12:g}-ps ramps, the largest bit of each bus, against "
             "the shipped Liberty (reported, not gated):", "",
             "| pin | bits | rise (fF) | fall (fF) | written capacitance (fF) | shipped (fF) |",
             "|---|---:|---:|---:|---:|---:|"]
    for bus, values in liberty_attributes(pins).items():
        bits = sum(1 for pin in pins if bus_of(pin) == bus)
        kit_value = shipped_attributes.get(bus, {}).get("capacitance")
        lines.append(f"| {bus} | {bits} | {values['rise_capacitance'] * 1e3:.3f} | "
                     f"{values['fall_capacitance'] * 1e3:.3f} | {values['capacitance'] * 1e3:.3f} | "
                     f"{'none' if kit_value is None else f'{kit_value * 1e3:.3f}'} |")
    check = result[NAME]["slow_ramp_check"]
    worst = max(check["pins"], key=lambda row: max(abs(row["rise_pct"]), abs(row["fall_pct"])))
    lines += ["", f"Port {check['port']} again with {SLOW_RAMP * 1e12:g}-ps ramps: the worst pin is {worst['pin']}, "
              f"{worst['rise_pct']:+.2f}% on its rise and {worst['fall_pct']:+.2f}% on its fall.", ""]
    return lines


# Bench

# The port simulated afresh; the other's figures come from the committed record, whose keys are checked
FRESH_PORT = 1


def bench(setup: Setup) -> dict:
    """Every written capacitance against its measurement: the fresh port's from new runs, the other's from the
    committed record; max_capacitance against the transitions of the built model."""
    macro, corner = setup.macro, setup.corner.name
    path = folders.built_library(macro, corner)
    library = liberty.read_library(path)
    kit_setup = Setup(macro, folders.check_inputs(macro, corner))
    source = folders.committed_folder(macro, corner) / RECORD
    record = check_record(source, macro, corner, input_pins(kit_setup))
    records.require_fresh_keys(kit_setup, record_jobs(kit_setup, record), record, str(source), EVERY_RUN, NAME)
    fresh = fresh_port(setup)
    measured = dict(record["pins"])
    measured.update({pin.pin: {"rise": pin.rise, "fall": pin.fall} for pin in fresh})
    result = records.load_result(path.with_name("model.json"), macro, corner)
    structure = liberty.read_structure(setup.views.liberty)
    expected = liberty_attributes(measured)
    expected.update(model.dout_limits(structure, library.header, model.port_models(result), {}))
    return compare_capacitances(library.pin_attributes or {}, expected,
                                {pin.pin: record["pins"][pin.pin] for pin in fresh}, measured)


def fresh_port(setup: Setup) -> list[PinCapacitance]:
    [found] = measure_ports(setup, [(FRESH_PORT, RAMP)])
    return found


def compare_capacitances(written: dict, expected: dict, committed: dict, measured: dict) -> dict:
    rows = []
    for pin in sorted(set(written) | set(expected)):
        for attribute in sorted(set(written.get(pin, {})) | set(expected.get(pin, {}))):
            value, reference = written.get(pin, {}).get(attribute), expected.get(pin, {}).get(attribute)
            row = {"pin": pin, "attribute": attribute, "liberty": value, "measured": reference}
            if value is None or reference is None:
                rows.append(row | {"miss": True, "why": "written but not measured" if reference is None
                                   else "measured but not written"})
                continue
            error = 0.0 if value == reference else (abs(value - reference) / reference * 100 if reference else math.inf)
            rows.append(row | {"error_pct": error, "miss": error > BOUND_PCT})
    if not rows:
        raise records.BenchError("no capacitance was compared")
    moved = [abs(measured[pin][edge] - figures[edge]) / figures[edge] * 100
             for pin, figures in committed.items() for edge in ("rise", "fall")]
    if not moved:
        raise records.BenchError("no pin was measured afresh")
    return {"cap_misses": sum(row["miss"] for row in rows), "cap_points": len(rows),
            "cap_worst_pct": max(row.get("error_pct", math.inf) for row in rows),
            "cap_fresh_moved_pct": max(moved), "rows": rows}


# Three-state pins

STANDARD_CELLS = "sky130_fd_sc_hd"

# Supply pins of the kit's standard cells, tied to the supply (1) or to ground (0)
SUPPLY_PINS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# Times of a three-state run (s): the pin rests at 0 for SETTLE, rises, holds HOLD, falls and holds HOLD again
# With the driver off, an internal node beside the output stack floats and keeps drawing a sub-threshold tail long
# after the ramp, so the figure grows slowly with HOLD (ebufn_1 Z moves by about 2% from 1 ns to 5 ns). We count
# the first nanosecond, which is what a driver of the net sees.
THREE_STATE_RAMP = 100e-12
SETTLE = 0.5e-9
HOLD = 1.0e-9


def cell_netlist() -> netlist.Netlist:
    return netlist.read(kit.pdk_root() / "sky130A" / "libs.ref" / STANDARD_CELLS / "spice" / f"{STANDARD_CELLS}.spice")


def cell_liberty(corner: Corner) -> Path:
    """The kit's standard-cell Liberty at `corner`, else the first shipped one.

    We take only pin directions and three_state functions from it, and those are the same at every corner.
    """
    folder = kit.pdk_root() / "sky130A" / "libs.ref" / STANDARD_CELLS / "lib"
    for path in [folder / f"{STANDARD_CELLS}__{corner.name}.lib", *sorted(folder.glob(kit.CORNER_LIBRARIES))]:
        if path.is_file() and not path.stem.endswith("_ccsnoise"):
            return path
    raise CapacitanceError(f"{folder} holds no {kit.CORNER_LIBRARIES}")


def liberty_pins(path: Path, cell: str) -> dict[str, dict[str, str]]:
    """The direction and three_state function of each pin of `cell`, as far as the Liberty states them."""
    found = [group for group in parse_liberty(read_text(path, "library")).groups("cell") if group.name == cell]
    if not found:
        raise CapacitanceError(f"{path} has no cell {cell}")
    return {pin.name: {name: pin.attribute(name) for name in ("direction", "three_state")
                       if pin.attribute(name) is not None}
            for pin in found[0].groups("pin")}


def liberty_value(function: str, levels: dict[str, int]) -> int:
    """A Liberty function at the given levels: ! and ' invert, & * and a space are and, | + or, ^ exclusive or."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise CapacitanceError(f"function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    def both():
        value = differ()
        while peek() is not None and peek() not in ("|", "+", "^", ")", "'"):
            if peek() in ("&", "*"):
                take()
            value &= differ()
        return value

    def differ():
        value = single()
        while peek() == "^":
            take()
            value ^= single()
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            if take() != ")":
                raise CapacitanceError(f"function {function!r} has an unclosed parenthesis")
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in levels:
                raise CapacitanceError(f"function {function!r} names {token}, which has no level")
            value = levels[token]
        else:
            raise CapacitanceError(f"cannot read {token!r} in function {function!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    value = either()
    if position != len(tokens):
        raise CapacitanceError(f"cannot read function {function!r} past {tokens[position]!r}")
    return value


@dataclass(frozen=True)
class PinRamp:
    """The source on the pin: 0 until `up`, the supply from `up + ramp` until `down`, 0 again from `down + ramp`."""
    source: str
    node: str
    ramp: float
    supply: float

    @property
    def up(self) -> float:
        return SETTLE

    @property
    def down(self) -> float:
        return SETTLE + self.ramp + HOLD

    @property
    def stop(self) -> float:
        return self.down + self.ramp + HOLD

    def line(self) -> str:
        times = (0.0, self.up, self.up + self.ramp, self.down, self.down + self.ramp)
        levels = (0.0, 0.0, self.supply, self.supply, 0.0)
        points = " ".join(f"{time:.6g} {level:g}" for time, level in zip(times, levels))
        return f"{self.source} {self.node} 0 pwl({points})"

    def command(self) -> str:
        return f"tran {self.ramp / 100:.6g} {self.stop:.6g} 0 {self.ramp / 20:.6g}"


@dataclass
class ThreeStateDeck:
    text: str
    cell: str
    pin: str
    levels: dict[str, int]
    stimulus: PinRamp


@dataclass(frozen=True)
class ThreeStateStimulus:
    """The three-state `pin` moved 0 to supply and back with a `ramp` (s, 0-100%), every input held at `levels`."""
    pin: str
    levels: dict[str, int]
    ramp: float = THREE_STATE_RAMP


def three_state_deck(cell: str, stimulus: ThreeStateStimulus, corner: Corner, cells: netlist.Netlist | None = None,
                     header: str | None = None) -> ThreeStateDeck:
    """One three-state pin of a standard cell under `stimulus`.

    The levels must turn the pin's driver off, as the kit Liberty's three_state function of the pin states.
    """
    pin, levels, ramp = stimulus.pin, stimulus.levels, stimulus.ramp

    cells = cells if cells is not None else cell_netlist()
    if cell not in cells:
        raise CapacitanceError(f"{cells.source} has no cell {cell}")
    ports = cells[cell].ports
    if pin not in ports:
        raise CapacitanceError(f"{cell} has no pin {pin}; its pins are {', '.join(ports)}")
    unknown = [name for name in levels if name not in ports]
    if unknown:
        raise CapacitanceError(f"{cell} has no pin {', '.join(unknown)}, which was given a level")
    for name, level in levels.items():
        if name == pin or name in SUPPLY_PINS:
            raise CapacitanceError(f"{cell} {name} is the pin under test or a supply and takes no level")
        if level not in (0, 1):
            raise CapacitanceError(f"{cell} {name}: level {level!r} is neither 0 nor 1")

    liberty = cell_liberty(corner)
    pins = liberty_pins(liberty, cell)
    function = pins.get(pin, {}).get("three_state")
    if function is None:
        raise CapacitanceError(f"{cell} {pin} has no three_state function in {liberty}, so it is not a three-state pin")
    inputs = [name for name in ports
              if name != pin and name not in SUPPLY_PINS and pins.get(name, {}).get("direction") != "output"]
    undriven = [name for name in inputs if name not in levels]
    if undriven:
        raise CapacitanceError(f"{cell}: input {', '.join(undriven)} is left undriven; every input needs a level")
    given = " ".join(f"{name}={level}" for name, level in levels.items())
    if not liberty_value(function, levels):
        raise CapacitanceError(f"{cell} {pin}: {given} turns the driver on, since three_state {function!r} "
                               f"is false there")

    stimulus = PinRamp(f"v{pin.lower()}", pin.lower(), ramp, corner.vdd)
    nodes = {name: name.lower() for name in ports}
    nodes.update({name: "vdd" if level else "0" for name, level in SUPPLY_PINS.items()})
    held = [f"v{nodes[name]} {nodes[name]} 0 {{supply}}" if level else f"v{nodes[name]} {nodes[name]} 0 0"
            for name, level in levels.items()]
    text = Template((flow.DECKS / "three_state.sp").read_text()).substitute(
        cell=cell, pin=pin, levels=given, ramp=f"{ramp * 1e12:g} ps", corner=corner.name,
        header=(header if header is not None else kit.model_header(corner)).strip(), supply=f"{corner.vdd:g}",
        held="\n".join(held), stimulus=stimulus.line(), connections=" ".join(nodes[name] for name in ports),
        subckt="".join(cells.text(name) for name in cells.closure(cell)).strip())
    return ThreeStateDeck(text, cell, pin, dict(levels), stimulus)


def three_state_job(deck: ThreeStateDeck) -> runs.Job:
    stimulus = deck.stimulus
    point = runs.Point((stimulus.command(),), (f"i({stimulus.source})",))
    words = [deck.cell, deck.pin, *(f"{name}={level}" for name, level in deck.levels.items()),
             f"ramp {stimulus.ramp * 1e12:g}ps"]
    return runs.Job(deck.text, [point], kind="stage", item="three-state " + " ".join(words))


def read_three_state(wave: dict, deck: ThreeStateDeck) -> PinCapacitance:
    """Rise and fall capacitance of the pin, each from the charge of its own move up to LEAD before the next."""
    stimulus = deck.stimulus
    key = f"i({stimulus.source})"
    for name in ("time", key):
        if name not in wave:
            raise measure.MeasureError(f"{deck.cell} {deck.pin}: the run gave no {name}")
    try:
        rise = charge_capacitance(wave["time"], wave[key], stimulus.up - LEAD, stimulus.down - LEAD,
                                  stimulus.supply)
        fall = charge_capacitance(wave["time"], wave[key], stimulus.down - LEAD, stimulus.stop - LEAD,
                                  -stimulus.supply)
    except CapacitanceError as error:
        raise CapacitanceError(f"{deck.cell} {deck.pin}: {error}") from None
    for edge, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise measure.MeasureError(f"{deck.cell} {deck.pin}: {edge} gives {value * 1e15:.4g} fF")
    return PinCapacitance(deck.pin, rise, fall)

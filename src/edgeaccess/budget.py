"""CI's CPU budget: prices read from the budget document, held item by item against what a CI run used, each row
scaled by the speed of its own kind of work measured in the same run."""

from __future__ import annotations

import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

HEADING = "## CI budget"
COLUMNS = ["item", "kind", "measured as", "runs", "CPU s each", "CPU s"]

# The whole CI with every corner at the fast kind's prices. The slow kind takes up to 2.9 times as long, so this
# keeps it within CI's 120 minutes on two cores.
LIMIT_CPU_SECONDS = 4000

# The speed of each kind of work: a measurement of this run against the price that the document gives it.
# ngspice runs are priced by the fresh sample's path reads and everything else by a fixed Python workload,
# because a path read's CPU time grows with the load on the other cores far more than the tests' does.
YARDSTICK = re.compile(r"^Yardstick (\w+): ([\d,.]+) CPU s, measured as `([^`]+)`")
SPEED = "speed"
PYTHON_SPEED = "speed python"

# The cores that the CI run had, which the prices assume to be two
CORES = "cores"
PRICED_CORES = 2

# What signoff used apart from the edgeaccess commands that it ran
SIGNOFF_STEP = "step signoff"
SIGNOFF_OWN = "signoff's own checks"

# Environment of a CI run: the CPU log, and the project's root, so that a command run in a fault's copy of the
# project logs under a name of its own
LOG = "EDGEACCESS_CPU_LOG"
CI_ROOT = "EDGEACCESS_CI_ROOT"


class BudgetError(ValueError):
    pass


# A row measured as the sum of several log items names them joined by this, each in backticks
JOIN = " + "


@dataclass(frozen=True)
class Yardstick:
    kind: str
    cpu: float
    item: str


@dataclass(frozen=True)
class Row:
    item: str
    kind: str
    measured: str
    runs: int | None
    each: float | None
    cpu: float

    @property
    def members(self) -> tuple[str, ...]:
        """The log items whose sum this row is measured as."""
        return tuple(self.measured.split(JOIN))


def number(text: str, what: str) -> float:
    try:
        return float(text.replace(",", ""))
    except ValueError:
        raise BudgetError(f"{what}: '{text}' is not a number") from None


def read(path: str | Path) -> tuple[list[Row], float, dict[str, Yardstick]]:
    """The rows, the total and the yardstick of each kind of the CI budget section."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    if HEADING not in lines:
        raise BudgetError(f"{path}: no '{HEADING}' section")
    section = []
    for line in lines[lines.index(HEADING) + 1:]:
        if line.startswith("## "):
            break
        section.append(line)
    table = []
    for line in section:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or [cell.strip() for cell in table[0].strip("|").split("|")] != COLUMNS:
        raise BudgetError(f"{path}: the CI budget table must have the columns {', '.join(COLUMNS)}")

    yardsticks: dict[str, Yardstick] = {}
    for line in section:
        if line.startswith("Yardstick") and not YARDSTICK.match(line):
            raise BudgetError(f"{path}: '{line}' is not 'Yardstick KIND: N CPU s, measured as `ITEM`'")
        match = YARDSTICK.match(line)
        if not match:
            continue
        kind, cpu, item = match[1], number(match[2], f"{path}: {match[1]} yardstick"), match[3]
        if kind in yardsticks:
            raise BudgetError(f"{path}: the {kind} yardstick is given twice")
        if not cpu > 0:
            raise BudgetError(f"{path}: the {kind} yardstick must be positive")
        yardsticks[kind] = Yardstick(kind, cpu, item)
    if not yardsticks:
        raise BudgetError(f"{path}: the CI budget section gives no line 'Yardstick KIND: N CPU s, measured as `ITEM`'")

    rows, total = [], None
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise BudgetError(f"{path}: budget row '{line}' does not have {len(COLUMNS)} cells")
        item, kind, measured, runs, each, cpu = cells
        if item == "total":
            total = number(cpu, f"{path}: total")
            continue
        if kind not in yardsticks:
            raise BudgetError(f"{path}: '{item}' is of the kind '{kind}', which has no yardstick")
        if not measured:
            raise BudgetError(f"{path}: '{item}' does not say what it is measured as")
        members = [part.strip().strip("`") for part in measured.split(JOIN.strip())]
        if not all(members) or len(set(members)) != len(members):
            raise BudgetError(f"{path}: '{item}' is measured as '{measured}', which names an empty or repeated item")
        row = Row(item, kind, JOIN.join(members), int(number(runs, item)) if runs else None,
                  number(each, item) if each else None, number(cpu, item))
        if (row.runs is None) != (row.each is None):
            raise BudgetError(f"{path}: '{item}' gives runs or CPU s each, but not both")
        if row.runs is not None and abs(row.runs * row.each - row.cpu) > 0.5:
            raise BudgetError(f"{path}: '{item}' states {row.cpu:g} CPU s, but {row.runs} runs of {row.each:g} s "
                              f"are {row.runs * row.each:g}")
        rows.append(row)
    if total is None:
        raise BudgetError(f"{path}: the CI budget table has no total row")
    if not rows:
        raise BudgetError(f"{path}: the CI budget table has no item")
    unused = sorted(set(yardsticks) - {row.kind for row in rows})
    if unused:
        raise BudgetError(f"{path}: the {unused[0]} yardstick prices no row")
    return rows, total, yardsticks


def read_log(path: str | Path) -> dict[str, float]:
    """CPU seconds by item from a CI run's log, one 'item<TAB>seconds' line each, summed over equal items."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    measured: dict[str, float] = {}
    for number_, line in enumerate(lines, 1):
        parts = line.split("\t")
        if len(parts) != 2 or not parts[0].strip():
            raise BudgetError(f"{path}, line {number_}: '{line}' is not 'item<TAB>CPU seconds'")
        seconds = number(parts[1], f"{path}, line {number_}")
        if not seconds >= 0:
            raise BudgetError(f"{path}, line {number_}: {seconds:g} CPU s is no measurement")
        measured[parts[0]] = measured.get(parts[0], 0.0) + seconds
    if not measured:
        raise BudgetError(f"{path}: the CPU log is empty")
    return measured


def attributed(measured: dict[str, float]) -> dict[str, float]:
    """The log's items with signoff's step split into the commands it ran and its own checks."""
    items = {name: value for name, value in measured.items()
             if name not in (SPEED, PYTHON_SPEED, CORES, SIGNOFF_STEP)}
    if SIGNOFF_STEP in measured:
        ran = sum(value for name, value in items.items() if name.startswith(("bench ", "fault ")))
        items[SIGNOFF_OWN] = measured[SIGNOFF_STEP] - ran
    return items


def check(path: str | Path, measured: dict[str, float]) -> tuple[list[str], dict[str, float] | None]:
    """Problems with the budget and the measured CPU seconds, and the speed of each kind; no problems when all
    hold."""
    rows, total, yardsticks = read(path)
    problems = []
    summed = sum(row.cpu for row in rows)
    if abs(summed - total) > 0.5:
        problems.append(f"the items add up to {summed:g} CPU s, the total says {total:g}")
    if total > LIMIT_CPU_SECONDS:
        problems.append(f"the total {total:g} CPU s is over the {LIMIT_CPU_SECONDS} CPU s that the whole CI may "
                        "take at the prices of the budget")
    if CORES not in measured:
        problems.append(f"the log does not say how many cores the run had; the prices are for {PRICED_CORES}")
    elif measured[CORES] != PRICED_CORES:
        problems.append(f"the run had {measured[CORES]:g} cores; the prices are for {PRICED_CORES}")
    speeds = {}
    for kind, yardstick in sorted(yardsticks.items()):
        if not measured.get(yardstick.item, 0) > 0:
            problems.append(f"the log holds no measurement of the {kind} yardstick ('{yardstick.item}')")
        else:
            speeds[kind] = measured[yardstick.item] / yardstick.cpu
    if len(speeds) != len(yardsticks):
        return problems, None

    prices: dict[str, float] = {}
    scaled: dict[str, float] = {}
    for row in rows:
        prices[row.measured] = prices.get(row.measured, 0.0) + row.cpu
        scaled[row.measured] = scaled.get(row.measured, 0.0) + row.cpu * speeds[row.kind]
    # Benches that share runs through the cache are measured together: whichever starts first runs them
    owner: dict[str, str] = {}
    for name in prices:
        for member in name.split(JOIN):
            if member in owner:
                problems.append(f"'{member}' is measured in both '{owner[member]}' and '{name}'")
            owner.setdefault(member, name)
    own = {yardstick.item for yardstick in yardsticks.values()}
    items = {name: value for name, value in attributed(measured).items() if name not in own}
    for name, price in prices.items():
        missing = [member for member in name.split(JOIN) if member not in items]
        if missing:
            problems.append(f"'{name}' has a price of {price:g} CPU s but no measurement of "
                            f"{', '.join(repr(member) for member in missing)}")
            continue
        used = sum(items[member] for member in name.split(JOIN))
        if used > scaled[name]:
            problems.append(f"'{name}' used {used:.0f} CPU s, over its price of {price:g} scaled by the speeds of "
                            f"its kinds to {scaled[name]:.0f}")
    for name in sorted(set(items) - set(owner)):
        problems.append(f"'{name}' used {items[name]:.0f} CPU s and has no price")
    return problems, speeds


def speeds_text(speeds: dict[str, float] | None) -> str:
    if speeds is None:
        return "unknown speeds"
    return ", ".join(f"{kind} speed {speed:.3f}" for kind, speed in sorted(speeds.items()))


def used_cpu() -> float:
    """CPU seconds of this process and every child it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def in_copy() -> bool:
    """Whether this command runs in a copy of the project, as signoff's planted faults do."""
    root = os.environ.get(CI_ROOT)
    return bool(root) and Path(root).resolve() != Path.cwd().resolve()


def log(item: str, seconds: float) -> None:
    """One line of the CI run's CPU log, where one is kept."""
    path = os.environ.get(LOG)
    if path:
        with open(path, "a") as handle:
            handle.write(f"{item}\t{seconds:.1f}\n")

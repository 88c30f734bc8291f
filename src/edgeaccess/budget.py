"""CI's CPU budget, read from the budget document and held against what a CI run used."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

HEADING = "## CI budget"

# .ci/run must end within 60 minutes on 2 cores
LIMIT_CPU_SECONDS = 2 * 60 * 60


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    item: str
    runs: int | None
    each: float | None
    cpu: float


def number(text: str, what: str) -> float:
    try:
        return float(text.replace(",", ""))
    except ValueError:
        raise BudgetError(f"{what}: '{text}' is not a number") from None


def read(path: str | Path) -> tuple[list[Row], float]:
    """The rows and the total of the table under the CI budget heading."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    if HEADING not in lines:
        raise BudgetError(f"{path}: no '{HEADING}' section")
    start = lines.index(HEADING) + 1
    table = []
    for line in lines[start:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3 or [cell.strip() for cell in table[0].strip("|").split("|")] != \
            ["item", "runs", "CPU s each", "CPU s"]:
        raise BudgetError(f"{path}: the CI budget table must have the columns item, runs, CPU s each, CPU s")

    rows, total = [], None
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 4:
            raise BudgetError(f"{path}: budget row '{line}' does not have four cells")
        item, runs, each, cpu = cells
        if item == "total":
            total = number(cpu, f"{path}: total")
            continue
        row = Row(item, int(number(runs, item)) if runs else None, number(each, item) if each else None,
                  number(cpu, item))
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
    return rows, total


def check(path: str | Path, measured: float) -> list[str]:
    """Problems with the budget and the measured CPU seconds; none when both hold."""
    rows, total = read(path)
    problems = []
    summed = sum(row.cpu for row in rows)
    if abs(summed - total) > 0.5:
        problems.append(f"the items add up to {summed:g} CPU s, the total says {total:g}")
    if total > LIMIT_CPU_SECONDS:
        problems.append(f"the total {total:g} CPU s does not fit 60 minutes on 2 cores ({LIMIT_CPU_SECONDS} CPU s)")
    if not measured > 0:
        problems.append(f"the measured {measured:g} CPU s is no measurement")
    elif measured > total:
        problems.append(f"this run used {measured:g} CPU s, over the budget's {total:g}")
    return problems

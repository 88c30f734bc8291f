"""Two files compared as figures: the same text apart from numbers, and every number within a relative bound."""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

# BLAS kernels differ between machines in the last digits of a least-squares fit, so a refit on another machine
# gives the same figures only to about 1e-8 relative.
RELATIVE = 1e-6

# A number stands alone or ahead of its unit (278.6h, 5ps); digits inside a name (tt_025C_1v80, dout0) are text.
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FiguresError(ValueError):
    pass


def close(committed: float, built: float, relative: float = RELATIVE) -> bool:
    if committed == built:
        return True
    if math.isnan(committed) or math.isnan(built):
        return False
    return abs(committed - built) <= relative * max(abs(committed), abs(built))


def read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FiguresError(f"{path} is missing") from None
    except UnicodeDecodeError as error:
        raise FiguresError(f"{path}: byte {error.start} is not UTF-8 text") from None


def compare_json(committed, built, where: str, relative: float, problems: list[str]) -> None:
    numbers = (int, float)
    if isinstance(committed, bool) or isinstance(built, bool) or not (
            isinstance(committed, numbers) and isinstance(built, numbers)):
        if type(committed) is not type(built):
            problems.append(f"{where}: {type(committed).__name__} became {type(built).__name__}")
        elif isinstance(committed, dict):
            for key in sorted(set(committed) | set(built)):
                if key not in built:
                    problems.append(f"{where}.{key}: missing from the refit")
                elif key not in committed:
                    problems.append(f"{where}.{key}: not in the committed file")
                else:
                    compare_json(committed[key], built[key], f"{where}.{key}", relative, problems)
        elif isinstance(committed, list):
            if len(committed) != len(built):
                problems.append(f"{where}: {len(committed)} items became {len(built)}")
            else:
                for index, (old, new) in enumerate(zip(committed, built)):
                    compare_json(old, new, f"{where}[{index}]", relative, problems)
        elif committed != built:
            problems.append(f"{where}: {committed!r} became {built!r}")
    elif not close(committed, built, relative):
        problems.append(f"{where}: {committed!r} became {built!r}")


def compare_text(committed: str, built: str, relative: float, problems: list[str]) -> None:
    old_lines, new_lines = committed.splitlines(), built.splitlines()
    if len(old_lines) != len(new_lines):
        problems.append(f"{len(old_lines)} lines became {len(new_lines)}")
        return
    for number, (old, new) in enumerate(zip(old_lines, new_lines), 1):
        if NUMBER.sub("#", old) != NUMBER.sub("#", new):
            problems.append(f"line {number}: the text differs: {old!r} became {new!r}")
            continue
        for first, second in zip(NUMBER.findall(old), NUMBER.findall(new)):
            if not close(float(first), float(second), relative):
                problems.append(f"line {number}: {first} became {second}")


def compare(committed: Path, built: Path, relative: float = RELATIVE) -> list[str]:
    """Differences between the committed file and the built one; none when they agree as figures. A missing,
    unreadable or (for .json) unparsable file raises."""
    old, new = read(committed), read(built)
    problems: list[str] = []
    if Path(committed).suffix == ".json":
        parsed = []
        for path, text in ((committed, old), (built, new)):
            try:
                parsed.append(json.loads(text))
            except json.JSONDecodeError as error:
                raise FiguresError(f"{path}: not JSON ({error})") from None
        compare_json(*parsed, "", relative, problems)
    else:
        compare_text(old, new, relative, problems)
    return problems

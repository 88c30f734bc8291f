"""A fixed Python workload whose CPU time prices the CI items that are not path-deck runs. CI takes it in samples
between the tests (tests/conftest.py), so that it sees the load that the tests saw."""

from __future__ import annotations

import hashlib
import os
import re
import time
import zlib

from edgeaccess.budget import PYTHON_SPEED

# Limits by count, so that the work done is the same on every machine
SAMPLES = 12
ROUNDS = 15
LINES = 4000

# A sample is taken at the first test boundary this long after the last one
SPACING_SECONDS = 60.0

LOG = "EDGEACCESS_YARDSTICK_LOG"

NUMBER = re.compile(r"-?\d+\.\d+(?:e-?\d+)?")


def table_text(round_: int) -> str:
    """A Liberty-like text of index lines and values, different in every round."""
    lines = []
    for line in range(LINES):
        values = ", ".join(f"{(line * 7 + column * 13 + round_) % 997 * 1.0e-3:.6f}" for column in range(7))
        lines.append(f'      values ("{values}"); /* {line} */')
    return "\n".join(lines)


def fit(xs: list[float], ys: list[float]) -> tuple[float, float]:
    """Least-squares line through the points, in plain floats."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def workload(rounds: int = ROUNDS) -> str:
    """Parse, fit, hash and compress as the tests and the refit do; the digest shows the work was done in full."""
    digest = hashlib.sha256()
    for round_ in range(rounds):
        text = table_text(round_)
        values = [float(match) for match in NUMBER.findall(text)]
        by_row: dict[int, list[float]] = {}
        for index, value in enumerate(values):
            by_row.setdefault(index % 97, []).append(value)
        for row, ys in sorted(by_row.items()):
            slope, offset = fit([float(x) for x in range(len(ys))], ys)
            digest.update(f"{row}:{slope:.9e}:{offset:.9e}".encode())
        packed = zlib.compress(text.encode(), 6)
        digest.update(hashlib.sha256(zlib.decompress(packed)).digest())
    return digest.hexdigest()


class Sampler:
    """Takes the workload's samples between tests and logs the CPU time of each."""

    def __init__(self, log: str | os.PathLike, clock=time.monotonic):
        self.log = log
        self.clock = clock
        self.taken = 0
        self.last = clock()

    def sample(self) -> None:
        before = time.thread_time()
        workload(ROUNDS)
        seconds = time.thread_time() - before
        with open(self.log, "a") as handle:
            handle.write(f"{PYTHON_SPEED}\t{seconds:.3f}\n")
        self.taken += 1
        self.last = self.clock()

    def between_tests(self) -> None:
        if self.taken < SAMPLES and self.clock() - self.last >= SPACING_SECONDS:
            self.sample()

    def finish(self) -> None:
        while self.taken < SAMPLES:
            self.sample()

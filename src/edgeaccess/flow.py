"""What every deck of one macro at one corner shares: the set-up that runs or replays it, the load grid and the bound."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import devices, kit, netlist, records, runs
from .header import Corner
from .ngspice import read_spinit

# SPICE deck templates
DECKS = Path(__file__).parent / "decks"

# Reference load for h = C / C_ref
# The din pin capacitance is not measured yet, so the kit template's middle load stands in.
C_REF = 6.89e-15

# Load grid (F), the Liberty's load index
# 20.67 fF joins the kit template's loads because port 1's access changes mechanism above 13.78 fF. The stage
# law takes a load halfway between two grid loads into its grid where its check there misses, for REFINE rounds.
LOAD_INDEX = (1.7225e-15, 3.445e-15, 6.89e-15, 13.78e-15, 20.67e-15, 27.56e-15)
REFINE = 2


@dataclass
class Setup:
    macro: str
    corner: Corner
    cores: int | None = None
    root: Path = field(default_factory=Path.cwd)
    header: str | None = None
    netlist: netlist.Netlist | None = None
    replay: records.Replay | None = None
    reuse: dict[str, dict] = field(default_factory=dict)

    def __post_init__(self):
        self.views = kit.views(self.macro)
        self.kit = self.netlist or netlist.read(self.views.spice)
        if self.header is None:
            self.header = kit.model_header(self.corner)
        self.compiler = devices.Compiler(self.header, Path.cwd(), self.kit)
        self.ledger = runs.Ledger()
        self.spinit = read_spinit()
        self.version = runs.version()
        self.records: list[dict] = []

    @property
    def reference(self) -> kit.Reference:
        """The kit's Liberty at this corner, which the median errors and the operating conditions are held to."""
        return kit.reference(self.macro, self.corner)

    def run(self, jobs, cache_dir=None):
        return runs.run_jobs(jobs, self.cores, root=self.root, ledger=self.ledger, cache_dir=cache_dir)

    def measure(self, jobs: list[runs.Job], kind: str, read_class: type, read) -> list[list[list]]:
        """Reads of every point of every job, by job and point; `read(job_index, point_index, wave)` gives a
        point's reads. A replay takes them from the committed runs in place of ngspice."""
        parts = [runs.point_records(job, self.spinit, self.version) for job in jobs]
        if self.replay is not None:
            found = []
            for index, (job, job_parts) in enumerate(zip(jobs, parts)):
                found.append(self.replay.take(job, job_parts, kind, read_class,
                                              lambda point, wave, index=index: read(index, point, wave)))
            self.records = self.replay.used
            return found
        # a job whose every point is a committed run in `reuse` is taken from there and not simulated
        reused = [all(point["key"] in self.reuse for point in job_parts) for job_parts in parts]
        simulated = iter(self.run([job for job, taken in zip(jobs, reused) if not taken]))
        found = []
        for index, (job, job_parts, taken) in enumerate(zip(jobs, parts, reused)):
            job_reads = []
            if taken:
                for point in job_parts:
                    run = self.reuse[point["key"]]
                    self.records.append(run)
                    job_reads.append(records.reads_of(run, kind, read_class))
                found.append(job_reads)
                continue
            for point, (point_parts, wave) in enumerate(zip(job_parts, next(simulated))):
                reads = read(index, point, wave)
                self.records.append(records.record(job, point, point_parts, kind, reads))
                job_reads.append(reads)
            found.append(job_reads)
        return found


def within(model: float, reference: float, percent: float = 5.0, absolute: float = 2e-12) -> bool:
    """The project's accuracy bound: within 5% or 2 ps, whichever is looser."""
    # the factor keeps a value exactly on the bound inside despite rounding in the subtraction
    return abs(model - reference) <= max(abs(reference) * percent / 100, absolute) * (1 + 1e-9)


def to_json(value):
    if isinstance(value, (np.floating,)):
        return float(value)
    if hasattr(value, "__dataclass_fields__"):
        return {key: to_json(item) for key, item in asdict(value).items()}
    if isinstance(value, dict):
        return {str(key): to_json(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [to_json(item) for item in value]
    return value


def write_json(path: Path, value) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(value), indent=1, sort_keys=True) + "\n")


def write_record(setup: Setup, target: Path, record: dict, earlier_runs: list | None = None) -> Path:
    """A record made apart from the build, with every run of `setup`, after the `earlier_runs` that it keeps from
    an earlier record, by name and key only."""
    write_json(target, {**record, "runs": list(earlier_runs or [])
                        + [[run["run"], run["key"]] for run in setup.records]})
    print(setup.ledger.table())
    print(f"wrote {target}")
    return target

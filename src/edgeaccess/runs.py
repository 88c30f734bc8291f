"""ngspice worker processes, the result cache and the run ledger."""

from __future__ import annotations

import ctypes
import fcntl
import hashlib
import json
import math
import multiprocessing
import os
import queue
import re
import shlex
import signal
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .ngspice import NgspiceError, Session, default_spinit, library_path, named, read_spinit, version

# bump when the stored layout or the key recipe changes
CACHE_FORMAT = 1

KINDS = ("stage", "path")

MAIN_GUARD = "call run_jobs under if __name__ == '__main__'"

# A cache folder that every command of one CI run shares, so that a run made by one bench serves the later ones
SHARED_CACHE = "EDGEACCESS_CACHE"


class RunError(NgspiceError):
    pass


@dataclass(frozen=True)
class Point:
    """Control commands for one simulation and the vectors to bring back."""

    commands: tuple[str, ...]
    vectors: tuple[str, ...] = ()

    def __post_init__(self):
        commands = (self.commands,) if isinstance(self.commands, str) else tuple(self.commands)
        vectors = (self.vectors,) if isinstance(self.vectors, str) else tuple(self.vectors)
        if not commands:
            raise ValueError("a point needs at least one command")
        object.__setattr__(self, "commands", commands)
        object.__setattr__(self, "vectors", vectors)


@dataclass
class Job:
    """A deck loaded once in a worker and the points run on it in order.

    Stage decks take a core. Path decks also take memory, `rss_gb` being the
    resident size measured for the deck (GiB).
    """

    deck: str
    points: list[Point]
    kind: str = "stage"
    rss_gb: float = 0.0
    item: str | None = None

    def __post_init__(self):
        self.points = list(self.points)
        if self.kind not in KINDS:
            raise ValueError(f"job kind {self.kind!r} is not one of {KINDS}")
        if not self.points:
            raise ValueError(f"job {self.title!r} has no points")
        if self.kind == "path" and not self.rss_gb > 0:
            raise ValueError(f"path job {self.title!r} needs its measured rss_gb, got {self.rss_gb!r}")

    @property
    def title(self) -> str:
        lines = self.deck.splitlines()
        return lines[0].strip() if lines else ""

    @property
    def label(self) -> str:
        return self.item or self.title.lstrip("* ").strip() or "untitled"


# deck text and model files

PDK_ROOT_REFERENCE = re.compile(r"\$\{PDK_ROOT\}|\$PDK_ROOT\b")
INCLUDE = re.compile(r"^\s*\.(include|incl|inc|lib)\s+(\S.*)$", re.IGNORECASE)
SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


def expand_pdk_root(text: str, pdk_root: str | os.PathLike | None = None) -> str:
    if not PDK_ROOT_REFERENCE.search(text):
        return text
    value = str(pdk_root) if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not value:
        raise RunError("the deck uses $PDK_ROOT but PDK_ROOT is not set")
    return PDK_ROOT_REFERENCE.sub(lambda match: value, text)


_file_digests: dict[tuple[str, int, int], str] = {}


def file_digest(path: Path) -> str:
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    if key not in _file_digests:
        _file_digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[key]


def section_lines(path: Path, lines: list[str], section: str) -> list[str]:
    header = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE)
    for start, line in enumerate(lines):
        if header.match(line):
            block = []
            for inner in lines[start + 1:]:
                if SECTION_END.match(inner):
                    return block
                block.append(inner)
            raise RunError(f"section {section} in {path} has no .endl")
    raise RunError(f"no section {section} in {path}")


_model_digests: dict[tuple, tuple[str, list[tuple[str, int, int]]]] = {}


def model_digest(deck_text: str, pdk_root: str | os.PathLike | None = None) -> str:
    """Digest of every file the deck reads through .lib and .include, nested.

    Only the selected section of a .lib file is followed, but the whole file is
    hashed. Relative paths inside a model file are taken from that file's
    folder, as ngspice does.
    """
    # decks that name the same model files share a digest while none of those files has changed
    lines = tuple(line for line in deck_text.splitlines() if INCLUDE.match(line))
    known = _model_digests.get((lines, str(pdk_root)))
    if known is not None and all(_stat(path) == (mtime, size) for path, mtime, size in known[1]):
        return known[0]
    digest, files = _model_digest(lines, pdk_root)
    _model_digests[(lines, str(pdk_root))] = (digest, files)
    return digest


def _stat(path: str) -> tuple[int, int] | None:
    try:
        stat = os.stat(path)
    except OSError:
        return None
    return stat.st_mtime_ns, stat.st_size


def _model_digest(deck_lines: tuple[str, ...], pdk_root) -> tuple[str, list[tuple[str, int, int]]]:
    digest = hashlib.sha256()
    visited: set[tuple[str, str | None]] = set()

    def follow(line: str, folder: Path | None, source: str) -> None:
        match = INCLUDE.match(line)
        if not match:
            return
        try:
            arguments = shlex.split(expand_pdk_root(match.group(2), pdk_root))
        except ValueError as error:
            raise RunError(f"cannot read {line.strip()!r} in {source}: {error}") from None
        if match.group(1).lower() == "lib":
            if len(arguments) < 2:
                return  # section header
            name, section = arguments[0], arguments[1]
        else:
            name, section = arguments[0], None

        path = Path(name)
        if not path.is_absolute():
            if folder is None:
                raise RunError(
                    f"{line.strip()!r} in the deck is relative; workers run in their own "
                    "folders, so use an absolute path or $PDK_ROOT"
                )
            path = folder / path
        path = Path(os.path.normpath(path))
        visit(path, section, source)

    def visit(path: Path, section: str | None, source: str) -> None:
        key = (str(path), section.lower() if section else None)
        if key in visited:
            return
        visited.add(key)
        if not path.is_file():
            raise FileNotFoundError(f"{path}, read by {source}, does not exist")
        digest.update(f"{path}\0{section}\0{file_digest(path)}\n".encode())
        files.append((str(path), *_stat(str(path))))
        lines = path.read_text(errors="replace").splitlines()
        if section is not None:
            lines = section_lines(path, lines, section)
        for line in lines:
            follow(line, path.parent, str(path))

    files: list[tuple[str, int, int]] = []
    for line in deck_lines:
        follow(line, None, "the deck")
    return digest.hexdigest(), files


def point_records(job: Job, spinit_lines: list[str], ngspice_version: str,
                  pdk_root: str | os.PathLike | None = None) -> list[dict]:
    """The cache key of each point of `job` with everything it is made of, the deck given by its sha256.

    ngspice keeps alterparam and alter changes from one point to the next, so
    a point's key covers the commands of every earlier point of the job too.
    """
    deck = expand_pdk_root(job.deck, pdk_root)
    deck_digest = hashlib.sha256(deck.encode()).hexdigest()
    models = model_digest(deck, pdk_root)
    records = []
    history: list[list[str]] = []
    for point in job.points:
        history.append(list(point.commands))
        record = {
            "format": CACHE_FORMAT,
            "deck": deck,
            "commands": [list(commands) for commands in history],
            "vectors": sorted(set(point.vectors)),
            "spinit": list(spinit_lines),
            "version": ngspice_version,
            "models": models,
        }
        key = hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()
        records.append({"key": key, **record, "deck": deck_digest})
    return records


def point_keys(job: Job, spinit_lines: list[str], ngspice_version: str,
               pdk_root: str | os.PathLike | None = None) -> list[str]:
    """One sha256 cache key per point of `job`."""
    return [record["key"] for record in point_records(job, spinit_lines, ngspice_version, pdk_root)]


# cache

class Cache:
    """Point results stored as .npz files named by their key."""

    def __init__(self, folder: str | os.PathLike):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / f"{key}.npz"

    def get(self, key: str) -> dict[str, np.ndarray] | None:
        path = self.path(key)
        if not path.exists():
            return None
        try:
            with np.load(path, allow_pickle=False) as data:
                names = [str(name) for name in data["names"]]
                return {name: data[f"a{index}"] for index, name in enumerate(names)}
        except Exception as error:
            raise RunError(f"cache entry {path} cannot be read ({error}); delete it") from None

    def put(self, key: str, arrays: dict[str, np.ndarray]) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.path(key)
        names = list(arrays)
        partial = path.with_name(f"{key}.{os.getpid()}.partial")
        with open(partial, "wb") as handle:
            np.savez(handle, names=np.array(names), **{f"a{index}": arrays[name] for index, name in enumerate(names)})
        os.replace(partial, path)


class Claims:
    """Exclusive locks on jobs by the key of their last point, so that two processes sharing a cache never run one
    job twice: the second waits for the first and then finds the job in the cache."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.held: dict[int, int] = {}

    def take(self, job_index: int, key: str) -> bool:
        self.folder.mkdir(parents=True, exist_ok=True)
        handle = os.open(self.folder / f"{key}.lock", os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(handle)
            return False
        self.held[job_index] = handle
        return True

    def release(self, job_index: int) -> None:
        handle = self.held.pop(job_index, None)
        if handle is not None:
            os.close(handle)

    def release_all(self) -> None:
        for job_index in list(self.held):
            self.release(job_index)


# ledger

@dataclass
class LedgerEntry:
    runs: int = 0
    hits: int = 0
    cpu_seconds: float = 0.0


class Ledger:
    """Runs, cache hits and worker CPU time per item, for the budget table."""

    def __init__(self):
        self.entries: dict[str, LedgerEntry] = {}

    def record(self, item: str, runs: int = 0, hits: int = 0, cpu_seconds: float = 0.0) -> None:
        entry = self.entries.setdefault(item, LedgerEntry())
        entry.runs += runs
        entry.hits += hits
        entry.cpu_seconds += cpu_seconds

    def table(self) -> str:
        rows = ["| Item | Runs | Cache hits | CPU s |", "|---|---:|---:|---:|"]
        for item, entry in self.entries.items():
            rows.append(f"| {item} | {entry.runs} | {entry.hits} | {entry.cpu_seconds:.1f} |")
        runs = sum(entry.runs for entry in self.entries.values())
        hits = sum(entry.hits for entry in self.entries.values())
        seconds = sum(entry.cpu_seconds for entry in self.entries.values())
        rows.append(f"| Total | {runs} | {hits} | {seconds:.1f} |")
        return "\n".join(rows)


# memory slots

def available_memory_gb(meminfo: str | os.PathLike = "/proc/meminfo") -> float:
    try:
        text = Path(meminfo).read_text()
    except OSError as error:
        raise RunError(f"cannot read {meminfo}: {error.strerror}") from None
    match = re.search(r"^MemAvailable:\s+(\d+)\s+kB\s*$", text, re.MULTILINE)
    if not match:
        raise RunError(f"no MemAvailable line in {meminfo}")
    return int(match.group(1)) / 2**20


def path_slots(rss_gb: list[float], available_gb: float, cores: int) -> int:
    """How many path decks may run at once, sized by the largest of them."""
    if not rss_gb:
        raise RunError("no path decks to size slots for")
    largest = max(rss_gb)
    if not largest > 0:
        raise RunError(f"path deck RSS must be positive, got {largest!r}")
    slots = min(cores, math.floor(available_gb / largest))
    if slots < 1:
        raise RunError(f"a path deck needs {largest:g} GB but only {available_gb:.2f} GB is available")
    return slots


# workers

def tran_arguments(words: list[str]) -> tuple[list[str], bool]:
    uic = bool(words) and words[-1].lower() == "uic"
    if uic:
        words = words[:-1]
    if not 2 <= len(words) <= 4:
        raise NgspiceError(f"tran takes step, stop, [start, [max step]], got {' '.join(words)!r}")
    return words, uic


def run_point(session: Session, commands: tuple[str, ...], names: tuple[str, ...]) -> dict[str, np.ndarray]:
    # drop the plots of earlier points so a long job does not pile them up
    session.command("destroy all")

    for text in commands:
        words = text.split()
        if words and words[0].lower() == "tran":
            arguments, uic = tran_arguments(words[1:])
            session.tran(*arguments, uic=uic)
        else:
            session.command(text)

    if "time" not in session.vector_names():
        raise NgspiceError(f"no transient plot after {list(commands)}")
    arrays = {"time": session.vector("time")}
    for name in names:
        arrays[name] = session.vector(name)
    return arrays


PR_SET_PDEATHSIG = 1


def die_with_parent(parent: int) -> None:
    """Have the kernel kill this worker when the process that started it dies, however it dies."""
    libc = ctypes.CDLL("libc.so.6", use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    # the parent may have gone before prctl took effect
    if os.getppid() != parent:
        os._exit(1)


def worker_main(index: int, folder: str, library: str, keyed: str, spinit: str, inbox, outbox, parent: int) -> None:
    # SIGINT reaches the whole process group; the parent ends its workers itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        die_with_parent(parent)
        Path(folder).mkdir(parents=True, exist_ok=True)
        os.chdir(folder)
        session = Session(library, spinit)
        # the cache keys carry the version probed before the batch, which must be the loaded library's own
        if session.version != keyed:
            raise NgspiceError(f"libngspice {named(library)} loaded as {session.version}, but the runs are keyed "
                               f"by {keyed}")
    except Exception as error:
        outbox.put(("fatal", index, None, None, f"{type(error).__name__}: {error}"))
        return

    # One job a worker: libngspice 45 gets slower at every circuit it loads into one session (the 350-device flop
    # slice of port 1 took 5, 19, 31, 60 and 134 s to load in turn), so each deck gets a fresh process.
    task = inbox.get()
    if task is None:
        return
    job_index, deck, points = task
    point_index = None
    try:
        start = time.process_time()
        session.load(deck)
        outbox.put(("loaded", index, job_index, None, time.process_time() - start))
        for point_index, (commands, names) in enumerate(points):
            start = time.process_time()
            arrays = run_point(session, commands, names)
            outbox.put(("point", index, job_index, point_index, (arrays, time.process_time() - start)))
        outbox.put(("done", index, job_index, None, None))
    except Exception as error:
        outbox.put(("error", index, job_index, point_index, f"{type(error).__name__}: {error}"))


@dataclass
class Worker:
    index: int
    process: multiprocessing.Process
    inbox: object
    log: Path
    job: int | None = None
    point: int | None = None


@dataclass
class Batch:
    jobs: list[Job]
    decks: list[str]
    keys: list[list[str]]
    results: list[list[dict] | None]
    cpu: dict[int, float] = field(default_factory=dict)


WORKER_LOG = "worker.log"


def start_worker(context, index: int, folder: Path, library: str, keyed: str, spinit: Path, outbox) -> Worker:
    """A worker whose stderr goes to `worker.log` in its run folder, so that a death before it could report
    anything (an import error, a script without a main guard) can still be told with its cause."""
    folder.mkdir(parents=True, exist_ok=True)
    inbox = context.Queue()
    process = context.Process(target=worker_main, args=(index, str(folder), library, keyed, str(spinit), inbox,
                                                        outbox, os.getpid()), daemon=True)
    saved = os.dup(2)
    try:
        with open(folder / WORKER_LOG, "wb") as log:
            os.dup2(log.fileno(), 2)
            process.start()
    finally:
        os.dup2(saved, 2)
        os.close(saved)
    return Worker(index, process, inbox, folder / WORKER_LOG)


def death(worker: Worker) -> str:
    """Why a worker died, from its exit code and the last lines of its stderr."""
    reason = f"worker {worker.index} died with exit code {worker.process.exitcode}"
    try:
        lines = [line for line in worker.log.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        lines = []
    if lines:
        reason += f"; its stderr ({worker.log}) ends: {lines[-1].strip()}"
    if any("bootstrapping phase" in line or MAIN_GUARD in line for line in lines):
        reason += "; the script that runs the jobs must call them under if __name__ == '__main__', because " \
                  "each worker imports that script again"
    return reason


def failure(job: Job, point_index: int | None, reason: str) -> RunError:
    if point_index is None:
        where = "while loading"
    else:
        where = f"point {point_index} {list(job.points[point_index].commands)}"
    return RunError(f"{job.title!r} {where}: {reason}")


def run_pending(batch: Batch, pending: list[int], cache: Cache, ledger: Ledger, cores: int,
                path_limit: int, runs_folder: Path, library: str, keyed: str, spinit: Path) -> None:
    context = multiprocessing.get_context("spawn")
    outbox = context.Queue()
    workers: list[Worker | None] = [None] * min(cores, len(pending))
    waiting = list(pending)
    running_paths = 0
    claims = Claims(cache.folder)

    def claim_next() -> int | None:
        """The first waiting job that no other process is running, once the cache still lacks it."""
        for job_index in list(waiting):
            if batch.jobs[job_index].kind == "path" and running_paths >= path_limit:
                continue
            if not claims.take(job_index, batch.keys[job_index][-1]):
                continue
            stored = [cache.get(key) for key in batch.keys[job_index]]
            if all(arrays is not None for arrays in stored):
                batch.results[job_index] = stored
                ledger.record(batch.jobs[job_index].label, hits=len(stored))
                claims.release(job_index)
                waiting.remove(job_index)
                continue
            return job_index
        return None

    try:
        while waiting or any(worker is not None and worker.job is not None for worker in workers):
            for slot, worker in enumerate(workers):
                if worker is not None and worker.job is not None:
                    continue
                choice = claim_next()
                if choice is None:
                    break
                if worker is None:
                    worker = workers[slot] = start_worker(context, slot, runs_folder / str(slot), library, keyed,
                                                          spinit, outbox)
                waiting.remove(choice)
                job = batch.jobs[choice]
                running_paths += job.kind == "path"
                worker.job, worker.point = choice, None
                batch.cpu[choice] = 0.0
                batch.results[choice] = [None] * len(job.points)
                worker.inbox.put((choice, batch.decks[choice], [(point.commands, point.vectors) for point in job.points]))

            # poll so a worker killed by the system is noticed
            try:
                kind, index, job_index, point_index, payload = outbox.get(timeout=1.0)
            except queue.Empty:
                for worker in workers:
                    if worker is not None and worker.job is not None and not worker.process.is_alive():
                        raise failure(batch.jobs[worker.job], worker.point, death(worker))
                continue

            worker = workers[index]
            if kind == "fatal":
                raise RunError(f"worker {index} could not start ngspice: {payload}")
            job = batch.jobs[job_index]
            if kind == "error":
                worker.job = None
                raise failure(job, point_index, payload)
            if kind == "loaded":
                batch.cpu[job_index] += payload
                worker.point = 0
            elif kind == "point":
                arrays, seconds = payload
                batch.cpu[job_index] += seconds
                batch.results[job_index][point_index] = arrays
                cache.put(batch.keys[job_index][point_index], arrays)
                worker.point = point_index + 1
            elif kind == "done":
                ledger.record(job.label, runs=len(job.points), cpu_seconds=batch.cpu[job_index])
                claims.release(job_index)
                running_paths -= job.kind == "path"
                worker.process.join(timeout=10)
                workers[index] = None
    finally:
        claims.release_all()
        workers = [worker for worker in workers if worker is not None]
        for worker in workers:
            if worker.job is not None:
                worker.process.terminate()
            else:
                worker.inbox.put(None)
        for worker in workers:
            worker.process.join(timeout=10)
            if worker.process.is_alive():
                worker.process.kill()
                worker.process.join()
            # A deck still in the queue's pipe would hold the exit forever, since no worker reads it now.
            worker.inbox.cancel_join_thread()


def default_cores() -> int:
    """The cores this process may run on, so that `taskset -c 0,1` gives two workers on a larger machine."""
    return len(os.sched_getaffinity(0))


def run_jobs(jobs: list[Job], cores: int | None = None, *, root: str | os.PathLike | None = None,
             cache_dir: str | os.PathLike | None = None, ledger: Ledger | None = None,
             library: str | None = None, spinit: str | os.PathLike | None = None,
             pdk_root: str | os.PathLike | None = None,
             meminfo: str | os.PathLike = "/proc/meminfo") -> list[list[dict[str, np.ndarray]]]:
    """Run every point of every job and return the results in job order.

    Each result is a list with one dict per point, mapping `time` and the
    point's vector names to arrays. Cached points are returned without running
    ngspice. A job with any point missing from the cache runs whole, because
    its points depend on the ones before them.
    """
    # A spawned worker runs the main script again while it starts; without this the worker would wait on the job
    # claims that its parent holds.
    if getattr(multiprocessing.current_process(), "_inheriting", False):
        raise RunError(f"run_jobs was called while a worker imported the main script; {MAIN_GUARD}")
    jobs = list(jobs)
    cores = cores if cores is not None else default_cores()
    if cores < 1:
        raise ValueError(f"cores must be at least 1, got {cores}")
    root = Path(root if root is not None else Path.cwd()).resolve()
    if cache_dir is None:
        cache_dir = os.environ.get(SHARED_CACHE) or root / "build" / "cache"
    cache = Cache(Path(cache_dir))
    ledger = ledger if ledger is not None else Ledger()
    spinit = Path(spinit if spinit is not None else default_spinit()).resolve()
    spinit_lines = read_spinit(spinit)
    library = library if library is not None else library_path()
    ngspice_version = version(library)

    batch = Batch(jobs=jobs, decks=[], keys=[], results=[None] * len(jobs))
    pending = []
    for job_index, job in enumerate(jobs):
        ledger.record(job.label)  # rows in job order, not finishing order
        batch.decks.append(expand_pdk_root(job.deck, pdk_root))
        keys = point_keys(job, spinit_lines, ngspice_version, pdk_root)
        batch.keys.append(keys)
        stored = [cache.get(key) for key in keys]
        if all(arrays is not None for arrays in stored):
            batch.results[job_index] = stored
            ledger.record(job.label, hits=len(stored))
        else:
            pending.append(job_index)

    if pending:
        path_sizes = [jobs[job_index].rss_gb for job_index in pending if jobs[job_index].kind == "path"]
        path_limit = path_slots(path_sizes, available_memory_gb(meminfo), cores) if path_sizes else 0
        run_pending(batch, pending, cache, ledger, cores, path_limit, root / "build" / "runs", library,
                    ngspice_version, spinit)

    return batch.results

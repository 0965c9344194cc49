import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck as decks

BUILD = Path(os.environ.get("KICARD_BUILD", "build"))
SPICEINIT = "set num_threads=1\nset numdgt=15\n"

# ngspice only warns of a model parameter that it does not know, and then runs without it
_FAILURE = re.compile(
    r"\berror\b|could not find a valid modelname|timestep too small|singular matrix"
    r"|simulation\(s\) aborted|no such vector|fatal|unrecognized parameter",
    re.IGNORECASE)
_READBACK = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    def __init__(self, deck, message):
        super().__init__(f"{deck}: {message}")
        self.deck = deck


@dataclass(frozen=True)
class Output:
    name: str
    rows: int
    columns: int


@dataclass
class Job:
    name: str
    text: str
    outputs: tuple
    geometry: dict = field(default_factory=dict)
    readback: dict = field(default_factory=dict)
    cache: bool = False


def workers_default():
    # os.cpu_count() ignores taskset, so a pinned run would start a worker for every core of the machine
    return len(os.sched_getaffinity(0)) or 1


def run_folder(index, build=None):
    # the process id keeps two kicard commands on one build folder apart
    folder = Path(build or BUILD) / "run" / f"{os.getpid()}-worker-{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def parse_table(path, output, deck):
    if not path.is_file():
        raise SimulationError(deck, f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * output.columns or not all(decks.is_number(w) for w in words):
            raise SimulationError(deck, f"{path.name} line {number} is not {output.columns} x-y pairs: {line[:80]!r}")
        rows.append([float(w) for w in words[1::2]])
    if len(rows) != output.rows:
        raise SimulationError(deck, f"{path.name} has {len(rows)} rows, the plan asked for {output.rows}")
    table = np.array(rows, dtype=float).reshape(output.rows, output.columns)
    if not np.all(np.isfinite(table)):
        raise SimulationError(deck, f"{path.name} holds a value that is not finite")
    return table


def parse_readback(text, readback, deck):
    """readback maps a printed vector such as @m.x0.m0[w] to the value in metres that the plan gives it."""
    seen = {}
    for line in text.splitlines():
        match = _READBACK.match(line)
        if match and decks.is_number(match.group(2)):
            seen[match.group(1).lower()] = float(match.group(2))
    for vector, planned in readback.items():
        got = seen.get(vector.lower())
        if got is None:
            raise SimulationError(deck, f"ngspice printed no {vector}")
        if abs(got - planned) > 1e-6 * abs(planned):
            raise decks.GeometryError(f"{deck}: ngspice sees {vector} = {got:g} m, the plan gives {planned:g} m")


def simulate(job, folder):
    decks.check_geometry(job.text, job.geometry, job.name)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    deck_path = folder / "deck.sp"
    deck_path.write_text(job.text)
    returncode, stdout, stderr, seconds = _ngspice(folder)
    log = stdout + stderr
    (folder / "ngspice.log").write_text(log)
    where = f"{job.name} ({deck_path})"
    if returncode != 0:
        raise SimulationError(where, f"ngspice exited with {returncode}: {_first_failure(log)}")
    failure = _FAILURE.search(log)
    if failure:
        raise SimulationError(where, f"ngspice printed: {_line_of(log, failure.start())}")
    parse_readback(stdout, job.readback, where)
    return {o.name: parse_table(folder / f"{o.name}.dat", o, where) for o in job.outputs}, seconds


def _ngspice(folder):
    """Exit status, stdout, stderr and the CPU seconds (user and system) of one ngspice run in folder."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    stdout_path = folder / "ngspice.stdout"
    stderr_path = folder / "ngspice.stderr"
    with open(stdout_path, "w") as stdout, open(stderr_path, "w") as stderr:
        child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=stdout, stderr=stderr)
    # reap the child with wait4 for its own rusage, since RUSAGE_CHILDREN would mix in the children
    # that other worker threads reap meanwhile; the return code is set so that Popen never reaps it again
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    texts = stdout_path.read_text(), stderr_path.read_text()
    stdout_path.unlink()
    stderr_path.unlink()
    return child.returncode, *texts, usage.ru_utime + usage.ru_stime


def _line_of(text, index):
    start = text.rfind("\n", 0, index) + 1
    end = text.find("\n", index)
    return text[start:end if end >= 0 else None].strip()


def _first_failure(log):
    failure = _FAILURE.search(log)
    return _line_of(log, failure.start()) if failure else log.strip().splitlines()[-1:] or "no output"


class Cache:
    def __init__(self, build=None):
        self.folder = (build or BUILD) / "cache"

    def load(self, job):
        folder = self.folder / decks.key(job.text)
        arrays = folder / "arrays.npz"
        if not arrays.is_file():
            return None
        try:
            with np.load(arrays) as data:
                result = {o.name: data[o.name] for o in job.outputs}
        except Exception:
            return None
        for o in job.outputs:
            if result[o.name].shape != (o.rows, o.columns):
                return None
        return result

    def store(self, job, result):
        folder = self.folder / decks.key(job.text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(job.text)
        partial = folder / "arrays.partial.npz"
        np.savez_compressed(partial, **result)
        partial.replace(folder / "arrays.npz")


class Pool:
    def __init__(self, workers=None, build=None):
        self.workers = max(1, workers or workers_default())
        self.build = Path(build or BUILD)
        self.cache = Cache(self.build)
        self.runs = 0
        self.hits = 0
        self.core_seconds = 0.0
        self._counting = threading.Lock()

    def run(self, jobs):
        jobs = list(jobs)
        free = queue.Queue()
        for index in range(self.workers):
            free.put(run_folder(index, self.build))

        def one(job):
            if job.cache:
                cached = self.cache.load(job)
                if cached is not None:
                    with self._counting:
                        self.hits += 1
                    return cached
            folder = free.get()
            try:
                result, seconds = simulate(job, folder)
            finally:
                free.put(folder)
            with self._counting:
                self.runs += 1
                self.core_seconds += seconds
            if job.cache:
                self.cache.store(job, result)
            return result

        if self.workers == 1 or len(jobs) == 1:
            results = [one(job) for job in jobs]
        else:
            with ThreadPoolExecutor(max_workers=self.workers) as executor:
                results = list(executor.map(one, jobs))
        while not free.empty():
            shutil.rmtree(free.get(), ignore_errors=True)
        return results

    def run_one(self, job):
        return self.run([job])[0]


def clear_runs(build=None):
    shutil.rmtree((build or BUILD) / "run", ignore_errors=True)

# ==============================================================================
# spice.py    deck rendering and the ngspice worker pool
# ==============================================================================

import io
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

DECKS = Path(__file__).parent / "decks"
KIT_ENV = "ihp-sg13g2"
STEP_FLOOR = re.compile(r"timestep too small", re.I)
ERROR_PATTERNS = [STEP_FLOOR] + [
    re.compile(p, re.I) for p in (
        r"^\s*error", r"\berror:", r"simulation\(s\) aborted",
        r"singular matrix", r"gmin stepping failed", r"source stepping failed",
        r"no such vector", r"fatal", r"cannot\s+(open|find)", r"not found",
        r"iteration limit reached", r"unknown (parameter|subckt|model)",
    )
]


class SimulationError(RuntimeError):
    pass


class NotConverged(SimulationError):
    """ngspice gave up on a transient because its time step fell below its floor."""


class NotSettled(SimulationError):
    """A run ended before its output settled on its final DC level."""


# ------------------------------------------------------------------------------
# Deck rendering
# ------------------------------------------------------------------------------

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def spice_number(value):
    return f"{float(value):.9g}"


_environment.filters["sn"] = spice_number


def render(template, **context):
    return _environment.get_template(template).render(**context)


# ------------------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------------------

def check_output(text, deck, folder):
    for line in text.splitlines():
        if line.startswith("tran simulation interrupted"):
            continue
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                kind = NotConverged if STEP_FLOOR.search(line) else SimulationError
                raise kind(
                    f"ngspice reported '{line.strip()}' in deck {deck} (run folder {folder})")


def require_ngspice():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH: install ngspice 45 or add the folder "
                              "that holds it to PATH")


def run_deck(deck_text, name, folder, spiceinit, timeout_runs=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    for old in folder.glob("*.dat"):
        old.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT_ENV, OMP_NUM_THREADS="1")
    if "PDK_ROOT" not in environment:
        raise SimulationError("PDK_ROOT is not set")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(log)

    # the log names the cause where ngspice gave one, so it is read before the exit code
    if result.returncode != 0:
        check_output(log, deck, folder)
        raise SimulationError(f"ngspice exited {result.returncode} on deck {deck} "
                              f"(run folder {folder}): {log.strip().splitlines()[-1:]}")
    check_output(log, deck, folder)
    return log


def read_values(log, names, deck, folder):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise SimulationError(f"measurement {missing[0]} missing in deck {deck} (run folder {folder})")
    return {n: values[n.lower()] for n in names}


def read_wrdata(path, deck="", folder=""):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform {path.name} missing from deck {deck} (run folder {folder})")
    text = path.read_text()
    lines = text.splitlines()
    if len(lines) < 3:
        raise SimulationError(f"waveform {path.name} is empty in deck {deck} (run folder {folder})")
    names = lines[0].split()
    try:
        data = np.loadtxt(io.StringIO("\n".join(lines[1:])), ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform {path.name} is garbled in deck {deck} (run folder {folder})")
    if names[0] == "time":
        data = merge_repeated_times(data, path, deck, folder)
    return {name: data[:, i] for i, name in enumerate(names)}


def merge_repeated_times(data, path, deck, folder):
    """Rows of a transient in rising time, the last row of each printed time kept.

    Right after a breakpoint (a pwl corner) ngspice can take several steps far below
    the resolution that wrdata prints, so they print as one time. The last of them is
    the point the solver went on from.
    """
    step = np.diff(data[:, 0])
    backward = np.flatnonzero(step < 0)
    if backward.size:
        raise SimulationError(f"waveform {path.name} runs back in time at row "
                              f"{backward[0] + 2} in deck {deck} (run folder {folder})")
    return data[np.append(step > 0, True)]


def run_settled_points(deck_text, name, folder, spiceinit, count, window):
    """Run a deck of count points, each ending in wrdata pK.dat with a v(done) flag.

    The deck must echo "deck complete" at its end, and every point must have
    raised its settle flag before the run window of window seconds ran out.
    """
    folder = Path(folder)
    log = run_deck(deck_text, name, folder, spiceinit)
    if "deck complete" not in log:
        raise SimulationError(f"deck {folder / name}.sp stopped before its end "
                              f"(run folder {folder})")
    waves = []
    for k in range(count):
        wave = read_wrdata(folder / f"p{k}.dat", f"{name}.sp", folder)
        if wave["v(done)"][-1] < 0.5:
            raise NotSettled(
                f"point {k} did not settle within {window * 1e9:.0f} ns after the ramp "
                f"(deck {folder / name}.sp, run folder {folder})")
        waves.append(wave)
    return waves


# ------------------------------------------------------------------------------
# Worker pool
# ------------------------------------------------------------------------------

def available_cores():
    """Cores this process may run on, which taskset or a CI runner can narrow."""
    return len(os.sched_getaffinity(0))


def clear_folder(folder):
    """Remove a finished run's files, keeping the folder and its .spiceinit."""
    for path in Path(folder).iterdir():
        if path.name == ".spiceinit":
            continue
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()


class Pool:
    """Threads that start one ngspice at a time, each task in a run folder of its own.

    A folder is handed back and emptied once its task has stored its results, so a
    build holds at most one folder a worker. A task that fails keeps its folder as it
    was, because the error names it, and later tasks take a new one.
    """

    def __init__(self, build, spiceinit, jobs=None):
        self.build = Path(build)
        self.spiceinit = Path(spiceinit)
        self.jobs = max(1, int(jobs or available_cores()))
        self._free = []
        self._count = 0
        self._lock = threading.Lock()

    def _take(self):
        with self._lock:
            if self._free:
                return self._free.pop()
            index = self._count
            self._count += 1
        return self.build / "runs" / f"w{index:02d}"

    def _give(self, folder):
        if folder.is_dir():
            clear_folder(folder)
        with self._lock:
            self._free.append(folder)

    def map(self, function, tasks):
        """function(task, folder) for each task; results in task order."""
        def call(task):
            folder = self._take()
            result = function(task, folder)
            self._give(folder)
            return result
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            return list(executor.map(call, tasks))

"""Worker pool: one run folder and one ngspice per worker, results in submission order."""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kit
from .spice.engine import Engine

_engine = None
_folder = None


def engine():
    """This process's ngspice, started on first use."""
    global _engine
    if _engine is None:
        _engine = Engine(str(kit.osdi()))
    return _engine


def run_folder():
    return _folder


def _start_worker(counter, root):
    global _folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _folder = Path(root) / f"w{index}"
    _folder.mkdir(parents=True, exist_ok=True)
    os.chdir(_folder)
    engine()


def _call(job):
    function, args = job
    return function(*args)


def default_jobs():
    return len(os.sched_getaffinity(0))


def run(function, arguments, jobs=None, out="build", executor=None):
    """Apply function to each argument tuple; results in submission order.

    jobs=1 runs in this process, in run folder w0. Any other Executor can be
    passed in, so long as its workers can start libngspice.
    """
    arguments = list(arguments)
    root = Path(out).resolve() / "runs"
    if executor is not None:
        return list(executor.map(_call, [(function, a) for a in arguments]))
    jobs = jobs or default_jobs()
    if jobs == 1 or len(arguments) <= 1:
        global _folder
        if _folder is None:
            _folder = root / "w0"
            _folder.mkdir(parents=True, exist_ok=True)
        return [function(*a) for a in arguments]
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    with ProcessPoolExecutor(max_workers=min(jobs, len(arguments)), mp_context=context,
                             initializer=_start_worker, initargs=(counter, str(root))) as pool:
        return list(pool.map(_call, [(function, a) for a in arguments]))


def write_failure(error, tag):
    """Leave a failed deck and its log in this worker's run folder."""
    folder = _folder or Path.cwd()
    deck = getattr(error, "deck", "")
    log = getattr(error, "log", "")
    (Path(folder) / f"{tag}.sp").write_text(deck)
    (Path(folder) / f"{tag}.log").write_text(log)
    return Path(folder) / f"{tag}.sp"

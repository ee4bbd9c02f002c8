"""Worker pool: one run folder and one ngspice per worker, results in submission order."""

import json
import multiprocessing
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import kit
from .spice.engine import Engine

_engine = None
_folder = None

# file that the release benchmark reads: one JSON line per run of jobs with a Progress
TIMING = "UTMOST_FIN_TIMING"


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
    """The job's value, its seconds in this worker and the analyses it ran."""
    function, args = job
    before = dict(_engine.analyses) if _engine is not None else {}
    started = time.monotonic()
    value = function(*args)
    after = _engine.analyses if _engine is not None else {}
    return value, time.monotonic() - started, {word: count - before.get(word, 0)
                                               for word, count in after.items() if count > before.get(word, 0)}


def default_jobs():
    return len(os.sched_getaffinity(0))


class Progress:
    """Jobs done of jobs total, by kind, printed to stderr at most once every STEP_PCT of the jobs.

    kinds holds one (kind, units) per job, such as ("delay edges", 1) for one edge over its grid.
    """

    STEP_PCT = 5.0

    def __init__(self, title, kinds, stream=None, clock=time.monotonic):
        self.title = title
        self.kinds = list(kinds)
        self.stream = stream
        self.clock = clock
        self.started = clock()
        self.begun = time.time()
        self.totals = {}
        for kind, units in self.kinds:
            self.totals[kind] = self.totals.get(kind, 0) + units
        self.units = dict.fromkeys(self.totals, 0)
        self.seconds = dict.fromkeys(self.totals, 0.0)
        self.analyses = {kind: {} for kind in self.totals}
        self.jobs = 0
        self.printed = 0.0

    def done(self, index, seconds=0.0, analyses=None):
        kind, units = self.kinds[index]
        self.units[kind] += units
        self.seconds[kind] += seconds
        for word, count in (analyses or {}).items():
            self.analyses[kind][word] = self.analyses[kind].get(word, 0) + count
        self.jobs += 1
        percent = 100.0 * self.jobs / len(self.kinds)
        if percent - self.printed >= self.STEP_PCT or self.jobs == len(self.kinds):
            self.printed = percent
            print(self.line(), file=self.stream or sys.stderr, flush=True)
        if self.jobs == len(self.kinds):
            self.record()

    def record(self):
        """With UTMOST_FIN_TIMING set, append this run's figures to that file as one JSON line."""
        target = os.environ.get(TIMING)
        if not target:
            return
        line = {"title": self.title, "begun": self.begun, "ended": time.time(),
                "kinds": {kind: {"jobs": sum(1 for name, _ in self.kinds if name == kind),
                                 "units": self.totals[kind], "seconds": round(self.seconds[kind], 3),
                                 "analyses": self.analyses[kind]} for kind in self.totals}}
        with open(target, "a") as stream:
            stream.write(json.dumps(line) + "\n")

    def line(self):
        kinds = ", ".join(f"{kind} {self.units[kind]} of {total}" for kind, total in self.totals.items())
        return (f"utmost-fin {self.title}: {self.jobs} of {len(self.kinds)} jobs "
                f"({100.0 * self.jobs / len(self.kinds):.0f}%) after {self.clock() - self.started:.0f} s: "
                f"{kinds}")


def run(function, arguments, jobs=None, out="build", executor=None, progress=None, after=None):
    """Apply function to each argument tuple; results in submission order.

    jobs=1 runs in this process, in run folder w0. Any other Executor can be
    passed in, so long as its workers can start libngspice. A Progress, one kind per
    argument tuple, prints how far the jobs have come.

    after maps the index of a job to (index of the job it waits for, make). Its place in
    arguments holds None; once that job has finished, make(value) gives its argument tuple
    and it starts before any job not yet started.
    """
    arguments = list(arguments)
    after = dict(after or {})
    for index, (first, _) in after.items():
        if not 0 <= first < index < len(arguments) or first in after:
            raise ValueError(f"job {index} waits for job {first}: it must wait for an earlier job "
                             f"that waits for none")
    root = Path(out).resolve() / "runs"
    if progress is not None and len(progress.kinds) != len(arguments):
        raise ValueError(f"progress holds {len(progress.kinds)} kinds for {len(arguments)} jobs")
    if executor is not None:
        return _collect(executor, function, arguments, progress, after, None)
    jobs = jobs or default_jobs()
    if jobs == 1 or len(arguments) <= 1:
        global _folder
        if _folder is None:
            _folder = root / "w0"
            _folder.mkdir(parents=True, exist_ok=True)
        results = []
        for index, argument in enumerate(arguments):
            if index in after:
                first, make = after[index]
                argument = make(results[first])
            value, seconds, analyses = _call((function, argument))
            results.append(value)
            if progress is not None:
                progress.done(index, seconds, analyses)
        return results
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    workers = min(jobs, len(arguments))
    with ProcessPoolExecutor(max_workers=workers, mp_context=context,
                             initializer=_start_worker, initargs=(counter, str(root))) as pool:
        return _collect(pool, function, arguments, progress, after, workers)


def _collect(executor, function, arguments, progress, after, workers):
    """Results in submission order. At most 'workers' jobs are handed out at a time (all of
    them where it is None), so that a job that waits starts as soon as a worker is free. The
    first job that fails cancels the ones handed out and not started, and no other starts."""
    waiting = {}
    for index, (first, make) in after.items():
        waiting.setdefault(first, []).append(index)
    ready = [index for index in range(len(arguments)) if index not in after]
    ready.reverse()                 # popped from the end: submission order
    futures, values = {}, {}

    def hand_out():
        while ready and (workers is None or len(futures) < workers):
            index = ready.pop()
            argument = arguments[index] if index not in after else after[index][1](values[after[index][0]])
            futures[executor.submit(_call, (function, argument))] = index

    hand_out()
    while futures:
        finished, _ = wait(set(futures), return_when=FIRST_COMPLETED)
        for future in finished:
            index = futures.pop(future)
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()
            value, seconds, analyses = future.result()
            values[index] = value
            if progress is not None:
                progress.done(index, seconds, analyses)
            ready.extend(reversed(waiting.get(index, [])))
        hand_out()
    return [values[index] for index in range(len(arguments))]


def write_failure(error, tag):
    """Leave a failed deck and its log in this worker's run folder."""
    folder = _folder or Path.cwd()
    deck = getattr(error, "deck", "")
    log = getattr(error, "log", "")
    (Path(folder) / f"{tag}.sp").write_text(deck)
    (Path(folder) / f"{tag}.log").write_text(log)
    return Path(folder) / f"{tag}.sp"

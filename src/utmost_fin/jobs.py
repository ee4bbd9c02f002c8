"""Worker pool: one run folder and one ngspice per worker, results in submission order."""

import json
import math
import multiprocessing
import os
import signal
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from . import kit
from .spice.engine import Engine

_engine = None
_folder = None
_pooled = False
_stopping = None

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


def _start_worker(counter, root, stopping=None, pids=None):
    global _folder, _pooled, _stopping

    # A worker takes Ctrl-C only inside a job (see _call). Interrupted while it waits for
    # one, it would die with a traceback and break the pool. Its pid is given out only once
    # it ignores the signal, so that a Ctrl-C passed on by the main process never reaches
    # a worker that is still starting.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    _pooled, _stopping = True, stopping
    with counter.get_lock():
        index = counter.value
        counter.value += 1
        if pids is not None and index < len(pids):
            pids[index] = os.getpid()
    _folder = Path(root) / f"w{index}"
    _folder.mkdir(parents=True, exist_ok=True)
    os.chdir(_folder)
    engine()


def _call(job):
    """The job's value, its seconds in this worker and the analyses it ran."""
    function, args = job
    if _pooled:
        if _stopping is not None and _stopping.is_set():
            raise KeyboardInterrupt
        signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        before = dict(_engine.analyses) if _engine is not None else {}
        started = time.monotonic()
        value = function(*args)
        after = _engine.analyses if _engine is not None else {}
    finally:
        if _pooled:
            signal.signal(signal.SIGINT, signal.SIG_IGN)
    return value, time.monotonic() - started, {word: count - before.get(word, 0)
                                               for word, count in after.items() if count > before.get(word, 0)}


def default_jobs():
    return len(os.sched_getaffinity(0))


def _worker_count(title, workers):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"progress {title}: workers must be a positive count, not {workers!r}")
    return workers


class Progress:
    """Jobs done of jobs total, by kind, printed to stderr: one line when the run starts, then at
    most one every STEP_PCT of the expected run time (time so far and time left), and the last.

    kinds holds one (kind, units) per job, such as ("delay edges", 1) for one edge over its grid.
    The time left is each kind's mean seconds per unit so far times its units left, summed over
    the kinds and shared among the workers. A kind with no job done takes the mean of all done.
    jobs.run sets the worker count when the caller leaves it out.
    """

    STEP_PCT = 5.0

    def __init__(self, title, kinds, stream=None, clock=time.monotonic, workers=None):
        self.title = title
        self.kinds = list(kinds)
        for kind, units in self.kinds:
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                raise ValueError(f"progress {title}: kind {kind!r} has {units!r} units, "
                                 f"not a positive count")
        self.stream = stream
        self.clock = clock
        self.workers = None if workers is None else _worker_count(title, workers)
        self.started = clock()
        self.begun = time.time()
        self.totals = {}
        for kind, units in self.kinds:
            self.totals[kind] = self.totals.get(kind, 0) + units
        self.units = dict.fromkeys(self.totals, 0)
        self.seconds = dict.fromkeys(self.totals, 0.0)
        self.analyses = {kind: {} for kind in self.totals}
        self.finished = set()
        self.jobs = 0
        self.announced = False
        self.printed = 0.0

    def start(self, workers=None):
        """The first line, with the job count by kind. jobs.run calls this before any job; a run
        without jobs prints nothing."""
        if workers is not None:
            self.workers = _worker_count(self.title, workers)
        if not self.announced and self.kinds:
            self.announced = True
            self._print(f"utmost-fin {self.title}: 0 of {len(self.kinds)} jobs: {self._kinds()}")

    def done(self, index, seconds=0.0, analyses=None):
        if not 0 <= index < len(self.kinds) or index in self.finished:
            raise ValueError(f"progress {self.title}: job {index} is not a job still to finish")
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
                or not math.isfinite(seconds) or seconds < 0:
            raise ValueError(f"progress {self.title}: job {index} took {seconds!r} s, "
                             f"not a count of seconds")
        self.start()
        kind, units = self.kinds[index]
        self.finished.add(index)
        self.units[kind] += units
        self.seconds[kind] += seconds
        for word, count in (analyses or {}).items():
            self.analyses[kind][word] = self.analyses[kind].get(word, 0) + count
        self.jobs += 1
        elapsed = self.clock() - self.started
        if self.jobs == len(self.kinds):
            self._print(self._line(elapsed))
            self.record()
            return
        left = self.left()
        if elapsed - self.printed >= self.STEP_PCT / 100.0 * (elapsed + left):
            self.printed = elapsed
            self._print(self._line(elapsed, left))

    def left(self):
        """Seconds still to run, from the jobs done so far."""
        units = sum(self.units.values())
        overall = sum(self.seconds.values()) / units if units else 0.0
        seconds = 0.0
        for kind, total in self.totals.items():
            done = self.units[kind]
            seconds += (self.seconds[kind] / done if done else overall) * (total - done)
        return seconds / (self.workers or 1)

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

    def _kinds(self):
        return ", ".join(f"{kind} {self.units[kind]} of {total}" for kind, total in self.totals.items())

    def _line(self, elapsed, left=None):
        # percent rounded down, so that 100% means every job has ended
        percent = 100 * self.jobs // len(self.kinds)
        estimate = "" if left is None else f", about {left:.0f} s left"
        return (f"utmost-fin {self.title}: {self.jobs} of {len(self.kinds)} jobs ({percent}%) "
                f"after {elapsed:.0f} s{estimate}: {self._kinds()}")

    def _print(self, line):
        print(line, file=self.stream or sys.stderr, flush=True)


def run(function, arguments, jobs=None, out="build", executor=None, progress=None, after=None):
    """Apply function to each argument tuple; results in submission order.

    jobs=1 runs in this process, in run folder w0. Any other Executor can be
    passed in, so long as its workers can start libngspice. A Progress, one kind per
    argument tuple, prints how far the jobs have come.

    after maps the index of a job to (index of the job it waits for, make). Its place in
    arguments holds None; once that job has finished, make(value) gives its argument tuple
    and it starts before any job not yet started.

    Ctrl-C (KeyboardInterrupt) ends the run: the jobs under way stop when their ngspice
    analysis returns, no other job starts, and the interrupt is raised here.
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
        if progress is not None:
            progress.start()
        return _collect(executor, function, arguments, progress, after, None)
    jobs = jobs or default_jobs()
    if jobs == 1 or len(arguments) <= 1:
        global _folder
        if _folder is None:
            _folder = root / "w0"
            _folder.mkdir(parents=True, exist_ok=True)
        if progress is not None:
            progress.start(1)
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
    stopping = context.Event()
    workers = min(jobs, len(arguments))
    pids = context.Array("i", workers)
    if progress is not None:
        progress.start(workers)
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=_start_worker,
                               initargs=(counter, str(root), stopping, pids))
    try:
        return _collect(pool, function, arguments, progress, after, workers)
    except KeyboardInterrupt:
        _interrupt(pids, stopping)
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def _interrupt(pids, stopping):
    """Stop the workers' jobs after a Ctrl-C that reached this process alone (kill -INT).

    A worker between jobs ignores the signal, and the stopping event keeps it from starting
    another; one still starting has no pid here yet and meets the event before its first job."""
    stopping.set()
    for pid in list(pids):
        if pid:
            try:
                os.kill(pid, signal.SIGINT)
            except ProcessLookupError:
                pass


def _collect(executor, function, arguments, progress, after, workers):
    """Results in submission order. At most 'workers' jobs are handed out at a time (all of
    them where it is None), so that a job that waits starts as soon as a worker is free. The
    first job that fails, or a Ctrl-C, cancels the ones handed out and not started, and no
    other starts."""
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

    try:
        hand_out()
        while futures:
            finished, _ = wait(set(futures), return_when=FIRST_COMPLETED)
            for future in finished:
                index = futures.pop(future)
                if future.exception() is not None:
                    raise future.exception()
                value, seconds, analyses = future.result()
                values[index] = value
                if progress is not None:
                    progress.done(index, seconds, analyses)
                ready.extend(reversed(waiting.get(index, [])))
            hand_out()
    except BaseException:
        for other in futures:
            other.cancel()
        raise
    return [values[index] for index in range(len(arguments))]


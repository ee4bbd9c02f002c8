"""Ctrl-C during a run of jobs, sent from inside an ngspice call."""

import multiprocessing
import os
import signal
from pathlib import Path

import pytest

from utmost_fin import jobs

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.end"


# A process started in the background by a shell without job control (as a CI job can be)
# ignores SIGINT from its start, and Python then leaves it ignored. These tests need Python's
# own handler in the main process, as a command run from a terminal has.
@pytest.fixture(autouse=True)
def ctrl_c_handled():
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)


def _on_next_line(engine, action):
    """Run action on the next line that ngspice prints, once, from inside its callback."""
    calls = []

    def hook(text, ident, user):
        del engine._on_char
        calls.append(action())
        return engine._on_char(text, ident, user)
    engine._on_char = hook
    return calls


def _interrupt_self():
    os.kill(os.getpid(), signal.SIGINT)


def _divider_job(folder, number, interrupt):
    Path(folder, f"started {number}").touch()
    engine = jobs.engine()
    engine.load(DIVIDER)
    if interrupt:
        _on_next_line(engine, _interrupt_self)
    engine.op()
    Path(folder, f"ended {number}").touch()
    return engine.vector("b")[0]


def _marks(folder):
    return sorted(path.name for path in Path(folder).iterdir() if path.name.startswith(("started", "ended")))


# engine

def test_ctrl_c_inside_ngspice_is_raised_when_the_call_returns():
    engine = jobs.engine()
    engine.load(DIVIDER)
    calls = _on_next_line(engine, _interrupt_self)
    with pytest.raises(KeyboardInterrupt):
        engine.op()
    assert len(calls) == 1
    assert engine.vector("b") == pytest.approx([0.25])

    # the engine runs on
    engine.load(DIVIDER)
    engine.op()
    assert engine.vector("b") == pytest.approx([0.25])


def test_a_failure_inside_a_callback_is_raised_when_the_call_returns():
    engine = jobs.engine()
    engine.load(DIVIDER)

    def fail():
        raise LookupError("raised in the print callback")
    _on_next_line(engine, fail)
    with pytest.raises(LookupError, match="raised in the print callback"):
        engine.op()
    engine.op()


def test_ctrl_c_held_while_it_is_ignored_is_dropped():
    engine = jobs.engine()
    engine.load(DIVIDER)
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        calls = _on_next_line(engine, _interrupt_self)
        engine.op()
        assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGINT, previous)
    assert len(calls) == 1


# jobs.run

def test_ctrl_c_in_one_process_runs_no_later_job(tmp_path):
    arguments = [(str(tmp_path), number, number == 1) for number in range(4)]
    with pytest.raises(KeyboardInterrupt):
        jobs.run(_divider_job, arguments, jobs=1, out=str(tmp_path))
    assert _marks(tmp_path) == ["ended 0", "started 0", "started 1"]
    assert jobs.run(_divider_job, [(str(tmp_path), 9, False)], jobs=1, out=str(tmp_path)) == \
        pytest.approx([0.25])


def test_ctrl_c_in_a_worker_ends_the_pool_run(tmp_path, capfd):
    """Jobs 2 and 3 wait for job 0, which is interrupted: neither may start."""
    folder = str(tmp_path)
    after = {2: (0, lambda value: (folder, 2, False)), 3: (0, lambda value: (folder, 3, False))}
    with pytest.raises(KeyboardInterrupt):
        jobs.run(_divider_job, [(folder, 0, True), (folder, 1, False), None, None], jobs=2,
                 out=folder, after=after)
    marks = _marks(tmp_path)
    assert "started 0" in marks and "ended 0" not in marks
    assert not {"started 2", "started 3"} & set(marks)
    error = capfd.readouterr().err
    assert "Traceback" not in error and "Exception ignored" not in error


def _worker_states(root, stopping, answers):
    """In a forked process: SIGINT while the worker waits for a job, in a job, after it."""
    context = multiprocessing.get_context("fork")
    jobs._start_worker(context.Value("i", 0), root, stopping)
    states = [signal.getsignal(signal.SIGINT) is signal.SIG_IGN]
    os.kill(os.getpid(), signal.SIGINT)
    try:
        value, _, _ = jobs._call((lambda: signal.getsignal(signal.SIGINT) is signal.default_int_handler, ()))
        states.append(value)
    except KeyboardInterrupt:
        states.append("interrupted")
    states.append(signal.getsignal(signal.SIGINT) is signal.SIG_IGN)
    answers.put(states)


@pytest.mark.parametrize("stopped,states", [(False, [True, True, True]),
                                            (True, [True, "interrupted", True])])
def test_a_worker_takes_ctrl_c_only_in_a_job_and_starts_none_once_stopped(tmp_path, stopped, states):
    context = multiprocessing.get_context("fork")
    stopping, answers = context.Event(), context.Queue()
    if stopped:
        stopping.set()
    worker = context.Process(target=_worker_states, args=(str(tmp_path), stopping, answers))
    worker.start()
    worker.join()
    assert worker.exitcode == 0
    assert answers.get(block=False) == states


def _interrupt_the_main_job(folder, number, rounds):
    """Job 0 sends SIGINT to the main process alone and then runs until it is stopped."""
    Path(folder, f"started {number}").touch()
    engine = jobs.engine()
    if number == 0:
        os.kill(os.getppid(), signal.SIGINT)
    for _ in range(rounds):
        engine.load(DIVIDER)
        engine.op()
    Path(folder, f"ended {number}").touch()
    return number


def test_ctrl_c_in_the_main_process_stops_the_workers(tmp_path, capfd):
    """Without the SIGINT that the main process passes on, job 0 would end after 20000 circuits."""
    folder = str(tmp_path)
    after = {2: (0, lambda value: (folder, 2, 1))}
    with pytest.raises(KeyboardInterrupt):
        jobs.run(_interrupt_the_main_job, [(folder, 0, 20000), (folder, 1, 1), None], jobs=2,
                 out=folder, after=after)
    marks = _marks(tmp_path)
    assert "started 0" in marks and "ended 0" not in marks
    assert "started 2" not in marks
    error = capfd.readouterr().err
    assert "Traceback" not in error and "Exception ignored" not in error

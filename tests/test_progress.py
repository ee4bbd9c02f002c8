"""Progress lines of long runs."""

import io
import json

import pytest

from utmost_fin import jobs
from utmost_fin.cell import characterise as cells


class Clock:
    """Seconds that the test sets"""

    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def watched(kinds, workers=1):
    stream, clock = io.StringIO(), Clock()
    return jobs.Progress("X", kinds, stream=stream, clock=clock, workers=workers), stream, clock


def printed(stream):
    return stream.getvalue().splitlines()


# print rule

def test_the_first_line_comes_before_any_job(tmp_path):
    stream = io.StringIO()
    seen = []
    progress = jobs.Progress("X", [("leakage states", 1), ("delay edges", 1), ("leakage states", 1)],
                             stream=stream)
    jobs.run(lambda: seen.append(stream.getvalue()), [(), (), ()], jobs=1, out=str(tmp_path),
             progress=progress)
    assert seen[0] == "utmost-fin X: 0 of 3 jobs: leakage states 0 of 2, delay edges 0 of 1\n"


def test_the_pool_prints_the_first_line_and_the_last(tmp_path):
    stream = io.StringIO()
    progress = jobs.Progress("X", [("a", 1)] * 4, stream=stream)
    jobs.run(abs, [(-value,) for value in range(4)], jobs=2, out=str(tmp_path), progress=progress)
    lines = printed(stream)
    assert lines[0] == "utmost-fin X: 0 of 4 jobs: a 0 of 4"
    assert lines[-1].startswith("utmost-fin X: 4 of 4 jobs (100%) after ")
    assert progress.workers == 2


def test_a_run_without_jobs_prints_nothing(tmp_path):
    stream = io.StringIO()
    progress = jobs.Progress("X", [], stream=stream)
    assert jobs.run(abs, [], jobs=1, out=str(tmp_path), progress=progress) == []
    assert stream.getvalue() == ""


def test_a_line_every_5_percent_of_the_expected_time_and_the_last():
    """40 jobs of 1 s on one worker: the expected time stays 40 s, so a line every 2 s."""
    progress, stream, clock = watched([("states", 1)] * 40)
    for index in range(40):
        clock.now += 1.0
        progress.done(index, 1.0)
    lines = printed(stream)
    assert len(lines) == 1 + 19 + 1
    assert lines[0] == "utmost-fin X: 0 of 40 jobs: states 0 of 40"
    assert lines[1] == "utmost-fin X: 2 of 40 jobs (5%) after 2 s, about 38 s left: states 2 of 40"
    assert lines[10] == "utmost-fin X: 20 of 40 jobs (50%) after 20 s, about 20 s left: states 20 of 40"
    assert lines[-1] == "utmost-fin X: 40 of 40 jobs (100%) after 40 s: states 40 of 40"


def test_a_step_just_under_5_percent_prints_nothing_and_just_over_prints():
    """20 jobs of 1 s on one worker: after n jobs at t s, the expected time is t + 20 - n."""
    progress, stream, clock = watched([("states", 1)] * 20)
    clock.now = 0.99                    # 5% of 19.99 s is 0.9995 s
    progress.done(0, 1.0)
    assert len(printed(stream)) == 1
    progress, stream, clock = watched([("states", 1)] * 20)
    clock.now = 1.01                    # 5% of 20.01 s is 1.0005 s
    progress.done(0, 1.0)
    assert printed(stream)[-1].startswith("utmost-fin X: 1 of 20 jobs (5%) after 1 s, about 19 s left")

    # the next step counts from that line
    clock.now = 1.01 + 0.99             # 5% of 20.00 s
    progress.done(1, 1.0)
    assert len(printed(stream)) == 2
    clock.now = 1.01 + 1.01             # 5% of 20.02 s
    progress.done(2, 1.0)
    assert len(printed(stream)) == 3


def test_no_line_rounds_up_to_100_percent():
    progress, stream, clock = watched([("states", 1)] * 200)
    for index in range(199):
        clock.now += 1.0 if index < 198 else 100.0
        progress.done(index, 1.0)
    assert printed(stream)[-1].startswith("utmost-fin X: 199 of 200 jobs (99%)")
    assert "(100%)" not in stream.getvalue()


# time left

@pytest.mark.parametrize("fast,slow,left", [("a", "b", 1 * 1.0 + 3 * 5.0), ("b", "a", 1 * 5.0 + 3 * 1.0)])
def test_each_kind_counts_by_its_own_mean(fast, slow, left):
    """Kind a has 2 jobs and b 4. One of each done; the slow kind's jobs take 5 s, the other's 1 s."""
    progress, stream, clock = watched([("a", 1)] * 2 + [("b", 1)] * 4)
    progress.done(0, 1.0 if fast == "a" else 5.0)
    progress.done(2, 1.0 if fast == "b" else 5.0)
    assert progress.left() == pytest.approx(left)


def test_a_slow_kind_moves_the_printed_estimate():
    progress, stream, clock = watched([("a", 1)] * 3 + [("b", 1)] * 3)
    clock.now = 1.0
    progress.done(0, 1.0)
    assert printed(stream)[-1].endswith("after 1 s, about 5 s left: a 1 of 3, b 0 of 3")
    clock.now = 10.0
    progress.done(3, 9.0)
    assert printed(stream)[-1] == "utmost-fin X: 2 of 6 jobs (33%) after 10 s, about 20 s left: a 1 of 3, b 1 of 3"


def test_a_kind_with_none_done_takes_the_mean_of_all_done():
    progress, _, _ = watched([("edges", 3), ("edges", 3), ("states", 1), ("states", 1)])
    progress.done(0, 6.0)
    assert progress.left() == pytest.approx(3 * 2.0 + 2 * 2.0)
    progress.done(2, 5.0)               # edges 2 s a unit, states 5 s, all done 11 s over 4 units
    assert progress.left() == pytest.approx(3 * 2.0 + 1 * 5.0)


def test_the_workers_share_the_time_left():
    one, _, _ = watched([("a", 1)] * 5)
    three, _, _ = watched([("a", 1)] * 5, workers=3)
    for progress in (one, three):
        progress.done(0, 2.0)
    assert one.left() == pytest.approx(8.0) and three.left() == pytest.approx(8.0 / 3)


def test_run_sets_the_worker_count(tmp_path):
    progress = jobs.Progress("X", [("a", 1)] * 3, stream=io.StringIO())
    jobs.run(abs, [(1,), (2,), (3,)], jobs=1, out=str(tmp_path), progress=progress)
    assert progress.workers == 1


# garbled arguments

@pytest.mark.parametrize("seconds", [-0.001, float("nan"), float("inf"), "1", True])
def test_a_job_that_took_no_count_of_seconds_fails(seconds):
    progress, _, _ = watched([("a", 1)] * 2)
    with pytest.raises(ValueError, match=r"progress X: job 0 took .* s, not a count of seconds"):
        progress.done(0, seconds)


@pytest.mark.parametrize("workers", [0, -1, 1.5, True])
def test_a_worker_count_that_is_not_positive_fails(workers):
    with pytest.raises(ValueError, match="progress X: workers must be a positive count"):
        jobs.Progress("X", [("a", 1)], workers=workers)
    with pytest.raises(ValueError, match="progress X: workers must be a positive count"):
        jobs.Progress("X", [("a", 1)], stream=io.StringIO()).start(workers)


@pytest.mark.parametrize("units", [0, -1, 0.5, None])
def test_a_kind_without_a_positive_unit_count_fails(units):
    with pytest.raises(ValueError, match="progress X: kind 'a' has .* units, not a positive count"):
        jobs.Progress("X", [("a", 1), ("a", units)])


@pytest.mark.parametrize("index", [-1, 2, 0])
def test_a_job_out_of_range_or_done_twice_fails(index):
    progress, _, _ = watched([("a", 1)] * 2)
    progress.done(0, 1.0)
    with pytest.raises(ValueError, match=f"progress X: job {index} is not a job still to finish"):
        progress.done(index, 1.0)


def test_kinds_are_counted_apart():
    progress, stream, _ = watched([("leakage states", 1), ("delay edges", 1), ("leakage states", 1)])
    for index in range(3):
        progress.done(index, 1.0)
    assert printed(stream)[-1].endswith("leakage states 2 of 2, delay edges 1 of 1")


def test_kinds_must_match_the_jobs():
    with pytest.raises(ValueError, match="progress holds 2 kinds for 3 jobs"):
        jobs.run(abs, [(1,), (2,), (3,)], jobs=1, progress=jobs.Progress("X", [("a", 1)] * 2))


def _fails_on_two(value):
    if value == 2:
        raise ArithmeticError("two")
    return value


def test_results_keep_their_order_and_a_failure_raises(tmp_path):
    stream = io.StringIO()
    progress = jobs.Progress("X", [("a", 1)] * 6, stream=stream)
    assert jobs.run(abs, [(-value,) for value in range(6)], jobs=2, out=str(tmp_path),
                    progress=progress) == list(range(6))
    assert stream.getvalue().splitlines()[-1].startswith("utmost-fin X: 6 of 6 jobs (100%)")
    with pytest.raises(ArithmeticError, match="two"):
        jobs.run(_fails_on_two, [(value,) for value in range(6)], jobs=2, out=str(tmp_path))


def test_cell_jobs_are_named_by_kind():
    owners = [("drawn", "leakage", "w"), ("drawn", "edge", "e"), ("drawn", "series", ("check", [])),
              ("drawn", "series", ("pin_pulse", []))]
    assert [kind for kind, _ in cells.progress("X", owners).kinds] == [
        "leakage states", "delay edges", "constraint tables", "pulse tables"]


def _two_ops():
    engine = jobs.engine()
    engine.load("* two ops\nv1 a 0 1\nr1 a 0 1k\n.end")
    engine.op()
    engine.op()
    return 2


def test_the_timing_record_counts_seconds_and_analyses(tmp_path, monkeypatch):
    target = tmp_path / "timing.jsonl"
    monkeypatch.setenv(jobs.TIMING, str(target))
    progress = jobs.Progress("X", [("a", 1), ("b", 1), ("a", 1)], stream=io.StringIO())
    jobs.run(_two_ops, [(), (), ()], jobs=1, out=str(tmp_path), progress=progress)
    record = json.loads(target.read_text())
    assert record["title"] == "X" and record["ended"] >= record["begun"]
    assert record["kinds"]["a"]["jobs"] == 2 and record["kinds"]["a"]["analyses"] == {"op": 4}
    assert record["kinds"]["b"]["analyses"] == {"op": 2} and record["kinds"]["b"]["seconds"] >= 0


class InOrder:
    """An executor that runs each job as it is handed out and keeps the order of hand-out."""

    def __init__(self):
        self.order = []

    def submit(self, function, job):
        from concurrent.futures import Future
        future = Future()
        self.order.append(job[1])
        future.set_result(function(job))
        return future


def test_a_waiting_job_starts_before_the_jobs_not_started():
    """Two workers: job 7 waits for job 0 and is handed out as soon as it ends, before job 3."""
    arguments = [(index,) for index in range(7)] + [None]
    seen = []
    executor = InOrder()
    values = jobs._collect(executor, abs, arguments, None,
                           {7: (0, lambda value: (seen.append(value), (-70,))[1])}, 2)
    assert values == list(range(7)) + [70] and seen == [0]
    order = [argument[0] for argument in executor.order]
    assert order.index(-70) < order.index(3)
    assert order[:2] == [0, 1]


def test_a_waiting_job_gets_its_value_in_one_process(tmp_path):
    assert jobs.run(abs, [(-2,), None, (-5,)], jobs=1, out=str(tmp_path),
                    after={1: (0, lambda value: (-10 * value,))}) == [2, 20, 5]


@pytest.mark.parametrize("after", [{1: (2, None)}, {1: (1, None)}, {2: (1, None), 1: (0, None)},
                                   {3: (0, None)}])
def test_a_job_waits_for_an_earlier_one_that_waits_for_none(tmp_path, after):
    with pytest.raises(ValueError, match="must wait for an earlier job"):
        jobs.run(abs, [(1,), None, None], jobs=2, out=str(tmp_path), after=after)


def test_a_failure_starts_no_waiting_job(tmp_path):
    made = []
    with pytest.raises(ArithmeticError, match="two"):
        jobs.run(_fails_on_two, [(2,), (1,), None], jobs=2, out=str(tmp_path),
                 after={2: (0, lambda value: (made.append(value), (3,))[1])})
    assert made == []

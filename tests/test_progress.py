"""Progress lines of long runs."""

import io
import json
import time

import pytest

from utmost_fin import jobs
from utmost_fin.cell import characterise as cells


class Clock:
    """1.5 s more at every reading"""

    def __init__(self):
        self.now = 0.0

    def __call__(self):
        self.now += 1.5
        return self.now


def lines(count, kinds=None):
    stream = io.StringIO()
    progress = jobs.Progress("X", kinds or [("states", 1)] * count, stream=stream, clock=Clock())
    for index in range(count):
        progress.done(index)
    return stream.getvalue().splitlines()


def test_a_line_every_5_percent_and_the_last():
    printed = lines(40)
    assert len(printed) == 20
    assert printed[0].startswith("utmost-fin X: 2 of 40 jobs (5%) after ")
    assert printed[-1].endswith("40 of 40 jobs (100%) after 30 s: states 40 of 40")


def test_a_step_just_under_5_percent_prints_nothing():
    assert lines(41)[0].startswith("utmost-fin X: 3 of 41 jobs (7%)")


def test_kinds_are_counted_apart():
    kinds = [("leakage states", 1), ("delay edges", 1), ("leakage states", 1)]
    assert lines(3, kinds)[-1].endswith("leakage states 2 of 2, delay edges 1 of 1")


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


def test_lines_come_as_the_jobs_finish(tmp_path):
    stream = io.StringIO()
    progress = jobs.Progress("X", [("a", 1)] * 4, stream=stream)
    jobs.run(time.sleep, [(0.0,), (0.0,), (0.0,), (2.0,)], jobs=2, out=str(tmp_path), progress=progress)
    printed = stream.getvalue().splitlines()
    assert "1 of 4 jobs (25%) after 0 s" in printed[0]
    assert "4 of 4 jobs (100%) after 2 s" in printed[-1]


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


def _started(seconds):
    begun = time.time()
    time.sleep(seconds)
    return begun


def test_a_waiting_job_starts_before_the_jobs_not_started(tmp_path):
    """Two workers: job 7 waits for job 0 and starts when it ends, before job 3."""
    arguments = [(0.3,)] + [(0.2,)] * 6 + [None]
    seen = []
    begun = jobs.run(_started, arguments, jobs=2, out=str(tmp_path),
                     after={7: (0, lambda value: (seen.append(value), (0.0,))[1])})
    assert seen == [begun[0]]
    assert begun[0] < begun[7] < begun[3]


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

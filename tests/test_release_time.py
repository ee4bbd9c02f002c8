"""The release benchmark's reading of the timing records."""

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("release_time", Path(__file__).resolve().parents[1] / "bench" /
                                              "release_time.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def record(title, begun, ended, **kinds):
    return {"title": title, "begun": begun, "ended": ended,
            "kinds": {kind.replace("_", " "): {"jobs": 1, "units": 1, "seconds": seconds,
                                               "analyses": {"tran": transients}}
                      for kind, (seconds, transients) in kinds.items()}}


def write(tmp_path, records, extra=""):
    path = tmp_path / "timing.jsonl"
    path.write_text("".join(json.dumps(r) + "\n" for r in records) + extra)
    return path


def test_runs_of_jobs_are_summed_by_cell_and_group(tmp_path):
    path = write(tmp_path, [
        record("DHLx1_ASAP7_75t_R__all_neck7", 0, 10, leakage_states=(4.0, 6), delay_edges=(12.0, 5)),
        record("DHLx1_ASAP7_75t_R__all_neck7, searches from the drawn cell", 10, 40, constraint_tables=(90.0, 300)),
        record("spot ICGx2_ASAP7_75t_R", 40, 45, pulse_tables=(8.0, 20)),
        record("leakcheck", 45, 50, held_states=(9.0, 8))])
    cells = bench.summarise(bench.read_timing(path), 60.0)
    assert cells["DHLx1_ASAP7_75t_R"]["wall"] == 40.0
    assert cells["DHLx1_ASAP7_75t_R"]["groups"]["constraint trials"] == {"seconds": 90.0, "transients": 300,
                                                                         "jobs": 1}
    assert set(cells) == {"DHLx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", "leakcheck"}
    text = bench.table(cells, 60.0)
    assert "| DHLx1_ASAP7_75t_R | 40 | 66.7% | 4% (6 tran) | 11% (5 tran) | 85% (300 tran) |" in text
    assert text.index("DHLx1") < text.index("ICGx2") < text.index("other")
    assert "| other (tables, netlists, Liberty, start-up) | 10 | 16.7% |" in text


@pytest.mark.parametrize("first,second", [(30, 10), (10, 30)])
def test_cells_are_listed_longest_first(first, second):
    cells = {"A": {"wall": first, "groups": {}}, "B": {"wall": second, "groups": {}}}
    text = bench.table(cells, 100.0)
    assert (text.index("| A |") < text.index("| B |")) == (first > second)


def test_runs_longer_than_the_wall_fail_just_past_the_limit(tmp_path):
    records = bench.read_timing(write(tmp_path, [record("X", 0, 100.1, delay_edges=(1.0, 1))]))
    bench.summarise(records, 100.0)
    with pytest.raises(bench.BenchError, match="more than the 100 s wall time"):
        bench.summarise(records, 99.99)


@pytest.mark.parametrize("extra,message", [("{\"title\": \"X\"\n", "not a timing record"),
                                           ("{\"title\": \"X\", \"begun\": 0, \"ended\": 1}\n", "'kinds'"),
                                           (json.dumps(record("X", 0, 1, nokit=(1.0, 1))) + "\n", "unknown kind"),
                                           (json.dumps(record("X", 2, 1)) + "\n", "ends before it begins")])
def test_a_garbled_record_fails(tmp_path, extra, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_timing(write(tmp_path, [record("Y", 0, 1)], extra))


def test_no_records_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="no timing records"):
        bench.read_timing(write(tmp_path, []))


def test_signoff_time_is_its_own_row(tmp_path):
    log = tmp_path / "release.log"
    log.write_text("x\nrelease.sh: signoff took 120 s\nSIGNOFF PASS utmost-fin\n")
    seconds = bench.signoff_seconds(log)
    text = bench.table({"A": {"wall": 300.0, "groups": {}}}, 600.0, seconds)
    assert "| signoff | 120 | 20.0% |" in text and "| other (tables, netlists, Liberty, start-up) | 180 |" in text
    log.write_text("no signoff\n")
    assert bench.signoff_seconds(log) is None

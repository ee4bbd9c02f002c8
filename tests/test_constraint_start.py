"""Constraint trials start from the op of the written state, whatever ran before them."""

import multiprocessing
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest

from conftest import BUILD, ROOT
from utmost_fin import jobs
from utmost_fin.cell import constraints, measure, spot
from utmost_fin.cell.states import leakage_states
from utmost_fin.report import constraint_start
from utmost_fin.report.constraint_start import StartError

RELEASE = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"
AGREE_PS = 0.5


def _netlist(kind="equivalent"):
    return constraint_start._netlist(BUILD, kind)


def _point_alone():
    return constraints.check_value(_netlist(), constraint_start.POINT)


def _point_after_other_jobs():
    """Other cells, another written state of this cell and a Gear option, then the point."""
    drawn = spot._drawn_text("DFFHQNx1_ASAP7_75t_R", "rvt")
    flop = measure.Netlist("DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", drawn)
    measure.leakage_state(flop, leakage_states(flop.cell)[3])
    latch = measure.Netlist("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", spot._drawn_text("DHLx1_ASAP7_75t_R", "rvt"))
    measure.pin_capacitance(latch, "D", {"CLK": 1})
    netlist = _netlist()
    other = constraints.Check("setup", "D", True, (("RESETN", 1), ("SETN", 1)), 80.0, 5.0)
    constraints.check_trial(netlist, other, 30.0)
    jobs.engine().command(constraints.GEAR)
    return constraints.check_value(netlist, constraint_start.POINT)


def _in_fresh_worker(function):
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    pool = ProcessPoolExecutor(max_workers=1, mp_context=context, initializer=jobs._start_worker,
                               initargs=(counter, str(BUILD / "runs" / f"start_{function.__name__}")))
    return pool, pool.submit(function)


def test_constraint_point_repeats_in_a_fresh_engine_and_after_other_jobs():
    """SETN's removal on DFFASRHQNx1 with all=neck:7 (equivalent netlist), the point whose
    start once moved it by more than 2 ps, run in two new worker processes at once."""
    started = [_in_fresh_worker(function) for function in (_point_alone, _point_after_other_jobs)]
    alone, after = (future.result() for _, future in started)
    for pool, _ in started:
        pool.shutdown()
    assert abs(alone - after) <= AGREE_PS, (alone, after)

    # the committed table holds the same point
    group = spot._cell_group(RELEASE, f"{constraint_start.CELL}__{constraint_start.VARIANT}")
    pin = next(p for p in group.get_groups("pin") if spot._text(p.args[0]) == "SETN")
    timing = next(t for t in pin.get_groups("timing") if spot._text(t["timing_type"]) == "removal_rising")
    table = timing.get_groups("rise_constraint")[0]
    committed = spot._point(table, constraint_start.POINT.data_slew_ps, constraint_start.POINT.clock_slew_ps,
                            RELEASE, "SETN removal")
    assert abs(alone - committed) <= max(0.01 * abs(committed), AGREE_PS), (alone, committed)


# the start after a written transient, rebuilt for the report

LATCH = measure.Netlist("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", ".subckt DHLx1_ASAP7_75t_R VSS VDD CLK D Q\n.ends\n")
SETUP = constraints.Check("setup", "D", True, (), 20.0, 20.0)


def test_after_write_deck_starts_the_same_trial_from_every_written_node(monkeypatch):
    monkeypatch.setattr(constraint_start, "after_write_nodes",
                        lambda netlist, writes, corner, hold: {"xdut.mh": 0.7, "xdut.x": 0.3125})
    constraint_start._AFTER.clear()
    deck, stimulus = constraint_start.after_write_deck(LATCH, SETUP, 30.0, "TT", 10e-9)
    assert ".nodeset" not in deck
    assert ".ic v(xdut.mh)=0.7" in deck and ".ic v(xdut.x)=0.3125" in deck
    op_deck = constraints._check_deck(LATCH, SETUP, 30.0, "TT")[0]
    sources = [line for line in deck.splitlines() if line.startswith("v") and not line.startswith("vv")]
    assert sources and all(line in op_deck for line in sources)


def test_after_write_nodes_are_shared_by_the_trials_of_one_state(monkeypatch):
    calls = []
    monkeypatch.setattr(constraint_start, "after_write_nodes",
                        lambda netlist, writes, corner, hold: calls.append(hold) or {"xdut.a": 0.0})
    constraint_start._AFTER.clear()
    for interval in (10.0, 20.0):
        constraint_start.after_write_deck(LATCH, SETUP, interval, "TT", 0.0)
    constraint_start.after_write_deck(LATCH, SETUP, 20.0, "TT", 1e-9)
    assert calls == [0.0, 1e-9]


def _stimulus(initial, final, switches=True):
    return constraints.CheckStimulus(switches, (), initial, final, False, {}, 1e-10, 4e-10, 1.5e-10)


def _trace(start, end):
    time = np.array([0.0, 1.4e-10, 1.6e-10, 4e-10])
    return time, np.array([start, start, end, end])


@pytest.mark.parametrize("start,holds", [(0.069, True), (0.071, False)])
def test_after_write_start_just_past_10_percent(start, holds):
    time, out = _trace(start, 0.7)
    if holds:
        assert constraint_start.judge_after_write(time, out, 0.7, _stimulus(0, 1)) is not None
    else:
        with pytest.raises(StartError, match="not 0.0 V"):
            constraint_start.judge_after_write(time, out, 0.7, _stimulus(0, 1))


def test_after_write_delay_runs_from_the_cause():
    time, out = _trace(0.0, 0.7)
    assert constraint_start.judge_after_write(time, out, 0.7, _stimulus(0, 1)) == pytest.approx(0.0, abs=1e-6)
    assert constraint_start.judge_after_write(time, out * 0, 0.7, _stimulus(0, 1)) is None


def test_differing_nodes_largest_first_in_both_orders():
    after = {"xdut.a": 0.10, "xdut.b": 0.50, "xdut.c": 0.300}
    op = {"xdut.a": 0.00, "xdut.b": 0.48, "xdut.c": 0.305}
    rows = constraint_start.differing(after, op, floor=0.01)
    assert [row[0] for row in rows] == ["xdut.a", "xdut.b"]
    rows = constraint_start.differing(op, after, floor=0.01)
    assert [row[0] for row in rows] == ["xdut.a", "xdut.b"] and rows[0][3] == pytest.approx(-0.10)
    assert constraint_start.differing({"xdut.a": 0.0}, {"xdut.a": 0.0101}, 0.01)
    assert not constraint_start.differing({"xdut.a": 0.0}, {"xdut.a": 0.0099}, 0.01)


def test_differing_nodes_need_the_same_node_set():
    with pytest.raises(StartError, match="different nodes"):
        constraint_start.differing({"xdut.a": 0.1}, {"xdut.b": 0.1})


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(StartError, match="no netlist"):
        constraint_start._netlist(tmp_path, "sliced")


def test_report_needs_every_start():
    result = {"op": {"equivalent": 33.0, "sliced": 33.0}, "uic_op": {"equivalent": 32.0, "sliced": 32.0},
              "after": {"equivalent": {f"{h:g}": 30.0 for h in constraint_start.HOLDS_S}},
              "nodes": {"0": [], f"{constraint_start.HOLDS_S[-1]:g}": []}}
    with pytest.raises(KeyError):
        constraint_start.markdown(result, "run")
    result["after"]["sliced"] = {f"{h:g}": 31.0 for h in constraint_start.HOLDS_S}
    text = constraint_start.markdown(result, "run")
    assert "| equivalent | 33.0 | 30.0 |" in text and "| sliced | 33.0 | 31.0 | 31.0 | 31.0 | 31.0 | 32.0 |" in text

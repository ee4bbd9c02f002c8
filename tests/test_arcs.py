"""Delay arcs derived from each cell's function."""

from dataclasses import replace

import pytest

from utmost_fin import kit
from utmost_fin.cell import arcs, measure
from utmost_fin.cell.arcs import ArcError, group_table, slowest, table_rows
from utmost_fin.spice import netlist as netlists

EXPECTED = {
    "DFFHQNx1_ASAP7_75t_R": {"CLK>QN:rising_edge": ("non_unate", ["rise", "fall"])},
    "DFFLQNx2_ASAP7_75t_R": {"CLK>QN:falling_edge": ("non_unate", ["rise", "fall"])},
    "DHLx1_ASAP7_75t_R": {"CLK>Q:rising_edge": ("non_unate", ["rise", "fall"]),
                          "D>Q:combinational": ("positive_unate", ["rise", "fall"])},
    "ICGx2_ASAP7_75t_R": {"CLK>GCLK:combinational": ("positive_unate", ["rise", "fall"])},
    "SDFHx1_ASAP7_75t_R": {"CLK>QN:rising_edge": ("non_unate", ["rise", "fall"])},
    "DFFASRHQNx1_ASAP7_75t_R": {"CLK>QN:rising_edge": ("non_unate", ["rise", "fall"]),
                                "RESETN>QN:preset": ("negative_unate", ["rise"]),
                                "SETN>QN:clear": ("positive_unate", ["fall"]),
                                "SETN>QN:preset": ("positive_unate", ["rise"])},
}


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_groups_follow_the_function(cell):
    found = {key: (g["timing_sense"], g["senses"]) for key, g in group_table(cell).items()}
    assert found == EXPECTED[cell]


def test_clock_gate_edges_need_the_enable():
    edges = [e for e in arcs.edges("ICGx2_ASAP7_75t_R")]
    rises = [dict(e.side) for e in edges if e.output_rises]
    assert len(rises) == 3 and all(side["ENA"] or side["SE"] for side in rises)
    assert len([e for e in edges if not e.output_rises]) == 4


def test_scan_flop_clock_edge_in_every_data_state():
    edges = arcs.edges("SDFHx1_ASAP7_75t_R")
    assert len(edges) == 8
    for edge in edges:
        side = dict(edge.side)
        data = side["SI"] if side["SE"] else side["D"]
        assert edge.stored == 1 - data
        assert edge.output_rises == (data == 0)


def test_both_asserted_stores_one():
    """SETN falling with RESETN low takes QN from 1 to 0; SETN rising gives it back."""
    edges = [e for e in arcs.edges("DFFASRHQNx1_ASAP7_75t_R")
             if e.related == "SETN" and dict(e.side)["RESETN"] == 0]
    assert {(e.related_rises, e.output_rises) for e in edges} == {(False, False), (True, True)}


def row(slew, load, delay, transition):
    return {"slew_ps": slew, "load_ff": load, "delay_ps": delay, "transition_ps": transition}


def test_slowest_takes_each_largest_in_both_orders():
    first = [row(5.0, 1.0, 30.0, 9.0)]
    second = [row(5.0, 1.0, 31.0, 8.0)]
    assert slowest([first, second]) == {(5.0, 1.0): (31.0, 9.0)}
    assert slowest([second, first]) == {(5.0, 1.0): (31.0, 9.0)}


def test_slowest_of_nothing_raises():
    with pytest.raises(ArcError, match="no measured edges"):
        slowest([])


def test_table_rows_need_every_edge():
    cell = "DHLx1_ASAP7_75t_R"
    measured = {e.label: [row(5.0, 1.0, 20.0 + i, 10.0)] for i, e in enumerate(arcs.edges(cell))}
    rows = table_rows(cell, measured)
    assert {r["group"] for r in rows} == set(EXPECTED[cell])
    dropped = arcs.edges(cell)[0]
    del measured[dropped.label]
    with pytest.raises(ArcError, match="has no measurement of"):
        table_rows(cell, measured)


def _netlist(cell):
    return measure.Netlist(cell, cell, netlists.extract_cell(kit.cell_netlist(), cell).text(cell, {}))


def test_edge_with_the_wrong_output_sense_fails():
    cell = "DHLx1_ASAP7_75t_R"
    netlist = _netlist(cell)
    edge = next(e for e in arcs.edges(cell) if e.related == "D" and e.output_rises)
    good = arcs.measure_edge(netlist, edge, [(20.0, 0.72)])[0]
    assert 10.0 < good["delay_ps"] < 60.0
    with pytest.raises(ArcError, match="leaves Q at 0.000 V, not 0.7 V"):
        arcs.measure_edge(netlist, replace(edge, output_rises=False), [(20.0, 0.72)])


def test_restart_that_does_not_hold_the_output_fails(monkeypatch):
    """An output that the run's op does not hold at its written level is an error."""
    cell = "DHLx1_ASAP7_75t_R"
    netlist = _netlist(cell)
    edge = next(e for e in arcs.edges(cell) if e.related == "D" and e.output_rises)
    nodes = arcs.written_edge(netlist, edge)
    monkeypatch.setattr(arcs, "written_edge", lambda *a: {**nodes, "q": 0.7})
    with pytest.raises(ArcError, match="output starts at 0.7"):
        arcs.measure_edge(netlist, edge, [(20.0, 0.72)])


def _continuous(netlist, edge, slew_ps, load_ff):
    """Second simulation: one transient through the edge's write and on through the edge,
    as delay runs were made before measurement version 13."""
    from utmost_fin.cell import states as cell_states
    from utmost_fin.spice.deck import render

    vdd = kit.corner("TT").vdd
    ramp = slew_ps * 1e-12 / 0.8
    at = len(edge.writes) * measure.STEP
    sources = []
    for pin in cell_states.cell_pins(netlist.cell)[0]:
        points = measure.vector_points(pin, list(edge.writes), vdd)
        if pin == edge.related:
            level = edge.writes[-1][pin]
            points += [(at, level * vdd), (at + ramp, (1 - level) * vdd)]
        sources.append(f"v{pin.lower()} {pin} 0 {measure._pwl(points)}")
    deck = render("cell_tran", title="continuous", models=kit.model_file("TT"), temp=kit.corner("TT").temp,
                  netlist=netlist.text, ports=measure._ports(netlist.cell), cell=netlist.name, vdd=vdd,
                  sources="\n".join(sources), loads=f"cload {edge.output} 0 {load_ff * 1e-15!r}")
    engine = arcs.jobs.engine()
    engine.load(deck)
    engine.tran(1e-12, at + ramp + arcs.window_for(slew_ps, load_ff), 0.0, min(2e-12, ramp / 4))
    return arcs._edge_row(netlist, edge, slew_ps, load_ff, vdd, at, engine)


@pytest.mark.parametrize("slew, load", [(5.0, 11.52), (80.0, 0.72)])
def test_restart_meets_one_continuous_transient(slew, load):
    """The restart from the written nodes against one transient through write and edge, on
    DFFHQNx1's falling output (0.0034 ps apart at 5 ps and 11.52 fF when this was written)."""
    cell = "DFFHQNx1_ASAP7_75t_R"
    netlist = _netlist(cell)
    edge = next(e for e in arcs.edges(cell) if not e.output_rises)
    restarted = arcs.measure_edge(netlist, edge, [(slew, load)])[0]
    continuous = _continuous(netlist, edge, slew, load)
    assert restarted["delay_ps"] == pytest.approx(continuous["delay_ps"], abs=0.02)
    assert restarted["transition_ps"] == pytest.approx(continuous["transition_ps"], abs=0.02)
    assert restarted["delay_ps"] > 30.0


def test_grid_goes_slew_by_slew():
    assert arcs.grid((5.0, 80.0), (0.72, 11.52)) == [(5.0, 0.72), (5.0, 11.52), (80.0, 0.72), (80.0, 11.52)]


class _Stop(Exception):
    pass


class _StopEngine:
    """Records the first transient's stop time, then stops the measurement."""
    def load(self, deck):
        pass

    def command(self, text):
        pass

    def tran(self, step, stop, start=0.0, maxstep=None):
        raise _Stop(stop)


@pytest.mark.parametrize("slew, load", [(5.0, 0.72), (80.0, 11.52), (80.0, 0.72)])
def test_each_run_lasts_as_long_as_its_own_point_needs(monkeypatch, slew, load):
    cell = "DHLx1_ASAP7_75t_R"
    edge = arcs.edges(cell)[0]
    monkeypatch.setattr(arcs.jobs, "engine", lambda: _StopEngine())
    monkeypatch.setattr(arcs, "written_edge", lambda *a: {})
    with pytest.raises(_Stop) as stopped:
        arcs.measure_edge(measure.Netlist(cell, cell, ""), edge, [(slew, load)])
    assert stopped.value.args[0] == pytest.approx(arcs.RESTART_LEAD + slew * 1e-12 / 0.8
                                                  + arcs.window_for(slew, load))
    assert arcs.window_for(80.0, 11.52) > arcs.window_for(80.0, 0.72) > arcs.window_for(5.0, 0.72)


def test_settling_just_inside_and_just_past_the_band():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    band = 0.02 * 0.7
    inside, outside = 0.7 - 0.019 * 0.7, 0.7 - 0.021 * 0.7
    assert arcs.settled_after(time, [0.0, 0.3, outside, inside, inside], 0.7, band, 0.5) == 3.0
    assert arcs.settled_after(time, [0.0, 0.3, inside, outside, inside], 0.7, band, 0.5) == 4.0
    assert arcs.settled_after(time, [0.0, 0.3, inside, inside, outside], 0.7, band, 0.5) is None
    # before 'after' nothing counts
    assert arcs.settled_after(time, [0.0, inside, inside, inside, inside], 0.7, band, 2.0) == 2.0


@pytest.mark.parametrize("time, values", [([], []), ([0.0, 1.0], [0.7]), ([0.0, 1.0], [0.7, float("nan")])])
def test_settling_of_a_garbled_run_fails(time, values):
    with pytest.raises(ArcError, match="a run's output"):
        arcs.settled_after(time, values, 0.7, 0.014, 0.0)


def test_where_a_run_stops_moves_no_value(monkeypatch):
    """Runs that stop once the output has settled against runs to window_for at every point:
    the same delays and slews, and shorter runs after the first."""
    cell = "DHLx1_ASAP7_75t_R"
    netlist = _netlist(cell)
    edge = next(e for e in arcs.edges(cell) if e.related == "CLK" and not e.output_rises)
    points = arcs.grid((5.0, 80.0), (0.72, 2.88, 11.52))
    stops = []
    engine = arcs.jobs.engine()
    tran = engine.tran
    monkeypatch.setattr(engine, "tran", lambda step, stop, *a: (stops.append(stop), tran(step, stop, *a))[1])
    short = arcs.measure_edge(netlist, edge, points)
    short_stops, stops[:] = stops[1:], []
    monkeypatch.setattr(arcs, "HOLD", 1.0)
    full = arcs.measure_edge(netlist, edge, points)
    assert short == full
    full_stops = stops[1:]
    assert len(full_stops) == len(points) and short_stops[0] == full_stops[0]
    assert len(short_stops) >= len(points) and sum(short_stops) < 0.8 * sum(full_stops)


# Listed miss: ngspice takes its first time step as min(stop / 100, step) / 10, so a run that
# stops before 100 ps starts on a finer step and follows another step sequence. The LVT ICGx2
# GCLK rise at 20 ps and 0.72 fF then reads 6.8035 ps of slew where the full window reads
# 6.7221 ps, and the TT LVT and SLVT libraries of 2026-12-21 hold such values (signoff/pending,
# project:delay_stop_first_step).
STOP_MISS = "a run that stops before 100 ps moves its own crossings through ngspice's first time step"


@pytest.mark.xfail(strict=True, reason=STOP_MISS)
def test_where_a_run_stops_moves_no_value_of_a_fast_lvt_edge(monkeypatch):
    cell = "ICGx2_ASAP7_75t_L"
    netlist = measure.Netlist(cell, cell, netlists.extract_cell(kit.cell_netlist("lvt"), cell).text(cell, {}))
    edge = next(e for e in arcs.edges(cell) if e.label == "CLK rise -> GCLK rise (ENA=1 SE=1)")
    points = [(10.0, 0.72), (20.0, 0.72)]
    short = arcs.measure_edge(netlist, edge, points)
    monkeypatch.setattr(arcs, "HOLD", 1.0)
    full = arcs.measure_edge(netlist, edge, points)
    assert full[1]["transition_ps"] == pytest.approx(6.7221, abs=1e-4)
    assert short == full


def test_a_run_that_has_not_settled_runs_again_to_its_window(monkeypatch):
    cell = "DHLx1_ASAP7_75t_R"
    netlist = _netlist(cell)
    edge = next(e for e in arcs.edges(cell) if e.related == "CLK" and not e.output_rises)
    points = arcs.grid((5.0,), (0.72, 2.88))
    stops, calls = [], []
    engine = arcs.jobs.engine()
    tran = engine.tran
    monkeypatch.setattr(engine, "tran", lambda step, stop, *a: (stops.append(stop), tran(step, stop, *a))[1])
    settled = arcs.settled_after
    monkeypatch.setattr(arcs, "settled_after",
                        lambda *a: (calls.append(1), None if len(calls) == 2 else settled(*a))[1])
    rows = arcs.measure_edge(netlist, edge, points)
    longest = arcs.RESTART_LEAD + 5.0e-12 / 0.8 + arcs.window_for(5.0, 2.88)
    assert len(stops) == 1 + 3 and stops[2] < longest and stops[3] == longest
    monkeypatch.setattr(arcs, "settled_after", settled)
    assert rows == arcs.measure_edge(netlist, edge, points)

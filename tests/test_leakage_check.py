"""Second leakage simulation: the lowest and highest state held by a long transient and read by
an op from its end."""

import json
import shutil

import numpy as np
import pytest

from conftest import BUILD, jobs_count
from utmost_fin import jobs
from utmost_fin.cell import characterise as cells
from utmost_fin.cell import leakage_check as check
from utmost_fin.cell import measure
from utmost_fin.cell import states as cell_states
from utmost_fin.cell.leakage_check import LeakageCheckError, compare, extremes, tail_mean, within
from utmost_fin.device.iv import TRANSIENT_OP_ON
from utmost_fin.spice.engine import SpiceError

CELL = "DFFHQNx1_ASAP7_75t_R"
LIBRARY = BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
COMMITTED = BUILD.parent / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"


# picks

@pytest.mark.parametrize("values", [{"a": 150.0, "b": 190.0, "c": 170.0},
                                    {"c": 170.0, "b": 190.0, "a": 150.0},
                                    {"b": 190.0, "a": 150.0, "c": 170.0}])
def test_extremes_in_every_order(values):
    assert extremes(values) == ("a", "b")


def test_extremes_of_two_states_both_orders():
    assert extremes({"x": 2.0, "y": 1.0}) == ("y", "x")
    assert extremes({"x": 1.0, "y": 2.0}) == ("x", "y")


@pytest.mark.parametrize("values", [{"a": 1.0}, {}, {"a": 1.0, "b": float("nan")}, {"a": 1.0, "b": -2.0},
                                    {"a": 1.0, "b": "2"}, {"a": 1.0, "b": 1.0}])
def test_extremes_of_garbled_figures_fail(values):
    with pytest.raises(LeakageCheckError):
        extremes(values)


# the bound

@pytest.mark.parametrize("pct,ok", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_just_inside_and_past_the_bound(pct, ok):
    assert within(150.0 * (1 + pct / 100), 150.0)[1] is ok


@pytest.mark.parametrize("delta,ok", [(0.49, True), (0.51, False)])
def test_floor_below_25_pw(delta, ok):
    """2% of 20 pW is 0.4 pW, under the 0.5 pW floor."""
    assert within(20.0 + delta, 20.0)[1] is ok


def test_factor_of_two_fails_both_ways():
    assert not within(300.0, 150.0)[1]
    assert not within(75.0, 150.0)[1]


def test_swapped_states_fail_on_every_released_spread():
    """The lowest and highest states of the six cells are 21.7% (DHLx1) to 46% apart."""
    ours = {"low": 121.38, "high": 147.67}
    rows = compare(ours, {"low": ours["high"], "high": ours["low"]})
    assert [row[4] for row in rows] == [False, False]
    assert all(abs(row[3]) > 17 for row in rows)


def test_missing_result_fails():
    rows = compare({"low": 100.0, "high": 130.0}, {"low": 100.0, "high": None})
    assert [(row[0], row[4]) for row in rows] == [("high", False), ("low", True)]
    rows = compare({"low": 100.0}, {"low": 100.0, "high": 130.0})
    assert [(row[0], row[4]) for row in rows] == [("high", False), ("low", True)]
    with pytest.raises(LeakageCheckError):
        compare({"low": 100.0}, {})


def test_no_figures_for_a_netlist_fails():
    with pytest.raises(LeakageCheckError, match="no leakage figures for x"):
        check.check({"x": None}, {}, jobs_count=1)


# reading the end of the hold

def test_tail_mean_is_the_mean_of_the_last_tenth():
    time = np.linspace(0.0, 100e-6, 1001)
    current = 1e-10 + 1e-12 * time / 100e-6          # a ramp: 100 to 101 pA
    mean, drift = tail_mean(time, current, 100e-6)
    assert mean == pytest.approx(1e-10 + 1e-12 * 0.95, rel=1e-9)
    assert drift == pytest.approx(100 * (100.95 / 100.85 - 1), rel=1e-6)


def test_hold_that_stops_early_fails():
    time = np.linspace(0.0, 50e-6, 101)
    with pytest.raises(LeakageCheckError, match="must run to"):
        tail_mean(time, np.ones_like(time), 100e-6)
    with pytest.raises(LeakageCheckError):
        tail_mean([], [], 100e-6)


def test_hold_with_too_few_points_fails():
    with pytest.raises(LeakageCheckError, match="points between"):
        tail_mean([0.0, 100e-6], [1.0, 1.0], 100e-6)


# simulation

def test_hold_deck_reads_at_ground_and_holds_the_inputs():
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    state = next(s for s in cell_states.leakage_states(CELL) if s.when == "(CLK * D * !QN)")
    deck = measure.hold_deck(variants["drawn"].netlist, state, {"xdut.n1": -0.1})
    assert "vvdd VDD 0 0\n" in deck and "vvss VSS 0 -0.7\n" in deck
    assert "vclk CLK 0 0\n" in deck and "vd D 0 0\n" in deck
    assert ".ic v(xdut.n1)=-0.1" in deck and ".nodeset" not in deck
    write, stop = check.write_deck(variants["drawn"].netlist, state)
    assert stop == pytest.approx(len(state.writes + (state.inputs,)) * check.WRITE_STEP_S)
    assert "pwl(" in write and ".nodeset" not in write


def test_characterised_extremes_against_a_held_transient():
    """The characterisation's leakage of DFFHQNx1, measured afresh in every state, against the
    held transient in its lowest and highest state."""
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    netlist = variants["drawn"].netlist
    whens = [s.when for s in cell_states.leakage_states(CELL)]
    ours = dict(zip(whens, jobs.run(cells._leakage_job, [(netlist, w, "TT") for w in whens],
                                    jobs=jobs_count(), out=str(BUILD))))
    rows = check.check({CELL: netlist}, {CELL: ours}, jobs_count=jobs_count(), out=str(BUILD))[CELL]
    print(rows)
    assert len(rows) == 2
    assert all(row[4] for row in rows), rows


def test_second_leakage_simulation_of_the_built_library():
    """Every cell of the built library and the sliced netlist of each variant, as make sample
    ran it (utmost-fin leakcheck)."""
    from utmost_fin.cell.leakage_check import library_cells
    record = json.loads((BUILD / "leakcheck" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.json").read_text())
    assert record["library"].endswith("lib/TT/rvt/utmost_fin_SEQ_RVT_TT.lib")
    expected = set()
    for name in library_cells(LIBRARY):
        expected |= {f"{name} (drawn)"} if "__" not in name else {f"{name} (equivalent)", f"{name} (sliced)"}
    covered = {}
    for row in record["rows"]:
        covered.setdefault(row["netlist"], []).append(row)
    assert set(covered) == expected
    assert all(len(rows) == 2 for rows in covered.values())
    misses = [row for row in record["rows"] if not row["ok"]]
    assert not misses, misses
    print(f"worst {record['worst']['error_pct']:+.3f}% ({record['worst']['netlist']}, {record['worst']['when']})")


# judging the end of the hold

@pytest.mark.parametrize("drift,ok", [(0.24, True), (-0.24, True), (0.26, False), (-0.26, False)])
def test_settled_just_inside_and_past(drift, ok):
    if ok:
        check.settled("x", drift)
    else:
        with pytest.raises(LeakageCheckError, match="has not settled"):
            check.settled("x", drift)


@pytest.mark.parametrize("high,low,ok", [(0.64, 0.06, True), (0.62, 0.06, False), (0.64, 0.08, False)])
def test_held_outputs_within_10_percent(high, low, ok):
    levels = {"Q": high, "QN": low}
    if ok:
        check.held_outputs("x", {"Q": 1, "QN": 0}, levels, 0.7)
    else:
        with pytest.raises(LeakageCheckError, match="is not held"):
            check.held_outputs("x", {"Q": 1, "QN": 0}, levels, 0.7)


@pytest.mark.parametrize("errors,worst", [((0.1, -0.3, 0.2), 1), ((-0.3, 0.2, 0.1), 0), ((0.2, 0.1, -0.3), 2),
                                          ((0.1, None, -0.3), 1)])
def test_worst_row_in_every_order(errors, worst):
    rows = [{"error_pct": error} for error in errors]
    assert check.worst_row(rows) is rows[worst]


def test_worst_row_of_nothing_fails():
    with pytest.raises(LeakageCheckError):
        check.worst_row([])


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text("library (x) {\n}\n")
    with pytest.raises(LeakageCheckError, match="no cell group"):
        check.library_cells(path)
    with pytest.raises(LeakageCheckError, match="no such library"):
        check.library_cells(tmp_path / "none.lib")
    with pytest.raises(LeakageCheckError, match="is a folder"):
        check.library_cells(tmp_path)


def test_a_cut_library_fails_before_anything_is_simulated(tmp_path):
    """Cut at 60%, the second cell is not closed; the cell names were once found by a pattern
    and all six passed."""
    text = COMMITTED.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[:int(0.6 * len(text))])
    with pytest.raises(LeakageCheckError, match="does not parse"):
        check.library_cells(path)
    with pytest.raises(LeakageCheckError, match="does not parse"):
        check.check_library(path, out=str(tmp_path / "out"), jobs_count=1)
    assert not (tmp_path / "out" / "runs").exists()


def test_a_library_of_another_flavour_fails(tmp_path):
    with pytest.raises(LeakageCheckError, match="is not the lvt library at TT"):
        check.library_cells(COMMITTED, "TT", "lvt")


def test_variant_without_its_sliced_netlist_fails(tmp_path):
    with pytest.raises(LeakageCheckError, match="no sliced netlist of DHLx1_ASAP7_75t_R__x"):
        check._netlist(str(tmp_path), "TT", "DHLx1_ASAP7_75t_R__x", "sliced", "rvt")


# reading by an op from our own hold

@pytest.mark.parametrize("move,ok", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_op_node_just_inside_and_past_the_limit(move, ok):
    held = {"xdut.a": -0.7, "xdut.b": -0.35, "qn": 0.0}
    solved = {**held, "xdut.b": -0.35 + move}
    assert check.NODE_LIMIT_V == 0.02
    if ok:
        check.unmoved("x", solved, held)
    else:
        with pytest.raises(LeakageCheckError, match=r"node xdut\.b moved"):
            check.unmoved("x", solved, held)


@pytest.mark.parametrize("solved", [{"xdut.a": -0.7}, {"xdut.a": -0.7, "qn": float("nan")},
                                    {"xdut.a": -0.7, "qn": None}, {"xdut.a": -0.7, "qn": "0"}])
def test_op_without_a_node_of_the_hold_fails(solved):
    with pytest.raises(LeakageCheckError, match="the op has no level of node qn"):
        check.unmoved("x", solved, {"xdut.a": -0.7, "qn": 0.0})


def test_op_against_no_nodes_fails():
    with pytest.raises(LeakageCheckError, match="no node of the hold"):
        check.unmoved("x", {"xdut.a": -0.7}, {})


@pytest.mark.parametrize("drift,ok", [(0.24, True), (-0.24, True), (0.26, False), (-0.26, False),
                                      (float("nan"), False), (float("inf"), False)])
def test_hold_drift_just_inside_and_past(drift, ok):
    if ok:
        check.drift_within("x", drift)
    else:
        with pytest.raises(LeakageCheckError, match="has not settled"):
            check.drift_within("x", drift)


def test_settle_and_op_decks():
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    state = cell_states.state_named(CELL, "(CLK * D * !QN)")
    nodes = {"xdut.n1": -0.1, "qn": -0.7}
    settle = check.settle_deck(variants["drawn"].netlist, state, nodes)
    solve = check.op_deck(variants["drawn"].netlist, state, nodes)
    for deck in (settle, solve):
        assert "vvdd VDD 0 0\n" in deck and "vvss VSS 0 -0.7\n" in deck
        assert "vclk CLK 0 0\n" in deck and "vd D 0 0\n" in deck
        assert "gmin=1e-18 abstol=1e-13 " in deck
    assert ".ic v(xdut.n1)=-0.1" in settle and "method=gear" in settle and ".nodeset" not in settle
    assert ".nodeset v(qn)=-0.7" in solve and ".option klu itl1=1000 " in solve and ".ic" not in solve


class _Engine:
    """Records loads and commands; its op fails when asked to."""

    def __init__(self, op_fails):
        self.op_fails, self.commands = op_fails, []

    def load(self, deck):
        self.commands.append("load")

    def command(self, text):
        self.commands.append(text)

    def op(self):
        self.commands.append("op")
        if self.op_fails:
            raise SpiceError("no convergence", "", "")

    def vector(self, name):
        return {"vvdd#branch": [-2e-10], "vclk#branch": [-1e-12], "vd#branch": [0.0]}.get(name, [-0.7])


@pytest.mark.parametrize("fails", [False, True])
def test_op_runs_newton_alone_and_puts_ngspice_back(fails):
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    state = cell_states.state_named(CELL, "(CLK * D * !QN)")
    engine = _Engine(fails)
    if fails:
        with pytest.raises(SpiceError):
            check.op_from(engine, variants["drawn"].netlist, state, {"qn": -0.7})
    else:
        levels, vdd_current, currents = check.op_from(engine, variants["drawn"].netlist, state, {"qn": -0.7})
        assert levels == {"qn": -0.7} and vdd_current == 2e-10 and currents == {"CLK": 1e-12, "D": 0.0}
    assert engine.commands == ["load", "optran 1 0 0 0 0 0", "op", TRANSIENT_OP_ON]


def test_hold_means_are_ngspices_own(monkeypatch):
    class Engine(_Engine):
        def vector(self, name):
            return {"vdd_last": [-2.0e-10], "vdd_before": [-2.002e-10], "clk_last": [-1e-12], "d_last": [0.0]}[name]

    engine = Engine(False)
    last, drift, currents = check.hold_means(engine, ["CLK", "D"], 100e-6)
    assert last == 2.0e-10 and drift == pytest.approx(-0.0999, abs=1e-4)
    assert currents == {"CLK": 1e-12, "D": 0.0}
    assert engine.commands[:2] == ["meas tran vdd_last avg i(vvdd) from=9e-05 to=0.0001",
                                   "meas tran vdd_before avg i(vvdd) from=8e-05 to=9e-05"]


def _reading(monkeypatch, held, solved, drift=0.1, op_fails=False):
    """op_leakage of DFFHQNx1 in (CLK * D * !QN), 0.7 V, on the given hold end and op."""
    def op_from(*args):
        if op_fails:
            raise SpiceError("no convergence", "", "")
        return solved, 2e-10, {"CLK": 0.0, "D": 0.0}

    monkeypatch.setattr(check, "written", lambda *args: {})
    monkeypatch.setattr(check, "settle", lambda *args: held)
    monkeypatch.setattr(check, "hold_means", lambda *args: (1e-10, drift, {"CLK": 0.0, "D": 0.0}))
    monkeypatch.setattr(check, "op_from", op_from)
    monkeypatch.setattr(check.jobs, "engine", lambda: None)
    netlist = measure.Netlist(CELL, CELL, "", "drawn")
    return check.op_leakage(netlist, "(CLK * D * !QN)", "TT")


def test_a_state_is_read_by_the_op_where_it_converges(monkeypatch):
    held = {"xdut.a": -0.7, "qn": -0.7}
    assert _reading(monkeypatch, held, held) == (pytest.approx(140.0), "op")
    with pytest.raises(LeakageCheckError, match="node qn moved"):
        _reading(monkeypatch, held, {**held, "qn": -0.679})


def test_a_state_is_read_by_the_hold_where_the_op_fails(monkeypatch):
    held = {"xdut.a": -0.7, "qn": -0.7}
    assert _reading(monkeypatch, held, None, op_fails=True) == (pytest.approx(70.0), "hold")
    with pytest.raises(LeakageCheckError, match="has not settled"):
        _reading(monkeypatch, held, None, drift=0.3, op_fails=True)


def test_the_second_simulation_writes_with_vss_at_0_v_where_its_write_fails(monkeypatch):
    class Failing(_Engine):
        def load(self, deck):
            self.commands.append(deck.splitlines()[0])

        def tran(self, *args, **kwargs):
            raise SpiceError("Transient op failed", "", "")

    engine = Failing(True)
    monkeypatch.setattr(check.jobs, "engine", lambda: engine)
    netlist = measure.Netlist(CELL, CELL, "", "drawn")
    with pytest.raises(SpiceError):
        check.op_leakage(netlist, "(CLK * D * !QN)", "FF")
    loads = [line for line in engine.commands if line.startswith("*")]
    assert [line.endswith("VSS at 0 V") for line in loads] == [False, False, True, True]


def test_a_hold_whose_output_leaves_its_rail_fails_before_the_op(monkeypatch):
    with pytest.raises(LeakageCheckError, match="is not held: QN ends at 0.080 V"):
        _reading(monkeypatch, {"xdut.a": -0.7, "qn": -0.62}, {"xdut.a": -0.7, "qn": -0.62})


# The smallest circuits found whose characterisation reads states only from measure.hold_state
# are DFFHQNx1 sliced with all=bulge at FF. We searched the sliced all=neck:7 variants of the six
# cells at every corner and flavour, and DHLx1 and DFFHQNx1 with all=neck:1 to 20 and all=bulge:1
# to 10 at FF. With all=bulge:6 both states below come from the hold, and the second simulation
# reads the first from its own hold (Newton does not converge there) and the second by its op.
# Both states must come from the hold in the characterisation: a state it reads by an op would
# miss a biased hold before the second simulation read anything another way.
FAULT_CELL = "DFFHQNx1_ASAP7_75t_R"
FAULT_STATES = ("(CLK * D * !QN)", "(CLK * !D * !QN)")


def _characterised(netlist, when, corner):
    """The characterisation's leakage of one state, and whether it read it from a hold."""
    original, calls = measure.hold_state, []

    def counted(*args, **kwargs):
        calls.append(args[2].when)
        return original(*args, **kwargs)

    measure.hold_state = counted
    try:
        power, _ = measure.leakage_state(netlist, cell_states.state_named(netlist.cell, when), corner)
    finally:
        measure.hold_state = original
    return power, calls == [when]


def test_a_state_only_a_hold_holds_against_the_second_simulation(tmp_path):
    """The second leakage simulation of the sliced DFFHQNx1 with all=bulge:6 at FF, in two states
    that the characterisation reads from a hold, against the characterisation."""
    tables = BUILD / "tables" / "FF" / "rvt"
    if tables.is_dir():
        shutil.copytree(tables, tmp_path / "tables" / "FF" / "rvt")
    _, _, variants = cells.build_variants(FAULT_CELL, [cells.parse_distortion("all=bulge:6")], "FF", "rvt",
                                          str(tmp_path))
    netlist = variants["sliced"].netlist
    values = jobs.run(_characterised, [(netlist, when, "FF") for when in FAULT_STATES],
                      jobs=jobs_count(), out=str(tmp_path))
    assert [held for _, held in values] == [True, True]
    ours = {when: power for when, (power, _) in zip(FAULT_STATES, values)}
    rows = check.check({FAULT_CELL: netlist}, {FAULT_CELL: ours}, "FF", str(tmp_path), jobs_count())[FAULT_CELL]
    print(rows)
    assert sorted(row[0] for row in rows) == sorted(FAULT_STATES)
    assert all(row[4] for row in rows), rows

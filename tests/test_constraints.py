from types import SimpleNamespace

import pytest

from utmost_fin.cell import constraints
from utmost_fin.cell.constraints import ConstraintError, constraint

TRIAL = SimpleNamespace(kind="setup", pin="D")
CELL = SimpleNamespace(name="nokit_cell", label="nokit_cell (sliced)")


def fake(edge, slope=1.0, reference=50.0):
    """Delay grows as the interval nears the edge, and the bit is lost past it."""
    def run(netlist, trial, interval, corner):
        if interval < edge:
            return None
        return reference * (1 + slope * max(0.0, 10.0 - (interval - edge)) / 100.0)
    return run


def test_bisection_finds_the_pushout_boundary():
    # 10% pushout is reached exactly at interval = edge; the delay is 60 there
    value = constraint(CELL, TRIAL, run=fake(12.3), resolution=0.01)
    assert value == pytest.approx(12.3, abs=0.01)


def test_just_past_the_pushout_limit_fails():
    # a steeper delay rise reaches 10% pushout 5 ps before the bit is lost
    value = constraint(CELL, TRIAL, run=fake(12.3, slope=2.0), resolution=0.01)
    assert value == pytest.approx(17.3, abs=0.01)
    run = fake(12.3, slope=2.0)
    limit = run(None, TRIAL, constraints.WIDE_PS, "TT") * (1 + constraints.PUSHOUT)
    assert run(None, TRIAL, 17.29, "TT") > limit
    assert run(None, TRIAL, 17.31, "TT") <= limit


def test_negative_constraints_are_found():
    assert constraint(CELL, TRIAL, run=fake(-7.0), resolution=0.01) == pytest.approx(-7.0, abs=0.01)


def test_bracket_that_never_passes_raises():
    with pytest.raises(ConstraintError, match="fails at"):
        constraint(CELL, TRIAL, run=fake(170.0, reference=50.0))


def test_bracket_that_always_passes_raises():
    with pytest.raises(ConstraintError, match="widen the bracket"):
        constraint(CELL, TRIAL, run=fake(-120.0))


def test_wide_margin_failure_raises():
    with pytest.raises(ConstraintError, match=r"^nokit_cell \(sliced\): .* fails even at"):
        constraint(CELL, TRIAL, run=lambda *args: None)


# searches started from a guess

def counting(run):
    tried = []

    def wrapped(netlist, trial, interval, corner):
        tried.append(interval)
        return run(netlist, trial, interval, corner)
    return wrapped, tried


@pytest.mark.parametrize("edge", [-100.0, -99.0, -7.0, 12.0, 155.0, 156.0])
@pytest.mark.parametrize("guess", [-300.0, -100.0, -8.0, 11.0, 12.0, 13.0, 40.0, 156.0, 900.0])
def test_guess_changes_the_trials_not_the_answer(edge, guess):
    """On the grid of the full bracket every start gives the full search's answer."""
    run = fake(edge)
    if edge == -100.0:
        with pytest.raises(ConstraintError, match="widen the bracket"):
            constraint(CELL, TRIAL, run=run)
        with pytest.raises(ConstraintError, match="widen the bracket"):
            constraint(CELL, TRIAL, run=run, guess=guess)
        return
    full = constraint(CELL, TRIAL, run=run)
    wrapped, tried = counting(run)
    assert constraint(CELL, TRIAL, run=wrapped, guess=guess) == full == edge
    assert all(float(t).is_integer() for t in tried[1:])
    assert all(constraints.BRACKET_PS[0] <= t <= constraints.BRACKET_PS[1] for t in tried[1:])


def test_a_close_guess_takes_fewer_trials():
    full, full_tried = counting(fake(12.0))
    near, near_tried = counting(fake(12.0))
    assert constraint(CELL, TRIAL, run=full) == constraint(CELL, TRIAL, run=near, guess=12.0) == 12.0
    assert len(full_tried) == 11 and len(near_tried) == 3


def test_guess_past_the_bracket_still_raises():
    with pytest.raises(ConstraintError, match="fails at 156"):
        constraint(CELL, TRIAL, run=fake(170.0), guess=150.0)
    with pytest.raises(ConstraintError, match="widen the bracket"):
        constraint(CELL, TRIAL, run=fake(-120.0), guess=-90.0)


def _setup(data_slew, clock_slew):
    return constraints.Check("setup", "D", True, (), data_slew, clock_slew)


SNAKE = [_setup(d, c) for d, c in ((5.0, 5.0), (5.0, 20.0), (5.0, 80.0), (20.0, 80.0), (20.0, 20.0),
                                   (20.0, 5.0), (80.0, 5.0), (80.0, 20.0), (80.0, 80.0))]
# a plane in slew with a bend, so that every rule of predicted() gives its own figure
PLANE = {(d, c): 10.0 + 0.5 * d - 0.25 * c + (3.0 if c == 80.0 else 0.0)
         for d in (5.0, 20.0, 80.0) for c in (5.0, 20.0, 80.0)}


def test_prediction_by_each_rule():
    values = [PLANE[constraints.slews_of(p)] for p in SNAKE]
    seen = [constraints.predicted(SNAKE, values[:i]) for i in range(len(SNAKE))]
    assert seen[0] is None
    assert seen[1] == values[0]                                   # one value known
    # along the row in slew: 11.25 at 20 ps from 11.25 - 3.75 at 5 ps, on to 80 ps
    assert seen[2] == pytest.approx(values[1] + (values[1] - values[0]) * 60.0 / 15.0)
    assert seen[3] == values[2]                                   # a new row, one value in its column
    # the clock step 80 -> 20 as the row at 5 ps took it, then 20 -> 5
    assert seen[4] == pytest.approx(values[3] + PLANE[(5.0, 20.0)] - PLANE[(5.0, 80.0)]) == values[4]
    assert seen[5] == pytest.approx(values[5])
    # a data step down the column at 5 ps, in a straight line through 5 and 20 ps
    assert seen[6] == pytest.approx(values[5] + (values[5] - values[0]) * 60.0 / 15.0) == values[6]
    assert seen[7] == pytest.approx(values[7]) and seen[8] == pytest.approx(values[8])


def test_prediction_takes_the_nearest_row_in_either_order():
    """A clock step repeats the step of the nearest row; the rows are given in both orders."""
    point = _setup(20.0, 80.0)
    near, far = [_setup(5.0, 5.0), _setup(5.0, 80.0)], [_setup(80.0, 5.0), _setup(80.0, 80.0)]
    for rows in (near + far, far + near):
        points = rows + [_setup(20.0, 5.0), point]
        found = {(5.0, 5.0): 10.0, (5.0, 80.0): 14.0, (80.0, 5.0): 10.0, (80.0, 80.0): 30.0, (20.0, 5.0): 50.0}
        values = [found[constraints.slews_of(p)] for p in points[:-1]]
        assert constraints.predicted(points, values) == 54.0


def test_prediction_from_the_drawn_cell_moves_by_the_last_shift():
    guesses = [20.0, 25.0, None]
    assert constraints.predicted(SNAKE[:3], [], guesses) == 20.0
    assert constraints.predicted(SNAKE[:3], [22.0], guesses) == 27.0
    assert constraints.predicted(SNAKE[:3], [22.0, 26.0], guesses) == pytest.approx(
        26.0 + (26.0 - 22.0) * 60.0 / 15.0)


def test_prediction_of_pulses_runs_along_the_slew():
    pulses = [constraints.PinPulse("CLK", True, (), slew) for slew in (5.0, 20.0, 80.0)]
    assert constraints.predicted(pulses, [10.0, 13.0]) == pytest.approx(25.0)


def test_series_starts_each_search_from_the_prediction():
    seen = []

    def value(netlist, point, corner, guess=None):
        seen.append(guess)
        return PLANE[constraints.slews_of(point)]
    assert constraints.series(value, CELL, SNAKE) == [PLANE[constraints.slews_of(p)] for p in SNAKE]
    assert seen == [constraints.predicted(SNAKE, [PLANE[constraints.slews_of(p)] for p in SNAKE[:i]])
                    for i in range(len(SNAKE))]
    with pytest.raises(ValueError, match="2 guesses for 3 points"):
        constraints.series(value, CELL, SNAKE[:3], guesses=[None, 25.0])


def test_drawn_values_key_every_point_of_a_record():
    from conftest import fake_measured
    from utmost_fin.cell.characterise import CONSTRAINT_SLEWS_PS, constraint_series, drawn_values
    cell = "SDFHx1_ASAP7_75t_R"
    measured = fake_measured(cell, CONSTRAINT_SLEWS_PS, (0.72,), check_value=12.0)
    measured["pin_pulses"] = [{"pin": p.pin, "high": p.high, "side": dict(p.side), "slew_ps": p.slew_ps,
                               "value_ps": 7.0} for p in constraints.pin_pulses(cell, CONSTRAINT_SLEWS_PS)]
    values = drawn_values(measured)
    points = [point for _, group in constraint_series(cell, CONSTRAINT_SLEWS_PS) for point in group]
    assert set(values) == set(points)
    assert {values[p] for p in points if isinstance(p, Check)} == {12.0}


def test_snake_moves_one_slew_at_a_time():
    from utmost_fin.cell.characterise import snake
    pairs = snake((5.0, 20.0, 80.0))
    assert sorted(pairs) == sorted((d, c) for d in (5.0, 20.0, 80.0) for c in (5.0, 20.0, 80.0))
    assert all((a[0] == b[0]) != (a[1] == b[1]) for a, b in zip(pairs, pairs[1:]))


def test_series_jobs_cover_every_table_point():
    from utmost_fin.cell.characterise import CONSTRAINT_SLEWS_PS, constraint_series
    for cell in ("DFFHQNx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"):
        series = constraint_series(cell, CONSTRAINT_SLEWS_PS)
        points = [point for _, group in series for point in group]
        assert len(points) == len(set(points))
        if cell == "DFFHQNx1_ASAP7_75t_R":
            assert len(points) == 2 * 2 * 9 + 2 * 2 * 3
        else:
            expected = checks(cell, CONSTRAINT_SLEWS_PS) + constraints.pin_pulses(cell, CONSTRAINT_SLEWS_PS)
            assert set(points) == set(expected) and len(points) == len(expected)


def test_pulse_points_trapezoid_and_triangle():
    from utmost_fin.cell.constraints import pulse_points
    wide = pulse_points(0.0, 30.0, 10.0, 0.0, 0.7)
    assert wide == [(0.0, 0.0), (10.0, 0.7), (30.0, 0.7), (40.0, 0.0)]
    narrow = pulse_points(0.0, 4.0, 10.0, 0.0, 0.7)
    # 50% crossings 4 apart: at 5 on the way up and 9 on the way down
    (t0, v0), (t1, v1), (t2, v2) = narrow
    up = t0 + (0.35 - v0) * (t1 - t0) / (v1 - v0)
    down = t1 + (0.35 - v1) * (t2 - t1) / (v2 - v1)
    assert down - up == pytest.approx(4.0)
    assert v1 < 0.7


# checks of any cell

from utmost_fin.cell.constraints import Check, _plan, active_edge, check_kinds, checks  # noqa: E402


def check(kind, pin, rises, side=()):
    return Check(kind, pin, rises, tuple(sorted(dict(side).items())), 20.0, 20.0)


@pytest.mark.parametrize("cell,rises", [("DHLx1_ASAP7_75t_R", False), ("ICGx2_ASAP7_75t_R", True),
                                        ("SDFHx1_ASAP7_75t_R", True), ("DFFASRHQNx1_ASAP7_75t_R", True)])
def test_active_edge(cell, rises):
    assert active_edge(cell) is rises


def test_release_of_an_asynchronous_pin_is_recovery_and_removal():
    assert check_kinds("DFFASRHQNx1_ASAP7_75t_R", "RESETN") == (("recovery", "removal"), (True,))
    assert check_kinds("DFFASRHQNx1_ASAP7_75t_R", "D") == (("setup", "hold"), (True, False))
    assert len(checks("DFFASRHQNx1_ASAP7_75t_R", (5.0, 20.0))) == (4 + 2 + 2) * 4


@pytest.mark.parametrize("cell,trial,switches,by_data,final", [
    # latch: the output follows D while open, and holds still when D moves after the close
    ("DHLx1_ASAP7_75t_R", check("setup", "D", True), True, True, 1),
    ("DHLx1_ASAP7_75t_R", check("hold", "D", True), False, False, 0),
    # clock gate: an enable that falls in time keeps GCLK low; one that holds lets it rise
    ("ICGx2_ASAP7_75t_R", check("setup", "ENA", False, {"SE": 0}), False, False, 0),
    ("ICGx2_ASAP7_75t_R", check("setup", "ENA", True, {"SE": 0}), True, False, 1),
    ("ICGx2_ASAP7_75t_R", check("hold", "ENA", False, {"SE": 0}), True, False, 1),
    # set/reset flop: a released reset lets the edge store D; one released late keeps QN high
    ("DFFASRHQNx1_ASAP7_75t_R", check("recovery", "RESETN", True, {"SETN": 1, "D": 1}), True, False, 0),
    ("DFFASRHQNx1_ASAP7_75t_R", check("removal", "RESETN", True, {"SETN": 1, "D": 1}), False, False, 1),
    # scan flop: SE picks SI at the edge
    ("SDFHx1_ASAP7_75t_R", check("setup", "SE", True, {"D": 0, "SI": 1}), True, False, 0),
])
def test_trial_plan(cell, trial, switches, by_data, final):
    planned = _plan(cell, trial)
    assert (planned[0], planned[4], planned[3]) == (switches, by_data, final)


def test_check_groups_take_the_largest_side_in_both_orders():
    from utmost_fin.cell.liberty import LibertyError, check_groups
    slews = (5.0,)

    def rows(first, second):
        return [{"kind": kind, "pin": "SE", "edge": edge, "side": side, "data_slew_ps": 5.0,
                 "clock_slew_ps": 5.0, "value_ps": value}
                for kind in ("setup", "hold") for edge in ("rise", "fall")
                for side, value in (({"D": 0}, first), ({"D": 1}, second))]

    for first, second in ((12.0, 17.0), (17.0, 12.0)):
        setup, hold = check_groups({"cell": "SDFHx1_ASAP7_75t_R", "name": "x",
                                    "checks": rows(first, second)}, "SE", slews)
        assert "timing_type : setup_rising;" in setup and "timing_type : hold_rising;" in hold
        assert setup.count('"17"') == 2 and '"12"' not in setup
    broken = [r for r in rows(12.0, 17.0) if (r["kind"], r["edge"]) != ("setup", "fall")]
    with pytest.raises(LibertyError, match="setup of SE fall has no value"):
        check_groups({"cell": "SDFHx1_ASAP7_75t_R", "name": "x", "checks": broken}, "SE", slews)


def test_recovery_writes_the_release_edge_only():
    from utmost_fin.cell.liberty import check_groups
    rows = [{"kind": kind, "pin": "RESETN", "edge": "rise", "side": {}, "data_slew_ps": 5.0,
             "clock_slew_ps": 5.0, "value_ps": value} for kind, value in (("recovery", -20.0), ("removal", 26.0))]
    text = "".join(check_groups({"cell": "DFFASRHQNx1_ASAP7_75t_R", "name": "x", "checks": rows},
                                "RESETN", (5.0,)))
    assert "timing_type : recovery_rising;" in text and "timing_type : removal_rising;" in text
    assert "fall_constraint" not in text


def test_pin_pulse_group_takes_the_widest_side_in_both_orders():
    from utmost_fin.cell.liberty import LibertyError, pin_pulse_group

    def rows(first, second):
        return [{"pin": "SETN", "high": False, "side": {"D": d}, "slew_ps": 5.0, "value_ps": v}
                for d, v in ((0, first), (1, second))]

    for first, second in ((14.0, 19.0), (19.0, 14.0)):
        text = pin_pulse_group({"name": "x", "pin_pulses": rows(first, second)}, "SETN", (5.0,))
        assert 'related_pin : "SETN"' in text and "timing_type : min_pulse_width;" in text
        assert 'values ("19");' in text and "rise_constraint" not in text
    assert pin_pulse_group({"name": "x", "pin_pulses": rows(1.0, 2.0)}, "CLK", (5.0,)) == ""
    with pytest.raises(LibertyError, match="low pulse on SETN has no value at \\[20.0\\]"):
        pin_pulse_group({"name": "x", "pin_pulses": rows(1.0, 2.0)}, "SETN", (5.0, 20.0))


def test_pulse_plan_moves_the_output():
    from utmost_fin.cell.constraints import PinPulse, _pulse_plan
    # a high pulse on the latch's enable passes D; a low pulse on SETN stores 1
    assert _pulse_plan("DHLx1_ASAP7_75t_R", PinPulse("CLK", True, (("D", 1),), 5.0))[1:] == (0, 1, True, False)
    setn = PinPulse("SETN", False, (("CLK", 0), ("D", 0), ("RESETN", 1)), 5.0)
    assert _pulse_plan("DFFASRHQNx1_ASAP7_75t_R", setn)[1:] == (1, 0, True, False)
    # SETN pulsed under a held reset moves QN while both are low, and QN comes back
    held = PinPulse("SETN", False, (("CLK", 0), ("D", 0), ("RESETN", 0)), 5.0)
    assert _pulse_plan("DFFASRHQNx1_ASAP7_75t_R", held)[1:] == (1, 0, True, True)
    # a pulse that moves nothing has no plan: the clock under a held reset
    assert _pulse_plan("DFFASRHQNx1_ASAP7_75t_R",
                       PinPulse("CLK", True, (("D", 1), ("RESETN", 0), ("SETN", 1)), 5.0)) is None


@pytest.mark.parametrize("side", [(("ENA", 1), ("SE", 0)), (("ENA", 0), ("SE", 1))])
def test_enabled_clock_gate_follows_a_high_pulse(side):
    from utmost_fin.cell.constraints import PinPulse, _pulse_plan
    # GCLK rises with CLK and falls back: it moves to 1 and stores nothing
    assert _pulse_plan("ICGx2_ASAP7_75t_R", PinPulse("CLK", True, side, 5.0))[1:] == (0, 1, True, True)
    # disabled, the pulse moves nothing
    assert _pulse_plan("ICGx2_ASAP7_75t_R", PinPulse("CLK", True, (("ENA", 0), ("SE", 0)), 5.0)) is None


@pytest.mark.parametrize("peak,passes", [(0.631, True), (0.629, False)])
def test_followed_pulse_must_come_within_10_percent_of_the_rail(peak, passes):
    from utmost_fin.cell.constraints import reaches
    out = [0.0, 0.3, peak, 0.3, 0.0]
    assert reaches(TIMES, out, 0.7, 0.07, 0.5e-10) is passes
    # a low target, from above
    assert reaches(TIMES, [0.7, 0.4, 0.7 - peak, 0.4, 0.7], 0.0, 0.07, 0.5e-10) is passes


def test_followed_pulse_counts_only_after_the_start():
    from utmost_fin.cell.constraints import reaches
    assert not reaches(TIMES, [0.7, 0.0, 0.0, 0.0, 0.0], 0.7, 0.07, 0.5e-10)


# judging a trial from its output

from utmost_fin.cell.constraints import judge  # noqa: E402

TIMES = [0.0, 1e-10, 2e-10, 3e-10, 4e-10]


@pytest.mark.parametrize("peak,passes", [(0.349, True), (0.351, False)])
def test_hold_still_just_inside_and_past_half_supply(peak, passes):
    out = [0.0, 0.0, peak, 0.0, 0.0]
    assert (judge(TIMES, out, 0.7, 0, False, 0.5e-10, 0.0) == 0.0) is passes


def test_switch_delay_runs_from_the_cause():
    out = [0.0, 0.0, 0.7, 0.7, 0.7]        # crosses 0.35 V at 150 ps
    assert judge(TIMES, out, 0.7, 1, True, 0.5e-10, 1e-10) == pytest.approx(50.0)
    assert judge(TIMES, out, 0.7, 1, True, 0.5e-10, 0.5e-10) == pytest.approx(100.0)


@pytest.mark.parametrize("dip,passes", [(0.351, True), (0.349, False)])
def test_switch_that_crosses_back(dip, passes):
    out = [0.0, 0.7, dip, 0.7, 0.7]
    assert (judge(TIMES, out, 0.7, 1, True, 0.5e-10, 0.0) is not None) is passes


def test_switch_that_never_crosses():
    assert judge(TIMES, [0.7] * 5, 0.7, 0, True, 0.5e-10, 0.0) is None


# trials start from the DC state of the written state

from utmost_fin.cell.measure import Netlist  # noqa: E402

LATCH = Netlist("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", ".subckt DHLx1_ASAP7_75t_R VSS VDD CLK D Q\n.ends\n")


class FakeEngine:
    """Stands in for ngspice: the output starts at 'start' V and ends at 'end' V."""
    def __init__(self, start, end):
        self.start, self.end, self.decks = start, end, []

    def load(self, deck):
        self.decks.append(deck)

    def tran(self, *args):
        pass

    def vector(self, name):
        return {"time": [0.0, 1e-10], "q": [self.start, self.end]}[name]


@pytest.fixture
def written(monkeypatch):
    calls = []

    def nodes(netlist, writes, corner, what):
        calls.append(writes)
        return {"xdut.mh": 0.7, "xdut.ml": 1e-6}
    monkeypatch.setattr(constraints.measure, "written_nodes", nodes)
    constraints._WRITTEN.clear()
    return calls


def test_trial_deck_holds_the_last_write_and_seeds_the_op(written):
    trial = check("setup", "D", True)
    deck = constraints._check_deck(LATCH, trial, 30.0, "TT")[0]
    assert ".nodeset v(xdut.mh)=0.7" in deck and ".nodeset v(xdut.ml)=1e-06" in deck
    writes = constraints._plan(LATCH.cell, trial)[1]
    clock = next(line for line in deck.splitlines() if line.startswith("vclk "))
    assert clock.startswith(f"vclk CLK 0 pwl(0 {writes[-1]['CLK'] * 0.7:g} ")
    # the earliest edge begins TRIAL_LEAD after the start, not after the write vectors
    stimulus = constraints.check_stimulus(LATCH, trial, 30.0, "TT")
    edge = stimulus.moves["CLK"][0][0]
    assert f"{edge:.6g} " in clock and len(written) == 1
    assert stimulus.begin == pytest.approx(constraints.TRIAL_LEAD)
    assert min(points[0][0] for points in stimulus.moves.values()) >= constraints.TRIAL_LEAD


def test_one_write_transient_serves_every_trial_of_a_state(written):
    for interval in (10.0, 20.0, 30.0):
        constraints._check_deck(LATCH, check("setup", "D", True), interval, "TT")
    constraints._check_deck(LATCH, check("setup", "D", False), 10.0, "TT")
    assert len(written) == 2


@pytest.mark.parametrize("start,holds", [(0.069, True), (0.071, False)])
def test_start_that_does_not_hold_is_an_error_just_past_10_percent(monkeypatch, start, holds):
    engine = FakeEngine(start, 0.7)
    monkeypatch.setattr(constraints.jobs, "engine", lambda: engine)
    if holds:
        assert constraints._output_after(LATCH, "* deck", 1e-10, 1, "TT", initial=0) is not None
    else:
        with pytest.raises(ConstraintError, match="not 0.0 V"):
            constraints._output_after(LATCH, "* deck", 1e-10, 1, "TT", initial=0)


def test_start_of_a_high_output_just_past_10_percent(monkeypatch):
    monkeypatch.setattr(constraints.jobs, "engine", lambda: FakeEngine(0.629, 0.0))
    with pytest.raises(ConstraintError, match="not 0.7 V"):
        constraints._output_after(LATCH, "* deck", 1e-10, 0, "TT", initial=1)
    monkeypatch.setattr(constraints.jobs, "engine", lambda: FakeEngine(0.631, 0.0))
    assert constraints._output_after(LATCH, "* deck", 1e-10, 0, "TT", initial=1) is not None


# one more run with Gear integration after a time step too small

from utmost_fin.spice.engine import SpiceError  # noqa: E402


class StepEngine(FakeEngine):
    """Fails the first 'fails' transients with the given log line; records commands."""
    def __init__(self, fails, line="doAnalyses: TRAN:  Timestep too small; time = 6e-10"):
        super().__init__(0.0, 0.7)
        self.fails, self.line, self.runs, self.sent = fails, line, 0, []

    def load(self, deck):
        super().load(deck)
        self.sent.append("load")

    def command(self, text):
        self.sent.append(text)

    def tran(self, step, stop, start, max_step):
        self.runs += 1
        self.sent.append(f"tran {max_step:g}")
        if self.runs <= self.fails:
            raise SpiceError("ngspice command 'tran' failed", self.decks[-1], f"stderr {self.line}")


DECK = "* trial\nxdut 1 2 a\n.end\n"


def test_time_step_too_small_runs_once_more_with_gear(monkeypatch):
    engine = StepEngine(1)
    monkeypatch.setattr(constraints.jobs, "engine", lambda: engine)
    assert constraints._output_after(LATCH, DECK, 1e-10, 1, "TT", initial=0) is not None
    assert engine.sent == ["load", "tran 2e-12", "load", constraints.GEAR, "tran 2e-12"]
    assert engine.decks == [DECK, DECK]


def test_second_time_step_too_small_runs_with_half_the_step(monkeypatch):
    engine = StepEngine(2)
    monkeypatch.setattr(constraints.jobs, "engine", lambda: engine)
    assert constraints._output_after(LATCH, DECK, 1e-10, 1, "TT", initial=0) is not None
    assert engine.sent == ["load", "tran 2e-12", "load", constraints.GEAR, "tran 2e-12", "load", "tran 1e-12"]


def test_third_time_step_too_small_runs_with_more_iterations(monkeypatch):
    engine = StepEngine(3, line="Error: Transient op failed, timestep too small")
    monkeypatch.setattr(constraints.jobs, "engine", lambda: engine)
    assert constraints._output_after(LATCH, DECK, 1e-10, 1, "TT", initial=0) is not None
    assert engine.sent[-3:] == ["load", constraints.MORE_ITERATIONS, "tran 2e-12"]
    assert constraints.MORE_ITERATIONS == "option itl1=1000"


def test_fourth_time_step_too_small_fails(monkeypatch):
    monkeypatch.setattr(constraints.jobs, "engine", lambda: StepEngine(4))
    with pytest.raises(SpiceError):
        constraints._output_after(LATCH, DECK, 1e-10, 1, "TT", initial=0)


def test_other_failures_get_no_second_run(monkeypatch):
    engine = StepEngine(1, line="Error: singular matrix")
    monkeypatch.setattr(constraints.jobs, "engine", lambda: engine)
    with pytest.raises(SpiceError):
        constraints._output_after(LATCH, DECK, 1e-10, 1, "TT", initial=0)
    assert engine.sent == ["load", "tran 2e-12"]


def test_longest_jobs_start_first_and_results_keep_their_order(monkeypatch):
    from utmost_fin.cell import characterise
    started = []

    def run(function, arguments, jobs=None, out=None, progress=None, after=None):
        started.extend(arguments)
        return [function(*argument) for argument in arguments]
    monkeypatch.setattr(characterise.jobs, "run", run)
    owners = [("drawn", "leakage", "a"), ("drawn", "capacitance", "b"), ("drawn", "series", "c"),
              ("drawn", "edge", "d"), ("drawn", "series", "e")]
    work = [(lambda value=index: value, ()) for index in range(len(owners))]
    assert characterise._longest_first(work, owners, 1, "build") == [0, 1, 2, 3, 4]
    assert [work.index(job) for job in started] == [2, 4, 3, 0, 1]
    with pytest.raises(KeyError):
        characterise._longest_first(work[:1], [("drawn", "unknown", "x")], 1, "build")


def test_a_waiting_series_keeps_its_wait_through_the_order(tmp_path):
    """The equivalent's series (index 3) waits for the drawn one (index 1) after both move
    ahead of the other jobs, and gets that series' values."""
    from utmost_fin.cell import characterise
    owners = [("drawn", "leakage", "a"), ("drawn", "series", "c"), ("drawn", "edge", "d"),
              ("equivalent", "series", "e")]
    work = [(abs, (-1,)), (abs, (-2,)), (abs, (-3,)), None]
    after = {3: (1, lambda value: (abs, (-10 * value,)))}
    assert characterise._longest_first(work, owners, 1, str(tmp_path), after=after) == [1, 2, 3, 20]


def test_set_and_reset_pulses_take_every_clock_and_data_level():
    """Signoff found SETN's pulse on DFFASRHQNx1_ASAP7_75t_L too short with CLK high, where we
    had measured it with CLK low only."""
    for pin, other in (("SETN", "RESETN"), ("RESETN", "SETN")):
        sides = {p.side for p in constraints.pin_pulses("DFFASRHQNx1_ASAP7_75t_L", (5.0,)) if p.pin == pin}
        assert sides == {(("CLK", clock), ("D", data), (other, 1)) for clock in (0, 1) for data in (0, 1)}

"""Waveform crossings and the cell gate limits."""

import pytest

from utmost_fin.cell import measure
from utmost_fin.cell import states as cell_states
from utmost_fin.cell.characterise import CellError, largest_shift, leakage_error, time_error, worst
from utmost_fin.cell.measure import MeasureError, crossing

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]


# crossings

def test_rising_crossing_interpolates():
    assert crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.1, 0.5, 0.7], 0.35, 0.0, True) == pytest.approx(1.625)


def test_falling_crossing_interpolates():
    assert crossing([0.0, 1.0, 2.0, 3.0], [0.7, 0.6, 0.2, 0.0], 0.35, 0.0, False) == pytest.approx(1.625)


def test_direction_is_respected():
    values = [0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.7]
    assert crossing(TIMES, values, 0.35, 0.0, True) == pytest.approx(3.5)
    assert crossing(TIMES, values, 0.35, 0.0, False) == pytest.approx(1.5)


def test_level_on_a_sample():
    assert crossing([0.0, 1.0, 2.0], [0.0, 0.35, 0.7], 0.35, 0.0, True) == pytest.approx(1.0)


@pytest.mark.parametrize("values, first, second", [
    ([0.0, 0.7, 0.7, 0.0, 0.0, 0.2, 0.7], 0.5, 5.3),
    ([0.0, 0.2, 0.7, 0.0, 0.0, 0.7, 0.7], 1.3, 4.5),
])
def test_first_rising_after(values, first, second):
    assert crossing(TIMES, values, 0.35, 0.0, True) == pytest.approx(first)
    assert crossing(TIMES, values, 0.35, 2.5, True) == pytest.approx(second)


@pytest.mark.parametrize("values, first, second", [
    ([0.7, 0.0, 0.0, 0.7, 0.7, 0.5, 0.0], 0.5, 5.3),
    ([0.7, 0.5, 0.0, 0.7, 0.7, 0.0, 0.0], 1.3, 4.5),
])
def test_first_falling_after(values, first, second):
    assert crossing(TIMES, values, 0.35, 0.0, False) == pytest.approx(first)
    assert crossing(TIMES, values, 0.35, 2.5, False) == pytest.approx(second)


def test_crossing_before_after_is_not_taken():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.2, 1.5, True)


@pytest.mark.parametrize("values, rising", [
    ([0.0, 0.1, 0.2, 0.3, 0.3, 0.2, 0.1], True),
    ([0.7, 0.6, 0.5, 0.4, 0.4, 0.5, 0.6], False),
    ([0.7, 0.7, 0.0, 0.0, 0.0, 0.0, 0.0], True),
    ([0.0, 0.0, 0.7, 0.7, 0.7, 0.7, 0.7], False),
])
def test_no_crossing_raises(values, rising):
    with pytest.raises(MeasureError, match="rising" if rising else "falling"):
        crossing(TIMES, values, 0.35, 0.0, rising)


def test_crossing_only_before_after_raises():
    values = [0.0, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7]
    with pytest.raises(MeasureError):
        crossing(TIMES, values, 0.35, 3.0, True)


def test_after_past_the_end_raises():
    with pytest.raises(MeasureError):
        crossing(TIMES, [0.0, 0.7, 0.0, 0.7, 0.0, 0.7, 0.0], 0.35, 7.0, True)


# gate limits

@pytest.mark.parametrize("value, reference, ok", [
    (104.9, 100.0, True), (105.1, 100.0, False),
    (95.1, 100.0, True), (94.9, 100.0, False),
    (11.9, 10.0, True), (12.1, 10.0, False),
    (8.1, 10.0, True), (7.9, 10.0, False),
])
def test_time_limit(value, reference, ok):
    error, passed = time_error(value, reference)
    assert passed is ok
    assert error == pytest.approx(100.0 * (value - reference) / reference)


@pytest.mark.parametrize("value, reference, ok", [
    (104.9, 100.0, True), (105.1, 100.0, False),
    (95.1, 100.0, True), (94.9, 100.0, False),
    (10.9, 10.0, True), (11.1, 10.0, False),
    (9.1, 10.0, True), (8.9, 10.0, False),
])
def test_leakage_limit(value, reference, ok):
    error, passed = leakage_error(value, reference)
    assert passed is ok
    assert error == pytest.approx(100.0 * (value - reference) / reference)


def test_limits_are_not_shared():
    assert time_error(11.5, 10.0)[1] is True
    assert leakage_error(11.5, 10.0)[1] is False


# worst point

def row(group, where, error):
    return (group, where, 0.0, 0.0, error, abs(error) < 5)


def test_worst_picks_largest_magnitude_both_orders():
    small, large = row("arcs", "a", 3.0), row("arcs", "b", -4.0)
    assert worst([small, large], "arcs") == large
    assert worst([large, small], "arcs") == large


def test_worst_positive_over_negative_both_orders():
    small, large = row("leakage", "a", -2.0), row("leakage", "b", 6.5)
    assert worst([small, large], "leakage") == large
    assert worst([large, small], "leakage") == large


def test_worst_stays_in_group():
    rows = [row("leakage", "a", 1.0), row("arcs", "b", 9.0), row("leakage", "c", -1.5)]
    assert worst(rows, "leakage") == rows[2]
    assert worst(rows, "arcs") == rows[1]


@pytest.mark.parametrize("rows", [[], [row("arcs", "a", 1.0)]])
def test_worst_of_empty_group_raises(rows):
    with pytest.raises(CellError, match="leakage"):
        worst(rows, "leakage")


class _WriteEngine:
    """Stands in for ngspice at the end of a write transient."""
    LEVELS = {"time": [0.0, 1e-9], "q": [0.0, 0.7], "vvdd#branch": [0.0, 1e-9],
              "xdut.low_in": [0.3, 0.0349], "xdut.low_out": [0.3, 0.0351],
              "xdut.high_in": [0.3, 0.6651], "xdut.high_out": [0.3, 0.6649]}

    def load(self, deck):
        self.deck = deck

    def tran(self, *args):
        pass

    def vectors(self):
        return list(self.LEVELS)

    def vector(self, name):
        return self.LEVELS[name]


def test_written_nodes_keep_cell_nodes_within_5_percent_of_a_rail(monkeypatch):
    monkeypatch.setattr(measure.jobs, "engine", lambda: _WriteEngine())
    netlist = measure.Netlist("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "")
    writes = [{"CLK": 1, "D": 0}, {"CLK": 0, "D": 0}]
    assert measure.written_nodes(netlist, writes, "TT") == {"xdut.low_in": 0.0349, "xdut.high_in": 0.6651}


# variant named in errors

def _sliced(kind="sliced"):
    return measure.Netlist("DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R__t", "", kind)


def _state():
    return cell_states.state_named("DFFHQNx1_ASAP7_75t_R", "(CLK * !D * !QN)")


@pytest.mark.parametrize("kind, label", [("sliced", "DFFHQNx1_ASAP7_75t_R__t (sliced)"),
                                         ("equivalent", "DFFHQNx1_ASAP7_75t_R__t (equivalent)"),
                                         (None, "DFFHQNx1_ASAP7_75t_R__t")])
def test_label_names_the_variant_where_it_is_known(kind, label):
    assert _sliced(kind).label == label


@pytest.mark.parametrize("qn, drift, message", [
    (0.069, 0.0, None),
    (0.0, 0.249, None),
    (0.0, -0.249, None),
    (0.071, 0.0, r"\(sliced\): state \(CLK \* !D \* !QN\) does not hold in any op or in a hold: "
                 r"QN ends at 0.071 V, not 0.0 V"),
    (0.0, 0.251, r"\(sliced\): state \(CLK \* !D \* !QN\) has not settled in its hold"),
    (0.0, -0.251, r"\(sliced\): state \(CLK \* !D \* !QN\) has not settled in its hold"),
])
def test_a_hold_that_misses_names_the_variant(monkeypatch, qn, drift, message):
    """QN must end within 10% of Vdd (70 mV at TT) of its rail and the current within 0.25%."""
    monkeypatch.setattr(measure, "hold_state",
                        lambda *args: ({"QN": qn}, (100e-12, drift), {"CLK": 0.0, "D": 0.0}))
    if message is None:
        power, levels = measure._held_state(None, _sliced(), _state(), "TT", {})
        assert power == pytest.approx(70.0) and levels == {"QN": qn}
    else:
        with pytest.raises(MeasureError, match=message):
            measure._held_state(None, _sliced(), _state(), "TT", {})


class _FlippedEngine:
    """Every leakage op of this stand-in leaves QN at VDD."""

    def load(self, deck):
        pass

    def command(self, text):
        pass

    def op(self):
        pass

    def vector(self, name):
        return {"qn": [0.0]}[name]


def test_a_state_that_no_start_holds_names_the_variant(monkeypatch):
    monkeypatch.setattr(measure.jobs, "engine", _FlippedEngine)
    monkeypatch.setattr(measure, "written_nodes", lambda *args: {"xdut.near": 0.01})
    monkeypatch.setattr(measure, "hold_state",
                        lambda *args: ({"QN": 0.7}, (100e-12, 0.0), {"CLK": 0.0, "D": 0.0}))
    with pytest.raises(MeasureError, match=r"^DFFHQNx1_ASAP7_75t_R__t \(sliced\): state \(CLK \* !D \* !QN\) "
                                           r"does not hold in any op or in a hold: QN ends at 0.700 V"):
        measure.leakage_state(_sliced(), _state())


# largest shift that the distortion causes

def _record(leakage, delays):
    return {"leakage_pw": dict(leakage),
            "arcs": [{"group": "CLK>QN:rising_edge", "slew_ps": slew, "load_ff": load, "rise_delay_ps": value}
                     for (slew, load), value in delays]}


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_shift_picks_the_largest_in_both_orders(reverse):
    order = (lambda pairs: list(reversed(pairs))) if reverse else list
    drawn = _record(order([("a", 100.0), ("b", 50.0)]), order([((5.0, 0.72), 20.0), ((80.0, 11.52), 100.0)]))
    sliced = _record(order([("a", 97.0), ("b", 56.0)]), order([((5.0, 0.72), 23.0), ((80.0, 11.52), 110.0)]))
    shift = largest_shift(sliced, drawn)
    assert shift["leakage"] == {"shift": pytest.approx(6.0), "tolerance": pytest.approx(2.8),
                                "unit": "pW", "at": "b"}
    assert shift["arcs"] == {"shift": pytest.approx(10.0), "tolerance": pytest.approx(5.5), "unit": "ps",
                             "at": "CLK>QN:rising_edge rise_delay_ps at 80 ps, 11.52 fF"}


def test_largest_shift_tolerance_has_its_floors():
    """5% of the sliced value, at least 1 pW and 2 ps."""
    shift = largest_shift(_record([("a", 10.0)], [((5.0, 0.72), 20.0)]),
                          _record([("a", 12.0)], [((5.0, 0.72), 21.0)]))
    assert shift["leakage"]["tolerance"] == 1.0 and shift["arcs"]["tolerance"] == 2.0


@pytest.mark.parametrize("sliced_points", [[(5.0, 0.72)], [(5.0, 0.72), (80.0, 11.52), (10.0, 0.72)]])
def test_largest_shift_refuses_records_of_different_points(sliced_points):
    drawn = _record([("a", 10.0)], [((5.0, 0.72), 20.0), ((80.0, 11.52), 100.0)])
    sliced = _record([("a", 10.0)], [(point, 30.0) for point in sliced_points])
    with pytest.raises(CellError, match="arc points"):
        largest_shift(sliced, drawn)

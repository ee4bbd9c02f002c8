"""Leakage counts the current that VDD and the inputs held high deliver."""

import math

import pytest

from utmost_fin import jobs, kit
from utmost_fin.cell import measure
from utmost_fin.cell import states as cell_states
from utmost_fin.spice import netlist as netlists

HELD = {"CLK": 1, "D": 0}


def test_inputs_held_high_are_counted_and_low_ones_are_not():
    assert measure.source_power(100e-12, {"CLK": 2e-12, "D": 50e-12}, HELD, 0.7) == pytest.approx(71.4)
    assert measure.source_power(100e-12, {"CLK": -2e-12, "D": 50e-12}, HELD, 0.7) == pytest.approx(68.6)


def test_every_held_input_needs_its_current():
    with pytest.raises(measure.MeasureError, match="cell X: no current of input D"):
        measure.source_power(100e-12, {"CLK": 2e-12}, HELD, 0.7, "cell X")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_a_current_that_is_not_finite_fails(bad):
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.source_power(100e-12, {"CLK": bad, "D": 0.0}, HELD, 0.7)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.source_power(bad, {"CLK": 0.0, "D": 0.0}, HELD, 0.7)


# simulation, a few seconds on one core

def test_one_state_against_a_hand_sum_of_the_source_currents():
    """DFFHQNx1 with CLK and D high: 0.7 V times the currents of VDD, CLK and D, read from the
    op's branch vectors. The inputs' share must be large enough that leaving them out fails.

    Every source's minus terminal is ground, so the same current comes back through VSS. That
    side closes only within the op's node-voltage tolerance, so it is held to 1%.
    """
    cell = "DFFHQNx1_ASAP7_75t_R"
    source = netlists.extract_cell(kit.cell_netlist("rvt"), cell)
    netlist = measure.Netlist(cell, cell, source.text(cell, {}))
    state = next(s for s in cell_states.leakage_states(cell) if s.inputs == {"CLK": 1, "D": 1})

    def measured():
        power, _ = measure.leakage_state(netlist, state, "TT")
        engine = jobs.engine()
        branches = {name: engine.vector(name)[0] for name in ("vvdd#branch", "vclk#branch", "vd#branch",
                                                                "vvss#branch")}
        return power, branches

    power, branches = jobs.run(measured, [()], jobs=1, out="build")[0]
    supply = -0.7 * branches["vvdd#branch"] * 1e12
    hand = -0.7 * (branches["vvdd#branch"] + branches["vclk#branch"] + branches["vd#branch"]) * 1e12
    assert power == pytest.approx(hand, rel=1e-9)
    assert hand - supply > 0.01 * hand
    assert 0.7 * branches["vvss#branch"] * 1e12 == pytest.approx(hand, rel=0.01)


class _OpEngine:
    """Holds QN at the levels given, one op after another; records the commands."""

    def __init__(self, levels):
        self.levels, self.commands, self.ops = list(levels), [], 0

    def load(self, deck):
        pass

    def command(self, text):
        self.commands.append(text)

    def op(self):
        self.ops += 1
        self.commands.append("op")

    def vector(self, name):
        if name == "qn":
            return [self.levels[min(self.ops, len(self.levels)) - 1] - 0.7]
        return [1e-12]


def _state():
    from utmost_fin.cell import states
    return next(s for s in states.leakage_states("DFFHQNx1_ASAP7_75t_R") if s.outputs["QN"] == 1)


@pytest.mark.parametrize("levels, solved", [([0.7], ["op"]), ([0.4, 0.7], ["op", "option klu", "op", "option sparse"])])
def test_an_op_that_misses_its_state_is_solved_again_with_klu(monkeypatch, levels, solved):
    from utmost_fin.cell import measure
    engine = _OpEngine(levels)
    monkeypatch.setattr(measure, "written_nodes", lambda *a: {})
    monkeypatch.setattr(measure.jobs, "engine", lambda: engine)
    _, held = measure.leakage_state(measure.Netlist("DFFHQNx1_ASAP7_75t_R", "x", ""), _state())
    assert engine.commands == solved and held["QN"] == pytest.approx(0.7)


@pytest.mark.parametrize("levels", [[0.4, 0.4, 0.4], [0.4, 0.4, 0.62]])
def test_a_state_that_no_start_holds_fails(monkeypatch, levels):
    """The op from the nodes near a rail, with KLU, then from every written node: each misses,
    and so does the hold that comes last."""
    from utmost_fin.cell import measure
    engine = _OpEngine(levels)

    def held(*args):
        engine.commands.append("hold")
        raise measure.MeasureError("x: state does not hold in any op or in a hold: QN ends at 0.000 V")
    monkeypatch.setattr(measure, "written_nodes", lambda *a: {})
    monkeypatch.setattr(measure.jobs, "engine", lambda: engine)
    monkeypatch.setattr(measure, "_held_state", held)
    with pytest.raises(measure.MeasureError, match="does not hold in any op or in a hold"):
        measure.leakage_state(measure.Netlist("DFFHQNx1_ASAP7_75t_R", "x", ""), _state())
    assert engine.commands == ["op", "option klu", "op", "option sparse", "op", "hold"]


def test_sliced_scan_flop_in_slvt_holds_its_state():
    """The case that needed KLU: the sliced SDFHx1_ASAP7_75t_SL with all=neck:7, against its
    equivalent netlist, which holds the state under Sparse."""
    from utmost_fin.cell import characterise as cells
    from utmost_fin.cell import measure, states
    from conftest import BUILD
    cell = "SDFHx1_ASAP7_75t_SL"
    _, _, variants = cells.build_variants(cell, [cells.parse_distortion("all=neck:7")], "TT", "slvt",
                                          str(BUILD))
    state = next(s for s in states.leakage_states(cell) if s.when == "(CLK * !D * !SE * SI * QN)")
    sliced, held = measure.leakage_state(variants["sliced"].netlist, state)
    equivalent, _ = measure.leakage_state(variants["equivalent"].netlist, state)
    assert held["QN"] == pytest.approx(0.7, abs=0.001)
    assert sliced == pytest.approx(equivalent, rel=0.001)

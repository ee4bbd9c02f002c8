import re

import pytest

from utmost_fin import kit
from utmost_fin.cell.states import CELLS, cell_pins, leakage_states, simulate

COUNTS = {
    "DFFHQNx1_ASAP7_75t_R": 8,
    "DFFLQNx2_ASAP7_75t_R": 8,
    "DHLx1_ASAP7_75t_R": 6,
    "ICGx2_ASAP7_75t_R": 12,
    "SDFHx1_ASAP7_75t_R": 32,
    "DFFASRHQNx1_ASAP7_75t_R": 20,
}


def kit_when(cell):
    text = kit.seq_liberty("TT", "rvt").read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    group = text[start:end if end > 0 else None]
    return set(re.findall(r'leakage_power\s*\(\s*\)\s*\{[^}]*?when\s*:\s*"([^"]*)"', group))


@pytest.mark.parametrize("cell", COUNTS)
def test_states_match_kit(cell):
    states = leakage_states(cell)
    assert len(states) == COUNTS[cell]
    assert {state.when for state in states} == kit_when(cell)


@pytest.mark.parametrize("cell", COUNTS)
def test_writes_reach_state(cell):
    inputs, _ = cell_pins(cell)
    clock = CELLS[cell]["clock"]
    for state in leakage_states(cell):
        assert simulate(cell, state.writes) == state.outputs, state.when
        assert {vector[clock] for vector in state.writes[:-1]} == {0, 1}
        assert state.writes[-1] == state.inputs
        assert all(set(vector) == set(inputs) for vector in state.writes)


def test_unknown_cell():
    with pytest.raises(KeyError, match="nokit_cell"):
        leakage_states("nokit_cell")


def test_forced_states_absent():
    latch = leakage_states("DHLx1_ASAP7_75t_R")
    assert not [s for s in latch if s.inputs["CLK"] == 1 and s.inputs["D"] == 1 and s.outputs["Q"] == 0]

    flop = leakage_states("DFFASRHQNx1_ASAP7_75t_R")
    reset = [s for s in flop if s.inputs["RESETN"] == 0 and s.inputs["SETN"] == 1]
    assert reset and {s.outputs["QN"] for s in reset} == {1}

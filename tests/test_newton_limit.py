"""Signoff's Newton limit (itl1=1000) against ngspice's 100 on DFFHQNx1 drawn at FF."""

import re

import pytest

from utmost_fin import jobs
from utmost_fin.cell import arcs, measure, states
from utmost_fin.cell.characterise import build_variants

CELL = "DFFHQNx1_ASAP7_75t_R"
EDGE = "CLK rise -> QN fall (D=1 stored=0)"
STATE = "(CLK * !D * QN)"
POINT = (20.0, 2.88)        # input transition in ps, load in fF
LISTED = re.compile(r"itl1 \(DC iterations\) = (\d+)")


def listed_limit(lines):
    """itl1 from ngspice's option listing."""
    found = [int(match.group(1)) for match in map(LISTED.search, lines) if match]
    if len(found) != 1:
        raise AssertionError(f"expected one itl1 in ngspice's option listing, found {len(found)}")
    return found[0]


def _limited(monkeypatch, iterations):
    """Put itl1 after every load of this process's ngspice and read it back after every analysis.

    ngspice lists a circuit's options as its last analysis applied them, so the listing shows
    the limit that analysis ran under. The listing holds "Truncation error correction", which
    the engine's log check takes for a failure, so it is sent to libngspice directly."""
    engine = jobs.engine()
    load, command = engine.load, engine.command
    listed, analyses = [], []

    def limited_load(deck):
        load(deck)
        command(f"option itl1={iterations}")

    def listing_command(text, recovered=None):
        command(text, recovered)
        if text.split()[0] in ("op", "tran"):
            analyses.append(text)
            engine._lines = []
            engine._call(engine._lib.ngSpice_Command, b"option")
            listed.append(listed_limit(engine._lines))

    monkeypatch.setattr(engine, "load", limited_load)
    monkeypatch.setattr(engine, "command", listing_command)
    return listed, analyses


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    _, _, variants = build_variants(CELL, [], "FF", "rvt", str(tmp_path_factory.mktemp("ff")))
    return variants["drawn"].netlist


def test_the_limit_moves_no_printed_digit_of_a_run_that_converged_within_100(monkeypatch, drawn):
    """One delay point and one leakage state under itl1=100 and itl1=1000: the same analyses
    run (no retry), each under the limit set, and the values agree as our Liberty prints them
    (delay and transition to 5 digits, leakage to 6)."""
    edge = next(e for e in arcs.edges(CELL) if e.label == EDGE)
    state = states.state_named(CELL, STATE)
    printed, runs = {}, {}
    for iterations in (100, 1000):
        with monkeypatch.context() as patch:
            listed, analyses = _limited(patch, iterations)
            (row,) = arcs.measure_edge(drawn, edge, [POINT], "FF")
            power, _ = measure.leakage_state(drawn, state, "FF")
        assert listed and set(listed) == {iterations}, listed
        runs[iterations] = analyses
        printed[iterations] = (f"{row['delay_ps']:.5g}", f"{row['transition_ps']:.5g}", f"{power:.6g}")
    assert runs[100] == runs[1000]
    assert printed[100] == printed[1000]


@pytest.mark.parametrize("lines", [["stdout Iteration limits:"],
                                   ["stdout itl1 (DC iterations) = many"],
                                   ["stdout itl1 (DC iterations) = 100"] * 2])
def test_a_listing_without_one_limit_fails(lines):
    with pytest.raises(AssertionError, match="expected one itl1 in ngspice's option listing"):
        listed_limit(lines)


def test_the_limit_is_read_from_its_listing():
    assert listed_limit(["stdout Iteration limits:", "stdout itl1 (DC iterations) = 1000",
                         "stdout itl2 (DC transfer curve iterations) = 50"]) == 1000

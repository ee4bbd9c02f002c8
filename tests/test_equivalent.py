"""Equivalent device on hand-built tables."""

import math

import numpy as np
import pytest

from utmost_fin.device import equivalent as equivalents
from utmost_fin.device.contour import parse_contour, rectangle
from utmost_fin.device.equivalent import (EquivalentError, equivalent, estimate, solve_core,
                                          solve_length)
from utmost_fin.device.tables import Table, length_grid

NM = 1e-9
THREE_FIN = {"name": "three_fin", "type": "nmos", "flavour": "rvt", "unit": "nm",
             "fins": [[20.4, 19.6], [18.9, 18.2, 17.8, 18.5], [21.0]]}
NECK = {"name": "neck", "type": "nmos", "flavour": "rvt", "unit": "nm",
        "fins": [[20.1, 20.0, 19.8], [19.2, 18.6, 18.1], [17.4, 17.0, 17.2]]}


def build_tables():
    lengths = length_grid(20 * NM, (0.8, 1.4))
    node = np.arange(len(lengths))
    offset = lengths / (20 * NM) - 1
    zeros = np.zeros_like(lengths)
    # on falls gently, off exponentially; beta wobbles so no two nodes agree
    alpha_on = 3.6e-5 * (20 * NM / lengths) ** 0.3
    beta_on = 3.6e-7 * (1 + 0.4 * offset) + 2e-9 * np.sin(1.3 * node)
    alpha_off = 1.7e-11 * np.exp(-(lengths - 20 * NM) / (1.5 * NM))
    beta_off = 4e-13 * np.exp(-(lengths - 20 * NM) / (1.2 * NM)) + 2e-16 * np.cos(0.7 * node)
    return {"on": Table("on", lengths, alpha_on, beta_on, zeros),
            "off": Table("off", lengths, alpha_off, beta_off, zeros)}


TABLES = build_tables()


def swapped(tables):
    return {"on": tables["off"], "off": tables["on"]}


def model(tables, length, nfin):
    return {q: float(tables[q].current(length, nfin)) for q in ("on", "off")}


def hand_sum(contour, tables, skip=None, edges=True):
    totals = {}
    for quantity in ("on", "off"):
        table = tables[quantity]
        total = 0.0
        index = 0
        for fin in contour.fins:
            for length in fin:
                if index != skip:
                    total += float(table.a(length)) / len(fin)
                index += 1
        if edges:
            total += 0.5 * (float(table.b(contour.first_length))
                            + float(table.b(contour.last_length)))
        totals[quantity] = total
    return totals


def test_tables_are_distinct_at_every_node():
    for quantity in ("on", "off"):
        table = TABLES[quantity]
        assert len(set(table.alpha)) == len(table.alpha)
        assert len(set(table.beta)) == len(table.beta)
        assert np.all(table.beta > 0)
    assert TABLES["on"].alpha[0] > TABLES["on"].alpha[-1]
    assert TABLES["off"].alpha[0] / TABLES["off"].alpha[-1] > 1e3


# estimate

def test_estimate_is_hand_sum():
    contour = parse_contour(THREE_FIN)
    result = estimate(contour, TABLES)
    expected = hand_sum(contour, TABLES)
    for quantity in ("on", "off"):
        assert result[quantity] == pytest.approx(expected[quantity], rel=1e-12)


def test_estimate_counts_every_slice_and_edge():
    contour = parse_contour(THREE_FIN)
    result = estimate(contour, TABLES)
    count = len(contour.slices())
    variants = [hand_sum(contour, TABLES, skip=i) for i in range(count)]
    variants.append(hand_sum(contour, TABLES, edges=False))
    for variant in variants:
        for quantity in ("on", "off"):
            assert abs(variant[quantity] / result[quantity] - 1) > 1e-6


def test_estimate_of_rectangle_is_model():
    for nfin in (1, 3):
        result = estimate(rectangle(23.3 * NM, nfin), TABLES)
        expected = model(TABLES, 23.3 * NM, nfin)
        for quantity in ("on", "off"):
            assert result[quantity] == pytest.approx(expected[quantity], rel=1e-12)


def test_estimate_outside_span_raises():
    contour = parse_contour({**THREE_FIN, "fins": [[20.0, 28.01]]})
    with pytest.raises(ValueError, match="span"):
        estimate(contour, TABLES)


# core solve

@pytest.mark.parametrize("length_nm, nfin", [(19.3, 2.7), (27.9, 4.3), (16.1, 1.0)])
def test_solve_core_recovers_point(length_nm, nfin):
    currents = model(TABLES, length_nm * NM, nfin)
    solve = solve_core(TABLES, currents["on"], currents["off"])
    assert solve.length == pytest.approx(length_nm * NM, abs=1e-4 * NM)
    assert solve.nfin == pytest.approx(nfin, rel=1e-6)
    assert abs(solve.residual_on) < 1e-9
    assert abs(solve.residual_off) < 1e-9
    assert solve.worst < 1e-9


@pytest.mark.parametrize("length_nm, nfin", [(19.3, 2.7), (27.9, 4.3)])
def test_solve_core_swapped_tables_miss(length_nm, nfin):
    currents = model(TABLES, length_nm * NM, nfin)
    solve = solve_core(swapped(TABLES), currents["on"], currents["off"])
    off_in_nfin = abs(math.log10(solve.nfin / nfin)) > 2
    off_in_length = abs(solve.length - length_nm * NM) > 1e-4 * NM
    assert solve.worst > equivalents.RESIDUAL_LIMIT
    assert off_in_nfin or off_in_length


def test_solve_worst_picks_larger_in_both_orders():
    assert equivalents.Solve(20 * NM, 1.0, 1e-3, -2e-3, 1).worst == 2e-3
    assert equivalents.Solve(20 * NM, 1.0, -2e-3, 1e-3, 1).worst == 2e-3


# length alone

@pytest.mark.parametrize("quantity, length_nm, nfin", [("on", 21.37, 3), ("off", 17.63, 2),
                                                       ("off", 27.85, 1)])
def test_solve_length(quantity, length_nm, nfin):
    table = TABLES[quantity]
    current = float(table.current(length_nm * NM, nfin))
    length, residual = solve_length(table, current, nfin)
    assert length == pytest.approx(length_nm * NM, abs=1e-4 * NM)
    assert abs(residual) < 1e-9


def test_solve_length_depends_on_nfin():
    table = TABLES["on"]
    current = float(table.current(21.37 * NM, 3))
    length, _ = solve_length(table, current, 2)
    assert length < 21.37 * NM - 1 * NM


# equivalent

def test_rectangle_at_drawn_length():
    result = equivalent(rectangle(20.0 * NM, 1), TABLES)
    assert result.le_m == pytest.approx(20.0 * NM, rel=1e-9)
    assert result.nfin_e == pytest.approx(1.0, rel=1e-9)
    assert result.lon_m == pytest.approx(20.0 * NM, rel=1e-9)
    assert result.loff_m == pytest.approx(20.0 * NM, rel=1e-9)


@pytest.mark.parametrize("nfin", [1, 2])
def test_rectangle_off_grid(nfin):
    result = equivalent(rectangle(20.1 * NM, nfin), TABLES)
    for length in (result.le_m, result.lon_m, result.loff_m):
        assert length == pytest.approx(20.1 * NM, rel=1e-9)
    assert result.nfin_e == pytest.approx(nfin, rel=1e-9)
    assert result.nfin_printed == nfin
    assert abs(result.lon_ioff_error_pct) < 1e-6
    assert abs(result.loff_ion_error_pct) < 1e-6


def test_no_solution_raises(monkeypatch):
    ion = model(TABLES, 16.0 * NM, 1)["on"]
    ioff = model(TABLES, 28.0 * NM, 1)["off"]
    monkeypatch.setattr(equivalents, "estimate", lambda contour, tables: {"on": ion, "off": ioff})
    with pytest.raises(EquivalentError) as caught:
        equivalent(rectangle(20.0 * NM, 1), TABLES)
    message = str(caught.value)
    assert "best L =" in message
    assert "NFIN =" in message
    assert "table span 16 to 28 nm" in message


def test_neck_equivalent_meets_both_currents():
    contour = parse_contour(NECK)
    result = equivalent(contour, TABLES)
    currents = model(TABLES, result.le_m, result.nfin_e)
    assert currents["on"] == pytest.approx(result.iest_on_a, rel=1e-9)
    assert currents["off"] == pytest.approx(result.iest_off_a, rel=1e-9)
    assert 17.0 * NM < result.le_m < 20.1 * NM


def test_neck_egl_error_signs():
    contour = parse_contour(NECK)
    result = equivalent(contour, TABLES)
    # the narrow fin carries the off current, so Lon sits too long for Ioff
    assert result.loff_m < result.lon_m
    assert result.lon_ioff_error_pct < -1.0
    assert result.loff_ion_error_pct > 0.0
    assert float(TABLES["on"].current(result.lon_m, 3)) == pytest.approx(result.iest_on_a, rel=1e-9)
    assert float(TABLES["off"].current(result.loff_m, 3)) == pytest.approx(result.iest_off_a,
                                                                          rel=1e-9)

"""Device tables: line fit, interpolation, grid and CSV."""

import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from utmost_fin import kit
from utmost_fin.device import tables
from utmost_fin.device.tables import (COLUMNS, Table, TableError, fit_line, length_grid,
                                      read_csv, write_csv)

NM = 1e-9
LENGTHS = np.array([16.0, 18.0, 22.0, 28.0]) * NM
ALPHA_ON = np.array([4.10e-5, 3.82e-5, 3.47e-5, 3.15e-5])
BETA_ON = np.array([2.1e-7, -1.3e-7, 4.7e-7, 3.2e-7])
ALPHA_OFF = np.array([9.4e-11, 3.1e-11, 6.2e-12, 7.5e-13])
BETA_OFF = np.array([1.9e-12, 8.0e-13, -2.6e-13, 4.0e-14])
RESIDUAL = np.array([1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9])


def on_table():
    return Table("on", LENGTHS.copy(), ALPHA_ON.copy(), BETA_ON.copy(), RESIDUAL.copy(), "on.csv")


def off_table():
    return Table("off", LENGTHS.copy(), ALPHA_OFF.copy(), BETA_OFF.copy(), RESIDUAL.copy(), "off.csv")


# line fit

def test_fit_two_counts_is_exact():
    alpha, beta = 3.6e-5, 4.2e-7
    fitted_alpha, fitted_beta, residual = fit_line([2, 4], [alpha * 2 + beta, alpha * 4 + beta])
    assert fitted_alpha == pytest.approx(alpha, rel=1e-12)
    assert fitted_beta == pytest.approx(beta, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-18)


def test_fit_negative_beta_is_exact():
    alpha, beta = 1.7e-11, -3.0e-13
    fitted_alpha, fitted_beta, _ = fit_line([1, 3], [alpha + beta, 3 * alpha + beta])
    assert fitted_alpha == pytest.approx(alpha, rel=1e-12)
    assert fitted_beta == pytest.approx(beta, rel=1e-9)


def test_fit_three_points_off_line():
    alpha, beta, residual = fit_line([1, 2, 4], [1.0, 2.5, 4.0])
    assert residual > 1e-3
    expected_alpha, expected_beta = np.polyfit([1, 2, 4], [1.0, 2.5, 4.0], 1)
    assert alpha == pytest.approx(expected_alpha, rel=1e-12)
    assert beta == pytest.approx(expected_beta, rel=1e-12)


@pytest.mark.parametrize("nfins, currents", [([2], [1e-5]), ([2, 2], [1e-5, 1.1e-5]), ([], [])])
def test_fit_one_count_raises(nfins, currents):
    with pytest.raises(TableError, match="two or more fin counts"):
        fit_line(nfins, currents)


# interpolation at nodes

@pytest.mark.parametrize("make, alpha, beta", [(on_table, ALPHA_ON, BETA_ON),
                                               (off_table, ALPHA_OFF, BETA_OFF)])
def test_nodes_read_back(make, alpha, beta):
    table = make()
    for length, a, b in zip(LENGTHS, alpha, beta):
        assert float(table.a(length)) == pytest.approx(a, rel=1e-12)
        assert float(table.b(length)) == pytest.approx(b, rel=1e-12)
        assert float(table.current(length, 3)) == pytest.approx(3 * a + b, rel=1e-12)


def test_vector_query():
    table = on_table()
    assert table.a(LENGTHS) == pytest.approx(ALPHA_ON, rel=1e-12)
    assert table.b(LENGTHS) == pytest.approx(BETA_ON, rel=1e-12)


# interpolation off the grid

@pytest.mark.parametrize("length_nm, low, high", [(17.0, 0, 1), (20.0, 1, 2), (25.0, 2, 3),
                                                  (27.9, 2, 3)])
def test_alpha_on_between_neighbours(length_nm, low, high):
    value = float(on_table().a(length_nm * NM))
    assert ALPHA_ON[high] < value < ALPHA_ON[low]
    reference = PchipInterpolator(LENGTHS, ALPHA_ON)(length_nm * NM)
    assert value == pytest.approx(float(reference), rel=1e-12)


def test_alpha_on_monotone_across_span():
    lengths = np.linspace(LENGTHS[0], LENGTHS[-1], 241)
    assert np.all(np.diff(on_table().a(lengths)) < 0)


@pytest.mark.parametrize("length_nm, low, high", [(17.0, 0, 1), (20.0, 1, 2), (25.0, 2, 3),
                                                  (27.9, 2, 3)])
def test_beta_linear(length_nm, low, high):
    fraction = (length_nm * NM - LENGTHS[low]) / (LENGTHS[high] - LENGTHS[low])
    expected = BETA_ON[low] + fraction * (BETA_ON[high] - BETA_ON[low])
    assert float(on_table().b(length_nm * NM)) == pytest.approx(expected, rel=1e-12)


def test_beta_linear_last_interval_exact():
    assert float(on_table().b(25.0 * NM)) == pytest.approx(3.95e-7, rel=1e-12)
    assert float(off_table().b(25.0 * NM)) == pytest.approx(-1.1e-13, rel=1e-12)


@pytest.mark.parametrize("length_nm", [17.0, 20.0, 25.0, 27.9])
def test_alpha_off_in_log(length_nm):
    value = float(off_table().a(length_nm * NM))
    in_log = math.exp(PchipInterpolator(LENGTHS, np.log(ALPHA_OFF))(length_nm * NM))
    in_linear = float(PchipInterpolator(LENGTHS, ALPHA_OFF)(length_nm * NM))
    assert value == pytest.approx(in_log, rel=1e-12)
    assert abs(value / in_linear - 1) > 1e-3


def test_alpha_off_geometric_on_exponential():
    # log-linear data: PCHIP in log gives the geometric mean at a midpoint
    lengths = np.array([16.0, 18.0, 20.0, 22.0]) * NM
    alpha = 1.7e-11 * np.exp(-(lengths - 20 * NM) / (1.5 * NM))
    table = Table("off", lengths, alpha, np.zeros(4), np.zeros(4))
    assert float(table.a(19.0 * NM)) == pytest.approx(math.sqrt(alpha[1] * alpha[2]), rel=1e-12)
    assert float(table.a(21.0 * NM)) == pytest.approx(math.sqrt(alpha[2] * alpha[3]), rel=1e-12)


# span

@pytest.mark.parametrize("make", [on_table, off_table])
@pytest.mark.parametrize("length_nm", [28.01, 15.99])
def test_just_outside_span_raises(make, length_nm):
    with pytest.raises(TableError, match="span 16 to 28 nm"):
        make().a(length_nm * NM)
    with pytest.raises(TableError, match="span 16 to 28 nm"):
        make().b(length_nm * NM)


def test_slack_edge():
    table = on_table()
    width = LENGTHS[-1] - LENGTHS[0]
    assert float(table.a(LENGTHS[-1] + 0.5e-6 * width)) == pytest.approx(ALPHA_ON[-1], rel=1e-12)
    assert float(table.a(LENGTHS[0] - 0.5e-6 * width)) == pytest.approx(ALPHA_ON[0], rel=1e-12)
    with pytest.raises(TableError):
        table.a(LENGTHS[-1] + 2e-6 * width)
    with pytest.raises(TableError):
        table.a(LENGTHS[0] - 2e-6 * width)


@pytest.mark.parametrize("length", [float("nan"), float("inf"), -float("inf")])
def test_not_finite_raises(length):
    with pytest.raises(TableError):
        on_table().a(length)
    with pytest.raises(TableError):
        on_table().current(length, 2)


def test_one_bad_value_in_a_vector_raises():
    with pytest.raises(TableError):
        on_table().a(np.array([20.0, 28.01]) * NM)


# construction

@pytest.mark.parametrize("lengths", [[16.0, 18.0, 18.0, 28.0], [16.0, 22.0, 18.0, 28.0],
                                     [28.0, 22.0, 18.0, 16.0]])
def test_lengths_must_rise(lengths):
    with pytest.raises(TableError, match="rise"):
        Table("on", np.array(lengths) * NM, ALPHA_ON, BETA_ON, RESIDUAL)


def test_one_length_raises():
    with pytest.raises(TableError):
        Table("on", LENGTHS[:1], ALPHA_ON[:1], BETA_ON[:1], RESIDUAL[:1])


@pytest.mark.parametrize("quantity", ["on", "off"])
@pytest.mark.parametrize("bad", [0.0, -1e-12])
def test_alpha_must_be_positive(quantity, bad):
    alpha = ALPHA_OFF.copy()
    alpha[2] = bad
    with pytest.raises(TableError, match="positive"):
        Table(quantity, LENGTHS, alpha, BETA_OFF, RESIDUAL)


# grid

def test_length_grid():
    grid = length_grid(20e-9, (0.8, 1.4))
    assert len(grid) == 49
    assert grid[0] == pytest.approx(16e-9, rel=1e-12)
    assert grid[-1] == pytest.approx(28e-9, rel=1e-12)
    assert np.diff(grid) == pytest.approx(np.full(48, 0.25e-9), rel=1e-9)


@pytest.mark.parametrize("span", [(0.8, float("inf")), (0.8, 1e9), (float("nan"), 1.4), (0.49, 1.4),
                                  (0.8, 3.01), (1.4, 0.8), (1.0, 1.0)])
def test_a_span_past_its_limits_is_refused_before_any_allocation(span):
    with pytest.raises(TableError, match="--l-span needs 0.5 <= LOW < HIGH <= 3"):
        length_grid(20e-9, span)


def test_the_widest_span_is_taken():
    assert len(length_grid(20e-9, (0.5, 3.0))) == 201


# CSV

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


HEADER = ",".join(COLUMNS)


def test_csv_round_trip(tmp_path):
    path = tmp_path / "nmos_off.csv"
    write_csv(off_table(), path)
    table = read_csv(path, "off")
    assert table.quantity == "off"
    assert table.source == str(path)
    assert table.lengths == pytest.approx(LENGTHS, rel=1e-12)
    assert table.alpha == pytest.approx(ALPHA_OFF, rel=1e-9)
    assert table.beta == pytest.approx(BETA_OFF, rel=1e-9)
    assert table.residual == pytest.approx(RESIDUAL, rel=1e-3)
    assert float(table.a(25 * NM)) == pytest.approx(float(off_table().a(25 * NM)), rel=1e-8)


@pytest.mark.parametrize("lines, problem", [
    (["l_nm,alpha_a,beta_a", "16.0,1e-5,1e-7"], "header"),
    (["l_nm,beta_a,alpha_a,residual_a", "16.0,1e-7,1e-5,0"], "header"),
    ([], "header"),
    ([HEADER, "16.0,1e-5,1e-7,0", "18.0,abc,1e-7,0"], "line 3: not a number"),
    ([HEADER, "16.0,1e-5,1e-7"], "line 2: needs four"),
    ([HEADER, "16.0,1e-5,1e-7,0,5"], "line 2: needs four"),
    ([HEADER, "16.0,nan,1e-7,0"], "line 2: needs four"),
    ([HEADER], "no rows"),
])
def test_garbled_csv_raises(tmp_path, lines, problem):
    path = write(tmp_path / "nmos_on.csv", lines)
    with pytest.raises(TableError) as caught:
        read_csv(path, "on")
    assert str(path) in str(caught.value)
    assert problem in str(caught.value)


def test_missing_csv_raises(tmp_path):
    path = tmp_path / "nmos_on.csv"
    with pytest.raises(TableError, match="missing") as caught:
        read_csv(path, "on")
    assert str(path) in str(caught.value)


def test_csv_with_falling_lengths_raises(tmp_path):
    path = write(tmp_path / "nmos_on.csv", [HEADER, "18.0,1e-5,1e-7,0", "16.0,1.1e-5,1e-7,0"])
    with pytest.raises(TableError) as caught:
        read_csv(path, "on")
    assert str(path) in str(caught.value)


# drawn L of a flavour

@pytest.mark.parametrize("flavour, doctored_nm", [("lvt", 20.01), ("slvt", 19.99)])
def test_flavour_netlist_with_another_drawn_length_fails(tmp_path, monkeypatch, flavour, doctored_nm):
    kit_netlist = kit.cell_netlist
    copy = tmp_path / kit_netlist(flavour).name
    copy.write_text(kit_netlist(flavour).read_text().replace(" L=2e-08 ", f" L={doctored_nm}e-9 "))
    monkeypatch.setattr(kit, "cell_netlist",
                        lambda name="rvt": copy if name == flavour else kit_netlist(name))

    with pytest.raises(TableError) as caught:
        tables.build_tables("TT", "nmos", flavour, jobs_count=1, out=str(tmp_path / "out"))
    assert f"drawn L is {doctored_nm:g} nm" in str(caught.value)
    assert f"{kit_netlist('rvt').name} has 20 nm" in str(caught.value)
    assert not (tmp_path / "out").exists()

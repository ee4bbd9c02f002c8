import pytest

from utmost_fin.cell.interpolation import InterpolationError, bilinear, check, middles

SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]
# every corner differs, and the surface is not bilinear
VALUES = [[10.0, 13.0, 19.0], [11.0, 15.0, 22.0], [14.0, 17.0, 29.0], [20.0, 26.0, 41.0]]


def test_nodes_are_exact():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, x, y) == VALUES[i][j]


def test_off_grid_in_both_axes():
    # between slews 10 and 20 (u = 0.3) and loads 1 and 2 (v = 0.5), by hand
    value = bilinear(SLEWS, LOADS, VALUES, 13.0, 1.5)
    hand = 0.7 * 0.5 * 11 + 0.3 * 0.5 * 14 + 0.7 * 0.5 * 15 + 0.3 * 0.5 * 17
    assert value == pytest.approx(hand, rel=1e-12)


def test_last_interval_in_both_axes():
    # slews 20 to 40 (u = 0.75), loads 2 to 4 (v = 0.25)
    value = bilinear(SLEWS, LOADS, VALUES, 35.0, 2.5)
    hand = 0.25 * 0.75 * 17 + 0.75 * 0.75 * 26 + 0.25 * 0.25 * 29 + 0.75 * 0.25 * 41
    assert value == pytest.approx(hand, rel=1e-12)


def test_axes_are_not_swapped():
    assert bilinear(SLEWS, LOADS, VALUES, 40.0, 1.0) == 20.0
    assert bilinear(SLEWS, LOADS, VALUES, 5.0, 4.0) == 19.0


def test_just_outside_raises():
    with pytest.raises(InterpolationError, match="index_1"):
        bilinear(SLEWS, LOADS, VALUES, 40.01, 2.0)
    with pytest.raises(InterpolationError, match="index_2"):
        bilinear(SLEWS, LOADS, VALUES, 10.0, 0.99)


def test_garbled_table_raises():
    with pytest.raises(InterpolationError, match="do not match"):
        bilinear(SLEWS, LOADS, VALUES[:-1], 10.0, 2.0)
    with pytest.raises(InterpolationError, match="two or more"):
        bilinear([5.0], LOADS, [VALUES[0]], 5.0, 2.0)


def test_check_reports_error_against_fresh_runs():
    grid = {"name": "cell", "arcs": [
        {"group": "CLK>QN:rising_edge", "slew_ps": s, "load_ff": l, "rise_delay_ps": VALUES[i][j],
         "fall_delay_ps": 2 * VALUES[i][j], "rise_slew_ps": VALUES[i][j], "fall_slew_ps": VALUES[i][j]}
        for i, s in enumerate(SLEWS) for j, l in enumerate(LOADS)]}

    def fresh(slew):
        return [{"group": "CLK>QN:rising_edge", "slew_ps": slew, "load_ff": load,
                 "rise_delay_ps": 100.0, "fall_delay_ps": 100.0,
                 "rise_slew_ps": 100.0, "fall_slew_ps": 100.0} for load in middles(LOADS)]

    rows = check(grid, SLEWS, LOADS, run=fresh)
    assert len(rows) == len(middles(SLEWS)) * len(middles(LOADS)) * 4
    first = [r for r in rows if r["quantity"] == "fall_delay_ps"][0]
    expected = 2 * bilinear(SLEWS, LOADS, VALUES, 7.5, 1.5)
    assert first["error_pct"] == pytest.approx(expected - 100.0)


def test_check_fails_on_a_group_without_a_table():
    grid = {"name": "cell", "arcs": []}

    def fresh(slew):
        return [{"group": "D>Q:combinational", "slew_ps": slew, "load_ff": 1.0, "rise_delay_ps": 1.0}]

    with pytest.raises(InterpolationError, match="no full table of D>Q"):
        check(grid, SLEWS, LOADS, run=fresh)

"""Carried cells and their sample points."""

import copy

import pytest

from utmost_fin.cell import spot
from conftest import fake_measured
from utmost_fin.cell.characterise import LEAKAGE_VERSION, MEASURE_VERSION, CellError
from utmost_fin.cell.liberty import VERSION_LINE, LibertyError, carried_cells, cell_group
from utmost_fin.cell.spot import SpotError, committed_points, compare

CELL = "DFFASRHQNx1_ASAP7_75t_R"
SLEWS = (5.0, 20.0, 80.0)
LOADS = (0.72, 2.88, 11.52)


def measured(cell=CELL):
    return {**fake_measured(cell, SLEWS, LOADS, check_value=12.0, pulse_value=30.0), "name": cell}


def library(tmp_path, version=MEASURE_VERSION, leakage=LEAKAGE_VERSION):
    text = (f"/* {VERSION_LINE.format(version, leakage)} */\nlibrary (x) {{\n"
            + cell_group(measured(), 0.3, SLEWS, LOADS, "delay_template_3x2", SLEWS) + "\n}\n")
    path = tmp_path / "x.lib"
    path.write_text(text)
    return path


def report(tmp_path, leakage=None):
    """A committed cell report of the fake drawn cell, as the release run writes it."""
    from utmost_fin.cell.cell_report import write
    folder = tmp_path / "reports"
    write({"name": CELL, "variants": {"drawn": {"name": CELL, "measured_in_run": "r0",
                                                "leakage_version": LEAKAGE_VERSION,
                                                "leakage_pw": leakage or measured()["leakage_pw"]}}},
          folder / "TT" / "leakage" / f"{CELL}.json")
    return folder


def fresh():
    data = measured()
    return {"leakage_pw": dict(data["leakage_pw"]),
            "arcs": [r for r in data["arcs"] if (r["slew_ps"], r["load_ff"]) in spot.GRID_POINTS],
            "checks": [{**r, "value_ps": r["value_ps"]} for r in data["checks"]
                       if (r["data_slew_ps"], r["clock_slew_ps"]) == (5.0, 80.0)
                       and r["kind"] in ("setup", "recovery") and r["edge"] == "rise"]}


def test_committed_points_read_back(tmp_path):
    points = committed_points(library(tmp_path), CELL, reports=report(tmp_path))
    assert len(points["leakage_pw"]) == 20
    # off the first row and column of the grid at both points, whose corners all differ
    assert points["arcs"][("RESETN>QN:preset", "rise_delay_ps", 20.0, 2.88)] == 40.0 + 3 + 7 + 1
    assert points["arcs"][("RESETN>QN:preset", "rise_delay_ps", 80.0, 11.52)] == 40.0 + 6 + 14 + 1
    assert points["arcs"][("RESETN>QN:preset", "rise_slew_ps", 80.0, 11.52)] == 12.0 + 2 + 10
    assert ("RESETN>QN:preset", "fall_delay_ps", 20.0, 2.88) not in points["arcs"]
    assert points["checks"][("recovery", "RESETN", "rise")] == 12.0
    rows = compare(fresh(), points)
    assert rows and all(row[4] for row in rows)


@pytest.mark.parametrize("step,passes", [(0.99, True), (1.01, False)])
def test_limit_on_each_side(tmp_path, step, passes):
    """1% of the 49 ps fall delay is 0.49 ps, under the 0.5 ps floor; 1% of 100 pW is 1 pW."""
    points = committed_points(library(tmp_path), CELL, reports=report(tmp_path))
    spot_values = fresh()
    when = min(spot_values["leakage_pw"], key=spot_values["leakage_pw"].get)
    spot_values["leakage_pw"][when] *= 1 + step / 100.0
    row = next(r for r in spot_values["arcs"]
               if r["group"] == "CLK>QN:rising_edge" and r["slew_ps"] == 20.0)
    assert row["fall_delay_ps"] == 49.0
    row["fall_delay_ps"] += 0.5 * step
    misses = [r for r in compare(spot_values, points) if not r[4]]
    assert (not misses) is passes
    if not passes:
        assert {r[0] for r in misses} == {"leakage", "arc"}


def test_missing_point_on_either_side_fails(tmp_path):
    points = committed_points(library(tmp_path), CELL, reports=report(tmp_path))
    spot_values = fresh()
    del spot_values["leakage_pw"][min(spot_values["leakage_pw"])]
    theirs = copy.deepcopy(points)
    del theirs["arcs"][("SETN>QN:clear", "fall_delay_ps", 80.0, 11.52)]
    assert not all(r[4] for r in compare(spot_values, points))
    assert not all(r[4] for r in compare(fresh(), theirs))


def test_garbled_or_missing_library_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (DFF { }\n")
    with pytest.raises(SpotError, match="does not parse"):
        committed_points(path, CELL, reports=report(tmp_path))
    with pytest.raises(SpotError, match="no such library"):
        committed_points(tmp_path / "none.lib", CELL, reports=report(tmp_path))
    with pytest.raises(SpotError, match="no cell DHLx1_ASAP7_75t_R"):
        committed_points(library(tmp_path), "DHLx1_ASAP7_75t_R", reports=report(tmp_path))


def test_leakage_comes_from_the_committed_report(tmp_path):
    """A library without leakage groups takes the report's; one with groups must agree with it."""
    path = tmp_path / "x.lib"
    path.write_text(f"/* {VERSION_LINE.format(MEASURE_VERSION, LEAKAGE_VERSION)} */\nlibrary (x) {{\n"
                    + cell_group(measured(), 0.3, SLEWS, LOADS, "delay_template_3x2", SLEWS,
                                 leakage_groups=False) + "\n}\n")
    points = committed_points(path, CELL, reports=report(tmp_path))
    assert points["leakage_pw"] == measured()["leakage_pw"]
    other = {when: value * 1.01 for when, value in measured()["leakage_pw"].items()}
    with pytest.raises(SpotError, match="leakage in .* but .* has"):
        committed_points(library(tmp_path), CELL, reports=report(tmp_path, other))
    with pytest.raises(SpotError, match=f"no drawn leakage of {CELL}"):
        committed_points(path, CELL, reports=tmp_path / "none")


def test_spot_checks_take_the_first_kind_and_edge():
    picked = spot.spot_checks(CELL)
    assert {(c.kind, c.pin, c.pin_rises) for c in picked} == {
        ("setup", "D", True), ("recovery", "RESETN", True), ("recovery", "SETN", True)}
    # the two transitions differ, so a trial that trades them reads another table entry
    assert {(c.data_slew_ps, c.clock_slew_ps) for c in picked} == {(5.0, 80.0)}


# carried cells

def test_carry_takes_cells_not_built(tmp_path):
    path = library(tmp_path)
    assert list(carried_cells(path, set())) == [CELL]
    assert carried_cells(path, {CELL}) == {}
    assert carried_cells(path, set())[CELL].endswith("\n  }")


def test_carry_refuses_another_measurement_version(tmp_path):
    with pytest.raises(LibertyError, match="not written by measurement version"):
        carried_cells(library(tmp_path, MEASURE_VERSION - 1), set())
    with pytest.raises(LibertyError, match="with leakage reading"):
        carried_cells(library(tmp_path, MEASURE_VERSION, LEAKAGE_VERSION - 1), set())
    with pytest.raises(LibertyError, match="no library to carry"):
        carried_cells(tmp_path / "none.lib", set())


def test_carry_refuses_an_open_cell(tmp_path):
    path = library(tmp_path)
    path.write_text(path.read_text().rsplit("  }", 1)[0])
    with pytest.raises(LibertyError, match="is not closed"):
        carried_cells(path, set())


def test_cell_gate_at_sample_points():
    from utmost_fin.cell.spot import cell_gate
    sliced = fresh()
    equivalent = copy.deepcopy(sliced)
    equivalent["name"], sliced["name"] = "x_equivalent", "x_sliced"
    spot_values = {"name": "x", "equivalent": equivalent, "sliced": sliced}
    assert all(row[5] for row in cell_gate(spot_values))
    when = min(sliced["leakage_pw"], key=sliced["leakage_pw"].get)
    equivalent["leakage_pw"][when] = sliced["leakage_pw"][when] * 1.049
    assert all(row[5] for row in cell_gate(spot_values))
    equivalent["leakage_pw"][when] = sliced["leakage_pw"][when] * 1.051
    misses = [row for row in cell_gate(spot_values) if not row[5]]
    assert [row[1] for row in misses] == [when]
    equivalent["arcs"] = equivalent["arcs"][1:]
    with pytest.raises(CellError, match="different arc points"):
        cell_gate(spot_values)


def test_a_miss_at_the_largest_slew_and_load_alone_fails(tmp_path):
    points = committed_points(library(tmp_path), CELL, reports=report(tmp_path))
    spot_values = fresh()
    row = next(r for r in spot_values["arcs"]
               if r["group"] == "CLK>QN:rising_edge" and r["slew_ps"] == 80.0)
    row["rise_slew_ps"] += 0.51
    misses = [r for r in compare(spot_values, points) if not r[4]]
    assert [r[1] for r in misses] == ["CLK>QN:rising_edge rise_slew_ps at 80 ps, 11.52 fF"]


def test_grid_points_hold_the_largest_slew_and_load():
    from utmost_fin.cell.characterise import LOADS_FF, SLEWS_PS
    assert len(spot.GRID_POINTS) >= 2
    assert (max(SLEWS_PS), max(LOADS_FF)) in spot.GRID_POINTS
    assert all(slew in SLEWS_PS and load in LOADS_FF for slew, load in spot.GRID_POINTS)

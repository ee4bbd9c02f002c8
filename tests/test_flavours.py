"""The LVT and SLVT release libraries: sample points measured again in this build, and flows."""

import json

import pytest

from conftest import BUILD, ROOT, pending_keys
from utmost_fin import kit, paths
from utmost_fin.cell import spot
from utmost_fin.cell.cell_report import Figures
from utmost_fin.cell.leakage_check import library_cells
from utmost_fin.cell.liberty import library_name
from utmost_fin.cell.states import CELLS, leakage_states
from utmost_fin.mapping import liberty_cells, map_counter, netlist_cells, time_counter
from utmost_fin.report import kit_compare

FLAVOURS = ("lvt", "slvt")
REPORTS = ROOT / "reports" / "cells"
SAMPLE = "DFFHQNx1_ASAP7_75t_R"
STATE_BITS = 4


def release(flavour):
    return ROOT / "liberty" / f"{library_name('TT', flavour)}.lib"


def spot_record(name):
    path = BUILD / "spot" / "TT" / f"{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; scripts/sample.sh measures it")
    return json.loads(path.read_text())


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_every_cell_is_in_its_library_or_listed(flavour):
    """Drawn and whole-cell variant of the six cells, or a pending row of the release signoff."""
    written = set(library_cells(release(flavour)))
    for cell in CELLS:
        drawn = kit.flavour_cell(cell, flavour)
        for name in (drawn, f"{drawn}__all_neck7"):
            listed = pending_keys(f"release_tt_{flavour}:liberty:{name}/tt/present")
            assert (name in written) != bool(listed), (name, listed)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_drawn_flop_agrees_with_its_sample_points(flavour):
    cell = kit.flavour_cell(SAMPLE, flavour)
    measured = spot_record(cell)
    rows = spot.compare(measured, spot.committed_points(release(flavour), cell, reports=REPORTS))
    assert {row[0] for row in rows} >= {"leakage", "arc", "constraint"}
    misses = [row for row in rows if not row[4]]
    assert not misses, f"{cell}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_whole_cell_variant_at_its_sample_points(flavour):
    """The equivalent netlist against the committed tables, and the cell gate against the sliced one."""
    cell = kit.flavour_cell(SAMPLE, flavour)
    name = f"{cell}__all_neck7"
    measured = spot_record(name)
    assert {tuple(point) for point in measured["grid_points"]} == set(spot.GRID_POINTS)
    rows = spot.compare(measured["equivalent"], spot.committed_points(release(flavour), cell, name, REPORTS))
    misses = [row for row in rows if not row[4]]
    assert not misses, f"{name}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"
    gate = spot.cell_gate(measured)
    assert {row[1] for row in gate if row[0] == "leakage"} == {s.when for s in leakage_states(cell)}
    missed = [row for row in gate if not row[5]]
    assert not missed, f"{name} misses the cell gate at its sample points: {missed[:5]}"


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_committed_reports_hold_every_released_cell(flavour):
    figures = Figures(None, "TT", REPORTS)
    for name in library_cells(release(flavour)):
        for kind in (("drawn",) if "__" not in name else ("equivalent", "sliced")):
            leakage, run, _ = figures.get(name, kind)
            assert set(leakage) == {state.when for state in leakage_states(name.split("__")[0])} and run


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_counter_maps_and_times_on_the_library(flavour):
    """Yosys maps the counter onto the flavour's flops and the kit's cells of that flavour,
    and OpenSTA times it without a warning."""
    mapped = map_counter(release(flavour), out=str(BUILD), flavour=flavour)
    ours = set(liberty_cells(release(flavour)))
    cells = netlist_cells(mapped["netlist"])
    assert sum(1 for cell in cells.values() if cell in ours) == mapped["flops"] == STATE_BITS
    assert all(kit.cell_flavour(cell) == flavour for cell in cells.values())
    figures = time_counter(release(flavour), mapped["netlist"], 1000, flavour=flavour)
    assert figures["our_flops"] == STATE_BITS and figures["register_setup_slack_ps"] > 0
    assert figures["max_slew_violations"] == figures["max_capacitance_violations"] == 0


def test_timed_path_in_lvt_within_10_percent():
    """Accuracy gate: the two-flop path in LVT, launched by the whole-cell variant's sliced netlist."""
    launch, _, _ = paths.path_cells("lvt")
    assert (BUILD / "netlists" / "TT" / f"{launch}.sliced.sp").is_file(), "the variant's spot writes it"
    comparison = paths.compare_path(release("lvt"), out=str(BUILD), flavour="lvt")
    print(paths.table(comparison))
    assert comparison["pass"], paths.table(comparison)


def test_two_flop_design_in_another_flavour(tmp_path):
    design = paths.two_flop_verilog("slvt", tmp_path).read_text()
    assert "DFFHQNx1_ASAP7_75t_SL__all_neck7 launch" in design
    assert "INVx1_ASAP7_75t_SL between" in design and "DFFHQNx1_ASAP7_75t_SL capture" in design
    assert "_ASAP7_75t_R" not in design
    with pytest.raises(kit.KitError, match="unknown flavour 'nokit'"):
        paths.path_cells("nokit")


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_leakage_rule_of_the_sample_cell(flavour):
    """Accuracy gate, per cell: the drawn flop measured here against the kit's tables of its
    flavour gives the verdict that the release run wrote, and a cell that misses has no leakage
    groups in the committed library."""
    cell = kit.flavour_cell(SAMPLE, flavour)
    measured = spot_record(cell)
    verdict = kit_compare.cell_verdict(cell, measured["leakage_pw"], kit.seq_liberty("TT", flavour),
                                       measured["run_id"])
    record = json.loads((ROOT / "reports" / "releases" / f"TT_{flavour}_leakage_groups.json").read_text())
    left_out = record["left_out"]
    assert (cell in left_out) is (not verdict["keeps"]), (cell, verdict)
    if cell in left_out:
        assert verdict["median_pct"] == pytest.approx(left_out[cell]["median_pct"], abs=0.5)
    body = release(flavour).read_text().split("*/", 1)[1]
    for name in library_cells(release(flavour)):
        block = body.split(f"  cell ({name}) {{", 1)[1].split("\n  cell (", 1)[0]
        assert ("leakage_power" in block) is (name.split("__")[0] not in left_out), name

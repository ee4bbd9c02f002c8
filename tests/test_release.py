"""The release library: carried cells against their sample points measured again in this build."""

import json

import pytest

from conftest import BUILD, ROOT, pending_keys
from utmost_fin.cell import spot
from utmost_fin.cell.characterise import LIBERTY_KINDS
from utmost_fin.cell.leakage_check import library_cells
from utmost_fin.cell.liberty import carried_cells
from utmost_fin.cell.states import CELLS, leakage_states

RELEASE = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"
REPORTS = ROOT / "reports" / "cells"
BUILT = BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"


def built_records():
    return {json.loads(p.read_text())["results"]["drawn"]["cell"]
            for p in (BUILD / "cells" / "TT" / "rvt").glob("*.json")}


def test_every_cell_of_the_release_is_in_the_built_library():
    """Or is left out for a miss and listed by name in signoff/pending."""
    built = BUILT.read_text()
    for cell in CELLS:
        for name in (cell, f"{cell}__all_neck7"):
            listed = pending_keys(f"utmost-fin:liberty:{name}/tt/present")
            if f"cell ({name})" in built:
                assert not listed, f"{name} is in the library: remove its pending row"
            else:
                assert listed, f"{name} is neither in the library nor listed in signoff/pending"


@pytest.mark.parametrize("cell", sorted(set(CELLS) - {"DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R"}))
def test_carried_cell_agrees_with_its_sample_points(cell):
    path = BUILD / "spot" / "TT" / "rvt" / f"{cell}.json"
    assert cell not in built_records(), f"{cell} is built whole here; its spot is not needed"
    assert cell in carried_cells(RELEASE, built_records()), f"{cell} is not carried from {RELEASE}"
    measured = json.loads(path.read_text())
    rows = spot.compare(measured, spot.committed_points(RELEASE, cell, reports=REPORTS))
    misses = [row for row in rows if not row[4]]
    kinds = {row[0] for row in rows}
    assert kinds >= {"leakage", "arc", "constraint"}, kinds
    assert not misses, f"{cell}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"


CARRIED_VARIANTS = ["DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R",
                    "SDFHx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"]


def test_every_released_variant_is_gated_here():
    """Each distorted variant of the release is built whole in CI or measured at sample points."""
    built = set()
    for path in (BUILD / "cells" / "TT" / "rvt").glob("*.json"):
        results = json.loads(path.read_text())["results"]
        built |= {results[kind]["name"] for kind in LIBERTY_KINDS if kind in results}
    carried = {name for name in carried_cells(RELEASE, built) if "__" in name}
    assert carried == {f"{cell}__all_neck7" for cell in CARRIED_VARIANTS}
    released = {name for name in library_cells(RELEASE) if "__" in name}
    assert released <= built | carried, sorted(released - built - carried)


@pytest.mark.parametrize("cell", CARRIED_VARIANTS)
def test_carried_variant_at_its_sample_points(cell):
    """The equivalent netlist against the committed tables, and the cell gate against the sliced
    one: every leakage state and every arc at spot's grid points, the largest slew and load among them."""
    name = f"{cell}__all_neck7"
    measured = json.loads((BUILD / "spot" / "TT" / "rvt" / f"{name}.json").read_text())
    assert name in carried_cells(RELEASE, built_records())
    assert {tuple(point) for point in measured["grid_points"]} == set(spot.GRID_POINTS)
    rows = spot.compare(measured["equivalent"], spot.committed_points(RELEASE, cell, name, REPORTS))
    misses = [row for row in rows if not row[4]]
    assert not misses, f"{name}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"
    gate = spot.cell_gate(measured)
    assert {row[0] for row in gate} == {"leakage", "arcs"}
    states = {state.when for state in leakage_states(cell)}
    assert {row[1] for row in gate if row[0] == "leakage"} == states
    missed = [row for row in gate if not row[5]]
    assert not missed, f"{name} misses the cell gate at its sample points: {missed[:5]}"


def test_spot_without_the_committed_report_fails(tmp_path):
    """Carried leakage is compared with the release run's cell report; without it the spot fails."""
    import shutil
    cell = "DHLx1_ASAP7_75t_R"
    copy = tmp_path / "cells"
    shutil.copytree(REPORTS, copy)
    assert spot.committed_points(RELEASE, cell, reports=copy)["leakage_pw"]
    for path in (copy / "TT" / "leakage").glob("*.json"):
        if cell in path.read_text():
            path.unlink()
    with pytest.raises(spot.SpotError, match=f"no drawn leakage of {cell}"):
        spot.committed_points(RELEASE, cell, reports=copy)


def test_committed_reports_hold_every_released_cell():
    """Every cell of the release library has its leakage in a committed cell report: drawn,
    equivalent and sliced, with the kit's table beside the drawn one."""
    from utmost_fin.cell.cell_report import Figures
    from utmost_fin.cell.leakage_check import library_cells
    figures = Figures(None, "TT", "rvt", REPORTS)
    for name in library_cells(RELEASE):
        for kind in (("drawn",) if "__" not in name else ("equivalent", "sliced")):
            leakage, run, _ = figures.get(name, kind)
            expected = {state.when for state in leakage_states(name.split("__")[0])}
            assert set(leakage) == expected and run, (name, kind)

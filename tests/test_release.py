"""The release library: carried cells against their sample points measured again in this build."""

import json

import pytest

from conftest import BUILD, pending_keys
from utmost_fin.cell import spot
from utmost_fin.cell.liberty import carried_cells
from utmost_fin.cell.states import CELLS

RELEASE = "liberty/utmost_fin_SEQ_RVT_TT.lib"
BUILT = BUILD / "lib" / "TT" / "utmost_fin_SEQ_RVT_TT.lib"


def built_records():
    return {json.loads(p.read_text())["results"]["drawn"]["cell"]
            for p in (BUILD / "cells" / "TT").glob("*.json")}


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
    path = BUILD / "spot" / "TT" / f"{cell}.json"
    assert cell not in built_records(), f"{cell} is built whole here; its spot is not needed"
    assert cell in carried_cells(RELEASE, built_records()), f"{cell} is not carried from {RELEASE}"
    measured = json.loads(path.read_text())
    rows = spot.compare(measured, spot.committed_points(RELEASE, cell))
    misses = [row for row in rows if not row[4]]
    kinds = {row[0] for row in rows}
    assert kinds >= {"leakage", "arc", "constraint"}, kinds
    assert not misses, f"{cell}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"


@pytest.mark.parametrize("cell", ["DHLx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"])
def test_carried_variant_at_its_sample_points(cell):
    """The equivalent netlist against the committed tables, and the cell gate against the sliced one."""
    name = f"{cell}__all_neck7"
    measured = json.loads((BUILD / "spot" / "TT" / f"{name}.json").read_text())
    assert name in carried_cells(RELEASE, built_records())
    rows = spot.compare(measured["equivalent"], spot.committed_points(RELEASE, cell, name))
    misses = [row for row in rows if not row[4]]
    assert not misses, f"{name}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"
    gate = spot.cell_gate(measured)
    assert {row[0] for row in gate} == {"leakage", "arcs"}
    missed = [row for row in gate if not row[5]]
    assert not missed, f"{name} misses the cell gate at its sample points: {missed[:5]}"

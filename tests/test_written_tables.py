"""Constraint and pulse-width tables of the built library against the records they were written from.

Each cell built here has its measurements in build/cells/TT/rvt/<name>.json. A setup, hold,
recovery or removal value goes under the constraint table of its pin's edge (rise_constraint
for the rising pin), a high pulse under min_pulse_width's rise_constraint and a low one under
fall_constraint; where sides differ, the largest is written.
"""

import json

import pytest

from conftest import BUILD
from utmost_fin.cell import spot
from utmost_fin.cell.characterise import LIBERTY_KINDS
from utmost_fin.cell.constraints import CHECKS, active_edge

LIBRARY = BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"


def records():
    out = {}
    for path in sorted((BUILD / "cells" / "TT" / "rvt").glob("*.json")):
        record = json.loads(path.read_text())
        for kind in LIBERTY_KINDS:
            if kind in record["results"]:
                measured = record["results"][kind]
                out[measured["name"]] = measured
    return out


def expected_tables(measured):
    """(pin, timing_type, table) -> {(index_1, index_2) or index_1: value} from one record."""
    cell = measured["cell"]
    suffix = "rising" if active_edge(cell) else "falling"
    out = {}
    for row in measured.get("checks", []):
        table = out.setdefault((row["pin"], f"{row['kind']}_{suffix}", f"{row['edge']}_constraint"), {})
        point = (row["data_slew_ps"], row["clock_slew_ps"])
        table[point] = max(table.get(point, float("-inf")), row["value_ps"])
    for row in measured.get("pin_pulses", []):
        table = out.setdefault((row["pin"], "min_pulse_width",
                                "rise_constraint" if row["high"] else "fall_constraint"), {})
        table[row["slew_ps"]] = max(table.get(row["slew_ps"], float("-inf")), row["value_ps"])
    return out


def written_tables(name):
    out = {}
    for pin in spot._cell_group(LIBRARY, name).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = spot._text(timing["timing_type"])
            for table_name in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(table_name):
                    first = [float(v) for v in table.get_array("index_1")[0]]
                    values = table.get_array("values")
                    if kind == "min_pulse_width":
                        grid = {slew: float(values[0][i]) for i, slew in enumerate(first)}
                    else:
                        second = [float(v) for v in table.get_array("index_2")[0]]
                        grid = {(d, c): float(values[i][j]) for i, d in enumerate(first)
                                for j, c in enumerate(second)}
                    out[(spot._text(pin.args[0]), kind, table_name)] = grid
    return out


def test_written_constraint_tables_follow_the_records():
    built = records()
    assert built, f"no cell records in {BUILD / 'cells' / 'TT'}"
    compared = 0
    for name, measured in built.items():
        expected = expected_tables(measured)
        if measured["cell"] in CHECKS:
            assert expected, f"{name}: its record holds no constraint or pulse width"
        if not expected:
            continue
        written = written_tables(name)
        for key, grid in expected.items():
            assert key in written, f"{name}: no {key[2]} of {key[1]} on {key[0]}"
            assert written[key] == pytest.approx(grid, rel=1e-4), f"{name}: {key}"
        assert set(written) == set(expected), (name, sorted(set(written) ^ set(expected)))
        compared += 1
    assert compared >= 1


def test_pulse_levels_differ_where_the_table_is_read():
    """The swap of high and low pulses shows only where their widths differ."""
    for name, measured in records().items():
        expected = expected_tables(measured)
        high = expected.get(("CLK", "min_pulse_width", "rise_constraint"))
        low = expected.get(("CLK", "min_pulse_width", "fall_constraint"))
        if high and low and high != low:
            return
    pytest.fail("no cell built here has high and low clock pulses of different width")

"""Nothing non-finite or garbled goes into Liberty, written or carried."""

import json

import pytest

from conftest import ROOT, fake_measured
from utmost_fin.cell import characterise as cells
from utmost_fin.cell.grid import CONSTRAINT_SLEWS_PS, LEAKAGE_VERSION, LOADS_FF, MEASURE_VERSION, SLEWS_PS
from utmost_fin.cell.liberty import (VERSION_LINE, LibertyError, carried_cells, cell_group, check_text,
                                     read_library, write_library)
from utmost_fin.cli import main

CELL = "DFFHQNx1_ASAP7_75t_R"
TEMPLATE = "delay_template_5x5"


def measured(**changes):
    record = {**fake_measured(CELL, SLEWS_PS, LOADS_FF, check_value=12.0, pulse_value=30.0,
                              constraint_slews=CONSTRAINT_SLEWS_PS), "name": CELL}
    for change in changes.values():
        change(record)
    return record


def library_text(record, header=True, leakage_groups=True):
    group = cell_group(record, 0.29, SLEWS_PS, LOADS_FF, TEMPLATE, CONSTRAINT_SLEWS_PS, leakage_groups)
    version = VERSION_LINE.format(MEASURE_VERSION, LEAKAGE_VERSION)
    return (f"/* Written by utmost-fin.\n   {version}\n*/\n" if header else "") + \
        f"library (utmost_fin_SEQ_RVT_TT) {{\n{group}\n}}\n"


def set_arc(value, quantity="rise_delay_ps", index=7):
    def change(record):
        record["arcs"][index][quantity] = value
    return change


def test_a_whole_record_writes_and_reads_back():
    check_text(library_text(measured()), "x")


# a record's values

@pytest.mark.parametrize("value", [float("nan"), float("inf"), "abc", None, True])
def test_a_value_that_is_not_a_finite_number_is_refused_by_the_writer(value):
    for change in (set_arc(value), lambda record: record["leakage_pw"].update({"(CLK * D * QN)": value}),
                   lambda record: record["capacitance_ff"]["D"].update(rise=value),
                   lambda record: record["checks"][3].update(value_ps=value),
                   lambda record: record["pin_pulses"][1].update(value_ps=value)):
        with pytest.raises(LibertyError, match=f"{CELL}: .*{value!r} is not a finite number"):
            library_text(measured(one=change))


def test_a_nan_on_one_side_of_a_constraint_is_not_hidden_by_the_largest():
    """The table takes the largest value over the sides, and max() drops a NaN."""
    record = measured()
    record["checks"].append({**record["checks"][0], "side": {"SE": 1}, "value_ps": float("nan")})
    with pytest.raises(LibertyError, match="pin D setup rise at 5 and 5 ps: nan is not a finite number"):
        library_text(record)


@pytest.mark.parametrize("value,ok", [(0.0, True), (1e-9, True), (-1e-9, False), (-1e9, False)])
def test_a_delay_slew_capacitance_or_leakage_below_zero_is_refused(value, ok):
    changes = {"delay": set_arc(value), "slew": set_arc(value, "fall_slew_ps", 11),
               "leakage": lambda record: record["leakage_pw"].update({"(CLK * D * QN)": value}),
               "capacitance": lambda record: record["capacitance_ff"]["CLK"].update(fall=value),
               "pulse": lambda record: [row.update(value_ps=value) for row in record["pin_pulses"]]}
    for what, change in changes.items():
        text = library_text(measured(one=change))
        if ok:
            check_text(text, "x")
        else:
            with pytest.raises(LibertyError, match="below zero") as error:
                check_text(text, "x")
            assert f"cell {CELL}" in str(error.value), what


def test_the_error_names_the_cell_group_and_index():
    text = library_text(measured(one=set_arc(-2.0, "rise_delay_ps", 7)))
    with pytest.raises(LibertyError) as error:
        check_text(text, "lib.lib")
    assert str(error.value) == (f"lib.lib: cell {CELL}, pin QN, timing CLK rising_edge, cell_rise "
                                "delay_template_5x5: values[1][2] is -2, below zero")


@pytest.mark.parametrize("value", [-3.0, -0.5])
def test_a_setup_or_hold_below_zero_is_written(value):
    record = measured()
    for row in record["checks"]:
        row["value_ps"] = value
    text = library_text(record)
    check_text(text, "x")
    assert f'"{value:g}, {value:g}, {value:g}"' in text


# carried cells

def carried_library(tmp_path, old, new, leakage_groups=True):
    text = library_text(measured(), leakage_groups=leakage_groups)
    assert text.count(old) >= 1
    path = tmp_path / "utmost_fin_SEQ_RVT_TT.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("new,says", [("capacitance : abc;", "pin CLK: capacitance is 'abc', not a finite number"),
                                      ("capacitance : nan;", "pin CLK: capacitance is 'nan', not a finite number"),
                                      ("capacitance : -1e30;", "pin CLK: capacitance is -1e\\+30, below zero")])
def test_a_carried_cell_with_a_garbled_attribute_is_refused(tmp_path, new, says):
    path = carried_library(tmp_path, "capacitance : 0.51;", new)
    with pytest.raises(LibertyError, match=f"--carry {path}: cell {CELL}, {says}"):
        read_library(path, "TT", "rvt", "--carry", numbers=True)


@pytest.mark.parametrize("new,says", [('"52, abc', "values\\[0\\]\\[0\\] is 'abc'"),
                                      ('"52, nan', "values\\[0\\]\\[0\\] is 'nan'"),
                                      ('"52, -1e30', "values\\[0\\]\\[0\\] is -1e\\+30, below zero")])
def test_a_carried_table_with_a_garbled_value_is_refused(tmp_path, new, says):
    text = library_text(measured())
    table = text.index("cell_rise (")
    first = text.index('values ( \\\n            "', table) + len('values ( \\\n            "')
    path = tmp_path / "utmost_fin_SEQ_RVT_TT.lib"
    path.write_text(text[:first] + new[len('"52, '):] + ", " + text[first:])
    with pytest.raises(LibertyError, match=f"cell {CELL}, pin QN, timing CLK rising_edge, cell_rise .*{says}"):
        read_library(path, "TT", "rvt", "--carry", numbers=True)


def test_the_carry_option_refuses_a_garbled_library_before_any_job(tmp_path, capsys, monkeypatch):
    path = carried_library(tmp_path, "capacitance : 0.51;", "capacitance : nan;")
    monkeypatch.setattr(cells, "measure_variants", lambda *args, **kwargs: pytest.fail("nothing may be measured"))
    code = main(["cell", "DFFLQNx2_ASAP7_75t_R", "--carry", str(path), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "capacitance is 'nan', not a finite number" in capsys.readouterr().err


def test_the_writer_refuses_a_garbled_carried_cell_and_keeps_the_earlier_library(tmp_path):
    """A record in the folder and a carried cell with a NaN: nothing is written. The carried
    cell is DHLx1 by name, without leakage groups, as the kit rule on its committed report says."""
    out = tmp_path / "out"
    record = measured()
    record.update(kind="drawn", cell=CELL, corner="TT", flavour="rvt", measured_in_run="r1",
                  leakage_version=LEAKAGE_VERSION, leakage_measured_in_run="r1")
    folder = out / "cells" / "TT" / "rvt"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text(json.dumps({
        "run_id": "r1", "command": "pytest", "corner": "TT", "flavour": "rvt", "cell": CELL, "name": CELL,
        "measure_version": MEASURE_VERSION, "gate_pass": True, "results": {"drawn": record}}))
    carried = carried_library(tmp_path, f"cell ({CELL})", "cell (DHLx1_ASAP7_75t_R)", leakage_groups=False)
    assert list(carried_cells(carried, set())) == ["DHLx1_ASAP7_75t_R"]
    library = out / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
    library.parent.mkdir(parents=True)
    library.write_text("earlier\n")
    carried.write_text(carried.read_text().replace("capacitance : 0.51;", "capacitance : nan;", 1))
    with pytest.raises(LibertyError, match="not written; carried cells from .*capacitance is 'nan'"):
        write_library("TT", "rvt", out, "r2", carry=carried, reports=ROOT / "reports" / "cells")
    assert library.read_text() == "earlier\n"
    assert sorted(path.name for path in library.parent.iterdir()) == ["utmost_fin_SEQ_RVT_TT.lib"]

"""The accuracy summary's reading of cell, spot and second leakage records."""

import json

import pytest

from utmost_fin.cell.grid import LEAKAGE_VERSION
from utmost_fin.report import summary

DFF = "DFFHQNx1_ASAP7_75t_R"
DHL = "DHLx1_ASAP7_75t_R"


def measured(name, run, leakage=None, leakage_pw=None, kind="drawn"):
    return {"name": name, "cell": name.split("__")[0], "kind": kind, "measured_in_run": run,
            "leakage_version": LEAKAGE_VERSION, "leakage_measured_in_run": leakage or run,
            "leakage_pw": leakage_pw or {"(CLK)": 1.0}}


def gates(leakage_pct=0.5, arcs_pct=-0.25):
    return {"worst_leakage": [None] * 4 + [leakage_pct], "worst_arcs": [None] * 4 + [arcs_pct],
            "shift": {"leakage": {"shift": 12.0, "tolerance": 9.5}, "arcs": {"shift": 2.25, "tolerance": 4.5}}}


def write_record(out, name, equivalent_run="r1", sliced_run="r1", leakage_run=None, corner="TT", flavour="rvt"):
    cell = name.split("__")[0]
    record = {"cell": cell, "name": name, "corner": corner, "flavour": flavour, "gates": gates(),
              "results": {"drawn": measured(cell, "r0"),
                          "equivalent": measured(name, equivalent_run, leakage_run, kind="equivalent"),
                          "sliced": measured(name, sliced_run, leakage_run, kind="sliced")}}
    folder = out / "cells" / corner / flavour
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record))
    return folder / f"{name}.json"


def test_records_are_read_from_their_own_corner_and_flavour(tmp_path):
    write_record(tmp_path, f"{DHL}__all_neck7")
    write_record(tmp_path, "DHLx1_ASAP7_75t_L__all_neck7", flavour="lvt")
    assert [path.stem for path, _ in summary._records(tmp_path, "TT", "rvt")] == [f"{DHL}__all_neck7"]
    assert [path.stem for path, _ in summary._records(tmp_path, "TT", "lvt")] == ["DHLx1_ASAP7_75t_L__all_neck7"]
    assert summary._records(tmp_path, "FF", "rvt") == []


@pytest.mark.parametrize("field,value,message", [("flavour", "lvt", "flavour is 'lvt'"),
                                                 ("corner", "FF", "corner is 'FF'"),
                                                 ("cell", "DHLx1_ASAP7_75t_L", "cell is 'DHLx1_ASAP7_75t_L'")])
def test_a_record_of_another_corner_or_flavour_in_the_folder_fails(tmp_path, field, value, message):
    path = write_record(tmp_path, f"{DHL}__all_neck7")
    record = json.loads(path.read_text())
    record[field] = value
    path.write_text(json.dumps(record))
    with pytest.raises(summary.SummaryError, match=f"{DHL}__all_neck7.json: {message}"):
        summary._records(tmp_path, "TT", "rvt")


@pytest.mark.parametrize("text,message", [("{", "not a cell record"), ("[]", "not a cell record"),
                                          ('{"results": {}}', "corner is None"),
                                          ('{"corner": "TT", "flavour": "rvt", "cell": "DHLx1", "results": {}}',
                                           "cell is 'DHLx1', not a cell of flavour rvt"),
                                          ('{"cell": "DHLx1_ASAP7_75t_R", "results": []}', "not a cell record")])
def test_a_garbled_cell_record_fails(tmp_path, text, message):
    path = write_record(tmp_path, f"{DHL}__all_neck7")
    path.write_text(text)
    with pytest.raises(summary.SummaryError, match=f"{DHL}__all_neck7.json: {message}"):
        summary._records(tmp_path, "TT", "rvt")


@pytest.mark.parametrize("equivalent,sliced", [("r1", "r2"), ("r2", "r1")])
def test_a_gate_row_names_both_measuring_runs_in_order(tmp_path, equivalent, sliced):
    write_record(tmp_path, f"{DHL}__all_neck7", equivalent, sliced)
    lines = summary._gate_lines(summary._records(tmp_path, "TT", "rvt"))
    assert lines[-1] == (f"| {DHL}__all_neck7 | r1, r2 | +0.500% | 12 pW, 9.5 pW | -0.250% | "
                         "2.25 ps, 4.5 ps |")


def test_leakage_measured_again_is_named_in_the_gate_row(tmp_path):
    write_record(tmp_path, f"{DHL}__all_neck7", "r1", "r1", "r3")
    lines = summary._gate_lines(summary._records(tmp_path, "TT", "rvt"))
    assert f"| {DHL}__all_neck7 | r1 (leakage r3) |" in lines[-1]


def gate_lines_of_changed_record(tmp_path, change):
    """The gate rows of one variant's record after change(record)."""
    path = write_record(tmp_path, f"{DHL}__all_neck7")
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return summary._gate_lines(summary._records(tmp_path, "TT", "rvt"))


@pytest.mark.parametrize("field", ["gates", "name"])
def test_a_record_without_a_gate_field_fails(tmp_path, field):
    with pytest.raises(summary.SummaryError, match=f"{DHL}__all_neck7.json: no field '{field}'"):
        gate_lines_of_changed_record(tmp_path, lambda record: record.pop(field))


def test_a_misshapen_gate_field_fails(tmp_path):
    with pytest.raises(summary.SummaryError, match=f"{DHL}__all_neck7.json: a field of the wrong shape"):
        gate_lines_of_changed_record(tmp_path, lambda record: record["gates"].update(worst_arcs=[1.0]))


def test_an_old_leakage_reading_fails(tmp_path):
    def older(record):
        record["results"]["sliced"]["leakage_version"] = LEAKAGE_VERSION - 1
    with pytest.raises(summary.SummaryError, match=f"{DHL}__all_neck7.json: .*reading version"):
        gate_lines_of_changed_record(tmp_path, older)


def write_spot(out, name, run, flavour_cell=None, flavour="rvt"):
    folder = out / "spot" / "TT" / flavour
    folder.mkdir(parents=True, exist_ok=True)
    cell = flavour_cell or name
    (folder / f"{name}.json").write_text(json.dumps({"name": name, "cell": cell, "corner": "TT", "run_id": run,
                                                     "leakage_pw": {"(CLK)": 2.0}}))
    return folder / f"{name}.json"


def test_drawn_leakage_comes_from_the_record_before_a_spot(tmp_path):
    write_record(tmp_path, f"{DHL}__all_neck7")
    write_spot(tmp_path, DHL, "s1")
    write_spot(tmp_path, DFF, "s2")
    write_spot(tmp_path, f"{DFF}__all_neck7", "s3", DFF)
    write_spot(tmp_path, "DFFHQNx1_ASAP7_75t_L", "s4", flavour="lvt")
    found = summary._drawn_leakage(summary._records(tmp_path, "TT", "rvt"), tmp_path, "TT", "rvt")
    assert found == {DHL: ("r0", {"(CLK)": 1.0}), DFF: ("s2 (spot)", {"(CLK)": 2.0})}


def test_a_spot_record_of_another_flavour_in_the_folder_fails(tmp_path):
    write_spot(tmp_path, "DFFHQNx1_ASAP7_75t_L", "s4")
    with pytest.raises(summary.SummaryError, match="DFFHQNx1_ASAP7_75t_L.json: cell DFFHQNx1_ASAP7_75t_L"):
        summary._drawn_leakage([], tmp_path, "TT", "rvt")


@pytest.mark.parametrize("text", ["{", '{"name": "x"}', '{"name": "x", "cell": "x"}'])
def test_a_garbled_spot_record_fails(tmp_path, text):
    write_spot(tmp_path, DFF, "s2").write_text(text)
    with pytest.raises(summary.SummaryError, match=f"{DFF}.json: not a spot record"):
        summary._drawn_leakage([], tmp_path, "TT", "rvt")


def test_the_second_leakage_simulation_is_optional_but_whole(tmp_path):
    assert summary._leakcheck_lines(tmp_path, "TT", "rvt") == []
    check = tmp_path / "leakcheck" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.json"
    check.parent.mkdir(parents=True)
    record = {"run_id": "r5", "hold_s": 1e-4, "rows": [{"read_by": "op"}] * 3 + [{"read_by": "hold"}],
              "misses": 1, "limit_pct": 2.0, "limit_pw": 0.5,
              "worst": {"error_pct": -2.5, "netlist": "X (sliced)", "when": "(CLK)"}}
    check.write_text(json.dumps(record))
    assert summary._leakcheck_lines(tmp_path, "TT", "rvt")[-1] == (
        "The lowest and the highest state of every cell of the library and of each variant's sliced "
        "netlist, held by a 100 us transient and read by an op from every node of its end, or by the "
        "hold's means where that op does not converge (3 by op; run r5): 3 of 4 states within 2% or "
        "0.5 pW, worst -2.500% (X (sliced), (CLK)).")
    record["rows"][0] = {}
    check.write_text(json.dumps(record))
    with pytest.raises(summary.SummaryError, match="SEQ_RVT_TT.json: not a second leakage simulation"):
        summary._leakcheck_lines(tmp_path, "TT", "rvt")
    record["rows"][0] = {"read_by": "op"}
    del record["worst"]
    check.write_text(json.dumps(record))
    with pytest.raises(summary.SummaryError, match="SEQ_RVT_TT.json: not a second leakage simulation"):
        summary._leakcheck_lines(tmp_path, "TT", "rvt")


def test_a_folder_without_tables_fails_and_writes_nothing(tmp_path, capsys):
    target = tmp_path / "summary.md"
    assert summary.main([str(tmp_path / "build"), str(target)]) == 1
    assert capsys.readouterr().err.startswith("utmost-fin: ")
    assert not target.exists()
    assert summary.main([str(tmp_path / "build"), str(target), "--flavour", "nokit"]) == 1
    assert "unknown flavour 'nokit'" in capsys.readouterr().err


def test_a_bad_record_stops_the_summary_before_any_simulation(tmp_path, monkeypatch):
    write_record(tmp_path, f"{DHL}__all_neck7").write_text("{")

    def simulate(*arguments, **options):
        raise AssertionError("simulated before the records were read")
    monkeypatch.setattr(summary.device_tables, "load_tables", lambda *arguments, **options: None)
    monkeypatch.setattr(summary.device_tables, "playback", simulate)
    monkeypatch.setattr(summary.iv, "device_currents", simulate)
    with pytest.raises(summary.SummaryError, match="not a cell record"):
        summary.summary(tmp_path)

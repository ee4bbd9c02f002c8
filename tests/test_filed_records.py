"""Records under --out are filed by corner and flavour, and each record read is checked against
its folder, its command and its kind before the first job."""

import json
import re
import shutil

import pytest

from conftest import BUILD, fake_measured
from utmost_fin import kit
from utmost_fin.cell import characterise as cells
from utmost_fin.cell import measure
from utmost_fin.cell.grid import CONSTRAINT_SLEWS_PS, LEAKAGE_VERSION, LOADS_FF, SLEWS_PS
from utmost_fin.cli import main

RVT = "DFFHQNx1_ASAP7_75t_R"
LVT = "DFFHQNx1_ASAP7_75t_L"


def stand_in(variants, corner="TT", out="build", jobs_count=None, run_id=None):
    """measure_variants without ngspice: made-up values whose grid corners all differ, in the
    shape of a record that the measurement writes."""
    flavour = cells.variants_flavour(variants)
    results = {}
    for kind, variant in variants.items():
        made = fake_measured(variant.netlist.cell, SLEWS_PS, LOADS_FF, check_value=12.0, pulse_value=30.0,
                             constraint_slews=CONSTRAINT_SLEWS_PS)
        results[kind] = {**made, "name": variant.name, "kind": kind, "corner": corner, "flavour": flavour,
                         "measured_in_run": run_id, "leakage_version": LEAKAGE_VERSION,
                         "leakage_measured_in_run": run_id}
    return results


def cell(argv, out, capsys):
    code = main(["cell", *argv, "--out", str(out), "--jobs", "1"])
    return code, capsys.readouterr().err


def test_rvt_then_lvt_into_one_out_both_write_their_libraries(tmp_path, capsys, monkeypatch):
    """After make run, an LVT cell into the same --out stopped on the RVT records; each flavour
    now has its own records, netlists, cache and library."""
    monkeypatch.setattr(cells, "measure_variants", stand_in)
    out = tmp_path / "out"
    assert cell([RVT], out, capsys) == (0, "")
    assert cell([LVT, "--flavour", "lvt"], out, capsys) == (0, "")
    assert cell([RVT], out, capsys) == (0, "")
    for flavour, name, library in (("rvt", RVT, "utmost_fin_SEQ_RVT_TT.lib"),
                                   ("lvt", LVT, "utmost_fin_SEQ_LVT_TT.lib")):
        record = json.loads((out / "cells" / "TT" / flavour / f"{name}.json").read_text())
        assert (record["corner"], record["flavour"]) == ("TT", flavour)
        assert (out / "netlists" / "TT" / flavour / f"{name}.sp").is_file()
        text = (out / "lib" / "TT" / flavour / library).read_text()
        assert re.findall(r"^  cell \((\w+)\)", text, re.M) == [name]
    assert not (out / "cells" / "TT" / f"{RVT}.json").exists()


@pytest.mark.parametrize("field,value", [("corner", "FF"), ("flavour", "lvt")])
def test_a_cell_record_of_another_corner_or_flavour_in_the_folder_fails(tmp_path, capsys, monkeypatch, field,
                                                                        value):
    monkeypatch.setattr(cells, "measure_variants", stand_in)
    out = tmp_path / "out"
    assert cell([RVT], out, capsys) == (0, "")
    path = out / "cells" / "TT" / "rvt" / f"{RVT}.json"
    record = json.loads(path.read_text())
    record[field] = value
    path.write_text(json.dumps(record))
    library = out / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
    before = library.read_text()
    monkeypatch.setattr(cells, "measure_variants", lambda *args, **kwargs: pytest.fail("nothing may be measured"))
    code, error = cell(["DFFLQNx2_ASAP7_75t_R"], out, capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {path}: {field} is '{value}', but the record lies in the folder of TT rvt")
    assert library.read_text() == before
    assert main(["library", "--out", str(out)]) == 1
    assert f"{path}: {field} is '{value}'" in capsys.readouterr().err


@pytest.mark.parametrize("field,value", [("kind", "sliced"), ("cell", "DHLx1_ASAP7_75t_R")])
def test_a_result_of_another_kind_or_cell_fails(tmp_path, capsys, monkeypatch, field, value):
    monkeypatch.setattr(cells, "measure_variants", stand_in)
    out = tmp_path / "out"
    assert cell([RVT], out, capsys) == (0, "")
    path = out / "cells" / "TT" / "rvt" / f"{RVT}.json"
    record = json.loads(path.read_text())
    record["results"]["drawn"][field] = value
    path.write_text(json.dumps(record))
    assert main(["library", "--out", str(out)]) == 1
    assert f"{path}: results.drawn.{field} is '{value}'" in capsys.readouterr().err


def copy_tables(source, target, types=("nmos", "pmos")):
    target.mkdir(parents=True)
    for device_type in types:
        for path in source.glob(f"{device_type}*"):
            shutil.copy(path, target / path.name)


def tables_of(corner, flavour):
    folder = BUILD / "tables" / corner / flavour
    if not (folder / "nmos.json").is_file():
        pytest.fail(f"{folder}: missing; scripts/sample.sh builds it")
    return folder


def test_tables_of_another_corner_and_flavour_fail(tmp_path, capsys):
    """SS SLVT tables copied into tables/TT/rvt gave an Ioff estimate of 2.5e-8 A where
    5.8e-11 A is right, without a word."""
    out = tmp_path / "out"
    copy_tables(tables_of("SS", "slvt"), out / "tables" / "TT" / "rvt")
    code = main(["equiv", str(BUILD.parent / "tests" / "cases" / "neck_right.json"), "--out", str(out),
                 "--jobs", "1"])
    error = capsys.readouterr().err
    assert code == 1
    assert error.startswith(f"utmost-fin: {out / 'tables' / 'TT' / 'rvt' / 'nmos.json'}: corner is 'SS', but "
                            "the tables lie in the folder of 'TT'")
    assert not (out / "equiv").exists() or not any((out / "equiv").rglob("*.json"))


def test_tables_without_their_record_fail(tmp_path, capsys):
    out = tmp_path / "out"
    copy_tables(tables_of("TT", "rvt"), out / "tables" / "TT" / "rvt")
    (out / "tables" / "TT" / "rvt" / "nmos.json").unlink()
    code = main(["equiv", str(BUILD.parent / "tests" / "cases" / "neck_right.json"), "--out", str(out),
                 "--jobs", "1"])
    assert code == 1
    assert f"{out / 'tables' / 'TT' / 'rvt' / 'nmos.json'}: no such table record" in capsys.readouterr().err
    assert not (out / "tables" / "TT" / "rvt" / "nmos.json").exists()


# the cache and what a kind measures

def netlist(kind="drawn", text="* drawn\n"):
    return measure.Netlist(RVT, RVT, text, kind)


def test_the_cache_key_holds_the_kind_corner_and_flavour():
    keys = {cells._cache_key(netlist(), corner, kind, flavour)
            for corner in ("TT", "FF") for kind in ("equivalent", "corner_equivalent") for flavour in ("rvt", "lvt")}
    assert len(keys) == 8
    assert cells.measurements("equivalent") != cells.measurements("corner_equivalent")


def full_record(kind, corner="FF"):
    variant = cells.Variant(kind, RVT, netlist(kind))
    return stand_in({kind: variant}, corner, run_id="r1")[kind], variant


@pytest.mark.parametrize("dropped", ["capacitance_ff", "checks", "pin_pulses"])
def test_a_cached_record_without_a_measurement_its_kind_needs_is_measured_again(tmp_path, monkeypatch, dropped):
    """The corner report's corner_equivalent is the FF library's equivalent netlist, and its
    record has no checks or capacitance; a record without pin_pulses gave a library without
    CLK's min_pulse_width group."""
    record, variant = full_record("equivalent")
    del record[dropped]
    drawn, drawn_variant = full_record("drawn")
    cache = tmp_path / "cells" / "FF" / "rvt" / "cache"
    cache.mkdir(parents=True)
    for kind, whole, each in (("equivalent", record, variant), ("drawn", drawn, drawn_variant)):
        (cache / f"{cells._cache_key(each.netlist, 'FF', kind, 'rvt')}.json").write_text(json.dumps(whole))
    measured = []
    monkeypatch.setattr(cells, "_longest_first", lambda work, owners, *args, **kwargs: (
        measured.extend(owners), [None] * len(work))[1])
    monkeypatch.setattr(cells, "_unseries", lambda owners, outputs: ([], []))
    monkeypatch.setattr(cells, "_record", lambda kind, *args: {"kind": kind})
    monkeypatch.setattr(cells, "_write_cached", lambda path, record: record)
    cells.measure_variants({"drawn": drawn_variant, "equivalent": variant}, "FF", str(tmp_path), 1, "r2")
    assert {kind for kind, _, _ in measured} == {"equivalent"}
    assert {what for _, what, _ in measured} == {"leakage", "edge", "series", "capacitance"}


def test_a_whole_cached_record_is_used_again(tmp_path, monkeypatch):
    record, variant = full_record("equivalent")
    cache = tmp_path / "cells" / "FF" / "rvt" / "cache"
    cache.mkdir(parents=True)
    (cache / f"{cells._cache_key(variant.netlist, 'FF', 'equivalent', 'rvt')}.json").write_text(json.dumps(record))
    monkeypatch.setattr(cells, "_leakage_job", lambda *args: pytest.fail("nothing may be measured"))
    assert cells.measure_variants({"equivalent": variant}, "FF", str(tmp_path), 1, "r2")["equivalent"] == record


@pytest.mark.parametrize("field,value", [("kind", "corner_equivalent"), ("corner", "TT"), ("flavour", "lvt"),
                                         ("cell", "DHLx1_ASAP7_75t_R")])
def test_a_cached_record_of_another_kind_corner_or_flavour_fails(tmp_path, monkeypatch, field, value):
    record, variant = full_record("equivalent")
    record[field] = value
    cache = tmp_path / "cells" / "FF" / "rvt" / "cache"
    cache.mkdir(parents=True)
    path = cache / f"{cells._cache_key(variant.netlist, 'FF', 'equivalent', 'rvt')}.json"
    path.write_text(json.dumps(record))
    monkeypatch.setattr(cells, "_leakage_job", lambda *args: pytest.fail("nothing may be measured"))
    with pytest.raises(cells.CellError, match=f"{path}: {field} is '{value}' where this run measures"):
        cells.measure_variants({"equivalent": variant}, "FF", str(tmp_path), 1, "r2")


@pytest.mark.parametrize("kind,lacks", [("drawn", []), ("sliced", []), ("corner_equivalent", [])])
def test_what_each_kind_needs(kind, lacks):
    record, _ = full_record(kind)
    assert cells.lacking(record, kind) == lacks
    del record["arcs"]
    assert cells.lacking(record, kind) == ["arcs"]


def test_a_record_with_a_state_or_pin_missing_lacks_it():
    record, _ = full_record("drawn")
    record["leakage_pw"].popitem()
    record["capacitance_ff"].pop("D")
    assert cells.lacking(record, "drawn") == ["leakage_pw", "capacitance_ff"]
    record, _ = full_record("drawn")
    record["pin_pulses"] = []
    assert cells.lacking(record, "drawn") == ["pin_pulses"]
    assert cells.lacking({**record, "cell": "nokit"}, "sliced") == ["leakage_pw", "arcs"]


def test_a_cell_of_another_flavour_fails_before_any_job():
    variants = {"drawn": cells.Variant("drawn", RVT, netlist()),
                "equivalent": cells.Variant("equivalent", LVT, measure.Netlist(LVT, LVT, "*\n", "equivalent"))}
    with pytest.raises(cells.CellError, match="more than one flavour"):
        cells.variants_flavour(variants)
    assert kit.cell_flavour(LVT) == "lvt"

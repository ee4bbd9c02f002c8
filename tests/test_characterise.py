import json

import pytest

from conftest import BUILD, CASES
from utmost_fin.cell import characterise as cells
from utmost_fin.device.contour import ContourError

CELL = "DFFHQNx1_ASAP7_75t_R"


def test_parse_distortion_forms():
    key, contour = cells.parse_distortion("MN7=bulge_end.json", CASES)
    assert key == "MN7" and contour.name == "bulge_end"
    assert cells.parse_distortion("all=neck:7") == ("all", ("neck", 7))


@pytest.mark.parametrize("text", ["MN7", "all=neck", "all=neck:x", "all=neck:\u00b2", "all=nokit:3"])
def test_parse_distortion_garbled(text):
    with pytest.raises(cells.CellError, match="--distort"):
        cells.parse_distortion(text, CASES)


def test_missing_contour_file():
    with pytest.raises(ContourError, match="nosuch.json"):
        cells.parse_distortion("MN7=nosuch.json", CASES)


def test_contour_must_fit_the_device(device_tables):
    three_fin = cells.parse_distortion("MN7=neck_right.json", CASES)
    with pytest.raises(cells.CellError, match="does not fit MN7") as error:
        cells.build_variants(CELL, [three_fin], out=str(BUILD))
    assert "M11   nmos nfin=3" in str(error.value)


def test_device_distorted_twice(device_tables):
    one = cells.parse_distortion("M7=bulge_end.json", CASES)
    two = cells.parse_distortion("MN7=bulge_end.json", CASES)
    with pytest.raises(cells.CellError, match="distorted twice"):
        cells.build_variants(CELL, [one, two], out=str(BUILD))


def test_whole_cell_gives_every_device_its_contour(device_tables):
    resolved, name, variants = cells.build_variants(CELL, [cells.parse_distortion("all=bulge:3")],
                                                    out=str(BUILD))
    assert name == f"{CELL}__all_bulge3"
    assert len(resolved) == 24
    for item in resolved:
        assert item.contour.name == f"bulge3_{item.device}"
    sliced = [line for line in variants["sliced"].netlist.text.splitlines() if line.startswith("N")]
    fins = sum(round(d.contour.nfin) for d in resolved)
    assert len(sliced) == fins * cells.WHOLE_CELL_SLICES


def test_whole_cell_takes_no_other_distortion(device_tables):
    with pytest.raises(cells.CellError, match="takes no other"):
        cells.build_variants(CELL, [cells.parse_distortion("all=neck:7"),
                                    cells.parse_distortion("MN7=bulge_end.json", CASES)], out=str(BUILD))


def test_unknown_cell_is_refused():
    with pytest.raises(cells.CellError, match="nokit_cell"):
        cells.characterise("nokit_cell", [], out=str(BUILD))


def test_tag_rules():
    with pytest.raises(cells.CellError, match="letters, digits"):
        cells._tag([], "bad-tag")
    assert cells._tag([], "good_tag1") == "good_tag1"


class Measured(Exception):
    pass


@pytest.mark.parametrize("egl,kinds", [(True, set(cells.VARIANTS)), (False, {"drawn", "equivalent", "sliced"})])
def test_egl_variants_are_measured_unless_left_out(device_tables, monkeypatch, egl, kinds):
    def measure(variants, *args):
        raise Measured(set(variants))
    monkeypatch.setattr(cells, "measure_variants", measure)
    with pytest.raises(Measured) as measured:
        cells.characterise(CELL, [cells.parse_distortion("MN7=bulge_end.json", CASES)], out=str(BUILD), egl=egl)
    assert measured.value.args[0] == kinds
    assert (BUILD / "netlists" / "TT" / "rvt" / f"{CELL}__bulge_end.egl_on.sp").is_file()


def test_a_cached_record_of_an_older_leakage_reading_measures_leakage_only(tmp_path, monkeypatch):
    """The record keeps its arcs, constraints and measuring run, and takes new leakage states
    with the run that measured them."""
    from utmost_fin.cell import measure
    netlist = measure.Netlist(CELL, CELL, "* drawn\n")
    variant = cells.Variant("drawn", CELL, netlist)
    cache = tmp_path / "cells" / "TT" / "rvt" / "cache"
    cache.mkdir(parents=True)
    inputs = cells.cell_states.cell_pins(CELL)[0]
    old = {"name": CELL, "cell": CELL, "kind": "drawn", "corner": "TT", "flavour": "rvt",
           "measured_in_run": "r1", "arcs": ["kept"], "checks": ["kept"], "pin_pulses": ["kept"],
           "capacitance_ff": {pin: "kept" for pin in inputs}, "leakage_pw": {"(CLK * D * QN)": 1.0}}
    path = cache / f"{cells._cache_key(netlist, 'TT', 'drawn', 'rvt')}.json"
    path.write_text(json.dumps(old))

    def no_other_job(*args):
        raise AssertionError("only leakage may be measured again")
    monkeypatch.setattr(cells, "_edge_job", no_other_job)
    monkeypatch.setattr(cells, "_series_job", no_other_job)
    monkeypatch.setattr(cells, "_capacitance_job", no_other_job)
    monkeypatch.setattr(cells, "_leakage_job", lambda netlist, when, corner: float(len(when)))
    results = cells.measure_variants({"drawn": variant}, "TT", str(tmp_path), 1, "r2")

    drawn = results["drawn"]
    states = [state.when for state in cells.cell_states.leakage_states(CELL)]
    assert drawn["leakage_pw"] == {when: float(len(when)) for when in states}
    assert (drawn["arcs"], drawn["checks"], drawn["measured_in_run"]) == (["kept"], ["kept"], "r1")
    assert (drawn["leakage_version"], drawn["leakage_measured_in_run"]) == (cells.LEAKAGE_VERSION, "r2")
    assert json.loads(path.read_text()) == drawn
    assert cells.measure_variants({"drawn": variant}, "TT", str(tmp_path), 1, "r3") == results


def test_pin_capacitance_is_measured_on_the_liberty_variants_only(tmp_path, monkeypatch):
    from utmost_fin.cell import measure
    variants = {kind: cells.Variant(kind, CELL, measure.Netlist(CELL, CELL, f"* {kind}\n"))
                for kind in ("drawn", "equivalent", "sliced", "egl_on")}
    measured = []

    def capacitance(netlist, pin, side, corner):
        measured.append(netlist.text)
        return (0.5, 0.5)
    monkeypatch.setattr(cells, "_capacitance_job", capacitance)
    monkeypatch.setattr(cells, "_edge_job", lambda *args: [])
    monkeypatch.setattr(cells, "_series_job", lambda what, netlist, points, corner, guesses=None: [1.0] * len(points))
    monkeypatch.setattr(cells, "_leakage_job", lambda netlist, when, corner: 1.0)
    monkeypatch.setattr(cells.cell_arcs, "table_rows", lambda cell, edges: [])
    results = cells.measure_variants(variants, "TT", str(tmp_path), 1, "r1")
    assert set(measured) == {"* drawn\n", "* equivalent\n"}
    assert results["sliced"]["capacitance_ff"] == results["egl_on"]["capacitance_ff"] == {}
    assert set(results["drawn"]["capacitance_ff"]) == set(cells.cell_states.cell_pins(CELL)[0])


@pytest.mark.parametrize("changed", ["osdi", "libngspice", "model_file"])
def test_a_changed_model_or_engine_file_misses_the_cache(monkeypatch, changed):
    """The cache key holds every file that can move a measured value, by content."""
    from utmost_fin.cell import measure
    netlist = measure.Netlist(CELL, CELL, "* drawn\n")
    before = cells._cache_key(netlist, "TT", "drawn", "rvt")
    target = str(getattr(cells.kit, changed)(*(("TT",) if changed == "model_file" else ())))
    digest = cells.kit.sha256
    monkeypatch.setattr(cells.kit, "sha256",
                        lambda path: "0" * 64 if str(path) == target else digest(path))
    assert cells._cache_key(netlist, "TT", "drawn", "rvt") != before


@pytest.mark.parametrize("text,says", [('{"name": "x", "leak', "not whole JSON"),
                                       ("[1, 2]", "must be a JSON object"),
                                       ('{"name": "x"}', "name is 'x' where this run measures"),
                                       ("[" * 100000 + "]" * 100000, "nested too deeply")])
def test_a_garbled_cache_record_is_an_error_naming_it(tmp_path, monkeypatch, text, says):
    from utmost_fin.cell import measure
    netlist = measure.Netlist(CELL, CELL, "* drawn\n")
    cache = tmp_path / "cells" / "TT" / "rvt" / "cache"
    cache.mkdir(parents=True)
    path = cache / f"{cells._cache_key(netlist, 'TT', 'drawn', 'rvt')}.json"
    path.write_text(text)
    monkeypatch.setattr(cells, "_leakage_job", lambda *args: pytest.fail("nothing may be measured"))
    with pytest.raises(cells.CellError, match=says) as error:
        cells.measure_variants({"drawn": cells.Variant("drawn", CELL, netlist)}, "TT", str(tmp_path), 1, "r1")
    assert str(path) in str(error.value)
    assert path.read_text() == text

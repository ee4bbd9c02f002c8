"""Every file and folder a command reads or writes is checked before its first job."""

import json
import shutil

import pytest

from conftest import BUILD, CASES, ROOT
from utmost_fin import files
from utmost_fin.cli import main

CELL = "DFFHQNx1_ASAP7_75t_R"
RELEASE = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"
LVT_RELEASE = ROOT / "liberty" / "utmost_fin_SEQ_LVT_TT.lib"

# argv of each command that passes the option checks
GOOD = {
    "tables": ["tables", "--type", "nmos"],
    "equiv": ["equiv", str(CASES / "neck_right.json")],
    "cell": ["cell", CELL, "--netlists-only"],
    "library": ["library"],
    "leakcheck": ["leakcheck", "--library", str(RELEASE)],
    "spot": ["spot", CELL, "--against", str(RELEASE)],
}


def written(path):
    return sorted(p for p in path.rglob("*") if p.is_file())


def run(argv, out, capsys):
    code = main(argv + ["--out", str(out)])
    return code, capsys.readouterr().err


@pytest.fixture
def cut_library(tmp_path):
    """The release library cut at 60%: its second cell is not closed."""
    text = RELEASE.read_text()
    path = tmp_path / "inputs" / "cut.lib"
    path.parent.mkdir()
    path.write_text(text[:int(0.6 * len(text))])
    return path


# output folders

@pytest.mark.parametrize("command", sorted(GOOD))
def test_out_that_is_a_file(tmp_path, capsys, command):
    out = tmp_path / "out"
    out.write_text("kept\n")
    code, error = run(GOOD[command], out, capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: --out {out}: {out} is a file, not a folder")
    assert out.read_text() == "kept\n"


@pytest.mark.parametrize("command", sorted(GOOD))
def test_out_under_a_file(tmp_path, capsys, command):
    (tmp_path / "file").write_text("")
    code, error = run(GOOD[command], tmp_path / "file" / "out", capsys)
    assert code == 1
    assert f"{tmp_path / 'file'} is a file, not a folder" in error


def test_equiv_subfolder_that_is_a_file(tmp_path, capsys):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "equiv").write_text("")
    code, error = run(GOOD["equiv"], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: --out {tmp_path / 'out' / 'equiv' / 'TT' / 'rvt'}: ")
    assert written(tmp_path) == [tmp_path / "out" / "equiv"]


@pytest.mark.parametrize("command", sorted(GOOD))
def test_out_that_takes_no_file(tmp_path, capsys, monkeypatch, command):
    """A read-only folder, as it would refuse a user other than root (CI runs as root, which
    chmod does not stop, so the refusal is raised where the probe file is made)."""
    def refuse(**_):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(files.tempfile, "mkstemp", refuse)
    code, error = run(GOOD[command], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: --out {tmp_path / 'out'}: cannot write there (Permission denied)")
    assert written(tmp_path) == []


# records

@pytest.mark.parametrize("text,says", [('{"results": {"drawn": ', "is not whole JSON"),
                                       ("[1, 2]", "must be a JSON object, not list"),
                                       ('{"name": "x"}', "not a cell record")])
@pytest.mark.parametrize("command", [["library"], ["cell", CELL]])
def test_a_garbled_cell_record_is_refused_before_anything_is_simulated(tmp_path, capsys, text, says, command):
    record = tmp_path / "out" / "cells" / "TT" / "rvt" / "X.json"
    record.parent.mkdir(parents=True)
    record.write_text(text)
    code, error = run(command, tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {record}: ") and says in error
    assert written(tmp_path) == [record] and record.read_text() == text


@pytest.mark.parametrize("text", ['{"model": ', "[]", "[" * 100000 + "]" * 100000])
@pytest.mark.parametrize("argv", [GOOD["equiv"], ["cell", CELL, "--distort", "MN7=bulge_end.json"]])
def test_a_garbled_table_record_is_refused(tmp_path, capsys, monkeypatch, text, argv):
    monkeypatch.chdir(ROOT)
    record = tmp_path / "out" / "tables" / "TT" / "rvt" / "nmos.json"
    record.parent.mkdir(parents=True)
    record.write_text(text)
    code, error = run(argv, tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {record}: the table record ")
    assert written(tmp_path) == [record]


def test_a_contour_nested_too_deeply(tmp_path, capsys):
    contour = tmp_path / "deep.json"
    contour.write_text("[" * 100000 + "]" * 100000)
    code, error = run(["equiv", str(contour)], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {contour}: cannot read contour: nested too deeply")
    assert written(tmp_path) == [contour]


# options

@pytest.mark.parametrize("span", ["0.8:inf", "0.8:1e9", "nan:1.4", "0.4:1.4", "0.8:3.5"])
def test_a_span_past_its_limits(tmp_path, capsys, span):
    with pytest.raises(SystemExit) as caught:
        run(["tables", "--type", "nmos", "--l-span", span], tmp_path / "out", capsys)
    assert caught.value.code == 2
    assert "needs 0.5 <= LOW < HIGH <= 3, multiples of the drawn L" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_name_just_past_its_length(tmp_path, capsys):
    code, error = run(["cell", CELL, "--netlists-only", "--name", "n" * 61], tmp_path / "out", capsys)
    assert code == 1
    assert "61 characters, at most 60" in error
    assert not (tmp_path / "out").exists()
    assert run(["cell", CELL, "--netlists-only", "--name", "n" * 60], tmp_path / "out", capsys)[0] == 0


def test_an_lvt_contour_under_another_flavour(tmp_path, capsys):
    contour = CASES / "lvt" / "neck_nmos_f1_s1.json"
    code, error = run(["equiv", str(contour), "--flavour", "SL"], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {contour}: flavour: the contour is drawn in lvt and --flavour is slvt")
    assert not (tmp_path / "out").exists()


# libraries read by cell --carry, spot --against and leakcheck --library

LIBRARY_OPTIONS = {
    "--carry": ["cell", CELL, "--carry"],
    "--against": ["spot", CELL, "--against"],
    "--library": ["leakcheck", "--library"],
}


@pytest.mark.parametrize("option", sorted(LIBRARY_OPTIONS))
def test_a_missing_library(tmp_path, capsys, option):
    code, error = run(LIBRARY_OPTIONS[option] + [str(tmp_path / "missing.lib")], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {option} {tmp_path / 'missing.lib'}: no such library")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("option", sorted(LIBRARY_OPTIONS))
def test_a_cut_library(tmp_path, capsys, cut_library, option):
    code, error = run(LIBRARY_OPTIONS[option] + [str(cut_library)], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {option} {cut_library}: Liberty does not parse")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("option", sorted(LIBRARY_OPTIONS))
def test_a_library_of_another_flavour(tmp_path, capsys, option):
    code, error = run(LIBRARY_OPTIONS[option] + [str(LVT_RELEASE)], tmp_path / "out", capsys)
    assert code == 1
    assert "library (utmost_fin_SEQ_LVT_TT) is not the rvt library at TT" in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("option", sorted(LIBRARY_OPTIONS))
def test_a_folder_for_a_library(tmp_path, capsys, option):
    code, error = run(LIBRARY_OPTIONS[option] + [str(tmp_path)], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {option} {tmp_path}: is a folder, not a Liberty file")
    assert not (tmp_path / "out").exists()


def test_carried_cells_need_their_committed_reports(tmp_path, capsys):
    code, error = run(["cell", CELL, "--carry", str(RELEASE), "--reports", str(tmp_path / "none")],
                      tmp_path / "out", capsys)
    assert code == 1
    assert "no drawn leakage of DFFASRHQNx1_ASAP7_75t_R" in error
    assert not (tmp_path / "out").exists()


def test_a_library_of_no_cell_is_an_error(tmp_path, capsys):
    code, error = run(["library"], tmp_path / "out", capsys)
    assert code == 1
    assert error.startswith(f"utmost-fin: {tmp_path / 'out' / 'cells' / 'TT' / 'rvt'}: no cell record")
    assert written(tmp_path) == []


# equiv records by flavour

def test_equiv_records_of_two_flavours_are_kept_apart(tmp_path, capsys):
    """The same contour name in rvt and lvt writes two records, each with its flavour."""
    out = tmp_path / "out"
    for flavour in ("rvt", "lvt"):
        shutil.copytree(BUILD / "tables" / "TT" / flavour, out / "tables" / "TT" / flavour)
    name = "neck_nmos_f1_s1"
    for flavour, contour in (("rvt", CASES / f"{name}.json"), ("lvt", CASES / "lvt" / f"{name}.json")):
        assert main(["equiv", str(contour), "--flavour", flavour, "--out", str(out), "--jobs", "1"]) == 0
    capsys.readouterr()
    records = {flavour: json.loads((out / "equiv" / "TT" / flavour / f"{name}.json").read_text())
               for flavour in ("rvt", "lvt")}
    assert [records[f]["flavour"] for f in ("rvt", "lvt")] == ["rvt", "lvt"]
    assert records["rvt"]["le_m"] != records["lvt"]["le_m"]
    assert records["rvt"]["sliced_off_a"] < records["lvt"]["sliced_off_a"]
    assert not (out / "equiv" / "TT" / f"{name}.json").exists()

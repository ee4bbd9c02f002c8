"""One writer for every file the project writes: a temporary file of its own name in the target's
folder, renamed over the target, and removed when the write fails."""

import ast
import os
from pathlib import Path

import pytest

from conftest import ROOT
from utmost_fin import files, release

PACKAGE = ROOT / "src" / "utmost_fin"
RELEASE = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"


def test_a_file_of_the_users_beside_the_target_survives(tmp_path, capsys):
    """The sample command once wrote x/keep.tmp on its way to x/keep.lib."""
    folder = tmp_path / "x"
    folder.mkdir()
    (folder / "keep.tmp").write_text("the user's\n")
    (folder / ".keep.lib.tmp").write_text("the user's too\n")
    assert release.main(["sample", str(RELEASE), str(folder / "keep.lib"), "DHLx1_ASAP7_75t_R"]) == 0
    assert (folder / "keep.tmp").read_text() == "the user's\n"
    assert (folder / ".keep.lib.tmp").read_text() == "the user's too\n"
    assert sorted(path.name for path in folder.iterdir()) == [".keep.lib.tmp", "keep.lib", "keep.tmp"]
    assert "cell (DHLx1_ASAP7_75t_R)" in (folder / "keep.lib").read_text()


def test_a_target_that_is_a_folder_is_refused_and_leaves_nothing(tmp_path, capsys):
    target = tmp_path / "keep.lib"
    target.mkdir()
    assert release.main(["sample", str(RELEASE), str(target), "DHLx1_ASAP7_75t_R"]) == 1
    assert f"{target}: is a folder" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["keep.lib"] and not any(target.iterdir())


@pytest.mark.parametrize("where", ["write", "replace"])
def test_a_write_that_fails_leaves_the_earlier_file_and_no_temporary(tmp_path, monkeypatch, where):
    target = tmp_path / "a.json"
    files.write_text(target, "first\n")
    if where == "replace":
        monkeypatch.setattr(files.os, "replace", lambda source, destination: (_ for _ in ()).throw(
            OSError(28, "No space left on device")))
    else:
        monkeypatch.setattr(files.os, "fdopen", lambda handle, mode: (os.close(handle), (_ for _ in ()).throw(
            OSError(28, "No space left on device")))[1])
    with pytest.raises(OSError, match="No space left"):
        files.write_text(target, "second\n")
    assert target.read_text() == "first\n"
    assert [path.name for path in tmp_path.iterdir()] == ["a.json"]


def test_two_writes_of_one_target_take_two_temporary_names(tmp_path, monkeypatch):
    names = []
    replace = os.replace

    def record(source, destination):
        names.append(Path(source).name)
        replace(source, destination)
    monkeypatch.setattr(files.os, "replace", record)
    files.write_text(tmp_path / "a.lib", "1\n")
    files.write_bytes(tmp_path / "a.lib", b"2\n")
    assert len(set(names)) == 2 and all(name.startswith(".a.lib.") for name in names)
    assert (tmp_path / "a.lib").read_bytes() == b"2\n"


def test_a_written_file_takes_the_usual_permissions(tmp_path):
    mask = os.umask(0o022)
    try:
        path = files.write_text(tmp_path / "a.md", "x\n")
    finally:
        os.umask(mask)
    assert path.stat().st_mode & 0o777 == 0o644


def test_a_figure_goes_through_the_writer(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots()
    axis.plot([0, 1], [1, 0])
    path = files.write_figure(figure, tmp_path / "a.png", dpi=30)
    plt.close(figure)
    assert path.read_bytes().startswith(b"\x89PNG")
    assert [p.name for p in tmp_path.iterdir()] == ["a.png"]


def test_csv_text_quotes_as_the_csv_module_does():
    assert files.csv_text(("a", "b"), [(1, "x,y")]) == 'a,b\r\n1,"x,y"\r\n'


# Every write of the package goes through files.write_bytes. The one exception is the timing
# log of jobs.Progress.record, which each run appends a line to.
APPENDS = {("jobs.py", "record")}


def writes_outside_the_writer(root=PACKAGE):
    """(file, function, call) of each call that writes a file without files.write_bytes."""
    found = []
    for path in sorted(root.rglob("*.py")):
        if path.name == "files.py":
            continue
        tree = ast.parse(path.read_text(), filename=str(path))
        # the innermost function takes a call: nested functions come later in the walk
        owner = {}
        for function in [node for node in ast.walk(tree) if isinstance(node, ast.FunctionDef)]:
            for node in ast.walk(function):
                if node is not function:
                    owner[id(node)] = function.name
        for node in ast.walk(tree):
            if not isinstance(node, ast.Call):
                continue
            name = owner.get(id(node), "")
            called = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            mode = node.args[1].value if called == "open" and len(node.args) > 1 and isinstance(
                node.args[1], ast.Constant) else "r"
            if called in ("write_text", "write_bytes") and isinstance(node.func, ast.Attribute) and not (
                    isinstance(node.func.value, ast.Name) and node.func.value.id == "files"):
                found.append((path.name, name, called))
            elif called in ("savefig", "mkstemp", "NamedTemporaryFile") or (called == "open" and set(mode) & set("wax")):
                if (path.name, name) not in APPENDS:
                    found.append((path.name, name, called))
    return sorted(set(found))


def test_every_write_of_the_package_goes_through_the_writer():
    assert writes_outside_the_writer() == []


def test_the_search_for_writes_finds_each_kind(tmp_path):
    (tmp_path / "a.py").write_text("from pathlib import Path\n\ndef one(p):\n    Path(p).write_text('x')\n\n"
                                   "def two(f):\n    f.savefig('a.png')\n\ndef three():\n    open('b', 'w')\n\n"
                                   "def four():\n    open('c')\n")
    assert writes_outside_the_writer(tmp_path) == [("a.py", "one", "write_text"), ("a.py", "three", "open"),
                                                    ("a.py", "two", "savefig")]

"""Bookkeeping of the release run by library: source stamp, summary and verdict."""

import json
import re

import pytest

from utmost_fin import files, release
from utmost_fin.cell import liberty
from utmost_fin.cell.grid import LEAKAGE_VERSION

ROOT = release.ROOT
VARIANT_KINDS = ("equivalent", "sliced", "egl_on", "egl_off")


def tree(root):
    for name, text in {"src/utmost_fin/__init__.py": "", "src/utmost_fin/a.py": "x = 1\n",
                       "src/utmost_fin/cli.py": "from . import a\n\ndef main():\n    from .cell import b\n",
                       "src/utmost_fin/release.py": "import utmost_fin.a\n",
                       "src/utmost_fin/cell/__init__.py": "", "src/utmost_fin/cell/b.py": "y = 2\n",
                       "src/utmost_fin/report/__init__.py": "",
                       "src/utmost_fin/report/corners.py": "from ..cell import b\n",
                       "scripts/release.sh": "echo\n",
                       "signoff/utmost-fin.limits.toml": "kind = 'models'\n",
                       "signoff/release_rvt.toml": "[[corner]]\nname = 'tt'\n",
                       "tests/cases/c.json": "{}\n"}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_the_stamp_follows_every_source_and_the_configuration(tmp_path):
    root = tree(tmp_path)
    first = release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)
    assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) == first
    for name in ("src/utmost_fin/a.py", "src/utmost_fin/cell/b.py", "src/utmost_fin/cell/__init__.py",
                 "signoff/release_rvt.toml", "tests/cases/c.json"):
        text = (root / name).read_text()
        (root / name).write_text(text + "#\n")
        assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) != first, name
        (root / name).write_text(text)
    assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) == first


def test_a_module_no_release_command_imports_leaves_the_stamp(tmp_path):
    root = tree(tmp_path)
    first = release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)
    (root / "src/utmost_fin/report/corners.py").write_text("from ..cell import b\nz = 3\n")
    (root / "src/utmost_fin/report/new.py").write_text("w = 4\n")
    assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) == first
    # once the command line imports it, it counts
    (root / "src/utmost_fin/cli.py").write_text("from . import a\nfrom .report import new\n")
    second = release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)
    assert second != first
    (root / "src/utmost_fin/report/new.py").write_text("w = 5\n")
    assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) != second


def test_the_installed_release_is_built_from_the_measuring_modules():
    names = {path.relative_to(ROOT).as_posix() for path in release.built_from()}
    for name in ("cli.py", "release.py", "cell/measure.py", "cell/liberty.py", "spice/engine.py",
                 "device/equivalent.py", "report/kit_compare.py", "__init__.py"):
        assert f"src/utmost_fin/{name}" in names
    for name in ("report/corners.py", "paths.py", "mapping.py"):
        assert f"src/utmost_fin/{name}" not in names


def test_a_missing_or_garbled_release_module_has_no_stamp(tmp_path):
    root = tree(tmp_path)
    (root / "src/utmost_fin/cell/b.py").write_text("def (:\n")
    with pytest.raises(release.ReleaseError, match="b.py: not Python"):
        release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)
    (root / "src/utmost_fin/cli.py").unlink()
    with pytest.raises(release.ReleaseError, match="no module utmost_fin.cli"):
        release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(release.ReleaseError, match="release_rvt.toml: missing"):
        release.stamp("TT", "rvt", "signoff/release_rvt.toml", tree(tmp_path / "x").parent / "y")


def test_a_configuration_without_the_corner_has_no_stamp(tmp_path):
    root = tree(tmp_path)
    with pytest.raises(release.ReleaseError, match="no \\[\\[corner\\]\\] named 'ff'"):
        release.stamp("FF", "rvt", "signoff/release_rvt.toml", root)
    (root / "signoff" / "release_rvt.toml").write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(release.ReleaseError, match="no \\[\\[corner\\]\\] names"):
        release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)


@pytest.mark.parametrize("stamp,verdict,current", [("abc", "SIGNOFF PASS utmost-fin: 4 passed", True),
                                                   ("abd", "SIGNOFF PASS utmost-fin: 4 passed", False),
                                                   ("abc", "SIGNOFF OPEN utmost-fin", False),
                                                   ("abc", "SIGNOFF FAIL utmost-fin", False)])
def test_only_a_pass_of_the_same_sources_is_current(tmp_path, stamp, verdict, current):
    path = tmp_path / "TT_rvt.md"
    path.write_text(f"# Release\n\nSources: `{stamp}`\nVerdict: `{verdict}`\n")
    assert release.current(path, "abc") is current
    assert release.current(tmp_path / "none.md", "abc") is False


def test_a_garbled_summary_fails(tmp_path):
    path = tmp_path / "TT_rvt.md"
    path.write_text("# Release\n\nVerdict: `SIGNOFF PASS`\n")
    with pytest.raises(release.ReleaseError, match="not a release summary"):
        release.current(path, "abc")


def test_the_verdict_is_the_last_line_of_signoff(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text("PASS  arcs  1 of 1\nSIGNOFF PASS release_rvt: 4 passed\n\n")
    assert release.verdict_line(log) == "SIGNOFF PASS release_rvt: 4 passed"
    log.write_text("PASS  arcs  1 of 1\nTraceback (most recent call last):\n")
    with pytest.raises(release.ReleaseError, match="not a signoff verdict"):
        release.verdict_line(log)
    log.write_text("")
    with pytest.raises(release.ReleaseError, match="empty"):
        release.verdict_line(log)


def measured(name, run, leakage=None, kind="drawn"):
    return {"name": name, "cell": name.split("__")[0], "kind": kind, "measured_in_run": run,
            "leakage_version": LEAKAGE_VERSION, "leakage_measured_in_run": leakage or run}


def cell_record(folder, name, run, drawn_run, variant_run, leakage_run=None):
    """A cell record whose drawn cell and variant were measured in their own runs, and read
    again by the run that wrote the record."""
    results = {"drawn": measured(name.split("__")[0], drawn_run)}
    results |= {kind: measured(name, variant_run, leakage_run, kind) for kind in VARIANT_KINDS}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    path.write_text(json.dumps({"run_id": run, "command": f"cell {name}", "corner": "TT", "flavour": "rvt",
                                "cell": name.split("__")[0], "results": results}))
    return path


def header_library(out, records, own="r8"):
    """The library of a folder with a header that names the records by their runs."""
    path = out / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* Written by utmost-fin (src/utmost_fin/cell/liberty.py), run {own}.\n"
                    f"   Cells measured in runs:\n     r0 (cell x)\n   {liberty.RECORDS_LINE}\n"
                    + "".join(f"     {stem} {run}\n" for stem, run in records.items())
                    + "   Measurement version 14, leakage reading 2.\n*/\nlibrary (utmost_fin_SEQ_RVT_TT) {\n}\n")
    return path


def build_record(out, stamp="abc", state="built", command="scripts/release.sh TT rvt"):
    path = out / "build.json"
    path.write_text(json.dumps({"corner": "TT", "flavour": "rvt", "stamp": stamp, "command": command,
                                "state": state, "started": "2026-12-21T10:00:00Z",
                                "finished": "2026-12-21T10:15:00Z"}))
    return path


@pytest.fixture
def sources_of_today(monkeypatch):
    """Today's source stamp is abc in these tests, unless a test sets another."""
    monkeypatch.setattr(release, "stamp", lambda corner, flavour, config, root=None: "abc")


def release_folder(tmp_path, cells, header=None):
    out = tmp_path / "TT_rvt"
    for name, runs in cells.items():
        cell_record(out / "cells" / "TT" / "rvt", name, *runs)
    header_library(out, header if header is not None else {name: runs[0] for name, runs in cells.items()})
    (out / "leakcheck" / "TT" / "rvt").mkdir(parents=True)
    (out / "leakcheck" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.json").write_text(json.dumps({
        "run_id": "r3", "rows": [{}] * 4, "misses": 0, "limit_pct": 2.0, "limit_pw": 0.5,
        "worst": {"error_pct": 0.28, "netlist": "X (sliced)", "when": "(CLK)"}}))
    build_record(out)
    log = out / "signoff.log"
    log.write_text("SIGNOFF PASS release_rvt: 4 passed\n")
    return out, log


DHL = "DHLx1_ASAP7_75t_R__all_neck7"
ICG = "ICGx2_ASAP7_75t_R__all_neck7"
CONFIG = "signoff/release_rvt.toml"
CHECK = ("leakcheck", "TT", "rvt", "utmost_fin_SEQ_RVT_TT.json")


def test_the_summary_names_the_build_the_runs_the_verdict_and_the_second_leakage_simulation(tmp_path, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1"), ICG: ("r2", "r2", "r2")})
    text = release.summary("TT", "rvt", out, log, CONFIG, "scripts/release.sh SS rvt")
    assert "Built by `scripts/release.sh TT rvt` in the build folder `TT_rvt/`" in text
    assert "library run r8" in text
    assert "Sources: `abc`\nVerdict: `SIGNOFF PASS release_rvt: 4 passed`" in text
    assert f"Signoff ran `{CONFIG}`, started by `scripts/release.sh SS rvt`." in text
    assert f"| {DHL} | r1 | `cell {DHL}` |" in text
    assert "(run r3): 4 of 4 states within 2% or 0.5 pW, worst +0.280% (X (sliced), (CLK))" in text
    path = tmp_path / "TT_rvt.md"
    path.write_text(text)
    assert release.current(path, "abc")
    out.joinpath(*CHECK).unlink()
    with pytest.raises(release.ReleaseError, match="release run ends with utmost-fin leakcheck"):
        release.summary("TT", "rvt", out, log, CONFIG)


def test_a_folder_built_from_other_sources_is_refused_by_the_summary(tmp_path, monkeypatch, sources_of_today):
    """A folder whose record names the sources of an earlier build is never summarised with
    today's stamp (the TT and SS RVT summaries of ab01512 were)."""
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    build_record(out, stamp="0123456789abcdef")
    with pytest.raises(release.ReleaseError) as error:
        release.summary("TT", "rvt", out, log, CONFIG)
    assert str(out) in str(error.value)
    assert "0123456789abcdef" in str(error.value) and "today's sources are abc" in str(error.value)
    monkeypatch.setattr(release, "stamp", lambda *args, **kwargs: "0123456789abcdef")
    assert "Sources: `0123456789abcdef`" in release.summary("TT", "rvt", out, log, CONFIG)


@pytest.mark.parametrize("state,message", [(None, "holds no build record"), ("building", "the build is building")])
def test_a_folder_without_a_finished_build_is_refused_by_the_summary(tmp_path, state, message, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    if state:
        build_record(out, state=state)
    else:
        (out / "build.json").unlink()
    with pytest.raises(release.ReleaseError, match=message):
        release.summary("TT", "rvt", out, log, CONFIG)


@pytest.mark.parametrize("header,says", [
    ({DHL: "r1"}, f"records the header does not name: {ICG} \\(run r2\\)"),
    ({DHL: "r1", ICG: "r7"}, f"records the header does not name: {ICG} \\(run r2\\).*named in the header "
                            f"with no such record: {ICG} \\(run r7\\)"),
    ({DHL: "r1", ICG: "r2", "SDFHx1_ASAP7_75t_R__all_neck7": "r5"}, "named in the header with no such record: SDFHx1"),
])
def test_cell_records_of_another_build_are_refused(tmp_path, header, says, sources_of_today):
    """The SLVT SS summary listed the runs of a second build beside a library that a first
    build wrote: each record must be one that the library's header names, with its run."""
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1"), ICG: ("r2", "r2", "r2")}, header)
    with pytest.raises(release.ReleaseError, match=f"not those that utmost_fin_SEQ_RVT_TT.lib was written from.*{says}"):
        release.summary("TT", "rvt", out, log, CONFIG)


@pytest.mark.parametrize("text", ["/* no header */\nlibrary (x) {\n}\n",
                                  "/* Written by utmost-fin (x), run r8.\n*/\nlibrary (x) {\n}\n"])
def test_a_library_whose_header_names_no_records_is_refused(tmp_path, text, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    (out / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib").write_text(text)
    with pytest.raises(release.ReleaseError, match="names no run of its own or no cell records"):
        release.summary("TT", "rvt", out, log, CONFIG)


@pytest.mark.parametrize("first,second", [("r1", "r2"), ("r2", "r1")])
def test_each_cell_and_variant_names_its_own_measuring_run(tmp_path, first, second, sources_of_today):
    """Both records were written by r9, which read every result from the cache."""
    out, log = release_folder(tmp_path, {DHL: ("r9", first, first), ICG: ("r9", second, second)})
    text = release.summary("TT", "rvt", out, log, CONFIG)
    table = text[text.index("| cell or variant |"):text.index("Second leakage")]
    assert f"| DHLx1_ASAP7_75t_R | drawn | {first} | same |" in table
    assert f"| {DHL} | equivalent, sliced, egl_on, egl_off | {first} | same |" in table
    assert f"| ICGx2_ASAP7_75t_R | drawn | {second} | same |" in table
    assert f"| {ICG} | equivalent, sliced, egl_on, egl_off | {second} | same |" in table
    assert "r9" not in table
    assert table.index("DHLx1_ASAP7_75t_R |") < table.index(DHL) < table.index("ICGx2_ASAP7_75t_R |")


@pytest.mark.parametrize("timing,leakage", [("r1", "r2"), ("r2", "r1")])
def test_leakage_measured_again_is_named_beside_the_timing_run(tmp_path, timing, leakage, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r9", "r0", timing, leakage)})
    text = release.summary("TT", "rvt", out, log, CONFIG)
    assert f"| {DHL} | equivalent, sliced, egl_on, egl_off | {timing} | {leakage} |" in text


def test_a_drawn_cell_read_by_two_records_is_listed_once_per_measuring_run(tmp_path):
    cells = tmp_path / "TT_rvt" / "cells" / "TT" / "rvt"
    records = [(path, json.loads(path.read_text())) for path in (
        cell_record(cells, "DFFHQNx1_ASAP7_75t_R__all_neck7", "r9", "r1", "r2"),
        cell_record(cells, "DFFHQNx1_ASAP7_75t_R__bulge_end", "r9", "r1", "r3"))]
    assert [line for line in release.measured_table(records) if "| drawn |" in line] == [
        "| DFFHQNx1_ASAP7_75t_R | drawn | r1 | same |"]
    cell_record(cells, "DFFHQNx1_ASAP7_75t_R__short_three_fin", "r9", "r4", "r5")
    records = [(path, json.loads(path.read_text())) for path in sorted(cells.glob("*.json"))]
    assert [line for line in release.measured_table(records) if "| drawn |" in line] == [
        "| DFFHQNx1_ASAP7_75t_R | drawn | r1 | same |", "| DFFHQNx1_ASAP7_75t_R | drawn | r4 | same |"]


@pytest.mark.parametrize("change,message", [
    (lambda record: record["results"]["sliced"].pop("measured_in_run"), "results.sliced.measured_in_run is None"),
    (lambda record: record["results"]["drawn"].update(measured_in_run=""), "results.drawn.measured_in_run is ''"),
    (lambda record: record["results"]["equivalent"].pop("name"), "results.equivalent.name is None"),
    (lambda record: record["results"]["egl_on"].pop("leakage_measured_in_run"), "no run named for its leakage"),
    (lambda record: record["results"]["egl_off"].update(leakage_version=1), "leakage of reading version 1"),
    (lambda record: record["results"].update(drawn="r1"), "results.drawn is not a set of results"),
    (lambda record: record.pop("results"), "not a cell record"),
])
def test_a_record_without_its_measuring_run_fails(tmp_path, change, message, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    path = out / "cells" / "TT" / "rvt" / f"{DHL}.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(release.ReleaseError, match=f"{DHL}.json.*{message}"):
        release.summary("TT", "rvt", out, log, CONFIG)


@pytest.mark.parametrize("text", ["{", "[]", '{"run_id": "r1"}'])
def test_a_garbled_cell_record_fails(tmp_path, text, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    (out / "cells" / "TT" / "rvt" / f"{DHL}.json").write_text(text)
    with pytest.raises(release.ReleaseError, match=f"{DHL}.json: not a cell record"):
        release.summary("TT", "rvt", out, log, CONFIG)


def test_a_garbled_second_leakage_simulation_fails(tmp_path, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    out.joinpath(*CHECK).write_text('{"run_id": "r3"}')
    with pytest.raises(release.ReleaseError, match="SEQ_RVT_TT.json: not a second leakage simulation"):
        release.summary("TT", "rvt", out, log, CONFIG)


# the build folder's own record

def test_a_build_records_its_sources_and_command_when_it_begins_and_ends(tmp_path, monkeypatch, sources_of_today):
    folder = tmp_path / "TT_rvt"
    assert release.folder_state("TT", "rvt", folder, CONFIG)[0] == "empty"
    path, removed = release.begin("TT", "rvt", folder, CONFIG, "scripts/release.sh TT rvt")
    record = json.loads(path.read_text())
    assert (record["stamp"], record["command"], record["state"], removed) == (
        "abc", "scripts/release.sh TT rvt", "building", [])
    assert release.folder_state("TT", "rvt", folder, CONFIG)[0] == "building"
    with pytest.raises(release.ReleaseError, match="utmost_fin_SEQ_RVT_TT.lib: missing"):
        release.built("TT", "rvt", folder, CONFIG)
    header_library(folder, {DHL: "r1"})
    folder.joinpath(*CHECK).parent.mkdir(parents=True)
    folder.joinpath(*CHECK).write_text("{}")
    record = json.loads(release.built("TT", "rvt", folder, CONFIG).read_text())
    assert (record["state"], record["stamp"], record["library_run"]) == ("built", "abc", "r8")
    assert release.folder_state("TT", "rvt", folder, CONFIG)[0] == "built"

    # sources that move make the folder stale, and its build is not recorded as today's
    monkeypatch.setattr(release, "stamp", lambda *args, **kwargs: "abd")
    state, record, today = release.folder_state("TT", "rvt", folder, CONFIG)
    assert (state, record["stamp"], today) == ("stale", "abc", "abd")
    with pytest.raises(release.ReleaseError, match=f"{folder}: built from sources abc .* today's sources are abd"):
        release.begin("TT", "rvt", folder, CONFIG, "scripts/release.sh TT rvt")
    (folder / "keep.txt").write_text("not a build output\n")
    path, removed = release.begin("TT", "rvt", folder, CONFIG, "scripts/release.sh TT rvt", empty=True)
    assert sorted(removed) == ["leakcheck", "lib"] and (folder / "keep.txt").is_file()
    assert json.loads(path.read_text())["stamp"] == "abd"


def test_sources_that_change_during_a_build_are_refused_at_its_end(tmp_path, monkeypatch, sources_of_today):
    folder = tmp_path / "TT_rvt"
    release.begin("TT", "rvt", folder, CONFIG, "scripts/release.sh TT rvt")
    monkeypatch.setattr(release, "stamp", lambda *args, **kwargs: "abd")
    with pytest.raises(release.ReleaseError, match="the sources changed during the build .*abc.*abd"):
        release.built("TT", "rvt", folder, CONFIG)
    assert json.loads((folder / "build.json").read_text())["state"] == "building"


def test_a_folder_with_outputs_and_no_record_is_stale(tmp_path, sources_of_today):
    folder = tmp_path / "TT_rvt"
    (folder / "cells").mkdir(parents=True)
    state, record, _ = release.folder_state("TT", "rvt", folder, CONFIG)
    assert (state, record) == ("stale", None)
    (folder / "cells").rmdir()
    (folder / "release.log").write_text("the benchmark's log\n")
    assert release.folder_state("TT", "rvt", folder, CONFIG)[0] == "empty"


@pytest.mark.parametrize("text,says", [("{", "not a build record"), ('{"corner": "FF", "flavour": "rvt", '
                                       '"stamp": "abc", "command": "x", "state": "built"}', "corner is 'FF'"),
                                       ('{"corner": "TT", "flavour": "rvt", "stamp": "abc", "command": "x", '
                                        '"state": "done"}', "state is 'done'")])
def test_a_garbled_build_record_fails(tmp_path, text, says, sources_of_today):
    folder = tmp_path / "TT_rvt"
    folder.mkdir()
    (folder / "build.json").write_text(text)
    with pytest.raises(release.ReleaseError, match=says):
        release.folder_state("TT", "rvt", folder, CONFIG)


def test_a_failed_write_keeps_the_earlier_file(tmp_path, monkeypatch):
    target = tmp_path / "TT_rvt.md"
    files.write_text(target, "first\n")
    assert target.read_text() == "first\n"

    def refuse(source, destination):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError):
        files.write_text(target, "second\n")
    assert target.read_text() == "first\n"
    assert [path.name for path in tmp_path.iterdir()] == ["TT_rvt.md"]


@pytest.mark.parametrize("corner,flavour,names", [("tt", "rvt", "TT rvt"), ("TT", "RVT", "TT rvt"),
                                                  ("Ff", "R", "FF rvt"), ("tt", "SL", "TT slvt")])
def test_corner_and_flavour_are_taken_in_either_case(corner, flavour, names):
    assert " ".join(release.release_names(corner, flavour)) == names


@pytest.mark.parametrize("corner,flavour,message", [("nokit", "rvt", "corner 'nokit' is none of the kit's"),
                                                    ("tt", "nokit", "flavour 'nokit' is none of the kit's"),
                                                    ("", "rvt", "corner '' is none"),
                                                    ("tt", "", "flavour '' is none")])
def test_a_corner_or_flavour_outside_the_kit_fails(corner, flavour, message):
    with pytest.raises(release.ReleaseError, match=message):
        release.release_names(corner, flavour)


def run_main(capsys, *argv):
    status = release.main(list(argv))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_names(capsys):
    assert run_main(capsys, "names", "tt", "rvt") == (0, "TT rvt\n", "")
    status, _, error = run_main(capsys, "names", "nokit", "rvt")
    assert status == 1 and error.startswith("utmost-fin: corner 'nokit'")


def test_command_stamp(tmp_path, capsys):
    status, out, _ = run_main(capsys, "stamp", "tt", "rvt", "signoff/release_rvt.toml")
    assert status == 0 and re.fullmatch(r"[0-9a-f]{16}\n", out)
    status, _, error = run_main(capsys, "stamp", "TT", "rvt", str(tmp_path / "none.toml"))
    assert status == 1 and error.startswith("utmost-fin: ") and "none.toml: missing" in error
    garbled = tmp_path / "release_rvt.toml"
    garbled.write_text("[[corner]\n")
    status, _, error = run_main(capsys, "stamp", "TT", "rvt", str(garbled))
    assert status == 1 and "release_rvt.toml: no [[corner]] names" in error


def test_command_corners(tmp_path, capsys):
    assert run_main(capsys, "corners", str(ROOT / "signoff" / "release_rvt.toml")) == (0, "TT FF SS\n", "")
    status, _, error = run_main(capsys, "corners", str(tmp_path / "none.toml"))
    assert status == 1 and "none.toml: no [[corner]] names" in error
    (tmp_path / "bad.toml").write_text("corner = 3\n")
    status, _, error = run_main(capsys, "corners", str(tmp_path / "bad.toml"))
    assert status == 1 and "bad.toml: no [[corner]] names" in error


def test_command_current(tmp_path, capsys):
    path = tmp_path / "TT_rvt.md"
    assert run_main(capsys, "current", str(path), "abc") == (0, "missing\n", "")
    path.write_text("Sources: `abc`\nVerdict: `SIGNOFF PASS release_rvt: 4 passed`\n")
    assert run_main(capsys, "current", str(path), "abc") == (0, "current\n", "")
    assert run_main(capsys, "current", str(path), "abd") == (0, "outdated\n", "")
    path.write_text("Sources: `abc`\n")
    status, _, error = run_main(capsys, "current", str(path), "abc")
    assert status == 1 and "TT_rvt.md: not a release summary" in error


def test_command_summary(tmp_path, capsys, sources_of_today):
    out, log = release_folder(tmp_path, {DHL: ("r9", "r1", "r1"), ICG: ("r9", "r2", "r2")})
    target = tmp_path / "reports" / "TT_rvt.md"
    arguments = ["summary", "tt", "rvt", str(out), str(log), CONFIG, str(target)]
    assert run_main(capsys, *arguments) == (0, f"wrote {target}\n", "")
    written = target.read_text()
    assert f"| {ICG} | equivalent, sliced, egl_on, egl_off | r2 | same |" in written
    assert run_main(capsys, *arguments, "--signed-by", "scripts/release.sh SS rvt")[0] == 0
    assert "started by `scripts/release.sh SS rvt`" in target.read_text()
    written = target.read_text()

    folder = out / "cells" / "TT" / "rvt"
    (folder / f"{DHL}.json").write_text('{"run_id": ')
    status, _, error = run_main(capsys, *arguments)
    assert status == 1 and f"utmost-fin: {folder}/{DHL}.json: not a cell record" in error
    assert target.read_text() == written

    (folder / f"{DHL}.json").unlink()
    (folder / f"{ICG}.json").unlink()
    status, _, error = run_main(capsys, *arguments)
    assert status == 1 and f"{folder}: no cell records" in error
    assert target.read_text() == written


def test_command_summary_without_a_signoff_log(tmp_path, capsys, sources_of_today):
    out, _ = release_folder(tmp_path, {DHL: ("r1", "r1", "r1")})
    target = tmp_path / "TT_rvt.md"
    status, _, error = run_main(capsys, "summary", "TT", "rvt", str(out), str(tmp_path / "none.log"), CONFIG,
                                str(target))
    assert status == 1 and "none.log: cannot read the signoff log" in error
    assert not target.exists()


def test_command_state_begin_and_built(tmp_path, capsys, sources_of_today):
    folder = tmp_path / "TT_rvt"
    assert run_main(capsys, "state", "tt", "rvt", str(folder), CONFIG) == (0, "empty\n", "")
    assert run_main(capsys, "begin", "tt", "rvt", str(folder), CONFIG, "x") == (0, f"wrote {folder}/build.json\n", "")
    assert run_main(capsys, "state", "tt", "rvt", str(folder), CONFIG) == (0, "building\n", "")
    status, _, error = run_main(capsys, "built", "tt", "rvt", str(folder), CONFIG)
    assert status == 1 and "utmost_fin_SEQ_RVT_TT.lib: missing" in error
    build_record(folder, stamp="0123")
    (folder / "lib").mkdir()
    status, out, _ = run_main(capsys, "state", "tt", "rvt", str(folder), CONFIG)
    assert status == 0 and out.startswith(f"stale {folder}: built from sources 0123 by `scripts/release.sh TT rvt`")
    status, out, _ = run_main(capsys, "begin", "tt", "rvt", str(folder), CONFIG, "x", "--empty-stale")
    assert status == 0 and out.startswith(f"emptied lib of {folder}, which were built from other sources")
    assert not (folder / "lib").exists()


def test_command_sample(tmp_path, capsys):
    target = tmp_path / "sample" / "utmost_fin_SEQ_RVT_TT.lib"
    library = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"
    assert run_main(capsys, "sample", str(library), str(target), "DHLx1_ASAP7_75t_R") == (0, f"wrote {target}\n", "")
    assert "cell (DHLx1_ASAP7_75t_R)" in target.read_text()
    status, _, error = run_main(capsys, "sample", str(tmp_path / "none.lib"), str(target), "DHLx1_ASAP7_75t_R")
    assert status == 1 and "none.lib: cannot read the committed library" in error
    (tmp_path / "bad.lib").write_text("library (x) {\n  cell (DHLx1_ASAP7_75t_R) {\n")
    status, _, error = run_main(capsys, "sample", str(tmp_path / "bad.lib"), str(target), "DHLx1_ASAP7_75t_R")
    assert status == 1 and "bad.lib: no cell group, or the library group is not closed" in error


def test_command_left_out(tmp_path, capsys):
    source = tmp_path / "leakage_groups.json"
    target = tmp_path / "TT_lvt_leakage_groups.json"
    status, _, error = run_main(capsys, "left-out", str(source), str(target))
    assert status == 1 and "leakage_groups.json: not a set of left-out cells" in error
    source.write_text("{")
    assert run_main(capsys, "left-out", str(source), str(target))[0] == 1
    source.write_text(json.dumps({"corner": "TT", "left_out": {}}))
    assert run_main(capsys, "left-out", str(source), str(target)) == (0, f"wrote {target}\n", "")
    assert json.loads(target.read_text())["left_out"] == {}


@pytest.mark.parametrize("argv", [[], ["nokit"], ["summary", "TT"], ["sample", "a.lib", "b.lib"],
                                  ["stamp", "TT", "rvt"], ["corners"], ["left-out", "a"]])
def test_wrong_arguments_end_in_the_parser(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        release.main(argv)
    assert stop.value.code == 2
    assert "usage: python -m utmost_fin.release" in capsys.readouterr().err


def test_left_out_set_is_copied_with_its_writer(tmp_path):
    source = tmp_path / "leakage_groups.json"
    entry = {"median_pct": 32.7, "states": 6, "run": "r1"}
    source.write_text(json.dumps({"library": "utmost_fin_SEQ_LVT_TT", "corner": "TT",
                                  "left_out": {"DHLx1_ASAP7_75t_L": entry}}))
    target = release.left_out(source, tmp_path / "out" / "TT_lvt_leakage_groups.json")
    record = json.loads(target.read_text())
    assert record["written_by"].startswith("scripts/release.sh")
    assert record["left_out"] == {"DHLx1_ASAP7_75t_L": entry} and record["corner"] == "TT"


@pytest.mark.parametrize("text", [None, "{", '{"corner": "TT"}'])
def test_left_out_set_that_is_missing_or_garbled_fails(tmp_path, text):
    source = tmp_path / "leakage_groups.json"
    if text is not None:
        source.write_text(text)
    with pytest.raises(release.ReleaseError, match="not a set of left-out cells"):
        release.left_out(source, tmp_path / "target.json")
    assert not (tmp_path / "target.json").exists()


def test_the_rvt_configuration_judges_three_corners():
    assert release.config_corners(release.ROOT / "signoff" / "release_rvt.toml") == ["TT", "FF", "SS"]


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\n[[corner]]\nname = "xx"\n', "corner 'xx' is none of the kit's"),
    ('[[corner]]\nname = "ff"\n[[corner]]\nname = "ff"\n', "empty or repeated"),
    ('name = "r"\n', "no \\[\\[corner\\]\\] names"),
    ('[[corner]\nname = "tt"\n', "no \\[\\[corner\\]\\] names"),
])
def test_a_configuration_without_kit_corners_fails(tmp_path, text, message):
    path = tmp_path / "release_rvt.toml"
    path.write_text(text)
    with pytest.raises(release.ReleaseError, match=message):
        release.config_corners(path)
    with pytest.raises(release.ReleaseError, match="no \\[\\[corner\\]\\] names"):
        release.config_corners(tmp_path / "none.toml")

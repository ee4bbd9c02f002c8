"""scripts/release.sh up to its configuration check, in its dry run.

Every case runs with DRY_RUN=1, so that a broken check ends at the dry-run stop instead of
starting a release build. The argument check comes before that stop.
"""

import json
import os
import subprocess

import pytest

from conftest import ROOT


def release_sh(tmp_path, *arguments):
    environment = dict(os.environ, OUT=str(tmp_path / "out"), COMMIT="0", JOBS="1", DRY_RUN="1")
    environment.pop("FORCE", None)
    return subprocess.run(["bash", str(ROOT / "scripts" / "release.sh"), *arguments], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def upper(tmp_path_factory):
    folder = tmp_path_factory.mktemp("release")
    run = release_sh(folder, "TT", "rvt")
    assert run.returncode == 0, run.stderr
    assert run.stdout == (f"release.sh: dry run of TT rvt: signoff/release_rvt.toml judges TT FF SS, "
                          f"folder {folder}/out, summary {folder}/out/summary.md\n")
    return folder, run


@pytest.mark.parametrize("arguments", [("tt", "rvt"), ("tt", "RVT"), ("Tt", "R"), ()])
def test_any_spelling_reaches_the_same_configuration_check(upper, arguments):
    folder, expected = upper
    run = release_sh(folder, *arguments)
    assert (run.returncode, run.stdout, run.stderr) == (0, expected.stdout, "")
    assert not (folder / "out").exists()


@pytest.mark.parametrize("flavour", ["lvt", "slvt"])
@pytest.mark.parametrize("corner", ["TT", "FF", "SS"])
def test_every_corner_of_a_flavour_is_judged_by_the_flavour_configuration(tmp_path, corner, flavour):
    run = release_sh(tmp_path, corner, flavour)
    assert run.returncode == 0, run.stderr
    assert f"signoff/release_{flavour}.toml judges TT FF SS," in run.stdout


def test_a_flavour_without_its_configuration_stops(tmp_path):
    # a copy of the script beside an empty signoff folder, with the project's environment
    (tmp_path / "scripts").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "scripts" / "release.sh").write_text((ROOT / "scripts" / "release.sh").read_text())
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    environment = dict(os.environ, OUT=str(tmp_path / "out"), COMMIT="0", JOBS="1", DRY_RUN="1")
    run = subprocess.run(["bash", str(tmp_path / "scripts" / "release.sh"), "ss", "slvt"], cwd=tmp_path,
                         env=environment, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr == "release.sh: no signoff configuration for SS slvt (signoff/release_slvt.toml)\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments,message", [
    (("nokit", "rvt"), "utmost-fin: corner 'nokit' is none of the kit's (tt, ff, ss)"),
    (("tt", "nokit"), "utmost-fin: flavour 'nokit' is none of the kit's (rvt, lvt, slvt)"),
    (("", "rvt"), "utmost-fin: corner '' is none of the kit's"),
    (("tt", ""), "utmost-fin: flavour '' is none of the kit's"),
])
def test_a_bad_argument_stops_before_anything_is_built(tmp_path, arguments, message):
    run = release_sh(tmp_path, *arguments)
    assert run.returncode == 1
    assert run.stderr.startswith(message), run.stderr
    assert run.stdout == ""
    assert not (tmp_path / "out").exists()


# the build folders' own records, past the dry run; nothing is simulated

def project_copy(tmp_path):
    """The script beside the project's configurations, with the project's Python, and with a
    stand-in utmost-fin that fails at once where a build would begin."""
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "release.sh").write_text((ROOT / "scripts" / "release.sh").read_text())
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    python = tmp_path / ".venv" / "bin" / "python"
    python.write_text(f"#!/bin/sh\nexec {ROOT / '.venv' / 'bin' / 'python'} \"$@\"\n")
    python.chmod(0o755)
    stand_in = tmp_path / ".venv" / "bin" / "utmost-fin"
    stand_in.write_text("#!/bin/sh\necho \"utmost-fin stand-in: $*\" >&2\nexit 3\n")
    stand_in.chmod(0o755)


def record(folder, corner, stamp, state="built"):
    from utmost_fin.cell.liberty import library_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "build.json").write_text(json.dumps({"corner": corner, "flavour": "rvt", "stamp": stamp,
                                                   "command": f"scripts/release.sh {corner} rvt",
                                                   "state": state}))
    for what, suffix in (("lib", "lib"), ("leakcheck", "json")):
        path = folder / what / corner / "rvt" / f"{library_name(corner, 'rvt')}.{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("built\n")


def run_script(tmp_path, *arguments):
    environment = dict(os.environ, COMMIT="0", JOBS="1")
    for name in ("FORCE", "DRY_RUN", "OUT"):
        environment.pop(name, None)
    return subprocess.run(["bash", str(tmp_path / "scripts" / "release.sh"), *arguments], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


def today(corner):
    from utmost_fin import release
    return release.stamp(corner, "rvt", "signoff/release_rvt.toml")


def test_another_corners_folder_of_other_sources_is_refused(tmp_path):
    project_copy(tmp_path)
    record(tmp_path / "build-release" / "TT_rvt", "TT", today("TT"))
    record(tmp_path / "build-release" / "FF_rvt", "FF", "0123456789abcdef")
    run = run_script(tmp_path, "TT", "rvt")
    assert run.returncode == 1, run.stderr
    assert "it is not built again" in run.stdout
    assert (f"release.sh: build-release/FF_rvt: built from sources 0123456789abcdef by `scripts/release.sh FF "
            f"rvt`, and today's sources are {today('FF')}; build it again with scripts/release.sh FF rvt") in run.stderr
    assert "stand-in" not in run.stderr


def test_a_corner_not_yet_built_waits(tmp_path):
    project_copy(tmp_path)
    record(tmp_path / "build-release" / "TT_rvt", "TT", today("TT"))
    record(tmp_path / "build-release" / "SS_rvt", "SS", today("SS"), state="building")
    run = run_script(tmp_path, "TT", "rvt")
    assert run.returncode == 0, run.stderr
    assert "signoff of signoff/release_rvt.toml waits for the libraries of FF SS" in run.stdout


def test_its_own_folder_of_other_sources_is_emptied_and_built_again(tmp_path):
    project_copy(tmp_path)
    folder = tmp_path / "build-release" / "TT_rvt"
    record(folder, "TT", "0123456789abcdef")
    (folder / "cells" / "TT" / "rvt").mkdir(parents=True)
    (folder / "cells" / "TT" / "rvt" / "old.json").write_text("{}\n")
    run = run_script(tmp_path, "TT", "rvt")
    assert run.returncode == 3, run.stderr
    assert "built from sources 0123456789abcdef" in run.stdout and "it is built again from nothing" in run.stdout
    assert "emptied cells, lib, leakcheck of build-release/TT_rvt" in run.stdout
    assert run.stderr.startswith("utmost-fin stand-in: tables --type nmos")
    assert not (folder / "cells").exists() and not (folder / "lib").exists()
    written = json.loads((folder / "build.json").read_text())
    assert (written["stamp"], written["state"], written["command"]) == (today("TT"), "building",
                                                                      "scripts/release.sh TT rvt")

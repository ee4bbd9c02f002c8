"""scripts/release.sh up to its configuration check, in its dry run.

Every case runs with DRY_RUN=1, so that a broken check ends at the dry-run stop instead of
starting a release build. The argument check comes before that stop.
"""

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
